# ------------------------------------------------------------------------------
# test_measure.py          Known answers for the bench figures
# ------------------------------------------------------------------------------

import math
import pathlib
import shutil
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


def balanced_wave(gain):
    # control current set so that the store takes in (1 + gain) times the
    # charge the source moves through the electrodes, 2 IPEAK / OMEGA a half-cycle
    wave = rectifier_wave()
    moved = 2 * IPEAK / OMEGA / (0.5 * measure.PERIOD)
    wave["i(vmctl)"] = np.full_like(wave["time"], (1 + gain) * moved - SUPPLY / measure.STORE_LOAD)
    return wave


def test_harvest_charge_gain_known_answer():
    figures = measure.harvest(balanced_wave(-0.01), 10, 4, SUPPLY, VOC)
    assert figures["qgain_pct"] == pytest.approx(-1.0, abs=0.01)


def test_harvest_store_gaining_charge_voids_the_run():
    with pytest.raises(measure.MeasureError, match="more charge"):
        measure.harvest(balanced_wave(0.01), 10, 4, SUPPLY, VOC)


def lagging_wave(gain, lag=0.3):
    # The electrodes lag the source by lag radians, as when the pass turns on
    # again after the source's zero crossing and empties Cp into the store.
    # The store takes in (1 + gain) times the rectifier current, signed by the
    # electrode that is high: over one half-cycle of the electrodes that is
    # 2 IPEAK cos(lag) / OMEGA, against 2 IPEAK / OMEGA - 2 Cp A sin(lag) over
    # one half-cycle of the source.
    wave = rectifier_wave()
    time = wave["time"]
    across = AMPLITUDE * np.sin(OMEGA * time - lag)
    wave["v(pzt_p)"] = np.maximum(across, 0)
    wave["v(pzt_n)"] = np.maximum(-across, 0)
    rectified = np.sign(across) * (IPEAK * np.sin(OMEGA * time)
                                   - measure.PIEZO_CAPACITANCE * AMPLITUDE * OMEGA * np.cos(OMEGA * time - lag))
    wave["i(vmctl)"] = (1 + gain) * rectified - SUPPLY / measure.STORE_LOAD
    return wave


def test_charge_gain_counts_charge_delivered_after_the_source_crossing():
    wave = lagging_wave(0.0)
    lag = 0.3
    assert measure.charge_gain(wave, VOC, 0.05, 0.1) == pytest.approx(0.0, abs=5e-4)
    # a run that does make 1% of charge is still void
    with pytest.raises(measure.MeasureError, match="more charge"):
        measure.rectifier(lagging_wave(0.01), 0.05, 0.1, VOC, SUPPLY)
    # the electrode half-cycle's charge, not the source half-cycle's
    per_half = 2 * IPEAK * math.cos(lag) / OMEGA
    assert per_half / (2 * IPEAK / OMEGA - 2 * measure.PIEZO_CAPACITANCE * AMPLITUDE * math.sin(lag)) > 1.1


