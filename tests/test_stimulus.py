import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import stimulus  # noqa: E402


def parse(lines):
    """States of a d_state file: number -> (outputs, [(inputs, target)])."""
    states, current = {}, None
    width = len(stimulus.OUTPUTS)
    for line in lines:
        if line.startswith("*"):
            continue
        tokens = line.split()
        arrow = tokens.index("->")
        if arrow == len(stimulus.INPUTS) + width + 1:
            current = int(tokens[0])
            states[current] = ([int(value[0]) for value in tokens[1:1 + width]], [])
            inputs = tokens[1 + width:arrow]
        else:
            inputs = tokens[:arrow]
        states[current][1].append((inputs, int(tokens[arrow + 1])))
    return states


def level(outputs, name):
    return outputs[stimulus.OUTPUTS.index(name)]


def word(outputs, prefix):
    bits = [level(outputs, f"{prefix}{bit}") for bit in range(15, -1, -1)]
    return int("".join(str(bit) for bit in bits), 2)


class Checkerboard(unittest.TestCase):
    def test_rows_alternate(self):
        self.assertEqual(stimulus.checkerboard(0), 0xAAAA)
        self.assertEqual(stimulus.checkerboard(5), 0x5555)
        self.assertEqual(stimulus.checkerboard(10), 0xAAAA)

    def test_inverse(self):
        self.assertEqual(stimulus.checkerboard(0, inverse=True), 0x5555)
        self.assertEqual(stimulus.checkerboard(15, inverse=True), 0xAAAA)


class Driver(unittest.TestCase):
    def test_read_is_strobed_in_the_next_state(self):
        schedule = stimulus.Schedule()
        schedule.step(3)
        schedule.read(3, 0x1234)
        schedule.finish()
        states = parse(schedule.lines())
        request, check = states[3][0], states[4][0]
        self.assertEqual(schedule.checks, [4])
        self.assertEqual((level(request, "cs"), level(request, "we"), level(request, "strobe")), (1, 0, 0))
        self.assertEqual((level(check, "cs"), level(check, "strobe")), (0, 1))
        self.assertEqual(word(check, "expect"), 0x1234)

    def test_back_to_back_reads_strobe_the_word_before(self):
        schedule = stimulus.Schedule()
        schedule.step(2)
        schedule.reads([(5, 0x5555), (10, 0xAAAA), (0, 0x0F0F)])
        schedule.finish()
        states = parse(schedule.lines())
        self.assertEqual(schedule.checks, [3, 4, 5])
        addresses = [sum(level(states[number][0], f"addr{bit}") << bit for bit in range(4)) for number in (2, 3, 4)]
        self.assertEqual(addresses, [5, 10, 0])
        self.assertEqual([level(states[number][0], "cs") for number in (2, 3, 4, 5)], [1, 1, 1, 0])
        self.assertEqual([level(states[number][0], "strobe") for number in (2, 3, 4, 5)], [0, 1, 1, 1])
        self.assertEqual([word(states[number][0], "expect") for number in (3, 4, 5)], [0x5555, 0xAAAA, 0x0F0F])

    def test_no_reads_add_no_state(self):
        schedule = stimulus.Schedule()
        schedule.reads([])
        self.assertEqual((schedule.states, schedule.checks), ([], []))

    def test_write_pins(self):
        schedule = stimulus.Schedule()
        schedule.write(9, 0x8001)
        schedule.finish()
        outputs = parse(schedule.lines())[0][0]
        self.assertEqual((level(outputs, "cs"), level(outputs, "we")), (1, 1))
        self.assertEqual([level(outputs, f"addr{bit}") for bit in range(4)], [1, 0, 0, 1])
        self.assertEqual(word(outputs, "din"), 0x8001)

    def test_wait_moves_on_when_its_input_is_high_and_gives_up_after_its_limit(self):
        schedule = stimulus.Schedule()
        schedule.wait("cal_done", 3)
        schedule.finish()
        states = parse(schedule.lines())
        self.assertEqual(len(states), 5)
        for number in range(3):
            (high, done), (anything, onward) = states[number][1]
            self.assertEqual(high, ["x", "1", "x", "x"])
            self.assertEqual((done, onward, anything), (4, number + 1, ["x"] * 4))
        abort = states[3][0]
        self.assertEqual((level(abort, "finish"), level(abort, "abort")), (1, 1))
        self.assertEqual(states[3][1], [(["x"] * 4, 3)])
        finish = states[4][0]
        self.assertEqual((level(finish, "finish"), level(finish, "abort")), (1, 0))
        self.assertEqual(states[4][1], [(["x"] * 4, 4)])

    def test_every_mode_has_the_reads_its_testbench_counts(self):
        counts = {"rw": 8, "macro": 16, "retention": 16, "wake": 1, "search": 0, "sleep": 0}
        for name, build in stimulus.MODES.items():
            schedule = build()
            self.assertEqual(len(schedule.checks), counts[name], name)
            states = parse(schedule.lines())
            for check in schedule.checks:
                self.assertEqual(level(states[check][0], "strobe"), 1, name)

    def test_files_are_readable_by_d_state(self):
        for name, build in stimulus.MODES.items():
            lines = build().lines()
            states = parse(lines)
            self.assertEqual(sorted(states), list(range(len(states))), name)
            for _, moves in states.values():
                for _, target in moves:
                    self.assertIn(target, states, name)
            self.assertTrue(all(len(line) < 200 for line in lines), name)
            last = states[len(states) - 1]
            self.assertEqual((level(last[0], "finish"), level(last[0], "abort")), (1, 0), name)

    def test_sleep_modes_release_sleep_only_after_slept(self):
        for name in ("search", "retention", "macro", "wake", "sleep"):
            states = parse(stimulus.MODES[name]().lines())
            waits = [number for number, (outputs, moves) in states.items()
                     if level(outputs, "sleep_request") == 1 and moves[0][0][stimulus.INPUTS.index("slept")] == "1"]
            self.assertTrue(waits, name)

    def test_retention_writes_before_sleep_and_reads_after(self):
        states = parse(stimulus.MODES["retention"]().lines())
        asking = [number for number, (outputs, _) in states.items() if outputs and level(outputs, "sleep_request")]
        writes = [number for number, (outputs, _) in states.items() if outputs and level(outputs, "we")]
        strobes = [number for number, (outputs, _) in states.items() if outputs and level(outputs, "strobe")]
        self.assertEqual((len(writes), len(strobes)), (16, 16))
        self.assertLess(max(writes), min(asking))
        self.assertGreater(min(strobes), max(asking))

    def test_schedule_without_finish_fails(self):
        schedule = stimulus.Schedule()
        schedule.step(2)
        schedule.wait("ready", 2)
        with self.assertRaises(ValueError):
            schedule.lines()

    def test_overlong_line_fails(self):
        schedule = stimulus.Schedule()
        schedule.step()
        schedule.finish()
        limit = stimulus.LINE_LIMIT
        stimulus.LINE_LIMIT = 100
        try:
            with self.assertRaises(ValueError):
                schedule.lines()
        finally:
            stimulus.LINE_LIMIT = limit


if __name__ == "__main__":
    unittest.main()
