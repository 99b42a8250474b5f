# ------------------------------------------------------------------------------
# settle_probe.py  Settling of the charge path's bias nodes at zero phase error
# ------------------------------------------------------------------------------
"""The loop's settling run with no phase step, its memories probed.

clvf_core on transistors around the behavioural oscillator and divider, as the
loop bench's settling run, but started at zero phase error: REF and DIV aligned
at 250 MHz, the integrators released at the start, SUM, V_X and V_TB preset at
the balance runs' lock levels and V_T at their balance, the OTAs at their reset
state. The model predicts that nothing moves, so whatever settles is a memory
of the circuit. For each node that sets a packet or SUM's level it prints the
time after the first reference edge at which its per-cycle mean comes within
the tolerance of its final mean (0.1 mV; 20 uV for SUM), and the divider's
edge error per cycle.

The oscillator stands in with a straight tuning line through 4.75 GHz at
VDD/2 (KVCO_HZ_PER_V): the memories do not depend on the ring's own curve.

    python3 tools/settle_probe.py CORNER [CYCLES]      (runs under build/probe/)

With `open VT_MV` after the corner it runs the shift bench's deck instead, at
zero shift with V_T forced: the inner loop open, so the loop's own settling
does not move the nodes, and times are counted from the integrators' release.

    python3 tools/settle_probe.py CORNER open VT_MV [CYCLES]
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import corner as corners  # noqa: E402
import inner  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

KVCO_HZ_PER_V = 4e9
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


def balance_of(corner, folder):
    """inner.measure_balance's two zero-shift runs one after the other: one
    ngspice process at a time."""
    levels = dict(inner.SHIFT_CONTROLS)
    volts = (corner.vdd / 2 * 0.985, corner.vdd / 2 * 0.985 + inner.SHIFT_VT_STEP_V)
    runs = [{**inner._shift_run(corner, folder, f"inner_shift_vt{k}", 0.0, v, inner.SHIFT_CYCLES,
                                inner.SHIFT_STEP_S, levels), "vt": v}
            for k, v in enumerate(volts)]
    v_bal = inner.balance_vt(volts[0], runs[0]["charge"], volts[1], runs[1]["charge"])
    return {"conv_balance_vt_mv": v_bal * 1e3, "_balance_runs": runs}


def start_of(corner, balance):
    """The settling run's start at the balance: nominal codes, a straight tuning line."""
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
            "levels": dict(loop.CONTROLS), "presets": presets, "codes": None}


def settling_table(result, vdd, nodes=PROBES):
    """{node: (settling time s, final mean V)} over the reference's cycles; a
    node still moving at the run's end gets (None, mean of its last cycles)."""
    ref = measure.crossings(result["time"], result["v(ref)"], vdd / 2, "rise")
    edges = ref[ref + loop.T_REF_S <= result["time"][-1]]
    table = {}
    for node, _ in nodes:
        tolerance = SUM_TOLERANCE_V if node == "xcore.sum" else TOLERANCE_V
        try:
            table[node] = measure.settling_time(result["time"], result[f"v({node})"], edges,
                                                tolerance, start=ref[0])
        except measure.MeasureError as failure:
            if "not settled" not in str(failure):
                raise
            means = measure.cycle_means(result["time"], result[f"v({node})"], edges)
            table[node] = (None, float(np.mean(means[-3:])))
    return table


