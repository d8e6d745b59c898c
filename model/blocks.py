# ------------------------------------------------------------------------------
# blocks.py                Figures of the model's block decks
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BlockError(Exception):
    pass


def printed(text, names):
    """The "name = number" lines of an ngspice log, for the names asked."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"{match.group(1)} reads {match.group(2)!r}, not a number")
        if not math.isfinite(value):
            raise BlockError(f"{match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the log prints no {', '.join(missing)}")
    return found


def slope(time, values, start, stop):
    """Least-squares slope over start..stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise BlockError(f"fewer than three points between {start:g} and {stop:g} s")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def crossing(time, values, level, rising, start):
    """First interpolated crossing of level after start, in one direction."""
    above = values > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if above[index + 1] != rising or time[index + 1] < start:
            continue
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        return time[index] + fraction * (time[index + 1] - time[index])
    return None


def three_sigma(points):
    if len(points) < 3:
        raise BlockError(f"{len(points)} mismatch samples, at least three are needed")
    return 3.0 * float(np.std(points, ddof=1))


# ------------------------------------------------------------------------------
# Control current and detector
# ------------------------------------------------------------------------------

def control(wave, supply, stop, ramp, clear, end, frequency=80.0, reference=10e-12):
    """Control current over the last vibration cycle, and the peak nodes' sink,
    level, falling threshold and the standby draw. Where the two peak nodes
    differ, the larger sink and the lower level are taken, which give the
    shorter disable delay."""
    time = wave["time"]
    enable = wave["v(en)"]
    period = 1.0 / frequency

    last_cycle = (time >= stop - period) & (time <= stop)
    if np.min(enable[last_cycle]) < 0.5 * supply:
        raise BlockError("EN is not high through the last vibration cycle")
    iq = float(np.trapezoid(wave["i(vmctl)"][last_cycle], time[last_cycle]) / period)

    capacitance = reference / slope(time, wave["v(cref)"], 0.0, end)

    sinks, levels, flips = [], [], []
    for side in ("p", "n"):
        node = wave[f"v(xdet.peak_{side})"]
        fall = -slope(time, node, stop + 5e-3, ramp)
        if fall <= 0:
            raise BlockError(f"peak node {side} does not fall after the stop")
        sinks.append(capacitance * fall)
        levels.append(float(np.interp(stop, time, node)))
        moved = np.nonzero((wave[f"v(xdet.first_{side})"] > 0.1 * supply) & (time > ramp))[0]
        if moved.size and time[moved[0]] <= clear:
            flips.append((time[moved[0]], float(node[moved[0] - 1])))

    # The node is read at the last sample before its first stage moves,
    # because the stage's own pull-down then takes the node to VSS. The first
    # node to flip drops EN and with it the bias of the other node's first
    # stage, so only the first flip is a threshold.
    if not flips:
        raise BlockError("no first stage flips while the peak nodes are discharged")
    threshold = min(flips)[1]

    if crossing(time, enable, 0.5 * supply, False, ramp) is None:
        raise BlockError("EN does not fall once the peak nodes are discharged")
    settled = time >= end - 10e-3
    standby = float(np.trapezoid(wave["i(vmctl)"][settled], time[settled]) / 10e-3)

    return {
        "iq_ua": 1e6 * iq,
        "cpeak_pf": 1e12 * capacitance,
        "isink_pa": 1e12 * max(sinks),
        "vpeak_v": min(levels),
        "vfall_v": threshold,
        "istandby_na": 1e9 * standby,
    }
