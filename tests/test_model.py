# ------------------------------------------------------------------------------
# test_model.py            Known answers for the rectifier model
# ------------------------------------------------------------------------------

import csv
import math
import pathlib
import sys
from dataclasses import replace

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import bench, blocks, parameters, rectifier, records  # noqa: E402
from model.detector import Detector, Gate  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
STORE = 2.0
HELD = {"store_capacitance": math.inf}


# ------------------------------------------------------------------------------
# Rectifier
# ------------------------------------------------------------------------------

def test_ideal_bridge_is_lossless():
    result = rectifier.efficiency(rectifier.ideal(STORE), **HELD)
    assert result["eff_pct"] == pytest.approx(100.0, abs=0.2)
    assert result["qrev_pct"] == 0.0


@pytest.mark.parametrize("store", [2.0, 3.3, 5.0])
def test_ideal_bridge_output_current(store):
    # 4 f Cp VSTO: 128 uA at 2.0 V
    result = rectifier.efficiency(rectifier.ideal(store), **HELD)
    expected = 4 * rectifier.FREQUENCY * rectifier.PIEZO_CAPACITANCE * store
    assert 1e-6 * result["iout_ua"] == pytest.approx(expected, rel=5e-3)
    assert rectifier.ideal_output_current(2.0) == pytest.approx(128e-6)


def test_weak_source_gives_no_efficiency():
    with pytest.raises(rectifier.ModelError):
        rectifier.efficiency(rectifier.ideal(STORE), voc=0.5 * STORE, **HELD)


def test_resistance_doubled_costs_its_conduction_share():
    low = rectifier.efficiency(rectifier.ideal(STORE, rpass=50.0), **HELD)
    high = rectifier.efficiency(rectifier.ideal(STORE, rpass=100.0), **HELD)
    # pi^2 f Cp R: 0.79 pp for the extra 50 ohm
    expected = 100 * rectifier.conduction_share(50.0)
    assert low["eff_pct"] - high["eff_pct"] == pytest.approx(expected, rel=0.1)
    assert 100 - low["eff_pct"] == pytest.approx(expected, rel=0.1)


def test_converter_and_pass_resistances_add():
    split = rectifier.efficiency(rectifier.ideal(STORE, rpass=40.0, rnvc=60.0), **HELD)
    whole = rectifier.efficiency(rectifier.ideal(STORE, rpass=100.0), **HELD)
    assert split["eff_pct"] == pytest.approx(whole["eff_pct"], abs=0.02)


def test_offset_sign_moves_reverse_charge():
    rpass = 100.0
    late = rectifier.efficiency(rectifier.ideal(STORE, rpass=rpass, offset=-10e-3), **HELD)
    early = rectifier.efficiency(rectifier.ideal(STORE, rpass=rpass, offset=+10e-3), **HELD)
    assert early["qrev_pct"] == 0.0
    # turn-off at a reverse current of 10 mV / 100 ohm
    model = rectifier.ideal(STORE)
    expected = 100 * rectifier.reverse_share(10e-3 / rpass, model.source_peak(2 * STORE))
    assert late["qrev_pct"] == pytest.approx(expected, rel=0.15)


def test_turn_off_delay_returns_charge():
    prompt = rectifier.efficiency(rectifier.ideal(STORE, rpass=100.0), **HELD)
    delayed = rectifier.efficiency(rectifier.ideal(STORE, rpass=100.0, delay=200e-6), **HELD)
    assert prompt["qrev_pct"] < 1e-3
    assert delayed["qrev_pct"] > 0.01


def test_control_current_lowers_efficiency():
    free = rectifier.efficiency(rectifier.ideal(STORE), **HELD)
    drawn = rectifier.efficiency(rectifier.ideal(STORE, iq=4e-6), **HELD)
    # 4 uA of 128 uA
    assert free["eff_pct"] - drawn["eff_pct"] == pytest.approx(100 * 4 / 128, rel=0.05)


