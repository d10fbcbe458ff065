import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import run_cost  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class RunCost(unittest.TestCase):
    def test_known_log(self):
        found = run_cost.cost(CASES / "wake_run_log.txt")
        self.assertEqual(found, {"cycles": 97.0, "points": 4741.0, "seconds": 322.738})

    def test_missing_figures_are_none(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("wake_us = 0.5\n")
            self.assertEqual(run_cost.cost(log), {"cycles": None, "points": None, "seconds": None})

    def test_garbled_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            log.write_text("clocked_cycles = 9x7\n")
            with self.assertRaises(ValueError):
                run_cost.cost(log)

    def test_rows_walk_benches_and_corners(self):
        with tempfile.TemporaryDirectory() as folder:
            for corner in ("tt", "ss_cold"):
                run = Path(folder) / "spec" / "wake" / corner
                run.mkdir(parents=True)
                shutil.copy(CASES / "wake_run_log.txt", run / "run.log")
                (run / "command.log").write_text("clocked_cycles = 1\n")
            found = list(run_cost.rows(folder))
            self.assertEqual([(bench, corner, part) for bench, corner, part, _ in found],
                             [("wake", "ss_cold", "run"), ("wake", "tt", "run")])
            self.assertEqual(found[0][3]["cycles"], 97.0)


if __name__ == "__main__":
    unittest.main()
