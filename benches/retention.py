"""Canary search, then the full array held for 5 us at the code that the search found and read back."""

import subprocess
import sys
from pathlib import Path

import search
import spice_run

DECK = Path(__file__).with_name("retention.sp")
RTL = spice_run.ROOT / "rtl" / "niakeep_ctrl.sv"
CONTROLLER = spice_run.ROOT / "build" / "rtl" / "niakeep_ctrl.vvp"


def controller_at(code, folder):
    """The controller built to leave reset with the searched code, so the full array sleeps at it."""
    target = folder / f"niakeep_ctrl_code{code}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pniakeep_ctrl.RESET_CODE={code}", "-o", str(target), str(RTL)],
                   check=True, capture_output=True, text=True)
    return target


def main():
    folder = Path(spice_run.os.environ["SIGNOFF_DIR"])
    try:
        loop_set_mv, code, cal_fail, _ = search.search(folder)
        found = spice_run.run(DECK, "retention", {str(CONTROLLER): str(controller_at(code, folder))}, folder)
        bits_correct, vddar_mv = spice_run.need(found, "bits_correct", "vddar_mv")
    except (spice_run.SimulationError, subprocess.CalledProcessError) as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    print(f"bits_correct = {int(bits_correct)}")
    print(f"vddar_mv = {vddar_mv:.2f}")
    print(f"search_loop_set_mv = {loop_set_mv:.2f}")
    print(f"code = {code}")
    print(f"cal_fail = {cal_fail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
