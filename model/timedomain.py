# ------------------------------------------------------------------------------
# timedomain.py  Edge-by-edge model of both loops
# ------------------------------------------------------------------------------
"""Event-driven model of the CLVF inside the charge-pump PLL.

Between events every block is linear and time-invariant, so the state is
carried from one event to the next exactly, by the matrix exponential of the
continuous system. The events are the edges:

    V_T sample half a reference period before each REF edge, C_T samples V_T,
               midway between the pump's pulses
    REF edge   the packet C_F V_X + C_T V_T lands on SUM t_sample later; the
               PFD's UP rises
    DIV edge   the divider phase reaches a whole cycle; the packet C_D V_X
               leaves SUM t_sample later; the PFD's DN rises
    reset      t_reset after UP and DN are both high, both fall

Continuous states, as deviations from lock where marked:

    v1i  OTA1's ideal integrator output (deviation), stepped by packets
    v1   OTA1's output after its closed-loop pole
    x2   OTA2's integrator, x2' = -v1 / tau_2
    u    OTA2's output after its pole, from x2 - (tau_z / tau_2) v1
    vc   V_CTRL after the ripple pole (deviation)
    p    divider phase in DIV cycles, p' = f_ref + (K_o / N) vc; a DIV edge at p = 1
    vc1  C1 voltage of the outer filter
    vt   V_T on C2, fed by the pump

Times are absolute from the start of a run; REF edges fall at whole reference
periods and the divider starts in frequency lock.
"""

import heapq
import math

import numpy as np

from . import loops
from .numeric import bisect

V1I, V1, X2, U, VC, P, VC1, VT, ONE = range(9)
SIZE = 9


class ModelError(RuntimeError):
    pass


def expm(matrix):
    """Matrix exponential by scaling and squaring a 14-term Taylor series."""
    norm = float(np.max(np.sum(np.abs(matrix), axis=1)))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / (2.0 ** squarings)
    result = np.eye(matrix.shape[0])
    term = np.eye(matrix.shape[0])
    for order in range(1, 15):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def system_matrix(p):
    """Continuous system with the pump off; the pump adds I / C2 at [VT, ONE]."""
    a = np.zeros((SIZE, SIZE))
    tau_o1 = 1 / (2 * math.pi * p.f_gbw_hz * loops.beta_1(p))
    tau_o2 = 1 / (2 * math.pi * p.f_gbw_hz * loops.beta_2(p))
    tau_p = 1 / (2 * math.pi * p.f_ripple_hz)

    # loop_int
    a[V1, V1I] = 1 / tau_o1
    a[V1, V1] = -1 / tau_o1
    a[X2, V1] = -1 / p.tau_2_s
    a[U, X2] = 1 / tau_o2
    a[U, V1] = -(p.tau_z_s / p.tau_2_s) / tau_o2
    a[U, U] = -1 / tau_o2
    a[VC, U] = 1 / tau_p
    a[VC, VC] = -1 / tau_p

    # ring and divider
    a[P, VC] = p.k_o_hz_per_v / p.n_div
    a[P, ONE] = p.f_ref_hz

    # outer filter
    a[VC1, VT] = 1 / (p.r_ohm * p.c1_f)
    a[VC1, VC1] = -1 / (p.r_ohm * p.c1_f)
    a[VT, VT] = -1 / (p.r_ohm * p.c2_f)
    a[VT, VC1] = 1 / (p.r_ohm * p.c2_f)
    return a


class _Run:
    def __init__(self, p, outer_closed):
        self.p = p
        self.outer_closed = outer_closed
        self.base = system_matrix(p)
        self.up = False
        self.down = False

    def pump_current_a(self):
        if not self.outer_closed:
            return 0.0
        return (self.p.i_up_a if self.up else 0.0) - (self.p.i_dn_a if self.down else 0.0)

    def matrix(self):
        a = self.base.copy()
        a[VT, ONE] = self.pump_current_a() / self.p.c2_f
        return a

    def divider_rate(self, state):
        return self.p.f_ref_hz + self.p.k_o_hz_per_v / self.p.n_div * state[VC]

    def crossing(self, a, state, dt, end_state):
        """Time within dt where p reaches 1, by Newton from a linear guess."""
        span = end_state[P] - state[P]
        tau = dt * (1 - state[P]) / span
        for _ in range(8):
            trial = expm(a * tau) @ state
            error = trial[P] - 1
            if abs(error) < 1e-13:
                return tau, trial
            rate = self.divider_rate(trial)
            if not rate > 0:
                raise ModelError("divider phase stopped: ring frequency fell to zero")
            tau = min(max(tau - error / rate, 0.0), dt)
        raise ModelError("DIV edge search did not converge")


