"""Tests of the solver study's reading of logs and its deviations; they run no ngspice."""

import unittest

import step_study


def log(slew_ps, crossing_ps, charge):
    """Figures of one point: a rise window and a fall window."""
    lines = []
    for window, start in (("r", 1e-9), ("f", 10e-9)):
        lines.append(f"p00s00_t{window} = {start + crossing_ps * 1e-12:e}")
        lines.append(f"p00s00_a{window} = {start:e}")
        lines.append(f"p00s00_b{window} = {start + slew_ps * 1e-12:e}")
    lines += ["p00s00_q0 = 0", f"p00s00_q1 = {-charge}", f"p00s00_q2 = {-2 * charge}"]
    return "\n".join(lines) + "\n"


class Deviations(unittest.TestCase):
    def test_equal_runs_deviate_by_nothing(self):
        values = step_study.figures(log(40, 100, 0.02))
        self.assertEqual(step_study.deviations(values, values), (0.0, 0.0, 0.0))

    def test_each_figure_is_held_to_the_reference_in_either_direction(self):
        reference = step_study.figures(log(40, 100, 0.02))
        for slew, crossing, charge in ((44, 101.5, 0.0204), (36, 98.5, 0.0196)):
            found = step_study.deviations(step_study.figures(log(slew, crossing, charge)), reference)
            self.assertAlmostEqual(found[0], 0.1, places=6)
            self.assertAlmostEqual(found[1], 1.5, places=3)
            self.assertAlmostEqual(found[2], 0.02, places=6)

    def test_a_missing_or_garbled_figure_fails(self):
        reference = step_study.figures(log(40, 100, 0.02))
        short = step_study.figures("\n".join(line for line in log(40, 100, 0.02).splitlines() if not line.startswith("p00s00_bf")))
        with self.assertRaisesRegex(step_study.StudyError, "no figure p00s00_bf"):
            step_study.deviations(short, reference)
        with self.assertRaisesRegex(step_study.StudyError, "unparsed figure line"):
            step_study.figures("p00s00_tr = garbled\n")
        with self.assertRaisesRegex(step_study.StudyError, "holds no point figure"):
            step_study.figures("ngspice done\n")

    def test_variants_change_the_options_and_cap_the_step(self):
        deck = "* t\n.options reltol=1e-5 trtol=0.3\n.control\ntran 10p 1.2e-08 0 5.4e-09\n.endc\n"
        capped = step_study.variant(deck, "reltol=1e-4 trtol=1", "capped")
        self.assertIn(".options reltol=1e-4 trtol=1\n", capped)
        self.assertIn("tran 1p 1.2e-08 0 1p\n", capped)
        self.assertIn("tran 10p 1.2e-08 0 5.4e-09\n", step_study.variant(deck, "x=1", "free"))
        with self.assertRaisesRegex(step_study.StudyError, "2 .options lines"):
            step_study.variant(deck + ".options a=1\n", "x=1", "free")


if __name__ == "__main__":
    unittest.main()
