"""Runs the shortest testbench of each block at every crossing and writes doc/crossings.md."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
OUT = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.md"
SAMPLES = 2  # fewest that signoff takes besides 0

# Testbenches in the order in which they are run, and the blocks that each stands for
BENCHES = {
    "rw": "column, row decoder, timing, controller (write and read on the whole macro)",
    "wake": "wake sequence",
    "drv": "bitcell, canary cell, array",
    "canary_flip": "canary cell, skew bias",
    "regulator_dc": "DAC, error amplifier, regulator",
    "regulator_ac": "regulator loop stability",
    "hold": "comparator, discharge, switches",
    "hold_timer": "hold timer",
    "column_hold": "column in hold",
}
REASONS = {
    "ff_hot_low_supply": "fast and hot at low supply",
    "fs_cold": "write and read with slow NMOS and fast PMOS, cold",
    "ss_cold_low_passives": "slow transistors against low resistors and capacitors",
    "ff_hot_high_passives": "fast transistors against high resistors and capacitors",
}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(.*)$")
SUMMARY = re.compile(r"^(\w+) (\S+)(?: mismatch)?: (.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
KILLED = re.compile(r"exit code -9\b")
SCHEMATIC = " on the schematic"


# CONFIGURATION

def read_config(path, seen=()):
    """Corners and rows of a configuration and of every file it includes, each row tagged with its file."""
    data = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        if included not in seen:
            more_corners, more_rows = read_config(included, (*seen, path))
            corners += more_corners
            rows += more_rows
    corners += [dict(corner, file=path) for corner in data.get("corner", [])]
    rows += [dict(row, file=path) for row in data.get("spec", [])]
    return corners, rows


def bench_of(row):
    return row["figure"].split(".", 1)[0]


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        words = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        words = f"at least {low:g}{unit}"
    else:
        words = f"at most {high:g}{unit}"
    return words + " (stretch)" * bool(row.get("stretch"))


def owner(row):
    return "specification" if row["file"].endswith(".limits.toml") else "project"


# RUNS

def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.rstrip("\n")


def changed_files():
    lines = git("status", "--porcelain", "--untracked-files=all").splitlines()
    return sorted(line[3:] for line in lines if line[3:] != str(DOC.relative_to(ROOT)))


def simulate(benches, crossing, samples, cores, folder):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", crossing, "--samples", str(samples),
               "-j", str(cores), "--out", f"build/crossings/{folder}"]
    print(" ".join(command), flush=True)
    begun = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (OUT / f"{folder}.log").write_text(text)
    print(text, end="", flush=True)
    return {"benches": benches, "samples": samples, "folder": folder, "command": " ".join(command),
            "exit": done.returncode, "seconds": round(time.monotonic() - begun)}


def run_all(crossings, rows, cores):
    OUT.mkdir(parents=True, exist_ok=True)
    sampled = [bench for bench in BENCHES if any(bench_of(row) == bench and row.get("samples") for row in rows)]
    nominal = [bench for bench in BENCHES if bench not in sampled]
    record = {
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "commit": git("rev-parse", "--short", "HEAD"),
        "changed": changed_files(),
        "cores": cores,
        "crossings": crossings,
        "rows": rows,
        "runs": {},
    }
    start = time.monotonic()
    for crossing in [corner["name"] for corner in crossings]:
        record["runs"][crossing] = []
        for benches, samples, folder in [(nominal, 0, crossing), (sampled, SAMPLES, f"{crossing}.mismatch")]:
            if not benches:
                continue
            run = simulate(benches, crossing, samples, cores, folder)

            # The machine is shared, and its out-of-memory killer takes the largest ngspice run (a whole-macro
            # testbench), so a run killed that way is started once more on its own.
            summaries = read_log(OUT / f"{folder}.log", crossing)[0]
            killed = [bench for bench, summary in summaries.items() if KILLED.search(summary)]
            if killed:
                run["again"] = simulate(killed, crossing, samples, 1, f"{folder}.again")
            record["runs"][crossing].append(run)
    record["seconds"] = round(time.monotonic() - start)
    record["changed_after"] = changed_files()
    (OUT / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


# RESULTS

def figures(log):
    """{name: [values]} of the 'name = value' lines of an ngspice log, in order; nan where a value is no number."""
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or match[3].strip() == "bytes.":
            continue
        value = float(match[2]) if NUMBER.fullmatch(match[2]) else math.nan
        found.setdefault(match[1].lower(), []).append(value)
    return found


def shown(values):
    if any(math.isnan(value) for value in values):
        return "none"
    if len(set(values)) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.5g}..{max(values):.5g}"


def disagreement(parsed, summary):
    """Where the figures read from the logs differ from the summary that signoff printed, or an empty string."""
    words = summary.split(", ")
    more = re.fullmatch(r"(.*) and (\d+) more", words[-1]) if words else None
    if more:
        words[-1] = more[1]
    listed = {name: re.sub(r"\(sigma [^)]*\)$", "", value)
              for name, value in (word.split("=", 1) for word in words if "=" in word)}
    expected = len(listed) + (int(more[2]) if more else 0)
    if len(parsed) != expected:
        return f"{len(parsed)} figures in the logs, {expected} in signoff's summary"
    wrong = [name for name, value in listed.items() if shown(parsed.get(name, [math.nan])) != value]
    return f"figures that differ from signoff's summary: {', '.join(wrong)}" if wrong else ""


def read_log(log, crossing):
    """Testbench summaries, row verdicts and any SIGNOFF ERROR line of one signoff sim log."""
    text = log.read_text() if log.exists() else ""
    summaries, verdicts = {}, {}
    error = next((line for line in text.splitlines() if line.startswith("SIGNOFF ERROR")), "")
    for line in text.splitlines():
        if match := ROW.match(line):
            verdicts[match[1]] = (match[2], match[3])
        elif (match := SUMMARY.match(line)) and match[1] in BENCHES and match[2] == crossing:
            summaries[match[1]] = match[3]
    return summaries, verdicts, error


def read_crossing(crossing, runs):
    """Figures, failed runs and signoff's row verdicts of one crossing, second runs in place of the first."""
    result = {"figures": {}, "faults": {}, "rows": {}, "schematic": set(), "parse": [], "again": {}}
    for run in runs:
        summaries, verdicts, error = read_log(OUT / f"{run['folder']}.log", crossing)
        folders = dict.fromkeys(run["benches"], run["folder"])
        if "again" in run:
            again = read_log(OUT / f"{run['again']['folder']}.log", crossing)
            for bench, summary in again[0].items():
                result["again"][bench] = summaries.get(bench, "")
                summaries[bench], folders[bench] = summary, run["again"]["folder"]
            verdicts |= again[1]
        for bench in run["benches"]:
            summary = summaries.get(bench)
            if summary is None:
                result["faults"][bench] = error or "signoff printed no line for this testbench"
                continue
            if not re.match(r"\w+=", summary):
                result["faults"][bench] = summary
                continue
            parsed = {}
            for log in sorted((OUT / folders[bench] / "spec" / bench).glob(f"{crossing}*/run.log")):
                for name, values in figures(log).items():
                    parsed.setdefault(name, []).extend(values)
            result["figures"][bench] = parsed
            if problem := disagreement(parsed, summary):
                result["parse"].append(f"{bench}: {problem}")
        for name, (status, detail) in verdicts.items():
            if status.endswith(SCHEMATIC):
                result["schematic"].add(name)
            result["rows"][name] = (status.removesuffix(SCHEMATIC), detail)
    return result


