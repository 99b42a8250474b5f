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
    """{node: (settling time s, final mean V)} over the reference's cycles."""
    ref = measure.crossings(result["time"], result["v(ref)"], vdd / 2, "rise")
    edges = ref[ref + loop.T_REF_S <= result["time"][-1]]
    table = {}
    for node, _ in nodes:
        tolerance = SUM_TOLERANCE_V if node == "xcore.sum" else TOLERANCE_V
        table[node] = measure.settling_time(result["time"], result[f"v({node})"], edges,
                                            tolerance, start=ref[0])
    return table


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit(__doc__)
    corner = corners.current(argv[1])
    cycles = int(argv[2]) if len(argv) == 3 else CYCLES
    folder = ROOT / "build" / "probe" / corner.name
    balance = inner.measure_balance(corner, folder / "balance")
    start = start_of(corner, balance)
    start["presets"].update(loop.ota_state(corner, folder / "settle", start))
    tstop = loop.REF_DELAY_S + cycles * loop.T_REF_S
    vectors = ["v(ref)", "v(div)"] + [f"v({node})" for node, _ in PROBES]

    def body_of(t0, first):
        return loop.settle_body(start, 0.0, t0, first)

    result = spice.segmented_tran(corner, folder / "settle", "probe", body_of, loop.SETTLE_STEP_S,
                                  tstop, loop.SEGMENT_S, vectors, options=loop.SETTLE_OPTIONS,
                                  driven=loop.DRIVEN)
    ref, div = loop.edge_trains(result, corner.vdd)
    errors = measure.edge_errors(loop.covered(ref, 0.0, tstop), div)
    print(f"corner {corner.name}, V_T {start['v_t'] * 1e3:.2f} mV (balance), {cycles} cycles")
    for node, (settle, final) in settling_table(result, corner.vdd).items():
        label = dict(PROBES)[node]
        print(f"settle_{node} = {settle * 1e9:.1f} ns   final {final * 1e3:.4f} mV   {label}")
    print("edge error per cycle, ps: " + " ".join(f"{e * 1e12:.1f}" for e in errors))
    print(f"cpu_s = {sum(spice.cpu_table().values()):.0f}")


if __name__ == "__main__":
    main(sys.argv)
