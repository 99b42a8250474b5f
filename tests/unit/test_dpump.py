# ------------------------------------------------------------------------------
# test_dpump.py  Damping pump bench: its waveform figures and schedule
# ------------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import dpump  # noqa: E402

T = dpump.T_REF


def square(cycles, low, high, start=0.0, points=200):
    """A wave at low for the first half of each cycle and high for the second."""
    time = start + np.linspace(0.0, cycles * T, cycles * points + 1)
    phase = ((time - start) / T) % 1.0
    return time, np.where(phase < 0.5, low, high)


# ------------------------------------------------------------------------------
# window figures
# ------------------------------------------------------------------------------
def test_window_mean_of_a_square_wave_is_its_midpoint():
    time, value = square(6, 4e-6, 8e-6)
    assert dpump.window_mean(time, value, T, T, 4) == pytest.approx(6e-6, rel=1e-3)


def test_ripple_is_peak_to_peak_over_the_mean():
    time, value = square(6, 5.7e-6, 6.3e-6)
    assert dpump.ripple_pct(time, value, T, T, 4) == pytest.approx(10.0, rel=1e-3)


def test_ripple_of_a_negative_mean_fails():
    time, value = square(6, -5e-6, -4e-6)
    with pytest.raises(dpump.BenchError):
        dpump.ripple_pct(time, value, T, T, 4)


def test_a_window_outside_the_wave_fails():
    time, value = square(4, 1.0, 2.0)
    with pytest.raises(dpump.BenchError):
        dpump.window_mean(time, value, 2 * T, T, 4)


@pytest.mark.parametrize("count", [0, 2.5, True, -1])
def test_a_window_of_no_whole_cycles_fails(count):
    time, value = square(6, 1.0, 2.0)
    with pytest.raises(dpump.BenchError):
        dpump.window_mean(time, value, 0.0, T, count)


def test_spread_of_cycle_means():
    assert dpump.spread_pct([5.9, 6.0, 6.1]) == pytest.approx(0.2 / 6.0 * 100)
    with pytest.raises(dpump.BenchError):
        dpump.spread_pct([6.0])
    with pytest.raises(dpump.BenchError):
        dpump.spread_pct([6.0, np.nan])


def test_settling_of_an_exponential_known_time():
    # 6 uA final from 0 with a 20 ns time constant: within 2 % after
    # 20 ns x ln(50) = 78 ns, i.e. at the end of the cycle holding it (80 ns)
    time = np.linspace(0.0, 40 * T, 40 * 400 + 1)
    value = 6e-6 * (1 - np.exp(-time / 20e-9))
    settle, final = dpump.settle_time(time, value, 0.0, T, 40)
    assert final == pytest.approx(6e-6, rel=1e-3)
    assert settle == pytest.approx(80e-9, abs=T + 1e-12)
    # a time constant twice as long: about twice the time
    time = np.linspace(0.0, 80 * T, 80 * 400 + 1)
    slow = 6e-6 * (1 - np.exp(-time / 40e-9))
    assert dpump.settle_time(time, slow, 0.0, T, 80)[0] == pytest.approx(2 * settle, abs=2 * T)


def test_a_drift_that_has_not_settled_fails():
    time = np.linspace(0.0, 20 * T, 20 * 400 + 1)
    value = 6e-6 * (1 + time / (20 * T))
    with pytest.raises(dpump.BenchError):
        dpump.settle_time(time, value, 0.0, T, 20)


# ------------------------------------------------------------------------------
# pump figures
# ------------------------------------------------------------------------------
def test_mismatch_sign_in_both_orders():
    assert dpump.mismatch_pct(6.0, 5.88) == pytest.approx(0.12 / 5.94 * 100)
    assert dpump.mismatch_pct(5.88, 6.0) == pytest.approx(-0.12 / 5.94 * 100)


@pytest.mark.parametrize("up, down", [(0.0, 5.9), (5.9, -1.0), (np.nan, 5.9), ("5.9", 5.9),
                                      (True, 5.9)])
def test_mismatch_of_garbled_currents_fails(up, down):
    with pytest.raises(dpump.BenchError):
        dpump.mismatch_pct(up, down)


