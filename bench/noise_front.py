# ------------------------------------------------------------------------------
# noise_front.py  Noise inputs of the two integrators and the V_X buffer
# ------------------------------------------------------------------------------
"""The noise spectra of the front end's sources, for the jitter estimate.

Every figure here is a simulated device noise density (ngspice .noise at the
circuit's operating point), not a measured one; the jitter it leads to is an
estimate. Three decks, one .noise run each, with every device's own output
spectrum (`noise v(out) Vsrc dec N f1 f2 1`, then `setplot noise1`, the whole
plot written as an ASCII raw file); no deck uses KLU:

- OTA1 (spice/ota1.sp, instance X1) in its real load, as inner_ota1 holds it:
  C_I1 in series with SUM's C_S, offset code 32, INP on an ideal V_X. Each
  device's output density is divided by the gain from the deck's input source
  (INN, the loop broken by 1 GH and 1 F) to OUT, taken from the same run as
  onoise / inoise, which refers it to OTA1's input. Sources `ota1` and
  `ota1_dac` at `ota1_input`.
- vref's V_X output (spice/vref.sp with spice/vbuf.sp) with its decoupling,
  fv_conv's local Cvx and the wire, under the packets' mean current: each
  device's density at VX (the string's noise at VCM feeding the buffer is in
  it). Source `vx` at `ota1_input` (gain +1: OTA1's INP is V_X) and
  `sum_current` (gain f_ref dq/dV_X, the packet path's net charge per cycle
  per volt on V_X, measured by the packet runs and passed in).
- loop_int's second half (a copy without OTA1, written into the run folder)
  with an ideal source at v1, integrating at the caller's gain code: each
  device's density at VCTRL over the gain from v1 to VCTRL (onoise / inoise
  of the same run), its density referred to v1. Sources `ota2`, `r2_mux`, `rz`
  at `v1`.

Each device's density is given to a source by its name (the tables below); a
device that belongs to no source or to two, or a source with no device,
raises. In every run the devices' densities must add (as powers) to ngspice's
total within SUM_TOL, so no device is lost in the reading.

What the runs leave out, as built: V_X's density is given unfolded at both of
its points, though the packets sample V_X once a cycle, so its part above
f_ref/2 aliases into the sum_current point (the contract's one density for
coherent points cannot carry a folded copy for one of them); the second
integrator runs with VCTRL at VCM (OTA2 a follower at dc) and an ideal VCM at
OTA2's reference input, so the string's noise at VCM reaching OTA2 is in no
source; V_X's load is its decoupling, Cvx, the wire and a dc current, not the
packets' switched capacitors.
"""

import math
import re
import string
import sys
from pathlib import Path

import numpy as np

import spice
from corner import ROOT

sys.path.insert(0, str(ROOT))
from model import noise as model_noise  # noqa: E402
from model.params import ParamError  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
SPICE = ROOT / "spice"

F_REF_HZ = 250e6
# the sweep: wider than the model's 10 kHz .. 100 MHz, which it refuses to extrapolate
F_START_HZ = 1e3
F_STOP_HZ = 1e9
POINTS_PER_DECADE = 20
# the printed figures' frequency
F_FIGURE_HZ = 1e6
# the devices' powers must add to the run's total within this fraction
SUM_TOL = 0.02
# OTA1's offset code in the noise deck (the middle, as inner_ota1's ac and noise runs)
OS_CODE = 32
# loop_int's nominal gain code
IGAIN_NOMINAL = 8
# the packets' mean current from V_X (trim_vref's load, about the packets' mean)
VX_LOAD_A = 2e-3

# Parts of one device's noise that ngspice writes beside the device's total as
# onoise_<device>_<part>: BSIM-CMG's (OSDI) sources and a resistor's two.
NOISE_PARTS = frozenset(("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs",
                         "rd", "rg", "rs", "thermal"))

