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


def test_pulse_widths_between_time_points():
    """Two pulses 2.75 ps apart in width on a 2.31 ps grid read 2.75 ps apart
    (summed over whole steps they read equal); a pulse cut by the window's edge
    counts its part inside; the two orders of the pair give opposite signs."""
    time = np.arange(0.0, 3e-9, 2.31e-12)
    rise = 10e-12

    def pulse(t_on, width):
        up = np.clip((time - t_on) / rise, 0, 1)
        down = np.clip((time - t_on - width) / rise, 0, 1)
        return VDD * (up - down)

    a = pulse(0.5003e-9, 100e-12)
    b = pulse(0.5011e-9, 102.75e-12)
    windows = [(0.2e-9, 1.2e-9)]
    wa, wb = (loop.pulse_widths(time, v, VDD / 2, windows)[0] for v in (a, b))
    assert wb - wa == pytest.approx(2.75e-12, abs=0.05e-12)
    assert wa == pytest.approx(100e-12, abs=0.05e-12)
    c = pulse(1.0e-9, 400e-12)
    assert loop.pulse_widths(time, c, VDD / 2, [(1.25e-9, 2e-9)])[0] == pytest.approx(
        150e-12 + rise / 2, abs=0.05e-12)
    # high from the run's start to its first fall
    d = VDD * (1 - np.clip((time - 0.3e-9) / rise, 0, 1))
    assert loop.pulse_widths(time, d, VDD / 2, [(0.0, 1e-9)])[0] == pytest.approx(
        0.3e-9 + rise / 2, abs=0.05e-12)


def test_pulse_widths_window_outside_or_garbled_raises():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(RuntimeError):
        loop.pulse_widths(time, np.zeros_like(time), 0.35, [(1.5e-9, 2.5e-9)])
    # cut to the run: a pulse from 0.8 ns on counts to the run's end only
    late = np.where(time >= 0.8e-9, VDD, 0.0)
    assert loop.pulse_widths(time, late, VDD / 2, [(0.5e-9, 1.5e-9)])[0] == pytest.approx(
        time[-1] - 0.8e-9 + 0.5e-12, abs=0.6e-12)
    with pytest.raises(Exception):
        loop.pulse_widths(time[::-1], np.zeros_like(time), 0.35, [(0.2e-9, 0.5e-9)])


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


def test_check_cycles_power_over_whole_periods_of_unevenly_spaced_points():
    waves = cycles_waveforms(30e-12)
    time = waves["time"]
    # 30 mA in the first tenth of each period, 10 mA the rest: 12 mA on average
    burst = square(time, 1 / T_REF, 1e-9, 0.1) / VDD
    waves["i(vdd)"] = -(10e-3 + 20e-3 * burst)
    # dense points through each burst, one in fifty elsewhere, as a run's steps crowd at edges
    phase = (time - 1e-9) % T_REF
    keep = (phase < 0.45e-9) | (phase > T_REF - 0.05e-9) | (np.arange(time.size) % 50 == 0)
    sparse = {key: value[keep] for key, value in waves.items()}
    assert np.mean(-sparse["i(vdd)"]) > 20e-3           # a mean of the points reads high
    for case in (waves, sparse):
        result = loop.check_cycles(case, tt_corner(), 0.5e-9)
        assert result["power_mw"] == pytest.approx(12e-3 * VDD * 1e3, rel=2e-3)
    # twice the current, twice the power
    double = {**sparse, "i(vdd)": 2 * sparse["i(vdd)"]}
    assert loop.check_cycles(double, tt_corner(), 0.5e-9)["power_mw"] == pytest.approx(
        2 * 12e-3 * VDD * 1e3, rel=2e-3)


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


def test_check_cycles_counts_a_slip_as_a_fault():
    waves = cycles_waveforms(30e-12)
    time = waves["time"]
    extra = (time >= 1e-9 + 5 * T_REF - 1.5e-9) & (time < 1e-9 + 5 * T_REF - 1e-9)
    div = waves["v(div)"].copy()
    div[extra] = VDD
    result = loop.check_cycles({**waves, "v(div)": div}, tt_corner(), 0.5e-9)
    assert result["cycles_slip_faults"] == 1
    assert result["cycle_faults"] == 1
    assert result["cycles_count_faults"] == 0


def test_slip_figures_count_bad_intervals():
    errors = np.full(40, 20e-12)
    waves = settle_waves(errors)
    time = waves["time"]
    extra = (time >= 1e-9 + 7 * T_REF - 1.5e-9) & (time < 1e-9 + 7 * T_REF - 1e-9)
    div = waves["v(div)"].copy()
    div[extra] = VDD
    waves = {**waves, "v(div)": div, "v(vctrl)": np.full(time.shape, 0.33)}
    figures = loop.slip_figures(waves, VDD)
    assert figures["settle_bad_intervals"] == 1
    assert figures["settle_first_bad_interval"] == 7
    with pytest.raises(ValueError):
        loop.lock_error(waves, VDD)


def test_check_cycles_short_run_raises():
    waves = cycles_waveforms(30e-12, cycles=6)
    with pytest.raises(RuntimeError):
        loop.check_cycles(waves, tt_corner(), 0.5e-9)


def settle_waves(errors, cycles=40, vt=None):
    time = np.arange(0.0, cycles * T_REF, 1e-12)
    ref = square(time, 1 / T_REF, 1e-9)
    div = np.zeros_like(time)
    for k, error in enumerate(errors):
        start = 1e-9 + k * T_REF + error
        div[(time >= start) & (time < start + T_REF / 2)] = VDD
    vt = np.full(time.shape, 0.3) if vt is None else vt(time)
    return {"time": time, "v(ref)": ref, "v(div)": div, "v(xcore.vt)": vt}


