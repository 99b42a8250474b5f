#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# forced_vt.py  The inner loop's own balance from two forced-V_T settling runs
# ------------------------------------------------------------------------------
"""The loop bench's settling deck with the outer loop open and V_T forced, at
two V_T values, and the inner loop's own balance fitted from both.

Each run is loop.settle_body as loop.settle_run runs it (spice.segmented_tran):
clvf_core on transistors closed around the behavioural oscillator and divider,
from the start loop.run builds (loop.start_state from the loop bench's block
runs' figures, RUN/figures.pkl; V_CTRL's load from loop.ring_input_load; the
OTAs from loop.ota_state), with three changes:
  - PLLEN = 0: the main pump and the damping pump are off;
  - an ideal source holds the VT pin (net xcore.vt) at the run's V_T, which is
    then no preset and no carried state; C1's top and V_TB start at the
    levels start_state gives them for that V_T (C1 at V_T, V_TB on the
    balance runs' line);
  - no phase step.
The two runs stand at the converter bench's balance V_bal (loop.balance_vt) and
at V_bal + GAP (the gap given; 0.3 mV when it is under 0.05 mV in magnitude),
side by side, one ngspice process each, CYCLES reference cycles.

Each run gives, per cycle, the divider's error (loop.lock_error) and the
converter's net charge into SUM as loop.loop_balance reads it: the step of
C_I1 (SUM - v1) + C_S SUM from 3.6 ns after one reference edge to 3.6 ns after
the next, with V_T's mean over the same span. Cycle m is the one that holds
divider edge m. Over cycles FIT_FROM_CYCLE to the end of both runs together

    q = s (V_T - V_in) + k e

is fitted by least squares with s, k and V_in free, and again with s held at
the converter bench's conv_vt_slope_fc_per_mv. V_in - V_bal is the forced runs'
balance gap, to set beside the loop bench's settle_balance_gap_mv (doc/failures/
loop-balance-gap.md). A failed run, a short or garbled run or figures file, or
a singular fit ends the tool with a non-zero exit.

    python3 tools/forced_vt.py CORNER --gap-mv G [--run DIR] [--out DIR]
    make forced-vt CORNER=ss_0p665v_125c GAP_MV=0.297 [RUN=DIR] [OUT=DIR]
"""

import argparse
import math
import pickle
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import corner as corners  # noqa: E402
import inner  # noqa: E402
import loop  # noqa: E402
import spice  # noqa: E402

CYCLES = 100
FIT_FROM_CYCLE = 30
# fewest fitted cycles a run must give: a run that ends near FIT_FROM_CYCLE
# does not pin the charge's trend
MIN_FIT_CYCLES = 10
MIN_GAP_MV = 0.05
FALLBACK_GAP_MV = 0.3
# the fit's columns are scaled (mV, ns, fC); above this condition number the
# three are not separated
MAX_CONDITION = 1e6
FORCE_NODE = "xcore.vt"
DRIVEN = (*loop.DRIVEN, FORCE_NODE)
VECTORS = ["v(ref)", "v(div)", f"v({FORCE_NODE})", "v(xcore.sum)", "v(xcore.xint.v1)"]
# each run's folder under OUT, and the CPU group it counts under
RUN_NAMES = ("vt_bal", "vt_gap")


class ForcedError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------------
def load_figures(path):
    """The loop bench's block runs' figures (loop.keep_figures) as a dict."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            figures = pickle.load(handle)
    except FileNotFoundError:
        raise ForcedError(f"{path}: no figures file; run the loop bench first") from None
    except (pickle.UnpicklingError, EOFError, AttributeError, ImportError, ValueError,
            TypeError, IndexError) as error:
        raise ForcedError(f"{path}: not a figures file ({error})") from None
    if not isinstance(figures, dict):
        raise ForcedError(f"{path}: holds a {type(figures).__name__}, not the figures' dict")
    return figures


def vt_slope(figures):
    """The converter bench's charge slope against V_T, C/V."""
    if "conv_vt_slope_fc_per_mv" not in figures:
        raise ForcedError("the figures hold no conv_vt_slope_fc_per_mv")
    slope = float(figures["conv_vt_slope_fc_per_mv"])
    if not (math.isfinite(slope) and slope > 0):
        raise ForcedError(f"conv_vt_slope_fc_per_mv {slope!r} is no positive slope")
    return slope * 1e-15 / 1e-3


def gap_used(gap_mv):
    """The V_T step of the second run (mV) and a note when it is not the one given."""
    gap_mv = float(gap_mv)
    if not math.isfinite(gap_mv):
        raise ForcedError(f"the gap {gap_mv!r} mV is not a number")
    if abs(gap_mv) < MIN_GAP_MV:
        return FALLBACK_GAP_MV, (f"the gap given, {gap_mv:+.4f} mV, is under {MIN_GAP_MV} mV in "
                                 f"magnitude: the second run stands {FALLBACK_GAP_MV} mV above "
                                 "V_bal instead")
    return gap_mv, ""


