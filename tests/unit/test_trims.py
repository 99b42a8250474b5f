# ------------------------------------------------------------------------------
# test_trims.py  Known-answer tests for the trim blocks' benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

import trims  # noqa: E402

VDD = 0.7


def ideal_taps(vdd=VDD, step=1 / 105):
    return [vdd / 2 + (k - 7.5) * step * vdd for k in range(16)]


# vref taps

def test_taps_known():
    out = trims.tap_figures(range(16), ideal_taps(), VDD)
    assert out["vref_tap_step_mv"] == pytest.approx(6.6667, rel=1e-4)
    assert out["vref_tap_span_mv"] == pytest.approx(100.0, rel=1e-6)
    assert out["vref_tap_max_error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_taps_double_step_and_error():
    doubled = [VDD / 2 + (k - 7.5) * 2 / 105 * VDD for k in range(16)]
    out = trims.tap_figures(range(16), doubled, VDD)
    assert out["vref_tap_step_mv"] == pytest.approx(13.333, rel=1e-4)
    assert out["vref_tap_max_error_mv"] == pytest.approx(50.0, rel=1e-4)
    # one tap 2 mV off, at either end
    for index in (0, 15):
        taps = ideal_taps()
        taps[index] += 0.002
        assert trims.tap_figures(range(16), taps, VDD)["vref_tap_max_error_mv"] == pytest.approx(2.0)


def test_taps_reversed_order_same():
    out = trims.tap_figures(list(range(16))[::-1], ideal_taps()[::-1], VDD)
    assert out["vref_tap_span_mv"] == pytest.approx(100.0, rel=1e-6)


def test_taps_garbled():
    taps = ideal_taps()
    taps[3] = float("nan")
    with pytest.raises(trims.BenchError):
        trims.tap_figures(range(16), taps, VDD)
    with pytest.raises(trims.BenchError):
        trims.tap_figures(range(15), ideal_taps()[:15], VDD)
    with pytest.raises(trims.BenchError):
        trims.tap_figures([0] * 16, ideal_taps(), VDD)


# OTA2 gain table

def test_gain_table_known():
    out = np.linspace(0.1, 0.6, 51)
    gain = 30.0
    diff = -(out - 0.35) / gain            # inverting input above VCM pulls OUT down
    levels, gains = trims.gain_table(out, diff)
    assert levels[0] == pytest.approx(0.11)
    assert np.allclose(gains, 30.0)
    _, gains = trims.gain_table(out, diff / 2)
    assert np.allclose(gains, 60.0)


def test_gain_reach_whole_range_when_the_gain_holds():
    levels = np.linspace(0.15, 0.55, 81)
    assert trims.gain_reach(levels, np.full(81, 30.0), 0.35) == pytest.approx((0.15, 0.55))


def test_gain_reach_stops_where_the_gain_falls_on_either_side():
    levels = np.linspace(0.15, 0.55, 81)
    # gain 100 at mid, falling 400 a volt toward the top: 20 at 0.55 - 0.2 + 0.2 = 0.55
    top = 100.0 - 400.0 * np.clip(levels - 0.35, 0.0, None)
    assert trims.gain_reach(levels, top, 0.35) == pytest.approx((0.15, 0.55), abs=1e-9)
    top = 100.0 - 800.0 * np.clip(levels - 0.35, 0.0, None)      # 20 at 0.45
    assert trims.gain_reach(levels, top, 0.35) == pytest.approx((0.15, 0.45), abs=1e-9)
    bottom = top[::-1]                                              # 20 at 0.25
    assert trims.gain_reach(levels, bottom, 0.35) == pytest.approx((0.25, 0.55), abs=1e-9)
    # twice the slope, half the reach
    top = 100.0 - 1600.0 * np.clip(levels - 0.35, 0.0, None)
    assert trims.gain_reach(levels, top, 0.35)[1] == pytest.approx(0.40, abs=1e-9)


def test_gain_reach_takes_the_first_fall_from_the_middle():
    levels = np.linspace(0.15, 0.55, 81)
    gains = np.full(81, 50.0)
    gains[(levels > 0.395) & (levels < 0.405)] = 10.0     # a dip at 0.40, good beyond
    low, high = trims.gain_reach(levels, gains, 0.35)
    assert low == pytest.approx(0.15)
    assert 0.39 < high < 0.40


def test_gain_reach_rejects_a_dead_middle_or_garbled_table():
    levels = np.linspace(0.15, 0.55, 81)
    with pytest.raises(trims.BenchError):
        trims.gain_reach(levels, np.full(81, 10.0), 0.35)
    with pytest.raises(trims.BenchError):
        trims.gain_reach(levels, np.full(81, 30.0), 0.60)
    with pytest.raises(trims.BenchError):
        trims.gain_reach(levels[::-1], np.full(81, 30.0), 0.35)
    with pytest.raises(trims.BenchError):
        trims.gain_reach(levels, np.full(80, 30.0), 0.35)
    gains = np.full(81, 30.0)
    gains[3] = np.nan
    with pytest.raises(trims.BenchError):
        trims.gain_reach(levels, gains, 0.35)


def test_gain_table_falling_gain_at_end():
    out = np.linspace(0.1, 0.6, 51)
    gain = 100.0 - 150.0 * np.abs(out - 0.35)      # 62.5 at the ends
    diff = -np.cumsum(np.gradient(out) / gain)
    levels, gains = trims.gain_table(out, diff)
    assert np.min(gains) == pytest.approx(62.5 + 150 * 0.01, rel=0.02)
    assert np.argmin(gains) in (0, gains.size - 1)


def test_gain_table_wrong_sign_or_garbled():
    out = np.linspace(0.1, 0.6, 11)
    with pytest.raises(trims.BenchError):
        trims.gain_table(out, (out - 0.35) / 30)
    bad = -(out - 0.35) / 30
    bad[4] = np.inf
    with pytest.raises(trims.BenchError):
        trims.gain_table(out, bad)
    with pytest.raises(trims.BenchError):
        trims.gain_table(out[::-1], -(out[::-1] - 0.35) / 30)


# OTA2 ac figures

def integrator_db(freq, gbw, dc_gain=1e3):
    pole = gbw / dc_gain
    return 20 * np.log10(np.abs(dc_gain / (1 + 1j * freq / pole)))


def test_unity_and_gbw_known():
    freq = np.logspace(3, 10, 281)
    for gbw in (300e6, 600e6):
        db = integrator_db(freq, gbw)
        assert trims.unity_crossing_hz(freq, db) == pytest.approx(gbw, rel=0.01)
        assert trims.gain_bandwidth_hz(freq, db) == pytest.approx(gbw, rel=0.01)


def test_gbw_refuses_flat_or_no_crossing():
    freq = np.logspace(3, 10, 281)
    with pytest.raises(trims.BenchError):
        trims.gain_bandwidth_hz(freq, np.full(freq.size, 20.0))
    with pytest.raises(trims.BenchError):
        trims.unity_crossing_hz(freq, np.full(freq.size, 20.0))
    db = integrator_db(freq, 300e6)
    db[100] = np.nan
    with pytest.raises(trims.BenchError):
        trims.unity_crossing_hz(freq, db)


# os_cmp

def clock_and_output(answers, delay=100e-12, period=4e-9, first=2e-9, vdd=VDD):
    time = np.arange(0, first + len(answers) * period, 1e-12)
    clock = np.where(((time - first) % period < period / 2) & (time >= first), vdd, 0.0)
    out = np.zeros_like(time)
    for index, answer in enumerate(answers):
        start = first + index * period + delay
        out[(time >= start) & (time < start + period)] = vdd if answer else 0.0
    return time, clock, out


def test_decisions_read_each_cycle():
    answers = [True, False, False, True, True, False]
    time, clock, out = clock_and_output(answers)
    edges, read = trims.decisions(time, clock, out, VDD / 2, 3.9e-9)
    assert edges.size == len(answers)
    assert list(read) == answers
    delays = trims.decision_delays(time, clock, out, VDD / 2, 3)
    assert np.allclose(delays, 100e-12, atol=2e-12)


def test_resolved_known():
    sequence = trims.cmp_sequence(VDD)
    right = [d > 0 for _, d in sequence]
    assert trims.resolved_mv(sequence, right) == 0.5
    # wrong at 1 mV at one level: resolved 2 mV even though 0.5 mV came out right
    wrong = list(right)
    index = next(i for i, (cm, d) in enumerate(sequence) if cm == 0.2 and d == -1e-3)
    wrong[index] = not wrong[index]
    assert trims.resolved_mv(sequence, wrong) == 2.0


def test_resolved_fails_at_largest_or_garbled():
    sequence = trims.cmp_sequence(VDD)
    answers = [d < 0 for _, d in sequence]
    with pytest.raises(trims.BenchError):
        trims.resolved_mv(sequence, answers)
    with pytest.raises(trims.BenchError):
        trims.resolved_mv(sequence, answers[:-1])


def test_sequence_covers_range():
    sequence = trims.cmp_sequence(0.665)
    levels = sorted({cm for cm, _ in sequence})
    assert levels[0] == pytest.approx(0.1)
    assert levels[-1] == pytest.approx(0.565)
    assert sum(1 for _, d in sequence if d > 0) == sum(1 for _, d in sequence if d < 0)


def test_pwl_steps():
    text = trims._pwl_steps([0.1, 0.2, 0.3], 2e-9, 4e-9)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    assert np.interp(2e-9, times, levels) == pytest.approx(0.1)
    assert np.interp(6e-9, times, levels) == pytest.approx(0.2)
    assert np.interp(10e-9, times, levels) == pytest.approx(0.3)


# OTA1's trim table

def test_trim_steps_known():
    codes = np.arange(64)
    step, span, largest = trims.trim_steps(codes, -5.0 + (codes - 32) * 1.875)
    assert step == pytest.approx(1.875)
    assert span == pytest.approx(63 * 1.875)
    offsets = (codes - 32) * 1.875
    offsets[40:] += 1.0                       # one step of 2.875 mV
    assert trims.trim_steps(codes, offsets)[2] == pytest.approx(2.875)


def test_trim_steps_refuses_falling_or_garbled():
    codes = np.arange(64)
    with pytest.raises(trims.BenchError):
        trims.trim_steps(codes, -(codes - 32) * 1.875)
    bad = (codes - 32) * 1.875
    bad[10] = np.nan
    with pytest.raises(trims.BenchError):
        trims.trim_steps(codes, bad)
    with pytest.raises(trims.BenchError):
        trims.trim_steps(codes[:63], bad[:63])


def test_steepest_slope_reads_a_known_ramp_either_way():
    time = np.linspace(0, 10e-9, 2001)
    ramp = np.clip((time - 2e-9) * 0.5e9, 0, 0.2)        # 0.5 V/ns, 0.2 V step
    assert trims.steepest_slope(time, ramp, 0, 10e-9) == pytest.approx(0.5e9, rel=0.02)
    assert trims.steepest_slope(time, 0.2 - ramp, 0, 10e-9) == pytest.approx(0.5e9, rel=0.02)
    double = np.clip((time - 2e-9) * 1.0e9, 0, 0.2)
    assert trims.steepest_slope(time, double, 0, 10e-9) == pytest.approx(1.0e9, rel=0.02)


def test_steepest_slope_ignores_a_one_step_glitch():
    time = np.linspace(0, 10e-9, 10001)
    value = np.full_like(time, 0.3)
    value[5000] += 0.05                                   # one sample, 1 ps wide
    assert trims.steepest_slope(time, value, 0, 10e-9) < 0.2 * 0.05 / 1e-12


def test_steepest_slope_refuses_bad_windows():
    time = np.linspace(0, 10e-9, 101)
    value = np.zeros_like(time)
    with pytest.raises(trims.BenchError):
        trims.steepest_slope(time, value, 5e-9, 20e-9)
    with pytest.raises(Exception):
        trims.steepest_slope(time, value[:-1], 0, 5e-9)


# OTA1's offset run's retries
def test_ostrim_sweep_retries_and_orders_a_downward_sweep(monkeypatch, tmp_path):
    tried = []

    def run_deck(corner, folder, name, body, sweep, vectors, options=""):
        tried.append((name, options, sweep))
        if len(tried) < 4:
            raise trims.spice.SimError("operating point lost")
        codes = np.arange(63, -1, -1.0)
        return {"scale": codes, "v(out)": 0.35 + codes * 1e-3, "v(vx)": np.full(64, 0.35),
                "v(os5)": np.where(codes >= 32, 0.7, 0.0)}

    monkeypatch.setattr(trims.spice, "run_deck", run_deck)
    r = trims.ostrim_sweep(None, tmp_path)
    assert [name for name, *_ in tried] == ["trim_ostrim", "trim_ostrim_retry1",
                                            "trim_ostrim_retry2", "trim_ostrim_retry3"]
    assert tried[0][1] == "" and tried[3][2] == "dc Vcode 63 0 -1"
    # rising code order, each value kept with its code
    assert list(r["scale"]) == list(range(64))
    assert r["v(out)"][10] == pytest.approx(0.36)


def test_ostrim_sweep_fails_when_every_attempt_fails(monkeypatch, tmp_path):
    def run_deck(*args, **options):
        raise trims.spice.SimError("operating point lost")

    monkeypatch.setattr(trims.spice, "run_deck", run_deck)
    with pytest.raises(trims.spice.SimError):
        trims.ostrim_sweep(None, tmp_path)
