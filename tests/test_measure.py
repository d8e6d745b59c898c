# ------------------------------------------------------------------------------
# test_measure.py          Known answers for the bench figures
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * measure.FREQUENCY


def write(path, vectors):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.12e")
    return path


# ------------------------------------------------------------------------------
# Synthetic rectifier
# ------------------------------------------------------------------------------
# The electrodes follow the source, AMPLITUDE sin(wt) across them, and the store
# sits at SUPPLY. The pass current's reverse lobe is 10% of the forward one,
# with 2 uA of control current, 300 mV of drop and two turn-on edges per cycle.

FORWARD = 1.2e-3
SUPPLY = 2.0
VOC = 2 * SUPPLY
AMPLITUDE = 2.2
IPEAK = OMEGA * measure.PIEZO_CAPACITANCE * VOC


def rectifier_wave(amplitude=AMPLITUDE, points=40001, stop=0.125):
    time = np.linspace(0.0, stop, points)
    sine = np.sin(OMEGA * time)
    current = FORWARD * np.maximum(sine, 0) - 0.1 * FORWARD * np.maximum(-sine, 0)
    return {
        "time": time,
        "v(envelope)": np.ones_like(time),
        "v(pzt_p)": amplitude * np.maximum(sine, 0),
        "v(pzt_n)": amplitude * np.maximum(-sine, 0),
        "v(vsto)": np.full_like(time, SUPPLY),
        "i(vmsto)": current,
        "i(vmctl)": np.full_like(time, 2e-6),
        "v(xdut.vfwr)": SUPPLY + 0.3 * np.maximum(sine, 0),
        "v(xdut.cmp)": np.where(np.abs(sine) > 0.5, SUPPLY, 0.0),
        "v(xdut.en)": np.full_like(time, SUPPLY),
    }


def expected_efficiency(amplitude=AMPLITUDE):
    power_in = IPEAK * amplitude / 2 - amplitude ** 2 / (2 * measure.INSULATION)
    power_out = SUPPLY ** 2 / measure.STORE_LOAD
    return 100 * power_out / power_in