def test_lock_error_takes_last_twenty():
    errors = np.concatenate([np.full(20, 500e-12), np.full(20, 12e-12)])
    found, _, worst = loop.lock_error(settle_waves(errors), VDD)
    assert found.size == 40
    assert found == pytest.approx(errors, abs=1.5e-12)
    assert worst == pytest.approx(12e-12, abs=1.5e-12)
    errors[-3] = -40e-12
    _, _, worst = loop.lock_error(settle_waves(errors), VDD)
    assert worst == pytest.approx(40e-12, abs=1.5e-12)


def test_lock_error_reads_vt_before_each_reference_edge():
    errors = np.full(40, 20e-12)
    _, vt, _ = loop.lock_error(settle_waves(errors, vt=lambda t: 0.3 + 1e3 * t), VDD)
    edges = 1e-9 + np.arange(40) * T_REF
    assert vt == pytest.approx(0.3 + 1e3 * np.maximum(edges - T_REF / 2, 0.0), abs=1e-9)


def test_lock_error_stopped_or_doubled_divider_fails():
    stopped = np.full(30, 20e-12)
    with pytest.raises(ValueError):
        loop.lock_error(settle_waves(stopped), VDD)
    waves = settle_waves(np.full(40, 20e-12))
    loop.lock_error(waves, VDD)
    twice = square(waves["time"], 2 / T_REF, 1e-9 + 20e-12)
    with pytest.raises(ValueError):
        loop.lock_error({**waves, "v(div)": twice}, VDD)


def test_lock_error_short_run_raises():
    time = np.arange(0.0, 10 * T_REF, 1e-12)
    ref = square(time, 1 / T_REF, 1e-9)
    with pytest.raises(RuntimeError):
        loop.lock_error({"time": time, "v(ref)": ref, "v(div)": ref,
                         "v(xcore.vt)": np.zeros_like(time)}, VDD)


def test_settle_figures_drift_gap_and_offset():
    start = {"band": 7, "vctrl": 0.31, "v_t": 0.300, "vctrl_load_f": 150e-15}
    errors = np.array([0.0, 3e-12, -2e-12, 600e-12, 100e-12, 15e-12])
    figures = loop.settle_figures(errors, np.array([0.300, 0.3001, 0.3, 0.3, 0.301, 0.3042]),
                                  15e-12, start, 0.3010, 2, 0.3012, 5e-6, 8e3)
    assert figures["settle_vt_drift_mv"] == pytest.approx(4.2)
    assert figures["settle_vt_end_gap_mv"] == pytest.approx(3.2)
    # the warm-up's mean 0.2 mV over the balance: 4 ns x 0.2 mV / 40 mV = 20 ps
    assert figures["settle_vt_gap_mv"] == pytest.approx(0.2)
    assert figures["settle_pump_offset_ps"] == pytest.approx(20.0)
    assert figures["step_error_ps"] == pytest.approx(600.0)
    assert figures["settle_warmup_error_max_ps"] == pytest.approx(3.0)
    assert figures["settle_warmup_error_end_ps"] == pytest.approx(-2.0)
    assert figures["settle_vctrl_load_ff"] == pytest.approx(150.0)
    figures = loop.settle_figures(errors, np.array([0.3042, 0.3, 0.3, 0.3, 0.3, 0.300]),
                                  15e-12, start, 0.3010, 2, 0.3009, 5e-6, 16e3)
    assert figures["settle_vt_drift_mv"] == pytest.approx(-4.2)
    assert figures["settle_vt_end_gap_mv"] == pytest.approx(-1.0)
    # 0.1 mV under it with twice the R: -5 ps
    assert figures["settle_pump_offset_ps"] == pytest.approx(-5.0)
    with pytest.raises(RuntimeError):
        loop.settle_figures(errors, errors, 15e-12, start, 0.3010, 5, 0.3009, 5e-6, 8e3)


@pytest.mark.parametrize("current, resistance, gap", [(0.0, 8e3, 1e-4), (5e-6, -8e3, 1e-4),
                                                      (5e-6, 8e3, float("nan"))])
def test_pump_offset_refuses_bad_inputs(current, resistance, gap):
    with pytest.raises(RuntimeError):
        loop.pump_offset_s(gap, current, resistance)


def test_pump_figures_from_the_block_runs():
    current, resistance = loop.pump_figures({"cp_up_ua": 5.2, "cp_dn_ua": 4.8, "lf_r_kohm": 8.1})
    assert current == pytest.approx(5e-6) and resistance == pytest.approx(8.1e3)
    with pytest.raises(RuntimeError):
        loop.pump_figures({"cp_up_ua": 5.2, "lf_r_kohm": 8.1})


def test_warmup_mean_known_answer():
    time = np.linspace(0.0, 100e-9, 1001)
    waves = {"time": time, "v(xcore.vt)": 0.3 + 1e4 * time}
    # a ramp's mean to 60 ns is its value at 30 ns
    assert loop.warmup_mean(waves, "xcore.vt", 60e-9) == pytest.approx(0.3 + 3e-4, abs=1e-9)
    assert loop.warmup_mean(waves, "xcore.vt", 60.05e-9) == pytest.approx(0.3 + 3.0025e-4,
                                                                          abs=1e-9)
    with pytest.raises(RuntimeError):
        loop.warmup_mean(waves, "xcore.vt", 200e-9)


def test_step_comes_after_the_warm_up_mid_low_phase():
    cycle = loop.step_cycle(60e-9)
    assert cycle == 14
    assert loop.step_time(cycle) == pytest.approx(60e-9)
    assert loop.step_cycle(61e-9) == 15
    assert loop.step_time(loop.step_cycle(61e-9)) >= 61e-9
    assert loop.step_cycle(0.0) == 0


def test_model_settling_counts_past_the_models_settling():
    band = loop.SETTLED_BAND_S
    predicted = np.concatenate([np.zeros(15), [60 * band, -30 * band, 5 * band, -1.5 * band],
                                np.full(30, 0.1 * band)])
    figures = loop.model_settling(predicted, 14, predicted.size)
    assert figures["settle_model_settling_cycles"] == 4
    assert figures["settle_cycles_past_model"] == 30


