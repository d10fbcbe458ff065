"""Pin schedules of the macro testbenches, written as XSPICE d_source vector files.

The clock rises at 10 ns + 20 ns x k (edge k). Pins change 1 ns after the falling edge that follows edge k, so
edge k + 1 samples them. A read asked for in cycle k is sampled at edge k + 1 and its data is checked at edge
k + 2, where the strobe column pulses and the expected word is on the expect columns.
"""

import sys
from pathlib import Path

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
CHANGE_NS = 11.0          # after the falling edge at 10 ns + 10 ns into the cycle
STROBE_LEAD_NS = 1.5      # strobe rises this long before the edge that ends a read, 1 ns after the expected word

CALIBRATION_CYCLES = 2900  # six trials with discharges of up to about 200 cycles each
ENTRY_CYCLES = 360         # hold entry: bias wait, discharge of up to about 250 cycles, settle window
SLEEP_CYCLES = 250         # 5 us at 50 MHz
WAKE_CYCLES = 30           # restore takes 26 cycles before READY

PINS = ["rst_n", "cs", "we", "cal", "sleep"] + [f"addr{bit}" for bit in range(3, -1, -1)] + \
       [f"din{bit}" for bit in range(15, -1, -1)]
CHECKS = ["strobe"] + [f"expect{bit}" for bit in range(15, -1, -1)]


def checkerboard(word, inverse=False):
    row = 0xAAAA if word % 2 == 0 else 0x5555
    return row ^ 0xFFFF if inverse else row


class Schedule:
    """Pin values cycle by cycle, and the read checks with their expected words."""

    def __init__(self):
        self.cycle = 0
        self.pins = {name: 0 for name in PINS}
        self.events = [(0.0, self.row())]
        self.checks = []

    def row(self):
        return [self.pins[name] for name in PINS]

    def set(self, **values):
        self.pins.update(values)
        self.events.append((FIRST_EDGE_NS + PERIOD_NS * self.cycle + CHANGE_NS, self.row()))

    def step(self, cycles=1):
        self.cycle += cycles

    def word(self, name, value, width):
        return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}

    def write(self, word, data):
        self.set(cs=1, we=1, **self.word("addr", word, 4), **self.word("din", data, 16))
        self.step()

    def read(self, word, expected):
        self.set(cs=1, we=0, **self.word("addr", word, 4))
        self.checks.append((self.cycle + 2, expected))
        self.step()
        self.idle()

    def idle(self, cycles=1):
        self.set(cs=0, we=0)
        self.step(cycles)

    def reset(self):
        self.set(rst_n=0)
        self.step(4)
        self.set(rst_n=1)
        self.step(6)

    def vectors(self):
        """d_source lines: time, then pin states, then strobe and expected word."""
        strobes = []
        for edge, expected in self.checks:
            rise = FIRST_EDGE_NS + PERIOD_NS * edge - STROBE_LEAD_NS
            bits = [(expected >> bit) & 1 for bit in range(15, -1, -1)]
            strobes += [(rise - 1.0, [0] + bits), (rise, [1] + bits), (rise + 1.0, [0] + bits)]
        merged, pins, check = [], self.events[0][1], [0] * len(CHECKS)
        timeline = sorted([(time, 0, row) for time, row in self.events] + [(time, 1, row) for time, row in strobes],
                          key=lambda item: (item[0], item[1]))
        for time, kind, row in timeline:
            if kind == 0:
                pins = row
            else:
                check = row
            line = f"{time:.3f}n " + " ".join(f"{value}s" for value in pins + check)
            if merged and merged[-1].startswith(f"{time:.3f}n "):
                merged[-1] = line
            else:
                merged.append(line)
        return merged


def rw():
    schedule = Schedule()
    schedule.reset()
    for inverse in (False, True):
        for word in (0, 5, 10, 15):
            schedule.write(word, checkerboard(word, inverse))
        schedule.idle()
        for word in (0, 5, 10, 15):
            schedule.read(word, checkerboard(word, inverse))
    schedule.idle(4)
    return schedule


def write_all(schedule):
    for word in range(16):
        schedule.write(word, checkerboard(word))
    schedule.idle()


def sleep_and_wake(schedule):
    schedule.set(sleep=1)
    schedule.step(ENTRY_CYCLES + SLEEP_CYCLES)
    schedule.set(sleep=0)
    schedule.step(WAKE_CYCLES)


def read_all(schedule):
    for word in range(16):
        schedule.read(word, checkerboard(word))


def calibrate(schedule):
    schedule.set(cal=1)
    schedule.step(2)
    schedule.set(cal=0)
    schedule.step(CALIBRATION_CYCLES)


def search():
    schedule = Schedule()
    schedule.reset()
    calibrate(schedule)
    schedule.set(sleep=1)
    schedule.step(ENTRY_CYCLES + SLEEP_CYCLES)
    return schedule


def retention(calibrated=False):
    schedule = Schedule()
    schedule.reset()
    if calibrated:
        calibrate(schedule)
    write_all(schedule)
    sleep_and_wake(schedule)
    read_all(schedule)
    schedule.idle(4)
    return schedule


def macro():
    return retention(calibrated=True)


def wake():
    # The read of word 0 is asked for in every cycle from the wake request on, so the first one that the
    # controller takes shows the wake-up time.
    schedule = Schedule()
    schedule.reset()
    schedule.write(0, checkerboard(0))
    schedule.idle()
    schedule.set(sleep=1)
    schedule.step(ENTRY_CYCLES + 40)
    schedule.set(sleep=0, cs=1, we=0, **schedule.word("addr", 0, 4))
    schedule.checks.append((schedule.cycle, checkerboard(0)))
    schedule.step(WAKE_CYCLES + 10)
    schedule.idle(4)
    return schedule


def sleep():
    schedule = Schedule()
    schedule.reset()
    schedule.set(sleep=1)
    schedule.step(ENTRY_CYCLES + SLEEP_CYCLES)
    return schedule


MODES = {"rw": rw, "macro": macro, "search": search, "retention": retention, "wake": wake, "sleep": sleep}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in MODES.items():
        schedule = build()
        header = "* Generated by benches/stimulus.py: " + " ".join(PINS + CHECKS)
        (folder / f"{name}.vec").write_text("\n".join([header, *schedule.vectors()]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/bench"))
