# ------------------------------------------------------------------------------
# report.py  Model figures for the sign-off rows
# ------------------------------------------------------------------------------
from . import loops, noise


def rows(params):
    """Loop figures; jitter_ps and jitter_<source>_ps when noise inputs are given.

    sum_recovery_model_ns is SUM's recovery that OTA1's GBW and feedback factor
    give, to set beside the converter bench's sum_recovery_ns.

    A partial set of noise inputs raises rather than report a jitter with a
    source left out.
    """
    inner = loops.inner_bw_hz(params)
    outer = loops.outer_bw_hz(params)
    result = {
        "inner_bw_mhz": inner / 1e6,
        "outer_bw_mhz": outer / 1e6,
        "outer_peaking_db": loops.outer_peaking_db(params),
        "bw_ratio": inner / outer,
        "ring_suppression_1mhz_db": loops.ring_suppression_db(params, 1e6),
        "inner_peaking_db": loops.inner_peaking_db(params),
        "inner_phase_margin_deg": loops.inner_phase_margin_deg(params),
        "outer_phase_margin_deg": loops.outer_phase_margin_deg(params),
        "ota1_beta": params.beta_1,
        "sum_recovery_model_ns": params.t_sum_model_s * 1e9,
    }
    if params.noise_inputs_present:
        result.update(noise.jitter_by_source(params))
    return result
