#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# convergence.py           Time-step study of every bench at tt
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import csv
import math
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = pathlib.Path("signoff/conveil.toml")
STUDY = pathlib.Path("build/convergence")
DEFAULT_RELTOL = 1e-3
RELTOL_SHARE = 0.5

# Tolerance of each figure: (kind, amount). "abs" is in the figure's own unit
# (percentage points), "rel" a share of the base figure.
TOLERANCES = {
    "eff_pct":         ("abs", 0.2),
    "restart_eff_pct": ("abs", 0.2),
    "qrev_pct":        ("abs", 0.02),
    "istore_na":       ("rel", 0.10),
}
TIME = ("rel", 0.02)
TIME_SUFFIXES = ("_ms", "_us", "_ns")


class StudyError(Exception):
    pass


def tolerance(figure):
    name = figure.split(".", 1)[1]
    if name in TOLERANCES:
        return TOLERANCES[name]
    if name.endswith(TIME_SUFFIXES):
        return TIME
    return None


# ------------------------------------------------------------------------------
# Finer decks
# ------------------------------------------------------------------------------

def halve(value):
    """Half of a SPICE number, written back with its own suffix."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)", value, re.IGNORECASE)
    if not match:
        raise StudyError(f"cannot halve the step '{value}'")
    return f"{float(match.group(1)) / 2:g}{match.group(2)}"


def finer_pace(line):
    """A pacing pulse with its edges, width and period halved, so that its
    breakpoints come twice as often."""
    match = re.search(r"pulse\(([^)]*)\)", line, re.IGNORECASE)
    if not match:
        raise StudyError(f"pacing source without a pulse: {line}")
    values = match.group(1).split()
    if len(values) < 7:
        raise StudyError(f"pacing pulse without edges, width and period: {line}")
    values[3:7] = [halve(value) for value in values[3:7]]
    return line[:match.start(1)] + " ".join(values) + line[match.end(1):]


def finer_deck(text):
    """The deck with every tran step and maximum step halved, every pacing
    source's breakpoints twice as close, and reltol tightened."""
    lines = text.splitlines()
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower().startswith("vpace"):
            lines[index] = finer_pace(line)
            continue
        if words and words[0].lower() == "tran":
            if len(words) < 3:
                raise StudyError(f"tran line without a stop time: {line}")
            words[1] = halve(words[1])
            if len(words) >= 5 and words[4].lower() != "uic":
                words[4] = halve(words[4])
            lines[index] = " ".join(words)
            found += 1
    if not found:
        raise StudyError("no tran line")
    return finer_reltol("\n".join(lines) + "\n")


def stepped_deck(text, step, tighten=False):
    """The deck with every tran maximum step set to step, the print step no
    longer than it, and reltol tightened if asked."""
    lines = text.splitlines()
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "tran":
            if len(words) < 5 or words[4].lower() == "uic":
                raise StudyError(f"tran line without a maximum step: {line}")
            if spice_number(words[1]) > spice_number(step):
                words[1] = step
            words[4] = step
            lines[index] = " ".join(words)
            found += 1
    if not found:
        raise StudyError("no tran line")
    text = "\n".join(lines) + "\n"
    return finer_reltol(text) if tighten else text


