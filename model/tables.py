# ==============================================================================
# tables.py                  Per-bit response tables for the logic bench
# ==============================================================================

from pathlib import Path
from types import SimpleNamespace

import numpy as np

from model import budget, training
from model.training import TRIM_CODES, error_probability, ones_share


def write_tables(directory, c, result):
    """Errors against deskew code and ones against trim code, every bit.

    Error columns are estimated probabilities of one decision going wrong on
    the worst pattern, with the assumed noise and jitter, at the trained dcd.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    codes = np.arange(c.deskew_delay_ps.size)
    summary = ["# bit  deskew_code  dcd_code  trace_skew_ps  offset_a_mv  offset_b_mv  duty_ps"]

    for bit in result.bits:
        if bit.index not in result.codes:
            continue
        code, dcd, state = result.codes[bit.index]
        error_a = error_probability(state, state.offset_a(codes), bit.offset_mv["a"])
        error_b = error_probability(state, state.offset_b(codes, dcd), bit.offset_mv["b"])
        rows = np.column_stack([codes, c.deskew_delay_ps, error_a, error_b])
        header = (f"bit {bit.index}, dcd {dcd}, estimate with {budget.NOISE_RMS_MV:g} mV rms noise and "
                  f"{budget.JITTER_RMS_PS:g} ps rms jitter\ncode  delay_ps  error_a  error_b")
        np.savetxt(directory / f"deskew_bit{bit.index:02d}.txt", rows, fmt=["%4d", "%9.3f", "%10.3e", "%10.3e"],
                   header=header)

        ones_a = ones_share(c, bit.offset_mv["a"], c.trim_code_a)
        ones_b = ones_share(c, bit.offset_mv["b"], c.trim_code_b)
        header = (f"bit {bit.index}, cal_en high, threshold rising {c.trim_lsb_mv:g} mV a code\n"
                  "code  ones_a  ones_b")
        np.savetxt(directory / f"trim_bit{bit.index:02d}.txt", np.column_stack([TRIM_CODES, ones_a, ones_b]),
                   fmt=["%4d", "%8.5f", "%8.5f"], header=header)

        summary.append(f"{bit.index:5d}  {code:11d}  {dcd:8d}  {bit.skew_ps:13.2f}  {bit.offset_mv['a']:11.2f}"
                       f"  {bit.offset_mv['b']:11.2f}  {bit.duty_ps:7.2f}")
    (directory / "codes.txt").write_text("\n".join(summary) + "\n")


# ------------------------------------------------------------------------------
# Table sets of the logic bench
# ------------------------------------------------------------------------------
# A set is one folder of plain tables for one condition, read by the logic
# testbench's lane stand-ins. Offsets are unfolded: slicer A decides the
# symbol round(offset_a_ps / UI) after its own, and slicer B likewise with
# offset_a_ps + shift_ps. Probabilities below TINY are written as 0, so the
# testbench never reads a subnormal number.
#
# The model's error is that of the worst pattern, which reaches 1 where the
# eye is closed. On random data a slicer sampling the crossing is right half
# the time, so the tables cap the error at one half. The stand-ins work the
# error out themselves from the eye and the threshold at the logic's trim
# code, and the error columns stay as the model's own figures at its codes.

TINY          = 1e-30
DCD_CODES     = 16
EYE_SPAN_PS   = 70.0    # either side of the eye centre
EYE_STEP_PS   = 0.25


class TableError(ValueError):
    pass


def clean(values):
    values = np.asarray(values, dtype=float)
    return np.where(values < TINY, 0.0, values)


def decision_error(state, offsets_ps, offset_mv):
    return clean(np.minimum(error_probability(state, offsets_ps, offset_mv), 0.5))


def trim_code(ones):
    """Code whose share of ones is nearest one half, by the calibration's
    rule: the lowest code with at most half ones, or the code below it when
    that one is nearer half. A curve with no crossing gives its failing end."""
    ones = np.asarray(ones, dtype=float)
    if ones[0] <= 0.5:
        return int(TRIM_CODES[0])
    if ones[-1] > 0.5:
        return int(TRIM_CODES[-1])
    high = int(np.argmax(ones <= 0.5))
    if abs(ones[high - 1] - 0.5) < abs(ones[high] - 0.5):
        high -= 1
    return int(TRIM_CODES[high])


def slicer_trims(c, bit, forced):
    """Per side: ones against trim code, the model's trim code, the residual
    offset there and the threshold in traffic against trim code (mV).

    A bit's slicer sits at its residual offset at the characterisation's found
    code. A forced offset (mV at code 0) replaces that, and the residual is
    then the threshold left at the code the calibration settles on.

    The threshold in traffic is the residual at the model's trim code and
    moves one LSB a code from there. For bits 1 to 15 it differs from the
    threshold with cal_en, because their residual at the bound is the part of
    the offset that the calibration does not see.
    """
    found = {"a": c.trim_code_a, "b": c.trim_code_b}
    trims = {}
    for side in "ab":
        if (bit.index, side) in forced:
            raw = forced[(bit.index, side)]
            ones = ones_share(c, raw, 0)
            code = trim_code(ones)
            residual = raw + code * c.trim_lsb_mv
        else:
            ones = ones_share(c, bit.offset_mv[side], found[side])
            code = trim_code(ones)
            residual = bit.offset_mv[side]
        threshold = residual + (TRIM_CODES - code) * c.trim_lsb_mv
        trims[side] = (clean(ones), code, residual, threshold)
    return trims


def eye_contour(eye):
    """Time from the eye centre, top and bottom (mV) on the fine grid.

    The grid holds every point of the model's own grid, so a straight line
    between its points gives the model's interpolation exactly.
    """
    offsets = eye.time_ps - eye.centre_ps
    inside = np.flatnonzero(np.abs(offsets) <= EYE_SPAN_PS)
    if inside.size < 2 or offsets[inside[0]] > -0.5 * EYE_SPAN_PS or offsets[inside[-1]] < 0.5 * EYE_SPAN_PS:
        raise TableError("the eye does not cover the sampling range either side of its centre")
    count = int(round((offsets[inside[-1]] - offsets[inside[0]]) / EYE_STEP_PS)) + 1
    times = offsets[inside[0]] + EYE_STEP_PS * np.arange(count)
    top = np.interp(times, offsets, eye.top) * 1e3
    bottom = np.interp(times, offsets, eye.bottom) * 1e3
    return times, top, bottom


def unfolded_a(state, codes):
    return state.deskew[codes] + state.condition.sampling_ps["a"] - state.centre_ps


def dcd_shift(state):
    """Slicer B's offset less slicer A's, against dcd, less one UI."""
    return state.spacing_ps + state.condition.sampling_ps["b"] - state.condition.sampling_ps["a"] - state.ui


def write_bit(folder, state, trims):
    bit = state.bit
    codes = np.arange(state.deskew.size)
    error_a = decision_error(state, state.offset_a(codes), trims["a"][2])
    error_b = [decision_error(state, state.offset_b(codes, dcd), trims["b"][2]) for dcd in range(DCD_CODES)]
    rows = np.column_stack([codes, state.deskew, unfolded_a(state, codes), error_a] + error_b)
    header = (f"bit {bit.index}, trace skew {bit.skew_ps:.3f} ps, offsets {trims['a'][2]:.3f} and {trims['b'][2]:.3f} mV, "
              f"estimate with {budget.NOISE_RMS_MV:g} mV rms noise and {budget.JITTER_RMS_PS:g} ps rms jitter\n"
              "code  delay_ps  offset_a_ps  error_a  error_b at dcd 0..15")
    np.savetxt(folder / f"deskew_b{bit.index:02d}.txt", rows,
               fmt=["%4d", "%9.3f", "%9.3f"] + ["%10.3e"] * (1 + DCD_CODES), header=header)

    header = f"bit {bit.index}, offset_b_ps = offset_a_ps + shift_ps\ndcd  shift_ps"
    np.savetxt(folder / f"dcd_b{bit.index:02d}.txt", np.column_stack([np.arange(DCD_CODES), dcd_shift(state)]),
               fmt=["%3d", "%9.3f"], header=header)

    header = (f"bit {bit.index}, share of ones with cal_en high and threshold in traffic, both rising "
              f"{state.c.trim_lsb_mv:g} mV a code\ncode  ones_a  ones_b  threshold_a_mv  threshold_b_mv")
    rows = np.column_stack([TRIM_CODES, trims["a"][0], trims["b"][0], trims["a"][3], trims["b"][3]])
    np.savetxt(folder / f"trim_b{bit.index:02d}.txt", rows, fmt=["%4d", "%12.5e", "%12.5e", "%10.4f", "%10.4f"],
               header=header)

    times, top, bottom = eye_contour(state.eye)
    header = f"bit {bit.index}, worst 1 and worst 0 at the slicer input\ntime_ps  top_mv  bottom_mv"
    np.savetxt(folder / f"eye_b{bit.index:02d}.txt", np.column_stack([times, top, bottom]),
               fmt=["%9.3f", "%10.5f", "%10.5f"], header=header)


def write_set(folder, name, temp_c, c, entries):
    """entries: (state, code, dcd, trims) of every bit in the set."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, code, dcd, _ = entries[0]
    lines = ["# name  temp_c  ui_ps  code  dcd (first bit), the slicers' assumed figures, then the model's codes",
             f"{name} {temp_c:g} {c.ui_ps:g} {code} {dcd}",
             f"slicer sensitivity_mv {c.sensitivity_mv:.4f} noise_mv {budget.NOISE_RMS_MV:.4f} "
             f"jitter_ps {budget.JITTER_RMS_PS:.4f}"]
    for state, code, dcd, trims in entries:
        write_bit(folder, state, trims)
        lines.append(f"bit {state.bit.index} code {code} dcd {dcd} trim_a {trims['a'][1]} trim_b {trims['b'][1]}")
    (folder / "set.txt").write_text("\n".join(lines) + "\n")


