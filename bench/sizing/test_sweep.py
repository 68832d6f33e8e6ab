import json
import sys
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep
from sweep import Failure, Variant
from test_common import Folder

FIGURES = {name: 1.0 for name in sweep.FIGURES}


def quiet(text):
    pass


def figure_text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def row(name, corner, rise, fall, energy):
    values = dict(FIGURES, slice_ripple_rise_ps=rise, slice_ripple_fall_ps=fall, slice_ripple_energy_fj=energy)
    return {"variant": Variant(name, 300, 420, 1), "corner": corner, "values": values, "product": sweep.product(values)}


class Figures(unittest.TestCase):
    def test_compare_output_is_read(self):
        text = figure_text(dict(FIGURES, slice_slowest_ps=355.5, kit_slowest_ps=231.9)) + "\n"
        values = sweep.parse_figures(text, "test")
        self.assertEqual(values["slice_slowest_ps"], 355.5)
        self.assertEqual(values["kit_slowest_ps"], 231.9)

    def test_garbled_output_fails(self):
        for line in ("slice_slowest_ps = 35x5", "slice_slowest_ps =", "slice_slowest_ps = 355 ps",
                     "slice_slowest_ps = nan", "running 4 decks", "= 3.0"):
            with self.subTest(line=line), self.assertRaises(Failure):
                sweep.parse_figures(figure_text(FIGURES) + line + "\n", "test")

    def test_a_missing_or_repeated_figure_fails(self):
        missing = dict(FIGURES)
        del missing["slice_ripple_energy_fj"]
        with self.assertRaisesRegex(Failure, "slice_ripple_energy_fj"):
            sweep.parse_figures(figure_text(missing), "test")
        with self.assertRaisesRegex(Failure, "twice"):
            sweep.parse_figures(figure_text(FIGURES) + "slice_area_um2 = 2.0\n", "test")
        with self.assertRaises(Failure):
            sweep.parse_figures("", "test")

    def test_product_is_the_mean_ripple_delay_times_the_energy_per_edge(self):
        values = dict(FIGURES, slice_ripple_rise_ps=700.0, slice_ripple_fall_ps=900.0, slice_ripple_energy_fj=20.0)
        self.assertEqual(sweep.product(values), 16000.0)


class Least(unittest.TestCase):
    def test_least_product_in_both_orders(self):
        small = row("small", sweep.TYPICAL, 700.0, 800.0, 10.0)
        large = row("large", sweep.TYPICAL, 700.0, 800.0, 10.5)
        self.assertEqual(sweep.least([small, large])["variant"].name, "small")
        self.assertEqual(sweep.least([large, small])["variant"].name, "small")

    def test_only_the_typical_corner_counts(self):
        typical = row("typical_least", sweep.TYPICAL, 700.0, 800.0, 10.0)
        other = row("typical_most", sweep.TYPICAL, 700.0, 800.0, 11.0)
        slow = row("typical_most", "slow_1p08V_125C", 100.0, 100.0, 1.0)
        self.assertEqual(sweep.least([slow, other, typical])["variant"].name, "typical_least")
        with self.assertRaises(Failure):
            sweep.least([slow])


