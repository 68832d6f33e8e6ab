import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import settle
from settle import Failed

VDD = 1.2
WINDOW = 10.0


def steps(*timed):
    """A set-up state, then one state per flag; the model's Y is 1 in odd states."""
    states = [(False, {"A": "0"}, {"Y": "0"})]
    for index, flag in enumerate(timed, 1):
        states.append((flag, {"A": str(index % 2)}, {"Y": str(index % 2)}))
    return states


def waves(crossings, points=40):
    """Time points of Y for windows whose output crosses half the supply at the given ns after each
    window's start, reaching its new level by the window's end; window 0 holds Y at 0."""
    data = []
    level = 0.0
    for window in range(len(crossings) + 1):
        start = window * WINDOW
        target = level if window == 0 else VDD * (window % 2)
        for point in range(points):
            time = start + WINDOW * point / points
            if window and target != level:
                cross = start + settle.EDGE_NS / 2 + crossings[window - 1]
                value = level + (target - level) * min(1.0, max(0.0, (time - cross) / 1.0 + 0.5))
            else:
                value = target
            data.append([time * 1e-9, value])
        level = target
    data.append([(len(crossings) + 1) * WINDOW * 1e-9, level])
    return data


class Judge(unittest.TestCase):
    def test_the_slowest_timed_step_is_picked_in_either_order(self):
        for first, second in ((1.0, 2.5), (2.5, 1.0)):
            slowest, worst, lines = settle.judge(steps(True, True), waves([first, second]), WINDOW, VDD)
            self.assertAlmostEqual(slowest, max(first, second), places=2)
            # steps are counted from 1, and step 1 is the set-up state
            self.assertEqual(worst, 3 if second > first else 2)
            self.assertEqual(len(lines), 2)

    def test_a_step_that_is_not_timed_is_not_counted(self):
        slowest, worst, _ = settle.judge(steps(False, True), waves([5.0, 1.0]), WINDOW, VDD)
        self.assertAlmostEqual(slowest, 1.0, places=2)
        self.assertEqual(worst, 3)

    def test_a_crossing_just_inside_and_just_past_four_fifths_of_the_window(self):
        slowest, _, _ = settle.judge(steps(True), waves([7.9]), WINDOW, VDD)
        self.assertAlmostEqual(slowest, 7.9, places=2)
        with self.assertRaisesRegex(Failed, "still crosses"):
            settle.judge(steps(True), waves([8.1]), WINDOW, VDD)

    def test_an_output_against_the_model_fails(self):
        wrong = steps(True)
        wrong[1] = (True, {"A": "1"}, {"Y": "0"})
        with self.assertRaisesRegex(Failed, "the model gives 0"):
            settle.judge(wrong, waves([1.0]), WINDOW, VDD)

    def test_no_timed_step_fails(self):
        with self.assertRaisesRegex(Failed, "no step is timed"):
            settle.judge(steps(False), waves([1.0]), WINDOW, VDD)


class Inputs(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "outputs.txt"
        path.write_text(text)
        return path

    def test_wrong_columns_fail(self):
        with self.assertRaisesRegex(Failed, "has columns"):
            settle.read_waves(self.write("time v(z)\n" + "0 0\n" * 20), ["Y"])

    def test_too_few_points_fail(self):
        with self.assertRaisesRegex(Failed, "time points"):
            settle.read_waves(self.write("time v(y)\n0 0\n1e-9 0\n"), ["Y"])

    def test_a_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            settle.read_waves(self.write("time v(y)\n" + "0 0\n" * 10 + "1e-9 x\n"), ["Y"])

    def test_a_netlist_without_the_array_fails(self):
        with self.assertRaisesRegex(Failed, "holds no .subckt"):
            settle.ports_of(str(self.write(".subckt OTHER A Y VDD VSS\n.ends\n")), "ARR4X4_FA_MIRROR")

    def test_a_missing_environment_variable_fails(self):
        with self.assertRaisesRegex(Failed, "is not set"):
            settle.environment("TUNEDSLICE_NO_SUCH_VARIABLE")

    def test_the_deck_sets_the_tolerances_and_leaves_the_step_free(self):
        text = settle.deck("ARR", ["A", "Y", "VDD", "VSS"], steps(True), WINDOW, VDD, "h.spice", "n.spice")
        self.assertIn(f".options {settle.OPTIONS}", text)
        self.assertIn(f"tran {WINDOW}n {2 * WINDOW}n", text)

    def test_a_deck_with_an_unknown_port_fails(self):
        with self.assertRaisesRegex(Failed, "the steps name"):
            settle.deck("ARR", ["B", "Y", "VDD", "VSS"], steps(True), WINDOW, VDD, "h.spice", "n.spice")


if __name__ == "__main__":
    unittest.main()
