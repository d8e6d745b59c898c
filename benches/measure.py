# ------------------------------------------------------------------------------
# measure.py               Figures of the whole-block benches
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

FREQUENCY = 80.0
PERIOD = 1.0 / FREQUENCY
GATE_RATING = 5.5

# piezo fixture, as in fixtures.spice
PIEZO_CAPACITANCE = 0.2e-6
INSULATION = 1e9

# ramp slope at a comparator edge, taken over this span before it
SLOPE_SPAN = 50e-6

# store of the harvest and intermittent benches
STORE_CAPACITANCE = 47e-6
STORE_LOAD = 15.6e3


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def load(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise MeasureError(f"{path}: no header line starting with time")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})")
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape} does not fit {len(header)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(header)}


def column(wave, name):
    if name not in wave:
        raise MeasureError(f"no vector {name}")
    return wave[name]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def check_store(level, supply, where=""):
    """A failed operating point or precharge leaves the store away from its set point."""
    if abs(level - supply) > 0.1 * supply:
        raise MeasureError(f"the store sits at {level:.3g} V{where}, not at its {supply:g} V set point")


def window(wave, start, stop):
    time = wave["time"]
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    return (time >= start) & (time <= stop)


def integral(time, values, start, stop):
    """Trapezoidal integral from start to stop, interpolated at both ends."""
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, values), grid)


def mean(time, values, start, stop):
    return integral(time, values, start, stop) / (stop - start)


def crossings(time, values, threshold, rising, start=None, stop=None):
    """Times at which values cross threshold in one direction, interpolated."""
    above = values > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in change:
        if above[index + 1] != rising:
            continue
        slope = values[index + 1] - values[index]
        fraction = (threshold - values[index]) / slope if slope else 0.0
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if (start is None or moment >= start) and (stop is None or moment <= stop):
            found.append(moment)
    return found


def schmitt_edges(time, values, low, high, start, stop):
    """Rising edges that pass from below low to above high inside the window."""
    selected = (time >= start) & (time <= stop)
    count = 0
    armed = None
    for value in values[selected]:
        if value < low:
            armed = True
        elif value > high:
            if armed:
                count += 1
            armed = False
    return count


def time_above(time, values, level, start, stop):
    """Total time above level, each crossing interpolated."""
    ups = crossings(time, values, level, True, start, stop)
    downs = crossings(time, values, level, False, start, stop)
    if np.interp(start, time, values) > level:
        ups.insert(0, start)
    if np.interp(stop, time, values) > level:
        downs.append(stop)
    return sum(down - up for up, down in zip(ups, downs))


# ------------------------------------------------------------------------------
# Rectifier figures over a window of whole cycles
# ------------------------------------------------------------------------------

def source_current(time, voc, envelope):
    """Current of the piezo fixture's own source, into PZT_P."""
    omega = 2 * math.pi * FREQUENCY
    return omega * PIEZO_CAPACITANCE * voc * np.sin(omega * time) * envelope


def input_energy(wave, voc, start, stop, insulation=INSULATION):
    """Energy into the electrodes: the source's own energy, less the change of
    the energy in Cp and the loss in the element's insulation."""
    time = wave["time"]
    plus = column(wave, "v(pzt_p)")
    minus = column(wave, "v(pzt_n)")
    across = plus - minus
    current = source_current(time, voc, column(wave, "v(envelope)"))
    delivered = integral(time, current * across, start, stop)
    edges = np.interp([start, stop], time, across)
    stored = 0.5 * PIEZO_CAPACITANCE * (edges[1] ** 2 - edges[0] ** 2)
    leaked = integral(time, (plus ** 2 + minus ** 2) / insulation, start, stop)
    return delivered - stored - leaked


def output_energy(wave, start, stop, capacitance=STORE_CAPACITANCE, load=STORE_LOAD):
    """Energy into the load and the store capacitor, from the store voltage."""
    time = wave["time"]
    store = column(wave, "v(vsto)")
    edges = np.interp([start, stop], time, store)
    return (integral(time, store ** 2 / load, start, stop)
            + 0.5 * capacitance * (edges[1] ** 2 - edges[0] ** 2))


