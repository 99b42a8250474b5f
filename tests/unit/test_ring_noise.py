# ------------------------------------------------------------------------------
# test_ring_noise.py  Ring ISF, device noise and phase noise estimate
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))
import ring_noise as rn  # noqa: E402
from ring_noise import RingNoiseError  # noqa: E402

RING = (Path(__file__).resolve().parents[2] / "spice" / "ring_vco.sp").read_text()
T = 200e-12
VDD = 0.7
N = 32
Q_MAX = 50e-15
KICK = 0.5e-15
BOLTZMANN = 1.380649e-23


def gamma_true(x):
    """A known ISF with a dc part: positive while the node rises (x near 0)."""
    return 0.3 + np.cos(x)


def schedule(kicks=N):
    # kicks half a spacing off the crossings, six periods apart
    return rn.kick_times(T * np.arange(300), 10 * T, kicks, 6)


def waveforms(centres, charges, gamma=gamma_true, ramp=2e-12, dt=0.25e-12, slow=None):
    """Unkicked and kicked node waveforms, 0.35 + 0.35 sin(w t + phi).

    Each kick steps phi by Gamma(x) dq / q_max over `ramp`, x the kick's phase
    from the node's rising crossing. slow = (kick index, seconds) spreads that
    kick's step over the given time instead.
    """
    stop = centres[-1] + 6 * T
    time = np.arange(0.0, stop, dt)
    phi = np.zeros_like(time)
    for index, (centre, charge) in enumerate(zip(centres, charges)):
        # the phase the kicked oscillator has reached, earlier kicks' steps included
        x = (2 * np.pi * centre / T + np.interp(centre - ramp, time, phi)) % (2 * np.pi)
        width = slow[1] if slow and slow[0] == index else ramp
        phi += gamma(x) * charge / Q_MAX * np.clip((time - centre + ramp / 2) / width, 0, 1)
    omega = 2 * np.pi / T
    return time, 0.35 + 0.35 * np.sin(omega * time), 0.35 + 0.35 * np.sin(omega * time + phi), stop


def extracted(charges=None, **options):
    centres = schedule()
    charges = np.full(N, KICK) if charges is None else charges
    time, ref, kicked, stop = waveforms(centres, charges, **options)
    phases, steps, _ = rn.extract(time, ref, time, kicked, centres, T, stop, VDD / 2)
    return phases, rn.isf_samples(phases, steps, charges, T, Q_MAX)


# ------------------------------------------------------------------------------
# ISF extraction
# ------------------------------------------------------------------------------
def test_isf_known_answer_sign_and_size():
    phases, gamma = extracted()
    assert gamma == pytest.approx(gamma_true(phases), abs=0.01)


def test_kick_phase_is_the_kicked_oscillators():
    # three times the charge: earlier steps move the later kicks' phases by up to
    # 0.4 rad from the unkicked schedule's, which the extraction must follow
    phases, gamma = extracted(charges=np.full(N, 3 * KICK))
    nominal = 2 * np.pi * (np.arange(N) + 0.5) / N
    assert np.max(np.abs(np.angle(np.exp(1j * (phases - nominal))))) > 0.1
    assert gamma == pytest.approx(gamma_true(phases), abs=0.03)


def test_isf_from_negative_kicks_is_the_same():
    phases, gamma = extracted(charges=np.full(N, -KICK))
    assert gamma == pytest.approx(gamma_true(phases), abs=0.01)


def test_isf_of_a_reversed_node_changes_sign():
    phases, gamma = extracted(gamma=lambda x: -gamma_true(x))
    assert gamma == pytest.approx(-gamma_true(phases), abs=0.01)


def test_isf_rms_and_dc():
    phases, gamma = extracted()
    rms, dc = rn.isf_figures(phases, gamma)
    assert rms == pytest.approx(math.sqrt(0.09 + 0.5), rel=0.01, abs=0)
    assert dc == pytest.approx(0.3, abs=0.005)


