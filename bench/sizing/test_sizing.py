import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sizing
from sizing import Failure


class Parsing(unittest.TestCase):
    def test_measure_lines_are_read(self):
        text = ("Circuit: saturation current\n"
                "idn_150 = 8.233104e-05\n"
                "qn_150              =   3.15167e-16 from=  0.00000e+00 to=  2.00000e-09\n"
                "Stack = 0 bytes.\n")
        self.assertEqual(sizing.parse_results(text, sizing.DECKS["idsat"]), {"idn_150": 8.233104e-05})
        self.assertAlmostEqual(sizing.parse_results(text, sizing.DECKS["gatecap"])["qn_150"], 3.15167e-16)

    def test_garbled_line_fails(self):
        for line in ("idn_150 = 8.2e-0x5", "idn_150 =", "ratio_3 = 1.4 ps", "fall_2 = 4.1e-11 targ="):
            with self.subTest(line=line), self.assertRaises(Failure):
                sizing.parse_results(line + "\n", sizing.DECKS["idsat"] + "|" + sizing.DECKS["pn_ratio"])

    def test_failed_measure_fails(self):
        for line in (" .meas tran bad trig v(g1) val=0.6 rise=3 targ v(g1) val=1.0 rise=1 failed!",
                     "Error: measure  bad  trig(TRIG) : out of interval"):
            with self.subTest(line=line), self.assertRaises(Failure):
                sizing.parse_results("idn_150 = 1e-4\n" + line + "\n", sizing.DECKS["idsat"])

    def test_missing_measure_fails(self):
        values = {f"id{kind}_{nm}": 1e-4 for kind, nm in
                  (("n", 150), ("n", 300), ("n", 450), ("p", 210), ("p", 420), ("p", 630), ("p", 1000))}
        with self.assertRaises(Failure):
            sizing.idsat_figures(values)

    def test_missing_sweep_point_fails(self):
        values = {"points": 3, "ratio_0": 1.0, "ratio_1": 1.1, "ratio_2": 1.2,
                  "rise_0": 1.0, "rise_2": 1.0, "fall_0": 1.0, "fall_1": 1.0, "fall_2": 1.0}
        with self.assertRaises(Failure):
            sizing.sweep(values, ["ratio", "rise", "fall"], "pn_ratio")

    def test_copies_count_as_units_and_garbled_copies_fail(self):
        device = sizing.Device("MN_X", "d", "g", "s", "b", "n", 450e-9, 130e-9, 2)
        self.assertEqual(sizing.units(device), 6)
        self.assertIn("m={copies*2}", sizing.instance_line(device, "450n", "copies"))
        with tempfile.TemporaryDirectory() as folder:
            for copies, counted in (("2", 6), ("1", 3), ("0", None), ("2.5", None), ("x", None)):
                path = Path(folder) / "cell.cdl"
                path.write_text(".SUBCKT C A VSS\n"
                                f"MN_X A A VSS VSS sg13_lv_nmos m={copies} w=450n l=130n ng=1\n.ENDS C\n")
                with self.subTest(copies=copies):
                    if counted is None:
                        with self.assertRaises(Failure):
                            sizing.read_cell(path)
                    else:
                        self.assertEqual(sizing.units(sizing.read_cell(path)[1][0]), counted)

    def test_widths_off_the_unit_fail(self):
        device = sizing.Device("MN_X", "d", "g", "s", "b", "n", 200e-9, 130e-9)
        with self.assertRaises(Failure):
            sizing.units(device)


class Extremes(unittest.TestCase):
    def test_least_in_both_orders(self):
        self.assertEqual(sizing.least_index([3.0, 1.0, 2.0]), 1)
        self.assertEqual(sizing.least_index([2.0, 1.0, 3.0]), 1)
        self.assertEqual(sizing.least_index([1.0, 2.0, 3.0]), 0)
        self.assertEqual(sizing.least_index([3.0, 2.0, 1.0]), 2)

    def test_vertex_leans_to_the_lower_neighbour(self):
        xs = [1.0, 2.0, 3.0]
        self.assertAlmostEqual(sizing.least_vertex(xs, [3.0, 1.0, 2.0]), 2.0 + 1.0 / 6.0)
        self.assertAlmostEqual(sizing.least_vertex(xs, [2.0, 1.0, 3.0]), 2.0 - 1.0 / 6.0)

    def test_least_at_the_end_fails(self):
        with self.assertRaises(Failure):
            sizing.least_vertex([1.0, 2.0, 3.0], [1.0, 2.0, 3.0])
        with self.assertRaises(Failure):
            sizing.least_vertex([1.0, 2.0, 3.0], [3.0, 2.0, 1.0])

    def test_crossing_in_both_orders(self):
        xs = [1.0, 2.0, 3.0]
        rise = [5.0, 3.0, 1.0]
        fall = [1.0, 3.5, 5.0]
        expected = 1.0 + 4.0 / 4.5
        self.assertAlmostEqual(sizing.crossing(xs, rise, fall), expected)
        self.assertAlmostEqual(sizing.crossing(xs, fall, rise), expected)
        self.assertAlmostEqual(sizing.crossing(xs[::-1], rise[::-1], fall[::-1]), expected)

    def test_no_crossing_fails(self):
        with self.assertRaises(Failure):
            sizing.crossing([1.0, 2.0, 3.0], [5.0, 4.0, 3.5], [1.0, 2.0, 3.0])

    def test_output_size_in_both_orders(self):
        # f1 + f2 = (2 + k) + 7 / k with the carry gate's counted effort and a 7-unit CI pin
        def total(k):
            return sum(sizing.stage_efforts(k, 2.0, 2.0, 2.0, 7.0, 1.0))
        self.assertEqual(sizing.best_candidate(list(range(1, 9)), total), 3)
        self.assertEqual(sizing.best_candidate(list(range(8, 0, -1)), total), 3)
        self.assertAlmostEqual(sizing.least_effort_size(2.0, 2.0, 7.0, 1.0), math.sqrt(7.0))
        self.assertLess(total(3), total(2))
        self.assertLess(total(3), total(4))

    def test_fit_line(self):
        slope, intercept, residual = sizing.fit_line([1.0, 2.0, 3.0, 4.0], [5.0, 7.0, 9.0, 11.0])
        self.assertAlmostEqual(slope, 2.0)
        self.assertAlmostEqual(intercept, 3.0)
        self.assertAlmostEqual(residual, 0.0)


class GateCapacitance(unittest.TestCase):
    def test_against_the_oxide(self):
        # averaged over the full swing the gate holds less than Cox times the drawn length, because
        # the channel carries little charge below threshold, and more than half of it, because the
        # threshold lies below half the swing; a factor of 2 in either direction falls outside
        with tempfile.TemporaryDirectory() as folder:
            per_um, swing = sizing.gate_capacitance(sizing.run_deck("gatecap", Path(folder)))
        self.assertAlmostEqual(swing, 1.2)
        for kind in "np":
            hand = sizing.oxide_capacitance(kind)
            with self.subTest(kind=kind):
                self.assertGreater(hand, 1.5)
                self.assertLess(hand, 3.0)
                self.assertGreater(per_um[(kind, 1000)] / hand, 0.5)
                self.assertLess(per_um[(kind, 1000)] / hand, 1.0)


if __name__ == "__main__":
    unittest.main()
