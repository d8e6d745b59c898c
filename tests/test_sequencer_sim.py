# ------------------------------------------------------------------------------
# test_sequencer_sim.py    Log parsing of the sequencer command bench
# ------------------------------------------------------------------------------

import os
import pathlib
import stat
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import sequencer_sim  # noqa: E402
from sequencer_sim import SimulationError  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def without(log, start):
    return "\n".join(line for line in log.splitlines() if not line.startswith(start)) + "\n"


# ------------------------------------------------------------------------------
# Known logs
# ------------------------------------------------------------------------------

def test_clean_bench():
    assert sequencer_sim.bench_failures(case("sequencer_tb_clean.log")) == 0


def test_bench_with_misses():
    assert sequencer_sim.bench_failures(case("sequencer_tb_fault.log")) == 6


def test_clean_reset():
    assert sequencer_sim.reset_unknowns(case("sequencer_reset_tb_clean.log")) == 0


def test_reset_with_unknowns():
    assert sequencer_sim.reset_unknowns(case("sequencer_reset_tb_unknown.log")) == 760


# ------------------------------------------------------------------------------
# Missing and garbled lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("start", ["failures =", "cases =", "sequencer_tb complete"])
def test_bench_line_missing(start):
    with pytest.raises(SimulationError):
        sequencer_sim.bench_failures(without(case("sequencer_tb_clean.log"), start))


@pytest.mark.parametrize("start", ["unknown_outputs =", "checked_clocks =",
                                   "sequencer_reset_tb complete"])
def test_reset_line_missing(start):
    with pytest.raises(SimulationError):
        sequencer_sim.reset_unknowns(without(case("sequencer_reset_tb_clean.log"), start))


@pytest.mark.parametrize("line", ["failures = 0x", "failures =", "failures = -1",
                                  "failures = 3"])
def test_bench_figure_garbled(line):
    log = case("sequencer_tb_fault.log").replace("failures = 6", line)
    with pytest.raises(SimulationError):
        sequencer_sim.bench_failures(log)


def test_bench_figure_twice():
    log = case("sequencer_tb_clean.log").replace("failures = 0", "failures = 0\nfailures = 0")
    with pytest.raises(SimulationError):
        sequencer_sim.bench_failures(log)


def test_bench_case_line_lost():
    log = without(case("sequencer_tb_fault.log"), "open_peak_diode")
    with pytest.raises(SimulationError):
        sequencer_sim.bench_failures(log)


def test_reset_figure_garbled():
    log = case("sequencer_reset_tb_unknown.log").replace("unknown_outputs = 760",
                                                          "unknown_outputs = 7 60")
    with pytest.raises(SimulationError):
        sequencer_sim.reset_unknowns(log)


def test_reset_nothing_checked():
    log = case("sequencer_reset_tb_clean.log").replace("checked_clocks = 7497",
                                                        "checked_clocks = 0")
    with pytest.raises(SimulationError):
        sequencer_sim.reset_unknowns(log)


# ------------------------------------------------------------------------------
# Tool failures
# ------------------------------------------------------------------------------
# Stand-in tools on PATH: iverilog writes an empty image, vvp prints the case
# log named by the image and exits with FAKE_EXIT.

FAKE_IVERILOG = """#!/bin/sh
while [ $# -gt 0 ]; do
    if [ "$1" = "-o" ]; then : > "$2"; fi
    shift
done
exit "${FAKE_COMPILE_EXIT:-0}"
"""

FAKE_VVP = """#!/bin/sh
top=$(basename "$2")
cat "$FAKE_LOGS/$top.log"
exit "${FAKE_EXIT:-0}"
"""


@pytest.fixture
def tools(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        path = bin_folder / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    logs = tmp_path / "logs"
    logs.mkdir()
    (logs / "sequencer_tb.log").write_text(case("sequencer_tb_fault.log"))
    (logs / "sequencer_reset_tb.log").write_text(case("sequencer_reset_tb_clean.log"))
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_LOGS", str(logs))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    return logs


def test_figures_printed(tools, capsys):
    assert sequencer_sim.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 6", "unknown_outputs = 0"]


def test_simulator_crash(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_EXIT", "134")
    assert sequencer_sim.main([]) != 0
    assert "failures" not in capsys.readouterr().out


def test_compile_failure(tools, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_COMPILE_EXIT", "1")
    assert sequencer_sim.main([]) != 0
    assert capsys.readouterr().out == ""


def test_run_cut_short(tools, capsys):
    log = case("sequencer_reset_tb_clean.log")
    (tools / "sequencer_reset_tb.log").write_text(log[:log.index("unknown_outputs")])
    assert sequencer_sim.main([]) != 0
    assert "unknown_outputs" not in capsys.readouterr().out
