# ------------------------------------------------------------------------------
# test_forced_vt.py  The forced-V_T balance fit on signals with known answers
# ------------------------------------------------------------------------------
import pickle
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))
import loop  # noqa: E402
import forced_vt  # noqa: E402

T_REF = loop.T_REF_S
VDD = 0.665
V_BAL = 0.359491
S_CT = 1.5e-15 / 1e-3          # 1.5 fC/mV
K_PHASE = -3.3e-6              # -3.3 fC/ns
C_I1, C_S = 40e-12, 240e-12


# ------------------------------------------------------------------------------
# synthetic runs
# ------------------------------------------------------------------------------
def run_waves(errors, v_t, v_in, s=S_CT, k=K_PHASE, sum_ramp=1e-6):
    """REF, DIV, SUM, v1 and V_T of a run whose converter gives, in the cycle
    that holds divider edge m, a net charge s (V_T - v_in) + k e_m into SUM (a
    REF packet after reference edge m less a DIV packet after divider edge m);
    SUM rises sum_ramp a cycle with a ripple, V_T carries a ripple whose mean
    over a period is zero. DIV edge m lies errors[m] after REF edge m."""
    errors = np.asarray(errors, dtype=float)
    cycles = errors.size
    time = np.arange(0.0, loop.REF_DELAY_S + cycles * T_REF + 1e-12, 1e-12)
    ref_edges = loop.REF_DELAY_S + np.arange(cycles) * T_REF
    q_d = 3.6e-12

    def packet(at, width=0.3e-9):
        return 0.5 * (1 + np.tanh((time - at - width / 2) / (width / 6)))

    def square(edges):
        wave = np.zeros_like(time)
        for edge in edges:
            wave[(time >= edge) & (time < edge + T_REF / 2)] = VDD
        return wave

    charge = np.zeros_like(time)
    for edge, error in zip(ref_edges, errors):
        charge += (q_d + s * (v_t - v_in) + k * error) * packet(edge + 0.2e-9)
        charge -= q_d * packet(edge + 0.6e-9 + error)
    sum_v = 0.353 + sum_ramp * (time - 1e-9) / T_REF + 2e-3 * np.sin(2 * np.pi * time / T_REF)
    v1 = sum_v + (C_S * sum_v - charge) / C_I1
    vt = v_t + 0.2e-3 * np.sin(2 * np.pi * time / T_REF + 1.0)
    return {"time": time, "v(ref)": square(ref_edges), "v(div)": square(ref_edges + errors),
            "v(xcore.sum)": sum_v, "v(xcore.xint.v1)": v1, "v(xcore.vt)": vt}


def rows_of(v_t, v_in, errors, s=S_CT, k=K_PHASE, warm=8e-15, noise=0.0, seed=1):
    """Per-cycle rows of a run whose charge is s (V_T - v_in) + k e, cycles 1 to
    errors.size - 1, with warm C more in every cycle before forced_vt.FIT_FROM_CYCLE
    (a warm-up the fit must leave out) and a seeded noise of rms noise C."""
    errors = np.asarray(errors, dtype=float)
    cycles = np.arange(1, errors.size)
    e = errors[cycles]
    rng = np.random.default_rng(seed)
    q = s * (v_t - v_in) + k * e + np.where(cycles < forced_vt.FIT_FROM_CYCLE, warm, 0.0)
    q = q + noise * rng.standard_normal(q.size)
    return {"cycle": cycles, "error": e, "q": q, "v_t": np.full(cycles.size, v_t)}


def ss_errors(sign=1.0):
    """Errors like the ss forced runs': a swing, a return and a run-away (s)."""
    n = np.arange(100)
    return sign * (-165e-12 * np.tanh(n / 8) - 2e-12 * n + 30e-12 * np.sin(n / 6))


# ------------------------------------------------------------------------------
# the per-cycle readings
# ------------------------------------------------------------------------------
def test_cycle_charges_known_answer_and_same_as_loop_balance():
    errors = 20e-12 + 5e-12 * np.sin(np.arange(30))
    v_in = V_BAL + 0.12e-3
    r = run_waves(errors, V_BAL, v_in)
    ref = loop.REF_DELAY_S + np.arange(30) * T_REF
    cycles, q, v_mean = forced_vt.cycle_charges(r["time"], r["v(xcore.sum)"],
                                                r["v(xcore.xint.v1)"], r["v(xcore.vt)"],
                                                ref, C_I1, C_S)
    # cycle m holds divider edge m; the last whole cycle ends 3.6 ns after edge 29
    assert list(cycles) == list(range(1, 30))
    expected = S_CT * (V_BAL - v_in) + K_PHASE * errors[cycles]
    assert np.all(np.abs(q - expected) < 1e-19)
    assert np.all(np.abs(v_mean - V_BAL) < 1e-7)
    # loop.loop_balance's reading of the same cycles: V_T - (q - k e) / s
    _, values = loop.loop_balance(r["time"], r["v(xcore.sum)"], r["v(xcore.xint.v1)"],
                                  r["v(xcore.vt)"], ref, errors, C_I1, C_S, S_CT, K_PHASE, 20)
    ours = v_mean - (q - K_PHASE * errors[cycles]) / S_CT
    assert ours[-20:] == pytest.approx(values, abs=1e-9)
    assert values == pytest.approx(np.full(20, v_in), abs=1e-7)


