# ------------------------------------------------------------------------------
# noise_packet.py  Noise of the converter's packets: end levels and kT/C
# ------------------------------------------------------------------------------
"""The converter's packet noise as currents into SUM: the DIV and REF packets'
end levels (level_div, level_ref) and the kT/C of every packet capacitor
(kt_c), with the packets' charge sensitivities to V_X and to each common
gate's gate node. These are estimates from simulated sensitivities and device
noise, never a noisy run: ngspice's devices are silent in a transient.

What is run (measure_noise_packet):
- Sensitivities. A copy of fv_conv (fv_conv_probe, written into the run
  folder; probe_copy) with a voltage source in series with each common gate's
  gate, in the lock deck of the converter bench (noise_packet_lock: OTA1 holds
  SUM, REF and DIV aligned at 250 MHz). Six runs: +DELTA_V and -DELTA_V on the
  DIV gate (vgn), on the REF gate (vgp) and on V_X into the converter alone.
  The net charge per reference cycle into SUM is read from v1 and SUM as the
  converter bench reads it (inner.net_charge_per_cycle), over READ_CYCLES
  cycles after SKIP_CYCLES of start-up, and each slope is the central
  difference of its pair (central_difference). Positive: more charge into SUM
  per volt.
- Gate nodes' noise. fv_conv alone at its operating point with its packets
  idle in the reset phase (REF and DIV low: both latches reset, the b-plates
  on V_X, the common gates off), every pin an ideal, noiseless source (V_X and
  V_TB at the packet runs' mean levels); .noise of v(xc.vgn) and of v(xc.vgp)
  from NOISE_F_LOW_HZ to NOISE_F_HIGH_HZ, with each device's output density.
  The total is everything in fv_conv that reaches the node: for vgn the
  replica Nrn, Rgn, the level string and its mux to vxl; for vgp Nrp, Rgp and
  the Rh1/Rh2 divider to vxh. V_X's own noise belongs to the vx source.
- Sampling (sampled_density). A gate node is sampled once a reference cycle,
  at the end of its transfer, so its whole variance sigma_v^2 (the density
  integrated over the whole sweep, to NOISE_F_HIGH_HZ) folds into 0..f_ref/2:
  a white one-sided density sqrt(2 sigma_v^2 / f_ref) below f_ref/2. Where the
  node's own density is larger there (its flicker at low frequency, or its
  un-aliased baseband), that is kept instead: the result is the larger of the
  two at each frequency, never their sum, since the white level already holds
  the whole variance. Above f_ref/2 nothing is given. The current into SUM is
  then f_ref |dq/dV| times that density (sum_current, gain 1).
- kT/C (kt_c_samples). Two isolated nodes carry a packet's charge to SUM: the
  DIV b-plate bd (C_D + C_bD) and the REF b-plate br (C_F + C_T + every C_F
  trim step: those on at the code are in C_F, those off are C_bR, their
  a-plates on VSS). Their a-plates are always driven, so they carry no charge
  to SUM of their own. Each b-plate's charge is sampled twice a cycle: when
  the reset switches open (b-plate and a-plate on V_X: the b-node's charge
  variance is kT times its whole capacitance, whatever the a-plate does, by
  equipartition over the capacitance matrix) and when the transfer ends (the
  common gate cuts off at its end level, the a-plate on its transfer level:
  kT times the same capacitance, which is the larger, conservative value; a
  common gate ending in weak inversion leaves about half of it). The four
  samples are independent, so the net charge per cycle has variance
  2 kT (C_bd + C_br) and the current into SUM a white density
  sqrt(2 q^2 f_ref). The capacitors are read from spice/fv_conv.sp by name
  (PACKET_CAPACITORS), times cap_scale, at the corner's temperature; a missing
  or unreadable one raises.
Not run: the packets' noise during a transfer other than at its end (the
switches' noise while a plate settles is inside kT/C), V_X's and V_TB's own
noise (the vx and vt_buf sources) and the supply's.
"""

import math
import re
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import inner
import measure
import spice
from corner import ROOT

sys.path.insert(0, str(ROOT))
from model import noise as model_noise  # noqa: E402
from model.params import ParamError  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
FV_CONV = ROOT / "spice" / "fv_conv.sp"
PROBE_CELL = "fv_conv_probe"
BOLTZMANN = 1.380649e-23
F_REF = inner.F_REF

