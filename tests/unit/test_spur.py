# ------------------------------------------------------------------------------
# test_spur.py  Phasor difference of the pump spur
# ------------------------------------------------------------------------------
import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import spur  # noqa: E402

F = 250e6
T = 1 / F


def wave(amplitude, phase, cycles=8, drift=0.0, offset=0.35, step=2e-12, harmonic=0.0):
    time = np.arange(0.0, cycles * T + step / 2, step)
    start = time[-1] - 6 * T
    value = (offset + drift * time
             + amplitude * np.cos(2 * np.pi * F * (time - start) + phase)
             + harmonic * np.cos(4 * np.pi * F * time))
    return time, value


def test_phasor_known_amplitude_and_phase():
    time, value = wave(3e-6, 0.7)
    result = spur.phasor(time, value, F, 6)
    assert abs(result) == pytest.approx(3e-6, rel=1e-3)
    assert cmath.phase(result) == pytest.approx(0.7, abs=2e-3)


def test_phasor_ignores_drift_offset_and_harmonic():
    time, value = wave(1e-6, -1.2, drift=2e3, harmonic=5e-6)
    result = spur.phasor(time, value, F, 6)
    assert abs(result) == pytest.approx(1e-6, rel=1e-2)
    time, value = wave(0.0, 0.0, drift=2e3)
    assert abs(spur.phasor(time, value, F, 6)) < 1e-9


def test_contribution_is_the_difference_not_the_sum():
    time, both = wave(1e-6, 0.3)
    base = wave(4e-6, 1.0)[1]
    on = spur.phasor(time, both + base - 0.35, F, 6)
    off = spur.phasor(time, base, F, 6)
    assert spur.contribution(on, off) == pytest.approx(1e-6, rel=2e-3)
    assert spur.contribution(off, on) == pytest.approx(1e-6, rel=2e-3)
    # in anti-phase the magnitudes' difference would say 3 uV smaller, not 1 uV
    anti = spur.phasor(time, wave(1e-6, 0.3 + math.pi)[1] + base - 0.35, F, 6)
    assert spur.contribution(anti, off) == pytest.approx(1e-6, rel=2e-3)


def test_spur_dbc_known():
    # 4 GHz/V, 2.5 mV: 4e9 * 2.5e-3 / 5e8 = 0.02 -> -33.98 dBc
    assert spur.spur_dbc(4e9, 2.5e-3) == pytest.approx(20 * math.log10(0.02), abs=1e-9)
    assert spur.spur_dbc(8e9, 2.5e-6) == pytest.approx(spur.spur_dbc(4e9, 2.5e-6) + 6.0206,
                                                       abs=1e-3)


@pytest.mark.parametrize("args", [(0.0, 1e-6), (4e9, 0.0), (-4e9, 1e-6), (4e9, float("nan"))])
def test_spur_dbc_refuses_non_positive(args):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(*args)


def test_phasor_garbled_or_short_input_fails():
    time, value = wave(1e-6, 0.0)
    bad = value.copy()
    bad[10] = np.nan
    for t, v, cycles in [(time, bad, 6), (time[::-1], value, 6), (time[:10], value[:10], 6),
                         (time, value[:-1], 6), (time, value, 20), (time, value, 2.5),
                         ([], [], 6), (None, value, 6)]:
        with pytest.raises(spur.SpurError):
            spur.phasor(t, v, F, cycles)


def test_contribution_refuses_non_finite():
    with pytest.raises(spur.SpurError):
        spur.contribution(complex(float("nan"), 0), 1e-6 + 0j)
    with pytest.raises(spur.SpurError):
        spur.contribution(1e-6, 1e-6 + 0j)


def test_resolved_takes_the_larger_both_ways():
    assert spur.resolved(1e-6, 1e-8) == (1e-6, True)
    assert spur.resolved(1e-8, 1e-6) == (1e-6, False)
    assert spur.resolved(1.5e-7, 1e-7) == (1.5e-7, False)
    for bad in [(float("nan"), 1e-7), (1e-7, float("inf")), (-1e-7, 1e-7)]:
        with pytest.raises(spur.SpurError):
            spur.resolved(*bad)


# ------------------------------------------------------------------------------
# timing from the reference edge, the replayed ripple and the two benches combined
# ------------------------------------------------------------------------------
ORIGIN = spur.REF_DELAY_S
STOP = ORIGIN + (spur.WARM_CYCLES + spur.CYCLES) * T


