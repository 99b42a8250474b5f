# ------------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ------------------------------------------------------------------------------
"""Writes a deck around a bench body, runs ngspice and reads its vectors back.

Every run must reach its stop time: ngspice with OSDI models can abort and
still exit 0, so the last time point written is compared with the stop time,
and a run that falls short raises SimError.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from corner import ROOT, Corner


class SimError(RuntimeError):
    pass


def _spiceinit(folder: Path):
    """A start-up file for runs made outside signoff, which sets its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")


def run_deck(corner: Corner, folder, name, body, analysis, vectors, options="", extra_control=""):
    """Runs one deck and returns {vector: array} for the listed vectors.

    analysis is one ngspice control command (tran, dc, ac, noise, op). The
    first column returned is the scale (time, sweep or frequency) under the
    key 'scale'.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    deck = [f"* {name}", corner.header_text(), corner.netlist_text(), body]
    if options:
        deck.append(f".options {options}")
    deck += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
             analysis, extra_control,
             f"wrdata {data.name} " + " ".join(vectors), ".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(deck))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exit {proc.returncode}; see {log}")
    for bad in ("Error:", "error:", "Timestep too small", "singular matrix", "aborted"):
        if bad in text:
            raise SimError(f"{name}: ngspice reported '{bad.strip()}'; see {log}")
    if not data.exists():
        raise SimError(f"{name}: no data written; see {log}")
    return read_wrdata(data, vectors)


def read_wrdata(path, vectors):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise SimError(f"{path}: no data rows")
    values = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    if values.ndim != 2 or values.shape[1] != len(vectors) + 1:
        raise SimError(f"{path}: expected {len(vectors) + 1} columns, got {values.shape}")
    out = {"scale": values[:, 0]}
    for index, vector in enumerate(vectors):
        out[vector] = values[:, index + 1]
    return out


def tran(corner, folder, name, body, tstep, tstop, vectors, tstart=0.0, uic=False,
         options="method=trap", extra_control=""):
    """Transient run that must reach tstop; returns vectors with 'time'."""
    cmd = f"tran {tstep:.6g} {tstop:.6g} {tstart:.6g}" + (" uic" if uic else "")
    result = run_deck(corner, folder, name, body, cmd, vectors, options, extra_control)
    result["time"] = result["scale"]
    if result["time"][-1] < tstop * (1 - 1e-6):
        raise SimError(f"{name}: run stopped at {result['time'][-1]:.4g} s of {tstop:.4g} s")
    return result


def measures(log_path):
    """name = value lines that .meas or echo wrote to a log."""
    found = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found
