# ------------------------------------------------------------------------------
# params.py  Loop parameters, nominal and from block benches
# ------------------------------------------------------------------------------
"""Parameters of the two loops, in SI units.

Names follow the loop equations of the closed-loop V/F (Hafez, *Low-Noise
Monolithic Frequency Synthesizers for Wireless Transceivers*, chapter 5). The
noise inputs are optional as a group: a jitter estimate refuses to run while
any of them is missing.
"""

import math
from dataclasses import dataclass, fields, replace

BOLTZMANN_J_PER_K = 1.380649e-23

# Outer filter design values (lf_outer), scaled by the corner's res/cap factors
LF_R_OHM = 7.0e3
LF_C1_F = 300e-12
LF_C2_F = 5e-12

NOISE_FIELDS = (
    "ota1_noise_v_rthz",
    "vbuf_vt_noise_v_rthz",
    "vbuf_vx_noise_v_rthz",
    "ring_l_1mhz_dbc_hz",
    "ring_flicker_corner_hz",
    "cp_noise_a_rthz",
    "cp_on_fraction",
    "r_2_ohm",
    "r_z_ohm",
    "ref_floor_dbc_hz",
    "pfd_floor_dbc_hz",
    "outbuf_floor_dbc_hz",
)


class ParamError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParams:
    # channel
    n_div: int
    f_ref_hz: float
    temperature_k: float

    # ring
    k_o_hz_per_v: float
    v_ctrl0_v: float

    # converter
    c_d_f: float
    c_f_f: float
    c_t_f: float
    v_x_v: float
    t_sample_s: float

    # loop_int
    c_i1_f: float
    tau_2_s: float
    tau_z_s: float
    f_ripple_hz: float
    f_gbw_hz: float

    # pfd, pump and outer filter
    i_up_a: float
    i_dn_a: float
    t_reset_s: float
    r_ohm: float
    c1_f: float
    c2_f: float

    # noise inputs
    ota1_noise_v_rthz: float | None = None
    vbuf_vt_noise_v_rthz: float | None = None
    vbuf_vx_noise_v_rthz: float | None = None
    ring_l_1mhz_dbc_hz: float | None = None
    ring_flicker_corner_hz: float | None = None
    cp_noise_a_rthz: float | None = None
    cp_on_fraction: float | None = None
    r_2_ohm: float | None = None
    r_z_ohm: float | None = None
    ref_floor_dbc_hz: float | None = None
    pfd_floor_dbc_hz: float | None = None
    outbuf_floor_dbc_hz: float | None = None

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if value is None and item.name in NOISE_FIELDS:
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParamError(f"{item.name} must be a number, not {value!r}")
            if math.isnan(value):
                raise ParamError(f"{item.name} is NaN")
        positive = ("f_ref_hz", "temperature_k", "k_o_hz_per_v", "c_d_f", "c_f_f", "c_t_f",
                    "v_x_v", "c_i1_f", "tau_2_s", "tau_z_s", "f_ripple_hz", "f_gbw_hz",
                    "i_up_a", "i_dn_a", "r_ohm", "c1_f", "c2_f")
        for name in positive:
            if not getattr(self, name) > 0:
                raise ParamError(f"{name} must be positive, not {getattr(self, name)!r}")
        if self.n_div < 1 or int(self.n_div) != self.n_div:
            raise ParamError(f"n_div must be a positive integer, not {self.n_div!r}")
        if self.t_sample_s < 0 or self.t_reset_s < 0:
            raise ParamError("t_sample_s and t_reset_s must not be negative")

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
    def i_cp_a(self):
        return 0.5 * (self.i_up_a + self.i_dn_a)

    @property
    def noise_inputs_present(self):
        return [name for name in NOISE_FIELDS if getattr(self, name) is not None]

    @property
    def noise_inputs_missing(self):
        return [name for name in NOISE_FIELDS if getattr(self, name) is None]

    def with_changes(self, **changes):
        return replace(self, **changes)

    def acquisition_gear(self):
        """Acquisition gear of the outer loop: I_cp x 4 and R / 2."""
        return replace(self, i_up_a=4 * self.i_up_a, i_dn_a=4 * self.i_dn_a, r_ohm=self.r_ohm / 2)

    def scaled(self, res_scale=1.0, cap_scale=1.0, k_o_factor=1.0, temperature_k=None):
        """The plan's parameters moved to a corner's passive spread.

        Capacitors scale by cap_scale and resistors by res_scale, so every RC time
        constant scales by both. Bias currents come from a V/R reference and scale
        as 1/res_scale, and so does an OTA's GBW (gm over a fixed device load).
        The packet delay tracks the OTA's settling, 1/GBW.
        """
        rc = res_scale * cap_scale
        changes = dict(
            k_o_hz_per_v=self.k_o_hz_per_v * k_o_factor,
            c_d_f=self.c_d_f * cap_scale,
            c_f_f=self.c_f_f * cap_scale,
            c_t_f=self.c_t_f * cap_scale,
            c_i1_f=self.c_i1_f * cap_scale,
            tau_2_s=self.tau_2_s * rc,
            tau_z_s=self.tau_z_s * rc,
            f_ripple_hz=self.f_ripple_hz / rc,
            f_gbw_hz=self.f_gbw_hz / res_scale,
            t_sample_s=self.t_sample_s * res_scale,
            i_up_a=self.i_up_a / res_scale,
            i_dn_a=self.i_dn_a / res_scale,
            r_ohm=self.r_ohm * res_scale,
            c1_f=self.c1_f * cap_scale,
            c2_f=self.c2_f * cap_scale,
        )
        if self.r_2_ohm is not None:
            changes["r_2_ohm"] = self.r_2_ohm * res_scale
        if self.r_z_ohm is not None:
            changes["r_z_ohm"] = self.r_z_ohm * res_scale
        if temperature_k is not None:
            changes["temperature_k"] = temperature_k
        return replace(self, **changes)


