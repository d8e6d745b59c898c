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


def mean(time, values, start, stop):
    """Time average over the samples in start..stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise BlockError(f"fewer than two points between {start:g} and {stop:g} s")
    span = time[inside][-1] - time[inside][0]
    return float(np.trapezoid(values[inside], time[inside]) / span)


def three_sigma(points):
    if len(points) < 3:
        raise BlockError(f"{len(points)} mismatch samples, at least three are needed")
    return 3.0 * float(np.std(points, ddof=1))


# ------------------------------------------------------------------------------
# Control current and detector
# ------------------------------------------------------------------------------

def last_before(values, instant, time, level, below):
    """Index of the last sample before instant on the given side of level."""
    side = values < level if below else values > level
    candidates = np.nonzero(side & (time < instant))[0]
    if not candidates.size:
        raise BlockError(f"no sample before {instant:g} s on the expected side of {level:g}")
    return candidates[-1]


def control(wave, supply, stop, pull, clear, wake, release, end, frequency=80.0,
            reference=10e-12):
    """Control current over the last vibration cycle, the peak nodes' sink,
    level and falling threshold, the standby draw, the wake point and the hold
    time. Where the two peak nodes differ, the larger sink and the lower level
    are taken, which give the shorter disable delay."""
    time = wave["time"]
    enable = wave["v(en)"]
    store = wave["v(vctl)"]
    period = 1.0 / frequency

    last_cycle = (time >= stop - period) & (time <= stop)
    if np.min(enable[last_cycle]) < 0.5 * supply:
        raise BlockError("EN is not high through the last vibration cycle")
    iq = mean(time, wave["i(vmctl)"], stop - period, stop)

    capacitance = reference / slope(time, wave["v(cref)"], 0.0, end)

    # sink, level and threshold of each node
    sinks, levels, falls = [], [], []
    for side in ("p", "n"):
        node = wave[f"v(xdet.peak_{side})"]
        above = wave[f"v(xdet.above_{side})"]
        fall = -slope(time, node, stop + 5e-3, pull)
        if fall <= 0:
            raise BlockError(f"peak node {side} does not fall after the stop")
        sinks.append(capacitance * fall)
        levels.append(float(np.interp(stop, time, node)))
        instant = crossing(time, above, 0.5 * supply, False, pull)
        if instant is not None and instant <= clear:
            index = last_before(above, instant, time, 0.9 * supply, below=False)
            falls.append((instant, float(node[index] / store[index])))

    # The node is read while its output is still high, because EN falls with
    # the output and the clamp then takes the node to VSS within microseconds.
    # That also switches the other channel off, so only the first output to
    # fall marks a threshold.
    if not falls:
        raise BlockError("no channel output falls while the peak nodes are pulled down")
    fraction = min(falls)[1]

    disabled = crossing(time, enable, 0.5 * supply, False, pull)
    if disabled is None or disabled > clear:
        raise BlockError("EN does not fall once a peak node is below its threshold")

    # standby before the wake
    settled = (time >= wake - 10e-3) & (time <= wake)
    if np.max(enable[settled]) > 0.5 * supply:
        raise BlockError("EN is high in the standby window")
    standby = mean(time, wave["i(vmctl)"], wake - 10e-3, wake)

    # The wake output turns the pass device on alongside EN, so VFWR may fall
    # before EN has risen. The wake point is the highest VFWR reached.
    vfwr = wave["v(vfwr)"]
    woken = crossing(time, enable, 0.5 * supply, True, wake)
    if woken is None or woken > release:
        raise BlockError("EN does not rise while VFWR is lifted above the store")
    lifted = (time >= wake) & (time <= woken)
    wake_point = float(np.max(vfwr[lifted] - store[lifted]))

    # The hold node may lose part of its charge before VFWR is released, so
    # the hold time is taken from its decay: a full set at VCTL down to the
    # level at which EN falls.
    hold = wave["v(xdet.hold)"]
    released = crossing(time, vfwr - store, 0.0, False, woken)
    if released is None:
        raise BlockError("VFWR does not fall below the store after the wake")
    timed_out = crossing(time, enable, 0.5 * supply, False, released)
    if timed_out is None:
        raise BlockError("EN does not fall once the hold node has timed out")
    index = last_before(enable, timed_out, time, 0.9 * supply, below=False)
    decay = -slope(time, hold, released + 1e-3, time[index])
    if decay <= 0:
        raise BlockError("the hold node does not decay after VFWR is released")
    hold_time = float((store[index] - hold[index]) / decay)

    return {
        "iq_ua": 1e6 * iq,
        "cpeak_pf": 1e12 * capacitance,
        "isink_pa": 1e12 * max(sinks),
        "vpeak_v": min(levels),
        "kfall": fraction,
        "istandby_na": 1e9 * standby,
        "vwake_mv": 1e3 * wake_point,
        "thold_ms": 1e3 * hold_time,
    }