def run_time(step=2e-12):
    return np.arange(0.0, STOP + step / 2, step)


def ripple_wave(time, parts, drift=0.0, level=0.35):
    """level + drift + sum of (harmonic, amplitude, phase) cosines timed from ORIGIN."""
    value = level + drift * time
    for k, amplitude, phase in parts:
        value = value + amplitude * np.cos(2 * np.pi * k * F * (time - ORIGIN) + phase)
    return value


def test_phasor_phase_from_the_origin_and_a_factor_of_two_fails():
    time = run_time()
    value = ripple_wave(time, [(1, 5e-6, 0.4)])
    result = spur.phasor(time, value, F, 6, ORIGIN)
    assert abs(result) == pytest.approx(5e-6, rel=1e-3)
    assert cmath.phase(result) == pytest.approx(0.4, abs=2e-3)
    assert abs(result) != pytest.approx(2 * 5e-6, rel=0.3)
    assert abs(result) != pytest.approx(5e-6 / 2, rel=0.3)
    # 100 ps later is 0.157 rad of lag at 250 MHz, not lead
    later = spur.phasor(time, ripple_wave(time - 100e-12, [(1, 5e-6, 0.4)]), F, 6, ORIGIN)
    assert cmath.phase(later) == pytest.approx(0.4 - 2 * np.pi * F * 100e-12, abs=2e-3)


def test_phasor_origin_window_is_whole_periods_after_it():
    # a run stopping 1 ns past a whole period reads the same cycles' phase from the origin
    time = np.arange(0.0, STOP + 1e-9, 2e-12)
    value = ripple_wave(time, [(1, 3e-6, -0.9)], drift=1e3)
    result = spur.phasor(time, value, F, 6, ORIGIN)
    assert cmath.phase(result) == pytest.approx(-0.9, abs=2e-3)
    assert abs(result) == pytest.approx(3e-6, rel=1e-2)
    with pytest.raises(spur.SpurError):
        spur.phasor(time, value, F, 6, float("nan"))
    with pytest.raises(spur.SpurError):
        spur.phasor(time, value, F, 9, ORIGIN)


def test_periodic_ripple_harmonics_and_what_lies_above():
    time = run_time()
    parts = [(1, 40e-6, 0.3), (2, 20e-6, -1.0), (7, 10e-6, 2.0), (40, 8e-6, 0.5)]
    value = ripple_wave(time, parts, drift=5e3)
    coefficients, rest = spur.periodic_ripple(time, value, F, 6, ORIGIN, harmonics=32)
    assert coefficients.shape == (32,)
    for k, amplitude, phase in parts[:3]:
        assert abs(coefficients[k - 1]) == pytest.approx(amplitude, rel=1e-2)
        assert np.angle(coefficients[k - 1]) == pytest.approx(phase, abs=1e-2)
    assert abs(coefficients[2]) < 0.2e-6
    # the 40th harmonic is above the 32 kept: it is the rest, 8 uV peak
    assert rest == pytest.approx(8e-6 / np.sqrt(2), rel=2e-2)


@pytest.mark.parametrize("bad", ["nan", "short", "no_origin", "harmonics"])
def test_periodic_ripple_refuses_garbled_input(bad):
    time = run_time()
    value = ripple_wave(time, [(1, 40e-6, 0.3)])
    args = [time, value, F, 6, ORIGIN]
    options = {}
    if bad == "nan":
        value = value.copy()
        value[500] = np.nan
        args[1] = value
    elif bad == "short":
        args[0], args[1] = time[:1000], value[:1000]
    elif bad == "no_origin":
        args[4] = None
    else:
        options["harmonics"] = 200
    with pytest.raises(spur.SpurError):
        spur.periodic_ripple(*args, **options)


def evaluate(expression, time):
    """A ripple_expression evaluated in Python: numbers, + - * ( ), cos and time only."""
    assert set(expression) <= set("0123456789.e+-*()cos time")
    return eval(expression, {"__builtins__": {}}, {"cos": np.cos, "time": time})


