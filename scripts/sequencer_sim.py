#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer_sim.py         Icarus testbench and reset test of the sequencer
# ------------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Top module, sources and figure of each testbench
BENCHES = [
    ("sequencer_tb",
     ["rtl/sequencer.sv", "rtl/tb/detector_model.sv", "rtl/tb/sequencer_tb.sv"],
     "failures"),
    ("sequencer_reset_tb",
     ["rtl/sequencer.sv", "rtl/tb/sequencer_reset_tb.sv"],
     "unknown_outputs"),
]

CASE_LINE = re.compile(r"^(\w+)\s+(PASS|MISS)\b")


class SimulationError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def count(log, name):
    """The one count printed as 'name = N' in a testbench log."""
    values = []
    for line in log.splitlines():
        head, equals, value = line.partition("=")
        if equals and head.strip() == name:
            if not re.fullmatch(r"\d+", value.strip()):
                raise SimulationError(f"unreadable line '{line.strip()}'")
            values.append(int(value))
    if not values:
        raise SimulationError(f"no {name} line")
    if len(values) > 1:
        raise SimulationError(f"{len(values)} {name} lines")
    return values[0]


def finished(log, top):
    if f"{top} complete" not in log.splitlines():
        raise SimulationError(f"{top} did not run to its end")


def bench_failures(log):
    """Failed cases of sequencer_tb, checked against its own case lines."""
    finished(log, "sequencer_tb")
    failures = count(log, "failures")
    cases = count(log, "cases")
    verdicts = [match.group(2) for match in map(CASE_LINE.match, log.splitlines()) if match]
    if cases == 0 or len(verdicts) != cases:
        raise SimulationError(f"{len(verdicts)} case lines for {cases} cases")
    if verdicts.count("MISS") != failures:
        raise SimulationError(f"{verdicts.count('MISS')} MISS lines but failures = {failures}")
    return failures


def reset_unknowns(log):
    finished(log, "sequencer_reset_tb")
    if count(log, "checked_clocks") == 0:
        raise SimulationError("the reset test checked no clock")
    return count(log, "unknown_outputs")


PARSERS = {"sequencer_tb": bench_failures, "sequencer_reset_tb": reset_unknowns}


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return result.stdout


def simulate(folder):
    figures = {}
    for top, sources, figure in BENCHES:
        image = folder / top
        run(["iverilog", "-g2012", "-o", str(image), "-s", top, *sources],
            folder / f"{top}.compile.log")

        # -n ends the run on $stop instead of waiting at a prompt
        log = run(["vvp", "-n", str(image)], folder / f"{top}.log")
        for line in log.splitlines():
            if CASE_LINE.match(line) and line.split()[1] == "MISS":
                print(f"{top}: {line}", file=sys.stderr)
        figures[figure] = PARSERS[top](log)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sequencer testbench and reset test in Icarus")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for images and logs (default $SIGNOFF_DIR, else a new one)")
    args = parser.parse_args(argv)

    if args.dir:
        folder = pathlib.Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="sequencer_sim_"))
        print(f"logs in {folder}", file=sys.stderr)
    try:
        figures = simulate(folder)
    except (SimulationError, OSError) as error:
        print(f"sequencer_sim.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
