"""Tests of the reading of signoff's arcs items."""

import unittest

import arc_errors


def item(name, text, status="pass"):
    return {"name": name, "status": status, "text": text}


def report(items):
    return {"checks": {"arcs": {"items": items}}}


class Deviation(unittest.TestCase):
    def test_inside_the_range_is_no_deviation(self):
        self.assertEqual(arc_errors.deviation("the table gives 100 ps at slew 20 ps, load 1 fF; ngspice 99 to 101 ps"), 0.0)

    def test_either_side_of_the_range_counts_from_the_nearer_end(self):
        self.assertAlmostEqual(arc_errors.deviation("the table gives 103 ps at x; ngspice 99 to 100 ps"), 0.03)
        self.assertAlmostEqual(arc_errors.deviation("the table gives 97 ps at x; ngspice 100 to 104 ps"), 0.03)
        self.assertAlmostEqual(arc_errors.deviation("the table gives 95 ps at x; ngspice 100 ps"), 0.05)

    def test_garbled_items_fail(self):
        for text in ["the table gives x ps; ngspice 1 ps", "ngspice 1 ps", "the table gives 1 ps at x; ngspice 3 to 2 ps"]:
            with self.assertRaises(arc_errors.ReportError):
                arc_errors.deviation(text)


class Summary(unittest.TestCase):
    def test_the_largest_is_found_in_either_order(self):
        low = item("C/typ/delay/X-S/rise", "the table gives 100 ps at x; ngspice 101 ps")
        high = item("C/typ/delay/Y-S/rise", "the table gives 100 ps at x; ngspice 104 ps")
        for items in ([low, high], [high, low]):
            found = arc_errors.errors(report(items))
            self.assertEqual(max(found[("typ", "delay")])[1], "C/typ/delay/Y-S/rise")
            self.assertIn("largest 3.85 % (C/typ/delay/Y-S/rise)", arc_errors.summary(found))

    def test_a_report_without_arcs_or_with_a_failed_item_fails(self):
        with self.assertRaisesRegex(arc_errors.ReportError, "no arcs items"):
            arc_errors.errors({"checks": {}})
        with self.assertRaisesRegex(arc_errors.ReportError, "did not pass"):
            arc_errors.errors(report([item("C/typ/slew/X-S/rise", "the table gives 1 ps at x; ngspice 1 ps", "fail")]))
        with self.assertRaisesRegex(arc_errors.ReportError, "no delay or slew item"):
            arc_errors.errors(report([item("C/typ/leakage/mean", "the cell's figure is 1 pW")]))


if __name__ == "__main__":
    unittest.main()
