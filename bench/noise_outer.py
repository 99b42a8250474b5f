# ------------------------------------------------------------------------------
# noise_outer.py  Noise inputs of the outer loop and of the clock edges
# ------------------------------------------------------------------------------
"""Noise densities of the outer loop's blocks and of the clock edges, for the
jitter model (the contract of its noise inputs: `_nsd_<source>` dicts and a
printable figure at 1 MHz a source).

Every density here is an estimate from simulated device noise (`.noise` at a
frozen operating point) and simulated sensitivities, never a measured phase
noise: ngspice has no periodic noise analysis, so a switched or clocked block
is frozen at a bias point and its stationary noise is gated, sampled or
integrated over the part of the cycle where it acts, as each function says.

Sources, their injection points and what is approximated:

- vt_buf (point vt): the V_T buffer's output noise at V_TB, as C_T samples it
  once a reference cycle (sampled_psd).
- filter_r (point filter_r): 4 k T R of lf_outer's R in the normal gear.
- pump (point pump_current): the main pump's short-circuit noise current into
  OUT with UP and DN both on, gated by the on-time in lock (gated_psd).
- dpump (point sum_current): the damping pump, the same, into SUM, fed by
  dpbias in its average state (its switched capacitors as their mean
  resistance, measure_dpump).
- refbuf, pfd, divider, outbuf (points ref_time, pfd_time, div_time,
  out_time): the timing noise of the edges of their inverter stages
  (edge_timing_psd, chain_timing): every stage of refbuf and outbuf, the
  divider's output taper, the PFD's output inverters.

One image sum serves all three cyclostationary conversions (image_sum): a
stationary density S(f), seen through a window of a given shape once every
period 1/f_s, has the time-averaged one-sided density sum_k W(f - k f_s)
S(|f - k f_s|) below f_s / 2, W the window's squared spectrum.
"""

import math
import re
import sys
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from corner import ROOT  # noqa: E402

sys.path.insert(0, str(ROOT))
from model import noise as model_noise  # noqa: E402
from model.params import ParamError  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
SPICE_DIR = ROOT / "spice"

BOLTZMANN_J_PER_K = 1.380649e-23
F_REF_HZ = 250e6
F_OUT_HZ = 4.75e9
N_DIV = 19

# the contract's grid: 10 kHz to 100 MHz, 10 points a decade
F_GRID_HZ = 1e4 * 10 ** (np.arange(41) / 10)
F_FIGURE_HZ = 1e6
# every .noise and .ac sweep: from below the grid to far above the edges'
# and samples' bandwidths, where the image sums need the densities
SWEEP = "dec 10 1k 100g"

