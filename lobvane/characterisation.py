# ==============================================================================
# characterisation.py        Block figures and the model's input file
# ==============================================================================

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from lobvane.waves import WaveError, crossings, read_wrdata


class CharacterisationError(ValueError):
    pass


PS = 1e-12


# ------------------------------------------------------------------------------
# Time series
# ------------------------------------------------------------------------------

def resample(time, value, start, length, dt):
    """Samples of value every dt from start over length (s), both ends kept."""
    count = int(round(length / dt)) + 1
    grid = start + dt * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1] * (1 + 1e-9):
        raise CharacterisationError(f"the record ({time[0] / PS:.0f} to {time[-1] / PS:.0f} ps) does not "
                                    f"cover {grid[0] / PS:.0f} to {grid[-1] / PS:.0f} ps")
    return np.interp(grid, time, value)


def step_crossing(time, value, after, lead):
    """50 % crossing of a low-to-high step: the first rising crossing after
    `after` of the level midway between the value `lead` before the step's
    zero crossing and the last value."""
    zeros = crossings(time, value, 0.0, +1)
    zeros = zeros[zeros > after]
    if zeros.size == 0:
        raise CharacterisationError(f"no rising zero crossing after {after / PS:.0f} ps")
    low = float(np.interp(zeros[0] - lead, time, value))
    high = float(value[-1])
    if high <= low:
        raise CharacterisationError(f"the step does not rise ({low * 1e3:.1f} mV to {high * 1e3:.1f} mV)")
    middle = 0.5 * (low + high)
    rising = crossings(time, value, middle, +1)
    rising = rising[rising > after]
    return float(rising[0]), low, high


def clock_wave(time, value, span, period):
    """The last stretch of SPAN that starts at a rising zero crossing, with
    the mean period of the crossings inside it."""
    zeros = crossings(time, value, 0.0, +1)
    usable = zeros[zeros + span <= time[-1] * (1 + 1e-9)]
    if usable.size == 0:
        raise CharacterisationError("no rising zero crossing a whole span before the end")
    start = usable[-1]
    inside = zeros[(zeros >= start) & (zeros <= start + span)]
    if inside.size < 2:
        raise CharacterisationError("fewer than two clock periods in the span")
    measured = float(np.mean(np.diff(inside)))
    if abs(measured - period) > 0.05 * period:
        raise CharacterisationError(f"clock period {measured / PS:.1f} ps, expected {period / PS:.1f} ps")
    return start, measured


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata table by name; a complex scale adds a column."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacterisationError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError:
        raise CharacterisationError(f"{path}: not a table of numbers") from None
    if table.shape[1] == len(names) + 1:
        table = np.delete(table, 1, axis=1)
    if table.shape[1] != len(names) or not np.isfinite(table).all():
        raise CharacterisationError(f"{path}: {table.shape[1]} columns for {len(names)} names, or a bad value")
    return {name: table[:, i] for i, name in enumerate(names)}, names[0]


def amp_dc(columns, scale):
    """Pad differential, slicer input differential and the source sweep,
    ordered by the pad differential, which must rise with the sweep."""
    sweep = columns[scale]
    pad = columns["v(rx_p)"] - columns["v(rx_n)"]
    out = columns["v(slp)"] - columns["v(sln)"]
    order = np.argsort(sweep)
    sweep, pad, out = sweep[order], pad[order], out[order]
    if np.any(np.diff(pad) <= 0):
        raise CharacterisationError("the pad differential does not rise with the sweep")
    if np.any(np.diff(out) <= 0):
        raise CharacterisationError("the slicer input is not monotonic in the pad differential")
    return sweep, pad, out


def slope_at_zero(x, y):
    index = int(np.argmin(np.abs(x)))
    index = min(max(index, 1), len(x) - 2)
    return float((y[index + 1] - y[index - 1]) / (x[index + 1] - x[index - 1]))