def finer_reltol(text):
    """The deck with reltol tightened and its steps left alone."""
    lines = text.splitlines()
    reltol = None
    for index, line in enumerate(lines):
        setting = re.search(r"\breltol\s*=\s*([0-9.e+-]+)", line, re.IGNORECASE)
        if setting and line.lstrip().lower().startswith(".option"):
            reltol = float(setting.group(1))
            lines[index] = line[:setting.start(1)] + f"{reltol * RELTOL_SHARE:g}" + line[setting.end(1):]
    if reltol is None:
        end = next((i for i, line in enumerate(lines) if line.strip().lower() == ".end"), None)
        if end is None:
            raise StudyError("no .end line")
        lines.insert(end, f".options reltol={DEFAULT_RELTOL * RELTOL_SHARE:g}")
    return "\n".join(lines) + "\n"


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(value):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", value, re.IGNORECASE)
    if not match:
        raise StudyError(f"cannot read the step '{value}'")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def point_at(text, deck, copy):
    """The configuration with its one reference to deck moved to copy."""
    moved, count = re.subn(rf'^(\s*deck\s*=\s*)"{re.escape(deck)}"', rf'\g<1>"{copy}"', text,
                           flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{CONFIG} names the deck {deck} {count} times, not once")
    return moved


def write_step_configs(bench, settings):
    """One configuration a setting, equal to the project's but for the bench's deck."""
    text = (ROOT / CONFIG).read_text()
    decks = {entry["name"]: entry.get("deck") for entry in tomllib.loads(text).get("bench", [])}
    if not decks.get(bench):
        raise StudyError(f"no bench {bench} with a deck in {CONFIG}")
    deck = decks[bench]
    source = (ROOT / deck).read_text()
    for name, (step, tighten) in settings.items():
        copy = STUDY / name / pathlib.Path(deck).name
        (ROOT / copy.parent).mkdir(parents=True, exist_ok=True)
        try:
            (ROOT / copy).write_text(stepped_deck(source, step, tighten))
        except StudyError as error:
            raise StudyError(f"{deck}: {error}")
        config = point_at(text, deck, copy)
        (ROOT / STUDY / f"{name}.{bench}.toml").write_text(config)
    return deck


def write_configs(benches, keep=()):
    """Base and fine configurations, equal to the project's but for the decks."""
    text = (ROOT / CONFIG).read_text()
    decks = {}
    for bench in tomllib.loads(text).get("bench", []):
        if bench["name"] in benches:
            if "deck" not in bench:
                raise StudyError(f"bench {bench['name']} has no deck to refine")
            decks[bench["name"]] = bench["deck"]
    missing = set(benches) - set(decks)
    if missing:
        raise StudyError(f"no such bench in {CONFIG}: {', '.join(sorted(missing))}")

    fine_folder = STUDY / "fine"
    (ROOT / fine_folder).mkdir(parents=True, exist_ok=True)
    fine_text = text
    for name, deck in decks.items():
        copy = fine_folder / pathlib.Path(deck).name
        if name not in keep or not (ROOT / copy).is_file():
            try:
                (ROOT / copy).write_text(finer_deck((ROOT / deck).read_text()))
            except StudyError as error:
                raise StudyError(f"{deck}: {error}")
        fine_text = point_at(fine_text, deck, copy)
    # one pair of configurations a bench, so that studies of other benches can run beside it
    for name in decks:
        (ROOT / STUDY / f"base.{name}.toml").write_text(text)
        (ROOT / STUDY / f"fine.{name}.toml").write_text(fine_text)
    return decks


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(setting, bench, cores, reuse=False, at=None, corner="tt"):
    """One bench at one corner under one setting: its values by (row, where), and CPU seconds."""
    out = STUDY / setting / bench
    timing = ROOT / STUDY / f"{bench}.{setting}.cpu"
    if reuse and (ROOT / out / "spec" / "values.csv").is_file():
        cpu = float(timing.read_text()) if timing.is_file() else None
    else:
        command = ["signoff", "sim", str(STUDY / f"{setting}.{bench}.toml"), bench, "--corner", corner,
                   "--samples", "0", "-j", str(cores), "--out", str(out)]
        if at:
            command += ["--at", at]
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        (ROOT / STUDY / f"{bench}.{setting}.log").write_text(result.stdout + result.stderr)
        timing.write_text(f"{cpu:.1f}\n")
    values = {}
    table = ROOT / out / "spec" / "values.csv"
    if table.is_file():
        with open(table) as handle:
            for row in csv.DictReader(handle):
                values[(row["row"], row["where"])] = float(row["value"])
    return values, cpu


def rows_by_figure():
    """Every row of the configuration and its included limits, by figure."""
    figures = {}
    config = tomllib.loads((ROOT / CONFIG).read_text())
    specs = list(config.get("spec", []))
    if "include" in config:
        specs += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    for spec in specs:
        if not spec.get("samples"):
            figures.setdefault(spec["figure"], []).append(spec["name"])
    return figures


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def judge(figure, base, fine):
    if base is None or fine is None:
        return "", "", "no value"
    change = fine - base
    rule = tolerance(figure)
    if rule is None:
        return f"{change:+.4g}", "none given", "not judged"
    kind, amount = rule
    if kind == "abs":
        inside = abs(change) < amount
        return f"{change:+.4g}", f"{amount:g}", "yes" if inside else "NO"
    if base == 0:
        inside = fine == 0
        return f"{change:+.4g}", f"{100 * amount:g}%", "yes" if inside else "NO"
    share = change / abs(base)
    inside = abs(share) < amount
    return f"{100 * share:+.3g}%", f"{100 * amount:g}%", "yes" if inside else "NO"


def why(bench, setting):
    """The first reason signoff gives for a run of the bench without a value."""
    log = ROOT / STUDY / f"{bench}.{setting}.log"
    if not log.is_file():
        return "no log"
    for line in log.read_text().splitlines():
        if line.startswith(f"{bench} tt") and ": " in line:
            reason = line.split(": ", 1)[1].split("; see ")[0]
            if not re.match(r"\w+=", reason):
                return reason
    return "no reason in the log"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def number(value):
    return "" if value is None else f"{value:.6g}"


def spread(figure, values):
    """Largest difference between the settings, and whether it is inside the tolerance."""
    if any(value is None for value in values):
        return "", "", "no value"
    change = max(values) - min(values)
    rule = tolerance(figure)
    if rule is None:
        return f"{change:.4g}", "none given", "not judged"
    kind, amount = rule
    if kind == "abs":
        return f"{change:.4g}", f"{amount:g}", "yes" if change < amount else "NO"
    if values[0] == 0:
        return f"{change:.4g}", f"{100 * amount:g}%", "yes" if change == 0 else "NO"
    share = change / abs(values[0])
    return f"{100 * share:.3g}%", f"{100 * amount:g}%", "yes" if share < amount else "NO"


def step_study(args):
    """One bench at one corner over a list of maximum steps, and the last step
    again with reltol tightened."""
    if len(args.benches) != 1:
        print("convergence.py: --steps takes exactly one bench", file=sys.stderr)
        return 1
    bench = args.benches[0]
    settings = {f"{args.corner}_max{step.replace('.', 'p')}": (step, False) for step in args.steps}
    last = args.steps[-1]
    settings[f"{args.corner}_max{last.replace('.', 'p')}_reltol"] = (last, True)
    try:
        write_step_configs(bench, settings)
    except StudyError as error:
        print(f"convergence.py: {error}", file=sys.stderr)
        return 1

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
        runs = {name: pool.submit(simulate, name, bench, args.cores, False, args.at, args.corner)
                for name in settings}
    values = {name: run.result()[0] for name, run in runs.items()}
    cpu = {name: run.result()[1] for name, run in runs.items()}

    figures = rows_by_figure()
    results = []
    failed = False
    for figure, names in sorted(figures.items()):
        if not figure.startswith(bench + "."):
            continue
        places = sorted({where for found in values.values() for (row, where) in found
                         if row in names})
        for where in places:
            row = [next((found[(name, where)] for name in names if (name, where) in found), None)
                   for found in values.values()]
            change, allowed, inside = spread(figure, row)
            failed |= inside in ("NO", "no value")
            results.append((figure, where, *(number(value) for value in row), change, allowed,
                            inside))
            print(" ".join(str(cell) for cell in results[-1]), flush=True)

    header = ["Figure", "Where"]
    header += [f"{step} {'reltol/2' if tighten else ''}".strip() for step, tighten in settings.values()]
    header += ["Spread", "Tolerance", "Inside"]
    notes = [(bench, name, why(bench, name)) for name, found in values.items() if not found]
    text = "\n\n".join([
        f"Bench {bench} at {args.corner} ({args.at or 'its own points'}) at each maximum step, "
        "and at the last step with reltol tightened.",
        rst_table(header, results),
        rst_table(["Bench", "Run", "Reason"], notes or [("none", "", "")]),
        rst_table(["Run", "CPU s"], [(name, "not recorded" if seconds is None else f"{seconds:.0f}")
                                     for name, seconds in cpu.items()]),
    ]) + "\n"
    (ROOT / STUDY / args.table).write_text(text)
    print(f"table in {STUDY / args.table}")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="convergence.py")
    parser.add_argument("benches", nargs="*", help="benches to study, default all with a deck")
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--reuse", nargs="*", default=[], metavar="BENCH",
                        help="take these benches' figures from their last runs")
    parser.add_argument("--table", default="table.rst", help="table file under build/convergence")
    parser.add_argument("--at", help="passed to signoff sim, for instance vdd=2.0")
    parser.add_argument("--steps", nargs="+", metavar="STEP",
                        help="maximum steps of one bench, for instance 10u 5u 2.5u")
    parser.add_argument("--corner", default="tt", help="corner of a --steps study")
    parser.add_argument("--parallel", type=int, default=4, help="settings run at once in a --steps study")
    args = parser.parse_args(argv)
    if args.steps:
        return step_study(args)

    config = tomllib.loads((ROOT / CONFIG).read_text())
    benches = args.benches or [bench["name"] for bench in config.get("bench", []) if "deck" in bench]
    try:
        decks = write_configs(benches, args.reuse)
    except StudyError as error:
        print(f"convergence.py: {error}", file=sys.stderr)
        return 1
    figures = rows_by_figure()

    results = []
    timing = []
    notes = []
    failed = False
    for bench in benches:
        reuse = bench in args.reuse
        base, base_cpu = simulate("base", bench, args.cores, reuse, args.at)
        fine, fine_cpu = simulate("fine", bench, args.cores, reuse, args.at)
        timing.append((bench, *("not recorded" if cpu is None else f"{cpu:.0f}"
                                for cpu in (base_cpu, fine_cpu))))
        for figure, names in sorted(figures.items()):
            if not figure.startswith(bench + "."):
                continue
            places = sorted({where for (row, where) in list(base) + list(fine) if row in names})
            if not places:
                places = ["tt"]
            for where in places:
                base_value = next((base[(row, where)] for row in names if (row, where) in base), None)
                fine_value = next((fine[(row, where)] for row in names if (row, where) in fine), None)
                change, allowed, inside = judge(figure, base_value, fine_value)
                failed |= inside in ("NO", "no value")
                if inside == "no value":
                    for setting, values in (("base", base_value), ("fine", fine_value)):
                        reason = why(bench, setting) if values is None else None
                        if reason and (bench, setting, reason) not in notes:
                            notes.append((bench, setting, reason))
                results.append((figure, where, number(base_value), number(fine_value),
                                change, allowed, inside))
                print(f"{figure:32} {where:14} {number(base_value):>12} {number(fine_value):>12} "
                      f"{change:>10} {allowed:>10} {inside}", flush=True)

    settings = []
    for bench in benches:
        deck = (ROOT / decks[bench]).read_text().splitlines()
        trans = [" ".join(line.split()) for line in deck if line.split()[:1] == ["tran"]]
        options = [" ".join(line.split()[1:]) for line in deck
                   if line.lower().startswith(".option")]
        fine = (ROOT / STUDY / "fine" / pathlib.Path(decks[bench]).name).read_text()
        reltol = re.findall(r"\breltol\s*=\s*([0-9.e+-]+)", fine, re.IGNORECASE)
        settings.append((bench, "; ".join(dict.fromkeys(trans)), " ".join(options) or "defaults",
                         reltol[-1] if reltol else "default"))

    text = "\n\n".join([
        "Each figure at tt under the bench's own settings (base) and with every step and "
        "maximum step halved and reltol tightened (fine).",
        rst_table(["Figure", "Where", "Base", "Fine", "Change", "Tolerance", "Inside"], results),
        "Runs that gave no value, with the first reason signoff printed, are listed below.",
        rst_table(["Bench", "Run", "Reason"], notes or [("none", "", "")]),
        "The settings of each bench, and the CPU seconds of its two runs, are listed below.",
        rst_table(["Bench", "Transient", "Options", "Fine reltol"], settings),
        rst_table(["Bench", "Base CPU s", "Fine CPU s"], timing),
    ]) + "\n"
    (ROOT / STUDY / args.table).write_text(text)
    print(f"table in {STUDY / args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