def test_harvest_known_answers():
    figures = measure.harvest(rectifier_wave(), 10, 4, SUPPLY, VOC)
    assert figures["eff_pct"] == pytest.approx(expected_efficiency(), rel=2e-3)
    assert figures["qrev_pct"] == pytest.approx(10.0, rel=2e-3)
    assert figures["iq_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["vdrop_mv"] == pytest.approx(300.0, rel=1e-3)
    assert figures["gate_edges"] == pytest.approx(2.0)


def test_input_energy_quarter_cycle():
    # From a zero to the first peak: the source gives IPEAK A T / 8, Cp takes
    # Cp A^2 / 2 and the insulation A^2 T / (8 R).
    wave = rectifier_wave()
    quarter = measure.PERIOD / 4
    insulation = 1e3
    energy = measure.input_energy(wave, VOC, 0.0, quarter, insulation)
    expected = ((IPEAK * AMPLITUDE - AMPLITUDE ** 2 / insulation) * measure.PERIOD / 8
                - 0.5 * measure.PIEZO_CAPACITANCE * AMPLITUDE ** 2)
    assert energy == pytest.approx(expected, rel=1e-3)


def test_output_energy_rising_store():
    time = np.linspace(0.0, 0.05, 5001)
    wave = {"time": time, "v(vsto)": 2.0 + 10.0 * time}
    energy = measure.output_energy(wave, 0.0, 0.05)
    loaded = (2.5 ** 3 - 2.0 ** 3) / (3 * 10.0) / measure.STORE_LOAD
    stored = 0.5 * measure.STORE_CAPACITANCE * (2.5 ** 2 - 2.0 ** 2)
    assert energy == pytest.approx(loaded + stored, rel=1e-4)


def test_harvest_swapped_electrodes_are_not_accepted():
    wave = rectifier_wave()
    wave["v(pzt_p)"], wave["v(pzt_n)"] = wave["v(pzt_n)"], wave["v(pzt_p)"]
    with pytest.raises(measure.MeasureError):
        measure.harvest(wave, 10, 4, SUPPLY, VOC)


def test_harvest_reverse_pass_current_is_not_accepted():
    wave = rectifier_wave()
    wave["i(vmsto)"] = -np.abs(wave["i(vmsto)"])
    with pytest.raises(measure.MeasureError):
        measure.harvest(wave, 10, 4, SUPPLY, VOC)


def test_electrode_peak_either_electrode():
    larger_p = rectifier_wave()
    larger_p["v(pzt_p)"] = 5.8 / AMPLITUDE * larger_p["v(pzt_p)"]
    larger_n = rectifier_wave()
    larger_n["v(pzt_n)"] = 5.8 / AMPLITUDE * larger_n["v(pzt_n)"]
    for wave in (larger_p, larger_n):
        assert measure.harvest(wave, 10, 4, SUPPLY, VOC)["vpzt_max_v"] == pytest.approx(5.8, rel=1e-4)


def test_store_away_from_its_set_point_fails():
    wave = rectifier_wave()
    wave["v(vsto)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(measure.MeasureError, match="set point"):
        measure.harvest(wave, 10, 4, SUPPLY, VOC)


def test_window_outside_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.harvest(rectifier_wave(stop=0.1), 10, 4, SUPPLY, VOC)


# ------------------------------------------------------------------------------
# Intermittent vibration
# ------------------------------------------------------------------------------

def intermittent_wave(enable_falls=True, enable_rises=True):
    wave = rectifier_wave(amplitude=5.7, stop=0.5, points=100001)
    time = wave["time"]
    stop_at, restart_at = 0.1, 0.3
    enable = np.full_like(time, SUPPLY)
    if enable_falls:
        enable[time > stop_at + 0.15] = 0.0
    if enable_rises:
        enable[time > restart_at + 50e-6] = SUPPLY
    wave["v(xdut.en)"] = enable
    return wave, stop_at, restart_at


def test_intermittent_known_answers():
    wave, stop_at, restart_at = intermittent_wave()
    figures = measure.intermittent(wave, stop_at, restart_at, SUPPLY, 1e-3, VOC)
    assert figures["t_disable_ms"] == pytest.approx(150.0, abs=0.01)
    assert figures["t_enable_us"] == pytest.approx(50.0, abs=5.0)
    assert figures["restart_eff_pct"] == pytest.approx(expected_efficiency(5.7), rel=5e-3)
    # one electrode or the other above 5.5 V while 5.7 |sin| > 5.5
    share = 1 - 2 * math.asin(5.5 / 5.7) / math.pi
    expected = 1e3 * share * (0.5 - restart_at)
    assert figures["t_over_ms"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("falls, rises", [(False, True), (True, False)])
def test_intermittent_missing_enable_edge_voids_the_run(falls, rises):
    wave, stop_at, restart_at = intermittent_wave(falls, rises)
    with pytest.raises(measure.MeasureError):
        measure.intermittent(wave, stop_at, restart_at, SUPPLY, 1e-3, VOC)


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

def standby_wave(drawn_nano):
    time = np.linspace(0.0, 1.0, 2001)
    enable = np.where(time < 0.4, 3.3, 0.0)
    drawn = np.where(time < 0.4, 2e-6, drawn_nano * 1e-9)
    return {
        "time": time,
        "v(xdut.en)": enable,
        "i(vmsto)": -0.25 * drawn,
        "i(vmctl)": 0.75 * drawn,
    }


@pytest.mark.parametrize("first, second", [(12.0, 40.0), (40.0, 12.0)])
def test_standby_takes_worst_case(first, second):
    figures = measure.standby({"top": standby_wave(first), "zero": standby_wave(second)}, 0.1, 3.3)
    assert figures["istore_top_na"] == pytest.approx(first)
    assert figures["istore_zero_na"] == pytest.approx(second)
    assert figures["istore_na"] == pytest.approx(40.0)


def test_standby_current_returned_into_store_voids_the_run():
    wave = standby_wave(10.0)
    wave["i(vmsto)"] = np.where(wave["time"] < 0.4, 0.0, 1.5e-6)
    with pytest.raises(measure.MeasureError, match="back into the store"):
        measure.standby({"top": standby_wave(10.0), "mid": wave}, 0.1, 3.3)


def test_standby_draw_through_vsto_counts():
    wave = standby_wave(10.0)
    figures = measure.standby({"top": wave}, 0.1, 3.3)
    # a quarter of the draw leaves through VSTO, three quarters through VCTL
    assert figures["istore_top_na"] == pytest.approx(10.0)


def test_standby_needs_enable_to_fall():
    wave = standby_wave(10.0)
    wave["v(xdut.en)"] = np.full_like(wave["time"], 3.3)
    with pytest.raises(measure.MeasureError):
        measure.standby({"top": wave}, 0.1, 3.3)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_wave(store_at, enable_at, switch_at):
    time = np.linspace(0.0, 0.06, 60001)
    store = np.minimum(time / store_at * 2.0, 2.4)
    pulses = (time > switch_at) & (np.mod(time - switch_at, 0.5 * measure.PERIOD) < 2e-3)
    return {
        "time": time,
        "v(vsto)": store,
        "v(xdut.en)": np.where(time > enable_at, store, 0.0),
        "v(xdut.cmp)": np.where(pulses, store, 0.0),
    }


@pytest.mark.parametrize("store_at, enable_at, switch_at, latest", [
    (0.020, 0.030, 0.031, 0.031),
    (0.040, 0.010, 0.0125, 0.040),
    (0.020, 0.035, 0.025, 0.0375),
])
def test_startup_takes_latest_event(store_at, enable_at, switch_at, latest):
    figures = measure.startup(startup_wave(store_at, enable_at, switch_at), 2.0, None)
    assert figures["t_store_ms"] == pytest.approx(1e3 * store_at, abs=0.01)
    assert figures["t_ready_ms"] == pytest.approx(1e3 * latest, abs=0.02)


@pytest.mark.parametrize("enable_at, expected", [(0.004, 0.4), (0.015, 1.5)])
def test_startup_store_at_enable(enable_at, expected):
    wave = startup_wave(0.02, enable_at, 0.031)
    assert measure.startup(wave, 2.0, None)["v_enable_v"] == pytest.approx(expected, abs=0.01)


def test_startup_enable_high_from_the_start_reads_the_floor():
    wave = startup_wave(0.02, 0.0, 0.031)
    assert measure.startup(wave, 2.0, None)["v_enable_v"] == pytest.approx(0.25, abs=0.01)


def test_startup_store_short_of_target_fails():
    wave = startup_wave(0.02, 0.03, 0.031)
    with pytest.raises(measure.MeasureError):
        measure.startup(wave, 3.0, None)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_file_round_trip(tmp_path):
    wave = rectifier_wave()
    loaded = measure.load(write(tmp_path / "harvest.dat", wave))
    assert set(loaded) == set(wave)
    assert np.allclose(loaded["i(vmsto)"], wave["i(vmsto)"])


def test_missing_file_fails(tmp_path):
    assert measure.main(["harvest", "--dir", str(tmp_path), "--supply", "2.0"]) == 1


@pytest.mark.parametrize("name", ["garbled.dat", "no_header.dat", "short_row.dat"])
def test_garbled_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.load(CASES / name)


def test_missing_vector_fails():
    wave = rectifier_wave()
    del wave["i(vmctl)"]
    with pytest.raises(measure.MeasureError):
        measure.harvest(wave, 10, 4, SUPPLY, VOC)


def test_command_prints_figures(tmp_path, capsys):
    write(tmp_path / "harvest.dat", rectifier_wave())
    assert measure.main(["harvest", "--dir", str(tmp_path), "--supply", "2.0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["qrev_pct"]) == pytest.approx(10.0, rel=2e-3)