def test_input_capacitance_known_answer_and_sign():
    f_mod, amplitude, farads = 0.5e9, 10e-3, 150e-15
    time = np.linspace(0.0, 18e-9, 18001)
    omega = 2 * np.pi * f_mod
    ring = 50e-6 * np.sin(2 * np.pi * 4.75e9 * time)
    current = farads * amplitude * omega * np.cos(omega * time) + ring + 2e-6
    assert loop.input_capacitance(time, current, amplitude, f_mod, 2e-9) == pytest.approx(
        farads, rel=0.03)
    assert loop.input_capacitance(time, 2 * (current - ring), amplitude, f_mod,
                                  2e-9) == pytest.approx(2 * farads, rel=1e-3)
    with pytest.raises(RuntimeError):
        loop.input_capacitance(time, -current, amplitude, f_mod, 2e-9)
    with pytest.raises(RuntimeError):
        loop.input_capacitance(time, current, amplitude, f_mod, 17.5e-9)
    with pytest.raises(RuntimeError):
        loop.input_capacitance(time, current[:-1], amplitude, f_mod, 2e-9)


def test_settle_body_carries_the_step_and_the_load():
    start = {"volts": np.array([0.15, 0.35, 0.55]), "freqs": np.array([3.6e9, 4.75e9, 5.2e9]),
             "vctrl": 0.35, "levels": dict(loop.CONTROLS), "presets": {"vctrl": 0.35},
             "vctrl_load_f": 150e-15}
    body = loop.settle_body(start, 0.0, True, step=(60e-9, 0.6e-9))
    assert "cin=1.5e-13" in body and "dph=0.150000" in body and "tstep=6.000000000e-08" in body
    assert "ph0=0.750000" in body and "tgate=0" in body
    later = loop.settle_body(start, 120e-9, False)
    assert "dph=0.000000" in later and "t0=1.200000000e-07" in later and ".ic" not in later
    with pytest.raises(RuntimeError):
        loop.settle_body({**start, "vctrl_load_f": float("nan")}, 0.0, True)


def test_write_errors_columns_and_lengths(tmp_path):
    path = tmp_path / "settle_errors.csv"
    loop.write_errors(path, [600e-12, 10e-12], [0.3, 0.301], [590e-12, 12e-12], [0.31, 0.312])
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle,transistor_ps,model_ps,transistor_vt_mv,model_vt_mv"
    assert lines[2] == "1,10.000,12.000,301.0000,312.0000"
    with pytest.raises(RuntimeError):
        loop.write_errors(path, [600e-12], [0.3, 0.301], [590e-12], [0.31])


def test_balance_vt_prefers_the_shift_bench():
    assert loop.balance_vt({"_spur_vtlock_v": 0.31})[0] == pytest.approx(0.31)
    value, source = loop.balance_vt({"_spur_vtlock_v": 0.31, "conv_balance_vt_mv": 305.5})
    assert value == pytest.approx(0.3055)
    assert source == "conv_balance_vt_mv"
    with pytest.raises(KeyError):
        loop.balance_vt({})


def test_code_levels_sets_bits_and_refuses():
    controls = {"EN": 1, **{f"IG{i}": 0 for i in range(4)}, **{f"T{i}": 0 for i in range(4)},
                **{f"CF{i}": 0 for i in range(5)}, **{f"OS{i}": 0 for i in range(6)},
                **{f"L{i}": 0 for i in range(4)}}
    codes = {"band": 9, "igain": 9, "vtrim": 6, "cf": 16, "ostrim": 33, "level": 10}
    levels = loop.code_levels(codes, controls)
    assert [levels[f"L{i}"] for i in range(4)] == [0, 1, 0, 1]
    assert [levels[f"IG{i}"] for i in range(4)] == [1, 0, 0, 1]
    assert [levels[f"T{i}"] for i in range(4)] == [0, 1, 1, 0]
    assert [levels[f"CF{i}"] for i in range(5)] == [0, 0, 0, 0, 1]
    assert [levels[f"OS{i}"] for i in range(6)] == [1, 0, 0, 0, 0, 1]
    assert levels["EN"] == 1
    with pytest.raises(RuntimeError):
        loop.code_levels({**codes, "vtrim": 16}, controls)
    with pytest.raises(RuntimeError):
        loop.code_levels({k: v for k, v in codes.items() if k != "ostrim"}, controls)
    with pytest.raises(RuntimeError):
        loop.code_levels({k: v for k, v in codes.items() if k != "level"}, controls)
    with pytest.raises(RuntimeError):
        loop.code_levels(codes, {k: v for k, v in controls.items() if k != "T3"})


def edges(period, count, first):
    return first + period * np.arange(count)


def test_first_real_edge_skips_short_counts():
    ring = edges(T_REF / 19, 19 * 4, 0.05e-9)
    # a false edge after 5 ring edges, then whole counts
    own = np.array([0.02e-9, ring[5] + 20e-12, ring[24] + 20e-12, ring[43] + 20e-12])
    assert loop.first_real_edge(own, ring) == 2
    own = np.array([ring[3] + 20e-12, ring[22] + 20e-12])
    assert loop.first_real_edge(own, ring) == 1
    with pytest.raises(RuntimeError):
        loop.first_real_edge(np.array([ring[3], ring[15], ring[30]]) + 20e-12, ring)
    with pytest.raises(RuntimeError):
        loop.first_real_edge(np.array([ring[3]]), ring)


