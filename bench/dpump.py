# ------------------------------------------------------------------------------
# dpump.py  Damping pump bench: dpbias's switched-capacitor current into cpump
# ------------------------------------------------------------------------------
"""One transient of dpbias driving the damping pump (bench/decks/dp_pump.cir).

REF runs at 250 MHz throughout; V_X and SUM are ideal sources at VDD/2. The
schedule, in whole reference cycles (REF rises at 1 ns + k 4 ns):
  PLLEN = 0: UP on, then DN on     leakage into SUM with the bias off
  PLLEN rises, UP and DN off       settling of I_d, then the idle stretch
                                   (I_d, its ripple, the standing power)
  UP on, then DN on                the pump's currents into SUM
  GEAR = 1: UP on, then DN on      leakage into SUM with the bias on
Every figure is a mean over whole reference cycles, each window starting one
cycle after the change before it.
"""

import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"

F_REF = 250e6
T_REF = 1.0 / F_REF
FIRST_EDGE = 1e-9           # REF's first rising edge (the deck's pulse delay)
EDGE = 30e-12               # control edges, as REF's
STEP = 5e-12                # the switches' edges need it (doc/failures/dpump-time-step.md)

SETTLE_BAND = 0.02          # dp_settle_us: within 2 % of the final I_d
STEADY_PCT = 0.5            # the idle stretch's cycle means must agree to 0.5 %
LEAK_CYCLES = 2             # cycles in each leakage window
PUMP_CYCLES = 3             # cycles in each UP or DN window
IDLE_CYCLES = 5             # the idle stretch ending the settling run
SETTLE_CYCLES = 40          # PLLEN rising to UP on: settling plus the idle stretch
                            # (at ss I_d overshoots 13 % and is inside 2 % after 23 cycles)

# dpbias's slow nodes, whose idle-stretch means the loop's runs preset (a cold
# start takes 25 cycles at ss with a 13 % overshoot, inside the loop's step)
PRESET_NODES = ("pg", "pgf", "vr", "pd", "ea_d", "ea_s", "ntd", "rt_a")

# The packet dp_share_pct compares with: C_D times the DIV level at trim code 8
# (fv_conv's header: V_L = 0.3 VDD), C_D = 20 pF at cap_scale 1.
C_D_F = 20e-12
V_L_OF_VDD = 0.3


class BenchError(RuntimeError):
    pass


def deck(name, **values):
    return Template((DECKS / f"{name}.cir").read_text()).substitute(values)


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------
def _cycles(start, period, count):
    """Bounds of count whole cycles from start."""
    if not (isinstance(count, (int, np.integer)) and not isinstance(count, bool) and count >= 1):
        raise BenchError(f"a whole number of cycles, one or more, not {count!r}")
    if not (np.isfinite(start) and np.isfinite(period) and period > 0):
        raise BenchError("cycle start and period must be finite, the period positive")
    return float(start) + float(period) * np.arange(int(count) + 1)


def window_mean(time, value, start, period, count):
    """Mean of value over count whole cycles of period from start."""
    bounds = _cycles(start, period, count)
    try:
        return measure.average(time, value, bounds[0], bounds[-1])
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def cycle_means(time, value, start, period, count):
    """Mean of value over each of count whole cycles from start."""
    try:
        return measure.cycle_means(time, value, _cycles(start, period, count))
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


def ripple_pct(time, value, start, period, count):
    """Worst peak-to-peak of value within one cycle, over count whole cycles
    from start, as % of its mean over them (which must be positive). Each
    cycle's span holds its points and its ends, interpolated."""
    bounds = _cycles(start, period, count)
    mean = window_mean(time, value, start, period, count)
    if not mean > 0:
        raise BenchError("the mean over the ripple's cycles is not positive")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    worst = 0.0
    for low, high in zip(bounds[:-1], bounds[1:]):
        inside = value[(time > low) & (time < high)]
        ends = np.interp([low, high], time, value)
        span = np.concatenate([inside, ends])
        worst = max(worst, float(np.ptp(span)))
    return worst / mean * 100


def spread_pct(means):
    """Peak-to-peak of a series of cycle means, as % of their mean (positive)."""
    means = np.asarray(means, dtype=float)
    if means.ndim != 1 or means.size < 2 or not np.all(np.isfinite(means)):
        raise BenchError("two finite cycle means or more are needed")
    mean = float(np.mean(means))
    if not mean > 0:
        raise BenchError("the cycle means' mean is not positive")
    return float(np.ptp(means)) / mean * 100


