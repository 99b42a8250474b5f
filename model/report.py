# ------------------------------------------------------------------------------
# report.py  Model figures for the sign-off rows
# ------------------------------------------------------------------------------
from . import loops, noise, timedomain


def rows(params):
    """Loop figures; jitter_ps and jitter_<source>_ps when noise inputs are given.

    The signed-off rows are measured on the edge model by injection: inner_bw
    by phase modulation on the converter's REF packets (outer loop open),
    ring suppression by phase modulation at the ring (both loops closed), the
    outer loop from a step in the PFD's REF phase alone. The s-domain values
    follow under *_sdomain names, and the margins from the s-domain alone.

    sum_recovery_model_ns is SUM's recovery in the model with a packet's C_D on
    SUM, to set beside the converter bench's sum_recovery_ns (no packet), and
    ota1_gbw_step_mhz OTA1's bandwidth from that recovery, beside ota1_gbw_mhz.

    A partial set of noise inputs raises rather than report a jitter with a
    source left out.
    """
    # a partial set of noise inputs raises here, before the slow injection runs
    jitter = noise.jitter_by_source(params) if params.noise_inputs_present else {}
    inner = timedomain.inner_bw_injected_hz(params)
    step = timedomain.outer_step(params)
    outer = timedomain.outer_bw_hz(params, step)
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
    }
    result.update(jitter)
    return result
