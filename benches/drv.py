"""Static failure voltages of the canaries and of the array's worst cell, at 0 and 70 C, and the margin between.

The canaries are ramped in a deck of their own, without the 256 data cells, which cost each canary ramp several
times its own devices and play no part in it. The data array keeps the netlist that it always had.
"""

import sys
from pathlib import Path

import spice_run

CANARY_DECK = Path(__file__).with_name("drv_canary.sp")
ARRAY_DECK = Path(__file__).with_name("drv_array.sp")
SKEWS = range(4)
TEMPERATURES = ("cold", "hot")


def margins(canary_mv, cell_mv):
    """The figures of the drv row, from the first-canary voltages by (skew, temperature) and the worst cell's.

    Calibration and sleep may happen at different temperatures, so each setting is judged by its lower canary
    voltage against the higher cell voltage.
    """
    cell_high = max(cell_mv.values())
    canary_low = {skew: min(canary_mv[skew, temperature] for temperature in TEMPERATURES) for skew in SKEWS}
    return {
        "drv_cell_mv": cell_high,
        "canary_top_mv": max(canary_mv.values()),
        "margin_default_mv": canary_low[1] - cell_high,
        "margin_mv": min(canary_low.values()) - cell_high,
    }


def main():
    try:
        canaries = spice_run.run(CANARY_DECK, "drv_canary")
        cells = spice_run.run(ARRAY_DECK, "drv_array")
        names = [f"canary_skew{skew}_{temperature}_mv" for skew in SKEWS for temperature in TEMPERATURES]
        canary_mv = dict(zip([(skew, temperature) for skew in SKEWS for temperature in TEMPERATURES],
                             spice_run.need(canaries, *names)))
        cell_mv = dict(zip(TEMPERATURES, spice_run.need(cells, "drv_cold_mv", "drv_hot_mv")))
    except spice_run.SimulationError as error:
        print(f"drv: {error}", file=sys.stderr)
        return 1
    found = margins(canary_mv, cell_mv)
    print(f"drv_cell_mv = {found['drv_cell_mv']:.2f}")
    print(f"drv_cold_mv = {cell_mv['cold']:.2f}")
    print(f"drv_hot_mv = {cell_mv['hot']:.2f}")
    for skew in SKEWS:
        for temperature in TEMPERATURES:
            print(f"canary_skew{skew}_{temperature}_mv = {canary_mv[skew, temperature]:.2f}")
    print(f"canary_top_mv = {found['canary_top_mv']:.2f}")
    print(f"margin_default_mv = {found['margin_default_mv']:.2f}")
    print(f"margin_mv = {found['margin_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