def charge_gain(wave, voc, start, stop, capacitance=STORE_CAPACITANCE, load=STORE_LOAD):
    """Charge the store takes in over the charge the electrodes deliver, less one.

    The rectifier current is the source's own current less the current of Cp.
    Each step's charge counts with the sign of the electrode voltage, since the
    bridge passes it to the store from whichever electrode is high. A pass that
    turns on again after the source's zero crossing and empties Cp into the
    store is therefore counted as delivered, not as charge that the integrator
    made; ringing of one sign about a steady electrode still cancels."""
    time = wave["time"]
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    across = np.interp(grid, time, column(wave, "v(pzt_p)") - column(wave, "v(pzt_n)"))
    current = np.interp(grid, time, source_current(time, voc, column(wave, "v(envelope)")))
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(grid) - PIEZO_CAPACITANCE * np.diff(across)
    moved = np.sum(np.sign(across[1:] + across[:-1]) * steps)
    if moved <= 0:
        raise MeasureError(f"the electrodes deliver no charge ({moved:g} C) between {start:g} and {stop:g} s")
    store = column(wave, "v(vsto)")
    edges = np.interp([start, stop], time, store)
    taken = (integral(time, store / load, start, stop) + capacitance * (edges[1] - edges[0])
             + integral(time, column(wave, "i(vmctl)"), start, stop))
    return taken / moved - 1.0


def rectifier(wave, start, stop, voc, supply, gain_limit=2e-3):
    time = wave["time"]
    window(wave, start, stop)

    # A failed operating point starts the run from an empty store.
    check_store(mean(time, column(wave, "v(vsto)"), start, stop), supply)

    energy_in = input_energy(wave, voc, start, stop)
    if energy_in <= 0:
        raise MeasureError(f"no energy flows into the electrodes ({energy_in:g} J)")
    energy_out = output_energy(wave, start, stop)

    # A store taking in more charge than the electrodes deliver marks a
    # simulation that makes charge, and its efficiency reads high.
    gain = charge_gain(wave, voc, start, stop)
    if gain > gain_limit:
        raise MeasureError(f"the store takes in {100 * gain:.3g}% more charge than the source moves "
                           "through the electrodes, so the run is void")

    pass_current = column(wave, "i(vmsto)")
    forward = integral(time, np.maximum(pass_current, 0.0), start, stop)
    reverse = integral(time, np.maximum(-pass_current, 0.0), start, stop)
    if forward <= 0:
        raise MeasureError("no forward charge through the pass device")

    inside = window(wave, start, stop)
    drop = column(wave, "v(xdut.vfwr)") - column(wave, "v(vsto)")
    electrode = np.maximum(column(wave, "v(pzt_p)"), column(wave, "v(pzt_n)"))
    return {
        "eff_pct": 100.0 * energy_out / energy_in,
        "qrev_pct": 100.0 * reverse / forward,
        "qgain_pct": 100.0 * gain,
        "iq_ua": 1e6 * mean(time, column(wave, "i(vmctl)"), start, stop),
        "vdrop_mv": 1e3 * drop[inside].max(),
        "vpzt_max_v": electrode[inside].max(),
    }


def gate_edges(wave, start, stop, supply):
    """Pass turn-on edges (comparator rising) per cycle."""
    edges = schmitt_edges(wave["time"], column(wave, "v(xdut.cmp)"),
                          0.3 * supply, 0.7 * supply, start, stop)
    return edges / ((stop - start) / PERIOD)


