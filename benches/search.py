"""Canary search on the whole loop with the reduced array, at the corner and sample that sign-off set."""

import sys
from pathlib import Path

import spice_run

DECK = Path(__file__).with_name("search.sp")


def search(folder=None):
    found = spice_run.run(DECK, "search", folder=folder)
    loop_set_mv, code, cal_fail = spice_run.need(found, "loop_set_mv", "code", "cal_fail")
    return loop_set_mv, int(code), int(cal_fail), spice_run.need(found, "exposure_us", "band_misses", "clocked_cycles", "time_points")


def main():
    try:
        loop_set_mv, code, cal_fail, (exposure_us, band_misses, cycles, points) = search()
    except spice_run.SimulationError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    print(f"loop_set_mv = {loop_set_mv:.2f}")
    print(f"code = {code}")
    print(f"cal_fail = {cal_fail}")
    print(f"exposure_us = {exposure_us:.3f}")
    print(f"band_misses = {band_misses:.0f}")
    print(f"clocked_cycles = {cycles:.0f}")
    print(f"time_points = {points:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
