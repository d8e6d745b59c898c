# ------------------------------------------------------------------------------
# plots.py                 Datasheet curves from sign-off and record runs
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
TEMPERATURES = {"tt": 27, "ss_cold": -40, "ff_hot": 85}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")
GATE_RATING = 5.5
RESTART_WINDOW = 2 / 80.0


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------

def run_label(signoff_dir):
    """Name the sign-off run by its commit and the date of its report."""
    report = os.path.join(signoff_dir, "report.json")
    if not os.path.isfile(report):
        raise PlotError(f"no sign-off report {report}")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(report), datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=signoff_dir,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    return f"signoff run of {stamp:%Y-%m-%d}, commit {commit}"


def run_figures(folder):
    """Figures printed as 'name = number' in a run folder's logs."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def bench_runs(signoff_dir, bench):
    """Every run folder of one bench, keyed by its folder name."""
    root = os.path.join(signoff_dir, "spec", bench)
    if not os.path.isdir(root):
        raise PlotError(f"no runs of bench {bench} under {root}")
    return {name: os.path.join(root, name) for name in sorted(os.listdir(root))}


def parse_where(name):
    """Corner, store voltage, sample and other parameters of a run folder."""
    parts = name.split("_")
    corner = next((c for c in sorted(CORNERS, key=len, reverse=True) if name.startswith(c)), None)
    if corner is None:
        raise PlotError(f"run folder {name} names no corner")
    rest = name[len(corner):].strip("_")
    values = dict(re.findall(r"([a-z]+)_([-0-9.]+)", rest))
    return corner, values


def load_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise PlotError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if not header or header[0] != "time" or table.shape[1] != len(header):
        raise PlotError(f"{path}: header does not fit its columns")
    return {name: table[:, index] for index, name in enumerate(header)}


def load_csv(path):
    if not os.path.isfile(path):
        raise PlotError(f"no record {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise PlotError(f"{path}: empty record")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def finish(figure, axes, label, path):
    axes.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, label, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def model_points(signoff_dir):
    """The model bench's efficiency at each corner's own store voltage."""
    points = {}
    for name, folder in bench_runs(signoff_dir, "model").items():
        corner, _ = parse_where(name)
        log = os.path.join(folder, "command.log")
        stored = os.path.join(folder, "model_parameters.txt")
        if not os.path.isfile(log) or not os.path.isfile(stored):
            raise PlotError(f"model run {folder} has no command.log or model_parameters.txt")
        with open(log) as handle:
            found = {m.group(1): float(m.group(2)) for m in map(FIGURE_LINE.match, handle) if m}
        with open(stored) as handle:
            store = {m.group(1): float(m.group(2)) for m in
                     (re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line) for line in handle) if m}
        if "eff_model_pct" not in found or "store_v" not in store:
            raise PlotError(f"model run {folder} gives no eff_model_pct or store_v")
        points[corner] = (store["store_v"], found["eff_model_pct"])
    return points


def efficiency_plot(signoff_dir, label, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    model = model_points(signoff_dir)
    for corner in CORNERS:
        points = []
        for name, folder in bench_runs(signoff_dir, "harvest").items():
            where, values = parse_where(name)
            if where != corner or "sample" in values:
                continue
            figures = run_figures(folder)
            if "eff_pct" not in figures:
                raise PlotError(f"{folder}: no eff_pct")
            points.append((float(values["vdd"]), figures["eff_pct"]))
        points.sort()
        if not points:
            raise PlotError(f"no harvest runs at {corner}")
        store, efficiency = zip(*points)
        axes.plot(store, efficiency, "o-", color=COLOURS[corner], label=f"{corner}, extracted core")
        if corner not in model:
            raise PlotError(f"no model run at {corner}")
        axes.plot(*model[corner], "x", color=COLOURS[corner], markersize=9,
                  label=f"{corner}, model at its own store")
    axes.axhline(75, color="0.3", linestyle="--", linewidth=1)
    axes.text(2.02, 75.5, "specification, 75%", fontsize=7)
    axes.set_xlabel("store voltage VSTO (V)")
    axes.set_ylabel("efficiency (%)")
    axes.set_ylim(70, 100)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, f"harvest and model benches, {label}", os.path.join(out, "efficiency.png"))


def standby_groups(signoff_dir):
    """Worst store current of each group of standby and weak-vibration cases,
    by corner."""
    groups = {"stop at a phase, worst of six": {}, "stop at a rest level, worst of three": {},
              "weak vibration up to 0.5 VSTO": {}, "weak vibration, 0.7 and 0.9 VSTO": {}}
    names = list(groups)
    missing = []
    for name, folder in bench_runs(signoff_dir, "standby").items():
        corner, _ = parse_where(name)
        figures = run_figures(folder)
        if not any(key.startswith("istore_") for key in figures):
            if not os.path.exists(os.path.join(folder, "post.log")):
                raise PlotError(f"{folder}: no standby figures and no post log")
            missing.append(corner)
            continue
        for group, prefix in ((names[0], "istore_phase"), (names[1], "istore_rest")):
            values = [value for key, value in figures.items() if key.startswith(prefix)]
            if not values:
                raise PlotError(f"{folder}: no {prefix}*_na")
            groups[group][corner] = max(values)
    for name, folder in bench_runs(signoff_dir, "weak_vibration").items():
        corner, values = parse_where(name)
        figures = run_figures(folder)
        if "istore_na" not in figures:
            raise PlotError(f"{folder}: no istore_na")
        group = names[2] if float(values["weak"]) <= 0.5 else names[3]
        groups[group][corner] = max(groups[group].get(corner, 0.0), figures["istore_na"])
    return groups, missing


def standby_plot(signoff_dir, label, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    markers = ["v", "s", "x", "+"]
    groups, missing = standby_groups(signoff_dir)
    for marker, (group, currents) in zip(markers, groups.items()):
        corners = sorted(currents, key=lambda corner: TEMPERATURES[corner])
        axes.semilogy([TEMPERATURES[corner] for corner in corners],
                      [max(currents[corner], 1e-3) for corner in corners],
                      marker=marker, label=group)
    axes.axhline(50, color="0.3", linestyle="--", linewidth=1)
    axes.text(-40, 60, "specification, 50 nA", fontsize=7)
    if missing:
        axes.text(-40, 2e-3, "no stop figure at " + ", ".join(sorted(missing))
                  + " (the standby run failed its check)", fontsize=7)
    axes.set_xlabel("temperature (C), corner ss_cold / tt / ff_hot")
    axes.set_ylabel("store current at 3.3 V (nA)")
    axes.legend(fontsize=7)
    finish(figure, axes, f"standby and weak-vibration benches, {label}",
           os.path.join(out, "standby.png"))


def delay_plot(signoff_dir, label, out):
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    positions = {}
    for name, folder in bench_runs(signoff_dir, "detector_delay").items():
        corner, values = parse_where(name)
        figures = run_figures(folder)
        if "t_disable_ms" not in figures:
            raise PlotError(f"{folder}: no t_disable_ms")
        store = float(values["vdd"])
        sample = "sample" in values
        key = (corner, store)
        positions.setdefault(key, {"corner": [], "samples": []})
        positions[key]["samples" if sample else "corner"].append(figures["t_disable_ms"])
    ticks, names = [], []
    for index, (corner, store) in enumerate(sorted(positions, key=lambda k: (k[1], CORNERS.index(k[0])))):
        entry = positions[(corner, store)]
        axes.plot([index] * len(entry["corner"]), entry["corner"], "o", color=COLOURS[corner])
        if entry["samples"]:
            axes.plot(np.full(len(entry["samples"]), index + 0.2), entry["samples"], ".",
                      color="0.4", label="10 mismatch samples" if not names.count("x") else None)
            names.append("x")
        ticks.append(index)
    axes.set_xticks(ticks)
    axes.set_xticklabels([f"{c}\n{s:.1f} V" for c, s in sorted(positions, key=lambda k: (k[1], CORNERS.index(k[0])))],
                         fontsize=7)
    for limit in (40, 2000):
        axes.axhline(limit, color="0.3", linestyle="--", linewidth=1)
    axes.set_yscale("log")
    axes.set_ylabel("disable delay (ms)")
    axes.legend(fontsize=7)
    finish(figure, axes, f"detector_delay bench, {label}", os.path.join(out, "disable_delay.png"))


def worst_restart(signoff_dir):
    """The restart run with the highest electrode peak."""
    peaks = {}
    for name, folder in bench_runs(signoff_dir, "restart").items():
        figures = run_figures(folder)
        if "vpzt_restart_v" not in figures:
            raise PlotError(f"{folder}: no vpzt_restart_v")
        if not math.isfinite(figures["vpzt_restart_v"]):
            raise PlotError(f"{folder}: vpzt_restart_v is not a number")
        peaks[name] = figures["vpzt_restart_v"]
    if not peaks:
        raise PlotError("no restart runs")
    return max(peaks, key=peaks.get)


def restart_plot(signoff_dir, label, out, folder_name):
    if folder_name is None:
        folder_name = worst_restart(signoff_dir)
    folder = bench_runs(signoff_dir, "restart").get(folder_name)
    if folder is None:
        raise PlotError(f"no restart run {folder_name}")
    wave = load_table(os.path.join(folder, "restart.dat"))
    figures = run_figures(folder)
    if "vpzt_restart_v" not in figures:
        raise PlotError(f"{folder}: no vpzt_restart_v")
    # The bench ends two cycles (25 ms) after the restart.
    time = wave["time"] - (wave["time"][-1] - RESTART_WINDOW)
    window = time > -2e-3
    figure, axes = plt.subplots(figsize=(5.5, 3.6))
    axes.plot(time[window] * 1e3, wave["v(pzt_p)"][window], label="PZT_P")
    axes.plot(time[window] * 1e3, wave["v(pzt_n)"][window], label="PZT_N")
    axes.plot(time[window] * 1e3, wave["v(store)"][window], label="VSTO")
    axes.plot(time[window] * 1e3, wave["v(xdut.en)"][window], label="EN")
    axes.axhline(GATE_RATING, color="0.3", linestyle="--", linewidth=1)
    axes.text(-1.8, GATE_RATING + 0.05, "gate rating, 5.5 V", fontsize=7)
    axes.set_xlabel("time after the restart (ms)")
    axes.set_ylabel("voltage (V)")
    corner, values = parse_where(folder_name)
    axes.set_title(f"{corner}, phase {values.get('phase', '?')}, {values.get('vdd', '?')} V store: "
                   f"peak {figures['vpzt_restart_v']:.2f} V", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, f"restart bench, {label}", os.path.join(out, "restart.png"))


def records_plot(records_dir, out):
    summary = {row["case"]: row for row in csv.DictReader(open(summary_path(records_dir)))}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for case, style in (("gated", "-"), ("ungated", "--")):
        if case not in summary:
            raise PlotError(f"record summary has no case {case}")
        record = load_csv(os.path.join(records_dir, f"record_{case}.csv"))
        row = summary[case]
        label = (f"{case}: {float(row['harvested_uc']):.0f} uC harvested, "
                 f"{float(row['lost_stopped_uc']):.3f} uC lost while stopped")
        upper.plot(record["time_s"], record["vsto_v"], style, label=label)
        lower.plot(record["time_s"], record["en"], style, label=case)
    gated = summary["gated"]
    for key, text in (("t_disable_s", "EN falls"), ("t_enable_s", "EN rises")):
        # The gated record must disable and enable again.
        instant = float(gated[key])
        if not math.isfinite(instant):
            raise PlotError(f"gated record has no {key}: {gated[key]}")
        upper.axvline(instant, color="0.5", linewidth=0.8)
        upper.text(instant, upper.get_ylim()[0], f" {text}", fontsize=7, va="bottom")
    upper.set_ylabel("store voltage (V)")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.set_ylabel("EN")
    lower.set_xlabel("time (s): vibration, weak vibration, stop, vibration")
    finish(figure, lower, f"model records (make records), {records_dir}",
           os.path.join(out, "records.png"))


def summary_path(records_dir):
    path = os.path.join(records_dir, "record_summary.csv")
    if not os.path.isfile(path):
        raise PlotError(f"no record summary {path}")
    return path


# ------------------------------------------------------------------------------
# Results table
# ------------------------------------------------------------------------------

def number(value):
    magnitude = abs(value)
    if magnitude == 0:
        return "0"
    if magnitude >= 1000:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.4g}"
    if magnitude >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def spec_rows(root, config_path):
    """Rows of a sign-off configuration and of the file it includes, in order."""
    path = os.path.join(root, config_path)
    if not os.path.isfile(path):
        raise PlotError(f"no configuration {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        rows += spec_rows(root, config["include"])
    return rows + config.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def row_values(values_path):
    """Figures of each row, by corner, in the order of the values file."""
    if not os.path.isfile(values_path):
        raise PlotError(f"no sign-off values {values_path}")
    rows = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            if not where or where[0] not in CORNERS:
                raise PlotError(f"{values_path}: no corner in {record['where']!r}")
            rows.setdefault(record["row"], {}).setdefault(where[0], []).append(
                (" ".join(where[1:]), float(record["value"]), record["netlist"]))
    return rows


def condition_text(where):
    """'phase=90 vdd=5.0' as 'phase 90, 5.0 V'."""
    parts = []
    for item in where.split():
        key, _, value = item.partition("=")
        parts.append(f"{value} V" if key == "vdd" else f"{key} {value}")
    return ", ".join(parts)


def corner_cell(entries):
    parts, samples = [], {}
    for where, value, _ in entries:
        if " sample " in f"{where} ":
            samples.setdefault(condition_text(where.split(" sample")[0]), []).append(value)
            continue
        condition = condition_text(where)
        parts.append(f"{condition}: {number(value)}" if condition else number(value))
    for condition, values in samples.items():
        spread = f"{number(min(values))} to {number(max(values))} ({len(values)} samples)"
        parts.append(f"{condition}: {spread}" if condition else spread)
    return "; ".join(parts)


# The specification's reverse-charge rows read the harvest bench, whose last
# four of ten cycles are steady; the restart_charge rows read a restart.
STEADY_FIGURES = {"harvest.qrev_pct"}


def results_table(root, configurations, label, path):
    """Write the datasheet's results table, a line for each row, a column for each corner."""
    lines = [f".. Generated by scripts/plots.py from the {label}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 30 12 16 16 16 10", "",
             "   * - Row", "     - Limit", "     - tt", "     - ss_cold", "     - ff_hot", "     - Source"]
    for config_path, folder, source in configurations:
        values = row_values(os.path.join(folder, "spec", "values.csv"))
        for row in spec_rows(root, config_path):
            about = row["about"]
            if row["figure"] in STEADY_FIGURES:
                about += ", steady harvest"
            if row.get("stretch") and "(" not in about:
                about += " (stretch)"
            figures = values.get(row["name"], {})
            lines.append(f"   * - {about}")
            lines.append(f"     - {limit_text(row)}")
            for corner in CORNERS:
                entries = figures.get(corner)
                lines.append(f"     - {corner_cell(entries) if entries else '-'}")
            lines.append(f"     - {source(row) if callable(source) else source}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

MODEL_FIGURES = [
    ("eff_transistor_pct", "Efficiency, transistor harvest", "%"),
    ("eff_model_pct", "Efficiency, model", "%"),
    ("eff_error_pp", "Model error", "pp"),
    ("rpass_ohm", "Pass resistance, driven on", "ohm"),
    ("rnvc_ohm", "NVC switches in series", "ohm"),
    ("vtrip_off_mv", "Comparator turn-off point", "mV"),
    ("vtrip_on_mv", "Comparator turn-on point", "mV"),
    ("delay_us", "Comparator turn-off delay", "us"),
    ("offset_3sigma_mv", "Untrimmed offset, 3 sigma of the mismatch samples", "mV"),
    ("noise_estimate_uv", "Comparator input noise, estimate from .noise, 1 Hz to 10 MHz", "uV rms"),
    ("qrev_offset_pct", "Reverse charge with the 3 sigma offset, model", "%"),
    ("iq_ua", "Control current while EN is high", "uA"),
    ("isink_pa", "Detector sink current", "pA"),
    ("kfall", "Detector falling threshold, share of the store", "VSTO"),
    ("vwake_mv", "Wake point, VFWR above the store", "mV"),
    ("thold_ms", "Hold time after the last wake", "ms"),
    ("t_disable_ms", "Disable delay, model", "ms"),
]


def model_table(block_dir, label, path):
    """Write the model's parameters and agreement at each corner."""
    figures = {}
    for name, folder in bench_runs(block_dir, "model").items():
        corner, _ = parse_where(name)
        found = {}
        log = os.path.join(folder, "command.log")
        if not os.path.isfile(log):
            raise PlotError(f"no model log {log}")
        with open(log) as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
        figures[corner] = found
    lines = [f".. Generated by scripts/plots.py from the {label}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 46 12 14 14 14", "",
             "   * - Figure", "     - Unit", "     - tt", "     - ss_cold", "     - ff_hot"]
    for key, about, unit in MODEL_FIGURES:
        lines += [f"   * - {about}", f"     - {unit}"]
        for corner in CORNERS:
            if key not in figures.get(corner, {}):
                raise PlotError(f"model run at {corner} printed no {key}")
            if not math.isfinite(figures[corner][key]):
                raise PlotError(f"model run at {corner} printed {key} = {figures[corner][key]}")
            lines.append(f"     - {number(figures[corner][key])}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def block_source(row):
    if row["figure"].startswith("model."):
        return "model and extracted core"
    if row["figure"].startswith("sequencer_"):
        return "logic"
    return "extracted core"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves and results table")
    parser.add_argument("--root", default=".", help="project tree whose sign-off runs are read")
    parser.add_argument("--records", default="build/records")
    parser.add_argument("--restart", default=None,
                        help="restart run folder to plot, by default the one with the highest peak")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args(argv)

    signoff = os.path.join(options.root, "build", "signoff")
    block = os.path.join(signoff, "conveil")
    images = os.path.join(options.out, "img")
    configurations = [("signoff/conveil.toml", block, block_source)]
    for cell in ("comparator", "active_diode", "detector"):
        configurations.append((f"signoff/{cell}.toml", os.path.join(signoff, cell), "extracted cell"))

    try:
        label = run_label(block)
        results_table(options.root, configurations, label, os.path.join(options.out, "results.rst"))
        model_table(block, label, os.path.join(options.out, "model_results.rst"))
        efficiency_plot(block, label, images)
        standby_plot(block, label, images)
        delay_plot(block, label, images)
        restart_plot(block, label, images, options.restart)
        records_plot(options.records, images)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