def settle_time(time, value, start, period, count, band=SETTLE_BAND):
    """(settling time, final mean): cycle means over count whole cycles from
    start; the final is the mean of the last three, and the time runs from
    start to the end of the last cycle whose mean lies more than band (a
    fraction) of the final from it. A series not inside for its last five
    cycles has not settled and raises."""
    if not (np.isfinite(band) and 0 < band < 1):
        raise BenchError("the band must be a fraction between 0 and 1")
    means = cycle_means(time, value, start, period, count)
    final = float(np.mean(means[-3:]))
    if not final > 0:
        raise BenchError("the final mean is not positive")
    bounds = _cycles(start, period, count)
    try:
        settle, final = measure.settling_from_means(means, bounds[1:], band * final, start)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    return settle, final


def mismatch_pct(up, down):
    """(up - down) / their mean * 100, for two positive currents."""
    values = [up, down]
    if any(isinstance(v, bool) or not isinstance(v, (int, float, np.floating)) for v in values):
        raise BenchError("the pump's currents must be numbers")
    if not all(np.isfinite(v) and v > 0 for v in values):
        raise BenchError("the pump's currents must be positive and finite")
    return (up - down) / ((up + down) / 2) * 100


def worst_magnitude(values):
    """The largest magnitude of a list of finite numbers."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 1 or not np.all(np.isfinite(values)):
        raise BenchError("one finite value or more is needed")
    return float(np.max(np.abs(values)))


def packet_charge_c(vdd, cap_scale):
    """Q_D = C_D V_L at the corner: 20 pF x cap_scale times 0.3 VDD."""
    if not (np.isfinite(vdd) and vdd > 0 and np.isfinite(cap_scale) and cap_scale > 0):
        raise BenchError("the supply and the capacitor scale must be positive")
    return C_D_F * cap_scale * V_L_OF_VDD * vdd


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def pwl_points(initial, changes, vdd, edge=EDGE):
    """PWL text of a 0/1 control: initial level, then (time, level) changes in
    rising time order, each a ramp of edge from its time."""
    if initial not in (0, 1) or not vdd > 0 or not edge > 0:
        raise BenchError("levels are 0 or 1, the supply and edge positive")
    points, level, last = [(0.0, initial)], initial, 0.0
    for when, new in changes:
        if new not in (0, 1):
            raise BenchError(f"level {new!r} is not 0 or 1")
        if not when > last + edge:
            raise BenchError("changes must rise in time, an edge apart or more")
        points += [(when, level), (when + edge, new)]
        level, last = new, when + edge
    return " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in points)


def schedule():
    """Control changes and measurement windows of the run, in seconds.

    Every change falls 3 ns after a REF rising edge, midway through REF's low
    half, where no switch of dpbias moves; each window starts one cycle after
    the change before it and ends at the next change.
    """
    change = FIRST_EDGE + 3e-9 - T_REF         # the first cycle's mid-low point, less one
    c1 = change + (1 + LEAK_CYCLES) * T_REF    # PLLEN = 0: UP off, DN on
    c2 = c1 + (1 + LEAK_CYCLES) * T_REF        # DN off, PLLEN rises
    c3 = c2 + SETTLE_CYCLES * T_REF            # UP on
    c4 = c3 + (1 + PUMP_CYCLES) * T_REF        # UP off, DN on
    c5 = c4 + (1 + PUMP_CYCLES) * T_REF        # GEAR = 1: DN off, UP on
    c6 = c5 + (1 + LEAK_CYCLES) * T_REF        # UP off, DN on
    return {
        "changes": {
            "pllen": (0, [(c2, 1)]),
            "gear": (0, [(c5, 1)]),
            "up": (1, [(c1, 0), (c3, 1), (c4, 0), (c5, 1), (c6, 0)]),
            "dn": (0, [(c1, 1), (c2, 0), (c4, 1), (c5, 0), (c6, 1)]),
        },
        "settle": (c2, SETTLE_CYCLES),
        "idle": (c3 - IDLE_CYCLES * T_REF, IDLE_CYCLES),
        "up": (c3 + T_REF, PUMP_CYCLES),
        "dn": (c4 + T_REF, PUMP_CYCLES),
        "leak": {"pllen_up": (change + T_REF, LEAK_CYCLES),
                 "pllen_dn": (c1 + T_REF, LEAK_CYCLES),
                 "gear_up": (c5 + T_REF, LEAK_CYCLES),
                 "gear_dn": (c6 + T_REF, LEAK_CYCLES)},
        "t_stop": c6 + (1 + LEAK_CYCLES) * T_REF + 0.5e-9,   # past the last window's rounding
    }


def stimulus(plan, vdd):
    """The deck's PWL texts from a schedule: UPB and DNB are UP's and DN's
    complements."""
    values = {}
    for name, (initial, changes) in plan["changes"].items():
        values[name] = pwl_points(initial, changes, vdd)
        if name in ("up", "dn"):
            values[name + "b"] = pwl_points(1 - initial, [(t, 1 - v) for t, v in changes], vdd)
    return values


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def measure_dpump(corner, folder, q_d_c=None):
    """Figures of dpbias and the damping pump at the corner.

    q_d_c, when given, is the packet dp_share_pct divides by (the converter
    bench's measured Q_D); otherwise packet_charge_c of the corner.
    """
    folder = Path(folder)
    vdd = corner.vdd
    plan = schedule()
    body = deck("dp_pump", **stimulus(plan, vdd))
    wave = spice.tran_retried(corner, folder, "dp_pump", body, STEP, plan["t_stop"],
                              ["i(Vib)", "i(Vsum)", "i(Vdp)", "v(dpen)"]
                              + [f"v(xdpb.{node})" for node in PRESET_NODES])
    time = wave["time"]
    i_d = wave["i(Vib)"]

    # DPEN high exactly while PLLEN = 1 and GEAR = 0
    for key, high in (("pllen_up", False), ("idle", True), ("gear_up", False)):
        start, count = plan["leak"][key] if key in plan["leak"] else plan[key]
        level = window_mean(time, wave["v(dpen)"], start, T_REF, count)
        if (level > vdd / 2) != high:
            raise BenchError(f"DPEN at {level:.3f} V in the {key} window")

    settle, _ = settle_time(time, i_d, plan["settle"][0], T_REF, plan["settle"][1])
    idle_start, idle_count = plan["idle"]
    idle = cycle_means(time, i_d, idle_start, T_REF, idle_count)
    if spread_pct(idle) > STEADY_PCT:
        raise BenchError(f"not settled: I_d's idle cycles spread {spread_pct(idle):.2f} %")
    i_ib = window_mean(time, i_d, idle_start, T_REF, idle_count)
    ripple = ripple_pct(time, i_d, idle_start, T_REF, idle_count)
    supply = -window_mean(time, wave["i(Vdp)"], idle_start, T_REF, idle_count)
    if not supply > 0:
        raise BenchError("no supply current into dpbias and the pump")

    # i(Vsum) is positive for current the pump sources into SUM
    i_up = window_mean(time, wave["i(Vsum)"], plan["up"][0], T_REF, plan["up"][1])
    i_dn = -window_mean(time, wave["i(Vsum)"], plan["dn"][0], T_REF, plan["dn"][1])
    mismatch = mismatch_pct(i_up, i_dn)
    leaks = {key: window_mean(time, wave["i(Vsum)"], start, T_REF, count)
             for key, (start, count) in plan["leak"].items()}
    q_d = packet_charge_c(vdd, corner.cap_scale) if q_d_c is None else float(q_d_c)
    if not q_d > 0:
        raise BenchError("the packet must be positive")

    return {
        "dp_ib_ua": i_ib * 1e6,
        "dp_up_ua": i_up * 1e6,
        "dp_dn_ua": i_dn * 1e6,
        "dp_mismatch_pct": mismatch,
        "dp_off_na": worst_magnitude(list(leaks.values())) * 1e9,
        "dp_settle_us": settle * 1e6,
        "dp_ripple_pct": ripple,
        "dp_power_uw": supply * vdd * 1e6,
        "dp_share_pct": i_ib / (F_REF * q_d) * 100,
        "_dp_q_d_pc": q_d * 1e12,
        "_dp_leak_na": {key: value * 1e9 for key, value in leaks.items()},
        "_dp_idle_spread_pct": spread_pct(idle),
        "_dp_nodes_v": {node: window_mean(time, wave[f"v(xdpb.{node})"], idle_start, T_REF,
                                          idle_count) for node in PRESET_NODES},
    }


if __name__ == "__main__":
    import corner as corners

    run = corners.current(sys.argv[1] if len(sys.argv) > 1 else "tt_0p70v_25c")
    root = corners.ROOT / "build" / "bench" / "dpump" / run.name
    for key, value in measure_dpump(run, root).items():
        if not key.startswith("_"):
            print(f"{key} = {value:.6g}")