def nominal(n_div=19, with_noise=True):
    """The plan's values at the typical corner, N = 19 (4.75 GHz).

    The noise inputs here are planning values (the budgets the block designs aim
    at), not measurements. A jitter figure made from them is a planning estimate.
    """
    c_d_f = 20e-12
    params = LoopParams(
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
        c_i1_f=40e-12,
        tau_2_s=28e-9,
        tau_z_s=58e-9,
        f_ripple_hz=60e6,
        f_gbw_hz=300e6,
        i_up_a=5e-6,
        i_dn_a=5e-6,
        t_reset_s=80e-12,
        r_ohm=LF_R_OHM,
        c1_f=LF_C1_F,
        c2_f=LF_C2_F,
    )
    if not with_noise:
        return params
    return replace(
        params,
        ota1_noise_v_rthz=3e-9,
        vbuf_vt_noise_v_rthz=5e-9,
        vbuf_vx_noise_v_rthz=5e-9,
        ring_l_1mhz_dbc_hz=-85.0,
        ring_flicker_corner_hz=1e6,
        cp_noise_a_rthz=2e-12,
        cp_on_fraction=0.03,
        # C_I2 = 10 pF: tau_2 = 28 ns and tau_z = 58 ns
        r_2_ohm=2.8e3,
        r_z_ohm=5.8e3,
        ref_floor_dbc_hz=-150.0,
        pfd_floor_dbc_hz=-150.0,
        outbuf_floor_dbc_hz=-155.0,
    )


# Bench figure -> (field, factor to SI)
REQUIRED_FIGURES = {
    "ring_kvco_4g75_ghz_per_v": ("k_o_hz_per_v", 1e9),
    "conv_qd_pc": (None, 1e-12),
    "conv_qf_pc": (None, 1e-12),
    "conv_qt_pc": (None, 1e-12),
    "conv_vx_mv": ("v_x_v", 1e-3),
    "conv_vt_mv": (None, 1e-3),
    "conv_delay_ns": ("t_sample_s", 1e-9),
    "li_ci1_pf": ("c_i1_f", 1e-12),
    "li_tau2_ns": ("tau_2_s", 1e-9),
    "li_tauz_ns": ("tau_z_s", 1e-9),
    "li_ripple_pole_mhz": ("f_ripple_hz", 1e6),
    "ota_gbw_mhz": ("f_gbw_hz", 1e6),
    "cp_up_ua": ("i_up_a", 1e-6),
    "cp_dn_ua": ("i_dn_a", 1e-6),
}

