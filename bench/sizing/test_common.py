import os
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
from common import Failure

CORNERS = [{"name": "typ_1p20V_25C", "process": "tt", "vdd": 1.2, "temp": 25},
           {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}]
SCHEMATIC = """.SUBCKT INV A Y VDD VSS
MN_INV Y A VSS VSS sg13_lv_nmos m=1 w=300n l=130n ng=1
MP_INV Y A VDD VDD sg13_lv_pmos m=1 w=420n l=130n ng=1
.ENDS
"""


def inverter(name):
    return ("inverter", "fingers") if name == "INV" else (None, None)


def corners_text(corners):
    return "".join("[[corner]]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"') for key, value in corner.items()) + "\n"
                   for corner in corners)


class Folder(unittest.TestCase):
    """A temporary folder, with stand-ins for the tools in its tools folder."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def stub(self, name, body):
        path = self.root / "tools" / name
        path.parent.mkdir(exist_ok=True)
        path.write_text(f"#!{sys.executable}\n{body}")
        path.chmod(0o755)
        return path


class Corners(Folder):
    def test_the_committed_limits_give_both_corners(self):
        self.assertEqual([corner["name"] for corner in common.read_corners()], ["typ_1p20V_25C", "slow_1p08V_125C"])

    def test_corners_are_read_in_their_order(self):
        limits = self.root / "limits.toml"
        limits.write_text(corners_text(list(reversed(CORNERS))))
        self.assertEqual(common.read_corners(limits), list(reversed(CORNERS)))

    def test_a_missing_file_a_lacking_corner_or_no_typical_corner_fails(self):
        with self.assertRaisesRegex(Failure, "is missing"):
            common.read_corners(self.root / "nothing.toml")
        limits = self.root / "limits.toml"
        for corners, reason in [([dict(CORNERS[0]), {"name": "slow", "process": "ss", "vdd": 1.08}], "lacks"),
                                ([CORNERS[1], dict(CORNERS[1], name="fast")], "does not hold"),
                                ([CORNERS[0]], "does not hold"), ([], "does not hold")]:
            with self.subTest(corners=corners):
                limits.write_text(corners_text(corners))
                with self.assertRaisesRegex(Failure, reason):
                    common.read_corners(limits)

    def test_a_garbled_file_fails(self):
        limits = self.root / "limits.toml"
        limits.write_text("[[corner]\nname = typ\n")
        with self.assertRaises(tomllib.TOMLDecodeError):
            common.read_corners(limits)


class Values(unittest.TestCase):
    def test_a_key_that_is_not_there_once_fails(self):
        with self.assertRaises(Failure):
            common.replace_value("[FA_MIRROR.carry]\npmos = 0.42\n", "FA_MIRROR.carry", "nmos", "0.3")
        with self.assertRaises(Failure):
            common.replace_value("[FA_MIRROR.carry]\nnmos = 0.3\nnmos = 0.3\n", "FA_MIRROR.carry", "nmos", "0.3")
        with self.assertRaises(Failure):
            common.replace_value("[FA_MIRROR.sum]\nnmos = 0.3\n", "FA_MIRROR.carry", "nmos", "0.3")

    def test_a_key_of_one_table_is_set_and_its_comment_kept(self):
        text = "[a]\nnmos = 0.3  # first\n\n[b]\nnmos = 0.3\n"
        self.assertEqual(common.replace_value(text, "a", "nmos", "0.45"), "[a]\nnmos = 0.45  # first\n\n[b]\nnmos = 0.3\n")
        self.assertEqual(common.replace_value(text, "b", "nmos", "0.45"), "[a]\nnmos = 0.3  # first\n\n[b]\nnmos = 0.45\n")

    def test_lengths_in_microns_and_nanometres(self):
        self.assertEqual([common.microns(value) for value in (300, 420, 7680, 1000, 5)], ["0.3", "0.42", "7.68", "1.0", "0.005"])
        self.assertEqual(common.nanometres(0.455, "key"), 455)
        for value in ("0.45", True, None):
            with self.subTest(value=value), self.assertRaisesRegex(Failure, "key is not a number"):
                common.nanometres(value, "key")


class Schematic(unittest.TestCase):
    def text(self, committed, sizes):
        return common.schematic_text(committed, sizes, "test", "INV", common.ROOT / "cells" / "INV.cdl", "test_common.py", inverter)

    def test_widths_and_fingers_are_written(self):
        text = self.text(SCHEMATIC, {"INV": {"inverter": {"nmos": 0.45, "pmos": 0.63, "fingers": 2}}})
        self.assertEqual(text.splitlines()[0], "* written by test_common.py from cells/INV.cdl with the widths of test")
        self.assertIn("MN_INV Y A VSS VSS sg13_lv_nmos m=2 w=450n l=130n ng=1\n", text)
        self.assertIn("MP_INV Y A VDD VDD sg13_lv_pmos m=2 w=630n l=130n ng=1\n", text)
        self.assertEqual(text.splitlines()[1], ".SUBCKT INV A Y VDD VSS")

    def test_a_device_without_w_or_m_or_a_garbled_count_fails(self):
        sizes = {"INV": {"inverter": {"nmos": 0.45, "pmos": 0.63}}}
        with self.assertRaisesRegex(Failure, "cells/INV.cdl:2: device MN_INV has no w= or m="):
            self.text(SCHEMATIC.replace(" m=1 w=300n", ""), sizes)
        for count in (0, True, "2"):
            with self.subTest(count=count), self.assertRaisesRegex(Failure, "INV.inverter.fingers"):
                self.text(SCHEMATIC, {"INV": {"inverter": {"nmos": 0.45, "pmos": 0.63, "fingers": count}}})
        with self.assertRaisesRegex(Failure, "INV.inverter.pmos is not a number"):
            self.text(SCHEMATIC, {"INV": {"inverter": {"nmos": 0.45}}})
        with self.assertRaisesRegex(Failure, r"test has no \[INV\] tables"):
            self.text(SCHEMATIC, {})


class Files(unittest.TestCase):
    def test_the_configuration_names_the_cell_its_ports_and_every_corner(self):
        config = tomllib.loads(common.config_text(common.ROOT / "build" / "x", "INV", "A Y VDD VSS", CORNERS))
        self.assertEqual(config["corner"], CORNERS)
        self.assertEqual(config["library"], {"layout": "build/x/gds/{cell}.gds", "schematic": "build/x/{cell}.cdl", "row": False})
        self.assertEqual(config["cell"], [{"name": "INV", "ports": "A Y VDD VSS"}])

    def test_the_header_holds_the_corner_and_its_temperature(self):
        corner = {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temp": 125}
        header = common.header_text(corner, Path("/kit"), "bench/sizing/pp_sweep.py")
        self.assertIn(".lib /kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss\n", header)
        self.assertIn(".temp 125\n", header)
        self.assertIn(".param vdd=1.08\n", header)
        self.assertTrue(header.startswith("* slow_1p08V_125C, written by bench/sizing/pp_sweep.py\n"), header)

    def test_the_table_pads_each_column_to_its_widest_entry(self):
        self.assertEqual(common.table_lines([["a", "bb", "c"], ["ccc", "d", ""]]), ["a    bb  c", "ccc  d"])


class Commands(Folder):
    def test_stdout_and_stderr_come_back_and_the_log_holds_both(self):
        tool = self.stub("tool", "import sys\nprint('out')\nprint('err', file=sys.stderr)\n")
        log = self.root / "tool.log"
        self.assertEqual(common.run([tool, "word"], "tool", log), ("out\n", "err\n"))
        self.assertEqual(log.read_text(), f"$ {tool} word\nout\n\nerr\n")

    def test_a_failing_or_missing_command_fails_with_its_last_line(self):
        tool = self.stub("tool", "import sys\nprint('first', file=sys.stderr)\nprint('last', file=sys.stderr)\nsys.exit(3)\n")
        with self.assertRaisesRegex(Failure, r"^tool exited with 3: last \(see ") as raised:
            common.run([tool], "tool", self.root / "tool.log")
        self.assertEqual(raised.exception.stderr, "first\nlast\n")
        with self.assertRaisesRegex(Failure, "^tool: cannot run"):
            common.run([self.root / "tools" / "nothing"], "tool", self.root / "tool.log")

    def test_a_drawing_without_its_views_fails(self):
        slicegen = self.stub("slicegen", "import sys\nfrom pathlib import Path\n"
                             "Path(sys.argv[0]).with_name('arguments').write_text(' '.join(sys.argv[1:]))\n")
        folder = self.root / "variant"
        folder.mkdir()
        with self.assertRaisesRegex(Failure, r"^v: slicegen wrote no .*gds/INV\.gds"):
            common.draw(slicegen, self.root / "template.toml", self.root / "sizes.toml", folder, "INV", "v")
        self.assertTrue((self.root / "tools" / "arguments").read_text().endswith(" --cell INV"))
        for kind in ("gds", "lef"):
            (folder / kind).mkdir()
            (folder / kind / f"INV.{kind}").write_text(kind)
        self.assertEqual(common.draw(slicegen, self.root / "template.toml", self.root / "sizes.toml", folder, "INV", "v",
                                     every_cell=True), (folder / "gds" / "INV.gds", folder / "lef" / "INV.lef"))
        self.assertNotIn("--cell", (self.root / "tools" / "arguments").read_text())

    def test_an_extraction_without_a_netlist_or_with_an_empty_one_fails(self):
        signoff = self.stub("signoff", "import sys\nfrom pathlib import Path\nout = Path(sys.argv[sys.argv.index('--to') + 1])\n"
                            "out.mkdir(parents=True, exist_ok=True)\n(out / 'INV.spice').write_text(out.parent.name == 'full' and 'x' or '')\n")
        for name, passes in [("full", True), ("empty", False)]:
            folder = self.root / name
            folder.mkdir()
            if passes:
                self.assertEqual(common.extract(folder, "INV", "A Y VDD VSS", CORNERS, signoff, name), folder / "netlist" / "INV.spice")
                self.assertEqual(tomllib.loads((folder / "signoff.toml").read_text())["cell"][0]["name"], "INV")
            else:
                with self.assertRaisesRegex(Failure, "^empty: signoff extract wrote no"):
                    common.extract(folder, "INV", "A Y VDD VSS", CORNERS, signoff, name)
        with self.assertRaisesRegex(Failure, "^kit extraction wrote no"):
            common.extract_kit(self.root / "kit_build", self.stub("quiet", "import sys\n"), ["sg13g2_inv_1"])

    def test_a_missing_tool_or_missing_models_fail(self):
        built = self.stub("built", "")
        (self.root / "kit" / "libs.tech" / "ngspice" / "models").mkdir(parents=True)
        with self.assertRaisesRegex(Failure, "no ngspice models under"):
            common.check_tools({"built": built}, ["built"], self.root / "kit")
        (self.root / "kit" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").write_text("")
        common.check_tools({"built": built}, ["built"], self.root / "kit")
        with self.assertRaisesRegex(Failure, "nothing is not built"):
            common.check_tools({"built": built, "other": self.root / "nothing"}, ["built", "other"], self.root / "kit")

    def test_the_kit_follows_pdk_root(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/elsewhere"}):
            self.assertEqual(common.kit(), Path("/elsewhere/ihp-sg13g2"))


class Ngspice(Folder):
    def test_a_run_copies_the_spiceinit_and_writes_its_log(self):
        self.stub("ngspice", "import sys\nprint('t_x = 1e-9')\nprint('note', file=sys.stderr)\n")
        with mock.patch.dict(os.environ, {"PATH": str(self.root / "tools"), "SPICE_USERINIT_DIR": "/elsewhere"}):
            stdout = common.ngspice(self.root / "run", "deck.sp", "* deck\n", "test")
        self.assertEqual(stdout, "t_x = 1e-9\n")
        self.assertEqual((self.root / "run" / "ngspice.log").read_text(), "t_x = 1e-9\nnote\n")
        self.assertEqual((self.root / "run" / ".spiceinit").read_text(), common.SPICEINIT.read_text())
        self.assertEqual((self.root / "run" / "deck.sp").read_text(), "* deck\n")

    def test_a_failing_or_missing_ngspice_fails(self):
        self.stub("ngspice", "import sys\nsys.exit(1)\n")
        with mock.patch.dict(os.environ, {"PATH": str(self.root / "tools")}):
            with self.assertRaisesRegex(Failure, r"^test: ngspice exited with 1 \(see .*ngspice.log\)"):
                common.ngspice(self.root / "run", "deck.sp", "* deck\n", "test")
        with mock.patch.dict(os.environ, {"PATH": str(self.root / "nothing")}):
            with self.assertRaisesRegex(Failure, "^test: cannot run ngspice"):
                common.ngspice(self.root / "run", "deck.sp", "* deck\n", "test")


class Figures(unittest.TestCase):
    def test_zero_fails_only_where_figures_must_be_positive(self):
        self.assertEqual(common.parse_figures("a = 0\nb = -1.5\n", "test", ["a", "b"]), {"a": 0.0, "b": -1.5})
        for text in ("a = 0\nb = 1\n", "a = 1\nb = -1.5\n"):
            with self.subTest(text=text), self.assertRaisesRegex(Failure, "is not a positive number"):
                common.parse_figures(text, "test", ["a", "b"], positive=True)
        with self.assertRaisesRegex(Failure, "a = inf is not a finite number"):
            common.parse_figures("a = 1e999\n", "test", ["a"])

    def test_a_missing_repeated_or_garbled_figure_fails(self):
        for text in ("a = 1\n", "a = 1\nb = 2\na = 3\n", "a = 1\nb = 2 ps\n", "a = 1\nb = 2\nrunning\n"):
            with self.subTest(text=text), self.assertRaises(Failure):
                common.parse_figures(text, "test", ["a", "b"])


class Measures(unittest.TestCase):
    def test_only_measures_with_the_prefix_count(self):
        text = "t_a = 1e-9 targ= 1e-9\nq_b = 2e-15\nq_b = 3e-15\n"
        self.assertEqual(common.parse_measures(text, "test", ["t_a"], prefix="t_"), {"t_a": 1e-9})
        with self.assertRaisesRegex(Failure, "q_b is given twice"):
            common.parse_measures(text, "test", ["t_a"])

    def test_an_empty_log_an_error_or_a_missing_measure_fails(self):
        for text, reason in [(" \n", "empty"), ("t_a = 1e-9\nError: no such vector\n", "Error"),
                             ("t_a = 1e-9\nmeas t_b failed!\n", "failed"), ("t_a = 1e-9\n", "no t_b"),
                             ("t_a = 1e999\nt_b = 1\n", "t_a = inf is not a finite number")]:
            with self.subTest(text=text), self.assertRaisesRegex(Failure, reason):
                common.parse_measures(text, "test", ["t_a", "t_b"])


class Least(unittest.TestCase):
    def test_least_in_both_orders_and_the_first_of_equal_ones(self):
        small, large, same = {"name": "small", "p": 1.0}, {"name": "large", "p": 1.5}, {"name": "same", "p": 1.0}
        product = lambda row: row["p"]  # noqa: E731
        self.assertIs(common.least([small, large], product, "row"), small)
        self.assertIs(common.least([large, small], product, "row"), small)
        self.assertIs(common.least([large, small, same], product, "row"), small)
        self.assertIs(common.least([same, small], product, "row"), same)
        with self.assertRaisesRegex(Failure, "^no row at typ$"):
            common.least([], product, "row at typ")


if __name__ == "__main__":
    unittest.main()