def test_cycle_charges_counts_c_s():
    """SUM's 1 uV a cycle on C_S: half of C_S reads 0.12 fC a cycle less."""
    errors = np.full(30, 10e-12)
    r = run_waves(errors, V_BAL, V_BAL)
    ref = loop.REF_DELAY_S + np.arange(30) * T_REF
    args = (r["time"], r["v(xcore.sum)"], r["v(xcore.xint.v1)"], r["v(xcore.vt)"], ref)
    _, full, _ = forced_vt.cycle_charges(*args, C_I1, C_S)
    _, half, _ = forced_vt.cycle_charges(*args, C_I1, C_S / 2)
    assert full - half == pytest.approx(np.full(full.size, C_S / 2 * 1e-6), rel=0.01)


def test_run_rows_pairs_each_cycle_with_its_divider_edge():
    errors = 15e-12 * np.sin(np.arange(40) / 3) - 40e-12
    v_in = V_BAL - 0.08e-3
    r = run_waves(errors, V_BAL, v_in)
    rows, found = forced_vt.run_rows(r, VDD, C_I1, C_S)
    # the square waves' edges fall on the 1 ps grid
    assert found == pytest.approx(errors, abs=1.01e-12)
    assert list(rows["cycle"]) == list(range(1, 40))
    assert rows["error"] == pytest.approx(errors[1:], abs=1.01e-12)
    expected = S_CT * (V_BAL - v_in) + K_PHASE * errors[1:]
    assert rows["q"] == pytest.approx(expected, abs=0.01e-15)


def test_run_rows_refuses_a_run_without_a_vector():
    r = run_waves(np.full(30, 10e-12), V_BAL, V_BAL)
    del r["v(xcore.xint.v1)"]
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.run_rows(r, VDD, C_I1, C_S)


@pytest.mark.parametrize("index, bad", [(1, "short"), (3, "nan"), (4, "one edge")])
def test_cycle_charges_refuses_garbled_input(index, bad):
    r = run_waves(np.full(30, 10e-12), V_BAL, V_BAL)
    args = [r["time"], r["v(xcore.sum)"], r["v(xcore.xint.v1)"], r["v(xcore.vt)"],
            loop.REF_DELAY_S + np.arange(30) * T_REF]
    if bad == "short":
        args[index] = args[index][:-1]
    elif bad == "nan":
        args[index] = np.where(args[0] > 50e-9, np.nan, args[index])
    else:
        args[index] = args[index][:1]
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.cycle_charges(*args, C_I1, C_S)


# ------------------------------------------------------------------------------
# the fit
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("k", [K_PHASE, -K_PHASE])
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("offset_mv", [0.12, -0.2])
def test_fit_recovers_a_known_balance(k, swap, offset_mv):
    """Both runs stand off their own error trends; the fit over cycles 30 on gives
    s, k and V_in (free), and V_in with s held, in either order of the runs and
    for either sign of k and of the gap; the warm-up's 8 fC does not count."""
    v_in = V_BAL + offset_mv * 1e-3
    runs = [rows_of(V_BAL, v_in, ss_errors(), k=k, noise=0.01e-15, seed=1),
            rows_of(V_BAL + 0.3e-3, v_in, ss_errors(-0.5) - 20e-12, k=k, noise=0.01e-15,
                    seed=2)]
    if swap:
        runs = runs[::-1]
    free = forced_vt.fit_balance(*forced_vt.fit_rows(runs))
    assert free["s"] == pytest.approx(S_CT, rel=0.01)
    assert free["k"] == pytest.approx(k, rel=0.01)
    assert (free["v_in"] - V_BAL) * 1e3 == pytest.approx(offset_mv, abs=2e-3)
    held = forced_vt.fit_balance(*forced_vt.fit_rows(runs), slope=S_CT)
    assert held["k"] == pytest.approx(k, rel=0.01)
    assert (held["v_in"] - V_BAL) * 1e3 == pytest.approx(offset_mv, abs=2e-3)
    figures = forced_vt.fit_figures("fit_free", free, V_BAL)
    assert figures["fit_free_gap_mv"] == pytest.approx(offset_mv, abs=2e-3)
    assert figures["fit_free_s_fc_per_mv"] == pytest.approx(1.5, rel=0.01)
    assert figures["fit_free_k_fc_per_ns"] == pytest.approx(k * 1e6, rel=0.01)


