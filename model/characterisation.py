# ==============================================================================
# characterisation.py        Load and check the block characterisation
# ==============================================================================

import json
import math
from types import SimpleNamespace

import numpy as np


class CharacterisationError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

def _get(record, path):
    value = record
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise CharacterisationError(f"field '{path}' is missing")
        value = value[key]
    return value


def number(record, path):
    value = _get(record, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CharacterisationError(f"field '{path}' is not a finite number: {value!r}")
    return float(value)


def series(record, path, length=None, minimum=2):
    value = _get(record, path)
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise CharacterisationError(f"field '{path}' is not a list of numbers") from None
    if array.ndim != 1:
        raise CharacterisationError(f"field '{path}' is not a flat list")
    if length is not None and array.size != length:
        raise CharacterisationError(f"field '{path}' has {array.size} values, expected {length}")
    if array.size < minimum:
        raise CharacterisationError(f"field '{path}' has {array.size} values, expected at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise CharacterisationError(f"field '{path}' holds a NaN or an infinite value")
    return array


def rising(array, path, strict=True):
    step = np.diff(array)
    if np.any(step <= 0 if strict else step < 0):
        where = int(np.argmax(step <= 0 if strict else step < 0))
        raise CharacterisationError(f"field '{path}' does not rise at index {where + 1}")


def text(record, path):
    value = _get(record, path)
    if not isinstance(value, str):
        raise CharacterisationError(f"field '{path}' is not text")
    return value


# ------------------------------------------------------------------------------
# Loader
# ------------------------------------------------------------------------------

# A DC sweep can dip by solver noise where the amplifier limits. Dips below this
# are flattened, anything larger fails as a non-monotonic curve.
AMP_DC_NOISE_V = 1e-6


def load(path):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: not JSON ({error})") from None
    return parse(record)


def parse(record):
    if not isinstance(record, dict):
        raise CharacterisationError("the characterisation is not a JSON object")
    c = SimpleNamespace()

    # conditions
    c.corner = text(record, "corner")
    c.process = text(record, "process")
    for name in ("vdd_v", "temp_c", "rspread", "cspread", "wire_scale", "ui_ps", "dt_ps"):
        setattr(c, name, number(record, name))
    if c.ui_ps <= 0 or c.dt_ps <= 0:
        raise CharacterisationError("ui_ps and dt_ps must be positive")
    c.samples_per_ui = int(round(c.ui_ps / c.dt_ps))
    if abs(c.samples_per_ui * c.dt_ps - c.ui_ps) > 1e-6 * c.ui_ps:
        raise CharacterisationError(f"ui_ps {c.ui_ps:g} is not a whole number of dt_ps {c.dt_ps:g}")

    # data path
    tail = 24 * c.samples_per_ui
    c.data_step_lead_ps = number(record, "data_step_lead_ps")
    c.data_step_v = series(record, "data_step_v", minimum=int(c.data_step_lead_ps / c.dt_ps) + tail)
    c.data_static_v = number(record, "data_static_v")
    c.fext_step_lead_ps = number(record, "fext_step_lead_ps")
    c.fext_step_v = {side: series(record, f"fext_step_v.{side}", minimum=int(c.fext_step_lead_ps / c.dt_ps) + tail)
                     for side in ("left", "right")}
    c.neighbour_swing_v = number(record, "neighbour_swing_v")
    c.clock_wave_v = series(record, "clock_wave_v", minimum=2 * 2 * c.samples_per_ui)
    if c.data_step_v[-1] <= c.data_step_v[0]:
        raise CharacterisationError("field 'data_step_v' does not step from low to high")

    # receiver amplifier
    c.amp_in_v = series(record, "amp_dc.in_v")
    c.amp_out_v = series(record, "amp_dc.out_v", length=c.amp_in_v.size)
    rising(c.amp_in_v, "amp_dc.in_v")
    if np.any(np.diff(c.amp_out_v) < -AMP_DC_NOISE_V) or c.amp_out_v[-1] <= c.amp_out_v[0]:
        raise CharacterisationError("field 'amp_dc.out_v' is not monotonic in amp_dc.in_v")
    c.amp_out_v = np.maximum.accumulate(c.amp_out_v)
    if c.amp_in_v[0] > -0.4 + 1e-6 or c.amp_in_v[-1] < 0.4 - 1e-6:
        raise CharacterisationError("field 'amp_dc.in_v' must span at least -0.4 to 0.4 V")
    c.amp_freq_hz = series(record, "amp_ac.freq_hz")
    rising(c.amp_freq_hz, "amp_ac.freq_hz")
    size = c.amp_freq_hz.size
    c.amp_gain = series(record, "amp_ac.gain_re", length=size) + 1j * series(record, "amp_ac.gain_im", length=size)
    if c.amp_freq_hz[0] <= 0:
        raise CharacterisationError("field 'amp_ac.freq_hz' must start above 0 Hz")

    # slicers
    c.trim_code_a = int(number(record, "trim_code_a"))
    c.trim_code_b = int(number(record, "trim_code_b"))
    c.residual_offset_mv = {side: number(record, f"residual_offset_mv.{side}") for side in "ab"}
    c.trim_lsb_mv = number(record, "trim_lsb_mv")
    c.sensitivity_mv = number(record, "sensitivity_mv")
    c.aperture_ps = number(record, "aperture_ps")
    c.sampling_ps = {side: number(record, f"sampling_ps.{side}") for side in "ab"}

    # slicer kick
    period = 2 * c.samples_per_ui
    c.kick = SimpleNamespace(
        spacing_ps=number(record, "kick.spacing_ps"),
        switch_a_ps=number(record, "kick.switch_a_ps"),
        switch_b_ps=number(record, "kick.switch_b_ps"),
        common_v=series(record, "kick.common_v", length=period),
        a_v=series(record, "kick.a_v", length=period),
        b_v=series(record, "kick.b_v", length=period),
        ab_v=series(record, "kick.ab_v", length=period),
        a_input=series(record, "kick.a_input", length=period),
        b_input=series(record, "kick.b_input", length=period),
        level_v=number(record, "kick.level_v"))
    if c.kick.level_v <= 0:
        raise CharacterisationError("field 'kick.level_v' must be positive")
    if not 0 < c.kick.spacing_ps < 2 * c.ui_ps:
        raise CharacterisationError("field 'kick.spacing_ps' must lie within one clock period")

    # clock path
    c.eye_phase_ps = number(record, "eye_phase_ps")
    c.deskew_delay_ps = series(record, "deskew_delay_ps", length=256)
    c.deskew_measured_codes = series(record, "deskew_measured_codes", minimum=1)
    c.deskew_method = text(record, "deskew_method")
    c.dcd_spacing_ps = series(record, "dcd_spacing_ps", length=16)
    c.dcd_code_measured = int(number(record, "dcd_code_measured"))
    c.spine_delay_ps = series(record, "spine_delay_ps", length=16)
    c.spine_high_loss_ps = series(record, "spine_high_loss_ps", length=16)
    c.clk_rx_high_ps = number(record, "clk_rx_high_ps")

    # drift
    c.skew_supply_vdd_v = series(record, "skew_vs_supply.vdd_v", length=3)
    c.skew_supply_ps = series(record, "skew_vs_supply.skew_ps", length=3)
    rising(c.skew_supply_vdd_v, "skew_vs_supply.vdd_v")
    c.skew_temp_c = series(record, "skew_vs_temp.temp_c")
    c.skew_temp_ps = series(record, "skew_vs_temp.skew_ps", length=c.skew_temp_c.size)
    rising(c.skew_temp_c, "skew_vs_temp.temp_c")
    if c.skew_temp_c[0] > -40 or c.skew_temp_c[-1] < 125:
        raise CharacterisationError("field 'skew_vs_temp.temp_c' must span -40 to 125 C")

    # optional eye against supply
    c.eye_vs_supply = None
    if "eye_vs_supply" in record:
        vdd = series(record, "eye_vs_supply.vdd_v")
        rising(vdd, "eye_vs_supply.vdd_v")
        c.eye_vs_supply = SimpleNamespace(
            vdd_v=vdd,
            data_static_v=series(record, "eye_vs_supply.data_static_v", length=vdd.size),
            amp_limit_v=series(record, "eye_vs_supply.amp_limit_v", length=vdd.size))
    return c