def bandwidth(freq, gain):
    """-3 dB frequency against the gain at the lowest frequency."""
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude < magnitude[0] / math.sqrt(2))
    if below.size == 0:
        raise CharacterisationError("the gain does not fall 3 dB within the sweep")
    i = below[0]
    return float(np.interp(magnitude[0] / math.sqrt(2), [magnitude[i], magnitude[i - 1]], [freq[i], freq[i - 1]]))


# ------------------------------------------------------------------------------
# Slicer thresholds
# ------------------------------------------------------------------------------

def threshold(time, data, clock, output, start, vdd):
    """Slicer threshold on a rising input ramp, V, and half the ramp step at
    the turn. Each rising clock edge samples data there; its decision is the
    output at the next falling edge, which must be resolved to within 20 % of
    a rail. The decisions must turn from 0 to 1 exactly once."""
    rises = crossings(time, clock, 0.5 * vdd, +1)
    falls = crossings(time, clock, 0.5 * vdd, -1)
    rises = rises[rises > start]
    inputs, decisions = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        level = float(np.interp(later[0], time, output))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise CharacterisationError(f"decision after {rise / PS:.0f} ps not resolved ({level:.3f} V)")
        inputs.append(float(np.interp(rise, time, data)))
        decisions.append(int(level > 0.5 * vdd))
    if len(decisions) < 4:
        raise CharacterisationError(f"only {len(decisions)} decisions after {start / PS:.0f} ps")
    decisions = np.array(decisions)
    turns = np.flatnonzero(np.diff(decisions) != 0)
    if turns.size != 1 or decisions[0] != 0:
        raise CharacterisationError(f"decisions do not turn from 0 to 1 once: {''.join(map(str, decisions))}")
    low, high = inputs[turns[0]], inputs[turns[0] + 1]
    if high <= low:
        raise CharacterisationError("the input does not rise across the turn")
    return 0.5 * (low + high), 0.5 * (high - low)


# ------------------------------------------------------------------------------
# Clock tree and skew
# ------------------------------------------------------------------------------

def next_after(edges, times):
    """The first edge after each time."""
    index = np.searchsorted(edges, times, side="right")
    if np.any(index >= edges.size):
        raise CharacterisationError("an edge has no later edge to pair with")
    return edges[index]


def tree_figures(time, root, branches, start, vdd):
    """Delay from each rising root edge after start to the branch's next
    rising edge, and the high time the branch loses against the root, both
    averaged over the root's whole pulses."""
    level = 0.5 * vdd
    root_rise = crossings(time, root, level, +1)
    root_fall = crossings(time, root, level, -1)
    root_rise = root_rise[(root_rise > start)]
    root_rise = root_rise[root_rise < root_fall[-1]] if root_fall.size else root_rise[:0]
    if root_rise.size < 2:
        raise CharacterisationError("fewer than two whole root pulses after the start")
    root_high = next_after(root_fall, root_rise) - root_rise
    delays, losses = [], []
    for branch in branches:
        rise = crossings(time, branch, level, +1)
        fall = crossings(time, branch, level, -1)
        usable = root_rise[root_rise < rise[-1]] if rise.size else root_rise[:0]
        if usable.size < 1:
            raise CharacterisationError("a branch has no rising edge after a root edge")
        branch_rise = next_after(rise, usable)
        keep = branch_rise < (fall[-1] if fall.size else -np.inf)
        if not keep.any():
            raise CharacterisationError("a branch has no whole pulse")
        branch_high = next_after(fall, branch_rise[keep]) - branch_rise[keep]
        delays.append(float(np.mean(branch_rise - usable)))
        losses.append(float(np.mean(root_high[:len(usable)][keep] - branch_high)))
    return delays, losses, float(np.mean(root_high))


def unwrap(delay, period, expect):
    """delay plus the whole number of periods that brings it nearest expect."""
    return delay + period * round((expect - delay) / period)