def parse_offset(text):
    """BIT:SIDE:MV of a forced slicer offset."""
    parts = text.split(":")
    if len(parts) != 3 or parts[1] not in ("a", "b"):
        raise TableError(f"offset '{text}' is not BIT:SIDE:MV with SIDE a or b")
    try:
        bit, value = int(parts[0]), float(parts[2])
    except ValueError:
        raise TableError(f"offset '{text}' is not BIT:SIDE:MV") from None
    if not 0 <= bit < training.BITS or not np.isfinite(value):
        raise TableError(f"offset '{text}' names no bit or no finite offset")
    return (bit, parts[1]), value


def adjusted(c, bit, forced):
    """The bit at its own residual offsets, with its trim tables."""
    trims = slicer_trims(c, bit, forced)
    bit = SimpleNamespace(**vars(bit))
    bit.offset_mv = {side: trims[side][2] for side in "ab"}
    return bit, trims


def trained(state, trims, forced, present=None):
    """(state, code, dcd, trims) of one bit. A bit with a forced offset may
    find no window, and is then given code and dcd -1."""
    try:
        code, dcd = state.train(present=present)
    except training.TrainingError:
        if not any((state.bit.index, side) in forced for side in "ab"):
            raise
        code, dcd = -1, -1
    return state, code, dcd, trims