# Sources by device: regular expressions matched against the whole device name
# as the run names it below the deck's top level (the type letter dropped).
OTA1_SOURCES = {
    # the pair, its mirror, the second stage, the tail, the class-AB gate's
    # bias (Nab, Nm6b, Rab) and the compensation's resistor
    "ota1": (r"x1\.nmt", r"x1\.nm[12]", r"x1\.nmp[345]", r"x1\.nm6",
             r"x1\.rab", r"x1\.rc", r"x1\.nab", r"x1\.nm6b"),
    # the offset DAC: R_os, its 120 uA sink Nmk and the diode Nmb it mirrors,
    # the PMOS reference Nmq/Npd, the binary steps, their switches and the code
    # inverters. Nmb is IB's diode for the tail too, but its noise reaches the
    # output through the DAC: with Nmk and Nmq on a diode of their own, 84 to
    # 96 % of its power at 1 MHz came through them at tt, ss and ff (the tail's
    # is common mode)
    "ota1_dac": (r"x1\.ros", r"x1\.nmk", r"x1\.nmb", r"x1\.nmq", r"x1\.npd",
                 r"x1\.np[0-5]", r"x1\.nw[0-5]", r"x1\.ni[0-5][pn]"),
}
VX_SOURCES = {
    # every device of vref: the string and its VCM filter, the buffer, the
    # decoupling's zero resistor and the V_T0 tap tree hanging on the string
    "vx": (r"xref\..+",),
}
INT2_SOURCES = {
    # OTA2, its bias mirror Nb1..Nb3 and OTA1's IB diode that sets Nb1's gate;
    # also the second integrator's switches and mode logic, which carry no
    # signal in the integrating mode: the output switch, C_I2's reset, the force
    # string and its switches and the gates that drive them
    "ota2": (r"xli\.x2\..+", r"xli\.nb[123]", r"xli\.nmb",
             r"xli\.noc[np]", r"xli\.nr2[np]", r"xli\.rf[123]", r"xli\.nf[lh][np]1",
             r"xli\.nf[01][pn]", r"xli\.nfl[pn]", r"xli\.n(?:lo|hi)[123]?[pn]",
             r"xli\.ncl[12]?[pn]"),
    # R_2's string, its transmission-gate mux and the code inverters
    "r2_mux": (r"xli\.ra", r"xli\.rs\d\d", r"xli\.ng[0-3][pn]", r"xli\.n[uvw]\d\d[np]",
               r"xli\.nx[01][np]"),
    "rz": (r"xli\.rz",),
}

# loop_int's OTA1 side, dropped from the second half's copy: OTA1, C_S and
# C_I1, SUM's tie to V_X, C_I1's reset and its gates, the offset comparator and
# the wire loads of the nodes only these reach
INT2_DROPPED = ("X1", "Cs", "Ci1", "Xcmp", "Ntsn", "Ntsp", "Nr1n", "Nr1p", "Nosp", "Nosn",
                "Nor1p", "Nor2p", "Nor1n", "Nor2n", "Norip", "Norin", "Cw_OSC", "Cw_osb",
                "Cw_or1", "Cw_osr", "Cw_osrb")
INT2_CELL = "loop_int_v1"
INT2_PORTS = "VDD VSS V1 INN2 VCM IG0 IG1 IG2 IG3 FLLEN F0 F1 VCTRL IB"
INT2_KEPT_PORTS = ("VDD", "VSS", "VCM", "IG0", "IG1", "IG2", "IG3", "FLLEN", "F0", "F1",
                   "VCTRL", "IB")

SOURCES = (tuple(OTA1_SOURCES) + tuple(VX_SOURCES) + tuple(INT2_SOURCES)
           + ("vx_alias", "vcm"))