def test_fit_reads_the_warm_up_when_it_starts_early():
    """The same rows fitted from cycle 1 take the warm-up's 8 fC in, and read V_in
    lower by about 8 fC / s times the warm-up's share: the cut counts."""
    v_in = V_BAL + 0.1e-3
    runs = [rows_of(V_BAL, v_in, ss_errors()), rows_of(V_BAL + 0.3e-3, v_in, ss_errors(-0.5))]
    early = forced_vt.fit_balance(*forced_vt.fit_rows(runs, first_cycle=1), slope=S_CT)
    assert (v_in - early["v_in"]) * 1e3 > 1.0


def test_held_slope_is_used():
    """With s held at twice the runs' slope the two runs' 0.3 mV step takes 0.45 fC
    too much charge between them: the fit reads another V_in and misses."""
    v_in = V_BAL + 0.1e-3
    runs = [rows_of(V_BAL, v_in, ss_errors()), rows_of(V_BAL + 0.3e-3, v_in, ss_errors(-0.5))]
    rows = forced_vt.fit_rows(runs)
    right = forced_vt.fit_balance(*rows, slope=S_CT)
    wrong = forced_vt.fit_balance(*rows, slope=2 * S_CT)
    assert (right["v_in"] - v_in) * 1e3 == pytest.approx(0.0, abs=1e-6)
    assert abs(wrong["v_in"] - right["v_in"]) > 0.03e-3
    assert wrong["rms"] > 100 * max(right["rms"], 1e-21)


def test_fit_singular_or_without_balance_fails():
    errors = ss_errors()
    # both runs at one V_T: s is not separated from V_in
    same = [rows_of(V_BAL, V_BAL, errors), rows_of(V_BAL, V_BAL, ss_errors(-0.5))]
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_balance(*forced_vt.fit_rows(same))
    # no error at all: k is not separated
    flat = [rows_of(V_BAL, V_BAL, np.zeros(100)), rows_of(V_BAL + 0.3e-3, V_BAL, np.zeros(100))]
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_balance(*forced_vt.fit_rows(flat))
    # errors proportional to V_T's step: e and V_T collinear with the offset
    lockstep = [rows_of(V_BAL, V_BAL, np.full(100, 10e-12)),
                rows_of(V_BAL + 0.3e-3, V_BAL, np.full(100, 20e-12))]
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_balance(*forced_vt.fit_rows(lockstep))
    # a charge that falls with V_T has no balance
    falling = [rows_of(V_BAL, V_BAL, errors, s=-S_CT),
               rows_of(V_BAL + 0.3e-3, V_BAL, ss_errors(-0.5), s=-S_CT)]
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_balance(*forced_vt.fit_rows(falling))
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_balance(*forced_vt.fit_rows(same), slope=-S_CT)


def test_fit_rows_refuses_short_or_garbled_runs():
    good = rows_of(V_BAL, V_BAL, ss_errors())
    other = rows_of(V_BAL + 0.3e-3, V_BAL, ss_errors(-0.5))
    short = rows_of(V_BAL, V_BAL, ss_errors()[:35])        # 5 cycles from 30 on
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_rows([short, other])
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_rows([good])
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_rows([good, {**other, "q": other["q"][:-1]}])
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_rows([good, {**other, "error": np.where(other["cycle"] > 50, np.nan,
                                                                 other["error"])}])
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_rows([good, {key: value for key, value in other.items() if key != "q"}])
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_rows([good, {**other, "q": "garbled"}])
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.fit_balance([0.36, 0.36], [1e-12], [1e-15, 2e-15])


def test_error_figures_at_cycle_30_and_the_last():
    errors = np.arange(100) * 1e-12
    figures = forced_vt.error_figures("vt_bal", errors)
    assert figures["vt_bal_error_c30_ps"] == pytest.approx(30.0)
    assert figures["vt_bal_error_last_ps"] == pytest.approx(99.0)
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.error_figures("vt_bal", errors[:30])


# ------------------------------------------------------------------------------
# inputs and the deck
# ------------------------------------------------------------------------------
def test_gap_used_takes_the_gap_or_0p3_mv_under_0p05():
    assert forced_vt.gap_used(0.297) == (0.297, "")
    assert forced_vt.gap_used(-0.2)[0] == -0.2
    for small in (0.01, -0.049, 0.0):
        step, note = forced_vt.gap_used(small)
        assert step == 0.3 and "0.05" in note
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.gap_used(float("nan"))


