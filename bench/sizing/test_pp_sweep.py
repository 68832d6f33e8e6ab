import sys
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pp_sweep
from pp_sweep import Failure, Variant

TYPICAL = pp_sweep.TYPICAL
SLOW = "slow_1p08V_125C"
FIGURES = {name: 1.0 for name in pp_sweep.FIGURES}
SLOWEST = "slicechar: slice slowest 1.0 ps at step 41 (B rising from A=1 B=0 SI=0 CI=1), SO falling; fastest 0.5 ps at step 2\n"


def figure_text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def row(cell, name, corner, slowest, energy):
    values = dict(FIGURES, slice_slowest_ps=slowest, slice_energy_fj=energy)
    variant = Variant(cell, (int(name), 300), (450, 630) if cell == "PP_AND_FA" else None)
    return {"variant": variant, "corner": corner, "values": values, "slowest": "test", "product": pp_sweep.product(values)}


class Figures(unittest.TestCase):
    def test_compare_output_is_read_with_the_slowest_change(self):
        values = dict(FIGURES, slice_slowest_ps=501.51, slice_energy_fj=20.5111)
        stderr = SLOWEST.replace("1.0 ps", "501.5 ps")
        read, slowest = pp_sweep.parse_figures(figure_text(values) + "\n", stderr, "test")
        self.assertEqual(read["slice_slowest_ps"], 501.51)
        self.assertEqual(slowest, "step 41 (B rising from A=1 B=0 SI=0 CI=1), SO falling")

    def test_garbled_output_fails(self):
        for line in ("slice_slowest_ps = 50x1", "slice_energy_fj =", "slice_slowest_ps = 501 ps",
                     "kit_energy_fj = nan", "running 2 decks", "= 3.0"):
            with self.subTest(line=line), self.assertRaises(Failure):
                pp_sweep.parse_figures(figure_text(FIGURES) + line + "\n", SLOWEST, "test")

    def test_a_figure_that_is_not_positive_fails(self):
        for value in (0.0, -1.0):
            with self.subTest(value=value), self.assertRaisesRegex(Failure, "slice_energy_fj"):
                pp_sweep.parse_figures(figure_text(dict(FIGURES, slice_energy_fj=value)), SLOWEST, "test")

    def test_a_missing_or_repeated_figure_fails(self):
        missing = dict(FIGURES)
        del missing["slice_energy_fj"]
        with self.assertRaisesRegex(Failure, "slice_energy_fj"):
            pp_sweep.parse_figures(figure_text(missing), SLOWEST, "test")
        with self.assertRaisesRegex(Failure, "twice"):
            pp_sweep.parse_figures(figure_text(FIGURES) + "slice_area_um2 = 2.0\n", SLOWEST, "test")
        with self.assertRaises(Failure):
            pp_sweep.parse_figures("", SLOWEST, "test")

    def test_a_missing_repeated_or_disagreeing_slowest_change_fails(self):
        text = figure_text(FIGURES)
        for stderr in ("", SLOWEST + SLOWEST, SLOWEST.replace("1.0 ps", "1.2 ps"),
                       SLOWEST.replace("slowest 1.0 ps at", "slowest at")):
            with self.subTest(stderr=stderr), self.assertRaises(Failure):
                pp_sweep.parse_figures(text, stderr, "test")

    def test_product_is_the_slowest_change_times_the_energy_per_change(self):
        self.assertEqual(pp_sweep.product(dict(FIGURES, slice_slowest_ps=500.0, slice_energy_fj=20.0)), 10000.0)