def simulate(p, n_ref_cycles, start_error_s=0.0, ref_period_s=None, pfd_offset_s=None,
             vt_drive=None, outer_closed=True, v_t_start_v=None):
    """Run the loops for n_ref_cycles reference edges.

    start_error_s   DIV phase error at the start (positive = DIV late)
    ref_period_s    reference period from t = 0 (a frequency step when not 1/f_ref)
    pfd_offset_s    function (edge index, time) -> extra delay of the PFD's REF edge
                    only, leaving the converter's REF timing alone
    vt_drive        function time -> V_T seen by the converter, for an open outer loop
    outer_closed    pump enabled; when False V_T holds (or follows vt_drive)

    Returns arrays per reference cycle: ref_time_s (converter), pfd_ref_time_s,
    div_time_s, error_s (DIV minus PFD REF), v_ctrl_v and v_t_v at each REF edge.
    """
    if int(n_ref_cycles) != n_ref_cycles or n_ref_cycles < 1:
        raise ModelError(f"n_ref_cycles must be a positive integer, not {n_ref_cycles!r}")
    if not math.isfinite(start_error_s) or abs(start_error_s) >= 0.5 * p.t_ref_s:
        raise ModelError(f"start error {start_error_s!r} s is not within half a reference period")
    period = p.t_ref_s if ref_period_s is None else float(ref_period_s)
    if not (math.isfinite(period) and period > 0):
        raise ModelError(f"bad reference period {ref_period_s!r}")

    run = _Run(p, outer_closed)
    state = np.zeros(SIZE)
    state[ONE] = 1.0
    state[P] = -start_error_s * p.f_ref_hz
    v_t = p.v_t_lock_v if v_t_start_v is None else v_t_start_v
    state[VC1] = state[VT] = v_t

    charge_ref_fixed = p.c_f_f * p.v_x_v
    charge_div = p.c_d_f * p.v_x_v
    queue = []
    sequence = 0

    def push(time, kind, value=0.0):
        nonlocal sequence
        heapq.heappush(queue, (time, sequence, kind, value))
        sequence += 1

    def pfd_edge(time, which):
        if which == "up":
            run.up = True
        else:
            run.down = True
        if run.up and run.down:
            push(time + p.t_reset_s, "reset")

    for index in range(1, n_ref_cycles + 1):
        time = index * period
        push(time - 0.5 * period, "vt_sample", index)
        push(time, "ref", index)
        offset = 0.0 if pfd_offset_s is None else float(pfd_offset_s(index, time))
        push(time + offset, "pfd_ref", index)

    ref_time, pfd_time, div_time, v_ctrl, v_tune = [], [], [], [], []
    sampled_vt = v_t
    now = 0.0
    limit = 40 * (n_ref_cycles + 2)
    steps = 0
    while queue:
        steps += 1
        if steps > limit * 4:
            raise ModelError("event count exceeded its bound")
        event_time = queue[0][0]
        dt = event_time - now
        a = run.matrix()
        if dt > 0:
            end_state = expm(a * dt) @ state
            if end_state[P] >= 1:
                tau, state = run.crossing(a, state, dt, end_state)
                now += tau
                state[P] -= 1
                div_time.append(now)
                push(now + p.t_sample_s, "land", +charge_div)
                pfd_edge(now, "down")
                continue
            state = end_state
            now = event_time

        _, _, kind, value = heapq.heappop(queue)
        if kind == "vt_sample":
            sampled_vt = state[VT] if vt_drive is None else float(vt_drive(now))
        elif kind == "ref":
            push(now + p.t_sample_s, "land", -(charge_ref_fixed + p.c_t_f * sampled_vt))
            ref_time.append(now)
            v_ctrl.append(p.v_ctrl0_v + state[VC])
            v_tune.append(sampled_vt)
        elif kind == "pfd_ref":
            pfd_time.append(now)
            pfd_edge(now, "up")
        elif kind == "land":
            # charge into SUM lowers OTA1's output
            state[V1I] += value / p.c_i1_f
        elif kind == "reset":
            run.up = run.down = False
        if len(ref_time) >= n_ref_cycles and len(pfd_time) >= n_ref_cycles \
                and len(div_time) >= n_ref_cycles:
            break

    if not np.all(np.isfinite(state)):
        raise ModelError("state went non-finite")
    # finish the last DIV edge if it trails the last REF edge
    guard = 0
    while len(div_time) < n_ref_cycles:
        guard += 1
        if guard > 4:
            raise ModelError("divider lost count: fewer DIV edges than REF edges")
        a = run.matrix()
        rate = run.divider_rate(state)
        if not rate > 0:
            raise ModelError("divider phase stopped: ring frequency fell to zero")
        dt = 1.5 * (1 - state[P]) / rate
        end_state = expm(a * dt) @ state
        if end_state[P] < 1:
            state, now = end_state, now + dt
            continue
        tau, state = run.crossing(a, state, dt, end_state)
        now += tau
        state[P] -= 1
        div_time.append(now)

    count = n_ref_cycles
    result = {
        "ref_time_s": np.array(ref_time[:count]),
        "pfd_ref_time_s": np.array(pfd_time[:count]),
        "div_time_s": np.array(div_time[:count]),
        "v_ctrl_v": np.array(v_ctrl[:count]),
        "v_t_v": np.array(v_tune[:count]),
    }
    result["error_s"] = result["div_time_s"] - result["pfd_ref_time_s"]
    return result