def test_passive_path_drops_its_diode():
    passive = rectifier.efficiency(rectifier.ideal(STORE, vpassive=0.9), enabled=False, **HELD)
    # Voc = 2 VSTO charges the store only to Voc - Vd: 4 f Cp (Voc - VSTO - Vd)
    expected = 4 * rectifier.FREQUENCY * rectifier.PIEZO_CAPACITANCE * (2 * STORE - STORE - 0.9)
    assert 1e-6 * passive["iout_ua"] == pytest.approx(expected, rel=0.02)


def test_store_capacitor_holds_near_its_set_point():
    trace = rectifier.run(rectifier.ideal(STORE))
    assert abs(trace.store[-1] - STORE) < 0.02 * STORE


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

VALUES = {
    "store_v": 2.0, "rpass_ohm": 80.0, "vpassive_mv": 1100.0, "rnvc_ohm": 60.0,
    "vtrip_off_mv": 3.0, "vtrip_on_mv": 120.0, "delay_us": 40.0, "offset_3sigma_mv": 2.5,
    "iq_ua": 0.3, "isink_pa": 35.0, "cpeak_pf": 7.0, "vpeak_drop_v": 0.45,
    "kfall": 0.5, "vwake_mv": 300.0, "thold_ms": 20.0, "istandby_na": 0.1,
}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / parameters.FILE_NAME
    parameters.write(path, VALUES)
    assert parameters.read(path) == pytest.approx(VALUES)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        bench.model_figures(tmp_path / "none.txt")


@pytest.mark.parametrize("case, reason", [
    ("model_parameters_garbled.txt", "rpass_ohm is not a number"),
    ("model_parameters_short.txt", "no value for istandby_na"),
    ("model_parameters_twice.txt", "rpass_ohm given twice"),
    ("model_parameters_nan.txt", "rnvc_ohm is not finite"),
])
def test_garbled_parameter_file_fails(case, reason):
    with pytest.raises(parameters.ParameterError, match=reason):
        bench.model_figures(CASES / case)


def test_parameter_file_with_a_retired_field_fails(tmp_path):
    path = tmp_path / parameters.FILE_NAME
    parameters.write(path, VALUES)
    path.write_text(path.read_text() + "vfall_v = 0.7\n")
    with pytest.raises(parameters.ParameterError, match="unreadable line"):
        parameters.read(path)


def test_model_figures_from_file(tmp_path):
    path = tmp_path / parameters.FILE_NAME
    parameters.write(path, VALUES)
    _, figures = bench.model_figures(path)
    assert 90 < figures["eff_model_pct"] < 100
    assert figures["qrev_offset_pct"] >= figures["qrev_model_pct"]


def test_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


# ------------------------------------------------------------------------------
# Block deck measurements
# ------------------------------------------------------------------------------

def test_printed_values():
    text = "Doing analysis\nrpass_ohm = 44.5\nnoise = 3\nvpassive_mv = 1120.17\n"
    assert blocks.printed(text, ["rpass_ohm", "vpassive_mv"]) == {"rpass_ohm": 44.5,
                                                                  "vpassive_mv": 1120.17}


@pytest.mark.parametrize("text", ["rpass_ohm = \n", "rpass_ohm = 4x5\n", "vpassive_mv = 3\n",
                                  "rpass_ohm = nan\n"])
def test_printed_garbled_fails(text):
    with pytest.raises(blocks.BlockError):
        blocks.printed(text, ["rpass_ohm"])


def test_slope_and_spread():
    time = np.linspace(0, 1, 101)
    assert blocks.slope(time, 3 - 2 * time, 0.2, 0.8) == pytest.approx(-2.0)
    # sample standard deviation of 1, 2, 3 is 1
    assert blocks.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(3.0)
    with pytest.raises(blocks.BlockError):
        blocks.three_sigma([1.0, 2.0])
    with pytest.raises(blocks.BlockError):
        blocks.slope(time, time, 0.5, 0.505)


