"""Processor time of every sign-off run, by bench, and the clocked cycles and time points of each whole-loop run."""

import re
import sys
from pathlib import Path

WHOLE_LOOP = ["search", "retention", "wake", "sleep", "macro", "rw"]
FIGURES = {
    "cycles": re.compile(r"^clocked_cycles = (\S+)$", re.MULTILINE),
    "points": re.compile(r"^time_points = (\S+)$", re.MULTILINE),
    "seconds": re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.MULTILINE),
}
COMMAND_SECONDS = re.compile(r"^cpu_seconds: (\S+)$", re.MULTILINE)
SKIPPED = ("command.log",)


def cost(log):
    """The run's figures, each None where the log does not give it."""
    text = log.read_text(errors="replace")
    found = {}
    for name, pattern in FIGURES.items():
        match = pattern.search(text)
        found[name] = float(match[1]) if match else None
    return found


def logs(run):
    return [log for log in sorted(run.glob("*.log")) if log.name not in SKIPPED]


def run_seconds(run):
    """Processor seconds of one run folder, or None.

    A command bench prints its own processor time, children included (benches/cpu_time.py), into the
    command.log that sign-off keeps of its output. A deck is one
    ngspice process on one thread, whose elapsed time stands for its processor time, since sign-off starts no
    more runs than there are cores.
    """
    total, found = 0.0, False
    for log in sorted(run.glob("*.log")):
        match = COMMAND_SECONDS.search(log.read_text(errors="replace"))
        if match:
            return float(match[1])
    for log in logs(run):
        seconds = cost(log)["seconds"]
        if seconds is not None:
            total, found = total + seconds, True
    return total if found else None


def rows(folder):
    for bench in WHOLE_LOOP:
        for run in sorted((Path(folder) / "spec" / bench).glob("*")):
            for log in logs(run):
                yield bench, run.name, log.stem, cost(log)


def benches(folder):
    """(bench, {run: seconds or None}) for every bench that sign-off ran, in name order."""
    for bench in sorted(path for path in (Path(folder) / "spec").glob("*") if path.is_dir()):
        runs = {run.name: run_seconds(run) for run in sorted(bench.glob("*")) if run.is_dir()}
        if runs:
            yield bench.name, runs


def bench_table(folder):
    """The cost table's lines, and the number of runs that gave no time."""
    lines = ["| bench | runs | seconds a run | CPU minutes |", "|---|---|---|---|"]
    total, missing = 0.0, 0
    for bench, runs in benches(folder):
        known = sorted(seconds for seconds in runs.values() if seconds is not None)
        missing += len(runs) - len(known)
        spread = "no figure" if not known else (f"{known[0]:.0f}" if len(known) == 1 else f"{known[0]:.0f} to {known[-1]:.0f}")
        if len(known) < len(runs):
            spread += f" ({len(runs) - len(known)} without a figure)"
        total += sum(known)
        lines.append(f"| {bench} | {len(runs)} | {spread} | {sum(known) / 60:.1f} |")
    lines.append(f"| all | {sum(len(runs) for _, runs in benches(folder))} | | {total / 60:.1f} |")
    return lines, missing


def main(folder):
    lines, missing = bench_table(folder)
    print("Processor time by bench:")
    print("\n".join(lines))
    print()
    print("Whole-loop runs:")
    print("| testbench | corner | part | clocked cycles | time points | seconds (one thread) |")
    print("|---|---|---|---|---|---|")
    for bench, corner, part, found in rows(folder):
        cells = ["no figure" if found[name] is None else f"{found[name]:.0f}" for name in FIGURES]
        print(f"| {bench} | {corner} | {part} | " + " | ".join(cells) + " |")
    if missing:
        print(f"run cost: {missing} runs gave no processor time")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/niakeep"))