def whole_cycles(start, stop, origin=0.0):
    """The longest run of whole cycles, counted from origin, inside start..stop."""
    first = origin + math.ceil((start - origin) / PERIOD - 1e-9) * PERIOD
    count = math.floor((stop - first) / PERIOD + 1e-9)
    if count < 1:
        raise MeasureError(f"no whole cycle between {start:g} and {stop:g} s")
    return first, first + count * PERIOD


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def harvest(wave, cycles, measured, supply, voc):
    start, stop = (cycles - measured) * PERIOD, cycles * PERIOD
    figures = rectifier(wave, start, stop, voc, supply)
    figures["gate_edges"] = gate_edges(wave, start, stop, supply)
    return figures


def enable_edge(wave, supply, rising, start, stop, what):
    found = crossings(wave["time"], column(wave, "v(xdut.en)"), 0.5 * supply, rising, start, stop)
    if not found:
        raise MeasureError(f"EN did not {what} between {start:g} and {stop:g} s")
    return found[0]


def intermittent(wave, stop_at, restart_at, supply, settle, voc):
    end = wave["time"][-1]
    fall = enable_edge(wave, supply, False, stop_at, restart_at, "fall during the stop")
    rise = enable_edge(wave, supply, True, restart_at, end, "rise after the restart")

    # EN must stay high once it has risen after the restart.
    drops = crossings(wave["time"], column(wave, "v(xdut.en)"), 0.5 * supply, False, rise, end)
    if drops:
        raise MeasureError(f"EN rose {1e3 * (rise - restart_at):.3g} ms after the restart and fell "
                           f"again {1e3 * (drops[0] - restart_at):.3g} ms after it, so the run is void")

    start, stop = whole_cycles(rise + settle, end, restart_at)
    figures = rectifier(wave, start, stop, voc, supply)
    electrode = np.maximum(column(wave, "v(pzt_p)"), column(wave, "v(pzt_n)"))
    return {
        "restart_eff_pct": figures["eff_pct"],
        "restart_qrev_pct": figures["qrev_pct"],
        "restart_qgain_pct": figures["qgain_pct"],
        "t_disable_ms": 1e3 * (fall - stop_at),
        "t_enable_us": 1e6 * (rise - restart_at),
        "t_over_ms": 1e3 * time_above(wave["time"], electrode, GATE_RATING, restart_at, end),
    }


def restart_charge(wave, supply, cycles=2):
    """Reverse charge per cycle over the first cycles after EN rises on a
    restart from a full disable, in percent of each cycle's forward charge,
    and the length of the wake's pass-gate override."""
    time = wave["time"]
    envelope = column(wave, "v(envelope)")
    started = crossings(time, envelope, 1e-3, True)
    if not started:
        raise MeasureError("the vibration never restarts")
    restart = started[0]

    # The run must start from a full disable, with the store at its set point.
    check_store(np.interp(restart, time, column(wave, "v(store)")), supply, " at the restart")
    enable = column(wave, "v(xdut.en)")
    wake = column(wave, "v(xdut.wake)")
    for name, values in (("EN", enable), ("the wake output", wake)):
        if np.interp(restart, time, values) > 0.5 * supply:
            raise MeasureError(f"{name} is high at the restart, so the run is void")

    rise = enable_edge(wave, supply, True, restart, time[-1], "rise after the restart")
    stop = rise + cycles * PERIOD
    window(wave, rise, stop)
    drops = crossings(time, enable, 0.5 * supply, False, rise, stop)
    if drops:
        raise MeasureError(f"EN falls again {1e3 * (drops[0] - rise):.3g} ms after rising, "
                           "so the run is void")

    pass_current = column(wave, "i(vpass)")
    figures = {}
    shares = []
    for cycle in range(cycles):
        start = rise + cycle * PERIOD
        forward = integral(time, np.maximum(pass_current, 0.0), start, start + PERIOD)
        reverse = integral(time, np.maximum(-pass_current, 0.0), start, start + PERIOD)
        if forward <= 0:
            raise MeasureError(f"no forward charge in cycle {cycle + 1} after EN rises")
        shares.append(100.0 * reverse / forward)
        figures[f"qrev_cycle{cycle + 1}_pct"] = shares[-1]
        figures[f"qfwd_cycle{cycle + 1}_nc"] = 1e9 * forward

    ups = crossings(time, wake, 0.5 * supply, True, restart)
    if not ups:
        raise MeasureError("the wake output never rises after the restart")
    downs = crossings(time, wake, 0.5 * supply, False, ups[0])
    if not downs:
        raise MeasureError("the wake output is still high at the end of the run")

    figures["qrev_pct"] = max(shares)
    figures["override_us"] = 1e6 * (downs[0] - ups[0])
    figures["t_enable_us"] = 1e6 * (rise - restart)
    return figures