class Files(unittest.TestCase):
    def test_the_committed_sizes_are_a_variant_of_the_sweep(self):
        committed = sweep.SIZES.read_text()
        same = [variant for variant in sweep.VARIANTS if tomllib.loads(sweep.sizes_text(committed, variant)) == tomllib.loads(committed)]
        self.assertEqual(len(same), 1)
        first = sweep.VARIANTS[0]
        self.assertNotEqual(tomllib.loads(sweep.sizes_text(committed, first)), tomllib.loads(committed))

    def test_a_variant_sets_the_carry_widths_and_fingers(self):
        sizes = tomllib.loads(sweep.sizes_text(sweep.SIZES.read_text(), Variant("v", 375, 525, 3)))["FA_MIRROR"]
        self.assertEqual(sizes["carry"], {"nmos": 0.375, "pmos": 0.525, "ci_fingers": 1})
        self.assertEqual(sizes["co_inverter"]["fingers"], 3)
        self.assertEqual(sizes["sum_series"], tomllib.loads(sweep.SIZES.read_text())["FA_MIRROR"]["sum_series"])

    def test_a_variant_sets_the_bottom_fingers(self):
        committed = sweep.SIZES.read_text()
        self.assertEqual(tomllib.loads(committed)["FA_MIRROR"]["co_inverter"]["bottom_fingers"], 1)
        sizes = tomllib.loads(sweep.sizes_text(committed, Variant("v", 450, 630, 4, 3)))["FA_MIRROR"]
        self.assertEqual((sizes["co_inverter"]["fingers"], sizes["co_inverter"]["bottom_fingers"]), (4, 3))
        without = committed.replace("bottom_fingers = 1", "")
        with self.assertRaisesRegex(Failure, "bottom_fingers"):
            sweep.sizes_text(without, Variant("v", 450, 630, 2, 2))

    def test_the_list_keeps_the_top_finger_variants_and_adds_bottom_and_ci_fingers(self):
        names = [variant.name for variant in sweep.VARIANTS]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(names[:9], [f"carry{nmos}_co{fingers}" for nmos in (300, 375, 450) for fingers in (1, 2, 3)])
        for variant in sweep.VARIANTS:
            self.assertIn((variant.ci_fingers, variant.co_fingers, variant.co_bottom), [(1, 1, 1), (1, 2, 1), (1, 3, 1), (1, 2, 2), (2, 1, 1)])
        self.assertEqual(len([variant for variant in sweep.VARIANTS if variant.co_bottom == 2]), 3)
        self.assertEqual(len([variant for variant in sweep.VARIANTS if variant.ci_fingers == 2]), 3)

    def test_the_width_must_be_whole_pitches(self):
        committed = sweep.TEMPLATE.read_text()
        self.assertEqual(tomllib.loads(sweep.template_text(committed, 7680))["widths"]["arithmetic"], 7.68)
        for width in (7685, 7675, 0):
            with self.subTest(width=width), self.assertRaises(Failure):
                sweep.template_text(committed, width)

    def test_the_schematic_at_the_committed_sizes_is_the_committed_one(self):
        committed = sweep.SCHEMATIC.read_text()
        text = sweep.schematic_text(committed, tomllib.loads(sweep.SIZES.read_text()), "spec/sizes.toml")
        first, rest = text.split("\n", 1)
        self.assertTrue(first.startswith("* written by bench/sizing/sweep.py"))
        self.assertEqual(rest, committed)

    def test_the_schematic_takes_the_variant_widths_and_fingers(self):
        sizes = tomllib.loads(sweep.sizes_text(sweep.SIZES.read_text(), Variant("v", 450, 630, 2)))
        lines = {line.split()[0]: line for line in sweep.schematic_text(sweep.SCHEMATIC.read_text(), sizes, "v").splitlines()
                 if line.startswith("M")}
        self.assertEqual(len(lines), 28)
        self.assertIn(" m=1 w=450n ", lines["MN_CARRY_CI"])
        self.assertIn(" m=1 w=630n ", lines["MP_CARRY_YS"])
        self.assertIn(" m=2 w=450n ", lines["MN_CO"])
        self.assertIn(" m=2 w=630n ", lines["MP_CO"])
        self.assertIn(" m=1 w=450n ", lines["MN_S"])
        self.assertIn(" m=1 w=300n ", lines["MN_SUM_CON"])
        sizes = tomllib.loads(sweep.sizes_text(sweep.SIZES.read_text(), Variant("v", 450, 630, 4, 4)))
        lines = {line.split()[0]: line for line in sweep.schematic_text(sweep.SCHEMATIC.read_text(), sizes, "v").splitlines()
                 if line.startswith("M")}
        self.assertIn(" m=4 w=450n ", lines["MN_CO"])
        self.assertIn(" m=4 w=630n ", lines["MP_CO"])
        self.assertIn(" m=1 w=450n ", lines["MN_CARRY_CI"])
        sizes = tomllib.loads(sweep.sizes_text(sweep.SIZES.read_text(), Variant("v", 375, 525, 2, 2, 2)))
        self.assertEqual(sizes["FA_MIRROR"]["carry"]["ci_fingers"], 2)
        lines = {line.split()[0]: line for line in sweep.schematic_text(sweep.SCHEMATIC.read_text(), sizes, "v").splitlines()
                 if line.startswith("M")}
        for name in ("MN_CARRY_CI", "MP_CARRY_CI", "MN_CARRY_X", "MP_CARRY_X", "MN_CARRY_Y", "MP_CARRY_Y"):
            self.assertRegex(lines[name], r" m=2 w=(375|525)n ", name)
        for name in ("MN_CARRY_XS", "MP_CARRY_XS", "MN_CARRY_YS", "MP_CARRY_YS", "MN_S"):
            self.assertIn(" m=1 ", lines[name], name)
        self.assertIn(" m=2 w=450n ", lines["MN_CO"])
        sizes["FA_MIRROR"]["carry"]["ci_fingers"] = 0
        with self.assertRaisesRegex(Failure, "FA_MIRROR.carry.ci_fingers = 0"):
            sweep.schematic_text(sweep.SCHEMATIC.read_text(), sizes, "v")

    def test_a_device_without_a_group_or_a_group_without_a_device_fails(self):
        sizes = tomllib.loads(sweep.SIZES.read_text())
        extra = sweep.SCHEMATIC.read_text().replace(".ENDS", "MN_EXTRA a b c d sg13_lv_nmos m=1 w=300n l=130n ng=1\n.ENDS")
        with self.assertRaisesRegex(Failure, "MN_EXTRA"):
            sweep.schematic_text(extra, sizes, "spec/sizes.toml")
        sizes["FA_MIRROR"]["spare"] = {"nmos": 0.3, "pmos": 0.42}
        with self.assertRaisesRegex(Failure, "spare"):
            sweep.schematic_text(sweep.SCHEMATIC.read_text(), sizes, "spec/sizes.toml")


