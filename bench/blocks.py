# ------------------------------------------------------------------------------
# blocks.py  Model bench: every block measured, the loop model fitted
# ------------------------------------------------------------------------------
"""Measures each block at the corner, fits the loop model and prints its rows.

Every measurement is a transistor-level run of that block (schematic, with
estimated wire loads); the rows inner_bw_mhz and the rest come from the model
fitted to them. The loop bench makes its own runs of the blocks it needs: the
calibration's inputs (ring, converter, loop_int, OTA1's trim, the taps, the
C_F trim and the level trim) and the core's balance at the picked codes for its presets, and the
model's other inputs for the comparison. The model bench makes the packet scale
(lockrange.packet_scale) once, for the level trim and the lock range, and runs the
calibration before the core's balance and staircase, which then run at the picked
codes as the loop bench's do (DR-31).
"""

import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

import dpump
import ring_div
import inner
import lockrange
import loop
import noise_front
import noise_outer
import noise_packet
import outer
import ring_noise
import spur
import trims

from model import calibration
from model import params as model_params
from model import report as model_report


CF_TRIM_RUN = "cf_trim: converter ratio at C_F codes 0, 16 and 31, transistors"
LEVEL_RUN = ("level_trim: the converter's ratio at DIV level codes 0, 8 and 15 at the count "
             "tap, OTA1 trimmed, transistors")
RING_RUN = "ring: ring_vco alone, every band at both control ends, transistors"
CALIBRATION_RUN = ("calibration: the codes the start-up logic picks from the block runs above, "
                   "N = 19")
RING_RANGE_RUN = ("ring: ring_vco alone, every band at both control ends, the range rows at the "
                  "ends of the V_CTRL range OTA2 reaches (ota2 run), transistors")
CONVERTER_RUN = "converter: fv_conv with vref and loop_int in lock at 250 MHz, transistors"
CONV_SPUR_RUN = ("conv_spur: fv_conv with vref and loop_int in lock at 250 MHz, REF and DIV "
                 "aligned, V_TB at the converter run's lock value, V_CTRL loaded by the ring's "
                 "control input, the window monitor and the wire; the 250 MHz ripple of V_CTRL "
                 "times the largest band gain, transistors")
VT_RIPPLE_RUN = ("vt_ripple: pfd, cpump and lf_outer in lock, V_T loaded by the V_T buffer "
                 "with its output network and the wire; V_T's 250 MHz ripple times the "
                 "largest band gain, a bound: V_T reaches V_CTRL only through the "
                 "converter, which samples it once a reference cycle, transistors")
SPUR_CORE_RUN = ("spur-core: clvf_core with REF_IN and DIV aligned at 250 MHz, V_T at the "
                 "converter's balance, pump on and off, V_CTRL's 250 MHz phasors times the "
                 "largest band gain, transistors (make target, not a row's run)")
SCALE_RUN = ("packet_scale: the DIV packet and the net charge's slope against V_TB on a sample "
             "without mismatch, for the level trim and the lock range, transistors")
BALANCE_RUN = ("balance: clvf_core's converter and integrator at zero shift and the "
               "calibration's codes, V_T forced at two levels, the balance V_T between them, "
               "transistors")
RING_NOISE_RUN = ("ring_noise: ring_vco on its 4.75 GHz band, phase noise an estimate from its "
                  "simulated impulse sensitivity (charge kicks) and device noise (.noise at bias "
                  "points along the cycle), transistors")
DPUMP_RUN = ("dpump: dpbias and the damping pump (a cpump) alone, REF at 250 MHz, V_X ideal, "
             "SUM held, UP and DN currents, enable, settling and ripple, the share of f_ref Q_D against "
             "the converter run's packet, transistors")
NOISE_PACKET_RUN = ("noise_packet: fv_conv's packets at the calibration's codes, charge per cycle "
                    "at +-5 mV on V_X and on each common gate's gate node, .noise at the gate "
                    "nodes, kT/C of the packet capacitors; densities into SUM, an estimate from "
                    "simulated sensitivities and device noise, transistors")
NOISE_FRONT_RUN = ("noise_front: OTA1 in its real load and the second integrator at the "
                   "calibration's gain code, .noise by device referred to OTA1's input and to "
                   "v1, the V_X buffer's output noise; an estimate from device noise, transistors")