# packet runs: the offset of each pair, start-up cycles skipped and cycles read.
# In a run of six cycles at tt (+5 mV on vgn) the charge per cycle moved
# 0.34 fC over its first four cycles and 0.03 fC after them. At tt the DIV
# gate's slope from the first cycle alone is 0.5 % off the one from the next
# two, and the three slopes from 2 cycles read (after 1) matched those from 3
# within 0.06 %
DELTA_V = 5e-3
SKIP_CYCLES = 1
READ_CYCLES = 2
PACKET_STEP_S = 5e-12
# the converter bench's lock deck holds SUM this way (inner_convlock)
C_I1_F = inner.C_I1_BENCH
C_S_F = inner.C_S_BENCH

# gate nodes' .noise sweep; the output spectrum's points, below f_ref/2
NOISE_F_LOW_HZ = 1e3
NOISE_F_HIGH_HZ = 5e9
NOISE_POINTS_PER_DECADE = 10
F_REPORT_HZ = 1e6

# the static control pins the decks take from the levels
CODE_PINS = (("T", 4), ("CF", 5), ("L", 4), ("OS", 6))

# Packet capacitors of fv_conv by instance name, each with the b-plate node it
# must sit on, and its role
PACKET_CAPACITORS = {
    "Cd": ("bd", "C_D"),
    "Cdb": ("bd", "C_bD"),
    "Cf": ("br", "C_F"),
    "Ct": ("br", "C_T"),
    "Ccf0": ("br", "step0"),
    "Ccf1": ("br", "step1"),
    "Ccf2": ("br", "step2"),
    "Ccf3": ("br", "step3"),
    "Ccf4": ("br", "step4"),
}
TRIM_STEPS = 5

# each level source's gate node; its breakdown lists the node's bias path
# (bias_path_devices)
GATE_NODES = {"level_div": "vgn", "level_ref": "vgp"}
SUPPLIES = ("vdd", "vss")


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------
def _vector(name, values):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not numbers") from None
    if values.ndim != 1 or values.size == 0:
        raise NoiseError(f"{name} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds a non-finite value")
    return values


def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not finite")
    return value


def central_difference(x_a, y_a, x_b, y_b):
    """Slope dy/dx from two runs at x_a and x_b, in either order: the central
    difference when they lie either side of the point of interest."""
    x_a, y_a, x_b, y_b = (_number(n, v) for n, v in
                          (("x_a", x_a), ("y_a", y_a), ("x_b", x_b), ("y_b", y_b)))
    if x_a == x_b:
        raise NoiseError("the two runs sit at the same offset: no slope")
    return (y_a - y_b) / (x_a - x_b)


def integrate_power_law(f_hz, density):
    """Integral of a one-sided power density over the sweep, each interval a
    power law between its two points (exact for white and 1/f segments)."""
    f_hz, density = _vector("frequencies", f_hz), _vector("density", density)
    if f_hz.shape != density.shape or f_hz.size < 2:
        raise NoiseError("frequencies and density must match, two points or more")
    if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
        raise NoiseError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise NoiseError("a negative power density")
    total = 0.0
    for f0, f1, s0, s1 in zip(f_hz[:-1], f_hz[1:], density[:-1], density[1:]):
        if s0 == 0 or s1 == 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def sampled_density(f_hz, asd, f_ref=F_REF):
    """A node's noise as sampled once a cycle: (frequencies below f_ref/2, ASD
    there, sigma_v^2).

    sigma_v^2 is the one-sided ASD squared over the whole sweep; sampling folds
    it into 0..f_ref/2 as a white density sqrt(2 sigma_v^2 / f_ref). Where the
    node's own ASD is larger below f_ref/2 (flicker), it is kept: the larger of
    the two at each frequency. The sweep must reach past f_ref/2.
    """
    f_hz, asd = _vector("frequencies", f_hz), _vector("noise density", asd)
    if f_hz.shape != asd.shape:
        raise NoiseError("frequencies and noise density must match")
    f_ref = _number("f_ref", f_ref)
    if f_ref <= 0:
        raise NoiseError("f_ref must be positive")
    if np.any(asd < 0):
        raise NoiseError("a negative noise density")
    if f_hz[-1] <= f_ref / 2:
        raise NoiseError("the sweep ends below f_ref/2: the aliased noise is missing")
    sigma2 = integrate_power_law(f_hz, asd ** 2)
    white = math.sqrt(2 * sigma2 / f_ref)
    below = f_hz <= f_ref / 2
    if below.sum() < 2:
        raise NoiseError("fewer than two sweep points below f_ref/2")
    return f_hz[below], np.maximum(asd[below], white), sigma2


