"""Runs a testbench deck of the project in ngspice under a sign-off corner header, and reads its figures."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)", re.IGNORECASE)
ERROR = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|no such vector|measure.*failed", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def figures(text):
    """Every `name = number` line of an ngspice log. A line of that shape whose value is no number is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise SimulationError(f"unreadable figure line: {line.strip()}") from None
    return found


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def subcircuits(path):
    """Names of the subcircuits that a SPICE file defines."""
    return frozenset(name.lower() for name in SUBCKT.findall(Path(path).read_text(errors="replace")))


def inline(path, replace, seen=(), supplied=frozenset()):
    """The deck's lines with the project's includes read in, $ROOT expanded and `replace` applied.

    An include whose subcircuits the sign-off netlist already supplies (a drawn block, extracted) is left out.
    """
    lines = []
    for line in path.read_text().splitlines():
        line = line.replace("$ROOT", str(ROOT))
        for old, new in replace.items():
            line = line.replace(old, new)
        match = INCLUDE.match(line)
        if match:
            target = (path.parent / match[1]).resolve()
            if not target.is_file():
                raise SimulationError(f"{path.name}: no file {match[1]}")
            if target not in seen and not (subcircuits(target) and subcircuits(target) <= supplied):
                lines += inline(target, replace, (*seen, path.resolve()), supplied)
            continue
        lines.append(line)
    return lines


def link_cosim(lines, folder):
    """ngspice lowers the case of sim_args paths, so each co-simulation file is linked into the run folder."""
    out = []
    for number, line in enumerate(lines):
        match = re.search(r'sim_args\s*=\s*\[\s*"([^"]+)"', line)
        if match:
            target = Path(match[1])
            if not target.is_file():
                raise SimulationError(f"no co-simulation file {target}: run make first")
            link = folder / f"cosim{number}.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(target)
            line = line.replace(match[1], f"./{link.name}")
        out.append(line)
    return out


KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s*$", re.IGNORECASE)


def kit_cells(lines, library=KIT_CELLS):
    """The kit cells that the deck's instance lines name, cut from the kit's cell library.

    The whole library is several hundred thousand lines, and parsing it cost each run more than the cells do.
    """
    wanted = {match[1].lower() for line in lines if line[:1] in "xX" and (match := KIT_CELL.search(line))}
    if not wanted:
        return []
    found, cell = {}, None
    for line in Path(library).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in wanted:
            cell = words[1].lower()
            found[cell] = []
        if cell:
            found[cell].append(line)
            if words[:1] and words[0].lower() == ".ends":
                cell = None
    missing = sorted(wanted - found.keys())
    if missing:
        raise SimulationError(f"no kit cell {', '.join(missing)} in {library}")
    return [line for name in sorted(found) for line in found[name]]


def run(deck, name, replace=None, folder=None):
    """Simulate one deck at the corner that sign-off set, and return its figures."""
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    body = inline(deck, replace or {}, supplied=subcircuits(Path(netlist)))
    # The controller's output buffers are kit cells, which the netlist of a command bench does not carry.
    text = [f"* {name}", f".include {header}", f".include {netlist}", *kit_cells(body),
            *link_cosim(body[1:], folder)]
    deck_file = folder / f"{name}.sp"
    deck_file.write_text("\n".join(text) + "\n")
    # The log is written line by line while ngspice runs, so that a run stopped from outside leaves what it had
    # printed.
    out_file, err_file = folder / f"{name}.log", folder / f"{name}.err"
    with open(out_file, "w") as out, open(err_file, "w") as err:
        code = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck_file.name], cwd=folder, stdout=out, stderr=err).returncode
    printed, complaints = out_file.read_text(errors="replace"), err_file.read_text(errors="replace")
    if code != 0 or ERROR.search(printed) or ERROR.search(complaints):
        raise SimulationError(f"{name}: ngspice failed, see {out_file} and {err_file}")
    return figures(printed)


def need(found, *names):
    """The named figures, or an error naming the first that the run did not print."""
    for name in names:
        if name not in found:
            raise SimulationError(f"the run printed no figure {name}")
    return [found[name] for name in names]