def settle(p, start_error_s, n_ref_cycles, outer_closed=True):
    """Both loops from frequency lock with a DIV phase error (positive = DIV late).

    Returns per reference cycle the DIV-minus-REF edge error (s), V_CTRL and V_T.
    """
    run = simulate(p, n_ref_cycles, start_error_s=start_error_s, outer_closed=outer_closed)
    return {"error_s": run["error_s"], "v_ctrl_v": run["v_ctrl_v"], "v_t_v": run["v_t_v"],
            "time_s": run["ref_time_s"]}


def step_response(p, step_hz, n_ref_cycles, outer_closed=True):
    """Reference frequency step of step_hz at the output (step_hz / N at REF) at t = 0.

    The loops start in lock at the old frequency. Returns the same arrays as settle.
    """
    new_f_ref = p.f_ref_hz + step_hz / p.n_div
    if not new_f_ref > 0:
        raise ModelError(f"step {step_hz!r} Hz leaves no reference")
    run = simulate(p, n_ref_cycles, ref_period_s=1 / new_f_ref, outer_closed=outer_closed)
    return {"error_s": run["error_s"], "v_ctrl_v": run["v_ctrl_v"], "v_t_v": run["v_t_v"],
            "time_s": run["ref_time_s"]}


# ------------------------------------------------------------------------------
# Frequency responses measured on the edge model
# ------------------------------------------------------------------------------
def inner_response(p, f_mod_hz, amplitude_v=1e-3, warmup_cycles=200, measure_cycles=400):
    """T1 at f_mod_hz from the edge model: V_T sine into the converter, outer loop open.

    The DIV phase is fitted with a sine, a cosine, an offset and a drift over the
    measured cycles; the DIV frequency modulation over K_oeq / N times the drive
    is T1.
    """
    omega = 2 * math.pi * f_mod_hz
    v_lock = p.v_t_lock_v

    def drive(time):
        return v_lock + amplitude_v * math.sin(omega * time)

    total = warmup_cycles + measure_cycles
    run = simulate(p, total, vt_drive=drive, outer_closed=False)
    time = run["div_time_s"][warmup_cycles:]
    index = np.arange(warmup_cycles + 1, total + 1)
    phase_cycles = -(time - index * p.t_ref_s) * p.f_ref_hz
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time),
                             time - time[0]])
    coefficients, *_ = np.linalg.lstsq(basis, phase_cycles, rcond=None)
    phasor = coefficients[0] - 1j * coefficients[1]
    drive_phasor = -1j * amplitude_v
    return 1j * omega * phasor / (drive_phasor * p.k_oeq_hz_per_v / p.n_div)


def inner_dc_gain(p, step_v=1e-3, n_ref_cycles=600, fit_cycles=200):
    """T1 at DC from the edge model: DIV frequency shift after a V_T step, over K_oeq / N."""
    v_step = p.v_t_lock_v + step_v
    run = simulate(p, n_ref_cycles, vt_drive=lambda time: v_step, outer_closed=False)
    edges = run["div_time_s"][-fit_cycles:]
    period = np.polyfit(np.arange(fit_cycles), edges, 1)[0]
    return (1 / period - p.f_ref_hz) / (step_v * p.k_oeq_hz_per_v / p.n_div)


def inner_bw_hz(p, f_low_hz=5e6, f_high_hz=80e6, **options):
    """-3 dB frequency of T1 on the edge model, by bisection on measured gains."""
    reference = abs(inner_dc_gain(p))
    return bisect(lambda f: abs(inner_response(p, f, **options)) / reference - 1 / math.sqrt(2),
                  f_low_hz, f_high_hz, iterations=12)


def outer_step(p, step_s=10e-12, n_ref_cycles=4000, start_cycle=4):
    """DIV response to a step in the PFD's REF phase alone, per cycle, over step_s."""
    run = simulate(p, n_ref_cycles,
                   pfd_offset_s=lambda index, time: step_s if index >= start_cycle else 0.0)
    index = np.arange(1, n_ref_cycles + 1)
    shift = run["div_time_s"] - index * p.t_ref_s
    return shift / step_s


def outer_transfer_from_step(p, step, f_hz):
    """L2 / (1 + L2) at f_hz from a sampled step response (its DFT of differences)."""
    impulse = np.diff(np.concatenate([[0.0], step]))
    times = np.arange(1, len(step) + 1) * p.t_ref_s
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    return np.exp(-2j * np.pi * np.outer(f_hz, times)) @ impulse


def outer_bw_hz(p, step=None, f_low_hz=10e3, f_high_hz=20e6):
    if step is None:
        step = outer_step(p)
    reference = abs(outer_transfer_from_step(p, step, f_low_hz)[0])
    return bisect(lambda f: abs(outer_transfer_from_step(p, step, f)[0]) / reference
                  - 1 / math.sqrt(2), f_low_hz, f_high_hz)