# ------------------------------------------------------------------------------
# the forced deck
# ------------------------------------------------------------------------------
def forced_levels(start):
    """The start's control levels with the outer loop open (PLLEN = 0); the VT
    pin may be forced only with PRE = 0 as well."""
    levels = dict(start["levels"])
    if "PLLEN" not in levels or "PRE" not in levels:
        raise ForcedError("the start's levels hold no PLLEN or PRE pin")
    if levels["PRE"]:
        raise ForcedError("PRE is set: the VT pin may not be forced")
    levels["PLLEN"] = 0
    return levels


def forced_presets(start, figures, v_force):
    """The start's presets with V_T held by the source: no preset on the VT pin,
    C1's top at v_force and V_TB where start_state puts it for v_force."""
    presets = {node: volts for node, volts in start["presets"].items() if node != FORCE_NODE}
    presets["xcore.xlf.c1top"] = float(v_force)
    presets.update({node: volts for node, volts in loop.lock_levels(figures, v_force).items()
                    if node in ("xcore.vtb", "xcore.vtbd")})
    return presets


def force_line(v_force):
    if not (math.isfinite(v_force) and 0 < v_force < 1.0):
        raise ForcedError(f"the forced V_T {v_force!r} V is outside the supply")
    return f"Vforce_vt {FORCE_NODE} 0 DC {v_force:.7f}"


def forced_body(start, levels, presets, v_force, t0, first):
    """loop.settle_body with no step, the given levels and presets, and the VT pin
    held at v_force."""
    return loop.settle_body(start, t0, first, levels=levels, presets=presets) + "\n" + \
        force_line(v_force)


def forced_run(corner, folder, start, figures, v_force, cycles=CYCLES):
    """One forced run of cycles reference cycles as loop.settle_run runs its deck."""
    levels = forced_levels(start)
    presets = forced_presets(start, figures, v_force)

    def body_of(t0, first):
        return forced_body(start, levels, presets, v_force, t0, first)

    tstop = loop.REF_DELAY_S + cycles * loop.T_REF_S
    return spice.segmented_tran(corner, folder, "forced", body_of, loop.SETTLE_STEP_S, tstop,
                                loop.SEGMENT_S, VECTORS, options=loop.SETTLE_OPTIONS,
                                driven=DRIVEN)


# ------------------------------------------------------------------------------
# per-cycle readings and the fit
# ------------------------------------------------------------------------------
def cycle_charges(time, sum_v, v1_v, v_t_v, ref_s, c_i1, c_s, phase_s=None):
    """loop.cycle_charges (the charge per cycle as loop.loop_balance reads it),
    its failures as this tool's; a run with no whole cycle fails."""
    try:
        held, q, v_mean = loop.cycle_charges(time, sum_v, v1_v, v_t_v, ref_s, c_i1, c_s,
                                             phase_s)
    except RuntimeError as error:
        raise ForcedError(str(error)) from None
    if held.size == 0:
        raise ForcedError("the run holds no whole cycle")
    return held, q, v_mean


def run_rows(result, vdd, c_i1, c_s):
    """Per-cycle rows of one run: {'cycle', 'error', 'q', 'v_t'}, one per cycle
    that holds a divider edge, and the run's errors by divider edge."""
    for vector in VECTORS:
        if vector not in result:
            raise ForcedError(f"the run did not record {vector}")
    errors, _, _ = loop.lock_error(result, vdd)
    ref = loop.covered(loop.edge_trains(result, vdd)[0], 0.0, result["time"][-1])
    if ref.size != errors.size:
        raise ForcedError("the run's reference edges and errors differ in count")
    cycles, q, v_t = cycle_charges(result["time"], result["v(xcore.sum)"],
                                   result["v(xcore.xint.v1)"], result[f"v({FORCE_NODE})"], ref,
                                   c_i1, c_s)
    return {"cycle": cycles, "error": errors[cycles], "q": q, "v_t": v_t}, errors


def fit_rows(runs, first_cycle=FIT_FROM_CYCLE, min_cycles=MIN_FIT_CYCLES):
    """The rows of every run from first_cycle on, stacked: (V_T, e, q) arrays."""
    if len(runs) < 2:
        raise ForcedError("the fit needs two runs")
    picked = []
    for index, rows in enumerate(runs):
        try:
            arrays = {key: np.asarray(rows[key], dtype=float)
                      for key in ("cycle", "error", "q", "v_t")}
        except (KeyError, TypeError, ValueError) as error:
            raise ForcedError(f"run {index}: garbled rows ({error})") from None
        shape = arrays["cycle"].shape
        if len(shape) != 1 or any(a.shape != shape for a in arrays.values()):
            raise ForcedError(f"run {index}: its rows differ in length")
        if not all(np.all(np.isfinite(a)) for a in arrays.values()):
            raise ForcedError(f"run {index}: a row is not finite")
        keep = arrays["cycle"] >= first_cycle
        if int(np.sum(keep)) < min_cycles:
            raise ForcedError(f"run {index}: {int(np.sum(keep))} cycles from cycle "
                              f"{first_cycle} on, fewer than {min_cycles}")
        picked.append({key: a[keep] for key, a in arrays.items()})
    return tuple(np.concatenate([p[key] for p in picked]) for key in ("v_t", "error", "q"))