def report(result, corner, v_t, cycles):
    """Prints each node's settling and the edge errors; False if a node is not
    settled within LIMIT_S."""
    tstop = result["time"][-1]
    ref, div = loop.edge_trains(result, corner.vdd)
    errors = measure.edge_errors(loop.covered(ref, 0.0, tstop), div)
    print(f"corner {corner.name}, V_T {v_t * 1e3:.2f} mV (balance), {cycles} cycles")
    ok = True
    for node, (settle, final) in settling_table(result, corner.vdd).items():
        label = dict(PROBES)[node]
        shown = "not settled" if settle is None else f"{settle * 1e9:.1f} ns"
        ok = ok and settle is not None and settle <= LIMIT_S
        print(f"settle_{node} = {shown}   final {final * 1e3:.4f} mV   {label}")
    print("edge error per cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    return ok


def open_run(corner, folder, vt_v, cycles):
    """The shift bench's deck at zero shift, run for cycles: the inner loop
    open, DIV aligned with REF at the pins, V_T forced, the integrators
    released two cycles in; every node probed."""
    period = loop.T_REF_S
    start = inner.SHIFT_REF_START_S
    release = start + inner.SHIFT_SAMPLE_PHASE_S + (inner.SHIFT_RELEASE - 1) * period - 0.2e-9
    body = inner._deck("inner_shift", ref_start=f"{start * 1e9:g} ns", shift="+0.000 ns",
                       ref_source=inner._smooth_clock("refsrc", start, 30e-12),
                       div_source=inner._smooth_clock("divsrc", start, 20e-12),
                       vt=f"{vt_v:.6f}",
                       controls=inner._controls(inner.SHIFT_CONTROLS, release))
    vectors = ["v(ref)", "v(div)", "v(xcore.xint.v1)", "v(vctrl)"] + [
        f"v({node})" for node, _ in PROBES]
    result = spice.tran_retried(corner, folder, "probe_open", body, inner.SHIFT_STEP_S,
                                start + (cycles + 1) * period, vectors,
                                options=inner.SHIFT_OPTIONS)
    return result, release


def open_main(corner, vt_v, cycles):
    """Open-loop probe: each node's settling after the integrators' release."""
    folder = ROOT / "build" / "probe" / corner.name / "open"
    result, release = open_run(corner, folder, vt_v, cycles)
    np.savez(folder / "probe_open.npz", **result)
    ref = measure.crossings(result["time"], result["v(ref)"], corner.vdd / 2, "rise")
    edges = ref[(ref > release) & (ref + loop.T_REF_S <= result["time"][-1])]
    print(f"corner {corner.name}, open loop, V_T {vt_v * 1e3:.2f} mV forced, {cycles} cycles")
    ok = True
    for node, label in PROBES + [("xcore.xint.v1", "OTA1's output"), ("vctrl", "V_CTRL")]:
        tolerance = SUM_TOLERANCE_V if node == "xcore.sum" else TOLERANCE_V
        try:
            settle, final = measure.settling_time(result["time"], result[f"v({node})"], edges,
                                                  tolerance, start=release)
            shown = f"{settle * 1e9:.1f} ns"
        except measure.MeasureError as failure:
            if "not settled" not in str(failure):
                raise
            settle, shown = None, "not settled"
            final = float(np.mean(measure.cycle_means(result["time"], result[f"v({node})"],
                                                      edges)[-3:]))
        if node in dict(PROBES):
            ok = ok and settle is not None and settle <= LIMIT_S
        print(f"settle_{node} = {shown}   final {final * 1e3:.4f} mV   {label}")
    print(f"cpu_s = {sum(spice.cpu_table().values()):.0f}")
    if not ok:
        raise SystemExit(f"a node is not settled within {LIMIT_S * 1e9:.0f} ns")


def main(argv):
    if len(argv) >= 3 and argv[2] == "open":
        if len(argv) not in (4, 5):
            raise SystemExit(__doc__)
        return open_main(corners.current(argv[1]), float(argv[3]) * 1e-3,
                         int(argv[4]) if len(argv) == 5 else CYCLES)
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    corner = corners.current(argv[1])
    cycles = int(argv[2]) if len(argv) == 3 else CYCLES
    folder = ROOT / "build" / "probe" / corner.name
    balance = balance_of(corner, folder / "balance")
    start = start_of(corner, balance)
    start["presets"].update(loop.ota_state(corner, folder / "settle", start))
    tstop = loop.REF_DELAY_S + cycles * loop.T_REF_S
    vectors = ["v(ref)", "v(div)"] + [f"v({node})" for node, _ in PROBES]

    def body_of(t0, first):
        return loop.settle_body(start, 0.0, t0, first)

    result = spice.segmented_tran(corner, folder / "settle", "probe", body_of, loop.SETTLE_STEP_S,
                                  tstop, loop.SEGMENT_S, vectors, options=loop.SETTLE_OPTIONS,
                                  driven=loop.DRIVEN)
    np.savez(folder / "probe.npz", **result)
    ok = report(result, corner, start["v_t"], cycles)
    print(f"cpu_s = {sum(spice.cpu_table().values()):.0f}")
    if not ok:
        raise SystemExit(f"a node is not settled within {LIMIT_S * 1e9:.0f} ns")


if __name__ == "__main__":
    main(sys.argv)