NOISE_FIGURES = {
    "ota_noise_nv_rthz": ("ota1_noise_v_rthz", 1e-9),
    "vbuf_vt_noise_nv_rthz": ("vbuf_vt_noise_v_rthz", 1e-9),
    "vbuf_vx_noise_nv_rthz": ("vbuf_vx_noise_v_rthz", 1e-9),
    "ring_l1mhz_dbc_hz": ("ring_l_1mhz_dbc_hz", 1.0),
    "ring_flicker_corner_mhz": ("ring_flicker_corner_hz", 1e6),
    "cp_noise_pa_rthz": ("cp_noise_a_rthz", 1e-12),
    "cp_on_pct": ("cp_on_fraction", 1e-2),
    "li_r2_kohm": ("r_2_ohm", 1e3),
    "li_rz_kohm": ("r_z_ohm", 1e3),
    "ref_floor_dbc_hz": ("ref_floor_dbc_hz", 1.0),
    "pfd_floor_dbc_hz": ("pfd_floor_dbc_hz", 1.0),
    "outbuf_floor_dbc_hz": ("outbuf_floor_dbc_hz", 1.0),
}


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


def from_figures(figures, res_scale, cap_scale, temperature_c, n_div=19, f_ref_hz=250e6,
                 v_ctrl0_v=0.35, t_reset_s=80e-12):
    """LoopParams from the block benches' figures at one corner.

    Every figure in REQUIRED_FIGURES must be present. The noise figures are all
    present or all absent; a partial set raises, naming what is missing. The
    outer filter is passive and not measured: its design values are scaled by
    the corner's res_scale and cap_scale. The converter's packet charges give
    C_D, C_F and C_T: Q_D and Q_F are taken at V_X, Q_T at the bench's V_T.
    """
    if not isinstance(figures, dict):
        raise ParamError(f"figures must be a dict, not {type(figures).__name__}")
    missing = [key for key in REQUIRED_FIGURES if key not in figures]
    if missing:
        raise ParamError("missing bench figures: " + ", ".join(missing))
    noise_given = [key for key in NOISE_FIGURES if key in figures]
    if noise_given and len(noise_given) != len(NOISE_FIGURES):
        absent = [key for key in NOISE_FIGURES if key not in figures]
        raise ParamError("noise figures incomplete, missing: " + ", ".join(absent))

    values = {key: _number(figures, key) for key in list(REQUIRED_FIGURES) + noise_given}
    v_x_v = values["conv_vx_mv"] * 1e-3
    v_t_v = values["conv_vt_mv"] * 1e-3
    if v_x_v <= 0 or v_t_v <= 0:
        raise ParamError("conv_vx_mv and conv_vt_mv must be positive")

    settings = dict(
        n_div=n_div,
        f_ref_hz=f_ref_hz,
        temperature_k=temperature_c + 273.15,
        v_ctrl0_v=v_ctrl0_v,
        t_reset_s=t_reset_s,
        c_d_f=values["conv_qd_pc"] * 1e-12 / v_x_v,
        c_f_f=values["conv_qf_pc"] * 1e-12 / v_x_v,
        c_t_f=values["conv_qt_pc"] * 1e-12 / v_t_v,
        r_ohm=LF_R_OHM * res_scale,
        c1_f=LF_C1_F * cap_scale,
        c2_f=LF_C2_F * cap_scale,
    )
    for key, (name, factor) in list(REQUIRED_FIGURES.items()) + list(NOISE_FIGURES.items()):
        if name is not None and key in values:
            settings[name] = values[key] * factor
    return LoopParams(**settings)
