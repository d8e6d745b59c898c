# ------------------------------------------------------------------------------
# rectifier.py             Piezo, converter, active diode and store
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

import numpy as np

FREQUENCY = 80.0
PERIOD = 1.0 / FREQUENCY
PIEZO_CAPACITANCE = 0.2e-6
STORE_CAPACITANCE = 47e-6
STORE_LOAD = 15.6e3


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters of one corner
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rectifier:
    store: float                  # V
    rpass: float                  # ohm, pass PMOS driven on
    rnvc: float                   # ohm, both converter switches in series
    vtrip_on: float               # V, VFWR - VSTO at turn-on, delay included
    vtrip_off: float              # V, static turn-off point
    delay: float                  # s, turn-off delay on the conduction ramp
    offset: float = 0.0           # V, added to the turn-off point
    iq: float = 0.0               # A, control current while EN is high
    vpassive: float = math.inf    # V, drop of the pass PMOS as a diode, EN low
    frequency: float = FREQUENCY
    piezo_capacitance: float = PIEZO_CAPACITANCE

    def source_peak(self, voc):
        # Ip = 2 pi f Cp Voc (Conveil Architecture, section 4)
        return 2 * math.pi * self.frequency * self.piezo_capacitance * voc


def ideal(store, **changes):
    """Zero-resistance switches with exact turn-on and turn-off."""
    return replace(Rectifier(store=store, rpass=0.0, rnvc=0.0, vtrip_on=0.0, vtrip_off=0.0,
                             delay=0.0), **changes)


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def ideal_output_current(store, voc=None, frequency=FREQUENCY, capacitance=PIEZO_CAPACITANCE):
    # 4 f Cp (Voc - VSTO), which is 4 f Cp VSTO at Voc = 2 VSTO
    # (Conveil Architecture, section 4)
    voc = 2 * store if voc is None else voc
    return 4 * frequency * capacitance * max(voc - store, 0.0)


def conduction_share(resistance, frequency=FREQUENCY, capacitance=PIEZO_CAPACITANCE):
    # pi^2 f Cp R of the output power (Conveil Architecture, section 4)
    return math.pi ** 2 * frequency * capacitance * resistance


def reverse_share(turn_off_current, source_peak):
    # (I_off / Ip)^2 / 2 of the forward charge (Conveil Architecture, section 4)
    return 0.5 * (turn_off_current / source_peak) ** 2


# ------------------------------------------------------------------------------
# Time-domain run
# ------------------------------------------------------------------------------

ARMED, ON, LATCHED = 0, 1, 2


@dataclass
class Trace:
    time: np.ndarray
    piezo: np.ndarray             # V, PZT_P - PZT_N
    store: np.ndarray             # V
    current: np.ndarray           # A, pass current into the store
    source: np.ndarray            # A, source current into PZT_P
    control: np.ndarray           # A, drawn from the store by the control circuits
    load: float                   # ohm
    store_capacitance: float
    piezo_capacitance: float


