# ------------------------------------------------------------------------------
# test_park.py             Known answers for the parked-node draw
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import park  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SUPPLY = 3.3
BASE = 200e-9


def bench_wave(low_steps=(), high_steps=(), spikes=()):
    """VCTL draw of the bench: EN low until 390 ms, forced after it.

    low_steps and high_steps are (start, stop, amps) added to the draw,
    spikes are (time, amps) lasting one microsecond.
    """
    grids = [np.arange(0.0, 0.79 + 1e-9, 10e-6)]
    grids += [np.arange(instant - 1e-6, instant + 2e-6, 0.1e-6) for instant, _ in spikes]
    time = np.unique(np.concatenate(grids))
    enable = np.where(time < 0.39, 0.0, SUPPLY)
    draw = np.where(time < 0.39, 0.0, BASE)
    for start, stop, amps in list(low_steps) + list(high_steps):
        draw += np.where((time >= start) & (time < stop), amps, 0.0)
    for instant, amps in spikes:
        draw += np.where((time >= instant) & (time < instant + 1e-6), amps, 0.0)
    return {"time": time, "i(vvctl)": -draw, "v(en)": enable}


def test_static_draw_with_en_low():
    figures = park.parked(bench_wave(low_steps=[(0.05, 0.10, 400e-9)]), SUPPLY)
    assert figures["ilow_na"] == pytest.approx(400, rel=0.01)
    assert figures["ipark_na"] == pytest.approx(400, rel=0.01)


def test_wake_pulse_with_en_low_is_not_an_en_low_draw():
    # a wake raises EN for 5 ms and the block draws 150 nA meanwhile
    wave = bench_wave(low_steps=[(0.05, 0.10, 2e-9), (0.110, 0.115, 150e-9)])
    wave["v(en)"] = np.where((wave["time"] >= 0.110) & (wave["time"] < 0.115), SUPPLY, wave["v(en)"])
    figures = park.parked(wave, SUPPLY)
    assert figures["ilow_na"] == pytest.approx(2, rel=0.01)


def test_excess_above_the_forced_level():
    figures = park.parked(bench_wave(high_steps=[(0.45, 0.50, 7e-9)]), SUPPLY)
    assert figures["ihigh_na"] == pytest.approx(7, rel=0.01)
    assert figures["ilow_na"] == pytest.approx(0, abs=0.01)


def test_worst_lift_in_both_orders():
    first = park.parked(bench_wave(high_steps=[(0.45, 0.50, 9e-9), (0.58, 0.62, 4e-9)]), SUPPLY)
    second = park.parked(bench_wave(high_steps=[(0.45, 0.50, 4e-9), (0.58, 0.62, 9e-9)]), SUPPLY)
    assert first["ihigh_na"] == pytest.approx(9, rel=0.01)
    assert second["ihigh_na"] == pytest.approx(9, rel=0.01)


def test_worst_of_low_and_high_in_both_orders():
    low = park.parked(bench_wave(low_steps=[(0.05, 0.1, 30e-9)], high_steps=[(0.45, 0.5, 5e-9)]), SUPPLY)
    high = park.parked(bench_wave(low_steps=[(0.05, 0.1, 5e-9)], high_steps=[(0.45, 0.5, 30e-9)]), SUPPLY)
    assert low["ipark_na"] == pytest.approx(30, rel=0.01)
    assert high["ipark_na"] == pytest.approx(30, rel=0.01)


def test_switching_edge_is_not_a_parked_draw():
    # 5 pC, as a switching edge charges 1 pF to 5 V
    figures = park.parked(bench_wave(spikes=[(0.06, 5e-6), (0.46, 5e-6)]), SUPPLY)
    assert figures["ilow_na"] == pytest.approx(0.5, rel=0.02)
    assert figures["ihigh_na"] == pytest.approx(0.5, rel=0.02)


def test_en_that_ignores_force_fails():
    wave = bench_wave()
    wave["v(en)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="force"):
        park.parked(wave, SUPPLY)


def test_short_run_fails():
    wave = {name: values[:1000] for name, values in bench_wave().items()}
    with pytest.raises(measure.MeasureError, match="lifts"):
        park.parked(wave, SUPPLY)


def test_missing_and_garbled_files_fail(tmp_path):
    assert park.main(["--dir", str(tmp_path), "--supply", "3.3"]) == 1
    (tmp_path / "detector_park.dat").write_text((CASES / "garbled.dat").read_text())
    assert park.main(["--dir", str(tmp_path), "--supply", "3.3"]) == 1
