import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice_run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class Figures(unittest.TestCase):
    def test_known_log(self):
        found = spice_run.figures((CASES / "search_log.txt").read_text())
        self.assertAlmostEqual(found["loop_set_mv"], 512.25)
        self.assertEqual(found["code"], 11)
        self.assertEqual(found["cal_fail"], 0)

    def test_negative_and_exponent(self):
        found = spice_run.figures("offset = -2.5e-03\nphase = 1.2e+02\n")
        self.assertAlmostEqual(found["offset"], -0.0025)
        self.assertAlmostEqual(found["phase"], 120.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(spice_run.SimulationError):
            spice_run.figures("loop_set_mv = 5l2.0\n")

    def test_missing_figure_fails(self):
        with self.assertRaises(spice_run.SimulationError):
            spice_run.need({"code": 3.0}, "code", "loop_set_mv")

    def test_need_keeps_order(self):
        self.assertEqual(spice_run.need({"a": 1.0, "b": 2.0}, "b", "a"), [2.0, 1.0])


class Inline(unittest.TestCase):
    def test_include_is_read_and_root_expanded(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            (folder / "part.inc").write_text("R1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
            (folder / "deck.sp").write_text("title\n.include part.inc\nC1 a 0 1p\n")
            lines = spice_run.inline(folder / "deck.sp", {})
            self.assertEqual(lines[0], "title")
            self.assertEqual(lines[1], "R1 a b 1k")
            self.assertIn(str(spice_run.ROOT) + "/x.vvp", lines[2])
            self.assertEqual(lines[3], "C1 a 0 1p")

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\n.include nowhere.inc\n")
            with self.assertRaises(spice_run.SimulationError):
                spice_run.inline(deck, {})

    def test_replacement_applies(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "deck.sp"
            deck.write_text("title\n.model rtl d_cosim sim_args=[\"ctrl.vvp\"]\n")
            lines = spice_run.inline(deck, {"ctrl.vvp": "ctrl_code9.vvp"})
            self.assertIn("ctrl_code9.vvp", lines[1])


if __name__ == "__main__":
    unittest.main()
