# ------------------------------------------------------------------------------
# report.py  Model figures for the sign-off rows
# ------------------------------------------------------------------------------
from . import loops, noise, timedomain
from .numeric import minus_3db_hz

# The reference pin's transfer follows the inner loop: read it up to 100 MHz,
# under the step's own Nyquist frequency (f_ref / 2)
PIN_F_HIGH_HZ = 100e6


def rows(params, figures):
    """Loop figures, with jitter_ps and jitter_<source>_ps from the block runs' figures.

    The signed-off rows are measured on the edge model by injection: inner_bw
    by phase modulation on the converter's REF packets (outer loop open),
    ring suppression by phase modulation at the ring (both loops closed), the
    outer loop from a step in the PFD's REF phase alone. The s-domain values
    follow under *_sdomain names, and the margins from the s-domain alone.

    sum_recovery_model_ns is SUM's recovery in the model with a packet's C_D on
    SUM, to set beside the converter bench's sum_recovery_ns (no packet), and
    ota1_gbw_step_mhz OTA1's bandwidth from that recovery, beside ota1_gbw_mhz.

    The jitter transfer from the reference pin (the PFD's REF and the
    converter's REF packets stepped together) is printed for the datasheet,
    its -3 dB and peaking on the edge model. net_slope_per_us is the net
    signed charge slope at lock over the packet, the converter's local slope
    and the damping pump's mean current together; damp_share_pct the damping
    current as a share of f_ref Q_D.

    A noise source without its block run raises (noise.jitter_by_source)
    rather than report a jitter with a source left out; it is checked first,
    before the slow injection runs.
    """
    jitter = noise.jitter_by_source(params, figures)
    inner = timedomain.inner_bw_injected_hz(params)
    step = timedomain.outer_step(params)
    outer = timedomain.outer_bw_hz(params, step)
    pin = timedomain.outer_step(params, pin=True)
    result = {
        "inner_bw_mhz": inner / 1e6,
        "outer_bw_mhz": outer / 1e6,
        "outer_peaking_db": timedomain.outer_peaking_db(params, step),
        "bw_ratio": inner / outer,
        "ring_suppression_1mhz_db": timedomain.ring_suppression_injected_db(params, 1e6),
        "inner_bw_sdomain_mhz": loops.inner_bw_hz(params) / 1e6,
        "outer_bw_sdomain_mhz": loops.outer_bw_hz(params) / 1e6,
        "outer_peaking_sdomain_db": loops.outer_peaking_db(params),
        "ring_suppression_1mhz_sdomain_db": loops.ring_suppression_db(params, 1e6),
        "inner_peaking_db": loops.inner_peaking_db(params),
        "inner_phase_margin_deg": loops.inner_phase_margin_deg(params),
        "outer_phase_margin_deg": loops.outer_phase_margin_deg(params),
        "ota1_beta": params.beta_1,
        "sum_recovery_model_ns": params.t_sum_model_s * 1e9,
        "ota1_gbw_step_mhz": params.f_gbw_1_hz / 1e6,
        "net_slope_per_us": params.net_slope_per_s * 1e-6,
        "damp_share_pct": 100 * params.i_damp_a / (params.f_ref_hz * params.k_prime_c),
        "ref_transfer_bw_mhz": timedomain.outer_bw_hz(params, pin, f_high_hz=PIN_F_HIGH_HZ) / 1e6,
        "ref_transfer_peaking_db": timedomain.outer_peaking_db(params, pin,
                                                              f_high_hz=PIN_F_HIGH_HZ),
        "ref_transfer_bw_sdomain_mhz": minus_3db_hz(
            lambda f: loops.reference_transfer(params, f), loops.F_LOW_HZ, PIN_F_HIGH_HZ) / 1e6,
    }
    result.update(jitter)
    # OTA1's input noise at 1 MHz (its devices and offset trim together, from
    # the noise_front run) beside its share, and the converter's equivalent
    # gain N f_ref C_T / Q_D, the figure the thesis's 40 MHz/V compares with
    if "noise_ota1_input_nv_rthz" not in figures:
        raise noise.ParamError("OTA1's input noise (noise_front's noise_ota1_input_nv_rthz) "
                               "is missing")
    result["jitter_ota1_input_nv_rthz"] = float(figures["noise_ota1_input_nv_rthz"])
    result["k_oeq_mhz_per_v"] = params.k_oeq_hz_per_v / 1e6
    return result
