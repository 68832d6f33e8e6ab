import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pp_path
from pp_path import Failure

# B's edges are at 2000 and 4000 ps with 40 ps ramps, so their middles lie at 2020 and 4020 ps
CROSSINGS = {"t_ppn_up": 2090e-12, "t_pp_up": 2180e-12, "t_so_up": 2520e-12,
             "t_ppn_down": 4085e-12, "t_pp_down": 4160e-12, "t_so_down": 4500e-12}


def log_text(values):
    return "".join(f"{name:<20}=  {value:.6e}\n" for name, value in values.items())


class Deck(unittest.TestCase):
    def test_the_deck_is_step_41_with_free_time_step_and_its_temperature(self):
        deck = pp_path.deck_text("PP_AND_FA", "slow_1p08V_125C", Path("/kit"), Path("/n.spice"))
        self.assertIn(".temp 125\n", deck)
        self.assertIn("mos_ss\n", deck)
        self.assertIn("tran 10p 6000p 0 2000p\n", deck)
        self.assertIn("va a 0 1.08\nvci ci 0 1.08\nvsi si 0 0\n", deck)
        self.assertIn("x1 a b ci si sd co so vdd 0 PP_AND_FA\n", deck)
        # on B's rising edge PPN falls, PP rises and SO falls, and the other way on its falling edge
        self.assertIn("meas tran t_ppn_up when v(x1.ppn)=0.54 fall=1 from=2000p to=4000p\n", deck)
        self.assertIn("meas tran t_pp_up when v(x1.pp)=0.54 rise=1 from=2000p to=4000p\n", deck)
        self.assertIn("meas tran t_so_up when v(so)=0.54 fall=1 from=2000p to=4000p\n", deck)
        self.assertIn("meas tran t_so_down when v(so)=0.54 rise=1 from=4000p to=6000p\n", deck)
        nand = pp_path.deck_text("PP_NAND_FA", "typ_1p20V_25C", Path("/kit"), Path("/n.spice"))
        self.assertIn("meas tran t_pp_up when v(x1.pp)=0.6 fall=1 from=2000p to=4000p\n", nand)
        self.assertIn("meas tran t_so_up when v(so)=0.6 rise=1 from=2000p to=4000p\n", nand)
        self.assertNotIn("ppn", nand)


class Parse(unittest.TestCase):
    def test_the_stages_follow_each_other_from_the_middle_of_the_ramp(self):
        result = pp_path.stages(pp_path.parse_log(log_text(CROSSINGS), "PP_AND_FA", "test"), "PP_AND_FA")
        self.assertAlmostEqual(result["b_to_ppn_up_ps"], 70.0, places=6)
        self.assertAlmostEqual(result["ppn_to_pp_up_ps"], 90.0, places=6)
        self.assertAlmostEqual(result["pp_to_so_up_ps"], 340.0, places=6)
        self.assertAlmostEqual(result["b_to_so_up_ps"], 500.0, places=6)
        self.assertAlmostEqual(result["b_to_ppn_down_ps"], 65.0, places=6)
        self.assertAlmostEqual(result["b_to_so_down_ps"], 480.0, places=6)

    def test_a_missing_repeated_failed_or_garbled_measure_fails(self):
        missing = dict(CROSSINGS)
        del missing["t_pp_down"]
        for text in (log_text(missing), log_text(CROSSINGS) + "t_pp_up = 2.1e-09\n",
                     log_text(CROSSINGS) + "Error: measure t_so_up failed\n", "",
                     log_text(CROSSINGS).replace("2.180000e-09", "nan")):
            with self.subTest(text=text[-40:]), self.assertRaises(Failure):
                pp_path.parse_log(text, "PP_AND_FA", "test")

    def test_a_crossing_before_the_one_it_follows_fails(self):
        early = dict(CROSSINGS, t_pp_up=2080e-12)
        with self.assertRaisesRegex(Failure, "pp crosses 10.0 ps before ppn"):
            pp_path.stages(early, "PP_AND_FA")
        with self.assertRaisesRegex(Failure, "before b"):
            pp_path.stages(dict(CROSSINGS, t_ppn_down=4010e-12), "PP_AND_FA")


if __name__ == "__main__":
    unittest.main()