def fit_balance(v_t, errors, q, slope=None, reference_v=None):
    """Least squares of q = s (V_T - V_in) + k e: s, k and V_in free, or s held
    at slope (C/V). Returns {'s' C/V, 'k' C/s, 'v_in' V, 'rms' C}; a fit whose
    columns are not independent, or whose s is not positive, raises.

    The columns are taken in mV about reference_v (the rows' mean by default),
    ns and fC, so that they are of one size."""
    v_t, errors, q = (np.asarray(a, dtype=float) for a in (v_t, errors, q))
    if v_t.ndim != 1 or v_t.shape != errors.shape or v_t.shape != q.shape:
        raise ForcedError("V_T, errors and charges are not equal sequences")
    if not all(np.all(np.isfinite(a)) for a in (v_t, errors, q)):
        raise ForcedError("a fit row is not finite")
    centre = float(np.mean(v_t)) if reference_v is None else float(reference_v)
    x_mv, e_ns, q_fc = (v_t - centre) * 1e3, errors * 1e9, q * 1e15
    ones = np.ones_like(q_fc)
    if slope is None:
        columns, target = np.column_stack([x_mv, e_ns, ones]), q_fc
    else:
        if not (math.isfinite(slope) and slope > 0):
            raise ForcedError(f"the held slope {slope!r} C/V is not positive")
        s_fc_mv = slope * 1e15 * 1e-3
        columns, target = np.column_stack([e_ns, ones]), q_fc - s_fc_mv * x_mv
    if q_fc.size <= columns.shape[1]:
        raise ForcedError(f"{q_fc.size} rows for {columns.shape[1]} unknowns")
    norms = np.linalg.norm(columns, axis=0)
    if np.any(norms == 0):
        raise ForcedError("the fit is singular: a column is zero")
    scaled = columns / norms
    condition = np.linalg.cond(scaled)
    if not (math.isfinite(condition) and condition < MAX_CONDITION):
        raise ForcedError(f"the fit is singular: condition number {condition:.3g} (V_T, the "
                          "error and the offset are not separated)")
    solution, _, rank, _ = np.linalg.lstsq(scaled, target, rcond=None)
    if rank < columns.shape[1]:
        raise ForcedError(f"the fit is singular: rank {rank} of {columns.shape[1]}")
    solution = solution / norms
    if slope is None:
        s_fc_mv, k_fc_ns, offset = solution
    else:
        (k_fc_ns, offset) = solution
    if not s_fc_mv > 0:
        raise ForcedError(f"the fit's V_T slope {s_fc_mv:.4g} fC/mV is not positive: no balance")
    residual = target - columns @ solution
    return {"s": s_fc_mv * 1e-15 / 1e-3, "k": k_fc_ns * 1e-15 / 1e-9,
            "v_in": centre - offset / s_fc_mv * 1e-3,
            "rms": float(np.sqrt(np.mean(residual ** 2))) * 1e-15}


def fit_figures(prefix, fit, v_bal):
    return {f"{prefix}_s_fc_per_mv": fit["s"] * 1e15 * 1e-3,
            f"{prefix}_k_fc_per_ns": fit["k"] * 1e15 * 1e-9,
            f"{prefix}_vin_mv": fit["v_in"] * 1e3,
            f"{prefix}_gap_mv": (fit["v_in"] - v_bal) * 1e3,
            f"{prefix}_rms_fc": fit["rms"] * 1e15}


def error_figures(name, errors, first_cycle=FIT_FROM_CYCLE):
    errors = np.asarray(errors, dtype=float)
    if errors.size <= first_cycle:
        raise ForcedError(f"{name}: {errors.size} cycles, none past cycle {first_cycle}")
    return {f"{name}_error_c{first_cycle}_ps": errors[first_cycle] * 1e12,
            f"{name}_error_last_ps": errors[-1] * 1e12,
            f"{name}_last_cycle": errors.size - 1}