class Least(unittest.TestCase):
    def test_least_product_in_both_orders(self):
        small = row("PP_NAND_FA", "300", TYPICAL, 500.0, 20.0)
        large = row("PP_NAND_FA", "450", TYPICAL, 500.0, 20.1)
        self.assertEqual(pp_sweep.least([small, large], "PP_NAND_FA")["variant"].nand, (300, 300))
        self.assertEqual(pp_sweep.least([large, small], "PP_NAND_FA")["variant"].nand, (300, 300))
        # the faster variant loses where its energy is larger by more
        fast = row("PP_AND_FA", "450", TYPICAL, 450.0, 23.0)
        lean = row("PP_AND_FA", "300", TYPICAL, 500.0, 20.0)
        self.assertEqual(pp_sweep.least([fast, lean], "PP_AND_FA")["variant"].nand, (300, 300))
        self.assertEqual(pp_sweep.least([lean, fast], "PP_AND_FA")["variant"].nand, (300, 300))

    def test_only_the_cell_and_the_corner_count(self):
        typical = row("PP_AND_FA", "450", TYPICAL, 500.0, 20.0)
        slow = row("PP_AND_FA", "300", SLOW, 100.0, 1.0)
        other = row("PP_NAND_FA", "300", TYPICAL, 100.0, 1.0)
        self.assertEqual(pp_sweep.least([slow, other, typical], "PP_AND_FA")["variant"].nand, (450, 300))
        self.assertEqual(pp_sweep.least([slow, other, typical], "PP_AND_FA", SLOW)["variant"].nand, (300, 300))
        with self.assertRaises(Failure):
            pp_sweep.least([slow, other], "PP_AND_FA")
        with self.assertRaises(Failure):
            pp_sweep.least([], "PP_NAND_FA")

    def test_a_refused_variant_is_never_the_least(self):
        refused = {"variant": Variant("PP_NAND_FA", (450, 630), fingers=("nand", 2)), "refused": "PP_NAND_FA.nand.fingers = 2: no room"}
        measured = row("PP_NAND_FA", "300", TYPICAL, 500.0, 20.0)
        self.assertIs(pp_sweep.least([refused, measured], "PP_NAND_FA"), measured)
        with self.assertRaises(Failure):
            pp_sweep.least([refused], "PP_NAND_FA")
        report = pp_sweep.report_text([refused, measured], "test", "0000000")
        self.assertIn("nand450_630_nand2f: refused by slicegen: PP_NAND_FA.nand.fingers = 2: no room", report)


class Refusal(unittest.TestCase):
    VARIANT = Variant("PP_AND_FA", (300, 300), (450, 630), ("inverter", 2))

    def test_a_refusal_by_a_key_of_the_cell_is_read(self):
        stderr = "slicegen: PP_AND_FA.inverter.fingers = 2: metal2.tS = 4.8 um: PP and PPN come 0.195 um apart\n"
        self.assertEqual(pp_sweep.refusal(stderr, self.VARIANT),
                         "PP_AND_FA.inverter.fingers = 2: metal2.tS = 4.8 um: PP and PPN come 0.195 um apart")

    def test_any_other_failure_is_no_refusal(self):
        for stderr in ("", "slicegen: PP_AND_FA: the NAND2 has two gates\n",
                       "slicegen: PP_NAND_FA.nand.fingers = 2: no room\n",
                       "slicegen: the sizes do not parse: unknown field `fingers`\n",
                       "thread 'main' panicked\nslicegen: PP_AND_FA.nand.nmos = 0.455 um: Cnt.e\n"):
            with self.subTest(stderr=stderr):
                self.assertIsNone(pp_sweep.refusal(stderr, self.VARIANT))