STUB_SLICEGEN = """
import sys
from pathlib import Path
arguments = sys.argv[1:]
out = Path(arguments[arguments.index("--out") + 1])
sizes = Path(arguments[arguments.index("--sizes") + 1]).read_text()
co_inverter = sizes.split("[FA_MIRROR.co_inverter]")[1].split("\\n[")[0]
if "fingers = {refuse}" in co_inverter:
    print("slicegen: FA_MIRROR.co_inverter.fingers = {refuse}: refused", file=sys.stderr)
    sys.exit(1)
for kind in ("gds", "lef"):
    (out / kind).mkdir(parents=True)
    (out / kind / f"FA_MIRROR.{{kind}}").write_text(kind)
"""

STUB_SIGNOFF = """
import sys
from pathlib import Path
arguments = sys.argv[1:]
folder = Path(arguments[arguments.index("--to") + 1])
folder.mkdir(parents=True, exist_ok=True)
for cell in ("FA_MIRROR", "sg13g2_xor2_1", "sg13g2_nand2_1"):
    if cell in arguments:
        (folder / f"{{cell}}.spice").write_text("* stub\\n")
"""

# the energy of each variant comes from energies.json; every other figure is 1
STUB_SLICECHAR = """
import json
import sys
from pathlib import Path
arguments = sys.argv[1:]
netlist = Path(arguments[arguments.index("--netlist") + 1])
energies = json.loads((Path(sys.argv[0]).parent / "energies.json").read_text())
for name in {figures!r}:
    value = energies[netlist.parent.parent.name] if name == "slice_ripple_energy_fj" else 1.0
    print(f"{{name}} = {{value}}")
"""