def test_sign_check_follows_the_slope():
    phases, gamma = extracted()
    slopes = np.cos(phases)
    rn.check_sign(gamma, slopes)
    with pytest.raises(RingNoiseError, match="sign"):
        rn.check_sign(-gamma, slopes)


def test_kick_phase_from_the_last_rise():
    rises = T * np.arange(10)
    centres = np.array([2.25 * T, 5.75 * T])
    assert rn.kick_phases(rises, centres) == pytest.approx([np.pi / 2, 1.5 * np.pi], rel=1e-9, abs=0)
    with pytest.raises(RingNoiseError):
        rn.kick_phases(rises, np.array([10.5 * T]))
    with pytest.raises(RingNoiseError):
        rn.kick_phases(rises, np.array([0.5 * T]))


def test_kick_that_does_not_settle_fails():
    with pytest.raises(RingNoiseError, match="not settled"):
        extracted(slow=(5, 4 * T))


def test_too_few_kicks_fail():
    phases, gamma = extracted()
    steps = -gamma * KICK / Q_MAX * T / (2 * np.pi)
    with pytest.raises(RingNoiseError, match="at least"):
        rn.isf_samples(phases[:10], steps[:10], np.full(10, KICK), T, Q_MAX)
    with pytest.raises(RingNoiseError):
        rn.isf_figures(phases[:10], gamma[:10])


def test_non_finite_waveform_fails():
    centres = schedule()
    time, ref, kicked, stop = waveforms(centres, np.full(N, KICK))
    kicked[len(kicked) // 2] = np.nan
    with pytest.raises(RingNoiseError, match="non-finite"):
        rn.extract(time, ref, time, kicked, centres, T, stop, VDD / 2)


def test_lost_edge_fails():
    edges = T / 2 * np.arange(40)
    with pytest.raises(RingNoiseError):
        rn.paired_shifts(edges, edges[:-1], T)
    with pytest.raises(RingNoiseError):
        rn.paired_shifts(edges, np.delete(edges, 20), T)
    moved = edges.copy()
    moved[20] += T / 4
    with pytest.raises(RingNoiseError):
        rn.paired_shifts(edges, moved, T)
    with pytest.raises(RingNoiseError):
        rn.paired_shifts(edges, np.sort(np.append(edges, edges[20] + T / 20)), T)
    # an extra kicked edge past the unkicked run's last is no fault
    assert rn.paired_shifts(edges, np.append(edges, edges[-1] + T / 2), T) == \
        pytest.approx(np.zeros(edges.size), abs=1e-18)


def test_phases_bunched_in_half_a_cycle_fail():
    phases = np.linspace(0, np.pi, N)
    with pytest.raises(RingNoiseError, match="gap"):
        rn.isf_figures(phases, np.cos(phases))


def test_node_capacitance_known_and_wrong_way():
    time = np.arange(0, 100e-12, 0.1e-12)
    ref = 0.35 + 0.35 * np.sin(2 * np.pi * time / T)
    delay = 0.3e-12
    ends = np.array([30e-12, 60e-12])
    jump = 5e-3
    kicked = 0.35 + 0.35 * np.sin(2 * np.pi * (time - delay) / T) + jump * (time >= 29.9e-12)
    charges = np.full(2, 0.4e-15)
    cap = rn.node_capacitance(time, ref, time, kicked, ends, charges, np.full(2, delay))
    assert cap == pytest.approx(0.4e-15 / jump, rel=0.01, abs=0)
    with pytest.raises(RingNoiseError, match="way"):
        rn.node_capacitance(time, ref, time, kicked, ends, -charges, np.full(2, delay))


def test_pwl_pulses_carry_unit_area_each():
    text = rn.pwl_pulses([10e-12, 30e-12], 2e-12, 0.5e-12)
    points = np.array(text.split(), dtype=float).reshape(-1, 2)
    area = np.trapezoid(points[:, 1], points[:, 0])
    assert area == pytest.approx(2 * 2e-12, rel=1e-9, abs=0)
    with pytest.raises(RingNoiseError):
        rn.pwl_pulses([10e-12, 11e-12], 2e-12, 0.5e-12)


def test_kick_times_on_the_rises():
    rises = T * np.arange(40) + 1e-12 * np.arange(40) ** 2 / 40
    centres = rn.kick_times(rises, 5 * T, 4, 6)
    index = 5 + 6 * np.arange(4)
    expected = rises[index] + (np.arange(4) + 0.5) / 4 * (rises[index + 1] - rises[index])
    assert centres == pytest.approx(expected, rel=1e-12, abs=0)
    with pytest.raises(RingNoiseError, match="too few"):
        rn.kick_times(rises, 5 * T, 6, 6)


# ------------------------------------------------------------------------------
# Ring copies
# ------------------------------------------------------------------------------
def test_open_copy_moves_stage_one_gates_only():
    text = rn.open_copy(RING)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "N"}
    assert lines["Nmn1"][2] == "in1" and lines["Nmp1"][2] == "in1"
    assert lines["Nmon1"][2] == "n3" and lines["Nmn2"][2] == "n1"
    assert text.splitlines()[0].split()[-2:] == ["n1", "in1"]
    with pytest.raises(RingNoiseError):
        rn.open_copy(RING.replace("Nmn1  n1  n3", "Nmn1  n1  n2"))