def start_waves(false_div):
    """A held divider: its own output makes a false edge at 0.1 ns and a short count
    after it; DIV shows them only when not held."""
    time = np.arange(0.0, 12e-9, 1e-12)
    ring_period = T_REF / 19
    ring = square(time, 1 / ring_period, 0.05e-9)
    ring_edges = 0.05e-9 + ring_period * np.arange(60)
    short = ring_edges[12] + 20e-12
    first_real = short + T_REF
    own = np.where((time >= 0.1e-9) & (time < 1.0e-9), VDD, 0.0)
    own = np.maximum(own, square(time, 1 / T_REF, short))
    div = own.copy() if false_div else square(time, 1 / T_REF, first_real + 30e-12)
    ref = square(time, 1 / T_REF, first_real - 30e-12)
    return {"time": time, "v(ref)": ref, "v(div)": div, "v(xtop.xdiv.oc)": own,
            "v(xtop.ring)": ring}, short, first_real


def test_start_check_finds_false_edges():
    waves, _, first_real = start_waves(false_div=False)
    first = loop.start_check(waves, VDD, first_real - 30e-12, 3e-9)
    assert first["start_false_edges"] == 0
    assert first["start_first_count"] == 19
    assert first["start_first_div_ns"] == pytest.approx((first_real + 30e-12) * 1e9, abs=2e-3)
    waves, _, first_real = start_waves(false_div=True)
    assert loop.start_check(waves, VDD, first_real - 30e-12, 3e-9)["start_false_edges"] == 2


def test_start_check_missing_first_edge_is_a_fault():
    waves, _, first_real = start_waves(false_div=False)
    late = square(waves["time"], 1 / T_REF, first_real + T_REF + 30e-12)
    assert loop.start_check({**waves, "v(div)": late}, VDD, first_real, 3e-9)[
        "start_false_edges"] == 1


def test_release_time_in_the_low_phase_before_the_real_edge():
    waves, short, first_real = start_waves(false_div=False)
    edge, release = loop.release_time(waves, VDD)
    assert edge == pytest.approx(first_real, abs=2e-12)
    fall = short + T_REF / 2
    assert release == pytest.approx((fall + first_real) / 2, abs=5e-12)


def test_hold_line_only_when_asked():
    assert loop.hold_line(None, 0.0) == ""
    line = loop.hold_line(2e-9, 20e-9)
    assert line.startswith("Bhold div 0 I = ")
    assert "2.000000000e-09" in line and "2.000000000e-08" in line


def test_model_input_runs_cover_the_models_figures():
    import blocks
    from model import params
    runs = set(blocks.MODEL_INPUT_RUNS) | {"ring", "converter"}
    for key in params.REQUIRED_FIGURES:
        assert blocks.figure_run(key) in runs, f"{key} comes from no run the loop bench makes"


def test_figure_run_takes_the_longest_prefix():
    import blocks
    assert blocks.figure_run("conv_qd_pc") == "converter"
    assert blocks.figure_run("conv_k_fc_per_ns") == "shift"
    assert blocks.figure_run("ota1_slew_v_per_ns") == "sum_step"
    assert blocks.figure_run("ota1_gbw_mhz") == "ota1"
    assert blocks.figure_run("li_sum_pf") == "sum_step"
    assert blocks.figure_run("li_tau2_ns") == "loop_int"
    assert blocks.figure_run("nothing_known") is None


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


def test_calibration_figures_known_and_missing():
    import blocks
    figures = {"conv_vx_mv": 350.0, "_tuning": {8: [(0.15, 4e9), (0.55, 5.6e9)]},
               "_li_igain_gains": [1.0] * 16, "conv_qt_pc": 1.0, "conv_qd_pc": 7.0,
               "conv_vt_mv": 350.0}
    table, missing = blocks.calibration_figures(tt_corner(), figures)
    assert table["vt_gain_per_v"] == pytest.approx(1.0 / (7.0 * 0.35))
    assert table["vx_v"] == pytest.approx(0.35)
    assert table["vdd_v"] == pytest.approx(0.7)
    absent = " ".join(missing)
    for key in ("vref_taps_v", "vt_balance_v", "ota1_offset_mv_by_code", "cf_dratio_by_code"):
        assert key in absent
    figures.update({"conv_ratio_cf0": 0.95, "conv_ratio_cf16": 1.01, "conv_ratio_cf31": 1.07})
    table, _ = blocks.calibration_figures(tt_corner(), figures)
    assert table["cf_dratio_by_code"] == pytest.approx({0: -0.06, 16: 0.0, 31: 0.06})
    codes, reason = blocks.calibration_codes(tt_corner(), figures, 19)
    assert codes is None and "vt_balance_v" in reason
    # the converter bench's lock value at C_F 16 and level 8, never the core's
    # balance, which runs at the codes this calibration picks
    table, _ = blocks.calibration_figures(tt_corner(), {**figures, "_spur_vtlock_v": 0.36})
    assert table["vt_balance_v"] == pytest.approx(0.36)
    table, _ = blocks.calibration_figures(tt_corner(), {**figures, "_spur_vtlock_v": 0.36,
                                                        "conv_balance_vt_mv": 340.0})
    assert table["vt_balance_v"] == pytest.approx(0.36)
    table, missing = blocks.calibration_figures(tt_corner(), {**figures,
                                                              "conv_balance_vt_mv": 340.0})
    assert "vt_balance_v" not in table and "_spur_vtlock_v" in " ".join(missing)
    offsets = [(code - 32.5) * 1.9 for code in range(64)]
    table, missing = blocks.calibration_figures(
        tt_corner(), {**figures, "_ota1_offset_mv_by_code": offsets})
    assert table["ota1_offset_mv_by_code"] == pytest.approx(offsets)
    assert "ota1_offset_mv_by_code" not in " ".join(missing)