def test_charge_gain_without_delivered_charge_fails():
    wave = rectifier_wave()
    wave["v(envelope)"] = np.zeros_like(wave["time"])
    wave["v(pzt_p)"] = np.zeros_like(wave["time"])
    wave["v(pzt_n)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="deliver no charge"):
        measure.charge_gain(wave, VOC, 0.05, 0.1)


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


def test_intermittent_enable_falling_after_restart_voids_the_run():
    wave, stop_at, restart_at = intermittent_wave()
    time = wave["time"]
    dropped = (time > restart_at + 6e-3) & (time < restart_at + 9e-3)
    wave["v(xdut.en)"] = np.where(dropped, 0.0, wave["v(xdut.en)"])
    with pytest.raises(measure.MeasureError, match="fell again 6 ms after"):
        measure.intermittent(wave, stop_at, restart_at, SUPPLY, 1e-3, VOC)


# ------------------------------------------------------------------------------
# Reverse charge after a restart
# ------------------------------------------------------------------------------
# The vibration restarts at 20 ms, the wake output is high from 50 to 90 us
# after it and EN rises at 100 us. From EN's rise the pass current has a
# forward lobe and a reverse lobe, the reverse one a given share of the
# forward one in each cycle.

RESTART = 0.02


def restart_wave(shares=(0.03, 0.01), stop=0.06, enable_at=100e-6, wake_from=50e-6,
                 wake_to=90e-6):
    time = np.linspace(0.0, stop, 240001)
    rise = RESTART + enable_at
    sine = np.sin(OMEGA * (time - rise))
    cycle = np.floor((time - rise) / measure.PERIOD)
    share = np.select([cycle == 0, cycle == 1], list(shares), default=0.0)
    current = np.where(time > rise, FORWARD * np.maximum(sine, 0)
                       - share * FORWARD * np.maximum(-sine, 0), 0.0)
    awake = (time > RESTART + wake_from) & (time < RESTART + wake_to)
    return {
        "time": time,
        "v(envelope)": np.where(time > RESTART, 1.0, 0.0),
        "v(pzt_p)": np.zeros_like(time),
        "v(pzt_n)": np.zeros_like(time),
        "v(store)": np.full_like(time, SUPPLY),
        "i(vpass)": current,
        "v(xdut.vfwr)": np.full_like(time, SUPPLY),
        "v(xdut.en)": np.where(time > rise, SUPPLY, 0.0),
        "v(xdut.wake)": np.where(awake, SUPPLY, 0.0),
    }


def test_restart_charge_known_answers():
    figures = measure.restart_charge(restart_wave(), SUPPLY)
    assert figures["qrev_cycle1_pct"] == pytest.approx(3.0, rel=1e-3)
    assert figures["qrev_cycle2_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["qfwd_cycle1_nc"] == pytest.approx(1e9 * FORWARD * measure.PERIOD / math.pi,
                                                      rel=1e-3)
    assert figures["override_us"] == pytest.approx(40.0, abs=0.5)
    assert figures["t_enable_us"] == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("shares", [(0.03, 0.01), (0.01, 0.03)])
def test_restart_charge_takes_worse_cycle(shares):
    figures = measure.restart_charge(restart_wave(shares), SUPPLY)
    assert figures["qrev_pct"] == pytest.approx(3.0, rel=1e-3)


def test_restart_charge_reads_the_pass_current_sign():
    wave = restart_wave((0.5, 0.5))
    wave["i(vpass)"] = -wave["i(vpass)"]
    figures = measure.restart_charge(wave, SUPPLY)
    assert figures["qrev_pct"] == pytest.approx(200.0, rel=1e-3)


def test_restart_charge_counts_from_the_enable_edge():
    # A reverse lobe before EN rises lies outside the two cycles.
    wave = restart_wave((0.0, 0.0))
    time = wave["time"]
    early = (time > RESTART) & (time < RESTART + 100e-6)
    wave["i(vpass)"] = np.where(early, -FORWARD, wave["i(vpass)"])
    assert measure.restart_charge(wave, SUPPLY)["qrev_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("vector", ["v(xdut.en)", "v(xdut.wake)"])
def test_restart_charge_high_at_the_restart_voids_the_run(vector):
    wave = restart_wave()
    wave[vector] = np.full_like(wave["time"], SUPPLY)
    with pytest.raises(measure.MeasureError, match="high at the restart"):
        measure.restart_charge(wave, SUPPLY)


@pytest.mark.parametrize("level", [0.5 * SUPPLY, 1.5 * SUPPLY])
def test_restart_charge_store_away_from_its_set_point_fails(level):
    wave = restart_wave()
    wave["v(store)"] = np.full_like(wave["time"], level)
    with pytest.raises(measure.MeasureError, match="set point"):
        measure.restart_charge(wave, SUPPLY)


def test_restart_charge_enable_never_rising_fails():
    wave = restart_wave()
    wave["v(xdut.en)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="rise after the restart"):
        measure.restart_charge(wave, SUPPLY)


def test_restart_charge_enable_falling_in_the_window_voids_the_run():
    wave = restart_wave()
    time = wave["time"]
    dropped = (time > RESTART + 5e-3) & (time < RESTART + 6e-3)
    wave["v(xdut.en)"] = np.where(dropped, 0.0, wave["v(xdut.en)"])
    with pytest.raises(measure.MeasureError, match="falls again"):
        measure.restart_charge(wave, SUPPLY)


def test_restart_charge_cycle_without_forward_charge_fails():
    wave = restart_wave()
    time = wave["time"]
    second = time > RESTART + 100e-6 + measure.PERIOD
    wave["i(vpass)"] = np.where(second, 0.0, wave["i(vpass)"])
    with pytest.raises(measure.MeasureError, match="no forward charge in cycle 2"):
        measure.restart_charge(wave, SUPPLY)


def test_restart_charge_run_short_of_two_cycles_fails():
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.restart_charge(restart_wave(stop=0.04), SUPPLY)


@pytest.mark.parametrize("wake_from, wake_to, message", [
    (1.0, 2.0, "never rises"), (50e-6, 1.0, "still high")])
def test_restart_charge_override_without_both_edges_fails(wake_from, wake_to, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.restart_charge(restart_wave(wake_from=wake_from, wake_to=wake_to), SUPPLY)


def test_restart_charge_without_restart_fails():
    wave = restart_wave()
    wave["v(envelope)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="never restarts"):
        measure.restart_charge(wave, SUPPLY)


def test_restart_charge_command(tmp_path, capsys):
    write(tmp_path / "restart_charge.dat", restart_wave())
    assert measure.main(["restart_charge", "--dir", str(tmp_path), "--supply", "2.0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["qrev_pct"]) == pytest.approx(3.0, rel=1e-3)
    assert float(printed["override_us"]) == pytest.approx(40.0, abs=0.5)


def test_restart_charge_command_missing_vector_fails(tmp_path):
    wave = restart_wave()
    del wave["i(vpass)"]
    write(tmp_path / "restart_charge.dat", wave)
    assert measure.main(["restart_charge", "--dir", str(tmp_path), "--supply", "2.0"]) == 1


def test_restart_charge_command_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "restart_charge.dat")
    assert measure.main(["restart_charge", "--dir", str(tmp_path), "--supply", "2.0"]) == 1


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------
# The source stops at 0.1 s and EN falls at 0.4 s. Afterwards the block draws
# a steady current, a quarter of it through VSTO.

STOP_END = 1.0


def standby_wave(drawn_nano, fall=0.4, end=STOP_END):
    time = np.linspace(0.0, end, int(round(2000 * end)) + 1)
    enable = np.where(time < fall, 3.3, 0.0)
    drawn = np.where(time < fall, 2e-6, drawn_nano * 1e-9)
    return {
        "time": time,
        "v(envelope)": np.where(time < 0.1, 1.0, 0.0),
        "v(pzt_p)": np.zeros_like(time),
        "v(pzt_n)": np.zeros_like(time),
        "i(vmsto)": -0.25 * drawn,
        "i(vmctl)": 0.75 * drawn,
        "v(xdut.en)": enable,
    }


def test_standby_known_answers():
    figures = measure.standby({"phase0": standby_wave(12.0)}, 0.1, 3.3, STOP_END)
    assert figures["istore_phase0_na"] == pytest.approx(12.0, rel=1e-6)
    assert figures["t_disable_phase0_ms"] == pytest.approx(300.0, abs=0.5)
    assert figures["istore_na"] == pytest.approx(12.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(12.0, 40.0), (40.0, 12.0)])
def test_standby_takes_worst_case(first, second):
    waves = {"phase0": standby_wave(first), "rest1v5": standby_wave(second)}
    figures = measure.standby(waves, 0.1, 3.3, STOP_END)
    assert figures["istore_phase0_na"] == pytest.approx(first)
    assert figures["istore_rest1v5_na"] == pytest.approx(second)
    assert figures["istore_na"] == pytest.approx(40.0)


@pytest.mark.parametrize("worst", [measure.STOP_CASES[0], measure.STOP_CASES[-1]])
def test_standby_takes_worst_of_every_stop(worst):
    draws = {name: 10.0 + index for index, name in enumerate(measure.STOP_CASES)}
    draws[worst] = 45.0
    figures = measure.standby({name: standby_wave(draw) for name, draw in draws.items()},
                              0.1, 3.3, STOP_END)
    for name, draw in draws.items():
        assert figures[f"istore_{name}_na"] == pytest.approx(draw)
    assert figures["istore_na"] == pytest.approx(45.0)


def test_standby_current_returned_into_store_voids_the_run():
    wave = standby_wave(10.0)
    wave["i(vmsto)"] = np.where(wave["time"] < 0.4, 0.0, 1.5e-6)
    with pytest.raises(measure.MeasureError, match="back into the store"):
        measure.standby({"phase0": standby_wave(10.0), "phase60": wave}, 0.1, 3.3, STOP_END)


def test_standby_run_ending_early_fails():
    waves = {"phase0": standby_wave(10.0), "phase60": standby_wave(10.0, end=0.9)}
    with pytest.raises(measure.MeasureError, match="stop phase60: the run ends at 0.9 s"):
        measure.standby(waves, 0.1, 3.3, STOP_END)


def test_standby_run_past_its_end_fails():
    waves = {"phase0": standby_wave(10.0, end=STOP_END + 0.2)}
    with pytest.raises(measure.MeasureError, match="past the"):
        measure.standby(waves, 0.1, 3.3, STOP_END)


@pytest.mark.parametrize("order", [0, 1])
def test_standby_current_returned_through_vctl_voids_the_run(order):
    returned = standby_wave(10.0)
    returned["i(vmctl)"] = np.where(returned["time"] < 0.4, 1.5e-6, -5e-9)
    returned["i(vmsto)"] = np.zeros_like(returned["time"])
    cases = [("phase0", standby_wave(10.0)), ("phase60", returned)]
    waves = dict(cases if order == 0 else cases[::-1])
    with pytest.raises(measure.MeasureError, match="stop phase60: 5 nA flows back into the store through VCTL"):
        measure.standby(waves, 0.1, 3.3, STOP_END)


@pytest.mark.parametrize("fall", [2.0, 0.05])
def test_standby_enable_never_falling_after_the_stop_fails(fall):
    with pytest.raises(measure.MeasureError, match="EN never falls after the stop"):
        measure.standby({"phase0": standby_wave(222.0, fall=fall)}, 0.1, 3.3, STOP_END)


def test_standby_enable_falling_inside_the_window_fails():
    with pytest.raises(measure.MeasureError, match="inside the window"):
        measure.standby({"phase0": standby_wave(10.0, fall=0.95)}, 0.1, 3.3, STOP_END)


@pytest.mark.parametrize("order", [0, 1])
def test_standby_enable_rising_again_before_the_window_fails(order):
    again = standby_wave(10.0)
    time = again["time"]
    again["v(xdut.en)"] = np.where((time > 0.5) & (time < 0.6), 3.3, again["v(xdut.en)"])
    cases = [("phase0", standby_wave(10.0)), ("turnon", again)]
    waves = dict(cases if order == 0 else cases[::-1])
    with pytest.raises(measure.MeasureError, match="stop turnon: EN rises again at 0.5"):
        measure.standby(waves, 0.1, 3.3, STOP_END)


def test_standby_enable_rising_again_fails():
    wave = standby_wave(10.0)
    wave["v(xdut.en)"] = np.where(wave["time"] > 0.85, 3.3, wave["v(xdut.en)"])
    with pytest.raises(measure.MeasureError, match="high again"):
        measure.standby({"phase0": wave}, 0.1, 3.3, STOP_END)


def test_standby_source_that_never_stops_fails():
    wave = standby_wave(10.0)
    wave["v(envelope)"] = np.ones_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="never stops"):
        measure.standby({"phase0": wave}, 0.1, 3.3, STOP_END)


def write_stops(folder, draws):
    for name, draw in draws.items():
        write(folder / f"standby_{name}.dat", standby_wave(draw))


def test_standby_command_prints_figures(tmp_path, capsys):
    write_stops(tmp_path, {name: 20.0 for name in measure.STOP_CASES})
    write_stops(tmp_path, {"rest2v5": 33.0})
    assert measure.main(["standby", "--dir", str(tmp_path), "--supply", "3.3",
                         "--end", str(STOP_END)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["istore_na"]) == pytest.approx(33.0, rel=1e-5)
    assert float(printed["istore_phase300_na"]) == pytest.approx(20.0, rel=1e-5)


def test_standby_command_missing_stop_fails(tmp_path, capsys):
    write_stops(tmp_path, {name: 20.0 for name in measure.STOP_CASES[1:]})
    assert measure.main(["standby", "--dir", str(tmp_path), "--supply", "3.3",
                         "--end", str(STOP_END)]) == 1
    assert "standby_phase0.dat" in capsys.readouterr().err


def test_standby_command_without_end_fails(tmp_path):
    write_stops(tmp_path, {name: 20.0 for name in measure.STOP_CASES})
    assert measure.main(["standby", "--dir", str(tmp_path), "--supply", "3.3"]) == 1


def test_standby_command_cut_run_fails(tmp_path, capsys):
    write_stops(tmp_path, {name: 20.0 for name in measure.STOP_CASES})
    shutil.copy(CASES / "standby_cut.dat", tmp_path / "standby_rest0v6.dat")
    assert measure.main(["standby", "--dir", str(tmp_path), "--supply", "3.3",
                         "--end", str(STOP_END)]) == 1
    assert "short of its 1 s" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Weak vibration
# ------------------------------------------------------------------------------
# A centred swing of WEAK times the store across the piezo, each electrode
# rectified to VSS, and 150 nA drawn with EN high, a fifth of it through VSTO.

WEAK = 0.5
WEAK_END = 1.25


def weak_wave(peak=WEAK * 3.3, drawn=150e-9, offset=0.0, end=WEAK_END):
    time = np.linspace(0.0, end, int(round(8000 * end)) + 1)
    across = offset + peak * np.sin(OMEGA * time)
    return {
        "time": time,
        "v(envelope)": np.full_like(time, 0.25),
        "v(pzt_p)": np.maximum(across, 0.0),
        "v(pzt_n)": np.maximum(-across, 0.0),
        "i(vmsto)": np.full_like(time, -0.2 * drawn),
        "i(vmctl)": np.full_like(time, 0.8 * drawn),
        "v(xdut.en)": np.full_like(time, 3.3),
    }


def test_weak_vibration_known_answers():
    figures = measure.weak_vibration(weak_wave(), 0.1, 3.3, WEAK_END, WEAK)
    assert figures["istore_na"] == pytest.approx(150.0, rel=1e-6)
    assert figures["vpiezo_v"] == pytest.approx(1.65, rel=1e-3)
    assert figures["vpzt_max_v"] == pytest.approx(1.65, rel=1e-3)
    assert figures["en_high"] == 1


def test_weak_vibration_enable_low_reads_its_draw():
    wave = weak_wave(drawn=0.05e-9)
    wave["v(xdut.en)"] = np.zeros_like(wave["time"])
    figures = measure.weak_vibration(wave, 0.1, 3.3, WEAK_END, WEAK)
    assert figures["istore_na"] == pytest.approx(0.05, rel=1e-6)
    assert figures["en_high"] == 0


@pytest.mark.parametrize("peak", [0.5 * WEAK * 3.3, 2 * WEAK * 3.3])
def test_weak_vibration_wrong_amplitude_fails(peak):
    with pytest.raises(measure.MeasureError, match="swings"):
        measure.weak_vibration(weak_wave(peak=peak), 0.1, 3.3, WEAK_END, WEAK)


def test_weak_vibration_electrode_at_the_store_fails():
    with pytest.raises(measure.MeasureError, match="the store's level"):
        measure.weak_vibration(weak_wave(offset=1.7), 0.1, 3.3, WEAK_END, WEAK)


def test_weak_vibration_current_returned_into_store_voids_the_run():
    wave = weak_wave()
    wave["i(vmsto)"] = -wave["i(vmsto)"]
    with pytest.raises(measure.MeasureError, match="back into the store"):
        measure.weak_vibration(wave, 0.1, 3.3, WEAK_END, WEAK)


def test_weak_vibration_run_ending_early_fails():
    with pytest.raises(measure.MeasureError, match="short of its 1.25 s"):
        measure.weak_vibration(weak_wave(end=1.0), 0.1, 3.3, WEAK_END, WEAK)


def test_weak_vibration_command(tmp_path, capsys, monkeypatch):
    write(tmp_path / "weak_vibration.dat", weak_wave())
    arguments = ["weak_vibration", "--dir", str(tmp_path), "--supply", "3.3", "--end", "1.25"]
    monkeypatch.delenv("SIGNOFF_WEAK", raising=False)
    assert measure.main(arguments) == 1
    monkeypatch.setenv("SIGNOFF_WEAK", "0.5")
    assert measure.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["istore_na"]) == pytest.approx(150.0, rel=1e-5)


def test_weak_vibration_missing_vector_fails(tmp_path):
    wave = weak_wave()
    del wave["i(vmctl)"]
    write(tmp_path / "weak_vibration.dat", wave)
    assert measure.main(["weak_vibration", "--dir", str(tmp_path), "--supply", "3.3",
                         "--end", "1.25", "--weak", "0.5"]) == 1


def test_weak_vibration_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "garbled.dat", tmp_path / "weak_vibration.dat")
    assert measure.main(["weak_vibration", "--dir", str(tmp_path), "--supply", "3.3",
                         "--end", "1.25", "--weak", "0.5"]) == 1


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# The drop rises through the turn-on point, then falls at 16 mV/ms, or at
# 0.25 mV/ms from 10 mV on the slow ramp. The decision falls a fixed time after
# the drop crosses 4 mV, and the drop then steps up by 0.8 mV as the pass opens.

TRIP = 4e-3
CONDUCTION = -16.0
SLOW = -0.25


def comparator_wave(slow_slope, off_delay, step=1e-6, kick=0.8e-3):
    fall_start = 2e-3
    near = fall_start + (10e-3 - 0.2) / CONDUCTION
    end = near + (-5e-3 - 10e-3) / slow_slope
    time = np.arange(0.0, end, step)
    drop = np.interp(time, [0, 0.5e-3, 0.75e-3, fall_start, near, end],
                     [-0.3, -0.3, 0.2, 0.2, 10e-3, -5e-3])
    turn_on = np.interp(0.16, drop[time < 1e-3], time[time < 1e-3]) + 10e-6
    crossed = near + (TRIP - 10e-3) / slow_slope
    turn_off = crossed + off_delay
    drop = drop + np.where(time > turn_off, kick, 0.0)
    decision = np.where((time > turn_on) & (time < turn_off), SUPPLY, 0.0)
    return {"time": time, "v(vfwr)": SUPPLY + drop, "v(vsto)": np.full_like(time, SUPPLY),
            "v(cmp)": decision}


def test_comparator_known_answers():
    ramp = comparator_wave(CONDUCTION, 20e-6)
    slow = comparator_wave(SLOW, 30e-6, step=2e-6)
    figures = measure.comparator(ramp, slow, SUPPLY)
    static = TRIP + SLOW * 30e-6
    assert figures["vtrip_mv"] == pytest.approx(1e3 * static, abs=1e-3)
    assert figures["vtrip_ramp_mv"] == pytest.approx(1e3 * (TRIP + CONDUCTION * 20e-6), abs=0.02)
    assert figures["vtrip_on_mv"] == pytest.approx(160.0 + 2000 * 10e-6 * 1e3, abs=2.5)
    assert figures["slow_ramp_mv_per_ms"] == pytest.approx(0.25, rel=1e-3)
    # the decision steps between samples, so its 50% point lies half a step early
    expected = 20e-6 - (TRIP - static) / -CONDUCTION - 0.5e-6
    assert figures["delay_us"] == pytest.approx(1e6 * expected, abs=0.02)


def test_comparator_slow_turn_on_edge():
    ramp = comparator_wave(CONDUCTION, 20e-6)
    slow = comparator_wave(SLOW, 30e-6, step=2e-6)
    for wave in (ramp, slow):
        time = wave["time"]
        start = time[np.argmax(wave["v(cmp)"] > 0)]
        rising = (time >= start) & (time < start + 20e-6)
        wave["v(cmp)"] = np.where(rising, SUPPLY * (time - start) / 20e-6, wave["v(cmp)"])
    figures = measure.comparator(ramp, slow, SUPPLY)
    assert figures["vtrip_mv"] == pytest.approx(1e3 * (TRIP + SLOW * 30e-6), abs=1e-3)


def test_comparator_negative_delay_fails():
    ramp = comparator_wave(CONDUCTION, -20e-6)
    slow = comparator_wave(SLOW, 30e-6, step=2e-6)
    with pytest.raises(measure.MeasureError, match="before the conduction ramp"):
        measure.comparator(ramp, slow, SUPPLY)


def test_comparator_swapped_ramps_fail():
    ramp = comparator_wave(CONDUCTION, 20e-6)
    slow = comparator_wave(SLOW, 30e-6, step=2e-6)
    with pytest.raises(measure.MeasureError, match="slow ramp"):
        measure.comparator(slow, ramp, SUPPLY)


def test_comparator_inverted_decision_fails():
    ramp = comparator_wave(CONDUCTION, 20e-6)
    slow = comparator_wave(SLOW, 30e-6, step=2e-6)
    ramp["v(cmp)"] = SUPPLY - ramp["v(cmp)"]
    with pytest.raises(measure.MeasureError, match="starts on"):
        measure.comparator(ramp, slow, SUPPLY)


def test_comparator_never_turning_off_fails():
    ramp = comparator_wave(CONDUCTION, 20e-6)
    slow = comparator_wave(SLOW, 1.0, step=2e-6)
    with pytest.raises(measure.MeasureError, match="never turns off"):
        measure.comparator(ramp, slow, SUPPLY)


def test_comparator_missing_input_fails(tmp_path):
    write(tmp_path / "comparator_ramp.dat", comparator_wave(CONDUCTION, 20e-6))
    assert measure.main(["comparator", "--dir", str(tmp_path), "--supply", "2.0"]) == 1
    wave = comparator_wave(SLOW, 30e-6, step=2e-6)
    del wave["v(cmp)"]
    write(tmp_path / "comparator_slow.dat", wave)
    assert measure.main(["comparator", "--dir", str(tmp_path), "--supply", "2.0"]) == 1


def test_comparator_command_prints_figures(tmp_path, capsys):
    write(tmp_path / "comparator_ramp.dat", comparator_wave(CONDUCTION, 20e-6))
    write(tmp_path / "comparator_slow.dat", comparator_wave(SLOW, 30e-6, step=2e-6))
    assert measure.main(["comparator", "--dir", str(tmp_path), "--supply", "2.0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["delay_us"]) == pytest.approx(19.05, abs=0.02)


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
