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
# the time, so the tables cap the error at one half.

TINY          = 1e-30
DCD_CODES     = 16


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
    """Ones against trim code and the offset at the model's trim code, per side.

    A bit's slicer sits at its residual offset at the characterisation's found
    code. A forced offset (mV at code 0) replaces that, and the residual is
    then the threshold left at the code the calibration settles on.
    """
    found = {"a": c.trim_code_a, "b": c.trim_code_b}
    trims = {}
    for side in "ab":
        if (bit.index, side) in forced:
            raw = forced[(bit.index, side)]
            ones = ones_share(c, raw, 0)
            code = trim_code(ones)
            trims[side] = (clean(ones), code, raw + code * c.trim_lsb_mv)
        else:
            ones = ones_share(c, bit.offset_mv[side], found[side])
            trims[side] = (clean(ones), trim_code(ones), bit.offset_mv[side])
    return trims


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

    header = (f"bit {bit.index}, cal_en high, threshold rising {state.c.trim_lsb_mv:g} mV a code\n"
              "code  ones_a  ones_b")
    np.savetxt(folder / f"trim_b{bit.index:02d}.txt", np.column_stack([TRIM_CODES, trims["a"][0], trims["b"][0]]),
               fmt=["%4d", "%12.5e", "%12.5e"], header=header)


def write_set(folder, name, temp_c, c, entries):
    """entries: (state, code, dcd, trims) of every bit in the set."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, code, dcd, _ = entries[0]
    lines = ["# name  temp_c  ui_ps  code  dcd (first bit), then the model's codes of every bit",
             f"{name} {temp_c:g} {c.ui_ps:g} {code} {dcd}"]
    for state, code, dcd, trims in entries:
        write_bit(folder, state, trims)
        lines.append(f"bit {state.bit.index} code {code} dcd {dcd} trim_a {trims['a'][1]} trim_b {trims['b'][1]}")
    (folder / "set.txt").write_text("\n".join(lines) + "\n")


def ramp_temperatures(step_c):
    first, last = float(training.RAMP_TEMPS_C[0]), float(training.RAMP_TEMPS_C[-1])
    if step_c <= 0:
        raise TableError("the ramp step must be positive")
    temps = list(np.arange(first, last + 1e-9, step_c))
    if temps[-1] < last - 1e-9:
        temps.append(last)
    return temps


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


def export(c, directory, ramp_step_c=None, move=None, offsets=()):
    """Nominal set, and the ramp and move sets when asked. move is
    (bit, ps a step, steps). Returns the names of the sets written."""
    directory = Path(directory)
    forced = dict(parse_offset(each) for each in offsets)
    bits = [adjusted(c, bit, forced) for bit in training.population(c)]
    if move is not None:
        index, step_ps, steps = move
        if not 0 <= index < training.BITS or steps < 1 or not np.isfinite(step_ps):
            raise TableError("a move set needs a bit 0..15, a finite step and at least one step")
    if ramp_step_c is not None:
        temps = ramp_temperatures(ramp_step_c)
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

    # one bit's trace skew growing step by step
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
