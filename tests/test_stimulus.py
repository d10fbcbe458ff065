import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stimulus  # noqa: E402


def columns(line):
    time, *values = line.split()
    return float(time.rstrip("n")), [int(value[0]) for value in values]


class Checkerboard(unittest.TestCase):
    def test_rows_alternate(self):
        self.assertEqual(stimulus.checkerboard(0), 0xAAAA)
        self.assertEqual(stimulus.checkerboard(5), 0x5555)
        self.assertEqual(stimulus.checkerboard(10), 0xAAAA)

    def test_inverse(self):
        self.assertEqual(stimulus.checkerboard(0, inverse=True), 0x5555)
        self.assertEqual(stimulus.checkerboard(15, inverse=True), 0xAAAA)


class Schedule(unittest.TestCase):
    def test_read_is_checked_two_edges_later(self):
        schedule = stimulus.Schedule()
        schedule.step(10)
        schedule.read(3, 0x1234)
        self.assertEqual(schedule.checks, [(12, 0x1234)])

    def test_pins_change_after_the_falling_edge(self):
        schedule = stimulus.Schedule()
        schedule.step(2)
        schedule.write(1, 0x0001)
        time, row = schedule.events[-1]
        self.assertAlmostEqual(time, 10.0 + 2 * 20.0 + 11.0)
        pins = dict(zip(stimulus.PINS, row))
        self.assertEqual((pins["cs"], pins["we"], pins["addr0"], pins["addr1"], pins["din0"], pins["din1"]),
                         (1, 1, 1, 0, 1, 0))

    def test_expected_word_settles_before_the_strobe(self):
        lines = stimulus.rw().vectors()
        strobe = len(stimulus.PINS)
        rows = [columns(line) for line in lines]
        rises = [index for index, (_, values) in enumerate(rows) if values[strobe] == 1]
        self.assertEqual(len(rises), 8)
        for index in rises:
            before_time, before = rows[index - 1]
            time, values = rows[index]
            self.assertEqual(before[strobe + 1:], values[strobe + 1:])
            self.assertGreaterEqual(time - before_time, 1.0)

    def test_expected_word_is_msb_first(self):
        lines = stimulus.rw().vectors()
        strobe = len(stimulus.PINS)
        _, values = next(columns(line) for line in lines if columns(line)[1][strobe] == 1)
        word = int("".join(str(bit) for bit in values[strobe + 1:]), 2)
        self.assertEqual(word, 0xAAAA)

    def test_every_mode_has_the_reads_its_testbench_counts(self):
        counts = {"rw": 8, "macro": 16, "retention": 16, "wake": 1, "search": 0, "sleep": 0}
        for name, build in stimulus.MODES.items():
            self.assertEqual(len(build().checks), counts[name], name)

    def test_times_increase(self):
        for build in stimulus.MODES.values():
            times = [columns(line)[0] for line in build().vectors()]
            self.assertEqual(times, sorted(times))
            self.assertEqual(len(times), len(set(times)))


if __name__ == "__main__":
    unittest.main()
