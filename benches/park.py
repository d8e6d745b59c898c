# ------------------------------------------------------------------------------
# park.py                  Store draw of a parked detector node
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

from measure import MeasureError, column, load

# A parked node draws a static current. The charge of a switching edge (a few
# pC) is spread over this span, so an edge does not count as a parked draw.
SPAN = 10e-3

# instants of the detector_park bench, in seconds
LOW_END = 0.39
FORCED = 0.405
LIFTS = [(0.41, 0.52), (0.54, 0.65), (0.67, 0.78)]


def averaged(time, values, span=SPAN):
    """Mean of values over the span that ends at each time point."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    return (charge - np.interp(time - span, time, charge)) / span


def parked(wave, supply):
    """Worst averaged VCTL draw with EN low, and above its cleared level with EN forced."""
    time = wave["time"]
    draw = -column(wave, "i(vvctl)")
    enable = column(wave, "v(en)")
    if time[0] > 0 or time[-1] < LIFTS[-1][1]:
        raise MeasureError("the run does not cover the bench's lifts")
    half = supply / 2
    if np.interp(FORCED, time, enable) < half:
        raise MeasureError("EN did not follow force")

    mean_draw = averaged(time, draw)
    high_at = np.concatenate(([-np.inf], time[enable >= half]))
    last_high = high_at[np.searchsorted(high_at, time, side="right") - 1]
    low = (time >= SPAN) & (time < LOW_END) & (time - last_high > SPAN)
    if not np.any(low):
        raise MeasureError("EN was never low before force")
    worst_low = float(np.max(mean_draw[low]))

    excess = []
    for start, stop in LIFTS:
        base = np.interp(start, time, mean_draw)
        lift = (time >= start + SPAN) & (time <= stop)
        excess.append(float(np.max(mean_draw[lift])) - base)
    worst_high = max(excess)
    return {
        "ilow_na": 1e9 * worst_low,
        "ihigh_na": 1e9 * worst_high,
        "ipark_na": 1e9 * max(worst_low, worst_high),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="park.py")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=float)
    args = parser.parse_args(argv)
    supply = args.supply or float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if not supply > 0:
            raise MeasureError("no supply voltage (SIGNOFF_VDD or --supply)")
        figures = parked(load(os.path.join(args.dir, "detector_park.dat")), supply)
    except MeasureError as error:
        print(f"park: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