def finished(wave, end, what):
    """A run whose data stops short of its end time was cut by the simulator,
    and one that runs past it was given another end than the post step."""
    last = wave["time"][-1]
    if last < end * (1 - 1e-6):
        raise MeasureError(f"{what}: the run ends at {last:.6g} s, short of its {end:g} s")
    if last > end * (1 + 1e-6):
        raise MeasureError(f"{what}: the run ends at {last:.6g} s, past the {end:g} s "
                           "that the post step reads")


def store_draw(wave, start, stop, returned_limit, what):
    """Mean store draw in A: VCTL plus any current drawn through VSTO. A
    current returned into the store through VSTO voids the run."""
    time = wave["time"]
    returned = mean(time, column(wave, "i(vmsto)"), start, stop)
    if returned > returned_limit:
        raise MeasureError(f"{what}: {1e9 * returned:.3g} nA flows back into the store")
    drawn = mean(time, column(wave, "i(vmctl)") - column(wave, "i(vmsto)"), start, stop)
    if drawn < -returned_limit:
        raise MeasureError(f"{what}: {-1e9 * drawn:.3g} nA flows back into the store through VCTL")
    return drawn


def stop_instant(wave):
    found = crossings(wave["time"], column(wave, "v(envelope)"), 0.5, False)
    if not found:
        raise MeasureError("the source never stops")
    return found[0]


def standby(waves, span, supply, end, returned_limit=1e-12):
    """Store draw of each stop case over the last span of its run, in nA, and
    the worst of them. EN must fall after the stop and stay low through the
    window."""
    figures = {}
    draws = []
    for name, wave in waves.items():
        what = f"stop {name}"
        finished(wave, end, what)
        window(wave, end - span, end)
        time = wave["time"]
        enable = column(wave, "v(xdut.en)")
        stop = stop_instant(wave)
        falls = crossings(time, enable, 0.5 * supply, False, stop)
        if not falls:
            raise MeasureError(f"{what}: EN never falls after the stop at {stop:.4g} s")
        if falls[0] > end - span:
            raise MeasureError(f"{what}: EN falls at {falls[0]:.4g} s, inside the window")
        if np.any(enable[time >= end - span] > 0.5 * supply):
            raise MeasureError(f"{what}: EN is high again inside the window")
        rises = crossings(time, enable, 0.5 * supply, True, falls[0])
        if rises:
            raise MeasureError(f"{what}: EN rises again at {rises[0]:.4g} s after falling")
        draw = 1e9 * store_draw(wave, end - span, end, returned_limit, what)
        figures[f"istore_{name}_na"] = draw
        figures[f"t_disable_{name}_ms"] = 1e3 * (falls[0] - stop)
        draws.append(draw)
    if not draws:
        raise MeasureError("no stop case")
    figures["istore_na"] = max(draws)
    return figures