def write_record(folder, header, figures, rows_by_run):
    """The printed figures (forced_vt.txt) and the per-cycle rows (forced_vt.csv)."""
    folder = Path(folder)
    lines = [f"# {line}" for line in header]
    lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
    (folder / "forced_vt.txt").write_text("\n".join(lines) + "\n")
    table = ["run,cycle,vt_mv,error_ps,charge_fc"]
    for name, rows in rows_by_run.items():
        table += [f"{name},{int(c)},{v * 1e3:.5f},{e * 1e12:.3f},{q * 1e15:.5f}"
                  for c, v, e, q in zip(rows["cycle"], rows["v_t"], rows["error"], rows["q"])]
    (folder / "forced_vt.csv").write_text("\n".join(table) + "\n")


def say(line):
    print(line, flush=True)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("corner")
    parser.add_argument("--gap-mv", type=float, required=True,
                        help="the loop bench's settle_balance_gap_mv")
    parser.add_argument("--run", type=Path, default=None,
                        help="the loop bench's run folder (build/bench/loop/CORNER)")
    parser.add_argument("--out", type=Path, default=None,
                        help="this tool's run folder (build/forced_vt/CORNER)")
    args = parser.parse_args(argv[1:])
    corner = corners.current(args.corner)
    run_folder = (args.run or ROOT / "build" / "bench" / "loop" / corner.name).resolve()
    out = (args.out or ROOT / "build" / "forced_vt" / corner.name).resolve()
    out.mkdir(parents=True, exist_ok=True)
    spice.CPU_ROOT = out
    try:
        figures = load_figures(run_folder / "figures.pkl")
        slope = vt_slope(figures)
        v_bal, bal_source = loop.balance_vt(figures)
        gap_mv, note = gap_used(args.gap_mv)
        header = [f"corner {corner.name}; figures from {run_folder / 'figures.pkl'}",
                  f"V_bal {v_bal * 1e3:.4f} mV from the {bal_source}; gap given "
                  f"{args.gap_mv:+.4f} mV"]
        if note:
            header.append(note)
            say("note: " + note)
        start = loop.start_state(figures, corner)
        start["vctrl_load_f"] = loop.ring_input_load(corner, out / "ring_load", start["band"],
                                                     start["vctrl"])
        reset, _ = loop.ota_state(corner, out / "settle", start)
        start["presets"].update(reset)
        header.append(f"start: {start['source']}; band {start['band']}, V_CTRL "
                      f"{start['vctrl'] * 1e3:.3f} mV, its load "
                      f"{start['vctrl_load_f'] * 1e15:.2f} fF")
        volts = (v_bal, v_bal + gap_mv * 1e-3)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(forced_run, corner, out / name, start, figures, v)
                    for name, v in zip(RUN_NAMES, volts)]
            results = [job.result() for job in jobs]
        c_i1, c_s = inner.C_I1_CORE * corner.cap_scale, inner.C_S_CORE * corner.cap_scale
        rows_by_run, printed = {}, {"forced_vbal_mv": v_bal * 1e3,
                                    "forced_vt_gap_run_mv": volts[1] * 1e3,
                                    "forced_step_mv": gap_mv,
                                    "forced_held_slope_fc_per_mv": slope * 1e15 * 1e-3}
        for name, result in zip(RUN_NAMES, results):
            rows, errors = run_rows(result, corner.vdd, c_i1, c_s)
            rows_by_run[name] = rows
            printed.update(error_figures(name, errors))
            fitted = rows["cycle"] >= FIT_FROM_CYCLE
            printed[f"{name}_charge_mean_fc"] = float(np.mean(rows["q"][fitted])) * 1e15
        v_t, errors, q = fit_rows(list(rows_by_run.values()))
        printed.update(fit_figures("fit_free", fit_balance(v_t, errors, q), v_bal))
        printed.update(fit_figures("fit_held", fit_balance(v_t, errors, q, slope=slope), v_bal))
    except (RuntimeError, ValueError, KeyError, TypeError, OSError) as error:
        traceback.print_exc()
        say(f"forced_vt failed: {error}")
        table = spice.cpu_table()
        if table:
            say("cpu_s " + ", ".join(f"{group} {seconds:.0f}" for group, seconds in
                                     sorted(table.items())))
        return 1
    for group, seconds in sorted(spice.cpu_table().items()):
        printed[f"cpu_s_{group}"] = seconds
    header.append(f"two forced runs of {CYCLES} cycles, PLLEN = 0, V_T forced at the VT pin, "
                  f"no phase step; fit of q = s (V_T - V_in) + k e over cycles "
                  f"{FIT_FROM_CYCLE} to the end of both runs (fit_free: s, k and V_in free; "
                  "fit_held: s at conv_vt_slope_fc_per_mv); gap = V_in - V_bal; schematic "
                  "(clvf_core on transistors, behavioural oscillator and divider)")
    for line in header:
        say(f"# {line}")
    for key, value in printed.items():
        say(f"{key} = {value:.6g}")
    write_record(out, header, printed, rows_by_run)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
