# ------------------------------------------------------------------------------
# timedomain.py  Edge-by-edge model of both loops
# ------------------------------------------------------------------------------
"""Event-driven model of the CLVF inside the charge-pump PLL.

Between events every block is linear and time-invariant, so the state is
carried from one event to the next exactly, by the matrix exponential of the
continuous system. The events are the edges:

    V_T sample half a reference period before each REF edge, C_T samples V_T,
               midway between the pump's pulses
    REF edge   the packet C_F V_X + C_T V_T starts into SUM; the PFD's UP rises
    DIV edge   the divider phase reaches a whole cycle; the packet C_D V_X
               starts out of SUM; the PFD's DN rises
    reset      t_reset after UP and DN are both high, both fall

While UP or DN is high with the outer loop closed, the pump drives C2. The
damping pump has a detector of its own on the converter's REF and the DIV
edge (the PFD's cell again), so its UP and DN follow the converter's REF
timing, not the PFD's: while its UP or DN is high with the outer loop closed
it drives SUM, adding its current to the converter's charge slope.

A packet flows into SUM with a first-order shape whose centroid is the
measured packet delay t_sample. The second edge of each REF-DIV pair (the
nearer DIV edge to a REF edge) adds the converter's extra charge at that pair's
dt = DIV - REF, from the shift bench (k dt or its table).

An OTA whose demanded output rate exceeds its slew rate ramps at the slew rate
instead; the demand is its closed-loop pole's rate, (target - output) / tau.
While an OTA slews or comes near it, the run advances in sub-steps of H_SUB
and finds each change of mode by bisection.

Continuous states, as deviations from lock where marked:

    v1i  OTA1's ideal integrator output (deviation), moved by packets
    v1   OTA1's output, after its closed-loop pole 1 / (2 pi GBW_1 beta_1)
    x2   OTA2's integrator, x2' = -v1 / tau_2
    u    OTA2's output, after its pole, from x2 - (tau_z / tau_2) v1
    vc   V_CTRL after the ripple pole (deviation)
    p    divider phase in DIV cycles, p' = f_ref + (K_o / N) vc; a DIV edge at p = 1;
         K_o takes its value below lock while vc < 0 (a two-slope tuning, as the
         settling run's behavioural oscillator has), a third mode
    vc1  C1 voltage of the outer filter
    vt   V_T on C2, fed by the pump
    q    packet charge still to flow into SUM, in volts on C_I1
    sin, cos  a unit oscillator at the ring's injected phase modulation, if any

Times are absolute from the start of a run; REF edges fall at whole reference
periods. At t = 0 every deviation is zero, the lock the settling run presets:
OTA1 and SUM at their lock levels, OTA2 and the zero holding V_CTRL, V_T and
C1 at the given V_T, the divider's phase set by the start error.
"""

import heapq
import math

import numpy as np

from .numeric import bisect, log_grid

V1I, V1, X2, U, VC, P, VC1, VT, Q, SINE, COSINE, ONE = range(12)
SIZE = 12

# sub-step while an OTA slews or its demand is within WATCH of its slew rate
H_SUB_S = 25e-12
WATCH = 0.5
SWITCH_ITERATIONS = 14
STEPS_PER_CYCLE = 2000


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


def ota_time_constants(p):
    """Closed-loop time constants of OTA1 and OTA2."""
    tau_1 = 1 / (2 * math.pi * p.f_gbw_1_hz * p.beta_1)
    tau_2 = 1 / (2 * math.pi * p.f_gbw_2_hz * p.tau_2_s / (p.tau_2_s + p.tau_z_s))
    return tau_1, tau_2