def run(rectifier, cycles=10, voc=None, steps_per_cycle=12500, enabled=True,
        load=STORE_LOAD, store_capacitance=STORE_CAPACITANCE, start_piezo=0.0):
    """Integrate the rectifier from rest, source at Voc = 2 VSTO by default.

    Each step solves the piezo voltage implicitly while the path conducts,
    because Cp (R_nvc + R_pass) is a few tens of microseconds and the step is
    near a microsecond. A store capacitance of inf holds the store. The piezo
    starts at start_piezo, so -Voc gives a swing centred on zero.
    """
    voc = 2 * rectifier.store if voc is None else voc
    peak = rectifier.source_peak(voc)
    omega = 2 * math.pi * rectifier.frequency
    cp = rectifier.piezo_capacitance
    resistance = rectifier.rnvc + rectifier.rpass
    step = 1.0 / (rectifier.frequency * steps_per_cycle)
    count = int(round(cycles * steps_per_cycle))
    threshold_off = rectifier.vtrip_off + rectifier.offset
    control = rectifier.iq if enabled else 0.0

    time = np.arange(count + 1) * step
    source = peak * np.sin(omega * time)
    piezo = np.zeros(count + 1)
    store = np.zeros(count + 1)
    current = np.zeros(count + 1)

    v = start_piezo
    vs = rectifier.store
    store[0] = vs
    state = ARMED
    timer = 0.0
    sign = 1.0

    for n in range(count):
        drive = source[n + 1]

        # Comparator state. After a turn-off the pass stays off until VFWR
        # falls below VSTO (Conveil Architecture, section 3.1).
        if state == ARMED and abs(v) > vs and enabled:
            if abs(v) - vs >= rectifier.vtrip_on:
                state = ON
                sign = 1.0 if v > 0 else -1.0
                timer = -1.0
        elif state == LATCHED and abs(v) < vs:
            state = ARMED

        # Conduction through the converter and the pass device in series
        # (A Piezoelectric Energy Harvesting Interface Circuit Using Negative
        # Voltage Converter, Theoretical framework), or through the pass PMOS
        # as a diode while EN is low (Conveil Architecture, section 3.3).
        passive = state != ON and abs(v) - vs >= rectifier.vpassive - 1e-12
        drop = rectifier.vpassive if passive else 0.0
        if passive:
            sign = 1.0 if v > 0 else -1.0

        if (state == ON or passive) and resistance > 0:
            # Cp dv/dt = i_s - sign (sign v - VSTO - Vd) / R, backward Euler
            gain = step / (cp * resistance)
            solved = (v + step / cp * drive + gain * sign * (vs + drop)) / (1 + gain)
            i = (sign * solved - vs - drop) / resistance
            if passive and i < 0:
                v += step / cp * drive
                i = 0.0
            else:
                v = solved
        elif state == ON or passive:
            # ideal switch: the piezo is clamped and takes no reverse current
            i = max(sign * drive, 0.0)
            if i > 0:
                v = sign * (vs + drop)
            else:
                v += step / cp * drive
                if state == ON:
                    state = LATCHED
        else:
            v += step / cp * drive
            i = 0.0

        # turn-off point and delay (Conveil Architecture, section 4)
        if state == ON and resistance > 0:
            if timer < 0 and i * rectifier.rpass <= threshold_off:
                timer = 0.0
            if timer >= 0:
                timer += step
                if timer >= rectifier.delay:
                    state = LATCHED

        # store: C dVSTO/dt = i - VSTO / R_load - I_q
        if math.isfinite(store_capacitance):
            vs += step * (i - vs / load - control) / store_capacitance

        piezo[n + 1] = v
        store[n + 1] = vs
        current[n + 1] = i

    return Trace(time=time, piezo=piezo, store=store, current=current, source=source,
                 control=np.full(count + 1, control), load=load,
                 store_capacitance=store_capacitance, piezo_capacitance=cp)


# ------------------------------------------------------------------------------
# Figures over whole cycles
# ------------------------------------------------------------------------------

def _integral(time, values, mask):
    return float(np.trapezoid(values[mask], time[mask]))


def figures(trace, cycles=10, measured=4, frequency=FREQUENCY):
    """Efficiency and charges over the last whole cycles, as the harvest bench
    measures them: power into store and load over power into the electrodes."""
    start, stop = (cycles - measured) / frequency, cycles / frequency
    time = trace.time
    mask = (time >= start - 1e-12) & (time <= stop + 1e-12)
    first, last = np.nonzero(mask)[0][[0, -1]]

    # source energy less the change of the energy in Cp
    delivered = _integral(time, trace.source * trace.piezo, mask)
    stored = 0.5 * trace.piezo_capacitance * (trace.piezo[last] ** 2 - trace.piezo[first] ** 2)
    energy_in = delivered - stored

    # Load energy plus the change of the energy in the store. It is summed as
    # VSTO times the net current into the store node, which equals
    # VSTO^2 / R_load + d(C VSTO^2 / 2)/dt step by step in this integrator.
    energy_out = _integral(time, trace.store * (trace.current - trace.control), mask)

    forward = _integral(time, np.maximum(trace.current, 0.0), mask)
    reverse = _integral(time, np.maximum(-trace.current, 0.0), mask)
    if energy_in <= 0 or forward <= 0:
        raise ModelError(f"no energy or no forward charge reaches the store ({energy_in:g} J)")
    span = stop - start
    return {
        "eff_pct": 100.0 * energy_out / energy_in,
        "qrev_pct": 100.0 * reverse / forward,
        "iout_ua": 1e6 * (forward - reverse) / span,
        "pin_uw": 1e6 * energy_in / span,
        "pout_uw": 1e6 * energy_out / span,
    }


def efficiency(rectifier, cycles=10, measured=4, **options):
    trace = run(rectifier, cycles=cycles, **options)
    return figures(trace, cycles=cycles, measured=measured, frequency=rectifier.frequency)