class NoiseFrontError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading a noise run
# ------------------------------------------------------------------------------
def parse_noise_raw(path):
    """(names, values) of an ASCII raw file of ngspice's noise1 plot: the
    variables' names in order (repeats kept) and a points x variables array.
    A missing file, another plot, complex data or a value count or point index
    out of line raises."""
    path = Path(path)
    if not path.is_file():
        raise NoiseFrontError(f"{path}: no noise data written")
    lines = path.read_text(errors="replace").splitlines()
    header, names, values_at = {}, [], None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "-1"))
            if count < 1:
                raise NoiseFrontError(f"{path}: no variable count before the variables")
            for offset in range(1, count + 1):
                if index + offset >= len(lines):
                    raise NoiseFrontError(f"{path}: variable list cut short")
                words = lines[index + offset].split()
                if len(words) < 2 or words[0] != str(offset - 1):
                    raise NoiseFrontError(f"{path}: unparsed variable line "
                                          f"{lines[index + offset]!r}")
                names.append(words[1])
            index += count + 1
            continue
        if line.startswith("Values:"):
            values_at = index + 1
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        index += 1
    if "Noise Spectral Density" not in header.get("Plotname", ""):
        raise NoiseFrontError(f"{path}: not a noise density plot ({header.get('Plotname')!r})")
    if header.get("Flags", "").lower() != "real":
        raise NoiseFrontError(f"{path}: data flagged {header.get('Flags')!r}, not real")
    if values_at is None or not names:
        raise NoiseFrontError(f"{path}: no variables or no values")
    points = int(header.get("No. Points", "-1"))
    tokens = " ".join(lines[values_at:]).split()
    width = len(names) + 1
    if points < 2 or len(tokens) != points * width:
        raise NoiseFrontError(f"{path}: {len(tokens)} values for {points} points of "
                              f"{len(names)} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, width)
    except ValueError:
        raise NoiseFrontError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseFrontError(f"{path}: point indices out of order")
    return names, table[:, 1:]


def device_name(vector):
    """The device of an onoise_ vector as assigned: below the top level, the
    type letter dropped (onoise_n.x1.nm1 -> x1.nm1; onoise_rs -> rs)."""
    name = vector[len("onoise_"):]
    return re.sub(r"^[a-z]\.(?=x)", "", name)


def device_spectra(names, values):
    """(f_hz, inoise, onoise, {device: output asd}) from a noise1 plot.

    A device's total is its onoise_ vector; onoise_<device>_<part> vectors with
    a part of NOISE_PARTS are its parts and are left out. Every spectrum must be
    finite and >= 0, the frequencies positive and rising, and the totals there.
    """
    names = [str(name).lower() for name in names]
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] != len(names) or values.shape[0] < 2:
        raise NoiseFrontError(f"noise data of shape {values.shape} for {len(names)} names")
    for need in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if names.count(need) != 1:
            raise NoiseFrontError(f"noise data hold {names.count(need)} '{need}' vectors, not one")
    if not np.all(np.isfinite(values)):
        raise NoiseFrontError("noise data hold a non-finite value")
    f_hz = values[:, names.index("frequency")]
    if f_hz[0] <= 0 or np.any(np.diff(f_hz) <= 0):
        raise NoiseFrontError("noise frequencies must rise from above zero")
    inoise = values[:, names.index("inoise_spectrum")]
    onoise = values[:, names.index("onoise_spectrum")]
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise NoiseFrontError("the total noise must be positive at every frequency")
    vectors = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    present = set(vectors)
    devices = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        base, _, part = name.rpartition("_")
        if part in NOISE_PARTS and base in present:
            continue
        device = device_name(name)
        if device in devices:
            raise NoiseFrontError(f"device {device} appears twice in the noise data")
        asd = values[:, column]
        if np.any(asd < 0):
            raise NoiseFrontError(f"device {device}: a negative density")
        devices[device] = asd
    if not devices:
        raise NoiseFrontError("the noise data hold no device spectra")
    return f_hz, inoise, onoise, devices


def check_total(onoise, devices, tolerance=SUM_TOL):
    """The devices' powers must add to the total, frequency by frequency."""
    summed = np.sum([np.asarray(asd, dtype=float) ** 2 for asd in devices.values()], axis=0)
    total = np.asarray(onoise, dtype=float) ** 2
    if summed.shape != total.shape:
        raise NoiseFrontError("device spectra and the total differ in length")
    worst = float(np.max(np.abs(summed / total - 1)))
    if worst > tolerance:
        raise NoiseFrontError(f"the devices' noise adds to the total within {worst:.1%}, "
                              f"not {tolerance:.0%}")


def assign(devices, table):
    """{source: [devices]}: each device to the one source whose pattern matches
    its whole name. A device matched by none or by two sources, or a source with
    no device, raises."""
    compiled = {source: [re.compile(p) for p in patterns] for source, patterns in table.items()}
    out = {source: [] for source in table}
    for device in devices:
        owners = [source for source, patterns in compiled.items()
                  if any(p.fullmatch(device) for p in patterns)]
        if not owners:
            raise NoiseFrontError(f"device {device} belongs to no source")
        if len(owners) > 1:
            raise NoiseFrontError(f"device {device} belongs to {' and '.join(owners)}")
        out[owners[0]].append(device)
    empty = [source for source, members in out.items() if not members]
    if empty:
        raise NoiseFrontError(f"no device of source {', '.join(empty)} in the run")
    return out


