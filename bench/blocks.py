# ------------------------------------------------------------------------------
# blocks.py  Model bench: every block measured, the loop model fitted
# ------------------------------------------------------------------------------
"""Measures each block at the corner, fits the loop model and prints its rows.

Every measurement is a transistor-level run of that block (schematic, with
estimated wire loads); the rows inner_bw_mhz and the rest come from the model
fitted to them.
"""

import ring_div
import inner
import outer

from model import params as model_params
from model import report as model_report


RING_RUN = "ring: ring_vco alone, every band at both control ends, transistors"
CONVERTER_RUN = "converter: fv_conv with vref and loop_int in lock at 250 MHz, transistors"


def measure_ring_and_converter(corner, folder, emit):
    """The two block runs the loop's presets come from."""
    ring = ring_div.measure_ring(corner, folder / "ring")
    emit(ring, RING_RUN)
    kvco_max_hz = ring["ring_kvco_max_ghz_per_v"] * 1e9
    converter = inner.measure_converter(corner, folder / "converter", kvco_hz_per_v=kvco_max_hz)
    emit(converter, CONVERTER_RUN)
    return {**ring, **converter}


def measure_all(corner, folder, emit, given=None):
    """Every block run and the model's rows; given holds ring and converter runs made already."""
    figures = dict(given) if given else measure_ring_and_converter(corner, folder, emit)

    kvco = {"kvco_hz_per_v": figures["ring_kvco_max_ghz_per_v"] * 1e9}
    for name, function, options, run in [
        ("divider", ring_div.measure_divider, {},
         "divider: divider driven at up to 1.1 x the top band, transistors"),
        ("ota", inner.measure_ota, {}, "ota: ota alone, ac, noise and power, transistors"),
        ("vbuf", inner.measure_vbuf, {}, "vbuf: vbuf alone, offset, noise and power, transistors"),
        ("loop_int", inner.measure_loop_int, {}, "loop_int: filter ac fit, transistors"),
        ("pfd_pump", outer.measure_pfd_pump, {},
         "pfd_pump: pfd and cpump, dc sweep and phase steps, transistors"),
        ("vt_ripple", outer.measure_vt_ripple, kvco,
         "vt_ripple: pfd, cpump and lf_outer in lock, transistors"),
        ("bias", outer.measure_bias, {}, "bias: bias alone into 0.35 V loads, transistors"),
        ("ctrl_mon", outer.measure_ctrl_mon, {}, "ctrl_mon: slow ramp of V_CTRL, transistors"),
        ("refbuf", outer.measure_refbuf, {},
         "refbuf: 50 Ohm source with 30 ps edges, transistors"),
    ]:
        result = function(corner, folder / name, **options)
        emit(result, run)
        figures.update(result)

    # The noise inputs go to the model all together or not at all; until the ring's
    # phase noise is measured the jitter rows are not computed.
    noise = model_params.NOISE_FIGURES
    complete = all(key in figures for key in noise)
    inputs = {k: v for k, v in figures.items() if complete or k not in noise}
    # OTA1 drives its integrating capacitor: its bandwidth into 20 pF is the one
    # that lags the loop, not the lightly loaded figure.
    inputs["ota_gbw_mhz"] = figures["ota_gbw_20pf_mhz"]
    params = model_params.from_figures(inputs, corner.res_scale, corner.cap_scale, corner.temp)
    rows = model_report.rows(params)
    emit(rows, "model: loop model fitted to the block runs above at this corner")
    figures.update(rows)
    figures["_params"] = params
    return figures
