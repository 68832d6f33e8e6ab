import math
import os
import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ama2_sweep
from ama2_sweep import Failure, Variant

TYPICAL = {"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# levels before the three X edges, then the measures of a run whose edges are 100 ps apart
LEVELS = {f"l{index}_{node}": (1.2 if index == 1 else 0.0) for index in range(3) for node in ama2_sweep.NODES}
MIDDLE_RISE = (ama2_sweep.STEP_PS + ama2_sweep.RAMP_PS / 2) * 1e-12
MIDDLE_FALL = (2 * ama2_sweep.STEP_PS + ama2_sweep.RAMP_PS / 2) * 1e-12
VALUES = dict(LEVELS, t_co_rise=MIDDLE_RISE + 50e-12, t_co_fall=MIDDLE_FALL + 60e-12,
              t_s_rise=MIDDLE_RISE + 150e-12, t_s_fall=MIDDLE_FALL + 170e-12,
              t_below_rise=MIDDLE_RISE + 250e-12, t_below_fall=MIDDLE_FALL + 290e-12,
              q_supply=-40e-15, q_x_start=0.0, q_x_end=-2.0)


def log_text(values):
    # as ngspice prints its measures in batch mode
    return "".join(f"{name:<20}=  {value:.6e} targ=  1.0e-09 trig=  0.0e+00\n" for name, value in values.items())


def row(name, corner, product):
    return {"variant": Variant(name, 1, 1), "corner": corner, "figures": {"product": product}}


class Log(unittest.TestCase):
    def test_measures_are_read(self):
        values = ama2_sweep.parse_log("Circuit: test\n" + log_text(VALUES), "test")
        self.assertAlmostEqual(values["t_co_rise"], VALUES["t_co_rise"])
        self.assertEqual(values["q_x_end"], -2.0)

    def test_a_failed_missing_or_repeated_measure_fails(self):
        missing = dict(VALUES)
        del missing["t_below_fall"]
        with self.assertRaisesRegex(Failure, "t_below_fall"):
            ama2_sweep.parse_log(log_text(missing), "test")
        missing = dict(VALUES)
        del missing["l1_s3"]
        with self.assertRaisesRegex(Failure, "l1_s3"):
            ama2_sweep.parse_log(log_text(missing), "test")
        with self.assertRaisesRegex(Failure, "twice"):
            ama2_sweep.parse_log(log_text(VALUES) + "t_co_rise = 1e-9\n", "test")
        with self.assertRaisesRegex(Failure, "failed"):
            ama2_sweep.parse_log(log_text(VALUES) + "meas tran t_x when v(x)=0.6 rise=1 failed!\n", "test")
        with self.assertRaisesRegex(Failure, "Error"):
            ama2_sweep.parse_log(log_text(VALUES) + "Error: no such vector\n", "test")
        with self.assertRaisesRegex(Failure, "empty"):
            ama2_sweep.parse_log("\n", "test")
        for garbled in ("inf", "35x5", "", "nan"):
            with self.subTest(value=garbled), self.assertRaisesRegex(Failure, "t_s_rise"):
                text = log_text(VALUES).replace(f"{'t_s_rise':<20}=  {VALUES['t_s_rise']:.6e}", f"t_s_rise = {garbled}")
                ama2_sweep.parse_log(text, "test")


class Figures(unittest.TestCase):
    def test_delays_from_the_middle_of_the_ramp_and_energy_per_edge(self):
        result = ama2_sweep.figures(VALUES, 1.2, "test")
        self.assertAlmostEqual(result["co_rise_ps"], 50.0, places=6)
        self.assertAlmostEqual(result["co_fall_ps"], 60.0, places=6)
        self.assertAlmostEqual(result["path_ps"], 160.0, places=6)
        # 40 fC from the supply and 2 fC into the X pin at 1.2 V, over two edges
        self.assertAlmostEqual(result["energy_fj"], (40 + 2) * 1.2 / 2, places=6)
        self.assertAlmostEqual(result["product"], 160.0 * 25.2, places=3)

    def test_a_level_just_past_the_tolerance_fails_at_either_rail(self):
        for node, level, passes in [("l0_c1", 0.119, True), ("l0_c1", 0.121, False),
                                    ("l1_s2", 1.081, True), ("l1_s2", 1.079, False)]:
            with self.subTest(node=node, level=level):
                values = dict(VALUES, **{node: level})
                if passes:
                    ama2_sweep.figures(values, 1.2, "test")
                else:
                    with self.assertRaisesRegex(Failure, node[3:]):
                        ama2_sweep.figures(values, 1.2, "test")

    def test_an_output_before_its_edge_or_a_supply_that_takes_charge_fails(self):
        with self.assertRaisesRegex(Failure, "before the X edge"):
            ama2_sweep.figures(dict(VALUES, t_s_fall=MIDDLE_FALL - 1e-12), 1.2, "test")
        with self.assertRaisesRegex(Failure, "supply"):
            ama2_sweep.figures(dict(VALUES, q_supply=1e-15), 1.2, "test")
        with self.assertRaisesRegex(Failure, "X pin"):
            ama2_sweep.figures(dict(VALUES, q_x_end=0.5), 1.2, "test")


class Least(unittest.TestCase):
    def test_least_product_in_both_orders(self):
        small, large = row("small", TYPICAL["name"], 5000.0), row("large", TYPICAL["name"], 5001.0)
        self.assertEqual(ama2_sweep.least([small, large])["variant"].name, "small")
        self.assertEqual(ama2_sweep.least([large, small])["variant"].name, "small")

    def test_only_the_typical_corner_counts(self):
        slow = row("slow", "slow_1p08V_125C", 1.0)
        typical = row("typical", TYPICAL["name"], 6000.0)
        self.assertEqual(ama2_sweep.least([slow, typical])["variant"].name, "typical")
        with self.assertRaises(Failure):
            ama2_sweep.least([slow])


class Files(unittest.TestCase):
    def test_the_committed_sizes_are_exactly_one_variant_of_the_sweep(self):
        committed = ama2_sweep.SIZES.read_text()
        same = [variant for variant in ama2_sweep.VARIANTS
                if tomllib.loads(ama2_sweep.sizes_text(committed, variant)) == tomllib.loads(committed)]
        self.assertEqual([variant.name for variant in same], ["co1_x2_sum_wide"])

    def test_the_schematic_takes_each_variants_widths_and_fingers(self):
        committed = ama2_sweep.SIZES.read_text()
        sizes = tomllib.loads(ama2_sweep.sizes_text(committed, Variant("test", 3, 1, "unit")))
        text = ama2_sweep.schematic_text(ama2_sweep.SCHEMATIC.read_text(), sizes, "test")
        lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("M")}
        self.assertIn("m=3 w=450n", lines["MN_CO"])
        self.assertIn("m=1 w=630n", lines["MP_XI"])
        self.assertIn("m=1 w=300n", lines["MP_SUM_CI"])
        self.assertIn("m=1 w=420n", lines["MP_SUM_Y"])
        self.assertEqual(len(lines), 12)

    def test_an_unknown_device_or_an_unused_group_fails(self):
        sizes = tomllib.loads(ama2_sweep.SIZES.read_text())
        schematic = ama2_sweep.SCHEMATIC.read_text()
        with self.assertRaisesRegex(Failure, "MN_EXTRA"):
            ama2_sweep.schematic_text(schematic + "MN_EXTRA a b c d sg13_lv_nmos m=1 w=300n l=130n\n", sizes, "test")
        without_s = "\n".join(line for line in schematic.splitlines() if not line.startswith(("MN_S ", "MP_S ")))
        with self.assertRaisesRegex(Failure, "s_inverter"):
            ama2_sweep.schematic_text(without_s, sizes, "test")
        with self.assertRaisesRegex(Failure, "no sum stage"):
            ama2_sweep.sizes_text(ama2_sweep.SIZES.read_text(), Variant("test", 1, 1, "huge"))

    def test_the_deck_leaves_the_time_step_free(self):
        deck = ama2_sweep.deck_text(TYPICAL, KIT, Path("netlist.spice"))
        self.assertIn("tran 10p 6000p 0 2000p\n", deck)
        self.assertIn(".temp 25\n", deck)
        self.assertIn("meas tran t_s_fall when v(s2)=0.6 fall=last from=4000p to=6000p\n", deck)