class Files(unittest.TestCase):
    def test_the_committed_sizes_are_exactly_one_variant_of_each_cell(self):
        committed = pp_sweep.SIZES.read_text()
        for cell in pp_sweep.CELLS:
            same = [variant for variant in pp_sweep.VARIANTS if variant.cell == cell
                    and tomllib.loads(pp_sweep.sizes_text(committed, variant)) == tomllib.loads(committed)]
            self.assertEqual(len(same), 1, f"{cell}: {[variant.name for variant in same]}")

    def test_a_variant_sets_its_gate_alone(self):
        committed = pp_sweep.SIZES.read_text()
        sizes = tomllib.loads(pp_sweep.sizes_text(committed, Variant("PP_AND_FA", (375, 420), (300, 420), ("inverter", 2))))
        self.assertEqual(sizes["PP_AND_FA"]["nand"], {"nmos": 0.375, "pmos": 0.42, "fingers": 1})
        self.assertEqual(sizes["PP_AND_FA"]["inverter"], {"nmos": 0.3, "pmos": 0.42, "fingers": 2})
        original = tomllib.loads(committed)
        for table in ("FA_MIRROR", "FA_AMA2", "PP_NAND_FA"):
            self.assertEqual(sizes[table], original[table])
        sizes = tomllib.loads(pp_sweep.sizes_text(committed, Variant("PP_NAND_FA", (300, 525), fingers=("nand", 2))))
        self.assertEqual(sizes["PP_NAND_FA"]["nand"], {"nmos": 0.3, "pmos": 0.525, "fingers": 2})
        self.assertEqual(sizes["PP_AND_FA"], original["PP_AND_FA"])

    def test_a_wrong_group_or_a_missing_key_fails(self):
        committed = pp_sweep.SIZES.read_text()
        with self.assertRaisesRegex(Failure, "no group inverter"):
            pp_sweep.sizes_text(committed, Variant("PP_NAND_FA", (450, 630), fingers=("inverter", 2)))
        with self.assertRaisesRegex(Failure, "fingers"):
            pp_sweep.sizes_text(committed.replace("fingers = 1\n\n[PP_AND_FA.inverter]", "\n[PP_AND_FA.inverter]"),
                                Variant("PP_AND_FA", (450, 630), (450, 630), ("nand", 2)))
        with self.assertRaises(Failure):
            pp_sweep.sizes_text(committed, Variant("PP_NOR_FA", (450, 630)))

    def test_the_variant_names_are_unique_and_the_lists_modest(self):
        folders = [variant.folder for variant in pp_sweep.VARIANTS]
        self.assertEqual(len(folders), len(set(folders)))
        for cell in pp_sweep.CELLS:
            count = len([variant for variant in pp_sweep.VARIANTS if variant.cell == cell])
            self.assertTrue(8 <= count <= 14, f"{cell}: {count} variants")

    def test_the_schematic_takes_the_gate_widths_and_fingers(self):
        committed = pp_sweep.SIZES.read_text()
        variant = Variant("PP_AND_FA", (450, 420), (375, 525), ("inverter", 2))
        sizes = tomllib.loads(pp_sweep.sizes_text(committed, variant))
        text = pp_sweep.schematic_text((pp_sweep.ROOT / "cells" / "PP_AND_FA.cdl").read_text(), sizes, "PP_AND_FA", "test")
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("M")}
        self.assertIn("m=1 w=450n", lines["MN_NAND_B"])
        self.assertIn("m=1 w=420n", lines["MP_NAND_A"])
        self.assertIn("m=2 w=375n", lines["MN_PP"])
        self.assertIn("m=2 w=525n", lines["MP_PP"])
        self.assertIn("m=1 w=450n", lines["MN_CARRY_CI"])
        self.assertEqual(len(lines), 34)

    def test_the_schematic_at_the_committed_sizes_keeps_every_device(self):
        for cell in pp_sweep.CELLS:
            committed = (pp_sweep.ROOT / "cells" / f"{cell}.cdl").read_text()
            text = pp_sweep.schematic_text(committed, tomllib.loads(pp_sweep.SIZES.read_text()), cell, "test")
            self.assertEqual([line for line in text.splitlines()[1:]], committed.splitlines(), cell)

    def test_a_device_missing_twice_or_without_a_table_fails(self):
        sizes = tomllib.loads(pp_sweep.SIZES.read_text())
        schematic = (pp_sweep.ROOT / "cells" / "PP_AND_FA.cdl").read_text()
        without = "\n".join(line for line in schematic.splitlines() if not line.startswith("MP_PP "))
        with self.assertRaisesRegex(Failure, "MP_PP"):
            pp_sweep.schematic_text(without, sizes, "PP_AND_FA", "test")
        twice = schematic.replace("MN_PP ", "MN_PP PP PPN VSS VSS sg13_lv_nmos m=1 w=450n l=130n ng=1\nMN_PP ", 1)
        with self.assertRaisesRegex(Failure, "twice"):
            pp_sweep.schematic_text(twice, sizes, "PP_AND_FA", "test")
        with self.assertRaisesRegex(Failure, "MN_PP"):
            pp_sweep.schematic_text(schematic.replace("PP_AND_FA", "PP_NAND_FA"), sizes, "PP_NAND_FA", "test")
        with self.assertRaisesRegex(Failure, "no single w= and m="):
            pp_sweep.schematic_text(schematic.replace("MN_PP PP PPN VSS VSS sg13_lv_nmos m=1 ", "MN_PP PP PPN VSS VSS sg13_lv_nmos "),
                                    sizes, "PP_AND_FA", "test")
        with self.assertRaisesRegex(Failure, "no \\[PP_AND_FA\\] tables"):
            pp_sweep.schematic_text(schematic, {}, "PP_AND_FA", "test")


if __name__ == "__main__":
    unittest.main()