NOISE_OUTER_RUN = ("noise_outer: V_T buffer, filter R, pump and damping pump, reference buffer, "
                   "PFD, divider and output buffer edges, .noise at their operating and "
                   "switching points over their edges' slopes; an estimate from device noise, "
                   "transistors")


def kvco_option(figures):
    return {"kvco_hz_per_v": figures["ring_kvco_max_ghz_per_v"] * 1e9}


def ring_option(figures):
    """The band and control the ring run found for 4.75 GHz."""
    return {"band": figures["ring_band_4g75"], "vctrl": figures["ring_vctrl_4g75_v"]}


def cf_table(figures):
    """The C_F table the calibration takes, from the C_F trim run."""
    return _sources(CALIBRATION_SOURCES["cf_dratio_by_code"])[0][1](figures)


def scale_option(figures):
    """The bench's one packet scale, which the level trim and the lock range share."""
    return {"scale": figures["_packet_scale"]}


def lockrange_option(figures, cf_done=None, level_done=None):
    """The lock range's packet scale, its C_F table and the level table's step,
    each table as a function that waits for its trim run (cf_done, level_done:
    set when that run ends), so the seeds' counts start before the tables exist."""
    def table():
        if cf_done is not None:
            cf_done.wait()
        return cf_table(figures)

    def level_step():
        if level_done is not None:
            level_done.wait()
        if "level_step_pct" not in figures:
            raise RuntimeError("the level trim run gave no level step")
        return figures["level_step_pct"] / 100
    return {"scale": figures["_packet_scale"], "cf_dratio_by_code": table,
            "level_step": level_step}


def shift_option(figures):
    """The model bench's staircase at the balance its own balance run found, at
    the calibration's codes that balance ran at."""
    return {"balance": {key: figures[key] for key in
                        ("conv_balance_vt_mv", "conv_vt_slope_fc_per_mv", "_balance_runs")},
            "levels": dict(figures["_cal_levels"])}


def spur_option(figures):
    """The converter spur at the converter run's lock V_T, times the largest band gain."""
    return {**kvco_option(figures), "vt_lock_v": float(figures["_spur_vtlock_v"])}


def calibration_option(figures):
    """The block runs' figures so far, for the calibration the model bench's
    balance runs first."""
    return {"figures": dict(figures)}


def noise_packet_option(figures):
    """The packets at the codes the calibration picked (the balance run's levels)."""
    return {"levels": dict(figures["_cal_levels"])}


def noise_front_option(figures):
    """V_X's packet-path gain from the packet run, the second integrator at the
    calibration's gain code."""
    return {"dq_dvx_c_per_v": noise_front.dq_dvx_c_per_v(figures["conv_dq_dvx_fc_per_mv"]),
            "igain_code": int(figures["_cal_codes"]["igain"])}


def dpump_option(figures):
    """The packet the damping current's share is read against: the converter
    run's measured Q_D, as the loop model's K' takes it."""
    return {"q_d_c": figures["conv_qd_pc"] * 1e-12}


def noise_outer_option(figures):
    """The pumps' on-time from the PFD's reset width, the damping pump's bias
    from its own run."""
    return {"t_on_s": figures["pfd_reset_ps"] * 1e-12, "i_d_a": figures["dp_ib_ua"] * 1e-6}


def ota2_range_option(figures):
    """The part of V_CTRL's range that OTA2 reaches, which the ring's range rows are read over."""
    return {"vctrl_range": (figures["ota2_vctrl_low_v"], figures["ota2_vctrl_high_v"])}


def balance_option(figures):
    """The converter's balance V_T for the core's spur runs (spur-core): the
    balance run's once it exists, else the converter run's."""
    if "conv_balance_vt_mv" in figures:
        vt_v = figures["conv_balance_vt_mv"] * 1e-3
    else:
        vt_v = figures["_spur_vtlock_v"]
    return {**kvco_option(figures), "vt_v": vt_v, "vctrl_v": figures["ring_vctrl_4g75_v"]}


# Figures of a block run that another run now gives through the real path:
# run -> {printed name: name it is printed under instead}. None now: the two
# spur rows come from the detector-and-pump bench (vt_ripple) and the converter
# bench (converter), each with its real load, as the specification defines them;
# the core's spur runs are the make target spur-core (SPUR_CORE_RUN).
SUPERSEDED = {}


