#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_noise.py  Output phase noise by source from a model bench run
# ------------------------------------------------------------------------------
"""python3 tools/plot_noise.py RUN_FOLDER CORNER OUT.png TITLE

RUN_FOLDER is a model bench's folder of one corner (it holds figures.pkl, the
block runs' figures that bench/blocks.measure_all keeps); CORNER is that
corner's name. The loop model is fitted to those figures at the calibration's
codes as the bench fits it, and each source's output phase noise L(f) =
S_phi / 2 is drawn from 10 kHz to 100 MHz, the largest sources by name and the
rest summed. An estimate from simulated sensitivities and device noise.
"""
import pickle
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

NAMED = 7           # sources drawn by name; the rest are summed


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    import blocks
    import corner as corners
    from model import noise
    path = Path(argv[1]) / "figures.pkl"
    if not path.exists():
        print(f"{path}: no block runs' figures", file=sys.stderr)
        return 1
    with open(path, "rb") as handle:
        figures = pickle.load(handle)
    run = corners.current(argv[2])
    params = blocks.fit_model(run, blocks.at_codes(figures, figures["_cal_codes"]))
    spectra, f_hz = noise.phase_noise_by_source(params, figures)
    jitter = noise.jitter_by_source(params, figures)
    order = sorted(spectra, key=lambda name: -jitter[f"jitter_{name}_ps"])
    fig, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    total = sum(spectra.values())
    axes.semilogx(f_hz, 10 * np.log10(total / 2), "k-", lw=2,
                  label=f"total, {jitter['jitter_ps']:.1f} ps")
    for name in order[:NAMED]:
        axes.semilogx(f_hz, 10 * np.log10(spectra[name] / 2), lw=1,
                      label=f"{name}, {jitter[f'jitter_{name}_ps']:.2f} ps")
    rest = sum(spectra[name] for name in order[NAMED:])
    rest_ps = float(np.sqrt(sum(jitter[f"jitter_{name}_ps"] ** 2 for name in order[NAMED:])))
    axes.semilogx(f_hz, 10 * np.log10(rest / 2), "--", color="grey", lw=1,
                  label=f"{len(order) - NAMED} others, {rest_ps:.2f} ps")
    axes.set_xlabel("offset from 4.75 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(argv[4], fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