UNITS = ("V/rtHz", "A/rtHz", "s/rtHz")
POINTS = ("ota1_input", "sum_current", "v1", "vt", "filter_r", "pump_current",
          "ref_time", "pfd_time", "div_time", "out_time")


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
def spectrum(f_hz, values, name="spectrum", positive=True):
    """(f, values) as float arrays, checked: 1-D, equal, finite, f rising from
    above zero, values >= 0 (> 0 where positive)."""
    try:
        f = np.asarray(f_hz, dtype=float)
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: not numbers") from None
    if f.ndim != 1 or f.shape != v.shape or f.size < 2:
        raise NoiseError(f"{name}: frequencies and values must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(v))):
        raise NoiseError(f"{name}: holds a non-finite value")
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise NoiseError(f"{name}: frequencies must rise from above zero")
    if np.any(v < 0) or (positive and np.any(v == 0)):
        raise NoiseError(f"{name}: a density is {'not positive' if positive else 'negative'}")
    return f, v


def log_interp(f_src, y_src, f_dst, name="spectrum"):
    """y_src (positive) at f_dst, interpolated log-log; no extrapolation."""
    f_src, y_src = spectrum(f_src, y_src, name)
    f_dst = np.asarray(f_dst, dtype=float)
    if np.any(f_dst < f_src[0] * (1 - 1e-9)) or np.any(f_dst > f_src[-1] * (1 + 1e-9)):
        raise NoiseError(f"{name}: asked outside {f_src[0]:.3g} .. {f_src[-1]:.3g} Hz")
    log_f = np.log(np.clip(f_dst, f_src[0], f_src[-1]))
    return np.exp(np.interp(log_f, np.log(f_src), np.log(y_src)))


def nsd(f_hz, asd, unit, points):
    """A `_nsd_<source>` dict of the noise contract, checked by the model's own
    rules (model.noise.block_spectrum), at one of this bench's points and units."""
    if unit not in UNITS:
        raise NoiseError(f"nsd: unit {unit!r} is not one of {UNITS}")
    try:
        return model_noise.block_spectrum(f_hz, asd, unit, points, "noise_outer", POINTS)
    except ParamError as error:
        raise NoiseError(f"nsd: {error}") from None


def _at_grid(psd, scale):
    """sqrt of a density on F_GRID_HZ at F_FIGURE_HZ (a grid point), times scale."""
    return float(np.sqrt(np.interp(F_FIGURE_HZ, F_GRID_HZ, psd)) * scale)


def at_figure(nsd_dict, scale):
    """The density at F_FIGURE_HZ, times scale (units for the printed figure)."""
    return float(log_interp(nsd_dict["f_hz"], nsd_dict["asd"], [F_FIGURE_HZ], "nsd")[0] * scale)


# ------------------------------------------------------------------------------
# Cyclostationary conversions
# ------------------------------------------------------------------------------
def _sinc2(x):
    return np.sinc(x) ** 2          # numpy's sinc is sin(pi x) / (pi x)


def image_sum(f_src, psd_src, f_s_hz, f_out, aperture_s=0.0, weight=None):
    """sum_k W(f - k f_s) S(|f - k f_s|) at each f of f_out (all <= f_s / 2).

    S is the one-sided stationary density psd_src on f_src (interpolated
    log-log). The window is either a box of aperture_s seconds once a period
    (W = sinc^2(f aperture_s), normalised to 1 at f = 0), or, with weight, a
    function of the image frequency (|H|^2 of a sampling filter), or an ideal
    sample (aperture_s = 0, weight None: W = 1). Images above the top of
    f_src are left out, except for a box window: the box's weights sum to
    1 / (f_s aperture_s) over every k (Poisson's sum, for aperture_s < 1/f_s),
    and the weight left over beyond the sweep takes the density at its top, a
    flat extension that overstates a density still falling there.
    """
    f_src, psd_src = spectrum(f_src, psd_src, "noise density")
    f_out = np.asarray(f_out, dtype=float)
    if not (f_s_hz > 0 and math.isfinite(f_s_hz)):
        raise NoiseError("the sampling rate must be positive")
    if f_out.ndim != 1 or f_out.size == 0 or np.any(f_out <= 0) or \
            np.any(f_out > f_s_hz / 2 * (1 + 1e-9)):
        raise NoiseError("image sums are defined below half the sampling rate only")
    if not (aperture_s >= 0 and math.isfinite(aperture_s)):
        raise NoiseError("the aperture must be a finite time >= 0")
    if aperture_s > 0 and (weight is not None or aperture_s * f_s_hz >= 1):
        raise NoiseError("a box window takes no weight and must be shorter than the period")
    if f_src[-1] < 2 * f_s_hz:
        raise NoiseError("the density must reach at least two sampling rates")
    top = f_src[-1]
    k_max = int(math.floor((top + f_out.max()) / f_s_hz))
    out = np.zeros_like(f_out)
    used = np.zeros_like(f_out)
    for k in range(-k_max, k_max + 1):
        image = f_out - k * f_s_hz
        freq = np.abs(image)
        inside = (freq <= top * (1 + 1e-12)) & (freq >= f_src[0] * (1 - 1e-12))
        if not np.any(inside):
            continue
        if k == 0 and not np.all(inside):
            raise NoiseError("the density does not reach down to the lowest frequency asked")
        if aperture_s > 0:
            w = _sinc2(image[inside] * aperture_s)
        elif weight is not None:
            w = np.asarray(weight(freq[inside]), dtype=float)
            if w.shape != freq[inside].shape or not np.all(np.isfinite(w)) or np.any(w < 0):
                raise NoiseError("the sampling weight must be finite and >= 0")
        else:
            w = np.ones(np.count_nonzero(inside))
        out[inside] += w * log_interp(f_src, psd_src, freq[inside])
        used[inside] += w
    if aperture_s > 0:
        left = np.clip(1 / (f_s_hz * aperture_s) - used, 0, None)
        out += left * psd_src[-1]
    return out


def sampled_psd(f_src, psd_src, f_s_hz, f_out, h2=None):
    """A stationary voltage sampled once a period: its density folded to below
    f_s / 2, every image weighted by h2(f), the squared gain of the path that
    takes the sample (none: an ideal sample, images up to the density's top).
    The one-sided density of a sequence sampled at f_s, in continuous-time
    units: its integral over 0 .. f_s / 2 is the variance of the samples."""
    return image_sum(f_src, psd_src, f_s_hz, f_out, weight=h2)


def gated_psd(f_src, psd_src, f_s_hz, t_on_s, f_out):
    """A stationary current let through a switch for t_on_s once a period: its
    time-averaged one-sided density below f_s / 2. White noise comes out times
    the on-fraction d = t_on f_s (the amplitude density times sqrt(d), the
    contract's rule); noise slow against the period (1/f) times d^2, its mean
    through the gate. Between the two the box window's spectrum sets it."""
    if not (t_on_s > 0 and math.isfinite(t_on_s)):
        raise NoiseError(f"the on-time must be positive, not {t_on_s!r}")
    d = t_on_s * f_s_hz
    return d ** 2 * image_sum(f_src, psd_src, f_s_hz, f_out, aperture_s=t_on_s)


def edge_timing_psd(f_src, psd_current, f_edge_hz, c_node_f, slope_v_per_s, vdd, f_out):
    """One-sided timing density of a stage's edges, from the short-circuit noise
    current S_i(f) into its output node (frozen at the edge's switching point),
    the node's capacitance C and the edge's slope at VDD/2.

    The edge's current at its crossing is I = C slope, and the stage is
    sensitive from the start of its edge to the crossing, t_w = (VDD/2) / slope:
    the fraction t_w f_edge of the period. The noise charge q that the node
    collects over t_w moves the crossing by q / I, once an edge. So the edge
    times are S_i seen through a box of t_w and sampled at f_edge:
    S_t = (t_w / I)^2 sum_k sinc^2((f - k f_edge) t_w) S_i(|f - k f_edge|).
    White S_i gives sigma_t^2 = S_i t_w / (2 I^2) an edge, the contract's
    density sigma_t sqrt(2 / f_edge) (output noise over slope, times the
    sensitive fraction, per edge); 1/f noise gives (t_w / I)^2 S_i(f).
    Approximations: the noise of the frozen point holds over the whole t_w,
    and the slope is constant over it."""
    if not (c_node_f > 0 and slope_v_per_s > 0 and vdd > 0):
        raise NoiseError("capacitance, slope and supply must be positive")
    t_w = vdd / 2 / slope_v_per_s
    current = c_node_f * slope_v_per_s
    return (t_w / current) ** 2 * image_sum(f_src, psd_current, f_edge_hz, f_out, aperture_s=t_w)


def thermal_asd(r_ohm, temp_c):
    """sqrt(4 k T R) in V/rtHz."""
    if not (r_ohm > 0 and math.isfinite(r_ohm)):
        raise NoiseError(f"resistance must be positive, not {r_ohm!r}")
    kelvin = temp_c + 273.15
    if not (kelvin > 0 and math.isfinite(kelvin)):
        raise NoiseError(f"temperature {temp_c!r} C is not physical")
    return math.sqrt(4 * BOLTZMANN_J_PER_K * kelvin * r_ohm)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def edge_slopes(time, value, level, edge, start, half_window_s=1e-12):
    """|dV/dt| at each crossing of level (edge rise or fall) after start, from
    the waveform interpolated half_window_s either side of the crossing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    times = measure.crossings(time, value, level, edge)
    times = times[(times >= start) & (times - half_window_s > time[0])
                  & (times + half_window_s < time[-1])]
    if times.size == 0:
        raise NoiseError(f"no {edge} edge after {start:.3g} s")
    after = np.interp(times + half_window_s, time, value)
    before = np.interp(times - half_window_s, time, value)
    slope = (after - before) / (2 * half_window_s)
    if edge == "fall":
        slope = -slope
    if np.any(slope <= 0):
        raise NoiseError(f"a {edge} edge's slope has the wrong sign")
    return times, slope


def edge_point(time, output, stage_input, level, edge, start, spread=0.1):
    """(mean slope, mean stage input level) at the output's edges after start.

    The slopes of the edges may differ by spread (a fraction) at most: a
    run whose edges have not settled raises."""
    times, slopes = edge_slopes(time, output, level, edge, start)
    if np.ptp(slopes) > spread * np.mean(slopes):
        raise NoiseError(f"{edge} edges not settled: slopes "
                         f"{slopes.min():.3g} .. {slopes.max():.3g}")
    v_in = np.interp(times, np.asarray(time, dtype=float), np.asarray(stage_input, dtype=float))
    return float(np.mean(slopes)), float(np.mean(v_in))


# ------------------------------------------------------------------------------
# Cell texts
# ------------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix and an optional unit (4k, 1.7p, 2meg, 10, 4kohm);
    any other letters raise."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                         r"(meg|[tgkmunpf])?(?:ohm|[fhvas])?", text.strip().lower())
    if not match:
        raise NoiseError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def cell_lines(text, cell):
    """The statements of subcircuit cell in text (comments dropped, '+' joined),
    its port list first."""
    lines, inside, ports = [], False, None
    for line in spice.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(line)
    raise NoiseError(f"cell {cell} not found, or not closed")


def cell_value(text, cell, device, scale_params):
    """The value of passive device in cell: a plain number or {NUMBER*param*...};
    each param is taken from scale_params (a missing one raises)."""
    _, lines = cell_lines(text, cell)
    found = [line for line in lines if line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise NoiseError(f"{cell}: {len(found)} lines for device {device}, not one")
    words = found[0].split()
    if len(words) < 4:
        raise NoiseError(f"{cell}: {device} has no value")
    value = words[3]
    if value.startswith("{") and value.endswith("}"):
        factors = value[1:-1].split("*")
        number = spice_number(factors[0])
        for name in factors[1:]:
            name = name.strip().lower()
            if name not in scale_params:
                raise NoiseError(f"{cell}: {device} scales by unknown {name!r}")
            number *= float(scale_params[name])
        return number
    return spice_number(value)


def copy_cell(text, cell, devices, ports, name, internal=()):
    """A subcircuit name holding a copy of devices of cell, whose every node
    must be one of ports (the copy's port list, in order) or of internal
    (nodes left inside the copy)."""
    _, lines = cell_lines(text, cell)
    wanted = {d.lower() for d in devices}
    copied = [line for line in lines if line.split()[0].lower() in wanted]
    if len(copied) != len(wanted):
        raise NoiseError(f"{cell}: devices {sorted(wanted)} not all found")
    allowed = {p.lower() for p in list(ports) + list(internal)}
    for line in copied:
        words = line.split()
        nodes = words[1:5] if words[0][0] in "nNmM" else words[1:3]
        stray = [n for n in nodes if n.lower() not in allowed]
        if stray:
            raise NoiseError(f"{cell}: {words[0]} reaches node {stray[0]} outside the copy")
    return "\n".join([f".subckt {name} " + " ".join(ports)] + copied + [f".ends {name}"])


def deck(name, **values):
    return Template((DECKS / f"{name}.cir").read_text()).substitute(values)


def _cell_text(cell):
    path = SPICE_DIR / f"{cell}.sp"
    if not path.exists():
        raise NoiseError(f"no cell file {path}")
    return path.read_text()


def _scale_params(corner):
    return {"res_scale": corner.res_scale, "cap_scale": corner.cap_scale,
            "wire_ff": corner.wire_ff}


def _onoise(data, name):
    """(f, one-sided density) from a noise run's onoise_spectrum (an amplitude
    density); a run without it raises."""
    if "scale" not in data or "onoise_spectrum" not in data:
        raise NoiseError(f"{name}: the noise run wrote no onoise_spectrum")
    f, v = spectrum(data["scale"], data["onoise_spectrum"], name)
    return f, v ** 2


# ------------------------------------------------------------------------------
# vt_buf: the V_T buffer as C_T samples it
# ------------------------------------------------------------------------------
def measure_vt_buf(corner, folder):
    """V_TB's noise as C_T samples it, point vt.

    .noise of the V_T buffer (vbuf) at V_TB with Rtz and Ctb as clvf_core has
    them and C_T's packets' mean current (f_ref C_T V_TB, C_T read from
    fv_conv) as a dc load. C_T takes V_TB once a reference cycle at the end of
    its transfer, through its a-plate switches: the density is folded
    (sampled_psd) with every image weighted by |H|^2 of that path (a copy of
    the switch pair and C_T, its b-plate held ideally, by .ac). Left out: the
    packets' charge steps on V_TB (deterministic), the b-plate path's own
    resistance (which narrows H: the fold overstates), and the bias current's
    noise.
    """
    folder = Path(folder)
    conv = _cell_text("fv_conv")
    c_t = cell_value(conv, "fv_conv", "Ct", _scale_params(corner))
    i_load = F_REF_HZ * c_t * corner.vdd / 2
    data = spice.run_deck(corner, folder, "noise_outer_vtbuf",
                          deck("noise_outer_vtbuf", i_load=f"{i_load:.6g}"),
                          f"noise v(vtb) Vvt {SWEEP}", ["onoise_spectrum"],
                          extra_control="setplot noise1")
    f, s_v = _onoise(data, "V_TB noise")

    path = copy_cell(conv, "fv_conv", ["Nst3n", "Nst3p", "Ct"],
                     ["VDD", "VSS", "VTB", "at", "rpt", "rptb", "br"], "noise_ct_path")
    ac = spice.run_deck(corner, folder, "noise_outer_ct_switch",
                        deck("noise_outer_ct_switch", cell=path), f"ac {SWEEP}", ["vm(at)"])
    f_h, h = spectrum(ac["scale"], ac["vm(at)"], "C_T path gain")
    if abs(h[0] - 1) > 0.01:
        raise NoiseError(f"C_T's path passes {h[0]:.4f} of V_TB at low frequency, not 1")

    def h2(freq):
        return log_interp(f_h, h, freq, "C_T path gain") ** 2

    folded = sampled_psd(f, s_v, F_REF_HZ, F_GRID_HZ, h2)
    plain = log_interp(f, s_v, F_GRID_HZ)
    bandwidth = float(np.interp(0.5, h[::-1] ** 2, f_h[::-1]))  # |H|^2 = 1/2
    table = nsd(F_GRID_HZ, np.sqrt(folded), "V/rtHz", [("vt", 1.0)])
    return {
        "_nsd_vt_buf": table,
        "noise_vt_buf_nv_rthz": at_figure(table, 1e9),
        "_noise_vt_buf_unfolded_nv_rthz": _at_grid(plain, 1e9),
        "_noise_vt_buf_ct_path_mhz": bandwidth / 1e6,
        "_noise_vt_buf_load_ua": i_load * 1e6,
    }


# ------------------------------------------------------------------------------
# filter_r: lf_outer's R
# ------------------------------------------------------------------------------
def measure_filter_r(corner):
    """sqrt(4 k T R) of lf_outer's R in the normal gear (Rz_a + Rz_b, read from
    the cell by name, times res_scale) at the corner's temperature, point
    filter_r. The gear switch across Rz_b is off in the normal gear; its
    off-state conductance and noise are left out."""
    text = _cell_text("lf_outer")
    params = _scale_params(corner)
    r = cell_value(text, "lf_outer", "Rz_a", params) + cell_value(text, "lf_outer", "Rz_b", params)
    asd = thermal_asd(r, corner.temp)
    table = nsd(F_GRID_HZ, np.full(F_GRID_HZ.size, asd), "V/rtHz", [("filter_r", 1.0)])
    return {"_nsd_filter_r": table, "noise_filter_r_nv_rthz": at_figure(table, 1e9),
            "_noise_filter_r_kohm": r / 1e3}


# ------------------------------------------------------------------------------
# pump and damping pump
# ------------------------------------------------------------------------------
def _pump_noise(corner, folder, name, up, dn, i_bias, v_out):
    body = deck("noise_outer_pump", up=up, dn=dn, i_bias=f"{i_bias:.6g}", v_out=f"{v_out:.6g}")
    data = spice.run_deck(corner, folder, name, body, f"noise v(m) Vout {SWEEP}",
                          ["onoise_spectrum"], extra_control="setplot noise1")
    return _onoise(data, f"{name} noise")


def pump_figures(corner, folder, source, point, i_bias, t_on_s, v_out):
    """The gated current density of a cpump with both commands on, and the
    one-side densities, as figures of source."""
    folder = Path(folder)
    f, s_both = _pump_noise(corner, folder, f"noise_outer_{source}_both", 1, 1, i_bias, v_out)
    _, s_up = _pump_noise(corner, folder, f"noise_outer_{source}_up", 1, 0, i_bias, v_out)
    _, s_dn = _pump_noise(corner, folder, f"noise_outer_{source}_dn", 0, 1, i_bias, v_out)
    gated = gated_psd(f, s_both, F_REF_HZ, t_on_s, F_GRID_HZ)
    apart = gated_psd(f, s_up + s_dn, F_REF_HZ, t_on_s, F_GRID_HZ)
    table = nsd(F_GRID_HZ, np.sqrt(gated), "A/rtHz", [(point, 1.0)])

    def at(s):
        return float(np.sqrt(log_interp(f, s, [F_FIGURE_HZ])[0]) * 1e12)

    return {
        f"_nsd_{source}": table,
        f"noise_{source}_pa_rthz": at_figure(table, 1e12),
        f"_noise_{source}_apart_pa_rthz": _at_grid(apart, 1e12),
        f"_noise_{source}_both_on_pa_rthz": at(s_both),
        f"_noise_{source}_up_on_pa_rthz": at(s_up),
        f"_noise_{source}_dn_on_pa_rthz": at(s_dn),
        f"_noise_{source}_on_fraction": t_on_s * F_REF_HZ,
    }


def measure_pump(corner, folder, t_on_s):
    """The main pump's current noise into V_T, point pump_current.

    cpump at 5 uA / res_scale from an ideal source, OUT held at VDD/2: .noise of
    OUT's short-circuit current with UP and DN both on (the lock state: at
    zero phase error both conduct for the PFD's reset width t_on_s, and the
    bias's noise, common to both, cancels in their difference), gated by t_on_s
    once a reference cycle (gated_psd). The densities with one command on are
    printed beside it (_apart: their sum, gated alike). Left out: the bias
    block's noise, the switching transients, and the slower settling of the
    cascodes after each pulse.
    """
    return pump_figures(corner, folder, "pump", "pump_current", 5e-6 / corner.res_scale,
                        t_on_s, corner.vdd / 2)


DPBIAS_SWITCHED = ("Cra", "Crb", "Nsa1", "Nsa2", "Nsa3", "Nsb1", "Nsb2", "Nsb3", "Cw_ta", "Cw_tb")


def dpbias_average(text, r_sc_ohm):
    """A copy of dpbias (subcircuit noise_dpbias_avg, the same ports) in its
    average state: its switched capacitors and their switches replaced by
    their mean resistance r_sc_ohm from vr to VSS (their plates' wire loads go
    with them). A capacitor C switched at
    f_ref between vr and VSS draws f_ref C vr on average, and its two kT C
    samples a cycle (charged, emptied) make a white current of density
    4 k T f_ref C, the thermal noise of 1 / (f_ref C): the resistor stands
    for both below f_ref / 2."""
    ports, lines = cell_lines(text, "dpbias")
    names = {line.split()[0].lower() for line in lines}
    missing = [d for d in DPBIAS_SWITCHED if d.lower() not in names]
    if missing:
        raise NoiseError(f"dpbias: switched devices {missing} not found; the copy is out of date")
    dropped = {d.lower() for d in DPBIAS_SWITCHED}
    kept = [line for line in lines if line.split()[0].lower() not in dropped]
    kept.append(f"Rsc vr VSS {r_sc_ohm:.6g}")
    return "\n".join([".subckt noise_dpbias_avg " + " ".join(ports)] + kept
                      + [".ends noise_dpbias_avg"])


def _dpbias_copy(corner):
    text = _cell_text("dpbias")
    ports, _ = cell_lines(text, "dpbias")
    expected = ["VDD", "VSS", "REF", "VX", "PLLEN", "GEAR", "DPEN", "IBD"]
    if [p.upper() for p in ports] != expected:
        raise NoiseError(f"dpbias ports {ports} are not {expected}")
    params = _scale_params(corner)
    c_rep = cell_value(text, "dpbias", "Cra", params) + cell_value(text, "dpbias", "Crb", params)
    return dpbias_average(text, 1 / (F_REF_HZ * c_rep)), c_rep


def _dpump_noise(corner, folder, name, cell, up, dn, v_sum):
    body = deck("noise_outer_dpump", cell=cell, up=up, dn=dn, v_sum=f"{v_sum:.6g}")
    op_file = Path(folder) / f"{name}_op.dat"
    if op_file.exists():
        op_file.unlink()
    analysis = "\n".join(["op", f"wrdata {op_file.name} i(vmi) v(ibd)", f"noise v(m) Vsum {SWEEP}"])
    data = spice.run_deck(corner, folder, name, body, analysis, ["onoise_spectrum"],
                          extra_control="setplot noise1")
    if not op_file.exists():
        raise NoiseError(f"{name}: operating point not written")
    op = spice.read_wrdata(op_file, ["i", "v"])
    f, s = _onoise(data, f"{name} noise")
    return f, s, float(op["i"][0]), float(op["v"][0])


def measure_dpump(corner, folder, t_on_s, i_d_a, v_sum=None):
    """The damping pump's current noise into SUM, point sum_current.

    The damping pump is a cpump (GEAR at VSS, PLLEN from dpbias's DPEN) fed by
    spice/dpbias.sp's IBD, its OUT on SUM held at v_sum (VDD/2 by default,
    about where OTA1 holds SUM), gated by t_on_s as measure_pump. dpbias is a
    switched circuit: .noise runs at the operating point of its average state
    (dpbias_average: the switched capacitors as their mean resistance and its
    thermal noise, REF static), an approximation that keeps the kT/C noise's
    level below f_ref / 2 but not its images or the switching ripple. V_X is
    ideal here (its buffer's noise belongs to the vx source). Beside it:
    dpbias's own IBD noise (_noise_dpbias_ibd_pa_rthz), I_d at that point
    (_noise_dpump_id_ua), and the pump biased by an ideal i_d_a (the damping
    pump run's I_d; _noise_dpump_ideal_pa_rthz). Without spice/dpbias.sp the
    ideal bias gives the figure and _noise_dpump_bias_included is 0.
    """
    if not (i_d_a > 0 and math.isfinite(i_d_a)):
        raise NoiseError(f"the damping current must be positive, not {i_d_a!r}")
    folder = Path(folder)
    v_sum = corner.vdd / 2 if v_sum is None else v_sum
    ideal = pump_figures(corner, folder, "dpump", "sum_current", i_d_a, t_on_s, v_sum)
    if not (SPICE_DIR / "dpbias.sp").exists():
        ideal["_noise_dpump_bias_included"] = 0.0
        ideal["_noise_dpump_ideal_pa_rthz"] = ideal["noise_dpump_pa_rthz"]
        return ideal
    cell, c_rep = _dpbias_copy(corner)
    f, s_both, i_d, v_ibd = _dpump_noise(corner, folder, "noise_outer_dpump_bias_both", cell,
                                         1, 1, v_sum)
    _, s_up, _, _ = _dpump_noise(corner, folder, "noise_outer_dpump_bias_up", cell, 1, 0, v_sum)
    _, s_dn, _, _ = _dpump_noise(corner, folder, "noise_outer_dpump_bias_dn", cell, 0, 1, v_sum)
    if not i_d > 0:     # Vmi's current, from its + node (IBD) to the pump's IB pin
        raise NoiseError(f"dpbias gives {i_d:.3g} A at IBD: not sourcing the pump's bias")
    data = spice.run_deck(corner, folder, "noise_outer_dpbias",
                          deck("noise_outer_dpbias", cell=cell, v_ibd=f"{v_ibd:.6g}"),
                          f"noise v(m) Vibd {SWEEP}", ["onoise_spectrum"],
                          extra_control="setplot noise1")
    f_b, s_ibd = _onoise(data, "IBD noise")
    gated = gated_psd(f, s_both, F_REF_HZ, t_on_s, F_GRID_HZ)
    apart = gated_psd(f, s_up + s_dn, F_REF_HZ, t_on_s, F_GRID_HZ)
    table = nsd(F_GRID_HZ, np.sqrt(gated), "A/rtHz", [("sum_current", 1.0)])

    def at(freq, psd):
        return float(np.sqrt(log_interp(freq, psd, [F_FIGURE_HZ])[0]) * 1e12)

    return {
        "_nsd_dpump": table,
        "noise_dpump_pa_rthz": at_figure(table, 1e12),
        "_noise_dpump_apart_pa_rthz": _at_grid(apart, 1e12),
        "_noise_dpump_both_on_pa_rthz": at(f, s_both),
        "_noise_dpump_up_on_pa_rthz": at(f, s_up),
        "_noise_dpump_dn_on_pa_rthz": at(f, s_dn),
        "_noise_dpump_on_fraction": t_on_s * F_REF_HZ,
        "_noise_dpump_bias_included": 1.0,
        "_noise_dpump_id_ua": i_d * 1e6,
        "_noise_dpump_c_rep_ff": c_rep * 1e15,
        "_noise_dpbias_ibd_pa_rthz": at(f_b, s_ibd),
        "_noise_dpump_ideal_pa_rthz": ideal["noise_dpump_pa_rthz"],
        "_noise_dpump_ideal_apart_pa_rthz": ideal["_noise_dpump_apart_pa_rthz"],
    }


# ------------------------------------------------------------------------------
# Edge timing of the clock blocks
# ------------------------------------------------------------------------------
F_CAP_HZ = 1e9


def stage_noise(corner, folder, name, stage, v_in, load, held=()):
    """(f, S_i, C, I_hold) of a stage frozen with its input at v_in, its output
    at VDD/2 and each (node, level) of held at its level: its short-circuit
    noise current density, the output node's capacitance (from Vhold's ac
    current at F_CAP_HZ) and Vhold's dc current (the stage's current there)."""
    folder = Path(folder)
    ports = "".join(f" h{k}" for k in range(len(held)))
    sources = "\n".join(f"Vh{k} h{k} 0 {level:.6f}" for k, (_, level) in enumerate(held))
    body = deck("noise_outer_stage", cell=stage, v_in=f"{v_in:.6f}", load=load,
                held_ports=ports, held_sources=sources)
    ac_file = folder / f"{name}_ac.dat"
    op_file = folder / f"{name}_op.dat"
    for path in (ac_file, op_file):
        if path.exists():
            path.unlink()
    analysis = "\n".join(["op", f"wrdata {op_file.name} i(vhold)",
                          f"ac lin 1 {F_CAP_HZ:g} {F_CAP_HZ:g}",
                          f"wrdata {ac_file.name} imag(i(vhold))",
                          f"noise v(m) Vhold {SWEEP}"])
    data = spice.run_deck(corner, folder, name, body, analysis, ["onoise_spectrum"],
                          extra_control="setplot noise1")
    f, s_i = _onoise(data, f"{name} noise")
    for path in (ac_file, op_file):
        if not path.exists():
            raise NoiseError(f"{name}: {path.name} not written")
    cap = -float(spice.read_wrdata(ac_file, ["imag"])["imag"][0]) / (2 * np.pi * F_CAP_HZ)
    hold = float(spice.read_wrdata(op_file, ["i"])["i"][0])
    if not cap > 0:
        raise NoiseError(f"{name}: output node shows {cap:.3g} F")
    return f, s_i, cap, hold


def levels_at_edges(time, output, level, edge, start, vectors):
    """The mean of each of vectors at the output's crossings (edge) after start."""
    times, _ = edge_slopes(time, output, level, edge, start)
    time = np.asarray(time, dtype=float)
    return [float(np.mean(np.interp(times, time, np.asarray(v, dtype=float)))) for v in vectors]