def renamed(name, result):
    """A block run's figures with the superseded ones printed under their new names."""
    names = SUPERSEDED.get(name, {})
    return {names.get(key, key): value for key, value in result.items()}


# name, function, options from the figures so far, run description
BLOCK_RUNS = [
    ("divider", ring_div.measure_divider, None,
     "divider: divider driven at up to 1.1 x the top band, transistors"),
    ("ota", inner.measure_ota, None, "ota: ota alone, ac, noise and power, transistors"),
    ("vbuf", inner.measure_vbuf, None, "vbuf: vbuf alone, offset, noise and power, transistors"),
    ("loop_int", inner.measure_loop_int, None, "loop_int: filter ac fit, transistors"),
    ("ota1", inner.measure_ota1, None,
     "ota1: OTA1 in its real load, ac, noise, power and offset trim, transistors"),
    ("sum_step", inner.measure_sum_step, None,
     "sum_step: charge steps into SUM, its capacitance, recovery and OTA1's slew, transistors"),
    ("ota2", trims.measure_ota2, None,
     "ota2: gain over V_CTRL's range, bandwidth and noise, transistors"),
    ("cf_trim", inner.measure_cf_trim, None, CF_TRIM_RUN),
    ("packet_scale", lockrange.measure_packet_scale, None, SCALE_RUN),
    ("level_trim", lockrange.measure_level_ratio, scale_option, LEVEL_RUN),
    ("shift", inner.measure_shift, None,
     "shift: clvf_core's converter and integrator with the divider shifted, the charge slope "
     "and the balance V_T, transistors"),
    ("pfd_pump", outer.measure_pfd_pump, None,
     "pfd_pump: pfd and cpump, dc sweep and phase steps, transistors"),
    ("vt_ripple", outer.measure_vt_ripple, kvco_option, VT_RIPPLE_RUN),
    ("lf_outer", outer.measure_lf_outer, None,
     "lf_outer: R, C1 and C2 from an ac run of the filter alone, transistors"),
    ("bias", outer.measure_bias, None, "bias: bias alone into 0.35 V loads, transistors"),
    ("ctrl_mon", outer.measure_ctrl_mon, None, "ctrl_mon: slow ramp of V_CTRL, transistors"),
    ("refbuf", outer.measure_refbuf, None, "refbuf: 50 Ohm source with 30 ps edges, transistors"),
    ("vref", trims.measure_vref, None, "vref: the sixteen V_T0 taps, dc, transistors"),
    ("ostrim", trims.measure_ostrim, None,
     "ostrim: OTA1's offset at each of the 64 trim codes, dc, transistors"),
    ("os_cmp", trims.measure_os_cmp, None,
     "os_cmp: offset comparator decisions and delay, transistors"),
    ("lockrange", lockrange.measure_lockrange, lockrange_option,
     "lockrange: converter, OTA1 and buffers over sixteen mismatch seeds, calibrated, "
     "transistors"),
    ("ring_noise", ring_noise.measure_ring_noise, ring_option, RING_NOISE_RUN),
    ("dpump", dpump.measure_dpump, dpump_option, DPUMP_RUN),
    ("noise_packet", noise_packet.measure_noise_packet, noise_packet_option, NOISE_PACKET_RUN),
    ("noise_front", noise_front.measure_noise_front, noise_front_option, NOISE_FRONT_RUN),
    ("noise_outer", noise_outer.measure_noise_outer, noise_outer_option, NOISE_OUTER_RUN),
]

# The block runs whose figures the loop model's parameters take, besides the
# ring and converter; the loop bench makes these and no others. The shift run
# also gives the settling run's V_T preset, so it comes first.
MODEL_INPUT_RUNS = ("shift", "loop_int", "ota1", "sum_step", "ota2", "pfd_pump", "lf_outer",
                    "bias", "dpump")