def system_matrix(p, ring_phase=None):
    """Continuous system, both OTAs linear, pumps off; the pump adds I / C2 at [VT, ONE]
    and the damping pump -I_d / C_I1 at [V1I, ONE].

    ring_phase (f_hz, cycles) adds a phase modulation of that many ring cycles
    at f_hz to the ring, (cycles / N) sin(omega t) on the divider's phase.
    """
    a = np.zeros((SIZE, SIZE))
    if ring_phase is not None:
        omega = 2 * math.pi * ring_phase[0]
        a[SINE, COSINE] = omega
        a[COSINE, SINE] = -omega
        a[P, COSINE] = ring_phase[1] / p.n_div * omega
    tau_o1, tau_o2 = ota_time_constants(p)
    tau_p = 1 / (2 * math.pi * p.f_ripple_hz)

    # packet transfer into SUM
    if p.t_sample_s > 0:
        a[V1I, Q] = 1 / p.t_sample_s
        a[Q, Q] = -1 / p.t_sample_s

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
    """State, modes and clock of one run."""

    def __init__(self, p, outer_closed, n_ref_cycles, ring_phase=None):
        self.p = p
        self.outer_closed = outer_closed
        self.base = system_matrix(p, ring_phase)
        self.tau_o1, self.tau_o2 = ota_time_constants(p)
        self.slew = (p.slew_1_v_per_s, p.slew_2_v_per_s)
        self.up = False
        self.down = False
        # the damping pump's detector
        self.damp_up = False
        self.damp_down = False
        self.modes = (0, 0, 0)
        self.state = np.zeros(SIZE)
        self.state[ONE] = 1.0
        self.state[COSINE] = 1.0
        self.now = 0.0
        self.cache = {}
        self.steps = 0
        self.step_limit = STEPS_PER_CYCLE * (n_ref_cycles + 2)

    def pump_current_a(self):
        if not self.outer_closed:
            return 0.0
        return (self.p.i_up_a if self.up else 0.0) - (self.p.i_dn_a if self.down else 0.0)

    def damping_current_a(self):
        """The damping pump's current into SUM from its own detector, on with
        the outer loop's pump."""
        if not self.outer_closed:
            return 0.0
        return ((self.p.i_damp_up_a if self.damp_up else 0.0)
                - (self.p.i_damp_dn_a if self.damp_down else 0.0))

    def matrix(self, modes=None):
        modes = self.modes if modes is None else modes
        key = (modes, self.up and self.outer_closed, self.down and self.outer_closed,
               self.damp_up and self.outer_closed, self.damp_down and self.outer_closed)
        if key not in self.cache:
            a = self.base.copy()
            a[VT, ONE] = self.pump_current_a() / self.p.c2_f
            # charge into SUM lowers OTA1's output
            a[V1I, ONE] = -self.damping_current_a() / self.p.c_i1_f
            if modes[2]:
                a[P, VC] = self.p.k_o_below / self.p.n_div
            for row, mode, rate in ((V1, modes[0], self.slew[0]), (U, modes[1], self.slew[1])):
                if mode:
                    a[row, :] = 0.0
                    a[row, ONE] = mode * rate
            self.cache[key] = (a, {})
        return self.cache[key]

    def propagator(self, h):
        a, steps = self.matrix()
        if h == H_SUB_S:
            if h not in steps:
                steps[h] = expm(a * h)
            return a, steps[h]
        return a, expm(a * h)

    def demands(self, state):
        """Each OTA's output rate in its linear mode."""
        first = (state[V1I] - state[V1]) / self.tau_o1
        target = state[X2] - self.p.tau_z_s / self.p.tau_2_s * state[V1]
        return first, (target - state[U]) / self.tau_o2

    def modes_of(self, state):
        """Each OTA linear (0) or slewing up or down (+-1); the ring below lock (1) or not."""
        otas = tuple(int(math.copysign(1, d)) if abs(d) > rate else 0
                     for d, rate in zip(self.demands(state), self.slew))
        below = int(state[VC] < 0 and self.p.k_o_below != self.p.k_o_hz_per_v)
        return otas + (below,)

    def watching(self):
        if any(self.modes[:2]):
            return True
        d1, d2 = self.demands(self.state)
        pending = abs(self.state[Q]) / self.tau_o1
        return (abs(d1) > WATCH * self.slew[0] or abs(d2) > WATCH * self.slew[1]
                or pending > WATCH * self.slew[0])

    def divider_rate(self, state):
        a, _ = self.matrix()
        return float(a[P] @ state)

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

    def switch_time(self, a, h, end):
        """First time in (0, h] at which the modes change, on the far side of the change.

        A change of the ring's side alone is found by the secant on V_CTRL
        (two steps); an OTA's by bisection.
        """
        new = self.modes_of(end)
        if new[:2] == self.modes[:2] and (self.state[VC] < 0) != (end[VC] < 0):
            low, high, v_low, v_high = 0.0, h, self.state[VC], end[VC]
            for _ in range(2):
                middle = low + (high - low) * v_low / (v_low - v_high)
                middle = min(max(middle, low + 1e-3 * (high - low)), high)
                v_middle = (expm(a * middle) @ self.state)[VC]
                if (v_middle < 0) == (v_low < 0):
                    low, v_low = middle, v_middle
                else:
                    high, v_high = middle, v_middle
            return high
        low, high = 0.0, h
        for _ in range(SWITCH_ITERATIONS):
            middle = 0.5 * (low + high)
            if self.modes_of(expm(a * middle) @ self.state) == self.modes:
                low = middle
            else:
                high = middle
        return high

    def advance(self, t_target):
        """Carry the state to t_target; True if it stopped at a DIV edge on the way."""
        while self.now < t_target:
            self.steps += 1
            if self.steps > self.step_limit:
                raise ModelError("step count exceeded its bound")
            h = t_target - self.now
            if self.watching() and h > H_SUB_S:
                h = H_SUB_S
            a, step = self.propagator(h)
            end = step @ self.state
            switched = self.modes_of(end) != self.modes
            if switched:
                h = self.switch_time(a, h, end)
                end = expm(a * h) @ self.state
            if end[P] >= 1:
                tau, self.state = self.crossing(a, self.state, h, end)
                self.now += tau
                self.state[P] -= 1
                self.modes = self.modes_of(self.state)
                return True
            self.state = end
            self.now = t_target if h == t_target - self.now else self.now + h
            if switched:
                self.modes = self.modes_of(self.state)
        return False

    def add_packet(self, volts):
        """A packet of C_I1 x volts (positive raises v1) starts into SUM."""
        if self.p.t_sample_s > 0:
            self.state[Q] += volts
        else:
            self.state[V1I] += volts
        self.modes = self.modes_of(self.state)