def test_load_figures_refuses_missing_or_garbled_files(tmp_path):
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.load_figures(tmp_path / "figures.pkl")
    path = tmp_path / "garbled.pkl"
    path.write_bytes(b"not a pickle at all")
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.load_figures(path)
    whole = pickle.dumps({"conv_vt_slope_fc_per_mv": 1.5})
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.load_figures(path)
    path.write_bytes(pickle.dumps([1, 2, 3]))
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.load_figures(path)
    path.write_bytes(whole)
    assert forced_vt.load_figures(path) == {"conv_vt_slope_fc_per_mv": 1.5}


def test_vt_slope_is_positive_and_present():
    assert forced_vt.vt_slope({"conv_vt_slope_fc_per_mv": 1.5}) == pytest.approx(S_CT)
    for bad in ({}, {"conv_vt_slope_fc_per_mv": -1.5}, {"conv_vt_slope_fc_per_mv": np.nan}):
        with pytest.raises(forced_vt.ForcedError):
            forced_vt.vt_slope(bad)


def deck_start():
    volts = np.array([0.15, 0.33, 0.5])
    presets = {"vctrl": 0.33, "xcore.vt": V_BAL, "xcore.xlf.c1top": V_BAL,
               "xcore.vtb": 0.3601, "xcore.vtbd": 0.3601, "xcore.sum": 0.34}
    return {"volts": volts, "freqs": np.array([4.0e9, 4.75e9, 5.5e9]), "vctrl": 0.33,
            "vctrl_load_f": 12.8e-15, "levels": dict(loop.CONTROLS), "presets": presets}


def balance_figures():
    # V_TB = V_T + 0.6 mV along the balance runs' line
    runs = [{"sum": 0.34, "vx": 0.3, "vt": V_BAL, "vtb": V_BAL + 0.6e-3},
            {"sum": 0.34, "vx": 0.3, "vt": V_BAL + 4e-3, "vtb": V_BAL + 4.6e-3}]
    return {"_balance_runs": runs}


def test_forced_deck_opens_the_outer_loop_and_holds_the_vt_pin():
    start = deck_start()
    v_force = V_BAL + 0.297e-3
    levels = forced_vt.forced_levels(start)
    assert levels["PLLEN"] == 0 and start["levels"]["PLLEN"] == 1
    presets = forced_vt.forced_presets(start, balance_figures(), v_force)
    assert "xcore.vt" not in presets and "xcore.vt" in start["presets"]
    assert presets["xcore.xlf.c1top"] == pytest.approx(v_force)
    assert presets["xcore.vtb"] == pytest.approx(v_force + 0.6e-3)
    assert presets["xcore.vtbd"] == pytest.approx(v_force + 0.6e-3)
    assert presets["xcore.sum"] == 0.34
    first = forced_vt.forced_body(start, levels, presets, v_force, 0.0, True)
    assert f"Vforce_vt xcore.vt 0 DC {v_force:.7f}" in first
    assert "R_PLLEN PLLEN 0 1k" in first
    assert "v(xcore.vt)=" not in first and "v(xcore.xlf.c1top)=" in first
    # no phase step
    assert "dph=0.000000" in first
    later = forced_vt.forced_body(start, levels, presets, v_force, 60e-9, False)
    assert "Vforce_vt xcore.vt 0 DC" in later and ".ic" not in later
    assert "xcore.vt" in forced_vt.DRIVEN


def test_forced_deck_refuses_pre_or_a_voltage_off_the_supply():
    start = deck_start()
    start["levels"]["PRE"] = 1
    with pytest.raises(forced_vt.ForcedError):
        forced_vt.forced_levels(start)
    for bad in (float("nan"), -0.1, 1.5):
        with pytest.raises(forced_vt.ForcedError):
            forced_vt.force_line(bad)


def test_main_fails_without_figures(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code = forced_vt.main(["forced_vt.py", "tt_0p70v_25c", "--gap-mv=0.3",
                           "--run", str(tmp_path / "none"), "--out", str(tmp_path / "out")])
    assert code == 1
    assert not (tmp_path / "out" / "forced_vt.txt").exists()


def test_write_record(tmp_path):
    rows = rows_of(V_BAL, V_BAL, ss_errors())
    forced_vt.write_record(tmp_path, ["a header"], {"fit_free_gap_mv": 0.1234567},
                           {"vt_bal": rows})
    text = (tmp_path / "forced_vt.txt").read_text()
    assert "# a header" in text and "fit_free_gap_mv = 0.123457" in text
    table = (tmp_path / "forced_vt.csv").read_text().splitlines()
    assert table[0] == "run,cycle,vt_mv,error_ps,charge_fc" and len(table) == 100
    assert table[30].startswith("vt_bal,30,359.49100,")