# A stub FA_AMA2 of ideal switches: each output is pulled up through 20 kohm and down through
# 10 kohm, as its function of the inputs says, into its own 2 fF, and each input pin holds 1 fF.
# CO follows X, and S is CI.(X' + Y).
STUB = """* stub FA_AMA2 of ideal switches
.subckt FA_AMA2 A X Y CI S CO VDD VSS
cx X VSS 1f
cy Y VSS 1f
cci CI VSS 1f
bco kco VSS v=u(v(X)-0.6)
bs ks VSS v=u(v(CI)-0.6)*(1-u(v(X)-0.6)*(1-u(v(Y)-0.6)))
sup_co VDD CO kco VSS up
sdown_co CO VSS VSS kco down
sup_s VDD S ks VSS up
sdown_s S VSS VSS ks down
cco CO VSS 2f
cs S VSS 2f
.model up sw vt=0.5 ron=20k roff=1e15
.model down sw vt=-0.5 ron=10k roff=1e15
.ends FA_AMA2
"""


class Stub(unittest.TestCase):
    # the stub needs ngspice and the kit's models; where either is missing the test fails, never skips
    def setUp(self):
        self.assertTrue(shutil.which("ngspice"), "ngspice is not on the path")
        self.assertTrue((KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file(), f"no models under {KIT}")

    def test_the_deck_measures_the_stubs_delays_and_energy(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "stub.spice"
            netlist.write_text(STUB)
            result = ama2_sweep.simulate("stub", TYPICAL, netlist, Path(folder) / "run", KIT)
        # each node carries 2 fF of its driver and 1 fF of the pin it drives, s3 only its own 2 fF
        rise, fall = math.log(2) * 20e3 * 3e-15 * 1e12, math.log(2) * 10e3 * 3e-15 * 1e12
        below_rise, below_fall = math.log(2) * 20e3 * 2e-15 * 1e12, math.log(2) * 10e3 * 2e-15 * 1e12
        self.assertAlmostEqual(result["co_rise_ps"], rise, delta=0.03 * rise)
        self.assertAlmostEqual(result["co_fall_ps"], fall, delta=0.03 * fall)
        self.assertAlmostEqual(result["s_rise_ps"], 2 * rise, delta=0.03 * 2 * rise)
        self.assertAlmostEqual(result["s_fall_ps"], 2 * fall, delta=0.03 * 2 * fall)
        self.assertAlmostEqual(result["below_rise_ps"], 2 * rise + below_rise, delta=0.03 * (2 * rise + below_rise))
        self.assertAlmostEqual(result["below_fall_ps"], 2 * fall + below_fall, delta=0.03 * (2 * fall + below_fall))
        # the supply charges c1 and s2 (3 fF each) and s3 (2 fF) once a cycle, and the X source the
        # 1 fF X pin: C V^2 over two edges
        energy = (3 + 3 + 2 + 1) * 1.2 ** 2 / 2
        self.assertAlmostEqual(result["energy_fj"], energy, delta=0.03 * energy)


if __name__ == "__main__":
    unittest.main()