def test_spur_rows_printed_by_the_block_benches():
    """The detector-and-pump bench prints spur_pfdcp_dbc and the converter bench
    spur_fv_dbc under the rows' own names; the core's spur run is no model-bench run."""
    import blocks
    result = blocks.renamed("vt_ripple", {"vt_ripple_uv": 1.0, "spur_pfdcp_dbc": -100.0})
    assert result == {"vt_ripple_uv": 1.0, "spur_pfdcp_dbc": -100.0}
    result = blocks.renamed("converter", {"spur_fv_dbc": -47.0, "conv_qd_pc": 7.0})
    assert result == {"spur_fv_dbc": -47.0, "conv_qd_pc": 7.0}
    names = [name for name, *_ in blocks.BLOCK_RUNS]
    assert "vt_ripple" in names and "spur" not in names


def test_idle_phase_generators_hold_both_latches_reset():
    presets = loop.idle_phase_generators(0.7)
    assert presets["xcore.xconv.dq"] == 0.0 and presets["xcore.xconv.dqb"] == 0.7
    assert presets["xcore.xconv.rq"] == 0.0 and presets["xcore.xconv.rqb"] == 0.7


def test_node_table_reads_values_and_refuses_garbled(tmp_path):
    log = tmp_path / "op.log"
    table = ("Initial Transient Solution\n--------------------------\n\n"
             "Node                                   Voltage\n----                                   -------\n"
             "xcore.xint.x1.y                       0.282758\n"
             "xcore.xint.x2.g6                      0.354054\n"
             "vdd#branch                         -0.00389207\n\n")
    log.write_text(table)
    values = loop.node_table(log)
    assert values["xcore.xint.x1.y"] == pytest.approx(0.282758)
    assert values["xcore.xint.x2.g6"] == pytest.approx(0.354054)
    log.write_text(table.replace("0.282758", "nan?x"))
    with pytest.raises(Exception):
        loop.node_table(log)
    log.write_text("no table here\n")
    with pytest.raises(Exception):
        loop.node_table(log)


def test_stand_in_gains_above_and_below_the_preset():
    start = {"volts": np.array([0.15, 0.55]), "freqs": np.array([4.0e9, 5.6e9]), "vctrl": 0.35}
    above, below = loop.stand_in_gains(start)
    assert above == pytest.approx(4e9) and below == pytest.approx(4e9)
    start = {"volts": np.array([0.15, 0.35, 0.55]), "freqs": np.array([3.6e9, 4.6e9, 5.2e9]),
             "vctrl": 0.35}
    above, below = loop.stand_in_gains(start)
    assert above == pytest.approx(3e9) and below == pytest.approx(5e9)
    with pytest.raises(RuntimeError):
        loop.stand_in_gains({**start, "vctrl": 0.55})


def test_at_gain_code_scales_tau2_by_the_measured_gain():
    gains = [1.07 ** (code - 8) for code in range(16)]
    figures = {"li_tau2_ns": 15.0, "_li_igain_gains": gains}
    assert loop.at_gain_code(figures, None)["li_tau2_ns"] == 15.0
    assert loop.at_gain_code(figures, {"igain": 8})["li_tau2_ns"] == 15.0
    # a lower code is a lower gain: tau_2 grows
    assert loop.at_gain_code(figures, {"igain": 2})["li_tau2_ns"] == pytest.approx(15.0 * 1.07 ** 6)
    assert loop.at_gain_code(figures, {"igain": 10})["li_tau2_ns"] == pytest.approx(15.0 / 1.07 ** 2)
    with pytest.raises(RuntimeError):
        loop.at_gain_code({**figures, "_li_igain_gains": gains[:15]}, {"igain": 2})


def fake_calibration_chains(calls):
    """The calibration's block runs replaced by canned figures, in two chains."""
    def band_tuning():
        return {band: [(0.15, 9.0e9 - 0.2e9 * band), (0.55, 10.6e9 - 0.2e9 * band)]
                for band in range(32)}

    def run(name, figures):
        def function(corner, folder):
            calls.append(name)
            return dict(figures)
        return name, function, f"{name}: canned"

    return (
        (run("ring", {"_tuning": band_tuning(), "ring_band_4g75": 22}),
         run("loop_int", {"_li_igain_gains": [1.07 ** (code - 8) for code in range(16)]}),
         run("ostrim", {"_ota1_offset_mv_by_code": [(code - 32.5) * 1.9 for code in range(64)]}),
         run("vref", {"_vref_taps_v": [0.35 + (tap - 7.5) * 0.00667 for tap in range(16)]})),
        (run("converter", {"conv_vx_mv": 350.0, "conv_qt_pc": 0.34, "conv_qd_pc": 3.78,
                           "conv_vt_mv": 358.0, "_spur_vtlock_v": 0.36, "spur_fv_dbc": -40.0}),
         run("cf_trim", {"conv_ratio_cf0": 0.94, "conv_ratio_cf16": 1.0,
                         "conv_ratio_cf31": 1.06}),
         run("level_trim", {"_level_dratio_by_code": {0: 0.424, 8: 0.0, 15: -0.371}})),
    )


