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

# Margin cases: static supplies at the corner's temperature, and the ends of
# the temperature ramp at the corner's supply
SUPPLY_POINTS_V   = (0.665, 0.700, 0.735)
TEMP_ENDS_C       = (-40.0, 125.0)
CLOCK_PERIOD_UI   = 2


def load(path, cases=True):
    try:
        with open(path) as handle:
            record = json.load(handle)
    except OSError as error:
        raise CharacterisationError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path}: not JSON ({error})") from None
    return parse(record, cases)


def blocks(record, prefix, c):
    """Fields that every condition carries, read under prefix."""
    b = SimpleNamespace()
    tail = 24 * c.samples_per_ui
    b.data_step_v = series(record, prefix + "data_step_v", minimum=int(c.data_step_lead_ps / c.dt_ps) + tail)
    if b.data_step_v[-1] <= b.data_step_v[0]:
        raise CharacterisationError(f"field '{prefix}data_step_v' does not step from low to high")
    b.data_static_v = number(record, prefix + "data_static_v")

    # receiver amplifier
    b.amp_in_v = series(record, prefix + "amp_dc.in_v")
    b.amp_out_v = series(record, prefix + "amp_dc.out_v", length=b.amp_in_v.size)
    rising(b.amp_in_v, prefix + "amp_dc.in_v")
    if np.any(np.diff(b.amp_out_v) < -AMP_DC_NOISE_V) or b.amp_out_v[-1] <= b.amp_out_v[0]:
        raise CharacterisationError(f"field '{prefix}amp_dc.out_v' is not monotonic in amp_dc.in_v")
    b.amp_out_v = np.maximum.accumulate(b.amp_out_v)
    if b.amp_in_v[0] > -0.4 + 1e-6 or b.amp_in_v[-1] < 0.4 - 1e-6:
        raise CharacterisationError(f"field '{prefix}amp_dc.in_v' must span at least -0.4 to 0.4 V")
    b.amp_freq_hz = series(record, prefix + "amp_ac.freq_hz")
    rising(b.amp_freq_hz, prefix + "amp_ac.freq_hz")
    size = b.amp_freq_hz.size
    b.amp_gain = (series(record, prefix + "amp_ac.gain_re", length=size)
                  + 1j * series(record, prefix + "amp_ac.gain_im", length=size))
    if b.amp_freq_hz[0] <= 0:
        raise CharacterisationError(f"field '{prefix}amp_ac.freq_hz' must start above 0 Hz")

    # slicers and clock path
    b.sampling_ps = {side: number(record, f"{prefix}sampling_ps.{side}") for side in "ab"}
    b.clock_root_ps = number(record, prefix + "clock_root_ps")
    b.data_path_ps = number(record, prefix + "data_path_ps")
    b.deskew_delay_ps = series(record, prefix + "deskew_delay_ps", length=256)
    b.dcd_spacing_ps = series(record, prefix + "dcd_spacing_ps", length=16)
    b.spine_delay_ps = series(record, prefix + "spine_delay_ps", length=16)
    b.spine_high_loss_ps = series(record, prefix + "spine_high_loss_ps", length=16)
    return b


def parse(record, cases=True):
    """The characterisation as a namespace. With cases, the supply and
    temperature conditions and the slicers' apertures must be there too."""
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

    # nominal blocks, also kept flat for the comparison with the lane
    c.data_step_lead_ps = number(record, "data_step_lead_ps")
    nominal = blocks(record, "", c)
    vars(c).update(vars(nominal))
    tail = 24 * c.samples_per_ui
    c.fext_step_lead_ps = number(record, "fext_step_lead_ps")
    c.fext_step_v = {side: series(record, f"fext_step_v.{side}", minimum=int(c.fext_step_lead_ps / c.dt_ps) + tail)
                     for side in ("left", "right")}
    c.neighbour_swing_v = number(record, "neighbour_swing_v")
    c.clock_wave_v = series(record, "clock_wave_v", minimum=2 * 2 * c.samples_per_ui)

    # slicers
    c.trim_code_a = int(number(record, "trim_code_a"))
    c.trim_code_b = int(number(record, "trim_code_b"))
    c.residual_offset_mv = {side: number(record, f"residual_offset_mv.{side}") for side in "ab"}
    c.trim_lsb_mv = number(record, "trim_lsb_mv")
    c.sensitivity_mv = number(record, "sensitivity_mv")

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
    c.deskew_measured_codes = series(record, "deskew_measured_codes", minimum=1)
    c.deskew_method = text(record, "deskew_method")
    c.dcd_code_measured = int(number(record, "dcd_code_measured"))
    c.clk_rx_high_ps = number(record, "clk_rx_high_ps")

    nominal.tag, nominal.vdd_v, nominal.temp_c = "nominal", c.vdd_v, c.temp_c
    c.conditions = [nominal]
    c.aperture_ps = None
    if cases:
        c.aperture_ps = {side: number(record, f"aperture_ps.{side}") for side in "ab"}
        if min(c.aperture_ps.values()) <= 0:
            raise CharacterisationError("field 'aperture_ps' must be positive")
        c.condition_method = text(record, "condition_method")
        table = _get(record, "condition")
        if not isinstance(table, dict):
            raise CharacterisationError("field 'condition' is not a table of conditions")
        for tag in table:
            condition = blocks(record, f"condition.{tag}.", c)
            condition.tag = tag
            condition.vdd_v = number(record, f"condition.{tag}.vdd_v")
            condition.temp_c = number(record, f"condition.{tag}.temp_c")
            c.conditions.append(condition)
        c.supply_conditions = [_find(c, vdd, c.temp_c) for vdd in SUPPLY_POINTS_V]
        c.temp_conditions = [_find(c, c.vdd_v, temp) for temp in TEMP_ENDS_C]

    # the clock root is known modulo a clock period
    period = CLOCK_PERIOD_UI * c.ui_ps
    for condition in c.conditions:
        condition.clock_root_ps -= period * round((condition.clock_root_ps - c.clock_root_ps) / period)
    return c


def _find(c, vdd_v, temp_c):
    matches = [each for each in c.conditions if abs(each.vdd_v - vdd_v) < 1e-6 and abs(each.temp_c - temp_c) < 1e-6]
    if len(matches) != 1:
        raise CharacterisationError(f"{len(matches)} conditions at {vdd_v:g} V and {temp_c:g} C, expected one")
    return matches[0]
