"""Clocked cycles, time points and CPU time of each whole-loop ngspice run under a sign-off output folder."""

import re
import sys
from pathlib import Path

BENCHES = ["search", "retention", "wake", "sleep", "macro", "rw"]
FIGURES = {
    "cycles": re.compile(r"^clocked_cycles = (\S+)$", re.MULTILINE),
    "points": re.compile(r"^time_points = (\S+)$", re.MULTILINE),
    "seconds": re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.MULTILINE),
}


def cost(log):
    """The run's figures, each None where the log does not give it."""
    text = log.read_text(errors="replace")
    found = {}
    for name, pattern in FIGURES.items():
        match = pattern.search(text)
        found[name] = float(match[1]) if match else None
    return found


def rows(folder):
    for bench in BENCHES:
        for run in sorted((Path(folder) / "spec" / bench).glob("*")):
            for log in sorted(run.glob("*.log")):
                if log.name in ("command.log",) or log.name.endswith(".cmd"):
                    continue
                yield bench, run.name, log.stem, cost(log)


def main(folder):
    print("| testbench | corner | part | clocked cycles | time points | seconds (one thread) |")
    print("|---|---|---|---|---|---|")
    for bench, corner, part, found in rows(folder):
        cells = ["no figure" if found[name] is None else f"{found[name]:.0f}" for name in FIGURES]
        print(f"| {bench} | {corner} | {part} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/niakeep"))