# NOTE

def cell(values, statuses):
    text = shown(values) if values else "not printed"
    if values and len(values) > 1:
        text += f" ({len(values)} values)"
    for status in statuses:
        text += " met" if status == "met" else f" **{status.upper()}**" if status != "measured" else ""
    return text


def verdict_cell(status, detail):
    worst = detail.split(" (")[0]
    if status in ("met", "measured"):
        return worst + " met" * (status == "met")
    if status == "missed":
        return f"{worst} **MISSED**"
    return f"**{status.upper()}**"


def write_note(record, corners, rows, results):
    by_figure = {}
    for row in rows:
        by_figure.setdefault(row["figure"], []).append(row)
    names = [corner["name"] for corner in corners]
    ours = [row for row in rows if bench_of(row) in BENCHES]
    verdicts = {name: {row["name"]: results[name]["rows"].get(row["name"], ("not reported", "")) for row in ours}
                for name in names}
    samples = {bench: run["samples"] for runs in record["runs"].values() for run in runs for bench in run["benches"]}
    sampled = [bench for bench in BENCHES if samples.get(bench)]
    count = max(samples.values(), default=0)
    narrow = [f"{row['name']} at {row['corners'][0]}" for row in ours if len(row.get("corners", [1, 2])) == 1]
    schematic = set().union(*(results[name]["schematic"] for name in names))
    reported = set().union(*(results[name]["rows"] for name in names))
    extracted = [row["name"] for row in ours if row["name"] in reported - schematic]
    lines = [
        "# Crossings",
        "",
        "The five locked corners (tt, ss_cold, ff_hot, sf_hot, fs_hot) tie supply and temperature together at the",
        "ends of the specification's ranges (supply 1.62 to 1.98 V, 0 to 70 C). The crossings below are the",
        "combinations that those corners leave out. We run the shortest testbench of every block at each crossing,",
        f"outside CI. {_names(sampled)} run on {count} mismatch samples, and the other testbenches run once, nominal.",
        "Slow and cold is ss_cold itself and has no run here.",
        "",
        "This note is generated by benches/crossings.py (`make crossings`). It was written from the run of",
        f"{record['date']} at commit {record['commit']}, {('one', 'two', 'three')[record['cores'] - 1]} simulations"
        f" at a time, which took {record['seconds']} s of wall time.",
    ]
    if record["changed"]:
        lines += ["The working tree differed from that commit in: " + ", ".join(record["changed"]) + "."]
    if record["changed_after"] != record["changed"]:
        lines += ["Files changed while the run went on, so a testbench may have read either version: "
                  + ", ".join(sorted(set(record["changed_after"]) ^ set(record["changed"]))) + "."]
    lines += ["", "## Crossings", "", "| Crossing | Transistors | VDD | Temperature | Resistors, capacitors | Reason |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = f"{corner.get('res', 'typical')}, {corner.get('cap', 'typical')}"
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |"
                     f" {REASONS.get(corner['name'], '')} |")
    lines += [
        "",
        "## How they are run",
        "",
        "- The crossings are [[corner]] entries of benches/crossings.toml, which includes signoff/niakeep.toml. The",
        "  locked files are left as they are, and CI, which signs off the configurations in signoff/, never runs them.",
        "- Each crossing takes two runs of signoff, one after the other. The rows on "
        f"{_names(sampled)} take samples,",
        "  and signoff leaves such rows out at `--samples 0`, so those testbenches run on their own with",
        f"  `signoff sim benches/crossings.toml {' '.join(sampled)} --corner CROSSING --samples {count}"
        f" -j {record['cores']} --out build/crossings/CROSSING.mismatch`.",
        "  The others run with `signoff sim benches/crossings.toml BENCHES --corner CROSSING --samples 0"
        f" -j {record['cores']} --out build/crossings/CROSSING`.",
        f"- The {count} samples have fixed seeds. They show whether a row holds away from nominal, not its spread.",
        "- signoff judges every row. The verdicts below are its own, copied from its output.",
        "- `--corner` takes the place of each row's corners, so the rows that name a single corner",
        f"  ({_names(narrow)}) are judged here at every crossing.",
        "- drv sets its own temperatures (0 and 70 C), so the crossing's temperature does not reach it.",
        "- signoff adds \"on the schematic\" to a verdict when a block of the testbench ran from its schematic. It did",
        "  so for every verdict below" + (f" except those on {_names(extracted)}." if extracted else "."),
        "- A run that ngspice ends with exit code -9 (killed, in practice by the out-of-memory killer of the shared",
        "  machine) is started once more on its own, in build/crossings/CROSSING.again or",
        "  build/crossings/CROSSING.mismatch.again. Such runs are marked \"second run\" below.",
        "",
        "| Testbench | Blocks | Run | " + " | ".join(names) + " |",
        "|---|---|---|" + "---|" * len(names),
    ]
    for bench, blocks in BENCHES.items():
        run = f"{samples[bench]} mismatch samples" if samples.get(bench) else "nominal"
        states = [_bench_state(results[name], bench) for name in names]
        lines.append(f"| {bench} | {blocks} | {run} | " + " | ".join(states) + " |")
    times = []
    for name in names:
        words = [f"{run['seconds']} s " + (f"with {run['samples']} samples" if run["samples"] else "nominal")
                 + (f" and {run['again']['seconds']} s for its second run" if "again" in run else "")
                 for run in record["runs"].get(name, [])]
        times.append(f"{name} " + ", ".join(words))
    lines += ["", "Run time of each crossing: " + "; ".join(times) + "."]

    lines += ["", "## Figures", "",
              "Every figure that each testbench printed. A figure with several values shows its range, over both",
              "samples where the testbench ran on mismatch samples. Rows marked MISSED or NOT MEASURED are failures.",
              "", "| Figure | Row | Limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for bench in BENCHES:
        printed = []
        for name in names:
            printed += [figure for figure in results[name]["figures"].get(bench, {}) if figure not in printed]
        printed += [row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith(bench + ".")
                    and row["figure"].split(".", 1)[1] not in printed]
        for figure in printed:
            own = by_figure.get(f"{bench}.{figure}", [])
            row_words = "<br>".join(f"{row['name']} ({owner(row)})" for row in own)
            limit = "<br>".join(limit_words(row) for row in own)
            cells = []
            for name in names:
                if bench in results[name]["faults"]:
                    cells.append("**RUN FAILED**")
                    continue
                values = results[name]["figures"].get(bench, {}).get(figure, [])
                cells.append(cell(values, [verdicts[name][row["name"]][0] for row in own]))
            lines.append(f"| {bench}.{figure} | {row_words} | {limit} | " + " | ".join(cells) + " |")

    lines += ["", "## Rows", "",
              "signoff's verdict on each row at each crossing, with the worst value that it reported.", "",
              "| Row | Figure | Limit | Run | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    for row in ours:
        run = f"{samples[bench_of(row)]} samples" if samples.get(bench_of(row)) else "nominal"
        cells = [verdict_cell(*verdicts[name][row["name"]]) for name in names]
        lines.append(f"| {row['name']} | {row['figure']} | {limit_words(row)} | {run} | " + " | ".join(cells) + " |")

    failures = [f"- {name}, {bench}: the run failed ({fault})." for name in names
                for bench, fault in results[name]["faults"].items()]
    failures += [f"- {name}, {row['name']} ({row['figure']}): {status}, {detail or 'signoff printed no verdict'};"
                 f" the limit is {limit_words(row)}." for name in names for row in ours
                 for status, detail in [verdicts[name][row["name"]]] if status not in ("met", "measured")]
    lines += ["", "## Failures and misses", ""]
    lines += failures or ["None: every row was met at every crossing and every testbench ran."]
    repeated = [f"- {name}, {bench}: {first}" for name in names for bench, first in results[name]["again"].items()]
    if repeated:
        lines += ["", "These runs were killed and started once more. The figures above are from the second run:", ""]
        lines += repeated
    problems = [f"{name}, {problem}" for name in names for problem in results[name]["parse"]]
    if problems:
        lines += ["", "The figures read from the logs disagree with the summaries that signoff printed:", ""]
        lines += [f"- {problem}" for problem in problems]
    DOC.write_text("\n".join(lines) + "\n")
    return failures, problems


def _names(words):
    return ", ".join(words[:-1]) + " and " * (len(words) > 1) + words[-1] if words else "none here"


def _bench_state(result, bench):
    if bench in result["faults"]:
        return "**RUN FAILED**" + " twice" * (bench in result["again"])
    if bench not in result["figures"]:
        return "**NOT RUN**"
    return "ran, second run" if bench in result["again"] else "ran"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=3, choices=[1, 2, 3], help="simulations at once")
    parser.add_argument("--note-only", action="store_true", help="write the note from the last run")
    args = parser.parse_args()
    # The note follows the corners and rows of the run, not those of the configuration as it is now.
    if args.note_only:
        record = json.loads((OUT / "run.json").read_text())
    else:
        corners, rows = read_config(CONFIG)
        record = run_all([corner for corner in corners if corner["file"] == CONFIG], rows, args.j)
    crossings, rows = record["crossings"], record["rows"]
    results = {corner["name"]: read_crossing(corner["name"], record["runs"].get(corner["name"], []))
               for corner in crossings}
    failures, problems = write_note(record, crossings, rows, results)
    print(f"{DOC.relative_to(ROOT)}: {len(failures)} failures and misses, {record['seconds']} s")
    return 1 if failures or problems else 0


if __name__ == "__main__":
    sys.exit(main())