# Figure name prefix -> the block run that prints it; the longest prefix wins.
FIGURE_RUNS = {"ring_": "ring", "conv_": "converter", "conv_k_": "shift",
               "conv_balance_": "shift", "li_": "loop_int", "li_sum_": "sum_step",
               "sum_": "sum_step", "ota1_": "ota1", "ota1_slew_": "sum_step", "ota2_": "ota2",
               "pfd_": "pfd_pump", "cp_": "pfd_pump", "bias_": "bias", "lf_": "lf_outer",
               "ring_l1mhz_": "ring_noise", "ring_flicker_": "ring_noise",
               "ring_gamma_": "ring_noise", "ring_qmax_": "ring_noise",
               "ring_inoise_": "ring_noise", "ring_isf_": "ring_noise", "dp_": "dpump",
               "conv_dq_": "noise_packet", "noise_": "noise_front",
               "noise_level_": "noise_packet", "noise_kt_c_": "noise_packet",
               "noise_vt_buf_": "noise_outer", "noise_filter_r_": "noise_outer",
               "noise_pump_": "noise_outer", "noise_dpump_": "noise_outer",
               "noise_refbuf_": "noise_outer", "noise_pfd_": "noise_outer",
               "noise_divider_": "noise_outer", "noise_outbuf_": "noise_outer"}


def figure_run(key):
    """The block run that prints a figure, by its longest known prefix."""
    owners = [prefix for prefix in FIGURE_RUNS if key.startswith(prefix)]
    return FIGURE_RUNS[max(owners, key=len)] if owners else None


def timed(label, function, *args, **options):
    """A block run, its wall time to stderr."""
    begin = time.monotonic()
    result = function(*args, **options)
    print(f"time: {label} {time.monotonic() - begin:.0f} s", file=sys.stderr, flush=True)
    return result


def block_runs(corner, folder, emit, figures, names, options_of=None):
    """The named block runs of BLOCK_RUNS, in order, added to figures; options_of
    adds options to a run by name."""
    known = {name for name, *_ in BLOCK_RUNS}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise KeyError("no such block run: " + ", ".join(unknown))
    for name, function, options, run in BLOCK_RUNS:
        if name not in names:
            continue
        extra = (options_of or {}).get(name, {})
        result = renamed(name, timed(name, function, corner, folder / name,
                                     **(options(figures) if options else {}), **extra))
        emit(result, run)
        figures.update(result)
    return figures


def core_spur(corner, folder, emit):
    """The make target spur-core: the core's own spur runs (pump on, off, and off
    at a shorter step), after the ring run and the core's balance that they start
    from. A recorded run outside CI; the rows take the block benches' spurs."""
    figures = {}
    for name, function, run in (("ring", ring_div.measure_ring, RING_RUN),
                                ("balance", inner.measure_balance, BALANCE_RUN)):
        result = timed(name, function, corner, folder / name)
        emit(result, run)
        figures.update(result)
    result = timed("spur", spur.measure_pump_spur, corner, folder / "spur",
                   **balance_option(figures))
    emit({f"core_{key}": value for key, value in result.items()}, SPUR_CORE_RUN)
    return result


def converter_without_spur(corner, folder):
    """The converter run less its spur run: the loop bench drops the converter's
    spur figure (the model bench prints it), and the lock V_T the calibration may
    take comes from the run in lock."""
    return inner.measure_converter(corner, folder, spur=False)


def level_trim_ratios(corner, folder):
    """The level trim on a packet scale of its own without the V_T-step run: a
    ratio needs the DIV packet, not the net charge's slope against V_TB."""
    return lockrange.measure_level_ratio(corner, folder, slope=False)


# The calibration's block runs in the loop bench, in three chains side by side:
# the ring and the short ones, the converter's packet runs, and the level trim
# (its packet scale's two runs side by side, then two level codes).
CALIBRATION_CHAINS = (
    (("ring", ring_div.measure_ring, RING_RUN),
     ("loop_int", inner.measure_loop_int, "loop_int: filter ac fit, transistors"),
     ("ostrim", trims.measure_ostrim,
      "ostrim: OTA1's offset at each of the 64 trim codes, dc, transistors"),
     ("vref", trims.measure_vref, "vref: the sixteen V_T0 taps, dc, transistors")),
    (("converter", converter_without_spur,
      "converter: fv_conv with vref and loop_int in lock at 250 MHz (no spur run), transistors"),
     ("cf_trim", inner.measure_cf_trim, CF_TRIM_RUN)),
    (("level_trim", level_trim_ratios, LEVEL_RUN),),
)


