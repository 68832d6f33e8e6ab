import unittest

import pp_nand
from pp_nand import Failure

DECK_OUTPUT = """co_fall             =  3.271000e-10 targ=  1.352e-09 trig=  1.025e-09
co_rise             =  2.533000e-10 targ=  3.278e-09 trig=  3.025e-09
so_rise             =  4.452000e-10 targ=  1.470e-09 trig=  1.025e-09
so_fall             =  4.041000e-10 targ=  3.429e-09 trig=  3.025e-09
q_vdd               =  -5.21200e-14 from=  5.000e-10 to=  5.000e-09
"""


class Sizes(unittest.TestCase):
    def test_only_the_nand_table_of_pp_nand_fa_changes(self):
        committed = pp_nand.SIZES.read_text()
        text = pp_nand.sizes_text(committed, 300, 525)
        self.assertIn("\nnmos = 0.3\npmos = 0.525\n", text)
        changed = [(old, new) for old, new in zip(committed.splitlines(), text.splitlines()) if old != new]
        self.assertEqual(changed, [("nmos = 0.45", "nmos = 0.3"), ("pmos = 0.42", "pmos = 0.525")])
        self.assertEqual(len(text.splitlines()), len(committed.splitlines()))

    def test_a_file_without_the_table_fails(self):
        with self.assertRaises(Failure):
            pp_nand.sizes_text("[FA_MIRROR.carry]\nnmos = 0.45\n", 450, 630)

    def test_the_schematic_takes_both_widths_and_a_missing_device_fails(self):
        committed = pp_nand.SCHEMATIC.read_text()
        text = pp_nand.schematic_text(committed, 300, 420)
        self.assertIn("MN_NAND_A nand_n A VSS VSS sg13_lv_nmos m=1 w=300n", text)
        self.assertIn("MP_NAND_B PP B VDD VDD sg13_lv_pmos m=1 w=420n", text)
        self.assertIn("MN_CARRY_CI COn CI n1 VSS sg13_lv_nmos m=1 w=450n", text)
        without = "\n".join(line for line in committed.splitlines() if not line.startswith("MP_NAND_B"))
        with self.assertRaises(Failure):
            pp_nand.schematic_text(without, 450, 630)


class Measures(unittest.TestCase):
    def test_the_measures_give_the_mean_delay_and_the_charge(self):
        delay, charge = pp_nand.figures(pp_nand.parse_measures(DECK_OUTPUT, "test"))
        self.assertAlmostEqual(delay, (327.1 + 253.3 + 445.2 + 404.1) / 4, places=6)
        self.assertAlmostEqual(charge, 52.12, places=6)

    def test_a_missing_doubled_or_failed_measure_fails(self):
        for text in (DECK_OUTPUT.replace("so_fall", "other"), DECK_OUTPUT + "co_rise = 1e-10\n",
                     DECK_OUTPUT.replace("3.271000e-10", "failed"), ""):
            with self.assertRaises(Failure):
                pp_nand.parse_measures(text, "test")

    def test_a_delay_or_charge_of_the_wrong_sign_fails(self):
        values = pp_nand.parse_measures(DECK_OUTPUT, "test")
        for name, value in (("co_rise", -2.5e-10), ("q_vdd", 5.2e-14), ("q_vdd", 0.0)):
            with self.assertRaises(Failure):
                pp_nand.figures({**values, name: value})

    def test_the_least_product_is_picked_in_both_orders(self):
        # 400 ps x 50 fC = 20000 against 360 ps x 52 fC = 18720
        rows = [("a", 400.0, 50.0), ("b", 360.0, 52.0)]
        self.assertEqual(pp_nand.least(rows), "b")
        self.assertEqual(pp_nand.least(rows[::-1]), "b")
        # one step the other way: 360 ps x 55.6 fC = 20016
        self.assertEqual(pp_nand.least([("a", 400.0, 50.0), ("b", 360.0, 55.6)]), "a")
        self.assertEqual(pp_nand.least([("b", 360.0, 55.6), ("a", 400.0, 50.0)]), "a")
        with self.assertRaises(Failure):
            pp_nand.least([])


if __name__ == "__main__":
    unittest.main()
