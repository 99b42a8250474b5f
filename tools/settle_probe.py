#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settle_probe.py  Settling of the charge path's bias nodes at zero phase error
# ------------------------------------------------------------------------------
"""The loop's settling deck with no phase step, every node that sets a packet or
SUM's level probed (DR-26: each settles within 20 ns of the integrators' release).

closed  (default) loop.settle_body: clvf_core on transistors closed around the
        behavioural oscillator and divider, REF and DIV aligned at 250 MHz, no
        phase step, the integrators released at the start, V_T at the balance
        of inner.measure_balance's pair (run here, one process after the
        other, at the nominal codes) with SUM, V_X and V_TB preset at that
        pair's lock levels, the OTAs at their reset state. The model predicts
        that nothing moves, so whatever settles is a memory of the circuit or
        the loop's answer to one. With --vt-mv the balance pair is not run: V_T
        is preset there and SUM, V_X and V_TB start from the operating point
        without packets. The run also carries the loop's answer to the
        integrators' release (DR-29): the divider runs 0.1 to 0.5 ns off at
        ss and 40 to 60 ps at tt and ff, and SUM, the class-AB gates and V_TB
        (through V_T) follow it (doc/failures/sum-release-ss.md).
open    the shift bench's deck (inner_shift) at zero shift, V_T forced at
        --vt-mv: the inner loop open, so the loop's own settling does not move
        the nodes; the integrators are released two cycles in.

The oscillator stands in with a straight tuning line through 4.75 GHz at
VDD/2 (KVCO_HZ_PER_V) and V_CTRL carries VCTRL_LOAD_F: the memories do not
depend on the ring's own curve. For each node it prints the time from the
integrators' release to the end of the last reference cycle whose mean lies
outside the tolerance of the node's final mean (the mean of its last three
cycles; 0.1 mV, 20 uV for SUM), and the divider's edge error per cycle in the
closed mode. It exits non-zero when a node is not settled within 20 ns.

    python3 tools/settle_probe.py CORNER [--mode open] [--vt-mv V] [--cycles N] [--out DIR]
    make probe CORNER=ss_0p665v_125c [MODE=open] [VT_MV=379.952] [OUT=DIR]
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import corner as corners  # noqa: E402
import inner  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

KVCO_HZ_PER_V = 4e9
# the ring's input at the loop bench's band and V_CTRL (12.8 fF at tt, band 8,
# loop bench of the sign-off run of commit fa22de4, schematic)
VCTRL_LOAD_F = 12.8e-15
CYCLES = 25
TOLERANCE_V = 0.1e-3
SUM_TOLERANCE_V = 20e-6
LIMIT_S = 20e-9
# node, what it sets
PROBES = [
    ("xcore.xint.x1.g6", "OTA1's class-AB gate"),
    ("xcore.xint.x2.g6", "OTA2's class-AB gate"),
    ("xcore.xconv.vgn", "DIV common gate's gate"),
    ("xcore.xconv.vgp", "REF common gate's gate"),
    ("xcore.xconv.vxl", "DIV level V_L"),
    ("xcore.xconv.vxh", "REF level V_H"),
    ("xcore.vx", "V_X"),
    ("xcore.vtb", "V_TB"),
    ("xcore.vcm", "VCM"),
    ("xcore.sum", "SUM"),
]
# shown beside the probes, not judged: they carry the loop's own settling
SHOWN = [("xcore.xint.v1", "OTA1's output"), ("vctrl", "V_CTRL")]


def tolerance_of(node):
    return SUM_TOLERANCE_V if node == "xcore.sum" else TOLERANCE_V


def settling_table(result, edges, release, nodes):
    """{node: (settling time s or None when not settled, final mean V)} over the
    cycles between successive edges, counted from release."""
    table = {}
    for node in nodes:
        try:
            table[node] = measure.settling_time(result["time"], result[f"v({node})"], edges,
                                                tolerance_of(node), start=release)
        except measure.MeasureError as failure:
            if not str(failure).startswith("not settled"):
                raise
            means = measure.cycle_means(result["time"], result[f"v({node})"], edges)
            table[node] = (None, float(np.mean(means[-3:])))
    return table


def report(table, labels):
    """Prints each node's line; returns the probed nodes not settled within LIMIT_S."""
    for node, (settle, final) in table.items():
        shown = "not settled" if settle is None else f"{settle * 1e9:.1f} ns"
        judged = "" if node in dict(PROBES) else "   (shown, not judged)"
        print(f"settle_{node} = {shown}   final {final * 1e3:.4f} mV   "
              f"{labels[node]}{judged}")
    return measure.unsettled({node: table[node][0] for node in table if node in dict(PROBES)},
                             LIMIT_S)


def balance_of(corner, folder):
    """inner.measure_balance's two zero-shift runs, one after the other."""
    levels = dict(inner.SHIFT_CONTROLS)
    volts = (corner.vdd / 2 * 0.985, corner.vdd / 2 * 0.985 + inner.SHIFT_VT_STEP_V)
    runs = [{**inner._shift_run(corner, folder, f"inner_shift_vt{k}", 0.0, v, inner.SHIFT_CYCLES,
                                inner.SHIFT_STEP_S, levels), "vt": v}
            for k, v in enumerate(volts)]
    v_bal = inner.balance_vt(volts[0], runs[0]["charge"], volts[1], runs[1]["charge"])
    return {"conv_balance_vt_mv": v_bal * 1e3, "_balance_runs": runs}