def edge_figures(corner, folder, name, stage, wave, output, stage_input, edge, start, f_edge,
                 load, held=()):
    """Timing density of one edge of a stage: its slope and its input's and
    held nodes' levels from the transient wave (held: (node, vector or fixed
    level) pairs), its frozen noise (stage_noise)."""
    slope, v_in = edge_point(wave["time"], wave[output], wave[stage_input], corner.vdd / 2,
                             edge, start)
    # a held node's level: a vector's at the crossings, or a number (a static level)
    traced = [vector for _, vector in held if isinstance(vector, str)]
    found = iter(levels_at_edges(wave["time"], wave[output], corner.vdd / 2, edge, start,
                                 [wave[vector] for vector in traced]))
    levels = [next(found) if isinstance(vector, str) else float(vector) for _, vector in held]
    f, s_i, cap, hold = stage_noise(corner, folder, f"{name}_{edge}", stage, v_in, load,
                                    [(node, lvl) for (node, _), lvl in zip(held, levels)])
    psd = edge_timing_psd(f, s_i, f_edge, cap, slope, corner.vdd, F_GRID_HZ)
    return psd, {"slope_v_per_ps": slope * 1e-12, "v_in": v_in, "c_ff": cap * 1e15,
                 "hold_ratio": abs(hold) / (cap * slope)}


