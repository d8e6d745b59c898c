# ------------------------------------------------------------------------------
# test_model.py            Known answers for the rectifier model
# ------------------------------------------------------------------------------

import math
import pathlib
import sys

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
    "vfall_v": 0.7, "istandby_na": 0.1,
}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / parameters.FILE_NAME
    parameters.write(path, VALUES)
    assert parameters.read(path) == pytest.approx(VALUES)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        bench.model_figures(tmp_path / "none.txt")


@pytest.mark.parametrize("case", ["model_parameters_garbled.txt", "model_parameters_short.txt",
                                  "model_parameters_twice.txt", "model_parameters_nan.txt"])
def test_garbled_parameter_file_fails(case):
    with pytest.raises(parameters.ParameterError):
        bench.model_figures(CASES / case)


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
# on 7 pF, first stages flipping at 0.70 V (p) and 0.60 V (n), 0.1 nA standby.
SUPPLY = 3.3
STOP, RAMP, CLEAR, END = 0.0375, 0.0625, 0.0825, 0.0975


def control_wave(sink_p=35e-12, sink_n=40e-12, flip_p=0.070, flip_n=0.072, level=3.0,
                 enable_fall=0.073):
    time = np.linspace(0.0, END, 19501)
    capacitance = 7e-12

    def node(sink, flip):
        values = np.where(time < STOP, level, level - sink / capacitance * (time - STOP))
        ramp = np.interp(time, [RAMP, flip], [np.interp(RAMP, time, values), 0.65])
        values = np.where(time > RAMP, ramp, values)
        return np.where(time > flip, 0.0, values)

    peak_p, peak_n = node(sink_p, flip_p), node(sink_n, flip_n)
    enable = np.where(time < enable_fall, SUPPLY, 0.0)
    return {
        "time": time,
        "v(en)": enable,
        "i(vmctl)": np.where(time < enable_fall, 2e-6, 0.1e-9),
        "v(cref)": 10e-12 / capacitance * time,
        "v(xdet.peak_p)": peak_p,
        "v(xdet.peak_n)": peak_n,
        "v(xdet.first_p)": np.where(time > flip_p, SUPPLY, 0.0),
        "v(xdet.first_n)": np.where(time > flip_n, SUPPLY, 0.0),
    }


def test_control_known_answer():
    found = blocks.control(control_wave(), SUPPLY, STOP, RAMP, CLEAR, END)
    assert found["iq_ua"] == pytest.approx(2.0, rel=1e-3)
    assert found["cpeak_pf"] == pytest.approx(7.0, rel=1e-3)
    assert found["isink_pa"] == pytest.approx(40.0, rel=1e-2)
    assert found["vfall_v"] == pytest.approx(0.65, abs=0.01)
    assert found["vpeak_v"] == pytest.approx(3.0, abs=1e-3)
    assert found["istandby_na"] == pytest.approx(0.1, rel=1e-3)


def test_control_picks_larger_sink_both_orders():
    first = blocks.control(control_wave(sink_p=35e-12, sink_n=40e-12), SUPPLY, STOP, RAMP, CLEAR, END)
    second = blocks.control(control_wave(sink_p=40e-12, sink_n=35e-12), SUPPLY, STOP, RAMP, CLEAR, END)
    assert first["isink_pa"] == pytest.approx(40.0, rel=1e-2)
    assert second["isink_pa"] == pytest.approx(40.0, rel=1e-2)


def test_control_threshold_from_first_flip_both_orders():
    early_p = control_wave(flip_p=0.070, flip_n=0.072)
    early_n = control_wave(flip_p=0.072, flip_n=0.070)
    # the node of the later flip is already below 0.65 V, so a swapped pick
    # would read it lower
    early_n["v(xdet.peak_p)"] = np.where(early_n["time"] > 0.070, 0.3, early_n["v(xdet.peak_p)"])
    early_n["v(xdet.peak_p)"][early_n["time"] > 0.072] = 0.0
    for wave in (early_p, early_n):
        found = blocks.control(wave, SUPPLY, STOP, RAMP, CLEAR, END)
        assert found["vfall_v"] == pytest.approx(0.65, abs=0.01)


def test_control_without_enable_fails():
    wave = control_wave()
    wave["v(en)"] = np.zeros_like(wave["time"])
    with pytest.raises(blocks.BlockError):
        blocks.control(wave, SUPPLY, STOP, RAMP, CLEAR, END)


def test_control_without_flip_fails():
    wave = control_wave()
    wave["v(xdet.first_p)"] = np.zeros_like(wave["time"])
    wave["v(xdet.first_n)"] = np.zeros_like(wave["time"])
    with pytest.raises(blocks.BlockError):
        blocks.control(wave, SUPPLY, STOP, RAMP, CLEAR, END)


# ------------------------------------------------------------------------------
# Detector and records
# ------------------------------------------------------------------------------

DETECTOR = Detector(capacitance=7e-12, sink=35e-12, diode_drop=0.4, threshold=0.7,
                    standby=0.1e-9)


def test_disable_delay_closed_form():
    # 7 pF (2.4 V - 0.4 V - 0.7 V) / 35 pA = 260 ms
    assert DETECTOR.disable_delay(2.4) == pytest.approx(0.26)
    assert DETECTOR.disable_delay(1.0) == 0.0


def test_gate_disables_after_its_delay():
    gate = Gate(DETECTOR)
    assert not gate.enabled
    gate.step(1e-3, (2.4, 2.4))
    assert gate.enabled
    step, elapsed = 1e-3, 0.0
    while gate.enabled:
        gate.step(step, (0.0, 0.0))
        elapsed += step
    assert elapsed == pytest.approx(0.26, abs=2e-3)
    assert gate.nodes == [0.0, 0.0]


def test_weak_source_swings_by_its_peak():
    model = rectifier.ideal(STORE)
    currents, peaks = records.cycle_table(model, 0.5 * STORE, [STORE], True)
    assert currents[0] == 0.0
    assert peaks[0] == pytest.approx(0.5 * STORE, rel=1e-3)


def test_gate_held_by_weak_vibration():
    gate = Gate(DETECTOR)
    for _ in range(2000):
        gate.step(1e-3, (1.2, 1.2))
    assert gate.enabled


def test_ungated_stays_enabled():
    gate = Gate(DETECTOR, gated=False)
    gate.step(1e-3, (0.0, 0.0))
    assert gate.enabled


def test_record_charges():
    model = rectifier.ideal(STORE, rpass=80.0, iq=1e-6, vpassive=0.9)
    schedule = ((0.0, 0.2, 2.0, True), (0.2, 1.0, 0.0, False), (1.0, 1.2, 2.0, True))
    gated = records.record(model, DETECTOR, True, schedule=schedule)
    ungated = records.record(model, DETECTOR, False, schedule=schedule)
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


def test_record_charge_of_empty_window_fails():
    with pytest.raises(records.RecordError):
        records.charge([(0.0, 0, 2.0, 1, 1.0, 1.0)], 1.0, 2.0)
