# ------------------------------------------------------------------------------
# params.py  Loop parameters, nominal and from block benches
# ------------------------------------------------------------------------------
"""Parameters of the two loops, in SI units.

Names follow the loop equations of the closed-loop V/F (Hafez, *Low-Noise
Monolithic Frequency Synthesizers for Wireless Transceivers*, chapter 5). The
noise sources are not parameters: the jitter estimate (noise.py) takes them
from the block runs' spectra.

Sign of the converter's charge slope: the net charge a reference cycle adds to
SUM (REF packets less the DIV packet) against dt, the DIV edge less the REF
edge of that cycle. k > 0 when the charge grows as DIV lags; the inner loop
then holds a static phase error of -C_T dV_T / k for a V_T off its balance.
The damping pump adds its current to that slope while the outer loop runs in
its normal gear: DIV late turns UP on, and the damping pump's UP current flows
into SUM, as the converter's charge does when k > 0.
"""

import functools
import math
from dataclasses import dataclass, fields, replace

import numpy as np

BOLTZMANN_J_PER_K = 1.380649e-23

# Outer filter of the nominal parameter set (the first lf_outer: 7 kOhm, 300 pF,
# 5 pF); the fitted model takes the cell's own from the lf_outer bench
LF_R_OHM = 7.0e3
LF_C1_F = 300e-12
LF_C2_F = 5e-12

# Ideal bias sources of the block benches (bench/decks): the pump's 5 uA scales
# as 1/res_scale, the OTAs' 10 uA does not. The bias block's own currents
# replace them in the loop.
PUMP_BENCH_BIAS_A = 5e-6
OTA_BENCH_BIAS_A = 10e-6

class ParamError(ValueError):
    pass


@functools.lru_cache(maxsize=16)
def _cubic(table):
    """Least-squares cubic (highest power first) of charge against dt, in ns inside."""
    times, charges = (np.asarray(part) for part in table)
    degree = min(3, times.size - 1)
    coefficients = np.polyfit(times * 1e9, charges, degree)
    scaled = coefficients * 1e9 ** np.arange(degree, -1, -1)
    return tuple(np.concatenate([np.zeros(3 - degree), scaled]).tolist())


def table_slope_c_per_s(table):
    """Least-squares slope of the table's charge against dt (signed)."""
    times, charges = (np.asarray(part) for part in table)
    return float(np.polyfit(times * 1e9, charges, 1)[0] * 1e9)