def simulate(p, n_ref_cycles, start_error_s=0.0, ref_period_s=None, pfd_offset_s=None,
             vt_drive=None, outer_closed=True, v_t_start_v=None, ref_offset_s=None,
             ring_phase=None, v_ctrl_start_v=None, phase_step=None):
    """Run the loops for n_ref_cycles reference edges.

    start_error_s   DIV phase error at the start (positive = DIV late)
    phase_step      (time_s, step_s): the divider's phase steps step_s late at time_s
    ref_period_s    reference period from t = 0 (a frequency step when not 1/f_ref)
    pfd_offset_s    function (edge index, time) -> extra delay of the PFD's REF edge
                    only, leaving the converter's REF timing alone
    ref_offset_s    the same for the converter's REF packets alone
    ring_phase      (f_hz, cycles): phase modulation at the ring
    vt_drive        function time -> V_T seen by the converter, for an open outer loop
    outer_closed    pump enabled; when False V_T holds (or follows vt_drive)
    v_t_start_v     V_T and C1 at t = 0 (default: the model's balance)
    v_ctrl_start_v  V_CTRL at t = 0, held there by OTA2 (default: v_ctrl0_v)

    Returns arrays per reference cycle: ref_time_s (converter), pfd_ref_time_s,
    div_time_s, error_s (DIV minus PFD REF), v_ctrl_v at each REF edge and v_t_v,
    V_T as C_T samples it half a reference period before each REF edge.
    """
    if int(n_ref_cycles) != n_ref_cycles or n_ref_cycles < 1:
        raise ModelError(f"n_ref_cycles must be a positive integer, not {n_ref_cycles!r}")
    if not math.isfinite(start_error_s) or abs(start_error_s) >= 0.5 * p.t_ref_s:
        raise ModelError(f"start error {start_error_s!r} s is not within half a reference period")
    period = p.t_ref_s if ref_period_s is None else float(ref_period_s)
    if not (math.isfinite(period) and period > 0):
        raise ModelError(f"bad reference period {ref_period_s!r}")
    v_t = p.v_t_lock_v if v_t_start_v is None else float(v_t_start_v)
    if not math.isfinite(v_t):
        raise ModelError(f"bad V_T start {v_t_start_v!r}")

    if phase_step is not None:
        step_time, step_s = (float(x) for x in phase_step)
        if not (math.isfinite(step_time) and step_time > 0 and math.isfinite(step_s)
                and abs(step_s) < 0.5 * p.t_ref_s):
            raise ModelError(f"bad phase step {phase_step!r}")

    run = _Run(p, outer_closed, n_ref_cycles, ring_phase)
    run.state[P] = -start_error_s * p.f_ref_hz
    run.state[VC1] = run.state[VT] = v_t
    if v_ctrl_start_v is not None:
        if not math.isfinite(v_ctrl_start_v):
            raise ModelError(f"bad V_CTRL start {v_ctrl_start_v!r}")
        run.state[X2] = run.state[U] = run.state[VC] = v_ctrl_start_v - p.v_ctrl0_v
    run.modes = run.modes_of(run.state)

    volts_ref_fixed = p.c_f_f * p.v_x_v / p.c_i1_f
    volts_div = p.c_d_f * p.v_x_v / p.c_i1_f
    queue = []
    sequence = 0
    unpaired = None

    def push(time, kind, value=0.0):
        nonlocal sequence
        heapq.heappush(queue, (time, sequence, kind, value))
        sequence += 1

    # the PFD's and the damping pump's detectors: (UP flag, DN flag, reset event)
    main_detector = ("up", "down", "reset")
    damping_detector = ("damp_up", "damp_down", "damp_reset")

    def detector_edge(detector, time, which):
        """An edge sets its flag; both set, the reset follows t_reset later."""
        up_flag, down_flag, reset = detector
        setattr(run, up_flag if which == "up" else down_flag, True)
        if getattr(run, up_flag) and getattr(run, down_flag):
            push(time + p.t_reset_s, reset)

    def extra_volts(kind, time):
        """Extra charge of the pair this edge completes (none if it opens one)."""
        nonlocal unpaired
        if unpaired is not None and unpaired[0] != kind and time - unpaired[1] < 0.5 * period:
            ref_at, div_at = (unpaired[1], time) if kind == "div" else (time, unpaired[1])
            unpaired = None
            # charge added to SUM lowers v1
            return -p.conv_extra_charge_c(div_at - ref_at) / p.c_i1_f
        unpaired = (kind, time)
        return 0.0

    for index in range(1, n_ref_cycles + 1):
        time = index * period
        push(time - 0.5 * period, "vt_sample", index)
        shift = 0.0 if ref_offset_s is None else float(ref_offset_s(index, time))
        push(time + shift, "ref", index)
        offset = 0.0 if pfd_offset_s is None else float(pfd_offset_s(index, time))
        push(time + offset, "pfd_ref", index)
    if phase_step is not None:
        push(step_time, "phase_step", step_s)

    ref_time, pfd_time, div_time, v_ctrl, v_tune = [], [], [], [], []
    sampled_vt = v_t

    def divider_edge():
        div_time.append(run.now)
        run.add_packet(volts_div + extra_volts("div", run.now))
        detector_edge(main_detector, run.now, "down")
        detector_edge(damping_detector, run.now, "down")

    while queue:
        if run.advance(queue[0][0]):
            divider_edge()
            continue
        _, _, kind, value = heapq.heappop(queue)
        if kind == "vt_sample":
            sampled_vt = run.state[VT] if vt_drive is None else float(vt_drive(run.now))
        elif kind == "ref":
            ref_time.append(run.now)
            v_ctrl.append(p.v_ctrl0_v + run.state[VC])
            v_tune.append(sampled_vt)
            run.add_packet(-(volts_ref_fixed + p.c_t_f * sampled_vt / p.c_i1_f)
                           + extra_volts("ref", run.now))
            detector_edge(damping_detector, run.now, "up")
        elif kind == "pfd_ref":
            pfd_time.append(run.now)
            detector_edge(main_detector, run.now, "up")
        elif kind == "reset":
            run.up = run.down = False
        elif kind == "damp_reset":
            run.damp_up = run.damp_down = False
        elif kind == "phase_step":
            # a late divider is one with less phase; a step across a whole
            # cycle would drop an edge
            run.state[P] -= value * p.f_ref_hz
            if not 0 <= run.state[P] < 1:
                raise ModelError("the phase step crosses a divider edge")
        if len(ref_time) >= n_ref_cycles and len(pfd_time) >= n_ref_cycles \
                and len(div_time) >= n_ref_cycles:
            break

    # finish the last DIV edge if it trails the last REF edge
    guard = 0
    while len(div_time) < n_ref_cycles:
        guard += 1
        if guard > 8:
            raise ModelError("divider lost count: fewer DIV edges than REF edges")
        rate = run.divider_rate(run.state)
        if not rate > 0:
            raise ModelError("divider phase stopped: ring frequency fell to zero")
        if run.advance(run.now + 1.5 * (1 - run.state[P]) / rate):
            divider_edge()
    if not np.all(np.isfinite(run.state)):
        raise ModelError("state went non-finite")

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