def at_frequency(f_hz, asd, f_at):
    """A density at f_at, log-log interpolated; f_at must lie in the sweep."""
    f_hz, asd = _vector("frequencies", f_hz), _vector("density", asd)
    if not f_hz[0] * (1 - 1e-9) <= f_at <= f_hz[-1] * (1 + 1e-9):
        raise NoiseError(f"{f_at:.3g} Hz lies outside {f_hz[0]:.3g}..{f_hz[-1]:.3g} Hz")
    tiny = 1e-300
    return float(np.exp(np.interp(np.log(f_at), np.log(f_hz), np.log(asd + tiny))))


# ------------------------------------------------------------------------------
# Capacitors and kT/C
# ------------------------------------------------------------------------------
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnum]?)"


def _spice_value(text, cap_scale, name):
    """A capacitor's value: a number with a SPICE suffix, or {number*cap_scale}."""
    plain = re.fullmatch(_NUMBER, text, re.I)
    scaled = re.fullmatch(r"\{\s*" + _NUMBER + r"\s*\*\s*cap_scale\s*\}", text, re.I)
    match = plain or scaled
    if match is None:
        raise NoiseError(f"capacitor {name}: value {text!r} is not read")
    suffix = match.group(2).lower()
    value = float(match.group(1)) * (1e6 if suffix == "meg" else SPICE_SCALE[suffix])
    return value * (cap_scale if scaled else 1.0)


def capacitor_values(text, cap_scale, names=PACKET_CAPACITORS):
    """{name: (farads, node 1, node 2)} of the named capacitors in a netlist
    text; each must appear exactly once, on its b-plate node."""
    cap_scale = _number("cap_scale", cap_scale)
    if cap_scale <= 0:
        raise NoiseError("cap_scale must be positive")
    found = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0] not in names:
            continue
        if words[0] in found:
            raise NoiseError(f"capacitor {words[0]} appears twice")
        if len(words) != 4:
            raise NoiseError(f"capacitor {words[0]}: line {line.strip()!r} is not read")
        value = _spice_value(words[3], cap_scale, words[0])
        if not value > 0:
            raise NoiseError(f"capacitor {words[0]} is not positive")
        found[words[0]] = (value, words[1].lower(), words[2].lower())
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError("fv_conv lacks the packet capacitors " + ", ".join(missing))
    for name, (node, _) in names.items():
        if node not in found[name][1:]:
            raise NoiseError(f"capacitor {name} is not on the b-plate {node}")
    return found


def packet_capacitance(values, cf_code):
    """The packet capacitances at a C_F code: C_D, C_bD, C_F (with the steps on),
    C_T, C_bR (the steps off) and each b-plate node's total (bd, br)."""
    if not (isinstance(cf_code, int) and 0 <= cf_code < 2 ** TRIM_STEPS):
        raise NoiseError(f"C_F code {cf_code!r} outside 0..{2 ** TRIM_STEPS - 1}")
    steps = [values[f"Ccf{k}"][0] for k in range(TRIM_STEPS)]
    on = sum(c for k, c in enumerate(steps) if (cf_code >> k) & 1)
    caps = {"c_d": values["Cd"][0], "c_bd": values["Cdb"][0], "c_f": values["Cf"][0] + on,
            "c_t": values["Ct"][0], "c_br": sum(steps) - on}
    caps["bd"] = caps["c_d"] + caps["c_bd"]
    caps["br"] = caps["c_f"] + caps["c_t"] + caps["c_br"]
    return caps


def kt_c_samples(caps):
    """(sample, capacitance) of every charge sample a cycle that reaches SUM:
    each b-plate at the end of its reset and at the end of its transfer."""
    return [("div_reset", caps["bd"]), ("div_transfer_end", caps["bd"]),
            ("ref_reset", caps["br"]), ("ref_transfer_end", caps["br"])]


def kt_c_charge_variance(caps, temp_c):
    """Net charge variance per cycle into SUM, C^2: sum of kT C over the samples."""
    temp_k = _number("temperature", temp_c) + 273.15
    if temp_k <= 0:
        raise NoiseError("temperature below absolute zero")
    return sum(BOLTZMANN * temp_k * c for _, c in kt_c_samples(caps))


def white_current_asd(q2, f_ref=F_REF):
    """One-sided density of a charge of variance q2 sampled once a cycle: sqrt(2 q2 f_ref)."""
    q2, f_ref = _number("charge variance", q2), _number("f_ref", f_ref)
    if q2 < 0 or f_ref <= 0:
        raise NoiseError("charge variance must be >= 0 and f_ref positive")
    return math.sqrt(2 * q2 * f_ref)