def stage_copy(parts, node_in, node_out, held=()):
    """A copy (subcircuit noise_stage, ports VDD VSS IN OUT and the held nodes)
    of one inverting stage and the devices its output drives: parts is
    ((cell, devices, internal nodes), ...), their lines joined, every node of
    each one of the ports or of its internal nodes. The wire loads of the
    first cell on OUT go with it. The driven devices' outputs are held (held)
    at their transient levels, so their gain does not multiply their
    gate-drain capacitance as it would at a dc point in mid-swing."""
    ports = ["VDD", "VSS", node_in, node_out] + list(held)
    lines = []
    for index, (cell, devices, internal) in enumerate(parts):
        text = _cell_text(cell)
        names = list(devices)
        if index == 0:
            _, cell_statements = cell_lines(text, cell)
            names += [line.split()[0] for line in cell_statements
                      if line.split()[0].lower() == f"cw_{node_out.lower()}"]
        copy = copy_cell(text, cell, names, ports, "x", internal).splitlines()
        lines += copy[1:-1]
    return "\n".join([".subckt noise_stage " + " ".join(ports)] + lines + [".ends noise_stage"])


OPPOSITE = {"rise": "fall", "fall": "rise"}


def chain_timing(corner, folder, source, point, wave, stages, used, start, f_edge):
    """Timing densities of a chain of inverting stages at its output's rising
    and falling edges: each stage's own edge (of the direction its inversions
    from the output give) frozen and converted by edge_timing_psd, the stages'
    variances added (their noises are independent). stages, from the output
    back: (tag, copy, stage output vector, stage input vector, external load,
    held (node, vector) pairs). used: the output edges the source's density
    takes."""
    psd, info = {}, {}
    for edge in ("rise", "fall"):
        total, stage_edge = None, edge
        for tag, copy, out, inp, load, held in stages:
            one, facts = edge_figures(corner, folder, f"noise_outer_{source}_{tag}", copy, wave,
                                      out, inp, stage_edge, start, f_edge, load, held)
            total = one if total is None else total + one
            info[f"{edge}_{tag}"] = dict(facts, fs_rthz=_at_grid(one, 1e15))
            stage_edge = OPPOSITE[stage_edge]
        psd[edge] = total
    return _timing_result(source, point, psd, used, info)