class Driver(Folder):
    """The whole sweep with stand-ins for slicegen, signoff and slicechar."""

    def setUp(self):
        super().setUp()
        self.build = self.root / "build"

    def tools(self, refuse=0, energies=None):
        energies = energies or {}
        (self.root / "tools").mkdir(exist_ok=True)
        (self.root / "tools" / "energies.json").write_text(json.dumps(energies))
        return {"slicegen": self.stub("slicegen", STUB_SLICEGEN.format(refuse=refuse)),
                "signoff": self.stub("signoff", STUB_SIGNOFF.format()),
                "slicechar": self.stub("slicechar", STUB_SLICECHAR.format(figures=sweep.FIGURES)),
                "kit": Path("/opt/pdk/ihp-sg13g2")}

    def variants(self):
        return [Variant("first", 300, 420, 1), Variant("second", 375, 525, 2), Variant("third", 450, 630, 3)]

    def test_the_report_names_the_least_product(self):
        tools = self.tools(energies={"first": 12.0, "second": 11.0, "third": 13.0})
        report = sweep.sweep(self.variants(), 5760, self.build, tools, "test", "0000000", say=quiet)
        text = report.read_text()
        rows = [line for line in text.splitlines() if line.split() and line.split()[0] in ("first", "second", "third")]
        self.assertEqual(len(rows), 6)
        self.assertEqual([line.split()[1] for line in rows[:2]], ["typ_1p20V_25C", "slow_1p08V_125C"])
        self.assertTrue(text.rstrip().endswith("at typ_1p20V_25C: second (11 ps fJ)"), text)
        header = (self.build / "second" / "typ_1p20V_25C.header.spice").read_text()
        self.assertIn("cornerMOSlv.lib mos_tt\n", header)
        self.assertIn(".temp 25\n.param vdd=1.2\n", header)
        header = (self.build / "second" / "slow_1p08V_125C.header.spice").read_text()
        self.assertIn("cornerMOSlv.lib mos_ss\n", header)
        self.assertIn(".temp 125\n.param vdd=1.08\n", header)
        config = tomllib.loads((self.build / "second" / "signoff.toml").read_text())
        self.assertEqual(config["library"]["layout"], f"{self.build}/second/gds/{{cell}}.gds")

    def test_a_variant_that_fails_to_draw_fails_the_sweep(self):
        tools = self.tools(refuse=2, energies={"first": 12.0, "second": 11.0, "third": 13.0})
        self.build.mkdir()
        (self.build / "report.txt").write_text("an old report\n")
        with self.assertRaisesRegex(Failure, r"^second: slicegen exited with 1: .*fingers = 2"):
            sweep.sweep(self.variants(), 5760, self.build, tools, "test", "0000000", say=quiet)
        self.assertFalse((self.build / "report.txt").exists())
        self.assertFalse((self.build / "third").exists())

    def test_a_compare_that_fails_names_the_variant_and_corner(self):
        tools = self.tools(energies={"first": 12.0})
        with self.assertRaisesRegex(Failure, r"^second at typ_1p20V_25C: slicechar compare exited"):
            sweep.sweep(self.variants(), 5760, self.build, tools, "test", "0000000", say=quiet)
        self.assertFalse((self.build / "report.txt").exists())

    def test_an_extraction_without_a_netlist_fails(self):
        tools = self.tools(energies={"first": 12.0})
        tools["signoff"] = self.stub("signoff", "import sys\nsys.exit(0)\n")
        with self.assertRaisesRegex(Failure, "kit extraction wrote no"):
            sweep.sweep(self.variants(), 5760, self.build, tools, "test", "0000000", say=quiet)
        with self.assertRaisesRegex(Failure, r"^first: signoff extract wrote no"):
            sweep.sweep(self.variants(), 5760, self.build, tools, "test", "0000000", until="extract", say=quiet)

    def test_a_missing_tool_fails(self):
        tools = self.tools()
        tools["slicegen"] = self.root / "tools" / "no_such_slicegen"
        with self.assertRaisesRegex(Failure, "^first: slicegen: cannot run"):
            sweep.sweep(self.variants(), 5760, self.build, tools, "test", "0000000", until="extract", say=quiet)


if __name__ == "__main__":
    unittest.main()