def export(c, directory, ramp_step_c=None, move=None, offsets=(), ramp_start=None):
    """Nominal set, and the ramp and move sets when asked. move is
    (bit, ps a step, steps), and a negative step makes the skew fall. The
    ramp runs from ramp_start, cold (the default) or hot, to the other end.
    Returns the names of the sets written."""
    directory = Path(directory)
    if ramp_start is not None and ramp_step_c is None:
        raise TableError("a ramp start needs a ramp step")
    ramp_start = "cold" if ramp_start is None else ramp_start
    forced = dict(parse_offset(each) for each in offsets)
    bits = [adjusted(c, bit, forced) for bit in training.population(c)]
    if move is not None:
        index, step_ps, steps = move
        if not 0 <= index < training.BITS or steps < 1 or not np.isfinite(step_ps) or step_ps == 0:
            raise TableError("a move set needs a bit 0..15, a finite step other than 0 and at least one step")
    if ramp_step_c is not None:
        try:
            temps = training.ramp_temperatures(ramp_step_c, ramp_start)
        except training.TrainingError as error:
            raise TableError(str(error)) from None
    names = []

    # nominal
    eye = training.responses(c).eye
    entries = [trained(training.Slice(c, bit, eye=eye), trims, forced) for bit, trims in bits]
    write_set(directory / "nominal", "nominal", c.temp_c, c, entries)
    names.append("nominal")
    nominal = [entry[1] for entry in entries]

    # temperature ramp at the corner's supply, retrained from the code before
    if ramp_step_c is not None:
        cache = {}
        states = [training.ramp_states(c, bit, cache) for bit, _ in bits]
        present = [None] * len(bits)
        for number, temp in enumerate(temps):
            entries = []
            for (bit, trims), state_at in zip(bits, states):
                entry = trained(state_at(temp), trims, forced, present[bit.index])
                if entry[1] >= 0:
                    present[bit.index] = entry[1]
                entries.append(entry)
            name = f"ramp_{number:03d}"
            write_set(directory / name, name, temp, c, entries)
            names.append(name)

    # one bit's trace skew growing or falling step by step
    if move is not None:
        original, trims = bits[index]
        code = nominal[index]
        for step in range(steps):
            bit = SimpleNamespace(**vars(original))
            bit.skew_ps = original.skew_ps + (step + 1) * step_ps
            entry = trained(training.Slice(c, bit, eye=eye), trims, forced, code if code >= 0 else None)
            code = entry[1]
            name = f"move_{step:03d}"
            write_set(directory / name, name, c.temp_c, c, [entry])
            names.append(name)
    return names
