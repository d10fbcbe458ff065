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


class KitCells(unittest.TestCase):
    LIBRARY = """* cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
"""

    def cells(self, lines):
        with tempfile.TemporaryDirectory() as folder:
            library = Path(folder) / "cells.spice"
            library.write_text(self.LIBRARY)
            return spice_run.kit_cells(lines, library)

    def test_only_named_cells_are_taken(self):
        found = self.cells(["title", "Xout_a a 0 0 vdd vdd A sky130_fd_sc_hd__buf_2", "R1 a b 1k"])
        self.assertEqual(found[0], ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X")
        self.assertEqual(found[-1], ".ends")
        self.assertEqual(len(found), 4)
        self.assertNotIn("inv_1", " ".join(found))

    def test_two_cells_each_once(self):
        found = self.cells(["Xa a 0 0 v v b sky130_fd_sc_hd__inv_1", "Xb a 0 0 v v c sky130_fd_sc_hd__buf_2",
                            "Xc c 0 0 v v d sky130_fd_sc_hd__inv_1"])
        self.assertEqual(sum(line.startswith(".subckt") for line in found), 2)
        self.assertEqual(found.count(".ends"), 2)

    def test_no_kit_cell_takes_nothing(self):
        self.assertEqual(self.cells(["title", "R1 a b 1k", "* sky130_fd_sc_hd__buf_2 in a comment"]), [])

    def test_missing_cell_fails(self):
        with self.assertRaises(spice_run.SimulationError):
            self.cells(["Xa a 0 0 v v b sky130_fd_sc_hd__nand2_1"])


if __name__ == "__main__":
    unittest.main()