def test_worst_leak_is_the_largest_magnitude_in_either_order():
    assert dpump.worst_magnitude([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert dpump.worst_magnitude([-0.7, 0.2, 0.5][::-1]) == pytest.approx(0.7)
    assert dpump.worst_magnitude([0.7, -0.2]) == pytest.approx(0.7)
    with pytest.raises(dpump.BenchError):
        dpump.worst_magnitude([])


def test_packet_charge_known_value_and_scale():
    # 20 pF x 0.3 x 0.7 V = 4.2 pC; cap_scale 1.2 gives 5.04 pC
    assert dpump.packet_charge_c(0.7, 1.0) == pytest.approx(4.2e-12)
    assert dpump.packet_charge_c(0.7, 1.2) == pytest.approx(5.04e-12)
    with pytest.raises(dpump.BenchError):
        dpump.packet_charge_c(0.0, 1.0)


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------
def test_pwl_points_ramp_at_each_change():
    text = dpump.pwl_points(0, [(2e-9, 1), (5e-9, 0)], 0.7, edge=30e-12)
    values = [float(v) for v in text.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    assert pairs == [(0.0, 0.0), (2e-9, 0.0), (2.03e-9, 0.7), (5e-9, 0.7), (5.03e-9, 0.0)]


@pytest.mark.parametrize("initial, changes", [(2, []), (0, [(1e-9, 3)]),
                                              (0, [(2e-9, 1), (1e-9, 0)])])
def test_pwl_points_garbled_fails(initial, changes):
    with pytest.raises(dpump.BenchError):
        dpump.pwl_points(initial, changes, 0.7)


def test_schedule_changes_fall_mid_low_and_windows_follow_them():
    plan = dpump.schedule()
    for name, (_, changes) in plan["changes"].items():
        for when, _ in changes:
            # 3 ns after a rising REF edge: REF's low half
            assert ((when - dpump.FIRST_EDGE) / T) % 1.0 == pytest.approx(0.75, abs=1e-6)
    # the pump windows start one cycle after UP and DN turn on
    up_on = [t for t, v in plan["changes"]["up"][1] if v == 1][0]
    assert plan["up"][0] == pytest.approx(up_on + T)
    # GEAR rises after the pump windows, PLLEN before them
    assert plan["changes"]["pllen"][1][0][0] < plan["up"][0] < plan["changes"]["gear"][1][0][0]
    assert plan["t_stop"] > plan["leak"]["gear_dn"][0] + dpump.LEAK_CYCLES * T


def test_stimulus_complements_up_and_down():
    values = dpump.stimulus(dpump.schedule(), 0.7)
    assert set(values) == {"pllen", "gear", "up", "upb", "dn", "dnb"}
    up = [float(v) for v in values["up"].split()][1::2]
    upb = [float(v) for v in values["upb"].split()][1::2]
    assert np.allclose(np.array(up) + np.array(upb), 0.7)


# ------------------------------------------------------------------------------
# the bench on a stand-in waveform
# ------------------------------------------------------------------------------
def stand_in_waves(plan, i_d=5.9e-6, i_up=5.95e-6, i_dn=5.85e-6, vdd=0.7):
    """What the deck would give: I_d settling after PLLEN with a 10 ns time
    constant, the pump's currents in their windows, DPEN as PLLEN and not GEAR."""
    time = np.arange(0.0, plan["t_stop"], 10e-12)
    pllen_at = plan["changes"]["pllen"][1][0][0]
    gear_at = plan["changes"]["gear"][1][0][0]
    on = (time > pllen_at) & (time < gear_at)
    ib = np.where(time > pllen_at, i_d * (1 - np.exp(-(time - pllen_at) / 10e-9)), 0.0)

    def level(name):
        initial, changes = plan["changes"][name]
        out = np.full(time.size, float(initial))
        for when, new in changes:
            out[time >= when] = new
        return out

    sum_current = on * (level("up") * i_up - level("dn") * i_dn)
    nodes = {f"v(xdpb.{node})": np.full(time.size, 0.01 * index)
             for index, node in enumerate(dpump.PRESET_NODES)}
    return {"time": time, "i(Vib)": ib, "i(Vsum)": sum_current,
            "i(Vdp)": np.full(time.size, -60e-6), "v(dpen)": on * vdd, **nodes}


def test_measure_dpump_on_a_stand_in(monkeypatch, tmp_path):
    plan = dpump.schedule()
    monkeypatch.setattr(dpump.spice, "tran_retried", lambda *args, **kw: stand_in_waves(plan))
    corner = SimpleNamespace(vdd=0.7, cap_scale=1.0)
    figures = dpump.measure_dpump(corner, tmp_path)
    assert figures["dp_ib_ua"] == pytest.approx(5.9, rel=1e-3)
    assert figures["dp_up_ua"] == pytest.approx(5.95, rel=1e-3)
    assert figures["dp_dn_ua"] == pytest.approx(5.85, rel=1e-3)
    assert figures["dp_mismatch_pct"] == pytest.approx(0.1 / 5.9 * 100, rel=1e-2)
    assert figures["dp_off_na"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dp_power_uw"] == pytest.approx(42.0, rel=1e-3)
    # 5.9 uA against 250 MHz x 4.2 pC
    assert figures["dp_share_pct"] == pytest.approx(5.9e-6 / (250e6 * 4.2e-12) * 100, rel=1e-3)
    # 10 ns time constant: within 2 % by about 39 ns, counted in whole cycles
    assert 36e-3 <= figures["dp_settle_us"] <= 44e-3
    # the presets: each node's idle mean, by its name
    assert figures["_dp_nodes_v"] == {node: pytest.approx(0.01 * index)
                                      for index, node in enumerate(dpump.PRESET_NODES)}


def test_measure_dpump_fails_when_dpen_is_wrong(monkeypatch, tmp_path):
    plan = dpump.schedule()
    waves = stand_in_waves(plan)
    waves["v(dpen)"] = np.full(waves["time"].size, 0.7)     # high with GEAR = 1 too
    monkeypatch.setattr(dpump.spice, "tran_retried", lambda *args, **kw: waves)
    with pytest.raises(dpump.BenchError):
        dpump.measure_dpump(SimpleNamespace(vdd=0.7, cap_scale=1.0), tmp_path)


def test_measure_dpump_fails_with_a_missing_vector(monkeypatch, tmp_path):
    plan = dpump.schedule()
    waves = stand_in_waves(plan)
    del waves["i(Vsum)"]
    monkeypatch.setattr(dpump.spice, "tran_retried", lambda *args, **kw: waves)
    with pytest.raises(KeyError):
        dpump.measure_dpump(SimpleNamespace(vdd=0.7, cap_scale=1.0), tmp_path)