def weak_vibration(wave, span, supply, end, weak, returned_limit=1e-12, tolerance=0.1):
    """Store draw over the last span of a run of weak vibration, in nA. The
    swing across the piezo in the window must match its open-circuit peak of
    weak times the store, and no electrode may reach the store."""
    what = f"weak vibration at {weak:g} of the store"
    finished(wave, end, what)
    inside = window(wave, end - span, end)
    time = wave["time"]
    plus = column(wave, "v(pzt_p)")[inside]
    minus = column(wave, "v(pzt_n)")[inside]
    across = plus - minus
    swing = 0.5 * (across.max() - across.min())
    if abs(swing - weak * supply) > tolerance * weak * supply:
        raise MeasureError(f"{what}: the piezo swings {swing:.3g} V about its centre, "
                           f"not {weak * supply:.3g} V")
    electrode = max(plus.max(), minus.max())
    if electrode >= supply:
        raise MeasureError(f"{what}: an electrode reaches {electrode:.3g} V, the store's level")
    enable = column(wave, "v(xdut.en)")
    figures = {
        "istore_na": 1e9 * store_draw(wave, end - span, end, returned_limit, what),
        "vpiezo_v": swing,
        "vpzt_max_v": electrode,
        "en_high": 1 if np.interp(end, time, enable) > 0.5 * supply else 0,
    }
    return figures


def before_edge(time, values, level, rising, start):
    """Index of the last sample before values first cross level after start."""
    outside = values > level if rising else values < level
    found = np.nonzero(outside & (time > start))[0]
    if not found.size:
        return None
    return found[0] - 1


def decision_edges(name, wave, supply):
    """Drop VFWR - VSTO and the last samples before the decision leaves its rail."""
    time = wave["time"]
    drop = column(wave, "v(vfwr)") - column(wave, "v(vsto)")
    decision = column(wave, "v(cmp)")
    if decision[0] > 0.1 * supply:
        raise MeasureError(f"{name} ramp: the comparator starts on")
    rise = before_edge(time, decision, 0.1 * supply, True, time[0])
    if rise is None:
        raise MeasureError(f"{name} ramp: the comparator never turns on")
    high = before_edge(time, decision, 0.9 * supply, True, time[rise])
    fall = None if high is None else before_edge(time, decision, 0.9 * supply, False, time[high + 1])
    if fall is None:
        raise MeasureError(f"{name} ramp: the comparator never turns off")
    earlier = time[fall] - SLOPE_SPAN
    slope = (drop[fall] - np.interp(earlier, time, drop)) / SLOPE_SPAN
    if not slope < 0:
        raise MeasureError(f"{name} ramp: the drop is not falling at turn-off")
    return {"time": time, "drop": drop, "decision": decision, "rise": rise, "fall": fall,
            "slope": slope}


def comparator(ramp, slow, supply, slow_share=0.1):
    """Turn-on point, static turn-off point and turn-off delay of the comparator."""
    # Points are read at the last sample before the decision moves, because
    # the pass device's own switching moves VFWR within the edge.
    fast = decision_edges("conduction", ramp, supply)
    static = decision_edges("slow", slow, supply)
    if static["slope"] / fast["slope"] > slow_share:
        raise MeasureError(f"the slow ramp falls at {-static['slope']:.3g} mV/ms, more than "
                           f"{slow_share:g} of the conduction ramp's {-fast['slope']:.3g} mV/ms")
    trip = static["drop"][static["fall"]]

    # delay from the ramp crossing the static point to the gate edge
    time = fast["time"]
    turned_on = time[fast["rise"] + 1]
    gate = crossings(time, fast["decision"], 0.5 * supply, False, turned_on)
    crossed = crossings(time, fast["drop"], trip, False, turned_on)
    if not gate or not crossed:
        raise MeasureError("the conduction ramp has no gate edge or never crosses the static point")
    delay = gate[0] - crossed[0]
    if delay <= 0:
        raise MeasureError(f"the gate edge comes {-1e6 * delay:.3g} us before the conduction ramp "
                           "crosses the static turn-off point")

    return {
        "vtrip_mv": 1e3 * trip,
        "vtrip_ramp_mv": 1e3 * fast["drop"][fast["fall"]],
        "vtrip_on_mv": 1e3 * fast["drop"][fast["rise"]],
        "slow_ramp_mv_per_ms": -static["slope"],
        "delay_us": 1e6 * delay,
    }