def settle(p, start_error_s, n_ref_cycles, v_t_start_v=None, outer_closed=True,
           v_ctrl_start_v=None, step=None):
    """Both loops from the settling run's start: a DIV phase error (positive = DIV late).

    The state is the run's presets: V_CTRL at v_ctrl_start_v (default: the
    ring's lock value) and held there, OTA1, SUM, OTA2 and the zero at lock,
    V_T and C1 at v_t_start_v (default: the model's balance, the converter
    bench's). A V_T off the balance is a frequency error
    that the outer loop removes. Against the settling run, p should carry its
    behavioural oscillator's two gains (k_o_hz_per_v above the lock point,
    k_o_below_hz_per_v below it). step (cycle, step_s) steps the divider's
    phase step_s late three quarters of a period after REF edge cycle (counted
    from 1), in the middle of DIV's low phase, as the settling run does after
    its warm-up. Returns per reference cycle the DIV-minus-REF edge error (s),
    V_CTRL at each REF edge and V_T half a period before it.
    """
    phase_step = None
    if step is not None:
        cycle, step_s = step
        if int(cycle) != cycle or not 1 <= cycle < n_ref_cycles:
            raise ModelError(f"phase step after cycle {cycle!r} is outside the run")
        phase_step = ((int(cycle) + 0.75) * p.t_ref_s, step_s)
    run = simulate(p, n_ref_cycles, start_error_s=start_error_s, outer_closed=outer_closed,
                   v_t_start_v=v_t_start_v, v_ctrl_start_v=v_ctrl_start_v,
                   phase_step=phase_step)
    return {"error_s": run["error_s"], "v_ctrl_v": run["v_ctrl_v"], "v_t_v": run["v_t_v"],
            "time_s": run["ref_time_s"]}


