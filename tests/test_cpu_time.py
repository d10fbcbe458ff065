import re
import subprocess
import sys
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cpu_time.py"
BUSY = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"


def run(*command):
    return subprocess.run([sys.executable, str(SCRIPT), *command], capture_output=True, text=True)


class CpuTime(unittest.TestCase):
    def test_child_time_is_counted(self):
        done = run(sys.executable, "-c", BUSY)
        self.assertEqual(done.returncode, 0)
        seconds = float(re.search(r"^cpu_seconds: (\S+)$", done.stdout, re.MULTILINE)[1])
        self.assertGreaterEqual(seconds, 0.3)
        self.assertLess(seconds, 5)

    def test_idle_child_costs_little(self):
        done = run(sys.executable, "-c", "import time; time.sleep(0.5)")
        seconds = float(re.search(r"^cpu_seconds: (\S+)$", done.stdout, re.MULTILINE)[1])
        self.assertLess(seconds, 0.3)

    def test_exit_code_passes_through(self):
        done = run(sys.executable, "-c", "import sys; sys.exit(3)")
        self.assertEqual(done.returncode, 3)
        self.assertIn("cpu_seconds:", done.stdout)

    def test_no_command_fails(self):
        self.assertEqual(run().returncode, 2)


if __name__ == "__main__":
    unittest.main()