def test_kick_copy_adds_ports():
    text = rn.kick_copy(RING)
    assert text.splitlines()[0].split()[1] == "ring_vco_kick"
    assert text.splitlines()[0].split()[-2:] == ["n1", "n3"]
    with pytest.raises(RingNoiseError):
        rn.kick_copy("* nothing here\n")


def test_stage_devices_of_node_one():
    names = rn.stage_devices(RING)
    assert {"nmn1", "nmp1", "nmnf1", "nmnc1", "nmpf1", "nmpc1", "nmbn", "nmbp"} <= set(names)
    assert {f"nms1{bit}" for bit in range(5)} <= set(names)
    assert not {"nmn2", "nmp3", "nmon1", "nmdn1", "nms20"} & set(names)
    with pytest.raises(RingNoiseError, match="bias"):
        rn.stage_devices(RING.replace("Nmbn ", "Nmbx "))


def test_bias_times_in_the_last_period_before_the_kicks():
    rises = T * np.arange(12)
    times = rn.bias_times(rises, T, 11.9 * T, points=4)
    assert times == pytest.approx(9 * T + T * np.arange(4) / 4, rel=1e-9, abs=0)
    with pytest.raises(RingNoiseError):
        rn.bias_times(rises, T, 3 * T)


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------
FREQS = 10 ** np.arange(3, 10.01, 0.1)


def spectra(white=5e-12, corner=1e6, slope=1.0):
    flicker = white * np.sqrt((corner / FREQS) ** slope)
    return np.sqrt(white ** 2 + flicker ** 2), flicker


def test_point_noise_known_densities():
    a_total, a_flick = spectra(5e-12, 1e7)
    b_total, b_flick = spectra(2e-12, 1e5)
    total = np.sqrt(a_total ** 2 + b_total ** 2)
    out = rn.point_noise(FREQS, total, {"a": a_total, "b": b_total}, {"a": a_flick, "b": b_flick})
    assert out["a"][0] == pytest.approx(25e-24, rel=0.01, abs=0)
    assert out["a"][1] == pytest.approx(25e-24 * 1000, rel=0.01, abs=0)
    assert out["b"][0] == pytest.approx(4e-24, rel=0.01, abs=0)
    assert out["b"][1] == pytest.approx(4e-24 * 10, rel=0.01, abs=0)