def referral_gain(onoise, inoise):
    """|gain| from the run's input source to its output, frequency by frequency:
    ngspice's inoise is onoise over that gain."""
    onoise = np.asarray(onoise, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if onoise.shape != inoise.shape or np.any(inoise <= 0) or not np.all(np.isfinite(onoise)):
        raise NoiseFrontError("input and output noise must be positive spectra of one length")
    return onoise / inoise


def source_densities(devices, members, gain=1.0):
    """{source: asd}: each source's devices added as powers, over |gain|."""
    gain = np.abs(np.asarray(gain, dtype=float))
    if np.any(gain <= 0) or not np.all(np.isfinite(gain)):
        raise NoiseFrontError("the referral gain must be finite and nonzero")
    return {source: np.sqrt(np.sum([devices[d] ** 2 for d in names], axis=0)) / gain
            for source, names in members.items()}


def at_hz(f_hz, asd, f0=F_FIGURE_HZ):
    """A density at f0, log-log interpolated; f0 must lie in the sweep."""
    f_hz = np.asarray(f_hz, dtype=float)
    asd = np.asarray(asd, dtype=float)
    if not f_hz[0] * (1 - 1e-9) <= f0 <= f_hz[-1] * (1 + 1e-9):
        raise NoiseFrontError(f"{f0:.3g} Hz lies outside the sweep")
    if np.any(asd <= 0):
        raise NoiseFrontError("a density to read must be positive")
    return float(np.exp(np.interp(np.log(f0), np.log(f_hz), np.log(asd))))


# ------------------------------------------------------------------------------
# The model's spectrum dicts
# ------------------------------------------------------------------------------
# the points this bench's sources enter at
FRONT_POINTS = ("ota1_input", "v1", "sum_current")


def nsd(f_hz, asd, unit, points):
    """One source's spectrum as the model takes it, checked by the model's own
    rules (model.noise.block_spectrum), at one of this bench's points."""
    try:
        return model_noise.block_spectrum(f_hz, asd, unit, points, "noise_front", FRONT_POINTS)
    except ParamError as error:
        raise NoiseFrontError(str(error)) from None


def finite_dq_dvx(value):
    """dq/dV_X as a finite float, or the bench fails."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseFrontError(f"dq/dV_X {value!r} is not a number") from None
    if not math.isfinite(value):
        raise NoiseFrontError("dq/dV_X must be finite")
    return value


def dq_dvx_c_per_v(fc_per_mv):
    """The packet runs' conv_dq_dvx_fc_per_mv in C per V (1 fC/mV = 1e-12 C/V)."""
    return finite_dq_dvx(fc_per_mv) * 1e-15 / 1e-3


def vx_points(dq_dvx, f_ref_hz=F_REF_HZ):
    """V_X's injection points: OTA1's INP is V_X (gain +1 at ota1_input), and
    the packet path's net charge per cycle moves by dq/dV_X a volt, a current
    of f_ref dq/dV_X (A per V) into SUM."""
    return (("ota1_input", 1.0), ("sum_current", float(f_ref_hz) * finite_dq_dvx(dq_dvx)))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def _deck(name, **values):
    return string.Template((DECKS / f"{name}.cir").read_text()).substitute(values)


def _code_sources(prefix, width, code):
    """0/VDD sources for a binary code, bit 0 first, on nodes prefix0.."""
    return "\n".join(f"V{prefix}{i} {prefix}{i} 0 {'{vdd}' if (code >> i) & 1 else 0}"
                     for i in range(width))


def _subckt_lines(text, cell):
    """The physical lines of cell's subcircuit, header to .ends, in text."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.split()[:2] and line.split()[0].lower() == ".subckt"
                  and line.split()[1].lower() == cell), None)
    if start is None:
        raise NoiseFrontError(f"no subcircuit {cell}")
    stop = next((i for i in range(start, len(lines))
                 if lines[i].split()[:1] and lines[i].split()[0].lower() == ".ends"), None)
    if stop is None:
        raise NoiseFrontError(f"subcircuit {cell} has no .ends")
    return lines[start:stop + 1]


def cell_value(text, cell, device):
    """The value field of a two-terminal device (C or R) in cell, as written."""
    for line in _subckt_lines(text, cell):
        words = line.split("$")[0].split()
        if words and words[0].lower() == device.lower():
            if len(words) != 4:
                raise NoiseFrontError(f"{cell}'s {device}: unparsed line {line!r}")
            return words[3]
    raise NoiseFrontError(f"{cell} has no device {device}")


def device_line(text, cell, device):
    """A device's whole line in cell, comment included."""
    for line in _subckt_lines(text, cell):
        words = line.split()
        if words and words[0].lower() == device.lower():
            return line
    raise NoiseFrontError(f"{cell} has no device {device}")


def second_half(loop_int_text, ota1_text):
    """loop_int less its OTA1 side (INT2_DROPPED) as subcircuit INT2_CELL,
    ports INT2_PORTS: v1 and OTA2's inverting input inn2 brought out, and
    OTA1's IB diode copied in, which sets OTA2's bias mirror's gate. A dropped
    device missing from loop_int raises, and so does a port it no longer has."""
    lines = _subckt_lines(loop_int_text, "loop_int")
    header = [lines[0]]
    body_at = 1
    while body_at < len(lines) and lines[body_at].startswith("+"):
        header.append(lines[body_at])
        body_at += 1
    ports = " ".join(header).replace("+", " ").split()[2:]
    missing = [p for p in INT2_KEPT_PORTS if p not in ports]
    if missing:
        raise NoiseFrontError(f"loop_int has no port {', '.join(missing)}")
    dropped = {name.lower() for name in INT2_DROPPED}
    found, kept, skipping = set(), [], False
    for line in lines[body_at:-1]:
        if line.startswith("+"):
            if not skipping:
                kept.append(line)
            continue
        words = line.split()
        name = words[0].lower() if words and not line.lstrip().startswith("*") else ""
        skipping = name in dropped
        if skipping:
            found.add(name)
        else:
            kept.append(line)
    lost = sorted(dropped - found)
    if lost:
        raise NoiseFrontError(f"loop_int has no device {', '.join(lost)} to drop")
    diode = device_line(ota1_text, "ota1", "Nmb")
    text = [f"* {INT2_CELL}: loop_int's second half for its noise run, written by "
            "bench/noise_front.py", f".subckt {INT2_CELL} {INT2_PORTS}",
            diode + " (copied from ota1: IB's diode, the gate of Nb1)"]
    return "\n".join(text + kept + [f".ends {INT2_CELL}", ""])


def noise_run(corner, folder, name, body, output, source):
    """One .noise run with every device's spectrum: (f_hz, inoise, onoise,
    {device: output asd}), the devices checked to add to the total."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    raw = folder / f"{name}_noise.raw"
    if raw.exists():
        raw.unlink()
    analysis = (f"noise {output} {source} dec {POINTS_PER_DECADE} "
                f"{F_START_HZ:g} {F_STOP_HZ:g} 1")
    data = spice.run_deck(corner, folder, name, body, analysis,
                          ["inoise_spectrum", "onoise_spectrum"],
                          extra_control=f"setplot noise1\nset filetype=ascii\nwrite {raw.name}")
    if "Using KLU" in (folder / f"{name}.log").read_text(errors="replace"):
        raise NoiseFrontError(f"{name}: ran on KLU, which breaks .noise")
    names, values = parse_noise_raw(raw)
    f_hz, inoise, onoise, devices = device_spectra(names, values)
    if not (np.allclose(f_hz, data["scale"], rtol=1e-9, atol=0)
            and np.allclose(onoise, data["onoise_spectrum"], rtol=1e-6, atol=0)):
        raise NoiseFrontError(f"{name}: the raw file and the data file disagree")
    check_total(onoise, devices)
    return f_hz, inoise, onoise, devices


# ------------------------------------------------------------------------------
# The three runs
# ------------------------------------------------------------------------------
def run_ota1(corner, folder):
    """OTA1's devices referred to its input: (f_hz, {source: asd}, all of OTA1's asd)."""
    loop_int = (SPICE / "loop_int.sp").read_text()
    body = _deck("noise_front_ota1", os=_code_sources("os", 6, OS_CODE), code=OS_CODE,
                 c_i1=cell_value(loop_int, "loop_int", "Ci1"),
                 c_s=cell_value(loop_int, "loop_int", "Cs"))
    f_hz, inoise, onoise, devices = noise_run(corner, folder, "noise_front_ota1", body,
                                              "v(out)", "Vac")
    members = assign(devices, OTA1_SOURCES)
    gain = referral_gain(onoise, inoise)
    return f_hz, source_densities(devices, members, gain), inoise


def run_vx(corner, folder, load_a=VX_LOAD_A):
    """vref's V_X output density by source: (f_hz, {source: asd})."""
    fv_conv = (SPICE / "fv_conv.sp").read_text()
    body = _deck("noise_front_vx", c_vx=cell_value(fv_conv, "fv_conv", "Cvx"),
                 iload=f"{load_a:.6g}")
    f_hz, _, _, devices = noise_run(corner, folder, "noise_front_vx", body, "v(vx)", "Il")
    members = assign(devices, VX_SOURCES)
    return f_hz, source_densities(devices, members)