def clock_delay(time, pad, clock, start, period, expect, vdd):
    pad_rise = crossings(time, pad, 0.0, +1)
    clock_rise = crossings(time, clock, 0.5 * vdd, +1)
    clock_rise = clock_rise[clock_rise > start]
    if clock_rise.size < 2 or pad_rise.size < 2:
        raise CharacterisationError("too few clock edges for the clock path delay")
    delays = []
    for edge in clock_rise:
        before = pad_rise[pad_rise < edge]
        if before.size:
            delays.append(unwrap(edge - before[-1], period, expect))
    delays = np.array(delays)
    if np.ptp(delays) > 0.2 * period:
        raise CharacterisationError(f"clock path delays spread over {np.ptp(delays) / PS:.1f} ps")
    return float(np.mean(delays))


def data_delay(time, pad, slicer, step):
    pad_zero = crossings(time, pad, 0.0, +1)
    pad_zero = pad_zero[pad_zero > step - 50 * PS]
    if pad_zero.size == 0:
        raise CharacterisationError("the data pads do not cross zero after the step")
    slicer_zero = crossings(time, slicer, 0.0, +1)
    slicer_zero = slicer_zero[slicer_zero > pad_zero[0] - 20 * PS]
    if slicer_zero.size == 0:
        raise CharacterisationError("the slicer input does not cross zero after the step")
    return float(slicer_zero[0] - pad_zero[0])


# ------------------------------------------------------------------------------
# Tables by superposition
# ------------------------------------------------------------------------------

def superpose(points, bits):
    """Table over all 2**bits codes from code 0 and every single-bit code,
    each set bit adding its own measured step. Returns the table and the
    largest |built - measured| over the other measured codes (None without)."""
    if 0 not in points:
        raise CharacterisationError("code 0 is not measured")
    missing = [1 << k for k in range(bits) if (1 << k) not in points]
    if missing:
        raise CharacterisationError(f"single-bit codes not measured: {missing}")
    steps = np.array([points[1 << k] - points[0] for k in range(bits)])
    codes = np.arange(1 << bits)
    table = points[0] + ((codes[:, None] >> np.arange(bits)) & 1) @ steps
    basis = {0} | {1 << k for k in range(bits)}
    others = [code for code in points if code not in basis]
    for code in others:
        if not 0 <= code < (1 << bits):
            raise CharacterisationError(f"code {code} is out of range")
    error = max((abs(table[code] - points[code]) for code in others), default=None)
    return table, error


def interpolate_table(points, count):
    """Table over codes 0 .. count-1, linear between measured codes, which
    must include both ends."""
    if 0 not in points or count - 1 not in points:
        raise CharacterisationError(f"codes 0 and {count - 1} must both be measured")
    codes = np.array(sorted(points))
    return np.interp(np.arange(count), codes, [points[code] for code in codes])