def _check_table(table):
    """A charge table is two equal tuples of finite numbers, dt strictly rising over 0."""
    try:
        times, charges = (np.asarray(part, dtype=float) for part in table)
    except (TypeError, ValueError):
        raise ParamError("conv_charge_table must be (dt_s, charge_c) sequences of numbers") \
            from None
    if times.ndim != 1 or times.shape != charges.shape or times.size < 2:
        raise ParamError("conv_charge_table needs two equal 1-D sequences, two points or more")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(charges))):
        raise ParamError("conv_charge_table holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise ParamError("conv_charge_table's dt points must rise strictly")
    if not times[0] <= 0 <= times[-1]:
        raise ParamError("conv_charge_table must span dt = 0")


@dataclass(frozen=True)
class LoopParams:
    # channel
    n_div: int
    f_ref_hz: float
    temperature_k: float

    # ring: K_o above V_CTRL's lock value, and below it when the tuning bends there
    k_o_hz_per_v: float
    v_ctrl0_v: float

    # converter
    c_d_f: float
    c_f_f: float
    c_t_f: float
    v_x_v: float
    t_sample_s: float
    k_conv_c_per_s: float

    # loop_int: OTA1 on C_I1 with c_sum_f on SUM, OTA2 with the zero
    c_i1_f: float
    c_sum_f: float
    tau_2_s: float
    tau_z_s: float
    f_ripple_hz: float
    f_gbw_1_hz: float
    slew_1_v_per_s: float
    t_sum_recovery_s: float
    f_gbw_2_hz: float
    slew_2_v_per_s: float

    # pfd, pump and outer filter
    i_up_a: float
    i_dn_a: float
    t_reset_s: float
    r_ohm: float
    c1_f: float
    c2_f: float

    # net charge per cycle against dt, (dt_s, charge_c) tuples, or None for k alone
    conv_charge_table: tuple | None = None
    # ring gain below V_CTRL's lock value, or None for k_o_hz_per_v on both sides
    k_o_below_hz_per_v: float | None = None

    # damping pump into SUM, on with UP or DN in the normal gear (0: none)
    i_damp_up_a: float = 0.0
    i_damp_dn_a: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "k_o_below_hz_per_v" and value is None:
                continue
            if item.name == "conv_charge_table":
                if value is not None:
                    _check_table(value)
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamError(f"{item.name} must be a number, not {value!r}")
            if math.isnan(value):
                raise ParamError(f"{item.name} is NaN")
        positive = ("f_ref_hz", "temperature_k", "k_o_hz_per_v", "c_d_f", "c_f_f", "c_t_f",
                    "v_x_v", "c_i1_f", "tau_2_s", "tau_z_s", "f_ripple_hz", "f_gbw_1_hz",
                    "f_gbw_2_hz", "slew_1_v_per_s", "slew_2_v_per_s", "t_sum_recovery_s",
                    "i_up_a", "i_dn_a", "r_ohm", "c1_f", "c2_f")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ParamError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.n_div < 1 or int(self.n_div) != self.n_div:
            raise ParamError(f"n_div must be a positive integer, not {self.n_div!r}")
        if self.t_sample_s < 0 or self.t_reset_s < 0 or self.c_sum_f < 0:
            raise ParamError("t_sample_s, t_reset_s and c_sum_f must not be negative")
        if self.i_damp_up_a < 0 or self.i_damp_dn_a < 0:
            raise ParamError("the damping pump's currents must not be negative")
        if self.k_o_below_hz_per_v is not None and not self.k_o_below_hz_per_v > 0:
            raise ParamError(f"k_o_below_hz_per_v must be positive, not {self.k_o_below_hz_per_v!r}")
        if not math.isfinite(self.k_conv_c_per_s):
            raise ParamError(f"k_conv_c_per_s must be finite, not {self.k_conv_c_per_s!r}")

    # derived quantities
    @property
    def f_out_hz(self):
        return self.n_div * self.f_ref_hz

    @property
    def t_ref_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def k_prime_c(self):
        """F/V gain K' = C_D V_X (charge per divider cycle)."""
        return self.c_d_f * self.v_x_v

    @property
    def k_oeq_hz_per_v(self):
        """Equivalent CLVF gain from V_T, N f_ref C_T / (C_D V_X)."""
        return self.n_div * self.f_ref_hz * self.c_t_f / self.k_prime_c

    @property
    def v_t_lock_v(self):
        """V_T at which the packets balance with f_div = f_ref."""
        return (self.c_d_f - self.c_f_f) * self.v_x_v / self.c_t_f

    @property
    def k_o_below(self):
        """Ring gain below V_CTRL's lock value (Hz/V)."""
        return self.k_o_hz_per_v if self.k_o_below_hz_per_v is None else self.k_o_below_hz_per_v

    @property
    def beta_1(self):
        """OTA1's feedback factor: C_I1 against SUM's capacitance and the packet's C_D."""
        return self.c_i1_f / (self.c_i1_f + self.c_sum_f + self.c_d_f)

    @property
    def t_sum_model_s(self):
        """SUM's recovery time constant the model's OTA1 gives, 1 / (2 pi GBW_1 beta_1)."""
        return 1 / (2 * math.pi * self.f_gbw_1_hz * self.beta_1)

    def conv_extra_charge_c(self, dt_s):
        """Net charge a cycle adds to SUM beyond the fixed packets, at DIV - REF = dt_s.

        From the shift bench's table, a least-squares cubic through its points
        less its value at dt = 0, held at the ends beyond the table's span (the
        points carry some 0.5 fC of noise, which a line through neighbours
        would turn into slopes of 10 fC/ns); k dt without a table.
        """
        if self.conv_charge_table is None:
            return self.k_conv_c_per_s * dt_s
        times = self.conv_charge_table[0]
        coefficients = _cubic(self.conv_charge_table)
        dt = min(max(dt_s, times[0]), times[-1])
        return float(np.polyval(coefficients, dt) - coefficients[-1])

    @property
    def i_cp_a(self):
        return 0.5 * (self.i_up_a + self.i_dn_a)

    @property
    def i_damp_a(self):
        return 0.5 * (self.i_damp_up_a + self.i_damp_dn_a)

    @property
    def net_slope_per_s(self):
        """Net charge slope at lock over the packet: (k + I_d) / Q_D, the
        converter's local slope at dt = 0 with the damping pump's mean current."""
        if self.conv_charge_table is None:
            k_local = self.k_conv_c_per_s
        else:
            k_local = float(np.polyval(np.polyder(_cubic(self.conv_charge_table)), 0.0))
        return (k_local + self.i_damp_a) / self.k_prime_c

    def with_changes(self, **changes):
        return replace(self, **changes)

    def acquisition_gear(self):
        """Acquisition gear of the outer loop: I_cp x 4, R / 2, no damping pump."""
        return replace(self, i_up_a=4 * self.i_up_a, i_dn_a=4 * self.i_dn_a, r_ohm=self.r_ohm / 2,
                       i_damp_up_a=0.0, i_damp_dn_a=0.0)

    def scaled(self, res_scale=1.0, cap_scale=1.0, k_o_factor=1.0, temperature_k=None):
        """The plan's parameters moved to a corner's passive spread.

        Capacitors scale by cap_scale and resistors by res_scale, so every RC time
        constant scales by both. Bias currents come from a V/R reference and scale
        as 1/res_scale, and so does an OTA's GBW (gm over a fixed device load);
        its slew is a bias current into a capacitor. The packet delay and SUM's
        recovery track the OTA's settling, 1/GBW. The charge slope is left alone;
        the damping pump's current follows the packet's capacitors.
        """
        rc = res_scale * cap_scale
        changes = dict(
            k_o_hz_per_v=self.k_o_hz_per_v * k_o_factor,
            k_o_below_hz_per_v=None if self.k_o_below_hz_per_v is None
            else self.k_o_below_hz_per_v * k_o_factor,
            c_d_f=self.c_d_f * cap_scale,
            c_f_f=self.c_f_f * cap_scale,
            c_t_f=self.c_t_f * cap_scale,
            c_i1_f=self.c_i1_f * cap_scale,
            tau_2_s=self.tau_2_s * rc,
            tau_z_s=self.tau_z_s * rc,
            f_ripple_hz=self.f_ripple_hz / rc,
            c_sum_f=self.c_sum_f * cap_scale,
            f_gbw_1_hz=self.f_gbw_1_hz / res_scale,
            f_gbw_2_hz=self.f_gbw_2_hz / res_scale,
            slew_1_v_per_s=self.slew_1_v_per_s / rc,
            slew_2_v_per_s=self.slew_2_v_per_s / rc,
            t_sum_recovery_s=self.t_sum_recovery_s * res_scale,
            t_sample_s=self.t_sample_s * res_scale,
            i_up_a=self.i_up_a / res_scale,
            i_dn_a=self.i_dn_a / res_scale,
            r_ohm=self.r_ohm * res_scale,
            c1_f=self.c1_f * cap_scale,
            c2_f=self.c2_f * cap_scale,
            # a switched-capacitor copy of the packet: f_ref C_rep V_X
            i_damp_up_a=self.i_damp_up_a * cap_scale,
            i_damp_dn_a=self.i_damp_dn_a * cap_scale,
        )
        if temperature_k is not None:
            changes["temperature_k"] = temperature_k
        return replace(self, **changes)


def nominal(n_div=19):
    """The plan's values at the typical corner, N = 19 (4.75 GHz).

    OTA1 recovers SUM in 0.27 ns with 20 pF on SUM and slews at its 5 mA peak
    into C_I1; the converter's charge slope is taken as zero.
    """
    c_d_f = 20e-12
    return LoopParams(
        n_div=n_div,
        f_ref_hz=250e6,
        temperature_k=298.15,
        k_o_hz_per_v=3.6e9,
        v_ctrl0_v=0.35,
        c_d_f=c_d_f,
        c_f_f=0.86 * c_d_f,
        c_t_f=0.14 * c_d_f,
        v_x_v=0.35,
        t_sample_s=2e-9,
        k_conv_c_per_s=0.0,
        c_i1_f=40e-12,
        c_sum_f=20e-12,
        tau_2_s=28e-9,
        tau_z_s=58e-9,
        f_ripple_hz=60e6,
        f_gbw_1_hz=1.2e9,
        slew_1_v_per_s=0.125e9,
        t_sum_recovery_s=0.27e-9,
        f_gbw_2_hz=300e6,
        slew_2_v_per_s=0.6e9,
        i_up_a=5e-6,
        i_dn_a=5e-6,
        t_reset_s=80e-12,
        r_ohm=LF_R_OHM,
        c1_f=LF_C1_F,
        c2_f=LF_C2_F,
    )


# Bench figure -> (field, factor to SI); None: used in from_figures itself
REQUIRED_FIGURES = {
    "ring_kvco_4g75_ghz_per_v": ("k_o_hz_per_v", 1e9),
    "ring_vctrl_4g75_v": ("v_ctrl0_v", 1.0),
    "conv_qd_pc": (None, 1e-12),
    "conv_qt_pc": (None, 1e-12),
    "conv_vx_mv": ("v_x_v", 1e-3),
    "conv_vt_mv": (None, 1e-3),
    "conv_balance_vt_mv": (None, 1e-3),
    "conv_delay_ns": ("t_sample_s", 1e-9),
    "conv_k_fc_per_ns": ("k_conv_c_per_s", 1e-6),
    "li_ci1_pf": ("c_i1_f", 1e-12),
    "li_sum_pf": (None, 1e-12),
    "li_tau2_ns": ("tau_2_s", 1e-9),
    "li_tauz_ns": ("tau_z_s", 1e-9),
    "li_ripple_pole_mhz": ("f_ripple_hz", 1e6),
    "ota1_slew_v_per_ns": (None, 1e9),
    "sum_recovery_ns": ("t_sum_recovery_s", 1e-9),
    "ota2_gbw_mhz": (None, 1e6),
    "ota2_slew_v_per_ns": (None, 1e9),
    "pfd_reset_ps": ("t_reset_s", 1e-12),
    "cp_up_ua": (None, 1e-6),
    "cp_dn_ua": (None, 1e-6),
    "bias_icp_ua": (None, 1e-6),
    "bias_iota_ua": (None, 1e-6),
    "lf_r_kohm": ("r_ohm", 1e3),
    "lf_c1_pf": ("c1_f", 1e-12),
    "lf_c2_pf": ("c2_f", 1e-12),
}

# The shift bench's table of net charge per cycle against dt (optional, both or neither)
TABLE_FIGURES = ("_shift_dt_s", "_shift_charge_c")

# The damping pump's block run (optional, both or neither): figure -> field, in uA
DAMPING_FIGURES = {"dp_up_ua": "i_damp_up_a", "dp_dn_ua": "i_damp_dn_a"}

def _number(figures, key):
    value = figures[key]
    if isinstance(value, bool):
        raise ParamError(f"figure {key} is not a number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParamError(f"figure {key} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ParamError(f"figure {key} is not finite: {value!r}")
    return value


def _table(figures):
    """The shift bench's (dt_s, charge_c) table, or None when neither key is given."""
    given = [key for key in TABLE_FIGURES if key in figures]
    if not given:
        return None
    if len(given) != len(TABLE_FIGURES):
        absent = [key for key in TABLE_FIGURES if key not in figures]
        raise ParamError("charge table incomplete, missing: " + ", ".join(absent))
    try:
        times = np.asarray(figures[TABLE_FIGURES[0]], dtype=float)
        charges = np.asarray(figures[TABLE_FIGURES[1]], dtype=float)
    except (TypeError, ValueError):
        raise ParamError("charge table is not numbers") from None
    if times.ndim != 1 or times.shape != charges.shape:
        raise ParamError("charge table must be two 1-D sequences of one length")
    order = np.argsort(times)
    table = (tuple(times[order].tolist()), tuple(charges[order].tolist()))
    _check_table(table)
    return table


def from_figures(figures, res_scale, cap_scale, temperature_c, n_div=19, f_ref_hz=250e6):
    """LoopParams from the block benches' figures at one corner.

    Every figure in REQUIRED_FIGURES must be present and a finite number. The
    shift bench's table (in s and C) is all present or all absent, and so are
    the damping pump's two currents (DAMPING_FIGURES); a partial set raises,
    naming what is missing. The bench prints k as a magnitude: with the
    table, k is the table's own least-squares slope, sign and all.
    Damping pump: its UP and DN currents from its own block run, with its real
    switched-capacitor bias, so no bias ratio applies; absent, the model has
    no damping pump.

    SUM: li_sum_pf is the capacitance a charge step at SUM sees, C_I1 with it;
    the model's c_sum_f is the rest, and the packet's C_D joins it in OTA1's
    feedback factor. OTA1's bandwidth is the one SUM's recovery after that step
    shows, GBW_1 = li_sum / (2 pi sum_recovery C_I1): in the circuit, into its
    real load (the ac bench's ota1_gbw_mhz is not used; at tt it was 0.5 of this
    on the first loop's OTA and on this one).
    Converter: C_D = Q_D / V_X, C_T = Q_T / V_T at the bench's V_T, and C_F
    such that the packets balance at the converter bench's balance V_T, so the
    model's lock V_T is that balance. The charge slope k, or the table of net
    charge against dt, adds to the fixed packets.
    Bias: the pump and OTA benches run on ideal sources; the bias block's own
    currents scale the pump currents, and the OTAs' GBW and slew (gm held by
    the pairs' moderate inversion, slew a current into a capacitor).
    The outer filter's R, C1 and C2 are the lf_outer bench's fit, so cap_scale
    is not used; res_scale sets the pump bench's source.
    """
    if not isinstance(figures, dict):
        raise ParamError(f"figures must be a dict, not {type(figures).__name__}")
    missing = [key for key in REQUIRED_FIGURES if key not in figures]
    if missing:
        raise ParamError("missing bench figures: " + ", ".join(missing))

    values = {key: _number(figures, key) for key in REQUIRED_FIGURES}
    si = {key: values[key] * REQUIRED_FIGURES[key][1] for key in REQUIRED_FIGURES}
    v_x_v, v_t_v, v_balance_v = si["conv_vx_mv"], si["conv_vt_mv"], si["conv_balance_vt_mv"]
    if v_x_v <= 0 or v_t_v <= 0 or v_balance_v <= 0:
        raise ParamError("conv_vx_mv, conv_vt_mv and conv_balance_vt_mv must be positive")
    if not (si["bias_icp_ua"] > 0 and si["bias_iota_ua"] > 0):
        raise ParamError("bias_icp_ua and bias_iota_ua must be positive")

    table = _table(figures)
    damping_given = [key for key in DAMPING_FIGURES if key in figures]
    if damping_given and len(damping_given) != len(DAMPING_FIGURES):
        absent = [key for key in DAMPING_FIGURES if key not in figures]
        raise ParamError("damping pump figures incomplete, missing: " + ", ".join(absent))
    damping = {DAMPING_FIGURES[key]: _number(figures, key) * 1e-6 for key in damping_given}
    if any(value < 0 for value in damping.values()):
        raise ParamError("the damping pump's currents must not be negative")
    # C_T's charge is affine in V_T once the packets end on fixed levels, so its
    # slope comes from the shift bench where it ran; Q_T / V_T otherwise
    if "conv_vt_slope_fc_per_mv" in figures:
        c_t_f = _number(figures, "conv_vt_slope_fc_per_mv") * 1e-12
        if not c_t_f > 0:
            raise ParamError("conv_vt_slope_fc_per_mv must be positive")
    else:
        c_t_f = si["conv_qt_pc"] / v_t_v
    # the SUM step's capacitance holds C_I1 (OTA1's output still) and no packet
    c_sum_f = si["li_sum_pf"] - si["li_ci1_pf"]
    if not (si["sum_recovery_ns"] > 0 and si["li_ci1_pf"] > 0):
        raise ParamError("sum_recovery_ns and li_ci1_pf must be positive")
    if c_sum_f < 0:
        raise ParamError("li_sum_pf is below li_ci1_pf: SUM's capacitance must hold C_I1")
    pump_ratio = si["bias_icp_ua"] / (PUMP_BENCH_BIAS_A / res_scale)
    ota_ratio = si["bias_iota_ua"] / OTA_BENCH_BIAS_A
    settings = dict(
        n_div=n_div,
        f_ref_hz=f_ref_hz,
        temperature_k=temperature_c + 273.15,
        c_d_f=si["conv_qd_pc"] / v_x_v,
        c_f_f=(si["conv_qd_pc"] - c_t_f * v_balance_v) / v_x_v,
        c_t_f=c_t_f,
        c_sum_f=c_sum_f,
        i_up_a=si["cp_up_ua"] * pump_ratio,
        i_dn_a=si["cp_dn_ua"] * pump_ratio,
        f_gbw_1_hz=si["li_sum_pf"] / (2 * math.pi * si["sum_recovery_ns"] * si["li_ci1_pf"])
        * ota_ratio,
        slew_1_v_per_s=si["ota1_slew_v_per_ns"] * ota_ratio,
        f_gbw_2_hz=si["ota2_gbw_mhz"] * ota_ratio,
        slew_2_v_per_s=si["ota2_slew_v_per_ns"] * ota_ratio,
        conv_charge_table=table,
        **damping,
    )
    for key, (name, _) in REQUIRED_FIGURES.items():
        if name is not None:
            settings[name] = si[key]
    if table is not None:
        # the bench prints k's size; the table's own slope carries its sign
        settings["k_conv_c_per_s"] = table_slope_c_per_s(table)
    return LoopParams(**settings)