def int2_body(folder, igain_code, source="v1"):
    """The second integrator's deck at a gain code, its copy of loop_int's
    second half written into folder; source (v1 or vcm) carries the ac input."""
    if source not in ("v1", "vcm"):
        raise NoiseFrontError(f"no input source {source!r}")
    if not (isinstance(igain_code, int) and 0 <= igain_code <= 15):
        raise NoiseFrontError(f"gain code {igain_code!r} is not 0..15")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{INT2_CELL}.sp"
    copy.write_text(second_half((SPICE / "loop_int.sp").read_text(),
                                (SPICE / "ota1.sp").read_text()))
    bits = {f"ig{i}": "{vdd}" if (igain_code >> i) & 1 else "0" for i in range(4)}
    inputs = {"ac_v1": "ac 1" if source == "v1" else "",
              "ac_cm": "ac 1" if source == "vcm" else ""}
    return (f'.include "{copy.resolve()}"\n'
            + _deck("noise_front_int2", cell=INT2_CELL, **bits, **inputs))


def folded_white(f_hz, asd, f_ref_hz=F_REF_HZ):
    """The part of a density above f_ref / 2 that a sample once a reference
    cycle folds into 0 .. f_ref / 2, as a white density there: the variance
    above f_ref / 2 (trapezoid in f) spread over f_ref / 2, sqrt(2 var / f_ref).
    The sweep must reach past f_ref / 2."""
    f_hz = np.asarray(f_hz, dtype=float)
    asd = np.asarray(asd, dtype=float)
    if f_hz.ndim != 1 or f_hz.shape != asd.shape or f_hz.size < 2 \
            or not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(asd))):
        raise NoiseFrontError("a spectrum to fold must be two equal finite 1-D sequences")
    half = 0.5 * f_ref_hz
    if f_hz[-1] <= half:
        raise NoiseFrontError(f"the sweep ends at {f_hz[-1]:.3g} Hz, under f_ref / 2")
    power = asd ** 2
    above = f_hz > half
    grid = np.concatenate([[half], f_hz[above]])
    values = np.concatenate([[np.interp(half, f_hz, power)], power[above]])
    variance = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return math.sqrt(2 * variance / f_ref_hz)