def test_deck_with_a_token_left_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.write_deck(tmp_path, "pass.sp", "pass", {"HEADER": "h", "NETLIST": "n"})
    deck = bench.write_deck(tmp_path, "pass.sp", "pass",
                            {"HEADER": "h", "NETLIST": "n", "IFORCE": "0.5m"})
    assert "@" not in deck.read_text()


@pytest.mark.parametrize("text, code", [
    ("Error: measure  drop_on  avg(TRIG) : no such vector\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-3\n", 0),
    (" meas tran into_off avg into from=250u to=300u failed!\n", 0),
    ("rpass_ohm = 44.5\n", 1),
])
def test_simulation_failures_are_caught(text, code):
    with pytest.raises(bench.BenchError):
        bench.check_log("deck.sp", text, code)


def test_clean_log_passes():
    text = "Doing analysis at TEMP = 27.000000\nrpass_ohm = 44.4793\n"
    assert bench.check_log("deck.sp", text, 0) == text


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n")
    text = bench.mismatch_header(header, 13).read_text()
    assert ".param MC_MM_SWITCH=1\n" in text and ".param MC_PR_SWITCH=0\n" in text
    assert ".option seed=13\n" in text


def test_mismatch_header_without_switch_fails():
    with pytest.raises(bench.BenchError):
        bench.mismatch_header(CASES / "model_header_no_switch.spice", 11)


# Synthetic control deck output: 2 uA while vibrating, 35 pA and 40 pA sinks
# on 7 pF, both nodes pulled at 50 mV/ms until the first output falls, 0.1 nA
# standby before the wake and 1 nA after the hold times out, a wake 300 mV
# above the store and a hold node that decays at 0.14 V/ms from VCTL to a
# 0.65 V trip.
SUPPLY = 3.3
STOP, PULL, CLEAR, WAKE, RELEASE, END = 0.025, 0.05, 0.1, 0.12, 0.127, 0.177
TIMES = (STOP, PULL, CLEAR, WAKE, RELEASE, END)
PULL_RATE = 50.0
HOLD_RATE = 140.0
HOLD_TIME = (SUPPLY - 0.65) / HOLD_RATE


def control_wave(sink_p=35e-12, sink_n=40e-12, k_p=0.48, k_n=0.46, level=3.0, wake=0.3,
                 hold_start=None):
    time = np.arange(0.0, END + 5e-6, 10e-6)
    capacitance = 7e-12

    def node(sink):
        values = np.where(time < STOP, level, level - sink / capacitance * (time - STOP))
        start = level - sink / capacitance * (PULL - STOP)
        return np.where(time > PULL, start - PULL_RATE * (time - PULL), values)

    peak_p, peak_n = node(sink_p), node(sink_n)
    flip_p = time[np.argmax(peak_p < k_p * SUPPLY)]
    flip_n = time[np.argmax(peak_n < k_n * SUPPLY)]
    disabled = min(flip_p, flip_n)

    # VFWR lifted from the store at 0.1 V/ms until the wake, then held 0.1 V
    # above the store by the pass device 20 us before EN rises, and released
    woken = WAKE + 1e-3 + wake / 100.0
    lift = np.interp(time, [WAKE, WAKE + 1e-3, RELEASE], [0.0, SUPPLY, SUPPLY + 0.6])
    vfwr = np.where(time < woken, lift, SUPPLY + 0.1)
    vfwr = np.where((time < WAKE) | (time > RELEASE), 0.0, vfwr)
    hold_start = woken + 1e-4 if hold_start is None else hold_start
    hold = np.where(time < woken, 0.0, SUPPLY - HOLD_RATE * np.maximum(time - hold_start, 0.0))
    timed_out = hold_start + HOLD_TIME

    enable = (time < disabled) | ((time > woken + 20e-6) & (time < timed_out))
    # The clamp takes each node to VSS at the sample where EN falls, so a
    # reading at the crossing itself would give 0 V.
    peak_p = np.where(time >= disabled, 0.0, peak_p)
    peak_n = np.where(time >= disabled, 0.0, peak_n)
    # the later output only decays once EN is low
    above_p = np.where(time < (flip_p if flip_p == disabled else disabled + 2e-3), SUPPLY, 0.0)
    above_n = np.where(time < (flip_n if flip_n == disabled else disabled + 2e-3), SUPPLY, 0.0)
    return {
        "time": time,
        "v(en)": np.where(enable, SUPPLY, 0.0),
        "v(vctl)": np.full_like(time, SUPPLY),
        "v(vfwr)": vfwr,
        "i(vmctl)": np.where(enable, 2e-6, np.where(time < WAKE, 0.1e-9, 1e-9)),
        "v(cref)": 10e-12 / capacitance * time,
        "v(xdet.peak_p)": peak_p,
        "v(xdet.peak_n)": peak_n,
        "v(xdet.above_p)": above_p,
        "v(xdet.above_n)": above_n,
        "v(xdet.hold)": np.clip(hold, 0.0, SUPPLY),
    }