def test_point_noise_garbled_inputs_fail():
    total, flick = spectra()
    with pytest.raises(RingNoiseError, match="sum"):
        rn.point_noise(FREQS, 2 * total, {"a": total}, {"a": flick})
    steep_total, steep = spectra(slope=2.0)
    with pytest.raises(RingNoiseError, match="decades"):
        rn.point_noise(FREQS, steep_total, {"a": steep_total}, {"a": steep})
    bad = total.copy()
    bad[5] = np.inf
    with pytest.raises(RingNoiseError, match="non-finite"):
        rn.point_noise(FREQS, total, {"a": bad}, {"a": flick})
    with pytest.raises(RingNoiseError, match="outside"):
        rn.point_noise(FREQS[20:], total[20:], {"a": total[20:]}, {"a": flick[20:]})
    with pytest.raises(RingNoiseError):
        rn.point_noise(FREQS, total, {"a": total}, {"b": flick})


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------
PHASES = 2 * np.pi * (np.arange(N) + 0.5) / N
BIAS = 2 * np.pi * np.arange(36) / 36


def flat(white, flicker, name="dev", points=BIAS):
    return [{name: (white, flicker)} for _ in points]


def test_phase_noise_hand_computed():
    # 3 nodes x Gamma_rms^2 0.5 x 1e-22 A^2/Hz / (2 (100 fC)^2 (2 pi 1 MHz)^2)
    out = rn.phase_noise(PHASES, np.cos(PHASES), BIAS, flat(1e-22, 0.0), 100e-15)
    assert out["l_dbc_hz"] == pytest.approx(-97.213, abs=0.05)
    assert out["corner_hz"] == 0.0


def test_phase_noise_of_an_lc_tank_matches_leeson():
    # tank noise 4kT/R, Gamma = -sin, q_max = C V0; Leeson's form with F = 1 and
    # P = V0^2 / 2R, ("A simple model of feedback oscillator noise spectrum", 1966)
    r_ohm, c_f, v0, f0, kt = 1e3, 1e-12, 1.0, 5e9, BOLTZMANN * 300
    out = rn.phase_noise(PHASES, -np.sin(PHASES), BIAS, flat(4 * kt / r_ohm, 0.0), c_f * v0,
                         stages=1)
    q = 2 * np.pi * f0 * r_ohm * c_f
    leeson = 10 * np.log10(2 * kt / (v0 ** 2 / (2 * r_ohm)) * (f0 / (2 * q * 1e6)) ** 2)
    assert out["l_dbc_hz"] == pytest.approx(leeson, abs=0.05)
    assert out["l_dbc_hz"] == pytest.approx(-129.79, abs=0.05)


def test_flicker_corner_from_gamma_dc():
    # f_1/f^3 = f_1/f (Gamma_dc / Gamma_rms)^2 = 1 MHz x 0.09 / 0.59
    gamma = gamma_true(PHASES)
    out = rn.phase_noise(PHASES, gamma, BIAS, flat(1e-22, 1e-22 * 1e6 / rn.F_FLICKER_HZ), Q_MAX)
    assert out["corner_hz"] == pytest.approx(1e6 * 0.09 / 0.59, rel=0.02, abs=0)


def test_flicker_upconverts_through_the_noise_modulation():
    # Gamma = cos has no dc, yet a device on only near x = 0, alpha = (1 + cos) / 2,
    # sees mean(Gamma alpha) = 1/4: F = 3 x (1/4)^2 S0 over three nodes
    alpha = (1 + np.cos(BIAS)) / 2
    points = [{"dev": (0.0, 1e-20 * a ** 2)} | {"w": (1e-22, 0.0)} for a in alpha]
    out = rn.phase_noise(PHASES, np.cos(PHASES), BIAS, points, Q_MAX)
    assert out["flicker_sum"] == pytest.approx(3 * 1e-20 / 16, rel=0.03, abs=0)


