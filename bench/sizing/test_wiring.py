import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import wiring
from wiring import Failure

NETLIST = """* two cells
.subckt other A VSS
C0 A VSS 9e-15
.ends other
.subckt FA_MIRROR CI CO VSS
X0 con CI n1 VSS sg13_lv_nmos w=0.45u l=0.13u
Cw0 CI VSS 1.5e-15
Cw1 CI con 0.25f
Cw2 con VSS 2e-16
.ends FA_MIRROR
"""


class Wiring(unittest.TestCase):
    def test_each_capacitor_counts_for_both_its_nets(self):
        figures = wiring.wiring(NETLIST, "FA_MIRROR", ["CI", "con"])
        self.assertAlmostEqual(figures["CI"], 1.75e-15)
        self.assertAlmostEqual(figures["con"], 0.45e-15)

    def test_another_cell_is_not_counted(self):
        self.assertAlmostEqual(wiring.wiring(NETLIST, "other", ["A"])["A"], 9e-15)
        with self.assertRaises(Failure):
            wiring.wiring(NETLIST, "FA_MIRROR", ["A"])

    def test_a_missing_cell_or_net_fails(self):
        with self.assertRaises(Failure):
            wiring.wiring(NETLIST, "FA_AMA2", ["CI"])
        with self.assertRaises(Failure):
            wiring.wiring(NETLIST, "FA_MIRROR", ["CO"])

    def test_a_garbled_capacitor_fails(self):
        for line in ("Cw3 CI VSS", "Cw3 CI VSS 1.5e-1x5", "Cw3 CI VSS 2 3"):
            with self.subTest(line=line), self.assertRaises(Failure):
                wiring.wiring(NETLIST.replace(".ends FA_MIRROR", line + "\n.ends FA_MIRROR"), "FA_MIRROR", ["CI"])

    def test_the_command_fails_on_a_missing_file(self):
        self.assertEqual(wiring.main(["/nonexistent/netlist.spice", "FA_MIRROR", "CI"]), 1)
        self.assertEqual(wiring.main(["only-a-path"]), 2)


if __name__ == "__main__":
    unittest.main()