def test_control_known_answer():
    found = blocks.control(control_wave(), SUPPLY, *TIMES)
    assert found["iq_ua"] == pytest.approx(2.0, rel=1e-3)
    assert found["cpeak_pf"] == pytest.approx(7.0, rel=1e-3)
    assert found["isink_pa"] == pytest.approx(40.0, rel=1e-2)
    assert found["vpeak_v"] == pytest.approx(3.0, abs=1e-3)
    assert found["istandby_na"] == pytest.approx(0.1, rel=1e-3)


def test_control_threshold_is_a_share_of_the_store():
    # p flips first at 0.48 VCTL, 1.584 V, read one 10 us sample early
    found = blocks.control(control_wave(), SUPPLY, *TIMES)
    assert found["kfall"] == pytest.approx(0.48, abs=PULL_RATE * 10e-6 / SUPPLY + 1e-4)


def test_control_threshold_from_first_fall_both_orders():
    for k_p, k_n in ((0.48, 0.46), (0.46, 0.48)):
        found = blocks.control(control_wave(k_p=k_p, k_n=k_n), SUPPLY, *TIMES)
        assert found["kfall"] == pytest.approx(0.48, abs=1e-3)


def test_control_picks_larger_sink_both_orders():
    first = blocks.control(control_wave(sink_p=35e-12, sink_n=40e-12), SUPPLY, *TIMES)
    second = blocks.control(control_wave(sink_p=40e-12, sink_n=35e-12), SUPPLY, *TIMES)
    assert first["isink_pa"] == pytest.approx(40.0, rel=1e-2)
    assert second["isink_pa"] == pytest.approx(40.0, rel=1e-2)


@pytest.mark.parametrize("wake", [0.15, 0.3, 0.4])
def test_control_wake_point(wake):
    found = blocks.control(control_wave(wake=wake), SUPPLY, *TIMES)
    # the highest sample, 10 us before the wake on a 0.1 V/ms lift, and not
    # the 100 mV left once the pass device conducts
    assert found["vwake_mv"] == pytest.approx(1e3 * wake - 1.0, abs=0.5)


def test_control_hold_time_from_a_full_set():
    # The hold node decays for 1 ms before VFWR is released, which a timing
    # from the release would miss.
    found = blocks.control(control_wave(hold_start=RELEASE - 1e-3), SUPPLY, *TIMES)
    assert found["thold_ms"] == pytest.approx(1e3 * HOLD_TIME, rel=2e-3)
    assert found["thold_ms"] == pytest.approx(18.93, abs=0.02)


def test_control_without_enable_fails():
    wave = control_wave()
    wave["v(en)"] = np.zeros_like(wave["time"])
    with pytest.raises(blocks.BlockError, match="last vibration cycle"):
        blocks.control(wave, SUPPLY, *TIMES)


def test_control_without_fall_fails():
    wave = control_wave()
    wave["v(xdet.above_p)"] = np.full_like(wave["time"], SUPPLY)
    wave["v(xdet.above_n)"] = np.full_like(wave["time"], SUPPLY)
    with pytest.raises(blocks.BlockError, match="no channel output falls"):
        blocks.control(wave, SUPPLY, *TIMES)


