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


class BenchTable(unittest.TestCase):
    def make(self, folder, bench, run, logs):
        path = Path(folder) / "spec" / bench / run
        path.mkdir(parents=True)
        for name, text in logs.items():
            (path / name).write_text(text)

    def test_command_time_wins_over_its_ngspice_logs(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make(folder, "search", "tt", {"command.log": "code = 9\ncpu_seconds: 301.5\n",
                                               "search.log": "Total elapsed time (seconds) = 290.0 \n"})
            self.assertEqual(run_cost.run_seconds(Path(folder) / "spec" / "search" / "tt"), 301.5)

    def test_deck_logs_add_up(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make(folder, "retention", "tt_sample_1", {"search.log": "Total elapsed time (seconds) = 200.5 \n",
                                                           "retention.log": "Total elapsed time (seconds) = 99.5 \n"})
            self.assertEqual(run_cost.run_seconds(Path(folder) / "spec" / "retention" / "tt_sample_1"), 300.0)

    def test_run_without_time_is_none(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make(folder, "drv", "tt", {"run.log": "margin_mv = 50\n"})
            self.assertIsNone(run_cost.run_seconds(Path(folder) / "spec" / "drv" / "tt"))

    def test_garbled_command_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make(folder, "logic", "tt", {"command.log": "cpu_seconds: 1.2.3\n"})
            with self.assertRaises(ValueError):
                run_cost.run_seconds(Path(folder) / "spec" / "logic" / "tt")

    def test_table_orders_runs_and_sums(self):
        for first, second in ((120.0, 60.0), (60.0, 120.0)):
            with tempfile.TemporaryDirectory() as folder:
                self.make(folder, "wake", "tt", {"run.log": f"Total elapsed time (seconds) = {first} \n"})
                self.make(folder, "wake", "ss_cold", {"run.log": f"Total elapsed time (seconds) = {second} \n"})
                self.make(folder, "hold", "tt", {"run.log": "Total elapsed time (seconds) = 30 \n"})
                lines, missing = run_cost.bench_table(folder)
                self.assertEqual(missing, 0)
                self.assertIn("| hold | 1 | 30 | 0.5 |", lines)
                self.assertIn("| wake | 2 | 60 to 120 | 3.0 |", lines)
                self.assertEqual(lines[-1], "| all | 3 | | 3.5 |")

    def test_missing_time_is_counted(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make(folder, "wake", "tt", {"run.log": "Total elapsed time (seconds) = 60 \n"})
            self.make(folder, "wake", "ss_cold", {"run.log": "wake_us = 0.5\n"})
            lines, missing = run_cost.bench_table(folder)
            self.assertEqual(missing, 1)
            self.assertIn("| wake | 2 | 60 (1 without a figure) | 1.0 |", lines)
            self.assertEqual(run_cost.main(folder), 1)


if __name__ == "__main__":
    unittest.main()