def test_loop_preset_runs_calibrates_then_balances_at_the_codes(monkeypatch, tmp_path):
    import blocks
    import inner
    calls, printed, balance_args = [], [], {}
    monkeypatch.setattr(blocks, "CALIBRATION_CHAINS", fake_calibration_chains(calls))

    def balance(corner, folder, vt_guess=None, levels=None):
        balance_args.update(vt_guess=vt_guess, levels=dict(levels))
        return {"conv_balance_vt_mv": vt_guess * 1e3 + 1.0, "conv_vt_slope_fc_per_mv": 1.5,
                "_balance_runs": []}

    monkeypatch.setattr(inner, "measure_balance", balance)
    presets = blocks.loop_preset_runs(tt_corner(), tmp_path,
                                      lambda figures, run: printed.append((run, figures)))
    assert sorted(calls) == sorted(["ring", "loop_int", "ostrim", "vref", "converter", "cf_trim",
                                    "level_trim"])
    assert codes_level_pins(presets)
    codes = presets["_cal_codes"]
    # the converter bench's lock value stands in for the core's balance at code 16
    assert codes["vt_lock_v"] == pytest.approx(
        0.36 - (codes["cf"] - 16) * 0.06 / 15.5 * 1.0 / (0.34 / (3.78 * 0.358)), rel=0.05)
    assert balance_args["vt_guess"] == pytest.approx(codes["vt_lock_v"] - 2e-3)
    levels = balance_args["levels"]
    assert [levels[f"CF{i}"] for i in range(5)] == [(codes["cf"] >> i) & 1 for i in range(5)]
    assert [levels[f"IG{i}"] for i in range(4)] == [(codes["igain"] >> i) & 1 for i in range(4)]
    assert levels["PLLEN"] == 0 and presets["_cal_levels"] == levels
    assert presets["conv_balance_vt_mv"] == pytest.approx(codes["vt_lock_v"] * 1e3 - 1.0)
    emitted = {key for _, figures in printed for key in figures}
    assert "spur_fv_dbc" not in emitted and "cal_igain" in emitted


def codes_level_pins(presets):
    """The balance's levels carry the calibration's level code on L0..L3."""
    code, levels = presets["_cal_codes"]["level"], presets["_cal_levels"]
    return [levels[f"L{i}"] for i in range(4)] == [(code >> i) & 1 for i in range(4)]


def test_loop_preset_runs_refuse_without_the_calibration(monkeypatch, tmp_path):
    import blocks
    chains = fake_calibration_chains([])
    broken = (chains[0][:3], chains[1])  # no vref run: the taps are missing
    monkeypatch.setattr(blocks, "CALIBRATION_CHAINS", broken)
    with pytest.raises(RuntimeError, match="vref_taps_v"):
        blocks.loop_preset_runs(tt_corner(), tmp_path, lambda figures, run: None)


def test_loop_model_runs_shift_at_the_codes_and_no_preset_run_twice(monkeypatch, tmp_path):
    import blocks
    calls, shift_options = [], {}

    def fake(name):
        def function(corner, folder, **options):
            calls.append(name)
            if name == "shift":
                shift_options.update(options)
            return {f"{name}_figure": 1.0}
        return function

    runs = [(name, fake(name), None, f"{name}: canned") for name, *_ in blocks.BLOCK_RUNS]
    monkeypatch.setattr(blocks, "BLOCK_RUNS", runs)
    presets = {"_cal_levels": {"CF4": 1, "IG1": 1}, "conv_balance_vt_mv": 346.0}
    figures = blocks.loop_model_runs(tt_corner(), tmp_path, lambda f, run: None, presets)
    assert shift_options["levels"] == {"CF4": 1, "IG1": 1}
    assert shift_options["balance"] is presets
    assert "loop_int" not in calls and "converter" not in calls
    # the damping pump ran with the presets (its bias nodes' levels)
    assert set(calls) == set(blocks.MODEL_INPUT_RUNS) - {"loop_int", "dpump"}
    assert figures["conv_balance_vt_mv"] == 346.0 and figures["ota1_figure"] == 1.0


def test_run_from_the_release_against_its_own_model(monkeypatch, tmp_path):
    """The settling run's plumbing with stand-in runs: a run that is the model's own
    answer, from the same release, warm-up and step, agrees with it and meets the
    settling check; the figures name the step and the pump's offset."""
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
    from model import nominal, timedomain
    params = nominal()
    volts = np.array([0.15, params.v_ctrl0_v, 0.55])
    freqs = 4.75e9 + params.k_o_hz_per_v * (volts - params.v_ctrl0_v)
    start = {"band": 8, "vctrl": params.v_ctrl0_v, "volts": volts, "freqs": freqs,
             "v_t": params.v_t_lock_v, "levels": dict(loop.CONTROLS), "presets": {},
             "codes": None, "source": "stand-ins"}
    after = loop.step_cycle()
    floor = after + 1 + loop.AFTER_STEP_CYCLES
    # the run's length is the model's, asked for once the block runs are in
    cycles = loop.run_length(params, start, after, floor)
    predicted = timedomain.settle(params.with_changes(k_o_below_hz_per_v=params.k_o_hz_per_v),
                                  0.0, cycles, v_t_start_v=params.v_t_lock_v,
                                  step=(after + 1, loop.STEP_S))
    waves = settle_waves(predicted["error_s"], cycles=cycles)
    sample = 1e-9 + np.arange(cycles) * T_REF - T_REF / 2
    waves["v(xcore.vt)"] = np.interp(waves["time"], sample, predicted["v_t_v"])
    waves["v(vctrl)"] = np.full(waves["time"].shape, params.v_ctrl0_v)
    # a converter with no net charge in any cycle and no charge slope: its balance is V_T
    waves["v(xcore.sum)"] = np.full(waves["time"].shape, 0.353)
    waves["v(xcore.xint.v1)"] = np.full(waves["time"].shape, 0.35)
    asked = {}

    def settle_run(corner, folder, start_, length, step_after, probes, more_cycles=None):
        asked.update(length=length, step_after=step_after, probes=probes,
                     planned=more_cycles())
        return waves

    monkeypatch.setattr(loop, "start_state", lambda measured, corner: start)
    monkeypatch.setattr(loop, "ring_input_load", lambda *args: 12e-15)
    monkeypatch.setattr(loop, "ota_state", lambda *args: ({}, {"vctrl", "xcore.vt"}))
    monkeypatch.setattr(loop, "settle_run", settle_run)
    monkeypatch.setattr(loop, "cycles_run", lambda *args: {"cycle_faults": 0})
    measured = {"conv_balance_vt_mv": params.v_t_lock_v * 1e3, "cp_up_ua": 5.0,
                "cp_dn_ua": 5.0, "lf_r_kohm": 8.0, "conv_vt_slope_fc_per_mv": 1.5,
                "_shift_dt_s": np.array([-0.5e-9, 0.0, 0.5e-9]),
                "_shift_charge_c": np.zeros(3), "dp_up_ua": 0.0, "dp_dn_ua": 0.0,
                "_dp_nodes_v": {"pg": 0.4}}
    printed = {}
    figures = loop.run(tt_corner(), tmp_path, measured,
                       lambda values, run: printed.update(values), lambda figures: params)
    assert asked == {"length": floor, "step_after": after, "probes": [], "planned": cycles}
    assert printed["settle_cycles"] == cycles
    assert printed["step_error_ps"] == pytest.approx(600.0, abs=2.0)
    assert printed["settle_vctrl_load_ff"] == pytest.approx(12.0)
    assert abs(printed["settle_pump_offset_ps"]) < 1.0
    last = 1e-9 + np.arange(cycles - loop.LAST_CYCLES - 1, cycles - 1) * T_REF - T_REF / 2
    expected = np.mean(np.interp(last, sample, predicted["v_t_v"])) - params.v_t_lock_v
    assert printed["settle_balance_gap_mv"] == pytest.approx(expected * 1e3, abs=2e-4)
    assert printed["settle_balance_offset_ps"] == pytest.approx(
        loop.pump_offset_s(printed["settle_balance_gap_mv"] * 1e-3, 5e-6, 8e3) * 1e12)
    assert printed["model_error_pct"] < 1.0
    assert figures["settle_cycles_past_model"] >= loop.LAST_CYCLES
    assert (tmp_path / "settle_errors.csv").exists() and (tmp_path / "settle_nodes.csv").exists()