def vcm_referral(corner, folder, igain_code):
    """|gain from VCM to VCTRL| over |gain from v1 to VCTRL| in the second
    integrator: VCM is OTA2's reference input, so a volt there is this many
    volts at v1. From two noise runs, VCM's source the input of one, v1's of
    the other."""
    f_hz, inoise, onoise, _ = noise_run(corner, folder, "noise_front_int2_vcm",
                                        int2_body(folder, igain_code, "vcm"), "v(vctrl)", "Vcm")
    f_v1, inoise_v1, onoise_v1, _ = noise_run(corner, folder, "noise_front_int2_v1",
                                              int2_body(folder, igain_code, "v1"), "v(vctrl)",
                                              "Vv1")
    if not np.allclose(f_hz, f_v1, rtol=1e-9, atol=0):
        raise NoiseFrontError("the two referral runs were swept differently")
    return f_hz, referral_gain(onoise, inoise) / referral_gain(onoise_v1, inoise_v1)


def run_int2(corner, folder, igain_code=IGAIN_NOMINAL):
    """The second integrator's devices referred to v1: (f_hz, {source: asd})."""
    body = int2_body(folder, igain_code)
    f_hz, inoise, onoise, devices = noise_run(corner, folder, f"noise_front_int2_ig{igain_code}",
                                              body, "v(vctrl)", "Vv1")
    members = assign(devices, INT2_SOURCES)
    gain = referral_gain(onoise, inoise)
    return f_hz, source_densities(devices, members, gain)