def startup(wave, target, supply, floor=0.25):
    """Start-up times, and the store voltage at which EN first asserts."""
    time = wave["time"]
    store = column(wave, "v(vsto)")
    charged = crossings(time, store, target, True)
    if not charged:
        raise MeasureError(f"the store never reaches {target:g} V")
    awake = crossings(time, store, floor, True)
    if not awake:
        raise MeasureError(f"the store never reaches {floor:g} V")
    enable_margin = column(wave, "v(xdut.en)") - 0.5 * store
    enable = crossings(time, enable_margin, 0.0, True, awake[0])
    if np.interp(awake[0], time, enable_margin) > 0:
        enable.insert(0, awake[0])
    if not enable or enable_margin[-1] <= 0:
        raise MeasureError("EN is not high at the end of the run")
    switching = crossings(time, column(wave, "v(xdut.cmp)") - 0.5 * store, 0.0, True, enable[-1])
    if not switching:
        raise MeasureError("the pass gate never switches after EN rises")
    return {
        "t_store_ms": 1e3 * charged[0],
        "t_enable_ms": 1e3 * enable[-1],
        "t_switch_ms": 1e3 * switching[0],
        "t_ready_ms": 1e3 * max(charged[0], enable[-1], switching[0]),
        "v_enable_v": float(np.interp(enable[0], time, store)),
    }


# ------------------------------------------------------------------------------
# Command line, run as the post step of a bench
# ------------------------------------------------------------------------------

# stop cases of the standby deck
STOP_CASES = ["phase0", "phase60", "phase120", "phase180", "phase240", "phase300",
              "rest0v6", "rest1v5", "rest2v5", "turnon"]


def run_end(args):
    if args.end is None:
        raise MeasureError("no --end given for the run")
    return args.end


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    parser.add_argument("bench", choices=["harvest", "intermittent", "standby", "weak_vibration",
                                          "startup", "comparator", "restart_charge"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--supply", type=float)
    parser.add_argument("--cycles", type=int, default=10)
    parser.add_argument("--measured", type=int, default=4)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--restart", type=float)
    parser.add_argument("--settle", type=float, default=1e-3)
    parser.add_argument("--span", type=float, default=0.1)
    parser.add_argument("--cases", default=",".join(STOP_CASES))
    parser.add_argument("--end", type=float, help="end time of each run of the deck")
    parser.add_argument("--weak", type=float, help="open-circuit peak over the store")
    parser.add_argument("--target", type=float, default=2.0)
    parser.add_argument("--voc", type=float, help="open-circuit peak, default twice the store")
    args = parser.parse_args(argv)

    def wave(name):
        return load(os.path.join(args.dir, name + ".dat"))

    supply = args.supply
    if supply is None and args.bench != "startup":
        supply = float(os.environ["SIGNOFF_VDD"])
    voc = args.voc if args.voc is not None else (2 * supply if supply else None)
    try:
        if args.bench == "harvest":
            figures = harvest(wave("harvest"), args.cycles, args.measured, supply, voc)
        elif args.bench == "intermittent":
            figures = intermittent(wave("intermittent"), args.stop, args.restart, supply,
                                   args.settle, voc)
        elif args.bench == "restart_charge":
            figures = restart_charge(wave("restart_charge"), supply)
        elif args.bench == "comparator":
            figures = comparator(wave("comparator_ramp"), wave("comparator_slow"), supply)
        elif args.bench == "standby":
            waves = {case: wave("standby_" + case) for case in args.cases.split(",")}
            figures = standby(waves, args.span, supply, run_end(args))
        elif args.bench == "weak_vibration":
            weak = args.weak
            if weak is None:
                if "SIGNOFF_WEAK" not in os.environ:
                    raise MeasureError("no open-circuit peak given (--weak or SIGNOFF_WEAK)")
                weak = float(os.environ["SIGNOFF_WEAK"])
            figures = weak_vibration(wave("weak_vibration"), args.span, supply, run_end(args), weak)
        else:
            figures = startup(wave("startup"), args.target, supply)
    except MeasureError as error:
        print(f"measure.py {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