def start_of(corner, balance):
    """The settling run's start: nominal codes, a straight tuning line."""
    vdd = corner.vdd
    vctrl = vdd / 2
    volts = np.array([0.15, vctrl, vdd - 0.15])
    freqs = loop.F_TARGET_HZ + KVCO_HZ_PER_V * (volts - vctrl)
    v_t = balance["conv_balance_vt_mv"] * 1e-3
    presets = {"vctrl": vctrl, "xcore.vt": v_t, "xcore.xlf.c1top": v_t,
               "xcore.xint.v1": vdd / 2, "xcore.xint.v2": vctrl, "xcore.xint.zc": vctrl,
               "xcore.sum": vdd / 2, "xcore.xint.inn2": vdd / 2,
               **loop.idle_phase_generators(vdd), **loop.lock_levels(balance, v_t)}
    return {"band": None, "vctrl": vctrl, "volts": volts, "freqs": freqs, "v_t": v_t,
            "levels": dict(loop.CONTROLS), "presets": presets, "codes": None,
            "vctrl_load_f": VCTRL_LOAD_F}


def closed_main(corner, folder, vt_mv, cycles):
    if vt_mv is None:
        balance = balance_of(corner, folder / "balance")
        source = "balance pair at the nominal codes, lock levels preset"
    else:
        balance = {"conv_balance_vt_mv": vt_mv}
        source = "given; SUM, V_X and V_TB from the operating point"
    start = start_of(corner, balance)
    reset, found = loop.ota_state(corner, folder / "settle", start)
    start["presets"].update(reset)
    nodes = [node for node, _ in PROBES + SHOWN if node in found or node == "vctrl"]
    missing = [node for node, _ in PROBES if node not in nodes]
    if missing:
        raise SystemExit("the deck has no node " + ", ".join(missing))
    tstop = loop.REF_DELAY_S + cycles * loop.T_REF_S
    vectors = ["v(ref)", "v(div)"] + [f"v({node})" for node in nodes]

    def body_of(t0, first):
        return loop.settle_body(start, t0, first)

    result = spice.segmented_tran(corner, folder / "settle", "probe", body_of, loop.SETTLE_STEP_S,
                                  tstop, loop.SEGMENT_S, vectors, options=loop.SETTLE_OPTIONS,
                                  driven=loop.DRIVEN)
    np.savez(folder / "probe.npz", **result)
    ref, div = loop.edge_trains(result, corner.vdd)
    edges = ref[ref + loop.T_REF_S <= result["time"][-1]]
    errors = measure.edge_errors(loop.covered(ref, 0.0, result["time"][-1]), div)
    print(f"corner {corner.name}, closed loop, zero phase error, V_T "
          f"{start['v_t'] * 1e3:.3f} mV ({source}), {cycles} cycles; times from the "
          f"integrators' release at 0 s")
    late = report(settling_table(result, edges, 0.0, nodes), dict(PROBES + SHOWN))
    print("edge error per cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    return late


def open_main(corner, folder, vt_mv, cycles):
    if vt_mv is None:
        raise SystemExit("the open mode needs --vt-mv")
    period = loop.T_REF_S
    start = inner.SHIFT_REF_START_S
    release = start + inner.SHIFT_SAMPLE_PHASE_S + (inner.SHIFT_RELEASE - 1) * period - 0.2e-9
    body = inner._deck("inner_shift", ref_start=f"{start * 1e9:g} ns", shift="+0.000 ns",
                       ref_source=inner._smooth_clock("refsrc", start, 30e-12),
                       div_source=inner._smooth_clock("divsrc", start, 20e-12),
                       vt=f"{vt_mv * 1e-3:.6f}",
                       controls=inner._controls(inner.SHIFT_CONTROLS, release),
                       **inner._core("clvf_core"))
    nodes = [node for node, _ in PROBES + SHOWN]
    vectors = ["v(ref)", "v(div)"] + [f"v({node})" for node in nodes]
    result = spice.tran_retried(corner, folder / "open", "probe_open", body, inner.SHIFT_STEP_S,
                                start + (cycles + 1) * period, vectors,
                                options=inner.SHIFT_OPTIONS)
    np.savez(folder / "probe_open.npz", **result)
    ref = measure.crossings(result["time"], result["v(ref)"], corner.vdd / 2, "rise")
    edges = ref[(ref > release) & (ref + period <= result["time"][-1])]
    print(f"corner {corner.name}, open loop, zero shift, V_T {vt_mv:.3f} mV forced, "
          f"{cycles} cycles; times from the integrators' release at {release * 1e9:.2f} ns")
    return report(settling_table(result, edges, release, nodes), dict(PROBES + SHOWN))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("corner")
    parser.add_argument("--mode", choices=("closed", "open"), default="closed")
    parser.add_argument("--vt-mv", type=float, default=None)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--out", type=Path, default=None)
    args = parser.parse_args(argv[1:])
    if args.cycles < 10:
        raise SystemExit("at least 10 cycles: the last 5 judge settling")
    corner = corners.current(args.corner)
    folder = (args.out or ROOT / "build" / "probe" / corner.name / args.mode).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    late = (closed_main if args.mode == "closed" else open_main)(corner, folder, args.vt_mv,
                                                                 args.cycles)
    print(f"cpu_s = {sum(spice.cpu_table().values()):.0f}")
    if late:
        raise SystemExit(f"not settled within {LIMIT_S * 1e9:.0f} ns: " + ", ".join(late))
    print(f"every probed node settled within {LIMIT_S * 1e9:.0f} ns")


if __name__ == "__main__":
    main(sys.argv)