def _timing_result(source, point, psd_by_edge, used, info):
    total = sum(psd_by_edge[edge] for edge in used)
    table = nsd(F_GRID_HZ, np.sqrt(total), "s/rtHz", [(point, 1.0)])
    figures = {f"_nsd_{source}": table, f"noise_{source}_fs_rthz": at_figure(table, 1e15)}
    for edge, psd in psd_by_edge.items():
        figures[f"_noise_{source}_{edge}_fs_rthz"] = _at_grid(psd, 1e15)
    for key, facts in info.items():
        for name, value in facts.items():
            figures[f"_noise_{source}_{key}_{name}"] = value
    return figures


def measure_refbuf_timing(corner, folder):
    """ref_time: the reference buffer's two inverters (Nmp1/Nmn1 into mid,
    Nmp2/Nmn2 into OUT) on OUT's rising edges (the edges the PFD and the
    packets take) at f_ref. The pin's source (50 Ohm, 30 ps edges) and the
    load (10 fF) as outer_refbuf; the source's own noise is left out. The
    falling edge is printed beside."""
    folder = Path(folder)
    tstop = 1e-9 + 2.5 / F_REF_HZ
    wave = spice.tran(corner, folder, "noise_outer_refbuf_tran",
                      Template((DECKS / "outer_refbuf.cir").read_text()).substitute(), 1e-12,
                      tstop, ["v(out)", "v(xb.mid)", "v(pin)"], options="method=trap", uic=True)
    stages = (("out", stage_copy([("refbuf", ["Nmp2", "Nmn2"], ())], "mid", "OUT"),
               "v(out)", "v(xb.mid)", "Cl sout 0 10f", ()),
              ("mid", stage_copy([("refbuf", ["Nmp1", "Nmn1", "Nmp2", "Nmn2"], ())], "IN", "mid",
                                 ["OUT"]), "v(xb.mid)", "v(pin)", "", (("OUT", "v(out)"),)))
    return chain_timing(corner, folder, "refbuf", "ref_time", wave, stages, ("rise",),
                        1e-9 + 0.5 / F_REF_HZ, F_REF_HZ)