def test_common_bias_noise_adds_over_the_nodes():
    # Gamma = cos x + cos 3x, alpha = (1 + cos) / 2: over three nodes a third of a
    # period apart Gamma_c = 3/4 + 3/2 cos 3x, whose mean alone carries the bias
    # noise (its square's mean would be 9/16 + 9/8)
    alpha = (1 + np.cos(BIAS)) / 2
    gamma = np.cos(PHASES) + np.cos(3 * PHASES)
    own = [{"dev": (1e-22 * a ** 2, 1e-20 * a ** 2)} for a in alpha]
    common = [{"nmbn": (1e-22 * a ** 2, 1e-20 * a ** 2)} for a in alpha]
    out_own = rn.phase_noise(PHASES, gamma, BIAS, own, Q_MAX)
    out_common = rn.phase_noise(PHASES, gamma, BIAS, common, Q_MAX)
    # coherent: (3/4)^2 against 3 (1/4)^2 for the uncorrelated nodes
    assert out_own["flicker_sum"] == pytest.approx(3 / 16 * 1e-20, rel=0.03, abs=0)
    assert out_common["flicker_sum"] == pytest.approx(9 / 16 * 1e-20, rel=0.03, abs=0)
    assert out_common["white_sum"] == pytest.approx(9 / 16 * 1e-22, rel=0.03, abs=0)


def test_phase_noise_garbled_inputs_fail():
    gamma = np.cos(PHASES)
    with pytest.raises(RingNoiseError, match="five"):
        rn.phase_noise(PHASES, gamma, BIAS[:4], flat(1e-22, 0.0, points=BIAS[:4]), Q_MAX)
    mixed = flat(1e-22, 0.0)
    mixed[3] = {"other": (1e-22, 0.0)}
    with pytest.raises(RingNoiseError, match="same devices"):
        rn.phase_noise(PHASES, gamma, BIAS, mixed, Q_MAX)
    with pytest.raises(RingNoiseError, match="negative"):
        rn.phase_noise(PHASES, gamma, BIAS, flat(-1e-22, 0.0), Q_MAX)
    with pytest.raises(RingNoiseError, match="non-finite"):
        rn.phase_noise(PHASES, np.where(PHASES > 3, np.nan, gamma), BIAS, flat(1e-22, 0.0), Q_MAX)
    with pytest.raises(RingNoiseError):
        rn.phase_noise(PHASES, gamma, BIAS, flat(1e-22, 0.0), 0.0)


def test_window_ends_a_quarter_period_before_the_next_kick():
    # an edge 3 ps before kick 1 whose kicked copy the kick already moved (the run
    # holding a large shift) must not count in kick 0's window
    edges = T / 2 * np.arange(1, 60)
    centres = np.array([10.1 * T, 20 * T + 1.5e-12])
    shifts = np.where(edges > centres[0], 1e-12, 0.0) + np.where(edges > centres[1] - 3e-12, 1e-12, 0.0)
    levels = rn.shift_levels(edges, shifts, centres, T, 29.9 * T, 0.5e-12)
    assert np.diff(levels) == pytest.approx([1e-12, 1e-12], rel=1e-9, abs=0)


def test_gamma_dc_from_a_dc_current_hand_computed():
    # Gamma_dc 0.1, q_max 56 fC, +-20 uA: f moves by +-0.1 x 20 uA / (2 pi 56 fC) = 5.684 MHz
    shift = 0.1 * 20e-6 / (2 * np.pi * 56e-15)
    value = rn.gamma_dc_from_current(4.75e9 + shift, 4.75e9 - shift, 20e-6, 56e-15)
    assert value == pytest.approx(0.1, rel=1e-6, abs=0)
    assert rn.gamma_dc_from_current(4.75e9 - shift, 4.75e9 + shift, 20e-6, 56e-15) == \
        pytest.approx(-0.1, rel=1e-6, abs=0)
    with pytest.raises(RingNoiseError):
        rn.gamma_dc_from_current(4.75e9, 4.75e9, 0.0, 56e-15)


def test_gamma_dc_check_catches_a_sign_or_factor_of_two():
    rn.check_gamma_dc(0.101, 0.100)
    with pytest.raises(RingNoiseError, match="apart"):
        rn.check_gamma_dc(-0.1, 0.1)
    with pytest.raises(RingNoiseError, match="apart"):
        rn.check_gamma_dc(0.2, 0.1)
    with pytest.raises(RingNoiseError, match="finite"):
        rn.check_gamma_dc(np.nan, 0.1)
