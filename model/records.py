# ------------------------------------------------------------------------------
# records.py               Intermittent-vibration records of the store
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import sys
from dataclasses import replace

import numpy as np

from model import bench, parameters, rectifier
from model.detector import Detector, Gate

STEP = 1e-3
WEAK_SHARE = 0.5

# start and end of each stretch in s, and the source's open-circuit peak as a
# share of the nominal store, with the load connected or not
SCHEDULE = (
    (0.0, 2.0, 2.0, True),
    (2.0, 4.0, WEAK_SHARE, False),
    (4.0, 10.0, 0.0, False),
    (10.0, 12.0, 2.0, True),
)

COLUMNS = ["time_s", "voc_v", "vsto_v", "en", "ipass_ua", "istore_ua"]


class RecordError(Exception):
    pass


# ------------------------------------------------------------------------------
# Cycle tables
# ------------------------------------------------------------------------------

def cycle_table(model, voc, stores, enabled, cycles=3):
    """Mean pass current and electrode peak over the last cycle, store held.
    The piezo starts at -Voc, so that a source too weak to reach the store
    swings by its open-circuit peak about zero."""
    currents, peaks = [], []
    per_cycle = 12500
    for store in stores:
        trace = rectifier.run(replace(model, store=store), cycles=cycles, voc=voc,
                              enabled=enabled, store_capacitance=math.inf,
                              steps_per_cycle=per_cycle, start_piezo=-voc)
        last = slice(-per_cycle - 1, None)
        currents.append(float(np.trapezoid(trace.current[last], trace.time[last]))
                        * model.frequency)
        peaks.append(float(np.abs(trace.piezo[last]).max()))
    return np.asarray(currents), np.asarray(peaks)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(model, detector, gated, schedule=SCHEDULE, step=STEP, load=rectifier.STORE_LOAD,
           capacitance=rectifier.STORE_CAPACITANCE):
    nominal = model.store
    stores = nominal * np.linspace(0.8, 1.1, 7)
    tables = {}
    for _, _, share, _ in schedule:
        if share > 0 and share not in tables:
            tables[share] = {state: cycle_table(model, share * nominal, stores, state)
                             for state in (True, False)}

    gate = Gate(detector, gated=gated)
    store = nominal
    rows = []
    end = schedule[-1][1]
    for index in range(int(round(end / step)) + 1):
        time = index * step
        stretch = next((item for item in schedule if item[0] <= time < item[1]), schedule[-1])
        _, _, share, loaded = stretch
        enabled = gate.enabled

        if share > 0:
            currents, peaks = tables[share][enabled]
            pass_current = float(np.interp(store, stores, currents))
            peak = float(np.interp(store, stores, peaks))
        else:
            pass_current, peak = 0.0, 0.0

        draw = model.iq if enabled else detector.standby
        net = pass_current - draw - (store / load if loaded else 0.0)
        rows.append((time, share * nominal, store, int(enabled), 1e6 * pass_current, 1e6 * net))

        store += step * net / capacitance
        gate.step(step, (peak, peak), store, conducting=pass_current > 0)
    return rows


def edges(rows, rising):
    found = []
    for before, after in zip(rows, rows[1:]):
        if before[3] != after[3] and bool(after[3]) == rising:
            found.append(after[0])
    return found


def charge(rows, start, stop, column=5):
    """Charge between start and stop in uC, by default into the store
    capacitor, with column 4 through the pass device."""
    inside = [row for row in rows if start <= row[0] < stop]
    if len(inside) < 2:
        raise RecordError(f"no record between {start:g} and {stop:g} s")
    span = inside[1][0] - inside[0][0]
    return sum(row[column] for row in inside) * span


def summary(rows, schedule=SCHEDULE):
    strong = [item for item in schedule if item[2] >= 1.0]
    weak = [item for item in schedule if 0 < item[2] < 1.0]
    stopped = [item for item in schedule if item[2] == 0]
    falls, rises = edges(rows, False), edges(rows, True)
    return {
        "harvested_uc": sum(charge(rows, item[0], item[1], column=4) for item in strong),
        "lost_weak_uc": -sum(charge(rows, item[0], item[1]) for item in weak),
        "lost_stopped_uc": -sum(charge(rows, item[0], item[1]) for item in stopped),
        "t_disable_s": falls[0] if falls else math.nan,
        "t_enable_s": rises[-1] if rises else math.nan,
    }


def check_weak(rows, detector, schedule=SCHEDULE):
    """A weak stretch whose peak node stays below k VSTO must end EN as a stop
    does, once it outlasts the disable delay from a node at VSTO."""
    for start, stop, share, _ in schedule:
        if not 0 < share < 1:
            continue
        inside = [row for row in rows if start <= row[0] < stop]
        level = detector.peak_level(max(row[1] for row in inside))
        highest = max(row[2] for row in inside)
        if level >= detector.threshold(min(row[2] for row in inside)):
            continue
        if stop - start <= detector.disable_delay(highest + detector.diode_drop, highest):
            continue
        if all(row[3] for row in inside):
            raise RecordError(f"EN stays high through the weak stretch at {start:g} to "
                              f"{stop:g} s, whose peak node stays at {level:.3g} V, "
                              f"below k VSTO")


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[0]:.4f}", f"{row[1]:.4g}", f"{row[2]:.6f}", row[3],
                             f"{row[4]:.6g}", f"{row[5]:.6g}"])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("parameters", help="model_parameters.txt from a model bench run")
    parser.add_argument("out", help="folder for the CSV files")
    args = parser.parse_args(argv)

    try:
        values = parameters.read(args.parameters)
        model = bench.model_from(values)
        detector = Detector.from_values(values)
        folder = pathlib.Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        results = {}
        for case, gated in (("gated", True), ("ungated", False)):
            rows = record(model, detector, gated)
            write_csv(folder / f"record_{case}.csv", rows)
            if gated:
                check_weak(rows, detector)
            results[case] = summary(rows)
    except (parameters.ParameterError, RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    names = list(next(iter(results.values())))
    with open(folder / "record_summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case"] + names)
        for case, result in results.items():
            writer.writerow([case] + [f"{result[name]:.6g}" for name in names])
    for case, result in results.items():
        print(case, " ".join(f"{name} = {value:.4g}" for name, value in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