def measure_pfd_timing(corner, folder):
    """pfd_time: the PFD's UP and DN output inverters (Nou3/Nou4, Nod3/Nod4) on
    both edges of their pulses in lock (each edge's noise moves the pump's net
    charge; the four are independent), at f_ref, loaded by one pump as
    outer_pfd_pump (the damping pump's second load is not in this deck). The
    set and reset gates before them are left out, and so are the UPB and DNB
    paths."""
    folder = Path(folder)
    # the second cycle's pulses only; steps of 1 ps, as UP's edges last under 10 ps (at tt
    # UP's rising slope moved by 0.7 % from 1 ps to 0.5 ps steps, by 4.5 % from 2 ps)
    tstop = 1e-9 + 1.2 / F_REF_HZ
    wave = spice.tran(corner, folder, "noise_outer_pfd_tran", deck("noise_outer_pfd_edges"),
                      1e-12, tstop, ["v(up)", "v(dn)", "v(xpfd.yu_t)", "v(xpfd.yd_t)",
                                     "v(xcp.up_onb)", "v(xcp.dn_onb)"],
                      options="method=trap", uic=True)
    psd, info = {}, {}
    # each output drives one NAND of the pump (Nul5..8 for UP, Ndl5..8 for DN), whose
    # output is held at its level of the moment
    sides = (("up", ["Nou3", "Nou4"], ["Nul5", "Nul6", "Nul7", "Nul8"], "up_onb_n", "yu_t",
              "UP", "up_onb"),
             ("dn", ["Nod3", "Nod4"], ["Ndl5", "Ndl6", "Ndl7", "Ndl8"], "dn_onb_n", "yd_t",
              "DN", "dn_onb"))
    for side, devices, nand, inside, node_in, out, nand_out in sides:
        copy = stage_copy([("pfd", devices, ()), ("cpump", nand, [inside])], node_in, out,
                          [nand_out, "PLLEN"])
        held = ((nand_out, f"v(xcp.{nand_out})"), ("PLLEN", corner.vdd))
        for edge in ("rise", "fall"):
            key = f"{side}_{edge}"
            psd[key], facts = edge_figures(corner, folder, f"noise_outer_pfd_{side}", copy,
                                           wave, f"v({side})", f"v(xpfd.{node_in})", edge,
                                           1e-9 + 0.5 / F_REF_HZ, F_REF_HZ, "", held)
            info[key] = facts
    return _timing_result("pfd", "pfd_time", psd, tuple(psd), info)