def calibration_runs(corner, folder, emit):
    """The block runs the calibration's inputs come from, their chains side by side."""
    def chain(runs):
        results = []
        for name, function, run in runs:
            results.append((timed(name, function, corner, folder / name), run))
        return results

    with ThreadPoolExecutor(max_workers=len(CALIBRATION_CHAINS)) as pool:
        jobs = [pool.submit(chain, runs) for runs in CALIBRATION_CHAINS]
        finished = [job.result() for job in jobs]
    figures = {}
    for results in finished:
        for result, run in results:
            # the converter's spur figure is the model bench's (it needs the ring's gain)
            result = {key: value for key, value in result.items() if key != "spur_fv_dbc"}
            emit(result, run)
            figures.update(result)
    return figures


def loop_preset_runs(corner, folder, emit):
    """The runs the loop's presets come from: the calibration's block runs, its
    codes, the damping pump's run (its bias nodes' levels), and the converter's
    balance V_T on the core at those codes.

    The calibration takes the converter bench's lock V_T for its count at C_F
    code 16 (the core's balance at code 16 would cost a run of its own); the
    settling run's V_T preset is the core's balance at the picked codes (two
    processes), started from the calibration's predicted lock V_T. The codes
    and the balance's control levels are returned under '_cal_codes' and
    '_cal_levels'.
    """
    figures = calibration_runs(corner, folder, emit)
    codes, reason = calibration_codes(corner, figures, 19)
    if codes is None:
        raise RuntimeError(f"the loop's presets need the calibration: {reason}")
    # the damping pump's bias nodes, which the loop's runs preset (a short run)
    figures = block_runs(corner, folder, emit, figures, ("dpump",))
    emit({f"cal_{key}": value for key, value in codes.items()}, CALIBRATION_RUN)
    balance = timed("balance", balance_at, corner, folder / "shift", codes)
    emit(balance, BALANCE_RUN)
    return {**figures, **balance}


def balance_at(corner, folder, codes):
    """The core's balance V_T at the calibration's codes, started from the
    calibration's predicted lock V_T; the codes and the control levels they set
    are returned under '_cal_codes' and '_cal_levels'."""
    levels = loop.code_levels(codes, inner.SHIFT_CONTROLS)
    balance = inner.measure_balance(corner, folder,
                                    vt_guess=codes["vt_lock_v"] - inner.SHIFT_VT_STEP_V / 2,
                                    levels=levels)
    return {**balance, "_cal_codes": dict(codes), "_cal_levels": dict(levels)}


def balance_at_codes(corner, folder, figures):
    """The model bench's balance: the calibration from the block runs' figures
    (the same inputs as the loop bench's, the converter run's lock V_T at C_F 16
    and level 8 among them), then the core's balance at its codes. A calibration
    that cannot run fails the run, and so the bench."""
    codes, reason = calibration_codes(corner, figures, 19)
    if codes is None:
        raise RuntimeError(f"the model's balance runs at the calibration's codes: {reason}")
    return balance_at(corner, folder, codes)


# The loop bench's own charge table: five shifts, which the model's cubic fits;
# the model bench's nine give the k row.
LOOP_SHIFT_POINTS_S = (-1e-9, -0.5e-9, 0.0, 0.5e-9, 1e-9)


def loop_model_runs(corner, folder, emit, presets):
    """The model's other inputs, one simulation at a time beside the loop's runs:
    the shift points at the balance and codes already measured, and the block
    runs the model's parameters take that the presets did not make. They run at
    the settling run's priority: once it ends they are the loop bench's longest
    chain (the model and duty benches yield to both, clvf_bench.BLOCK_BENCH_NICE)."""
    shift = block_runs(corner, folder, emit, {}, ("shift",),
                       {"shift": {"balance": presets,
                                  "shifts": LOOP_SHIFT_POINTS_S,
                                  "levels": presets.get("_cal_levels")}})
    made = {name for chain in CALIBRATION_CHAINS for name, *_ in chain} | {"dpump"}
    # the presets' figures are there for the runs' options (dpump reads the
    # converter's packet)
    inputs = block_runs(corner, folder, emit, dict(presets),
                        [name for name in MODEL_INPUT_RUNS if name not in made | {"shift"}])
    return {**presets, **shift, **inputs}