def test_ripple_expression_replays_the_ripple_on_its_edges():
    time = run_time()
    parts = [(1, 40e-6, 0.3), (3, 15e-6, -2.5)]
    value = ripple_wave(time, parts, drift=2e3)
    coefficients, _ = spur.periodic_ripple(time, value, F, 6, ORIGIN, harmonics=8)
    replay = evaluate(spur.ripple_expression(0.3544, coefficients, F, ORIGIN), time)
    expected = ripple_wave(time, parts, level=0.3544)
    assert np.max(np.abs(replay - expected)) < 0.5e-6
    # timed from the wrong edge it would not match
    shifted = evaluate(spur.ripple_expression(0.3544, coefficients, F, ORIGIN + 100e-12), time)
    assert np.max(np.abs(shifted - expected)) > 5e-6
    with pytest.raises(spur.SpurError):
        spur.ripple_expression(0.35, [complex(np.nan, 0)], F, ORIGIN)


def test_combine_known_answer_and_the_floor_both_ways():
    kvco = 6.75e9
    off = cmath.rect(300e-6, 0.2)
    pump = cmath.rect(2e-6, 2.0)
    again = off + cmath.rect(0.1e-6, -1.0)
    figures = spur.combine(kvco, off, off + pump, again)
    assert figures["spur_pfdcp_dbc"] == pytest.approx(spur.spur_dbc(kvco, 2e-6), abs=1e-3)
    assert figures["spur_pump_resolved"] == 1
    assert figures["spur_pump_floor_uv"] == pytest.approx(0.1, rel=1e-6)
    # the converter from the larger of its two runs, in either order
    assert figures["spur_conv_ripple_uv"] == pytest.approx(max(abs(off), abs(again)) * 1e6)
    swapped = spur.combine(kvco, again, again + pump, off)
    assert swapped["spur_conv_ripple_uv"] == pytest.approx(max(abs(off), abs(again)) * 1e6)
    assert figures["spur_fv_dbc"] == pytest.approx(
        spur.spur_dbc(kvco, max(abs(off), abs(again))), abs=1e-9)
    # a floor above the pump's difference sets the pump's figure
    noisy = off + cmath.rect(5e-6, 1.0)
    figures = spur.combine(kvco, off, off + pump, noisy)
    assert figures["spur_pfdcp_dbc"] == pytest.approx(spur.spur_dbc(kvco, 5e-6), abs=1e-3)
    assert figures["spur_pump_resolved"] == 0


def benches(gain=0.05, delay=300e-12, replay_shift=0.0, drift=0.0):
    """A pump bench and a converter bench whose V_CTRL takes gain times V_T's
    ripple, delay later, over a converter ripple of its own."""
    time = run_time()
    vt_parts = [(1, 200e-6, 0.7), (2, 120e-6, -0.4), (5, 60e-6, 1.9)]
    vt = ripple_wave(time, vt_parts, drift=drift)
    pump = {"_vt_wave": {"time": time, "v(vt)": vt, "v(vtb)": ripple_wave(time, [(1, 9e-6, 0.0)])},
            "_vt_drift_mv": 0.01}
    coefficients, _ = spur.periodic_ripple(time, vt, F, 6, ORIGIN)
    replay = evaluate(spur.ripple_expression(0.35, coefficients, F, ORIGIN + replay_shift), time)
    base = ripple_wave(time, [(1, 400e-6, -0.3), (2, 100e-6, 0.1)], level=0.33)
    through = gain * (ripple_wave(time - delay, vt_parts[:1], level=0.0))
    flat = np.full_like(time, 0.35)
    runs = {"off": {"time": time, "v(vctrl)": base, "v(vt)": flat, "v(vtb)": base},
            "on": {"time": time, "v(vctrl)": base + through, "v(vt)": replay, "v(vtb)": base},
            "floor": {"time": time, "v(vctrl)": base + 1e-8 * np.cos(2 * np.pi * F * time),
                      "v(vt)": flat, "v(vtb)": base}}
    return pump, runs


def test_two_benches_combined_known_answer():
    kvco = 6.75e9
    pump, runs = benches(gain=0.05, drift=3e3)
    figures = spur.spur_figures(kvco, pump, runs)
    # 0.05 x 200 uV = 10 uV of V_CTRL: 20 log10(6.75e9 x 1e-5 / 5e8) = -17.4 dBc
    assert figures["spur_pump_ripple_uv"] == pytest.approx(10.0, rel=1e-2)
    assert figures["spur_pfdcp_dbc"] == pytest.approx(20 * math.log10(6.75e9 * 1e-5 / 5e8),
                                                      abs=0.1)
    assert figures["spur_conv_ripple_uv"] == pytest.approx(400.0, rel=1e-3)
    assert figures["spur_vt_ripple_uv"] == pytest.approx(200.0, rel=1e-2)
    assert figures["spur_pump_resolved"] == 1
    # twice the gain is 6 dB more
    doubled = spur.spur_figures(kvco, *benches(gain=0.1))
    assert doubled["spur_pfdcp_dbc"] - figures["spur_pfdcp_dbc"] == pytest.approx(6.02, abs=0.1)