def test_control_without_wake_fails():
    wave = control_wave()
    wave["v(en)"] = np.where(wave["time"] > WAKE, 0.0, wave["v(en)"])
    with pytest.raises(blocks.BlockError, match="EN does not rise"):
        blocks.control(wave, SUPPLY, *TIMES)


def test_control_with_en_high_in_standby_fails():
    wave = control_wave()
    wave["v(en)"] = np.where(wave["time"] > CLEAR, SUPPLY, wave["v(en)"])
    with pytest.raises(blocks.BlockError, match="standby window"):
        blocks.control(wave, SUPPLY, *TIMES)


# ------------------------------------------------------------------------------
# Detector and records
# ------------------------------------------------------------------------------

DETECTOR = Detector(capacitance=7e-12, sink=35e-12, diode_drop=0.4, fraction=0.5, wake=0.3,
                    hold=20e-3, standby=0.1e-9)


def run_gate(gate, span, peaks, store, step=1e-3, conducting=False):
    """Seconds until EN falls, or span if it stays high."""
    elapsed = 0.0
    while elapsed < span - step / 2:
        gate.step(step, peaks, store, conducting)
        elapsed += step
        if not gate.enabled:
            break
    return elapsed


def test_threshold_follows_the_store():
    assert DETECTOR.threshold(3.3) == pytest.approx(1.65)
    assert DETECTOR.threshold(2.0) == pytest.approx(1.0)


def test_disable_delay_closed_form():
    # 7 pF (2.4 V - 0.4 V - 0.5 x 2.0 V) / 35 pA = 200 ms
    assert DETECTOR.disable_delay(2.4, 2.0) == pytest.approx(0.2)
    # 7 pF (3.6 V - 0.4 V - 0.5 x 3.3 V) / 35 pA = 310 ms
    assert DETECTOR.disable_delay(3.6, 3.3) == pytest.approx(0.31)
    # node at 1.2 V, below 0.5 x 3.3 V
    assert DETECTOR.disable_delay(1.6, 3.3) == 0.0


def test_disable_delay_moves_with_k_and_sink():
    halved = replace(DETECTOR, fraction=0.25)
    doubled = replace(DETECTOR, sink=70e-12)
    # 7 pF (2.0 V - 0.5 V) / 35 pA, and half the 200 ms
    assert halved.disable_delay(2.4, 2.0) == pytest.approx(0.3)
    assert doubled.disable_delay(2.4, 2.0) == pytest.approx(0.1)


def test_gate_disables_after_its_delay():
    gate = Gate(DETECTOR)
    assert not gate.enabled
    gate.step(1e-3, (2.4, 2.4), 2.0, conducting=True)
    assert gate.enabled
    gate.step(1e-3, (2.4, 2.4), 2.0, conducting=True)
    assert gate.nodes == [pytest.approx(2.0), pytest.approx(2.0)]
    elapsed = run_gate(gate, 1.0, (0.0, 0.0), 2.0)
    assert elapsed == pytest.approx(0.2, abs=2e-3)
    assert gate.nodes == [0.0, 0.0]


def test_gate_disabled_by_weak_vibration_below_k_vsto():
    # Nodes refreshed to 1.6 V - 0.4 V = 1.2 V, below 0.5 x 3.3 V: the nodes
    # fall from 3.2 V as after a stop, 7 pF x 1.55 V / 35 pA = 310 ms.
    gate = Gate(DETECTOR)
    for _ in range(3):
        gate.step(1e-3, (3.6, 3.6), 3.3, conducting=True)
    elapsed = run_gate(gate, 2.0, (1.6, 1.6), 3.3)
    assert elapsed == pytest.approx(0.31, abs=2e-3)


