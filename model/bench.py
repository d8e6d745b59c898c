# ------------------------------------------------------------------------------
# bench.py                 Model bench over block decks and one harvest
# ------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import sys

from model import blocks, parameters, rectifier
from model.detector import Detector

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# Fixed mismatch seeds of the comparator's turn-off point. The samples run at
# the corner of the run, so each corner gets its own spread.
OFFSET_SEEDS = (11, 12, 13, 14, 15, 16)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

HARVEST_CYCLES = 10
HARVEST_MEASURED = 4

# Control deck: the electrode peak and the highest lift of VFWR above the
# store in V, and in s the stop after two cycles, the pull on the peak nodes
# and its end, the lift of VFWR, its release and the end. The lift rises at
# 0.1 V/ms from the store, so the wake is read close to its static point.
CONTROL_ABOVE = 0.3
CONTROL_LIFT = 0.6
CONTROL_STOP = 2 / rectifier.FREQUENCY
CONTROL_TIMES = {
    "TSTOP":    CONTROL_STOP,
    "TPULL":    CONTROL_STOP + 25e-3,
    "TCLEAR":   CONTROL_STOP + 75e-3,
    "TWAKE":    CONTROL_STOP + 95e-3,
    "TRELEASE": CONTROL_STOP + 102e-3,
    "TEND":     CONTROL_STOP + 152e-3,
}


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "supply": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def write_deck(folder, template, name, tokens):
    text = (DECKS / template).read_text()
    for key, value in tokens.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def start(folder, deck):
    log = open(folder / f"{deck.stem}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


FAILURES = re.compile(r"(^Error|error:|Timestep too small|simulation\(s\) aborted|"
                      r"no such vector|^\s*meas\b.* failed|doAnalyses)",
                      re.IGNORECASE | re.MULTILINE)


def check_log(name, text, code):
    failure = FAILURES.search(text)
    if code != 0 or failure:
        reason = failure.group(0) if failure else f"exit status {code}"
        raise BenchError(f"{name} failed ({reason})")
    return text


def finish(folder, deck, process):
    code = process.wait()
    return check_log(deck.name, (folder / f"{deck.stem}.log").read_text(errors="replace"), code)


def simulate(folder, deck):
    return finish(folder, deck, start(folder, deck))


def mismatch_header(header, seed):
    """The run's header with the kit's mismatch switched on and a fixed seed."""
    text = header.read_text()
    switched, count = re.subn(r"^\.param MC_MM_SWITCH=0[ \t]*$", ".param MC_MM_SWITCH=1", text,
                              flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{header}: no single MC_MM_SWITCH line to switch on")
    seeded, count = re.subn(r"^\.option seed=\S+[ \t]*$", f".option seed={seed}", switched,
                            flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{header}: no single seed line")
    path = header.parent / f"header_seed{seed}.spice"
    path.write_text(seeded)
    return path


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def comparator_tokens(supply, rpass, knee, slow_run):
    omega = 2 * math.pi * rectifier.FREQUENCY
    peak = omega * rectifier.PIEZO_CAPACITANCE * 2 * supply
    fast = rpass * peak * omega
    top, steep, near, far = 0.4, 100.0, 7e-3, 1e-3
    knee_time = 2e-3 + (top - knee) / steep
    near_time = knee_time + (knee - near) / fast
    ramp_end = near_time + (near - far) / fast + 1.5e-3
    tokens = {"FAST": f"{fast:.6g}", "TURNON": f"{omega * 2 * supply:.6g}", "KNEE": f"{knee:g}",
              "TRAMP": f"{ramp_end:.6g}", "MAXSTEP": "0.25u" if slow_run else "1u",
              "SLOWRUN": ""}
    if slow_run:
        slow = 0.125
        slow_end = near_time + (near - far) / slow + 2e-3
        tokens["SLOWRUN"] = (f"alterparam slow = {slow:g}\nreset\n"
                             f"tran 1u {slow_end:.6g} 0 4u\n"
                             "wrdata comparator_slow.dat v(vfwr) v(vsto) v(cmp)")
    return tokens


def extract(run):
    folder, supply = run["dir"], run["supply"]
    (folder / ".spiceinit").write_text(SPICEINIT)
    common = {"HEADER": run["header"], "NETLIST": run["netlist"], "ROOT": ROOT}
    source_peak = 2 * math.pi * rectifier.FREQUENCY * rectifier.PIEZO_CAPACITANCE * 2 * supply

    # harvest in the background, blocks meanwhile
    harvest_deck = write_deck(folder, "harvest.sp", "harvest", common)
    harvest_run = start(folder, harvest_deck)
    try:
        values = {"store_v": supply}
        force = {"IFORCE": f"{0.5 * source_peak:.6g}"}

        text = simulate(folder, write_deck(folder, "pass.sp", "pass", {**common, **force}))
        found = blocks.printed(text, ["rpass_ohm", "vpassive_mv"])
        values.update(found)

        text = simulate(folder, write_deck(folder, "nvc.sp", "nvc", {**common, **force}))
        found = blocks.printed(text, ["rnvc_p_ohm", "rnvc_n_ohm"])
        values["rnvc_ohm"] = found["rnvc_p_ohm"] + found["rnvc_n_ohm"]

        tokens = comparator_tokens(supply, values["rpass_ohm"], 0.1, True)
        simulate(folder, write_deck(folder, "comparator.sp", "comparator", {**common, **tokens}))
        trips = measure.comparator(measure.load(folder / "comparator_ramp.dat"),
                                   measure.load(folder / "comparator_slow.dat"), supply)
        values["vtrip_off_mv"] = trips["vtrip_mv"]
        values["vtrip_on_mv"] = trips["vtrip_on_mv"]
        values["delay_us"] = trips["delay_us"]

        # turn-off point on the conduction ramp, one run per mismatch seed
        points = []
        tokens = comparator_tokens(supply, values["rpass_ohm"], 0.03, False)
        for seed in OFFSET_SEEDS:
            header = mismatch_header(run["header"], seed)
            name = f"offset_seed{seed}"
            deck = write_deck(folder, "comparator.sp", name, {**common, **tokens, "HEADER": header})
            simulate(folder, deck)
            target = folder / f"{name}.dat"
            (folder / "comparator_ramp.dat").replace(target)
            edges = measure.decision_edges(name, measure.load(target), supply)
            points.append(1e3 * edges["drop"][edges["fall"]])
        values["offset_3sigma_mv"] = blocks.three_sigma(points)

        # noise of the first stage, an estimate from .noise
        text = simulate(folder, write_deck(folder, "noise.sp", "noise", common))
        found = blocks.printed(text, ["first_stage_v", "noise_estimate_uv"])
        if abs(found["first_stage_v"] - 0.5 * supply) > 0.25 * supply:
            raise BenchError(f"the noise operating point leaves the first stage at "
                             f"{found['first_stage_v']:.3g} V, not balanced")
        noise = found["noise_estimate_uv"]

        tokens = {key: f"{value:.6g}" for key, value in CONTROL_TIMES.items()}
        tokens["ABOVE"] = f"{CONTROL_ABOVE:g}"
        tokens["LIFT"] = f"{CONTROL_LIFT:g}"
        simulate(folder, write_deck(folder, "control.sp", "control", {**common, **tokens}))
        found = blocks.control(measure.load(folder / "control.dat"), supply,
                               *(CONTROL_TIMES[key] for key in
                                 ("TSTOP", "TPULL", "TCLEAR", "TWAKE", "TRELEASE", "TEND")))
        for name in ("iq_ua", "isink_pa", "cpeak_pf", "kfall", "vwake_mv", "thold_ms",
                     "istandby_na"):
            values[name] = found[name]
        values["vpeak_drop_v"] = supply + CONTROL_ABOVE - found["vpeak_v"]

        finish(folder, harvest_deck, harvest_run)
    finally:
        if harvest_run.poll() is None:
            harvest_run.kill()
            harvest_run.wait()

    transistor = measure.harvest(measure.load(folder / "harvest.dat"), HARVEST_CYCLES,
                                 HARVEST_MEASURED, supply, 2 * supply)
    return values, noise, transistor


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_from(values):
    return rectifier.Rectifier(
        store=values["store_v"],
        rpass=values["rpass_ohm"],
        rnvc=values["rnvc_ohm"],
        vtrip_on=1e-3 * values["vtrip_on_mv"],
        vtrip_off=1e-3 * values["vtrip_off_mv"],
        delay=1e-6 * values["delay_us"],
        iq=1e-6 * values["iq_ua"],
        vpassive=1e-3 * values["vpassive_mv"],
    )


def model_figures(path):
    values = parameters.read(path)
    model = model_from(values)
    trace = rectifier.run(model, cycles=HARVEST_CYCLES)
    nominal = rectifier.figures(trace, cycles=HARVEST_CYCLES, measured=HARVEST_MEASURED)

    # a late turn-off: the comparator's turn-off point lowered by 3 sigma
    late = rectifier.efficiency(rectifier.replace(model, offset=-1e-3 * values["offset_3sigma_mv"]),
                                cycles=HARVEST_CYCLES, measured=HARVEST_MEASURED)

    detector = Detector.from_values(values)
    electrode = float(abs(trace.piezo).max())
    return values, {
        "eff_model_pct": nominal["eff_pct"],
        "qrev_model_pct": nominal["qrev_pct"],
        "qrev_offset_pct": late["qrev_pct"],
        "t_disable_ms": 1e3 * detector.disable_delay(electrode, model.store),
    }


def main():
    try:
        run = environment()
        values, noise, transistor = extract(run)
        path = run["dir"] / parameters.FILE_NAME
        parameters.write(path, values)
        values, model = model_figures(path)
    except (BenchError, blocks.BlockError, measure.MeasureError, parameters.ParameterError,
            rectifier.ModelError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures = {
        "eff_error_pp": abs(model["eff_model_pct"] - transistor["eff_pct"]),
        "eff_model_pct": model["eff_model_pct"],
        "eff_transistor_pct": transistor["eff_pct"],
        "qrev_model_pct": model["qrev_model_pct"],
        "qrev_transistor_pct": transistor["qrev_pct"],
        "qrev_offset_pct": model["qrev_offset_pct"],
        "rpass_ohm": values["rpass_ohm"],
        "rnvc_ohm": values["rnvc_ohm"],
        "vtrip_off_mv": values["vtrip_off_mv"],
        "vtrip_on_mv": values["vtrip_on_mv"],
        "delay_us": values["delay_us"],
        "offset_3sigma_mv": values["offset_3sigma_mv"],
        "isink_pa": values["isink_pa"],
        "kfall": values["kfall"],
        "vwake_mv": values["vwake_mv"],
        "thold_ms": values["thold_ms"],
        "t_disable_ms": model["t_disable_ms"],
        "iq_ua": values["iq_ua"],
        "istandby_na": values["istandby_na"],
        "noise_estimate_uv": noise,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