# ------------------------------------------------------------------------------
# The probe copy and the decks
# ------------------------------------------------------------------------------
def _subckt_lines(text, name):
    lines = text.splitlines()
    head = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(head) != 1:
        raise NoiseError(f"no single .subckt {name} in the text")
    tail = [i for i, line in enumerate(lines) if i > head[0]
            and line.lower().split()[:2] in ([".ends"], [".ends", name])]
    if not tail:
        raise NoiseError(f".subckt {name} has no .ends")
    return lines[head[0]:tail[0] + 1]


# common gate: (device, its gate node, the probe's source, its parameter)
PROBED_GATES = (("Ncgd", "vgn", "Vprobe_gn", "dvgn"), ("Ncgr", "vgp", "Vprobe_gp", "dvgp"))


def probe_copy(text):
    """fv_conv as fv_conv_probe: a source of {dvgn} in series with Ncgd's gate
    and one of {dvgp} with Ncgr's, each device's gate on its own node."""
    body = _subckt_lines(text, "fv_conv")
    for device, gate, source, param in PROBED_GATES:
        hits = [i for i, line in enumerate(body) if line.split()[:1] == [device]]
        if len(hits) != 1:
            raise NoiseError(f"fv_conv has {len(hits)} devices {device}, not one")
        words = body[hits[0]].split()
        if len(words) < 5 or words[2].lower() != gate:
            raise NoiseError(f"{device}'s gate is not {gate}")
        node = f"{gate}_probe"
        body[hits[0]] = re.sub(rf"^(\S+\s+\S+\s+){gate}(\s)", rf"\g<1>{node}\g<2>",
                               body[hits[0]])
        body.insert(hits[0] + 1, f"{source} {node} {gate} {{{param}}}"
                                 f"   $ probe: the gate's offset from its bias node")
    body[0] = re.sub(r"^(\.subckt\s+)fv_conv\b", rf"\g<1>{PROBE_CELL}", body[0], flags=re.I)
    body[-1] = f".ends {PROBE_CELL}"
    return "\n".join(body) + "\n"


def _deck(name, **values):
    return string.Template((DECKS / f"{name}.cir").read_text()).substitute(values)


def level_sources(levels):
    """0/VDD sources for the decks' code pins (vtrim, C_F, level, offset trim)
    from the static control levels; a missing or non-binary pin raises."""
    lines = []
    for prefix, width in CODE_PINS:
        for bit in range(width):
            pin = f"{prefix}{bit}"
            if pin not in levels:
                raise NoiseError(f"the levels give no {pin}")
            if levels[pin] not in (0, 1):
                raise NoiseError(f"level {pin} is {levels[pin]!r}, not 0 or 1")
            lines.append(f"V{pin.lower()} {pin.lower()} 0 {'{vdd}' if levels[pin] else 0}")
    return "\n".join(lines)


def code_of(levels, prefix, width):
    return sum(int(levels[f"{prefix}{bit}"]) << bit for bit in range(width))


def _code_note(levels):
    return ", ".join(f"{p} {code_of(levels, p, w)}" for p, w in CODE_PINS)


def lock_body(probe_path, levels, dvgn=0.0, dvgp=0.0, dvx=0.0):
    """The packet run's deck body at the given offsets (volts)."""
    return _deck("noise_packet_lock", probe=str(probe_path), dvgn=f"{dvgn:.6g}",
                 dvgp=f"{dvgp:.6g}", dvx=f"{dvx:.6g}", codes=level_sources(levels),
                 code_note=_code_note(levels),
                 ref=inner._clock("ref", "ref", 1e-9),
                 div=inner._clock("div", "div", 1e-9, high=0.8e-9))


def probe_states(probe_text, body, vdd):
    """The probe cell's latch presets and leakage shunts, as spice.tran gives
    fv_conv's own."""
    library = spice.cell_library([probe_text])
    states = {PROBE_CELL: spice.LATCH_STATES["fv_conv"]}
    nodes = {PROBE_CELL: spice.LEAKAGE_NODES["fv_conv"]}
    return "\n".join([spice.latch_ics(body, vdd, library, states),
                      spice.leakage_shunts(body, library, nodes)])


LOCK_VECTORS = ["v(ref)", "v(v1)", "v(sum)", "v(vxc)", "v(vtb)"]