def test_signed_slope_at_zero_is_the_chord_either_side_in_both_signs():
    shifts = np.array([-1e-9, -0.5e-9, 0.0, 0.5e-9, 1e-9])
    charges = np.array([2.0, 1.5, 0.0, -1.9, -3.2]) * 1e-15
    assert loop.signed_slope_at_zero(shifts, charges) == pytest.approx(-3.4e-6)
    assert loop.signed_slope_at_zero(shifts, -charges) == pytest.approx(3.4e-6)
    # without a point at zero, the nearest either side
    assert loop.signed_slope_at_zero(shifts[[0, 1, 3, 4]], charges[[0, 1, 3, 4]]) == \
        pytest.approx(-3.4e-6)


@pytest.mark.parametrize("shifts, charges", [
    ([0.0, 0.5e-9, 1e-9], [0.0, -1e-15, -2e-15]),         # nothing below zero
    ([-1e-9, -0.5e-9, 0.0], [1e-15, 0.5e-15, 0.0]),       # nothing above zero
    ([-0.5e-9, 0.5e-9, 0.0], [1e-15, -1e-15, 0.0]),       # not rising
    ([-0.5e-9, 0.5e-9], [1e-15]),                         # garbled
    ([-0.5e-9, 0.5e-9], [1e-15, np.nan]),                 # not finite
])
def test_signed_slope_at_zero_refuses_one_sided_or_garbled(shifts, charges):
    with pytest.raises(RuntimeError):
        loop.signed_slope_at_zero(shifts, charges)


# a converter whose net charge per cycle is s (V_T - V_IN) + k e: its balance is V_IN
V_IN = 0.348117
S_CT = 1.5e-15 / 1e-3          # 1.5 fC/mV
K_PHASE = -3.5e-6              # -3.5 fC/ns
C_I1, C_S = 40e-12, 240e-12


def charge_waves(errors, v_t=0.3483, cycles=30, c_s=C_S, sum_ramp=1e-6, v_in=V_IN):
    """SUM, v1 and V_T of a run whose converter gives, in cycle n+1, a REF packet of
    Q_D + s (V_T - V_IN) + k e_{n+1} and a DIV packet of Q_D e_{n+1} after it; SUM
    rises sum_ramp a cycle with a packet-shaped ripple, and V_T carries a ripple
    whose mean over a period is zero."""
    time = np.arange(0.0, (cycles + 1) * T_REF, 1e-12)
    ref = 1e-9 + np.arange(cycles) * T_REF
    q_d = 3.6e-12

    def packet(at, width=0.3e-9):
        return 0.5 * (1 + np.tanh((time - at - width / 2) / (width / 6)))

    charge = np.zeros_like(time)
    for n, (edge, error) in enumerate(zip(ref, errors)):
        charge += (q_d + S_CT * (v_t - v_in) + K_PHASE * error) * packet(edge + 0.2e-9)
        charge -= q_d * packet(edge + 0.6e-9 + error)
    sum_v = 0.353 + sum_ramp * (time - 1e-9) / T_REF + 2e-3 * np.sin(2 * np.pi * time / T_REF)
    v1 = sum_v + (c_s * sum_v - charge) / C_I1
    vt = v_t + 0.2e-3 * np.sin(2 * np.pi * time / T_REF + 1.0)
    return time, sum_v, v1, vt, ref


def test_loop_balance_known_answer_and_each_input_counts():
    errors = 20e-12 + 5e-12 * np.sin(np.arange(30))
    time, sum_v, v1, vt, ref = charge_waves(errors)
    found, values = loop.loop_balance(time, sum_v, v1, vt, ref, errors, C_I1, C_S, S_CT,
                                      K_PHASE, 20)
    assert values.size == 20
    assert found == pytest.approx(V_IN, abs=1e-7)
    assert np.all(np.abs(values - V_IN) < 1e-7)
    # the charge slope's sign: +k reads 2 |k| e / s higher, 93 uV at 20 ps
    wrong_sign, _ = loop.loop_balance(time, sum_v, v1, vt, ref, errors, C_I1, C_S, S_CT,
                                      -K_PHASE, 20)
    assert wrong_sign - V_IN == pytest.approx(-2 * K_PHASE * np.mean(errors[-20:]) / S_CT,
                                              rel=0.05)
    assert wrong_sign - V_IN > 80e-6
    # C_S counts: SUM's 1 uV a cycle on 240 pF is 0.24 fC, 0.16 mV
    half, _ = loop.loop_balance(time, sum_v, v1, vt, ref, errors, C_I1, C_S / 2, S_CT,
                                K_PHASE, 20)
    assert half - V_IN == pytest.approx(C_S / 2 * 1e-6 / S_CT, rel=0.02)
    # a V_T 0.3 mV higher with the same charges reads 0.3 mV higher
    time, sum_v, v1, _, ref = charge_waves(errors)
    higher, _ = loop.loop_balance(time, sum_v, v1, vt + 0.3e-3, ref, errors, C_I1, C_S, S_CT,
                                  K_PHASE, 20)
    assert higher - V_IN == pytest.approx(0.3e-3, abs=1e-7)