def measure_divider_timing(corner, folder):
    """div_time: the divider's output taper (Nmpob1/Nmnob1 into oc, Nmpob2/
    Nmnob2 into od, Nmpodv/Nmnodv into DIV) on DIV's rising edges, at f_ref,
    N = 19 from a 4.75 GHz clock (div_count's stimulus and its 10 fF load).
    The cells' flip-flops and the select gate before the taper are left out."""
    folder = Path(folder)
    period_ps = 1e12 / F_OUT_HZ
    body = Template((DECKS / "div_count.cir").read_text()).substitute(
        period=f"{period_ps:.3f}", half=f"{period_ps / 2 - 15:.3f}")
    for bit in range(5):
        level = corner.vdd if (N_DIV >> bit) & 1 else 0.0
        line = f"Vn{bit}    n{bit}    0 0"
        if line not in body:
            raise NoiseError("div_count's ratio sources are not where this bench sets them")
        body = body.replace(line, f"Vn{bit}    n{bit}    0 {level:.4f}")
    t_div = N_DIV / F_OUT_HZ
    tstop = 3.2 * t_div
    wave = spice.tran(corner, folder, "noise_outer_div_tran", body, 2e-12, tstop,
                      ["v(div)", "v(xdiv.od)", "v(xdiv.oc)", "v(xdiv.ob)"],
                      options="method=trap", uic=True)
    stages = (("div", stage_copy([("divider", ["Nmpodv", "Nmnodv"], ())], "od", "DIV"),
               "v(div)", "v(xdiv.od)", "Cl sout 0 10f", ()),
              ("od", stage_copy([("divider", ["Nmpob2", "Nmnob2", "Nmpodv", "Nmnodv"], ())],
                                "oc", "od", ["DIV"]),
               "v(xdiv.od)", "v(xdiv.oc)", "", (("DIV", "v(div)"),)),
              ("oc", stage_copy([("divider", ["Nmpob1", "Nmnob1", "Nmpob2", "Nmnob2"], ())],
                                "ob", "oc", ["od"]),
               "v(xdiv.oc)", "v(xdiv.ob)", "", (("od", "v(xdiv.od)"),)))
    return chain_timing(corner, folder, "divider", "div_time", wave, stages, ("rise",),
                        1.2 * t_div, F_REF_HZ)