def lock_charge(r, vdd, cap_scale, skip=SKIP_CYCLES, read=READ_CYCLES):
    """Net charge per cycle into SUM from a packet run (inner_convlock's reading:
    a charge Q into SUM lowers v1 - (1 + C_S/C_I1) V_SUM by Q / C_I1), over the
    read reference cycles after skip."""
    t = r["time"]
    refs = inner._edges(r, "v(ref)", vdd)
    if refs.size < skip + read + 1:
        raise NoiseError(f"{refs.size} reference edges in the packet run: too few")
    lowered = r["v(v1)"] - (1 + C_S_F / C_I1_F) * r["v(sum)"]
    return inner.net_charge_per_cycle(t, lowered, refs[skip:skip + read + 1],
                                      C_I1_F * cap_scale)


def packet_run(corner, folder, probe_path, probe_text, levels, name, **offsets):
    """One packet run: {q: net charge per cycle, vx: V_X into the converter,
    vtb, sum}, the levels time-averaged after the start-up cycles."""
    body = lock_body(probe_path, levels, **offsets)
    body = body + "\n" + probe_states(probe_text, body, corner.vdd)
    period = 1 / F_REF
    # the first reference edge at 1 ns, the last read half a period before the end
    r = spice.tran_retried(corner, folder, name, body, PACKET_STEP_S,
                           (SKIP_CYCLES + READ_CYCLES + 0.5) * period, LOCK_VECTORS,
                           options=inner.TRAN_OPTIONS, refuse_source_stepping=True)
    q = lock_charge(r, corner.vdd, corner.cap_scale)
    t = r["time"]
    start = 1e-9 + SKIP_CYCLES * period
    means = {key: measure.average(t, r[f"v({node})"], start, t[-1])
             for key, node in (("vx", "vxc"), ("vtb", "vtb"), ("sum", "sum"))}
    return {"q": q, **means}


# ------------------------------------------------------------------------------
# Gate nodes' noise
# ------------------------------------------------------------------------------
def bias_path_devices(text, node):
    """fv_conv's devices on a bias node's path: transistors and resistors
    reached from node through drains, sources and resistor ends, short of the
    supplies (a common gate's gate is not on the path)."""
    devices = {}
    for line in _subckt_lines(text, "fv_conv")[1:-1]:
        words = line.split("$")[0].split()
        if len(words) >= 5 and words[0][0] in "Nn":
            devices[words[0].lower()] = ("n", {words[1].lower(), words[3].lower()})
        elif len(words) >= 4 and words[0][0] in "Rr":
            devices[words[0].lower()] = ("r", {words[1].lower(), words[2].lower()})
    reached, nodes, grown = [], {node}, True
    while grown:
        grown = False
        for name, (_, ends) in devices.items():
            if name not in reached and ends & nodes:
                reached.append(name)
                nodes |= ends - set(SUPPLIES)
                grown = True
    if not reached:
        raise NoiseError(f"no device biases {node}")
    return [(devices[name][0], name) for name in sorted(reached)]


def gate_noise(corner, folder, source, levels, op):
    """.noise of one gate node at the operating point: (frequencies, total ASD,
    {device: integrated variance}) over the sweep."""
    node = GATE_NODES[source]
    devices = bias_path_devices(FV_CONV.read_text(), node)
    vectors = ["onoise_spectrum"] + [f"onoise_{kind}.xc.{name}" for kind, name in devices]
    body = _deck("noise_packet_op", vx=f"{op['vx']:.6f}", vtb=f"{op['vtb']:.6f}",
                 vsum=f"{op['sum']:.6f}", node=node, codes=level_sources(levels),
                 code_note=_code_note(levels))
    decades = math.log10(NOISE_F_HIGH_HZ / NOISE_F_LOW_HZ)
    analysis = (f"noise v(xc.{node}) Vsum dec {NOISE_POINTS_PER_DECADE} "
                f"{NOISE_F_LOW_HZ:g} {NOISE_F_HIGH_HZ:g} 1")
    r = spice.run_deck(corner, folder, f"noise_packet_{node}", body, analysis, vectors,
                       extra_control="setplot noise1")
    f_hz, total = _vector("frequencies", r["scale"]), _vector("total noise", r["onoise_spectrum"])
    # ngspice's sweep ends on the last grid point at or below its stop
    if (f_hz.size < NOISE_POINTS_PER_DECADE * decades
            or f_hz[-1] < NOISE_F_HIGH_HZ * 10 ** (-1.001 / NOISE_POINTS_PER_DECADE)):
        raise NoiseError(f"{node}: the noise sweep stopped short")
    parts = {name: integrate_power_law(f_hz, _vector(name, r[f"onoise_{kind}.xc.{name}"]) ** 2)
             for kind, name in devices}
    return f_hz, total, parts