def at_codes(figures, codes):
    """The model's figures at the calibration's band and igain (DR-31).

    The ring run gives K_o and V_CTRL at 4.75 GHz on the band it found for that
    frequency; where the calibration's band search picks another, both are read
    from the ring's tuning table at the picked band. The loop_int run fits tau_2
    at code 8; loop.at_gain_code scales it to the picked code. The balance and
    staircase runs are made at the picked codes (balance_at_codes)."""
    band = int(codes["band"])
    out = dict(figures)
    if band != int(round(figures["ring_band_4g75"])):
        tuning = figures["_tuning"]
        out["ring_kvco_4g75_ghz_per_v"] = ring_div.gain_at(tuning, band) / 1e9
        out["ring_vctrl_4g75_v"] = ring_div.crossing_voltage(tuning, band)
    return loop.at_gain_code(out, codes)


def fit_model(corner, figures):
    """The loop model's parameters from the block runs' figures. The damping
    pump is part of the core, so its run (dp_up_ua, dp_dn_ua) must be among
    them: a model of the loop without it would be another loop."""
    missing = [key for key in model_params.DAMPING_FIGURES if key not in figures]
    if missing:
        raise RuntimeError("the loop model needs the damping pump's run: missing "
                           + ", ".join(missing))
    return model_params.from_figures(figures, corner.res_scale, corner.cap_scale, corner.temp)


# Calibration input -> (bench figures it is made from, how), or a tuple of such
# sources, the first whose figures are all present taken; inputs no block run
# gives are absent, and the calibration is then not run.
CALIBRATION_SOURCES = {
    "vx_v": (("conv_vx_mv",), lambda f: f["conv_vx_mv"] * 1e-3),
    "ring_tuning": (("_tuning",), lambda f: f["_tuning"]),
    "li_igain_gains": (("_li_igain_gains",), lambda f: list(f["_li_igain_gains"])),
    "ota1_offset_mv_by_code": (("_ota1_offset_mv_by_code",),
                               lambda f: list(f["_ota1_offset_mv_by_code"])),
    "vref_taps_v": (("_vref_taps_v",), lambda f: f["_vref_taps_v"]),
    # the converter bench's lock V_T at C_F 16 and level 8 (both benches: their
    # core balances run at the codes this picks, so they cannot feed it)
    "vt_balance_v": (("_spur_vtlock_v",), lambda f: float(f["_spur_vtlock_v"])),
    "level_dratio_by_code": (("_level_dratio_by_code",),
                             lambda f: dict(f["_level_dratio_by_code"])),
    "cf_dratio_by_code": (("conv_ratio_cf0", "conv_ratio_cf16", "conv_ratio_cf31"),
                          lambda f: {code: f[f"conv_ratio_cf{code}"] - f["conv_ratio_cf16"]
                                     for code in (0, 16, 31)}),
    # d(C_F/C_D + C_T V_TB / (C_D V_X)) / dV_TB from the packet charges
    "vt_gain_per_v": (("conv_qt_pc", "conv_qd_pc", "conv_vt_mv"),
                      lambda f: f["conv_qt_pc"] / (f["conv_qd_pc"] * f["conv_vt_mv"] * 1e-3)),
}


def _sources(entry):
    """A CALIBRATION_SOURCES entry as a tuple of (needs, make) sources."""
    return (entry,) if callable(entry[1]) else entry


def calibration_figures(corner, figures):
    """The calibration's inputs from the block runs' figures, and those missing."""
    table, missing = {"vdd_v": corner.vdd}, []
    for key in calibration.REQUIRED:
        if key in table:
            continue
        if key not in CALIBRATION_SOURCES:
            missing.append(f"{key} (no block run)")
            continue
        sources = _sources(CALIBRATION_SOURCES[key])
        usable = [make for needs, make in sources if all(name in figures for name in needs)]
        if not usable:
            absent = [name for name in sources[0][0] if name not in figures]
            missing.append(f"{key} (needs {', '.join(absent)})")
            continue
        table[key] = usable[0](figures)
    return table, missing


def calibration_codes(corner, figures, n_div):
    """The calibration's codes, or None and the reason while an input is missing."""
    table, missing = calibration_figures(corner, figures)
    if missing:
        return None, "the calibration lacks " + "; ".join(missing)
    return calibration.calibrate(table, n_div), "the calibration's codes"


# The block runs the calibration takes its inputs from (CALIBRATION_SOURCES).
CALIBRATION_INPUT_RUNS = ("ring", "converter", "loop_int", "ostrim", "vref", "cf_trim",
                          "level_trim")