def measure_noise_front(corner, folder, dq_dvx_c_per_v, igain_code=IGAIN_NOMINAL):
    """The front end's noise sources at the corner: the `_nsd_<source>` dicts
    of ota1, ota1_dac, vx, vx_alias, vcm, ota2, r2_mux and rz,
    noise_<source>_nv_rthz at
    1 MHz for each, and noise_ota1_input_nv_rthz, OTA1's whole input-referred
    density at 1 MHz (its own devices and its DAC's). dq_dvx_c_per_v is the
    packet path's net charge per reference cycle per volt on V_X (C/V, signed);
    igain_code the second integrator's gain code. Simulated device noise at
    the operating point; the jitter it gives is an estimate."""
    folder = Path(folder)
    points_vx = vx_points(dq_dvx_c_per_v)
    out = {}
    f_hz, ota1, inoise = run_ota1(corner, folder)
    for source, asd in ota1.items():
        out[f"_nsd_{source}"] = nsd(f_hz, asd, "V/rtHz", (("ota1_input", 1.0),))
        out[f"noise_{source}_nv_rthz"] = at_hz(f_hz, asd) * 1e9
    total = np.sqrt(sum(asd ** 2 for asd in ota1.values()))
    if np.max(np.abs(total / inoise - 1)) > SUM_TOL:
        raise NoiseFrontError("OTA1's sources do not add to its input noise")
    out["noise_ota1_input_nv_rthz"] = at_hz(f_hz, total) * 1e9
    f_hz_vx, vx = run_vx(corner, folder)
    out["_nsd_vx"] = nsd(f_hz_vx, vx["vx"], "V/rtHz", points_vx)
    out["noise_vx_nv_rthz"] = at_hz(f_hz_vx, vx["vx"]) * 1e9
    f_hz, int2 = run_int2(corner, folder, igain_code)
    for source, asd in int2.items():
        out[f"_nsd_{source}"] = nsd(f_hz, asd, "V/rtHz", (("v1", 1.0),))
        out[f"noise_{source}_nv_rthz"] = at_hz(f_hz, asd) * 1e9
    # V_X's noise above f_ref / 2, which the packets' sampling folds into the
    # band at the packet path alone (OTA1's input follows V_X continuously)
    packet_gain = dict(points_vx)["sum_current"]
    alias = folded_white(f_hz_vx, vx["vx"])
    out["_nsd_vx_alias"] = nsd(f_hz_vx, np.full(f_hz_vx.size, alias), "V/rtHz",
                               (("sum_current", packet_gain),))
    out["noise_vx_alias_nv_rthz"] = alias * 1e9
    # VCM at OTA2's reference input: vref's own noise at VCM, referred to v1
    # by the second integrator's gains from VCM and from v1
    f_hz_cm, _, vcm_out, _ = noise_run(corner, folder, "noise_front_vcm",
                                       _deck("noise_front_vx",
                                             c_vx=cell_value((SPICE / "fv_conv.sp").read_text(),
                                                             "fv_conv", "Cvx"),
                                             iload=f"{VX_LOAD_A:.6g}"),
                                       "v(vcm)", "Il")
    f_hz_g, vcm_gain = vcm_referral(corner, folder / "vcm", igain_code)
    if not np.allclose(f_hz_cm, f_hz_g, rtol=1e-9, atol=0):
        raise NoiseFrontError("VCM's noise and its referral were swept differently")
    vcm_v1 = vcm_out * vcm_gain
    out["_nsd_vcm"] = nsd(f_hz_cm, vcm_v1, "V/rtHz", (("v1", 1.0),))
    out["noise_vcm_nv_rthz"] = at_hz(f_hz_cm, vcm_v1) * 1e9
    missing = [s for s in SOURCES if f"_nsd_{s}" not in out]
    if missing:
        raise NoiseFrontError(f"no spectrum for {', '.join(missing)}")
    return out