# ------------------------------------------------------------------------------
# The block run
# ------------------------------------------------------------------------------
def spectrum(f_hz, asd):
    """A density into SUM as the model takes it, checked by its own rules."""
    try:
        return model_noise.block_spectrum(f_hz, asd, "A/rtHz", (("sum_current", 1.0),),
                                          "noise_packet")
    except ParamError as error:
        raise NoiseError(str(error)) from None


PAIRS = (("dvgn", "conv_dq_dvgn_fc_per_mv"), ("dvgp", "conv_dq_dvgp_fc_per_mv"),
         ("dvx", "conv_dq_dvx_fc_per_mv"))


def measure_noise_packet(corner, folder, levels=None):
    """The packet sources level_div, level_ref and kt_c as densities into SUM,
    their values at 1 MHz, and the packets' charge per cycle per mV on V_X and
    on each common gate's gate node (module docstring)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels = dict(inner.SHIFT_CONTROLS if levels is None else levels)
    level_sources(levels)   # every code pin present and binary, before any run
    fv_text = FV_CONV.read_text()
    # kT/C first: a missing capacitor fails before any run
    caps = packet_capacitance(capacitor_values(fv_text, corner.cap_scale),
                              code_of(levels, "CF", 5))
    probe_text = probe_copy(fv_text)
    probe_path = folder / f"{PROBE_CELL}.sp"
    probe_path.write_text(probe_text)

    jobs = [(param, sign) for param, _ in PAIRS for sign in (+1, -1)]

    def run(job):
        param, sign = job
        name = f"noise_packet_{param}_{'p' if sign > 0 else 'm'}"
        return packet_run(corner, folder, probe_path, probe_text, levels, name,
                          **{param: sign * DELTA_V})

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = dict(zip(jobs, pool.map(run, jobs)))
    out = {}
    slopes = {}
    for param, key in PAIRS:
        plus, minus = runs[(param, +1)], runs[(param, -1)]
        slopes[param] = central_difference(DELTA_V, plus["q"], -DELTA_V, minus["q"])
        out[key] = slopes[param] * 1e15 * 1e-3
    gate_runs = [runs[(p, s)] for p in ("dvgn", "dvgp") for s in (+1, -1)]
    op = {key: float(np.mean([g[key] for g in gate_runs])) for key in ("vx", "vtb", "sum")}
    out["conv_noise_q_net_fc"] = float(np.mean([g["q"] for g in gate_runs])) * 1e15

    for source, param in (("level_div", "dvgn"), ("level_ref", "dvgp")):
        f_hz, total, parts = gate_noise(corner, folder, source, levels, op)
        f_out, v_asd, sigma2 = sampled_density(f_hz, total)
        i_asd = F_REF * abs(slopes[param]) * v_asd
        out[f"_nsd_{source}"] = spectrum(f_out, i_asd)
        out[f"noise_{source}_pa_rthz"] = at_frequency(f_out, i_asd, F_REPORT_HZ) * 1e12
        out[f"{source}_sigma_uv"] = math.sqrt(sigma2) * 1e6
        out[f"{source}_node_nv_rthz"] = at_frequency(f_hz, total, F_REPORT_HZ) * 1e9
        out[f"{source}_sampled_nv_rthz"] = at_frequency(f_out, v_asd, F_REPORT_HZ) * 1e9
        out[f"_{source}_devices_v2"] = dict(sorted(parts.items(), key=lambda kv: -kv[1]))

    q2 = kt_c_charge_variance(caps, corner.temp)
    i_kt = white_current_asd(q2)
    f_grid = np.logspace(math.log10(NOISE_F_LOW_HZ), 8, 5 * NOISE_POINTS_PER_DECADE + 1)
    out["_nsd_kt_c"] = spectrum(f_grid, np.full(f_grid.size, i_kt))
    out["noise_kt_c_pa_rthz"] = i_kt * 1e12
    out["kt_c_q_rms_fc"] = math.sqrt(q2) * 1e15
    out["kt_c_node_bd_pf"] = caps["bd"] * 1e12
    out["kt_c_node_br_pf"] = caps["br"] * 1e12
    out["conv_noise_vx_mv"] = op["vx"] * 1e3
    out["conv_noise_vtb_mv"] = op["vtb"] * 1e3
    return out