def clock_tables(rows, middle_dcd=8):
    """Deskew and dcd tables from rows of (code, dcd, delay, spacing).

    The ck delay does not depend on dcd, which only loads the ckb branch, so
    every row gives a delay point. The spacing moves a little with the code,
    so each row off the middle dcd is moved to code 0 along the spacing that
    the middle-dcd rows give against the code."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise CharacterisationError("rows need code, dcd, delay and spacing")
    delays = {}
    for code, _, delay, _ in rows:
        if int(code) in delays:
            raise CharacterisationError(f"code {int(code)} measured twice")
        delays[int(code)] = delay
    middle = rows[rows[:, 1] == middle_dcd]
    if middle.shape[0] < 2 or 0 not in middle[:, 0]:
        raise CharacterisationError(f"need code 0 and another code at dcd {middle_dcd}")
    order = np.argsort(middle[:, 0])
    drift = np.interp(rows[:, 0], middle[order, 0], middle[order, 3]) - np.interp(0, middle[order, 0], middle[order, 3])
    spacings = {}
    for (code, dcd, _, spacing), moved in zip(rows, drift):
        if dcd == middle_dcd and code != 0:
            continue
        if int(dcd) in spacings:
            raise CharacterisationError(f"dcd {int(dcd)} measured twice")
        spacings[int(dcd)] = spacing - moved
    return delays, spacings


def scaled_tables(rows, deskew, dcd):
    """Deskew and dcd tables at another condition from a few measured points.

    rows hold code, dcd, delay and spacing at codes 0 and 255 and at dcd 0 and
    15 on code 0. Every step of the nominal deskew table is scaled by the
    ratio of the measured span from code 0 to 255 to the nominal span, and
    every dcd step by the same ratio over dcd 0 to 15. Returns both tables
    and the two scales."""
    rows = np.asarray(rows, dtype=float)
    deskew = np.asarray(deskew, dtype=float)
    dcd = np.asarray(dcd, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise CharacterisationError("rows need code, dcd, delay and spacing")
    last_code, last_dcd = deskew.size - 1, dcd.size - 1

    def point(code, dcd_code, column):
        match = rows[(rows[:, 0] == code) & (rows[:, 1] == dcd_code)]
        if match.shape[0] != 1:
            raise CharacterisationError(f"code {code} at dcd {dcd_code} is measured {match.shape[0]} times, "
                                        "expected once")
        return float(match[0, column])

    starts = rows[rows[:, 0] == 0]
    if starts.shape[0] < 1:
        raise CharacterisationError("code 0 is not measured")
    start = float(np.mean(starts[:, 2]))
    end = float(rows[rows[:, 0] == last_code][:, 2].mean()) if np.any(rows[:, 0] == last_code) else None
    if end is None:
        raise CharacterisationError(f"code {last_code} is not measured")
    nominal_span = deskew[-1] - deskew[0]
    if nominal_span <= 0 or end <= start:
        raise CharacterisationError("the deskew span does not rise from code 0 to the last code")
    deskew_scale = (end - start) / nominal_span
    low, high = point(0, 0, 3), point(0, last_dcd, 3)
    nominal_range = dcd[-1] - dcd[0]
    if nominal_range == 0 or (high - low) * nominal_range <= 0:
        raise CharacterisationError("the dcd range does not run the nominal way")
    dcd_scale = (high - low) / nominal_range
    return start + (deskew - deskew[0]) * deskew_scale, low + (dcd - dcd[0]) * dcd_scale, deskew_scale, dcd_scale


# ------------------------------------------------------------------------------
# Slicer aperture
# ------------------------------------------------------------------------------

FLICKER_STEPS = 3


def aperture(time, data, clock, output, start, threshold, ui, vdd):
    """Aperture of a slicer from a pulse swept against its clock.

    Near each rising clock edge after start the slicer input carries one
    pulse above threshold. Its offset is the middle of the time it spends
    above threshold, less the edge's 50 % crossing, and its decision is the
    output one UI after the edge. The decisions must read 0, then 1, then 0
    over the offsets. An ideal sampler would decide 1 over exactly the
    pulse's width above threshold, so the aperture is the span of ones less
    that width. Returns (aperture, centre of the span, pulse width), s."""
    edges = crossings(time, clock, 0.5 * vdd, +1)
    edges = edges[edges > start]
    rises = crossings(time, data, threshold, +1)
    falls = crossings(time, data, threshold, -1)
    if rises.size == 0:
        raise CharacterisationError("the input never rises through the threshold")
    edges = edges[(edges > rises[0] - 0.45 * ui) & (edges < rises[-1] + 0.45 * ui)]
    offsets, decisions, widths = [], [], []
    for edge in edges:
        if edge + ui > time[-1]:
            break
        near = rises[np.abs(rises - edge) < 0.45 * ui]
        if near.size != 1:
            raise CharacterisationError(f"{near.size} pulses rise through the threshold near the edge at "
                                        f"{edge / PS:.1f} ps, expected one")
        later = falls[falls > near[0]]
        if later.size == 0 or later[0] - near[0] > 0.45 * ui:
            raise CharacterisationError(f"the pulse near the edge at {edge / PS:.1f} ps does not fall back")
        level = float(np.interp(edge + ui, time, output))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise CharacterisationError(f"decision after {edge / PS:.0f} ps not resolved ({level:.3f} V)")
        offsets.append(0.5 * (near[0] + later[0]) - edge)
        widths.append(later[0] - near[0])
        decisions.append(int(level > 0.5 * vdd))
    if len(decisions) < 8:
        raise CharacterisationError(f"only {len(decisions)} pulses near clock edges after {start / PS:.0f} ps")
    order = np.argsort(offsets)
    offsets = np.asarray(offsets)[order]
    decisions = np.asarray(decisions)[order]
    ones = np.flatnonzero(decisions)
    pattern = "".join(map(str, decisions))
    if ones.size == 0 or ones[0] == 0 or ones[-1] == decisions.size - 1:
        raise CharacterisationError(f"decisions over the offsets are not 0, then 1, then 0: {pattern}")

    # A pulse that lands on the clock edge itself can flip a decision back for
    # up to three steps beside either end of the span; the span then runs from
    # the outermost ones, which counts the doubt against the aperture.
    inner = np.flatnonzero(decisions[ones[0]:ones[-1] + 1] == 0) + ones[0]
    if np.any((inner - ones[0] > FLICKER_STEPS) & (ones[-1] - inner > FLICKER_STEPS)):
        raise CharacterisationError(f"decisions over the offsets are not 0, then 1, then 0: {pattern}")
    left = 0.5 * (offsets[ones[0] - 1] + offsets[ones[0]])
    right = 0.5 * (offsets[ones[-1]] + offsets[ones[-1] + 1])
    width = float(np.mean(widths))
    if np.ptp(widths) > 0.1 * width:
        raise CharacterisationError(f"the pulse widths spread over {np.ptp(widths) / PS:.1f} ps")
    span = right - left
    if span <= width:
        raise CharacterisationError(f"the span of ones ({span / PS:.1f} ps) is not wider than the pulse "
                                    f"({width / PS:.1f} ps)")
    return span - width, 0.5 * (left + right), width


# ------------------------------------------------------------------------------
# Fields file to JSON
# ------------------------------------------------------------------------------

def number(text):
    if re.fullmatch(r"[-+]?\d+", text):
        return int(text)
    value = float(text)
    if not math.isfinite(value):
        raise CharacterisationError(f"not a finite number: {text}")
    return value


def read_list(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such file")
    values = [number(word) for word in path.read_text().split()]
    if not values:
        raise CharacterisationError(f"{path}: empty list")
    return values


def assemble(text, folder="."):
    """Fields as nested dicts. Lines are 'name = value' (a number, or a
    string in double quotes), 'name[] = v1 v2 ...' or 'name[] @ file'; a dot
    in a name nests it."""
    result = {}
    for number_, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([\w.]+)(\[\])?\s*([=@])\s*(.*?)\s*", line)
        if not match:
            raise CharacterisationError(f"line {number_}: cannot read '{line}'")
        name, is_list, kind, body = match.groups()
        try:
            if kind == "@":
                if not is_list:
                    raise CharacterisationError("a file gives a list, write name[]")
                value = read_list(Path(folder) / body)
            elif is_list:
                value = [number(word) for word in body.split()]
                if not value:
                    raise CharacterisationError("empty list")
            elif body.startswith('"') and body.endswith('"') and len(body) >= 2:
                value = body[1:-1]
            else:
                value = number(body)
        except (CharacterisationError, ValueError) as error:
            raise CharacterisationError(f"line {number_} ({name}): {error}") from None
        keys = name.split(".")
        place = result
        for key in keys[:-1]:
            place = place.setdefault(key, {})
            if not isinstance(place, dict):
                raise CharacterisationError(f"line {number_}: {name} nests under a value")
        if keys[-1] in place:
            raise CharacterisationError(f"line {number_}: {name} given twice")
        place[keys[-1]] = value
    return result


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_list(path, values, digits=7):
    Path(path).write_text("".join(f"{value:.{digits}g}\n" for value in values))


def command_step(args):
    waves = read_wrdata(args.waves, args.stop_ps * PS)
    value = waves[args.plus] - waves[args.minus]
    lead, dt = args.lead_ps * PS, args.dt_ps * PS
    if args.at_ps is not None:
        at = args.at_ps * PS
        low, high = float(np.interp(at - lead, waves.time, value)), float(value[-1])
    elif args.after_ps is not None:
        at, low, high = step_crossing(waves.time, value, args.after_ps * PS, lead)
    else:
        raise CharacterisationError("give --at-ps or --after-ps")
    samples = resample(waves.time, value, at - lead, lead + args.length_ps * PS, dt)
    write_list(args.out, samples)
    print(f"crossing_ps = {at / PS:.2f}")
    print(f"low_v = {low:.6f}")
    print(f"high_v = {high:.6f}")


def command_clock_wave(args):
    waves = read_wrdata(args.waves, args.stop_ps * PS)
    value = waves[args.plus] - waves[args.minus]
    start, period = clock_wave(waves.time, value, args.span_ps * PS, args.period_ps * PS)
    write_list(args.out, resample(waves.time, value, start, args.span_ps * PS, args.dt_ps * PS))
    print(f"clock_period_ps = {period / PS:.3f}")


def command_amp_dc(args):
    columns, scale = read_table(args.table)
    sweep, pad, out = amp_dc(columns, scale)
    write_list(args.in_out, pad)
    write_list(args.out_out, out)
    print(f"pad_gain = {slope_at_zero(pad, out):.4f}")
    print(f"source_gain = {slope_at_zero(2 * sweep, out):.4f}")
    print(f"out_limit_mv = {1e3 * min(-out[0], out[-1]):.2f}")


def command_amp_ac(args):
    columns, scale = read_table(args.table)
    freq, gain = columns[scale], columns["gain_re"] + 1j * columns["gain_im"]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise CharacterisationError("frequencies do not rise from above zero")
    write_list(f"{args.out}_freq_hz.txt", freq)
    write_list(f"{args.out}_gain_re.txt", gain.real)
    write_list(f"{args.out}_gain_im.txt", gain.imag)
    print(f"gain_low = {abs(gain[0]):.4f}")
    print(f"bandwidth_ghz = {bandwidth(freq, gain) / 1e9:.3f}")


def command_threshold(args):
    waves = read_wrdata(args.waves, args.stop_ps * PS)
    data = waves["v(slp)"] - waves["v(sln)"]
    for slicer, clock in (("a", "v(ck)"), ("b", "v(ckb)")):
        level, half_step = threshold(waves.time, data, waves[clock], waves[f"v(q{slicer})"],
                                     args.from_ps * PS, args.vdd)
        print(f"threshold_{slicer}_mv = {level * 1e3:.3f}")
        print(f"resolution_{slicer}_mv = {half_step * 1e3:.3f}")


def command_spine(args):
    waves = read_wrdata(args.waves, args.stop_ps * PS)
    period = args.period_ps * PS
    start = waves.time[-1] - 2.2 * period
    branches = [waves["v(ck_b0)"]] + [waves[f"v(xrx_clock.ck_b{b})"] for b in range(1, 16)]
    delays, losses, high = tree_figures(waves.time, waves["v(xrx_clock.ck)"], branches, start, args.vdd)
    write_list(args.delay_out, [delay / PS for delay in delays])
    write_list(args.loss_out, [loss / PS for loss in losses])
    pad = waves["v(rx_cp)"] - waves["v(rx_cn)"]
    root = clock_delay(waves.time, pad, waves["v(ck_b0)"], start, period, 0.5 * period, args.vdd)
    print(f"clk_rx_high_ps = {high / PS:.3f}")
    print(f"pad_to_root_ps = {root / PS:.3f}")
    print(f"spine_delay_max_ps = {max(delays) / PS:.3f}")


def command_skew(args):
    waves = read_wrdata(args.waves, args.stop_ps * PS)
    period = args.period_ps * PS
    pad = waves["v(rx_cp)"] - waves["v(rx_cn)"]
    start = waves.time[-1] - 2.2 * period
    clock = clock_delay(waves.time, pad, waves["v(xrx.ck)"], start, period, args.expect_ps * PS, args.vdd)
    data = data_delay(waves.time, waves["v(rx_dp)"] - waves["v(rx_dn)"],
                      waves["v(xrx.slp)"] - waves["v(xrx.sln)"], args.step_ps * PS)
    print(f"clock_ps = {clock / PS:.3f}")
    print(f"data_ps = {data / PS:.3f}")
    print(f"skew_ps = {(clock - data) / PS:.3f}")


def command_clock_tables(args):
    try:
        rows = np.loadtxt(args.rows, ndmin=2)
    except ValueError:
        raise CharacterisationError(f"{args.rows}: not a table of numbers") from None
    delays, spacings = clock_tables(rows)
    table, error = superpose(delays, 8)
    write_list(args.deskew_out, table)
    write_list(args.dcd_out, interpolate_table(spacings, 16))
    print(f"deskew_check_error_ps = {error:.3f}" if error is not None else "deskew_check_error_ps = 0")
    for code in sorted(delays):
        print(f"delay_at_{code} = {table[code]:.3f}")
    print(f"dcd_codes = {len(spacings)}")


def command_scaled_tables(args):
    try:
        rows = np.loadtxt(args.rows, ndmin=2)
    except (ValueError, OSError):
        raise CharacterisationError(f"{args.rows}: not a table of numbers") from None
    deskew, dcd, deskew_scale, dcd_scale = scaled_tables(rows, read_list(args.deskew), read_list(args.dcd))
    write_list(args.deskew_out, deskew)
    write_list(args.dcd_out, dcd)
    print(f"deskew_scale = {deskew_scale:.4f}")
    print(f"dcd_scale = {dcd_scale:.4f}")


def command_aperture(args):
    waves = read_wrdata(args.waves, args.stop_ps * PS)
    data = waves["v(slp)"] - waves["v(sln)"]
    ui = args.ui_ps * PS
    for slicer, clock, level in (("a", "v(ck)", args.threshold_a_mv), ("b", "v(ckb)", args.threshold_b_mv)):
        size, centre, width = aperture(waves.time, data, waves[clock], waves[f"v(q{slicer})"],
                                       args.from_ps * PS, level * 1e-3, ui, args.vdd)
        print(f"aperture_{slicer}_ps = {size / PS:.2f}")
        print(f"centre_{slicer}_ps = {centre / PS:.2f}")
        print(f"pulse_width_{slicer}_ps = {width / PS:.2f}")
    print(f"pulse_width_ps = {width / PS:.2f}")


def command_assemble(args):
    fields = Path(args.fields)
    if not fields.is_file():
        raise CharacterisationError(f"{fields}: no such file")
    result = assemble(fields.read_text(), fields.parent)
    Path(args.out).write_text(json.dumps(result, indent=1) + "\n")
    print(f"fields = {len(result)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.characterisation")
    commands = parser.add_subparsers(dest="command", required=True)

    def waves_command(name, run, help_text):
        command = commands.add_parser(name, help=help_text)
        command.add_argument("--waves", required=True)
        command.add_argument("--stop-ps", type=float, required=True)
        command.set_defaults(run=run)
        return command

    step = waves_command("step", command_step, "step response sampled from before its crossing")
    step.add_argument("--plus", required=True)
    step.add_argument("--minus", required=True)
    step.add_argument("--at-ps", type=float, help="reference crossing, ps")
    step.add_argument("--after-ps", type=float, help="find the step's own crossing after this time, ps")
    step.add_argument("--lead-ps", type=float, required=True)
    step.add_argument("--length-ps", type=float, required=True)
    step.add_argument("--dt-ps", type=float, default=1.0)
    step.add_argument("--out", required=True)

    wave = waves_command("clock-wave", command_clock_wave, "last clock periods from a rising crossing")
    wave.add_argument("--plus", required=True)
    wave.add_argument("--minus", required=True)
    wave.add_argument("--span-ps", type=float, required=True)
    wave.add_argument("--period-ps", type=float, default=250.0)
    wave.add_argument("--dt-ps", type=float, default=1.0)
    wave.add_argument("--out", required=True)

    dc = commands.add_parser("amp-dc", help="static transfer of the amplifier")
    dc.add_argument("--table", required=True)
    dc.add_argument("--in-out", required=True)
    dc.add_argument("--out-out", required=True)
    dc.set_defaults(run=command_amp_dc)

    ac = commands.add_parser("amp-ac", help="small-signal gain of the amplifier")
    ac.add_argument("--table", required=True)
    ac.add_argument("--out", required=True, help="prefix of the three list files")
    ac.set_defaults(run=command_amp_ac)

    ramp = waves_command("threshold", command_threshold, "slicer thresholds on a rising ramp")
    ramp.add_argument("--from-ps", type=float, required=True)
    ramp.add_argument("--vdd", type=float, required=True)

    spine = waves_command("spine", command_spine, "branch delays and high-time losses of the spine")
    spine.add_argument("--vdd", type=float, required=True)
    spine.add_argument("--period-ps", type=float, default=250.0)
    spine.add_argument("--delay-out", required=True)
    spine.add_argument("--loss-out", required=True)

    skew = waves_command("skew", command_skew, "clock path minus data path delay")
    skew.add_argument("--vdd", type=float, required=True)
    skew.add_argument("--period-ps", type=float, default=250.0)
    skew.add_argument("--step-ps", type=float, required=True, help="time of the data pads' step")
    skew.add_argument("--expect-ps", type=float, required=True, help="clock delay to unwrap towards")

    table = commands.add_parser("clock-tables", help="deskew and dcd tables from clock sweep rows")
    table.add_argument("--rows", required=True, help="rows of code, dcd, delay and spacing")
    table.add_argument("--deskew-out", required=True)
    table.add_argument("--dcd-out", required=True)
    table.set_defaults(run=command_clock_tables)

    scaled = commands.add_parser("scaled-tables", help="deskew and dcd tables at another condition")
    scaled.add_argument("--rows", required=True, help="rows of code, dcd, delay and spacing")
    scaled.add_argument("--deskew", required=True, help="nominal deskew table")
    scaled.add_argument("--dcd", required=True, help="nominal dcd table")
    scaled.add_argument("--deskew-out", required=True)
    scaled.add_argument("--dcd-out", required=True)
    scaled.set_defaults(run=command_scaled_tables)

    opening = waves_command("aperture", command_aperture, "aperture of both slicers from a swept pulse")
    opening.add_argument("--from-ps", type=float, required=True)
    opening.add_argument("--ui-ps", type=float, default=125.0)
    opening.add_argument("--vdd", type=float, required=True)
    opening.add_argument("--threshold-a-mv", type=float, required=True)
    opening.add_argument("--threshold-b-mv", type=float, required=True)

    fields = commands.add_parser("assemble", help="characterisation JSON from a fields file")
    fields.add_argument("--fields", required=True)
    fields.add_argument("--out", required=True)
    fields.set_defaults(run=command_assemble)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (CharacterisationError, WaveError, OSError, KeyError) as error:
        print(f"lobvane.characterisation: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