def settling_cycles(error_s, step_cycle, band_s):
    """Reference cycles from the phase step until the error stays within band_s.

    error_s holds one error per reference cycle from the first, the step
    coming after cycle step_cycle (counted from 1, as settle's step); the
    count is that of the cycles after the step up to the last one outside the
    band. Raises when the last cycle is still outside it.
    """
    error = np.asarray(error_s, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)):
        raise ModelError("the errors are not a finite 1-D sequence")
    if not (math.isfinite(band_s) and band_s > 0):
        raise ModelError(f"bad settling band {band_s!r}")
    if int(step_cycle) != step_cycle or not 1 <= step_cycle < error.size:
        raise ModelError(f"step after cycle {step_cycle!r} is outside the run")
    after = np.abs(error[int(step_cycle):]) > band_s
    if after[-1]:
        raise ModelError("the error has not settled by the run's last cycle")
    outside = np.nonzero(after)[0]
    return int(outside[-1]) + 1 if outside.size else 0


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


def outer_step(p, step_s=10e-12, n_ref_cycles=4000, start_cycle=4, longer=10,
               settled_within=0.02, tail=200, pin=False):
    """DIV response to a step in the PFD's REF phase alone, per cycle, over step_s.

    pin=True steps the reference pin instead: the PFD's REF edge and the
    converter's REF packets together, as the reference buffer's output moves
    both (the jitter transfer from the reference pin).

    The step is the difference from the same run without it, which takes out
    the offset that the pump's mismatch builds up over the run. The transfer
    is read from this step, so the step must have settled: if the mean of its
    last tail cycles is off 1 by more than settled_within, the runs are made
    once more, longer times as long (a slow outer loop, as a large charge slope
    makes it), and it raises if it still has not.
    """
    def late(index, time):
        return step_s if index >= start_cycle else 0.0

    for cycles in (n_ref_cycles, longer * n_ref_cycles):
        run = simulate(p, cycles, pfd_offset_s=late, ref_offset_s=late if pin else None)
        still = simulate(p, cycles)
        step = (run["div_time_s"] - still["div_time_s"]) / step_s
        if abs(np.mean(step[-tail:]) - 1) <= settled_within:
            return step
    raise ModelError(f"outer step not settled within {cycles} reference cycles")


