# ------------------------------------------------------------------------------
# test_loop.py  Loop bench measurements on waveforms with known answers
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import corner as corners  # noqa: E402
import loop  # noqa: E402

VDD = 0.7
T_REF = loop.T_REF_S


def square(time, freq, delay, high_frac=0.5):
    phase = ((time - delay) * freq) % 1.0
    return np.where((phase < high_frac) & (time >= delay), VDD, 0.0)


def cycles_waveforms(error_s, ratio=19, up_first=True, cycles=12):
    """Reference, divider, ring and pump pulses with a fixed divider edge error."""
    time = np.arange(0.0, (cycles + 1) * T_REF, 1e-12)
    delay = 1e-9
    ref = square(time, 1 / T_REF, delay)
    div = square(time, 1 / T_REF, delay + error_s)
    ring = square(time, ratio / T_REF, delay + error_s - 0.25 * T_REF / ratio)
    width = abs(error_s) + 80e-12
    base = 80e-12
    early = square(time, 1 / T_REF, delay, width / T_REF)
    late = square(time, 1 / T_REF, delay, base / T_REF)
    up, dn = (early, late) if up_first else (late, early)
    return {"time": time, "v(ref)": ref, "v(div)": div, "v(xtop.ring)": ring,
            "v(xtop.xcore.up)": up, "v(xtop.xcore.dn)": dn,
            "i(vdd)": np.full(time.shape, -10e-3)}


def tt_corner():
    return corners.current("tt_0p70v_25c")


def test_pulse_widths_known():
    time = np.arange(0.0, 8e-9, 1e-12)
    value = square(time, 250e6, 1e-9, 0.25)
    widths = loop.pulse_widths(time, value, VDD / 2, [(0.5e-9, 4.5e-9), (4.5e-9, 7.9e-9)])
    assert widths == pytest.approx([1e-9, 1e-9], abs=3e-12)


def test_pulse_widths_empty_window_raises():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(RuntimeError):
        loop.pulse_widths(time, np.zeros_like(time), 0.35, [(2e-9, 3e-9)])


def test_check_cycles_clean_and_power():
    result = loop.check_cycles(cycles_waveforms(30e-12), tt_corner(), 0.5e-9)
    assert result["cycle_faults"] == 0
    assert result["cycles_error_mean_ps"] == pytest.approx(30.0, abs=1.0)
    assert result["power_mw"] == pytest.approx(7.0, rel=1e-3)
    assert result["cycles_up_duty_pct"] == pytest.approx(110e-12 / T_REF * 100, abs=0.05)
    assert result["cycles_dn_duty_pct"] == pytest.approx(80e-12 / T_REF * 100, abs=0.05)


def test_check_cycles_wrong_sign_caught_both_ways():
    late_div_dn_first = cycles_waveforms(30e-12, up_first=False)
    assert loop.check_cycles(late_div_dn_first, tt_corner(), 0.5e-9)["cycles_sign_faults"] == 10
    early_div_up_first = cycles_waveforms(-30e-12, up_first=True)
    assert loop.check_cycles(early_div_up_first, tt_corner(), 0.5e-9)["cycles_sign_faults"] == 10
    early_div_dn_first = cycles_waveforms(-30e-12, up_first=False)
    assert loop.check_cycles(early_div_dn_first, tt_corner(), 0.5e-9)["cycle_faults"] == 0


def test_check_cycles_wrong_count_caught():
    result = loop.check_cycles(cycles_waveforms(30e-12, ratio=18), tt_corner(), 0.5e-9)
    assert result["cycles_count_faults"] == 10


def test_check_cycles_short_run_raises():
    waves = cycles_waveforms(30e-12, cycles=6)
    with pytest.raises(RuntimeError):
        loop.check_cycles(waves, tt_corner(), 0.5e-9)


def test_lock_error_takes_last_twenty():
    time = np.arange(0.0, 40 * T_REF, 1e-12)
    ref = square(time, 1 / T_REF, 1e-9)
    errors = np.concatenate([np.full(15, 500e-12), np.full(20, 12e-12)])
    div = np.zeros_like(time)
    for k, error in enumerate(errors):
        start = 1e-9 + k * T_REF + error
        div[(time >= start) & (time < start + T_REF / 2)] = VDD
    _, worst = loop.lock_error({"time": time, "v(ref)": ref, "v(div)": div}, VDD)
    assert worst == pytest.approx(12e-12, abs=1.5e-12)
    errors[-3] = -40e-12
    div[:] = 0
    for k, error in enumerate(errors):
        start = 1e-9 + k * T_REF + error
        div[(time >= start) & (time < start + T_REF / 2)] = VDD
    _, worst = loop.lock_error({"time": time, "v(ref)": ref, "v(div)": div}, VDD)
    assert worst == pytest.approx(40e-12, abs=1.5e-12)


def test_lock_error_short_run_raises():
    time = np.arange(0.0, 10 * T_REF, 1e-12)
    ref = square(time, 1 / T_REF, 1e-9)
    with pytest.raises(RuntimeError):
        loop.lock_error({"time": time, "v(ref)": ref, "v(div)": ref}, VDD)


def test_pick_band_interpolates_and_refuses():
    ring = {"ring_band_4g75": 3, "_tuning": {3: [(0.15, 4.0e9), (0.55, 5.6e9)]}}
    band, vctrl, _, _ = loop.pick_band(ring)
    assert band == 3
    assert vctrl == pytest.approx(0.15 + 0.4 * 0.75 / 1.6, abs=1e-6)
    ring["_tuning"][3] = [(0.15, 3.0e9), (0.55, 4.5e9)]
    with pytest.raises(RuntimeError):
        loop.pick_band(ring)


def test_divider_start_holds_every_net():
    held = loop.divider_start()
    assert len(held) > 20
    assert all(name.startswith("xtop.xdiv.") for name in held)
    assert "div" not in held and "xtop.xdiv.od" not in held


def test_lock_vt_solves_line_both_signs():
    low = np.full(10, -60e-12)
    high = np.full(10, -100e-12)
    assert loop.lock_vt(low, high, 0.310, 0.313) == pytest.approx(0.310 - 0.0045, abs=1e-6)
    assert loop.lock_vt(-low, -high, 0.310, 0.313) == pytest.approx(0.310 - 0.0045, abs=1e-6)
    assert loop.lock_vt(high, low, 0.313, 0.310) == pytest.approx(0.310 - 0.0045, abs=1e-6)


def test_lock_vt_refuses_flat_short_or_far():
    flat = np.full(10, -60e-12)
    with pytest.raises(RuntimeError):
        loop.lock_vt(flat, flat, 0.310, 0.313)
    with pytest.raises(RuntimeError):
        loop.lock_vt(flat[:2], flat[:2] * 2, 0.310, 0.313)
    with pytest.raises(RuntimeError):
        loop.lock_vt(np.full(10, -600e-12), np.full(10, -610e-12), 0.310, 0.313)