def test_two_benches_refuse_a_mistimed_replay_or_a_missing_run():
    pump, runs = benches(replay_shift=100e-12)
    with pytest.raises(spur.SpurError):
        spur.spur_figures(6.75e9, pump, runs)
    pump, runs = benches()
    del runs["floor"]
    with pytest.raises(spur.SpurError):
        spur.spur_figures(6.75e9, pump, runs)
    pump, runs = benches()
    del runs["on"]["v(vt)"]
    with pytest.raises(spur.SpurError):
        spur.spur_figures(6.75e9, pump, runs)
    pump, runs = benches()
    runs["off"]["v(vctrl)"] = runs["off"]["v(vctrl)"][:-3]
    with pytest.raises(spur.SpurError):
        spur.spur_figures(6.75e9, pump, runs)
    with pytest.raises(spur.SpurError):
        spur.spur_figures(6.75e9, {"_vt_drift_mv": 0.0}, benches()[1])


def test_measure_spur_replays_the_pump_bench_in_the_on_run_alone(monkeypatch, tmp_path):
    pump, runs = benches(gain=0.05)
    calls = {}

    def fake_pump(corner, folder, vt_v, **options):
        calls["pump"] = (vt_v, options)
        return pump

    def fake_run(corner, folder, name, vt_v, vctrl_v, ripple=None, step=spur.STEP_S,
                 levels=None):
        key = name.rsplit("_", 1)[-1]
        calls[key] = (vt_v, vctrl_v, ripple, step, levels)
        return runs[key]

    monkeypatch.setattr(spur.outer, "measure_vt_ripple", fake_pump)
    monkeypatch.setattr(spur, "converter_run", fake_run)
    levels = {"CF4": 1, "L3": 0}
    figures = spur.measure_spur(None, tmp_path, 6.75e9, 0.3544, 0.334, levels=levels)
    # every converter run at the controls given
    assert all(calls[key][4] is levels for key in ("off", "on", "floor"))
    assert calls["pump"][0] == 0.3544 and calls["pump"][1]["ref_start"] == spur.REF_DELAY_S
    assert calls["off"][2] is None and calls["floor"][2] is None
    assert calls["on"][2] is not None and abs(calls["on"][2][0]) == pytest.approx(200e-6, rel=1e-2)
    assert calls["floor"][3] == pytest.approx(spur.STEP_S * 0.95)
    assert calls["off"][3] == spur.STEP_S and calls["on"][3] == spur.STEP_S
    assert calls["on"][:2] == (0.3544, 0.334)
    assert figures["spur_pump_ripple_uv"] == pytest.approx(10.0, rel=1e-2)


def test_spur_core_bench_takes_its_options_from_the_ring_and_the_balance(monkeypatch, tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    import clvf_bench
    import inner
    import ring_div
    seen = {}
    monkeypatch.setattr(ring_div, "measure_ring", lambda corner, folder: {
        "ring_kvco_max_ghz_per_v": 7.0, "ring_vctrl_4g75_v": 0.35, "ring_band_4g75": 20.0})
    monkeypatch.setattr(inner, "measure_balance", lambda corner, folder: {
        "conv_balance_vt_mv": 336.3, "conv_vt_slope_fc_per_mv": 1.3})

    def core(corner, folder, **options):
        seen.update(options)
        return {"spur_pfdcp_dbc": -80.0}

    monkeypatch.setattr(spur, "measure_pump_spur", core)
    monkeypatch.setattr(clvf_bench, "emit", lambda figures, run: None)
    assert clvf_bench.spur_core_bench(None, tmp_path) == {"spur_pfdcp_dbc": -80.0}
    assert seen["kvco_hz_per_v"] == pytest.approx(7.0e9)
    assert seen["vt_v"] == pytest.approx(0.3363) and seen["vctrl_v"] == pytest.approx(0.35)