def outer_transfer_from_step(p, step, f_hz):
    """L2 / (1 + L2) at f_hz from a sampled step response (its DFT of differences)."""
    impulse = np.diff(np.concatenate([[0.0], step]))
    times = np.arange(1, len(step) + 1) * p.t_ref_s
    f_hz = np.atleast_1d(np.asarray(f_hz, dtype=float))
    return np.exp(-2j * np.pi * np.outer(f_hz, times)) @ impulse


def outer_bw_hz(p, step=None, f_low_hz=1e3, f_high_hz=20e6, tail=200):
    """-3 dB of the outer transfer read from a settled step, against its dc value."""
    if step is None:
        step = outer_step(p)
    reference = float(np.mean(step[-tail:]))
    return bisect(lambda f: abs(outer_transfer_from_step(p, step, f)[0]) / reference
                  - 1 / math.sqrt(2), f_low_hz, f_high_hz)


def outer_peaking_db(p, step=None, f_low_hz=1e3, f_high_hz=20e6, points_per_decade=100,
                     tail=200):
    """Largest gain of the outer step's transfer above its dc value, in dB."""
    if step is None:
        step = outer_step(p)
    grid = log_grid(f_low_hz, f_high_hz, points_per_decade)
    gain = np.abs(outer_transfer_from_step(p, step, grid))
    return float(max(0.0, 20 * math.log10(gain.max() / np.mean(step[-tail:]))))


# ------------------------------------------------------------------------------
# Injection: a small phase modulation, read at its own frequency over whole periods
# ------------------------------------------------------------------------------
def _phasor(times, values, omega):
    """Complex amplitude X of values = Re(X exp(j omega t)), an offset and a drift removed."""
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times),
                             np.ones_like(times), times - times[0]])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients[0] - 1j * coefficients[1]


def _measure_cycles(p, f_mod_hz, least):
    """Reference cycles that hold a whole number of modulation periods, at least least."""
    cycles_per_period = p.f_ref_hz / f_mod_hz
    periods = max(1, math.ceil(least / cycles_per_period))
    return max(1, round(periods * cycles_per_period))


def inner_tracking_response(p, f_mod_hz, amplitude_s=2e-12, warmup_cycles=300,
                            least_cycles=400):
    """DIV phase per phase of the converter's REF packets at f_mod_hz, outer loop open.

    V_T holds at the balance; the converter's REF edges alone move by
    amplitude_s sin(omega t), the PFD's do not.
    """
    omega = 2 * math.pi * f_mod_hz
    total = warmup_cycles + _measure_cycles(p, f_mod_hz, least_cycles)
    run = simulate(p, total, outer_closed=False,
                   ref_offset_s=lambda index, time: amplitude_s * math.sin(omega * time))
    index = np.arange(warmup_cycles + 1, total + 1)
    time = index * p.t_ref_s
    shift = run["div_time_s"][warmup_cycles:] - time
    return _phasor(time, shift, omega) / (-1j * amplitude_s)


def inner_bw_injected_hz(p, f_low_hz=1e6, f_high_hz=100e6):
    """-3 dB of the inner tracking response (1 at dc), by bisection on measured gains."""
    return bisect(lambda f: abs(inner_tracking_response(p, f)) - 1 / math.sqrt(2),
                  f_low_hz, f_high_hz, iterations=10)


def ring_suppression_injected_db(p, f_mod_hz=1e6, amplitude_cycles=0.01, warmup_cycles=1500,
                                 least_cycles=1000):
    """Attenuation of a phase modulation at the ring at f_mod_hz, both loops closed, in dB.

    The output's phase is N times the divider's; the ring's phase moves by
    amplitude_cycles sin(omega t) of its own cycles (0.01 is 2 ps at 4.75 GHz).
    """
    omega = 2 * math.pi * f_mod_hz
    total = warmup_cycles + _measure_cycles(p, f_mod_hz, least_cycles)
    run = simulate(p, total, ring_phase=(f_mod_hz, amplitude_cycles))
    index = np.arange(warmup_cycles + 1, total + 1)
    time = run["div_time_s"][warmup_cycles:]
    output_cycles = -(time - index * p.t_ref_s) * p.f_ref_hz * p.n_div
    response = _phasor(time, output_cycles, omega) / (-1j * amplitude_cycles)
    return float(-20 * math.log10(abs(response)))