def test_gate_held_by_vibration_above_k_vsto():
    # nodes at 2.6 V - 0.4 V = 2.2 V, above 1.65 V, with nothing conducted
    gate = Gate(DETECTOR)
    for _ in range(3):
        gate.step(1e-3, (3.6, 3.6), 3.3, conducting=True)
    assert run_gate(gate, 2.0, (2.6, 2.6), 3.3) == pytest.approx(2.0)
    assert gate.enabled


@pytest.mark.parametrize("excess, woken", [(0.27, False), (0.29, False), (0.31, True),
                                           (0.5, True)])
def test_wake_rule_from_en_low(excess, woken):
    # An electrode that never exceeds VSTO + 0.3 V never enables the block.
    gate = Gate(DETECTOR)
    for _ in range(500):
        gate.step(1e-3, (2.0 + excess, 0.0), 2.0)
        if gate.enabled:
            break
    assert gate.enabled == woken
    if not woken:
        assert gate.nodes == [0.0, 0.0]


def test_conduction_alone_does_not_wake():
    gate = Gate(DETECTOR)
    gate.step(1e-3, (2.1, 2.1), 2.0, conducting=True)
    assert not gate.enabled


def test_hold_keeps_en_for_its_time():
    # woken by one peak, then the electrodes rest at VSS: EN lasts the
    # 20 ms hold and the nodes, clamped again, stay at VSS
    gate = Gate(DETECTOR)
    gate.step(1e-3, (2.5, 0.0), 2.0)
    assert gate.enabled
    elapsed = run_gate(gate, 0.1, (0.0, 0.0), 2.0)
    assert elapsed == pytest.approx(20e-3, abs=1e-3)
    assert gate.nodes == [0.0, 0.0]


def test_conduction_retriggers_the_hold():
    gate = Gate(DETECTOR)
    gate.step(1e-3, (2.5, 0.0), 2.0)
    assert run_gate(gate, 0.1, (0.0, 0.0), 2.0, conducting=True) == pytest.approx(0.1)
    assert run_gate(gate, 0.1, (0.0, 0.0), 2.0) == pytest.approx(20e-3, abs=1e-3)


def test_weak_source_swings_by_its_peak():
    model = rectifier.ideal(STORE)
    currents, peaks = records.cycle_table(model, 0.5 * STORE, [STORE], True)
    assert currents[0] == 0.0
    assert peaks[0] == pytest.approx(0.5 * STORE, rel=1e-3)


def test_ungated_stays_enabled():
    gate = Gate(DETECTOR, gated=False)
    gate.step(1e-3, (0.0, 0.0), 2.0)
    assert gate.enabled


RECORD_MODEL = rectifier.ideal(STORE, rpass=80.0, iq=1e-6, vpassive=0.9)


def test_record_charges():
    schedule = ((0.0, 0.2, 2.0, True), (0.2, 1.0, 0.0, False), (1.0, 1.2, 2.0, True))
    gated = records.record(RECORD_MODEL, DETECTOR, True, schedule=schedule)
    ungated = records.record(RECORD_MODEL, DETECTOR, False, schedule=schedule)
    gated_summary = records.summary(gated, schedule)
    ungated_summary = records.summary(ungated, schedule)

    # 1 uA for 0.8 s without gating; gated, 1 uA until the disable delay and
    # 0.1 nA after it
    assert ungated_summary["lost_stopped_uc"] == pytest.approx(0.8, rel=0.01)
    delay = gated_summary["t_disable_s"] - 0.2
    assert gated_summary["lost_stopped_uc"] == pytest.approx(delay + 1e-4 * (0.8 - delay), rel=0.02)
    assert gated_summary["t_enable_s"] == pytest.approx(1.0, abs=2e-3)
    assert math.isnan(ungated_summary["t_disable_s"])
    # the ideal bridge passes 4 f Cp VSTO = 128 uA over 0.4 s of vibration,
    # less the first step, in which the gated bridge is still passive
    assert ungated_summary["harvested_uc"] == pytest.approx(128 * 0.4, rel=0.02)
    assert gated_summary["harvested_uc"] < ungated_summary["harvested_uc"]