def test_loop_balance_takes_the_last_cycles():
    errors = np.full(30, 10e-12)
    early = charge_waves(errors, v_t=0.3483, v_in=V_IN + 0.5e-3)
    late = charge_waves(errors, v_t=0.3493)
    # the first 15 cycles' charge from the early run, the rest from the late one
    cut = 1e-9 + 15.5 * T_REF
    time = early[0]
    mix = [np.where(time < cut, a, b + (np.interp(cut, time, a) - np.interp(cut, time, b)))
           for a, b in zip(early[1:3], late[1:3])]
    vt = np.where(time < cut, early[3], late[3])
    found, _ = loop.loop_balance(time, mix[0], mix[1], vt, early[4], errors, C_I1, C_S, S_CT,
                                 K_PHASE, 10)
    assert found == pytest.approx(V_IN, abs=1e-7)
    # over all 29 whole cycles the early part's balance, 0.5 mV higher, counts
    found, _ = loop.loop_balance(time, mix[0], mix[1], vt, early[4], errors, C_I1, C_S, S_CT,
                                 K_PHASE, 29)
    assert found - V_IN == pytest.approx(0.5e-3 * 15 / 29, abs=0.02e-3)


def test_loop_balance_refuses_garbled_or_short_runs():
    errors = np.full(30, 10e-12)
    time, sum_v, v1, vt, ref = charge_waves(errors)
    good = (time, sum_v, v1, vt, ref, errors, C_I1, C_S, S_CT, K_PHASE, 20)
    for index, bad in ((1, sum_v[:-1]), (3, np.where(time > 50e-9, np.nan, vt)),
                       (5, errors[:-1]), (6, 0.0), (8, -S_CT), (9, np.nan), (10, 30),
                       (10, 0)):
        args = list(good)
        args[index] = bad
        with pytest.raises(RuntimeError):
            loop.loop_balance(*args)


def test_balance_gap_figures_need_the_shift_runs_and_the_vectors():
    errors = np.full(30, 10e-12)
    time, sum_v, v1, vt, ref = charge_waves(errors)
    result = {"time": time, "v(xcore.sum)": sum_v, "v(xcore.xint.v1)": v1, "v(xcore.vt)": vt}
    # the converter's chord -5.5 fC/ns and the damping pump's 2 uA make the
    # waves' net -3.5 fC/ns
    measured = {"conv_vt_slope_fc_per_mv": 1.5,
                "_shift_dt_s": np.array([-0.5e-9, 0.0, 0.5e-9]),
                "_shift_charge_c": np.array([2.75e-15, 0.0, -2.75e-15]),
                "dp_up_ua": 2.1, "dp_dn_ua": 1.9}
    figures = loop.balance_gap_figures(result, ref, errors, tt_corner(), measured,
                                       V_IN - 0.1e-3, 5e-6, 8e3)
    assert figures["settle_balance_gap_mv"] == pytest.approx(0.1, abs=1e-4)
    assert figures["settle_balance_offset_ps"] == pytest.approx(10.0, abs=0.01)
    assert figures["settle_charge_slope_fc_per_ns"] == pytest.approx(-5.5)
    assert figures["settle_net_slope_fc_per_ns"] == pytest.approx(-3.5)
    # without the damping pump's current the 10 ps error is taken back through
    # -5.5 fC/ns alone: the balance reads 2 fC/ns x 10 ps / 1.5 fC/mV lower
    alone = loop.balance_gap_figures(result, ref, errors, tt_corner(),
                                     {**measured, "dp_up_ua": 0.0, "dp_dn_ua": 0.0},
                                     V_IN - 0.1e-3, 5e-6, 8e3)
    assert alone["settle_balance_gap_mv"] - figures["settle_balance_gap_mv"] == pytest.approx(
        -0.02 / 1.5, rel=1e-3)
    with pytest.raises(RuntimeError):
        loop.balance_gap_figures(result, ref, errors, tt_corner(),
                                 {**measured, "dp_up_ua": np.nan}, V_IN, 5e-6, 8e3)
    for key in measured:
        with pytest.raises(RuntimeError):
            loop.balance_gap_figures(result, ref, errors, tt_corner(),
                                     {k: v for k, v in measured.items() if k != key},
                                     V_IN, 5e-6, 8e3)
    with pytest.raises(RuntimeError):
        loop.balance_gap_figures({k: v for k, v in result.items() if k != "v(xcore.sum)"},
                                 ref, errors, tt_corner(), measured, V_IN, 5e-6, 8e3)


def test_damping_bias_levels_preset_the_cores_dpbias_nodes():
    levels = loop.damping_bias_levels({"_dp_nodes_v": {"pg": 0.41, "vr": 0.35}})
    assert levels == {"xcore.xdpb.pg": 0.41, "xcore.xdpb.vr": 0.35}
    assert loop.damping_bias_levels({}) == {}
    for bad in (np.nan, "0.4", None):
        with pytest.raises(RuntimeError):
            loop.damping_bias_levels({"_dp_nodes_v": {"pg": bad}})
