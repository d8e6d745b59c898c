#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py             Shortest bench of each block at range crossings
# ------------------------------------------------------------------------------

import argparse
import csv
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
STUDY = pathlib.Path("build/crossings")

# Corners that the specification's ranges allow beside the three locked ones
CROSSINGS = [
    {"name": "slow_cold_high", "process": "ss", "vdd": 5.0, "temp": -40,
     "res": "high", "cap": "high", "params": {"vtest": 1.62}},
    {"name": "fast_hot_low", "process": "ff", "vdd": 2.0, "temp": 85,
     "res": "low", "cap": "low", "params": {"vtest": 1.98}},
    {"name": "slow_passives_low", "process": "ss", "vdd": 2.0, "temp": -40,
     "res": "low", "cap": "low", "params": {"vtest": 1.62}},
    {"name": "fast_passives_high", "process": "ff", "vdd": 5.0, "temp": 85,
     "res": "high", "cap": "high", "params": {"vtest": 1.98}},
]

# Shortest bench of each block, and the configuration that holds it
BENCHES = [
    ("nvc, whole rectifier path", "signoff/conveil.toml", "harvest"),
    ("active_diode",              "signoff/active_diode.toml", "active_diode_cell"),
    ("comparator",                "signoff/comparator.toml", "comparator_cell"),
    ("detector",                  "signoff/detector.toml", "detector_cell"),
    ("bias",                      "signoff/conveil.toml", "bias_startup"),
    ("lock-out",                  "signoff/conveil.toml", "startup"),
    ("level shifters",            "signoff/conveil.toml", "testmode"),
]


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configuration of the study
# ------------------------------------------------------------------------------

def load(path):
    config = tomllib.loads((ROOT / path).read_text())
    included = config.pop("include", None)
    if included:
        for key, value in load(included).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise StudyError(f"cannot write {value!r}")


def table(name, entries):
    lines = [f"[[{name}]]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in entries.items()]
    return "\n".join(lines) + "\n"


def study_config(chosen):
    """A models configuration at the crossing corners with the chosen benches.

    Every row of those benches is copied as a printed row, without the store
    voltages it names, so each crossing runs at its own supply.
    """
    main = load("signoff/conveil.toml")
    library = main["library"]
    cells = {entry["name"]: entry for entry in main.get("cell", [])}
    benches, rows, seen = [], [], set()
    for _, path, bench in chosen:
        config = load(path)
        for entry in config.get("cell", []):
            cells.setdefault(entry["name"], entry)
        found = [entry for entry in config.get("bench", []) if entry["name"] == bench]
        if not found:
            raise StudyError(f"no bench {bench} in {path}")
        benches.append(found[0])
        for row in config.get("spec", []):
            if row["figure"].split(".")[0] != bench or row["figure"] in seen:
                continue
            seen.add(row["figure"])
            row = {key: value for key, value in row.items()
                   if key not in ("corners", "samples", "statistic", "stretch")}
            at = {key: value for key, value in row.pop("at", {}).items() if key != "vdd"}
            if at:
                row["at"] = at
            row["stretch"] = True
            rows.append(row)

    text = ['kind = "models"', 'kit  = "sky130"', "",
            "[models]", 'no_liberty = "range crossings, printed rows only"', ""]
    text += [table("corner", corner) for corner in CROSSINGS]
    text += ["[library]"] + [f"{key} = {toml_value(value)}" for key, value in library.items()] + [""]
    text += [table("cell", entry) for entry in cells.values()]
    text += [table("bench", entry) for entry in benches]
    text += [table("spec", row) for row in rows]
    return "\n".join(text)


# ------------------------------------------------------------------------------
# Run and record
# ------------------------------------------------------------------------------

def record(values):
    """The study's figures as a reStructuredText list-table."""
    with open(values, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise StudyError(f"{values} holds no figure")
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Where", "     - Figure", "     - Netlist"]
    for row in rows:
        lines += [f"   * - {row['row']}", f"     - {row['where']}",
                  f"     - {row['value']} {row['unit']}", f"     - {row['netlist']}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings.py")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    args = parser.parse_args(argv)

    chosen = [entry for entry in BENCHES
              if (ROOT / entry[1]).exists() and (not args.bench or entry[2] in args.bench)]
    missing = [entry[2] for entry in BENCHES if not (ROOT / entry[1]).exists()]
    if missing:
        print(f"crossings: no configuration for {', '.join(missing)}", file=sys.stderr)
    if not chosen:
        raise StudyError("no bench to run")

    (ROOT / STUDY).mkdir(parents=True, exist_ok=True)
    config = STUDY / "crossings.toml"
    (ROOT / config).write_text(study_config(chosen))
    out = STUDY / "run"
    command = ["signoff", "sim", str(config), *[bench for _, _, bench in chosen],
               "--samples", "0", "-j", str(args.jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)

    summary = ROOT / out / "spec" / "table.md"
    if not summary.exists():
        raise StudyError(f"signoff sim wrote no {summary}")
    text = record(ROOT / out / "spec" / "values.csv")
    (ROOT / STUDY / "table.rst").write_text(text)
    print(summary.read_text())
    print(f"crossings: figures in {STUDY / 'table.rst'}")
    return 1 if missing or result.returncode not in (0, 1) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except StudyError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