def test_record_disables_in_a_weak_stretch():
    # The weak source peaks at 1.0 V, so its nodes sit at 0.6 V, below
    # 0.5 x 2.0 V. EN falls one disable delay into the stretch: the active
    # electrode peak is the ideal bridge's 2.0 V, 7 pF (1.6 V - 1.0 V) / 35 pA
    # = 120 ms, and with the store a little lower the threshold is too.
    schedule = ((0.0, 0.2, 2.0, True), (0.2, 1.0, 0.5, False), (1.0, 1.2, 2.0, True))
    rows = records.record(RECORD_MODEL, DETECTOR, True, schedule=schedule)
    found = records.summary(rows, schedule)
    assert found["t_disable_s"] == pytest.approx(0.2 + 0.12, abs=0.01)
    assert found["t_enable_s"] == pytest.approx(1.0, abs=2e-3)
    records.check_weak(rows, DETECTOR, schedule)

    # with k at a quarter the nodes stay above 0.5 V and EN stays high
    quarter = replace(DETECTOR, fraction=0.25)
    rows = records.record(RECORD_MODEL, quarter, True, schedule=schedule)
    assert math.isnan(records.summary(rows, schedule)["t_disable_s"])
    records.check_weak(rows, quarter, schedule)


def test_record_held_by_conduction_below_k_vsto():
    # At k = 0.95 the nodes (2.0 V peak less 0.4 V) sit below k VSTO while
    # harvesting, and only the conduction in every cycle keeps EN high.
    schedule = ((0.0, 0.5, 2.0, True), (0.5, 0.6, 0.0, False))
    high = replace(DETECTOR, fraction=0.95)
    rows = records.record(RECORD_MODEL, high, True, schedule=schedule)
    falls = records.edges(rows, False)
    assert len(falls) == 1
    assert falls[0] == pytest.approx(0.5 + high.hold, abs=2e-3)


def test_records_command(tmp_path):
    path = tmp_path / parameters.FILE_NAME
    parameters.write(path, VALUES)
    assert records.main([str(path), str(tmp_path / "records")]) == 0
    with open(tmp_path / "records" / "record_summary.csv") as handle:
        rows = {row["case"]: row for row in csv.DictReader(handle)}
    # the gated block disables in the weak stretch at 2 to 4 s
    assert 2.0 < float(rows["gated"]["t_disable_s"]) < 4.0
    assert float(rows["gated"]["t_enable_s"]) == pytest.approx(10.0, abs=2e-3)
    assert math.isnan(float(rows["ungated"]["t_disable_s"]))


def test_records_command_without_parameters_fails(tmp_path):
    assert records.main([str(tmp_path / "none.txt"), str(tmp_path / "records")]) == 1


def test_weak_stretch_that_keeps_en_fails_the_check():
    schedule = ((0.0, 0.2, 2.0, True), (0.2, 1.0, 0.5, False))
    rows = records.record(RECORD_MODEL, DETECTOR, False, schedule=schedule)
    with pytest.raises(records.RecordError, match="weak stretch"):
        records.check_weak(rows, DETECTOR, schedule)

    # A stretch shorter than the 200 ms delay from a node at VSTO is not
    # judged, and one entered with EN already low passes.
    short = ((0.0, 0.2, 2.0, True), (0.2, 0.35, 0.5, False))
    records.check_weak(records.record(RECORD_MODEL, DETECTOR, False, schedule=short),
                       DETECTOR, short)
    after_stop = ((0.0, 0.2, 2.0, True), (0.2, 0.6, 0.0, False), (0.6, 1.0, 0.5, False))
    records.check_weak(records.record(RECORD_MODEL, DETECTOR, True, schedule=after_stop),
                       DETECTOR, after_stop)


def test_record_charge_of_empty_window_fails():
    with pytest.raises(records.RecordError):
        records.charge([(0.0, 0, 2.0, 1, 1.0, 1.0)], 1.0, 2.0)