# Block runs that take options from another run's figures: run -> the runs first.
NEEDS = {"ring": ("ota2",), "conv_spur": ("ring", "converter"), "vt_ripple": ("ring",),
         "balance": CALIBRATION_INPUT_RUNS, "shift": ("balance",),
         "ring_noise": ("ring",), "level_trim": ("packet_scale",),
         "lockrange": ("packet_scale",), "noise_packet": ("balance",),
         "noise_front": ("noise_packet", "balance"), "noise_outer": ("pfd_pump", "dpump"),
         "dpump": ("converter",)}
# Block runs at once in the model bench; each may start its own ngspice processes
# (the shift run's balance pair and the lock-range seeds side by side).
MODEL_WORKERS = 4
# The longest chains start first: the calibration's inputs (OTA2's short run
# before the ring's), the balance at its codes and the staircase after it; the
# lock range after its packet scale.
MODEL_FIRST = ("packet_scale", "ota2", "ring", "converter", "cf_trim", "level_trim", "loop_int",
               "ostrim", "vref", "balance", "shift", "lockrange", "sum_step", "divider")


def schedule(names, needs):
    """Waves of run names, each run after every run it needs; raises on an unknown
    or circular need."""
    known, done, waves = set(names), set(), []
    for name, wanted in needs.items():
        if name in known and not set(wanted) <= known:
            raise KeyError(f"{name} needs a run that is not listed: {', '.join(wanted)}")
    left = list(names)
    while left:
        wave = [name for name in left if set(needs.get(name, ())) <= done]
        if not wave:
            raise KeyError("circular needs among: " + ", ".join(left))
        waves.append(wave)
        done |= set(wave)
        left = [name for name in left if name not in done]
    return waves


def measure_all(corner, folder, emit, workers=MODEL_WORKERS):
    """Every block run, side by side as their needs allow, and the model's rows."""
    table = {name: (function, options, run) for name, function, options, run in BLOCK_RUNS}
    table["ring"] = (ring_div.measure_ring, ota2_range_option, RING_RANGE_RUN)
    table["converter"] = (converter_without_spur, None, CONVERTER_RUN)
    table["conv_spur"] = (inner.measure_converter_spur, spur_option, CONV_SPUR_RUN)
    table["balance"] = (balance_at_codes, calibration_option, BALANCE_RUN)
    table["shift"] = (table["shift"][0], shift_option, table["shift"][2])
    first = [name for name in MODEL_FIRST if name in table]
    names = first + [name for name in ["ring", "converter", "conv_spur", "balance"]
                     + [name for name, *_ in BLOCK_RUNS]
                     if name not in first]
    figures, lock = {}, threading.Lock()
    ended = {name: threading.Event() for name in names}

    def one(name):
        try:
            function, options, run = table[name]
            with lock:
                if options is lockrange_option:
                    given = options(figures, ended["cf_trim"], ended["level_trim"])
                else:
                    given = options(figures) if options else {}
            result = renamed(name, timed(name, function, corner, folder / name, **given))
            with lock:
                emit(result, run)
                figures.update(result)
        finally:
            ended[name].set()

    schedule(names, NEEDS)      # refuses an unknown or circular need before any run
    for trim in ("cf_trim", "level_trim"):
        if names.index(trim) > names.index("lockrange"):
            # the lock range waits for the trims' tables inside its worker
            raise KeyError(f"{trim} must be listed before the lock range")
    order = list(names)         # priority: MODEL_FIRST, then the rest; each once its needs end
    done, running = set(), {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        while order or running:
            # no more runs submitted than workers, so a run whose needs end late
            # (the lock range) starts before the short ones still waiting
            for name in [name for name in order if set(NEEDS.get(name, ())) <= done]:
                if len(running) >= workers:
                    break
                running[pool.submit(one, name)] = name
                order.remove(name)
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                name = running.pop(future)
                future.result()
                done.add(name)
    loop.keep_figures(folder / "figures.pkl", figures)
    # the codes the balance and staircase ran at
    codes = figures["_cal_codes"]
    emit({f"cal_{key}": value for key, value in codes.items()}, CALIBRATION_RUN)
    params = fit_model(corner, at_codes(figures, codes))
    rows = model_report.rows(params, figures)
    emit(rows, "model: loop model fitted to the block runs above at this corner")
    figures.update(rows)
    figures["_params"] = params
    return figures