def measure_outbuf_timing(corner, folder):
    """out_time: the output buffer's three inverters (Nmp1/Nmn1 with Rf into
    o1, Nmp2/Nmn2 into o2, Nmp3/Nmn3 into OUT) on OUT's rising edges, at f_out
    = 4.75 GHz into 30 fF, IN from an ideal clock with 30 ps edges (the
    ring's are not simulated here). The first stage is frozen with its gate g
    held, so the coupling capacitor's path is left out."""
    folder = Path(folder)
    period_ps = 1e12 / F_OUT_HZ
    body = deck("noise_outer_outbuf_edges", period_ps=f"{period_ps:.3f}",
                high_ps=f"{period_ps / 2 - 30:.3f}")
    tstop = 3.5e-9
    wave = spice.tran(corner, folder, "noise_outer_outbuf_tran", body, 0.5e-12, tstop,
                      ["v(out)", "v(xb.o2)", "v(xb.o1)", "v(xb.g)"], options="method=trap",
                      uic=True)
    stages = (("out", stage_copy([("outbuf", ["Nmp3", "Nmn3"], ())], "o2", "OUT"),
               "v(out)", "v(xb.o2)", "Cl sout 0 30f", ()),
              ("o2", stage_copy([("outbuf", ["Nmp2", "Nmn2", "Nmp3", "Nmn3"], ())], "o1", "o2",
                                ["OUT"]), "v(xb.o2)", "v(xb.o1)", "", (("OUT", "v(out)"),)),
              ("o1", stage_copy([("outbuf", ["Nmp1", "Nmn1", "Rf", "Nmp2", "Nmn2"], ())], "g",
                                "o1", ["o2"]), "v(xb.o1)", "v(xb.g)", "", (("o2", "v(xb.o2)"),)))
    return chain_timing(corner, folder, "outbuf", "out_time", wave, stages, ("rise",),
                        2.5e-9, F_OUT_HZ)


# ------------------------------------------------------------------------------
# All sources
# ------------------------------------------------------------------------------
def measure_noise_outer(corner, folder, *, t_on_s, i_d_a):
    """Every source of the outer loop and the edges: `_nsd_<source>` and
    noise_<source>_* at 1 MHz, estimates from simulated device noise.

    t_on_s: the PFD's UP/DN pulse width in lock (pfd_pump's pfd_reset_ps);
    i_d_a: the damping pump's bias current (the dpump run's dp_ib_ua)."""
    folder = Path(folder)
    figures = {}
    figures.update(measure_vt_buf(corner, folder / "vt_buf"))
    figures.update(measure_filter_r(corner))
    figures.update(measure_pump(corner, folder / "pump", t_on_s))
    figures.update(measure_dpump(corner, folder / "dpump", t_on_s, i_d_a))
    figures.update(measure_refbuf_timing(corner, folder / "refbuf"))
    figures.update(measure_pfd_timing(corner, folder / "pfd"))
    figures.update(measure_divider_timing(corner, folder / "divider"))
    figures.update(measure_outbuf_timing(corner, folder / "outbuf"))
    return figures
