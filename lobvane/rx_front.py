# ==============================================================================
# rx_front.py                Measurements for the receiver front-end bench
# ==============================================================================

import argparse
import json
import math
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform and log files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (scale, value) pair per vector."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if rows.size == 0:
        raise MeasureError(f"{path} holds no data")
    if rows.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {rows.shape[1]} columns, expected {2 * len(names)}")
    scale = rows[:, 0]
    if len(scale) < 2 or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale is not increasing")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {"scale": scale}
    for k, name in enumerate(names):
        columns[name] = rows[:, 2 * k + 1]
    return columns


def read_raw_last(path):
    """Node voltages at the last point of an ngspice ASCII raw file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ASCII raw file") from None
    names, kinds = [], []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasureError(f"{path}: bad variable line '{line}'")
        names.append(fields[1])
        kinds.append(fields[2])
    numbers = " ".join(lines[values_at:]).split()
    points = len(numbers) // (count + 1)
    if points < 2 or len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: the value block is incomplete")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    result = {}
    for k, (name, kind) in enumerate(zip(names, kinds)):
        if kind != "voltage":
            continue
        name = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        result[name.lower()] = (table[-1, k], table[-1, k] - table[-2, k])
    return result


def log_values(text):
    """Every 'name = number' line of an ngspice log, later lines winning."""
    values = {}
    for name, number in re.findall(r"^[ \t]*(\w+)[ \t]*=[ \t]*([-+0-9.eE]+)(?:[ \t].*)?$", text, re.M):
        try:
            values[name.lower()] = float(number)
        except ValueError:
            continue
    return values


def log_value(values, name):
    key = name.lower()
    if key not in values or not math.isfinite(values[key]):
        raise MeasureError(f"measurement {name} is missing from the log")
    return values[key]


# ------------------------------------------------------------------------------
# Small-signal response
# ------------------------------------------------------------------------------

def gain_bandwidth(freq, gain):
    """Low-frequency gain and the -3 dB frequency, interpolated in log f."""
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if len(freq) < 2 or len(freq) != len(gain):
        raise MeasureError("gain and frequency differ in length or are too short")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency must be positive and increasing")
    low = gain[0]
    if not low > 0:
        raise MeasureError("no gain at the lowest frequency")
    corner = low / math.sqrt(2.0)
    below = np.nonzero(gain < corner)[0]
    if len(below) == 0:
        raise MeasureError("the response never falls 3 dB inside the sweep")
    k = below[0]
    if k == 0:
        raise MeasureError("the response is already 3 dB down at the first point")
    f0, f1 = math.log(freq[k - 1]), math.log(freq[k])
    g0, g1 = gain[k - 1], gain[k]
    return low, math.exp(f0 + (corner - g0) * (f1 - f0) / (g1 - g0))


# ------------------------------------------------------------------------------
# Edges and decisions
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction):
    """Times where value crosses level, +1 rising, -1 falling, 0 either."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    k = np.nonzero((above[:-1] < 0) != (above[1:] < 0))[0]
    if direction > 0:
        k = k[above[k] < 0]
    elif direction < 0:
        k = k[above[k] >= 0]
    fraction = above[k] / (above[k] - above[k + 1])
    return time[k] + fraction * (time[k + 1] - time[k])


def value_at(time, value, when):
    time = np.asarray(time, dtype=float)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the waveform")
    return float(np.interp(when, time, value))


def clock_to_q(time, clock, q, level):
    """Delay from each rising clock edge to the next q edge before the following clock edge."""
    edges = crossings(time, clock, level, +1)
    changes = crossings(time, q, level, 0)
    delays = []
    for k, edge in enumerate(edges):
        limit = edges[k + 1] if k + 1 < len(edges) else time[-1]
        after = changes[(changes > edge) & (changes < limit)]
        if len(after):
            delays.append(after[0] - edge)
    if not delays:
        raise MeasureError("q never changed after a clock edge")
    return np.array(delays)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def bisect_update(state, decisions, measured=None):
    """One bisection step per item. A true decision means the applied value is
    above the threshold, so the upper bound moves down to it."""
    count = len(state["lo"])
    if len(decisions) != count:
        raise MeasureError(f"{len(decisions)} decisions for {count} items")
    applied = bisect_next(state)
    for k in range(count):
        sample = [applied[k], applied[k] if measured is None else measured[k], bool(decisions[k])]
        state["samples"][k].append(sample)
        if decisions[k]:
            state["hi"][k] = applied[k]
        else:
            state["lo"][k] = applied[k]
    return state


def bisect_init(count, low, high):
    """Bounds are one number for every item or a list with one per item."""
    low = list(low) if isinstance(low, (list, tuple)) else [low] * count
    high = list(high) if isinstance(high, (list, tuple)) else [high] * count
    if len(low) != count or len(high) != count:
        raise MeasureError(f"bounds for {len(low)} and {len(high)} items, expected {count}")
    if any(not h > l for l, h in zip(low, high)):
        raise MeasureError("a search interval is empty")
    return {"lo": low, "hi": high, "samples": [[] for _ in range(count)]}


def bisect_next(state):
    return [(lo + hi) / 2.0 for lo, hi in zip(state["lo"], state["hi"])]


def bisect_threshold(samples):
    """Threshold in measured units from the closest pair of samples that
    decided differently, interpolated linearly in the applied value."""
    ones = [s for s in samples if s[2]]
    zeros = [s for s in samples if not s[2]]
    if not ones or not zeros:
        raise MeasureError("the search never saw both decisions")
    upper = min(ones, key=lambda s: s[0])
    lower = max(zeros, key=lambda s: s[0])
    if upper[0] <= lower[0]:
        raise MeasureError("decisions are not monotonic in the applied value")
    return (upper[1] + lower[1]) / 2.0


def bisect_bounds(samples):
    """Largest measured value that decided false and smallest that decided true."""
    failed = [s[1] for s in samples if not s[2]]
    passed = [s[1] for s in samples if s[2]]
    return (max(failed) if failed else float("nan"), min(passed) if passed else float("nan"))


def bisect_applied(state):
    return [(lo + hi) / 2.0 for lo, hi in zip(state["lo"], state["hi"])]


def code_search_init(low=-63, high=63):
    return {"lo": low, "hi": high, "checked": False, "decisions": {}}


def code_search_next(state):
    """Next signed trim code to try, or None when the search is done. The ends
    are tried first, so a search with no crossing is reported."""
    if not state["checked"]:
        for code in (state["lo"], state["hi"]):
            if str(code) not in state["decisions"]:
                return code
        return None
    if state["hi"] - state["lo"] <= 1:
        return None
    return (state["lo"] + state["hi"]) // 2


def code_search_update(state, code, decision):
    """A true decision (q high with no input) means the threshold is still
    below zero, so the code must rise."""
    state["decisions"][str(code)] = bool(decision)
    if not state["checked"]:
        low, high = str(state["lo"]), str(state["hi"])
        if low in state["decisions"] and high in state["decisions"]:
            if not state["decisions"][low] or state["decisions"][high]:
                raise MeasureError("no trim code crosses: the offset is outside the trim range")
            state["checked"] = True
        return state
    if decision:
        state["lo"] = code
    else:
        state["hi"] = code
    return state


def trim_words(code):
    """Words of the p and n gate DACs for a signed code. Both start from 64,
    and each step of the code raises the n word and lowers the p word by
    one, so their sum and the gates' common level stay fixed."""
    if not isinstance(code, int) or isinstance(code, bool) or not -63 <= code <= 63:
        raise MeasureError(f"trim code {code!r} is outside -63..63")
    return 64 - code, 64 + code


def code_bits(code):
    """Line levels tp0..tp6 then tn0..tn6 of a signed code, 1 for a high
    line. A positive code raises the n gate above the p gate and the
    threshold with it."""
    word_p, word_n = trim_words(code)
    return [(word_p >> k) & 1 for k in range(7)] + [(word_n >> k) & 1 for k in range(7)]


# Conductances of a gate DAC in units of the least line conductance, as in
# rx_slicer: Rtop 49k, Rbot 320k and the line resistors 20 Meg to 312.5k.
TRIM_TOP = 20e6 / 49e3
TRIM_BOTTOM = 20e6 / 320e3
TRIM_TOTAL = TRIM_TOP + TRIM_BOTTOM + 127


def trim_gate_levels(code, vdd):
    """DC voltages of gate_p and gate_n for a code, with ideal line levels."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd!r} is not positive")
    return tuple(vdd * (TRIM_TOP + word) / TRIM_TOTAL for word in trim_words(code))


def dac_summary(codes, thresholds):
    """Largest step between adjacent codes, mean step and range of a trim sweep."""
    order = np.argsort(codes)
    codes = np.asarray(codes)[order]
    values = np.asarray(thresholds, dtype=float)[order]
    if len(codes) < 2 or len(set(codes.tolist())) != len(codes):
        raise MeasureError("a trim sweep needs two or more distinct codes")
    steps = np.diff(values) / np.diff(codes)
    adjacent = np.diff(codes) == 1
    if not np.any(adjacent):
        raise MeasureError("the trim sweep has no pair of adjacent codes")
    return {
        "step_max": float(np.max(steps[adjacent])),
        "step_min": float(np.min(steps[adjacent])),
        "step_mean": float((values[-1] - values[0]) / (codes[-1] - codes[0])),
        "range_low": float(values[0]),
        "range_high": float(values[-1]),
        "monotonic": bool(np.all(np.diff(values) > 0)),
    }


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    if len(values) == 0:
        raise MeasureError("no value to judge")
    return max(values, key=abs)


def alternating_check(time, clock, q, vdiff, level, deadline, skip=1):
    """Pass when q holds the alternating decision (1 on even edges) at deadline
    after every clock edge past the first skip, and the half swing of the
    slicer input sampled just before those edges."""
    edges = crossings(time, clock, level, +1)[skip:]
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges to judge")
    passed = True
    highs, lows = [], []
    for k, edge in enumerate(edges, start=skip):
        expected = k % 2 == 0
        passed &= (value_at(time, q, edge + deadline) > level) == expected
        (highs if expected else lows).append(value_at(time, vdiff, edge - 5e-12))
    if not highs or not lows:
        raise MeasureError("the pattern did not alternate")
    return passed, (np.mean(highs) - np.mean(lows)) / 2.0


def sampling_margins(time, vdiff, clocks, level, skip=4):
    """Smallest time from a data crossing to a later sampling edge (early) and
    from a sampling edge to the next crossing (late)."""
    data = crossings(time, vdiff, 0.0, 0)
    early, late = [], []
    for clock in clocks:
        for edge in crossings(time, clock, level, +1)[skip:]:
            before = data[data < edge]
            after = data[data > edge]
            if len(before):
                early.append(edge - before[-1])
            if len(after):
                late.append(after[0] - edge)
    if not early or not late:
        raise MeasureError("no data crossing around the sampling edges")
    return min(early), min(late)


# ------------------------------------------------------------------------------
# Pattern and word check
# ------------------------------------------------------------------------------

def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1), first bit first."""
    if not 0 < seed < 128:
        raise MeasureError("a PRBS7 seed must be 1..127")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | bit) & 0x7F
    return bits


def pattern_pwl(bits, unit, edge, low, high, start):
    """PWL points of a bit pattern with linear edges centred on each boundary."""
    if not 0 < edge < unit:
        raise MeasureError("the edge must be shorter than a bit")
    level = [high if b else low for b in bits]
    points = [(0.0, level[0])]
    for k in range(1, len(bits)):
        if level[k] != level[k - 1]:
            boundary = start + k * unit
            points.append((boundary - edge / 2, level[k - 1]))
            points.append((boundary + edge / 2, level[k]))
    return points


def words_from_wave(time, bclk, outputs, level, hold):
    """Bits of every word, q0 first, sampled hold seconds after each bclk rise."""
    edges = crossings(time, bclk, level, +1)
    bits = []
    for edge in edges:
        when = edge + hold
        if when > time[-1]:
            break
        bits.extend(int(value_at(time, q, when) > level) for q in outputs)
    if not bits:
        raise MeasureError("no complete word in the waveform")
    return bits


def align_errors(sent, received, skip=0):
    """Best alignment of received bits inside the sent stream: (shift, errors, compared)."""
    received = list(received)[skip:]
    if not received:
        raise MeasureError("no received bit left to compare")
    best = None
    for shift in range(0, len(sent) - len(received) + 1):
        errors = sum(a != b for a, b in zip(sent[shift:shift + len(received)], received))
        if best is None or errors < best[1]:
            best = (shift, errors, len(received))
    if best is None:
        raise MeasureError("more bits received than sent")
    return best


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _state_read(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read search state {path}: {error}") from None


def _state_write(path, state):
    with open(path, "w") as handle:
        json.dump(state, handle)


def _decisions_from_log(path, names, level):
    with open(path) as handle:
        values = log_values(handle.read())
    return [log_value(values, name) > level for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rx_front")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("ac")
    command.add_argument("wave")

    command = commands.add_parser("bisect-init")
    command.add_argument("state")
    command.add_argument("count", type=int)
    command.add_argument("--low", required=True)
    command.add_argument("--high", required=True)

    command = commands.add_parser("bisect-next")
    command.add_argument("state")

    command = commands.add_parser("bisect-update")
    command.add_argument("state")
    command.add_argument("log")
    command.add_argument("level", type=float)
    command.add_argument("--decision", default="d")
    command.add_argument("--measured", default="")

    command = commands.add_parser("bisect-result")
    command.add_argument("state")

    command = commands.add_parser("bisect-bounds")
    command.add_argument("state")

    command = commands.add_parser("bisect-applied")
    command.add_argument("state")

    command = commands.add_parser("code-init")
    command.add_argument("state")

    command = commands.add_parser("code-next")
    command.add_argument("state")

    command = commands.add_parser("code-update")
    command.add_argument("state")
    command.add_argument("code", type=int)
    command.add_argument("log")
    command.add_argument("name")
    command.add_argument("level", type=float)

    command = commands.add_parser("code-result")
    command.add_argument("state")

    command = commands.add_parser("code-bits")
    command.add_argument("code", type=int)

    command = commands.add_parser("gate-levels")
    command.add_argument("code", type=int)
    command.add_argument("vdd", type=float)

    command = commands.add_parser("dac")
    command.add_argument("table")

    command = commands.add_parser("pattern")
    command.add_argument("bits", type=int)
    command.add_argument("unit", type=float)
    command.add_argument("edge", type=float)
    command.add_argument("low", type=float)
    command.add_argument("high", type=float)
    command.add_argument("start", type=float)

    command = commands.add_parser("words")
    command.add_argument("wave")
    command.add_argument("level", type=float)
    command.add_argument("hold", type=float)
    command.add_argument("sent", type=int)
    command.add_argument("skip", type=int)

    command = commands.add_parser("alternating")
    command.add_argument("wave")
    command.add_argument("level", type=float)
    command.add_argument("deadline", type=float)

    command = commands.add_parser("margins")
    command.add_argument("wave")
    command.add_argument("level", type=float)

    command = commands.add_parser("worst")
    command.add_argument("values", type=float, nargs="*")

    command = commands.add_parser("settled")
    command.add_argument("raw")

    command = commands.add_parser("clock-to-q")
    command.add_argument("wave")
    command.add_argument("level", type=float)

    args = parser.parse_args(argv)
    try:
        _run(args)
    except (MeasureError, OSError) as error:
        print(f"rx_front: {error}", file=sys.stderr)
        return 1
    return 0


def _run(args):
    if args.command == "ac":
        wave = read_wrdata(args.wave, ["gain"])
        low, corner = gain_bandwidth(wave["scale"], wave["gain"])
        print(f"gain = {low:.4f}")
        print(f"bandwidth_ghz = {corner / 1e9:.3f}")

    elif args.command == "bisect-init":
        bounds = []
        for text in (args.low, args.high):
            try:
                values = [float(v) for v in text.split(",")]
            except ValueError:
                raise MeasureError(f"bad bound list '{text}'") from None
            bounds.append(values if len(values) > 1 else values[0])
        _state_write(args.state, bisect_init(args.count, *bounds))

    elif args.command == "bisect-next":
        print(" ".join(f"{v:.9g}" for v in bisect_next(_state_read(args.state))))

    elif args.command == "bisect-update":
        state = _state_read(args.state)
        count = len(state["lo"])
        decisions = _decisions_from_log(args.log, [f"{args.decision}{k}" for k in range(count)], args.level)
        measured = None
        if args.measured:
            with open(args.log) as handle:
                values = log_values(handle.read())
            measured = [log_value(values, f"{args.measured}{k}") for k in range(count)]
        _state_write(args.state, bisect_update(state, decisions, measured))

    elif args.command == "bisect-result":
        state = _state_read(args.state)
        print(" ".join(f"{bisect_threshold(s):.9g}" for s in state["samples"]))

    elif args.command == "bisect-bounds":
        samples = _state_read(args.state)["samples"]
        if len(samples) != 1:
            raise MeasureError("bounds are given for a single search")
        failed, passed = bisect_bounds(samples[0])
        print(f"failed = {failed:.6g}")
        print(f"passed = {passed:.6g}")

    elif args.command == "bisect-applied":
        print(" ".join(f"{v:.9g}" for v in bisect_applied(_state_read(args.state))))

    elif args.command == "code-init":
        _state_write(args.state, code_search_init())

    elif args.command == "code-next":
        code = code_search_next(_state_read(args.state))
        print("done" if code is None else code)

    elif args.command == "code-update":
        state = _state_read(args.state)
        decision = _decisions_from_log(args.log, [args.name], args.level)[0]
        _state_write(args.state, code_search_update(state, args.code, decision))

    elif args.command == "code-result":
        state = _state_read(args.state)
        if code_search_next(state) is not None:
            raise MeasureError("the code search has not finished")
        print(f"low = {state['lo']}")
        print(f"high = {state['hi']}")

    elif args.command == "code-bits":
        print(" ".join(str(b) for b in code_bits(args.code)))

    elif args.command == "gate-levels":
        print(" ".join(f"{v:.6f}" for v in trim_gate_levels(args.code, args.vdd)))

    elif args.command == "dac":
        table = np.loadtxt(args.table, ndmin=2)
        if table.shape[1] != 2:
            raise MeasureError(f"{args.table} must hold code and threshold columns")
        summary = dac_summary([int(c) for c in table[:, 0]], table[:, 1])
        for name, value in summary.items():
            print(f"{name} = {int(value) if isinstance(value, bool) else value:.6g}")

    elif args.command == "pattern":
        bits = prbs7(args.bits)
        print(" ".join(str(b) for b in bits))
        print(" ".join(f"{t:.6g} {v:.6g}" for t, v in
                       pattern_pwl(bits, args.unit, args.edge, args.low, args.high, args.start)))

    elif args.command == "words":
        wave = read_wrdata(args.wave, ["bclk", "q0", "q1", "q2", "q3"])
        received = words_from_wave(wave["scale"], wave["bclk"],
                                   [wave[f"q{k}"] for k in range(4)], args.level, args.hold)
        shift, errors, compared = align_errors(prbs7(args.sent), received, args.skip)
        print(f"bits = {compared}")
        print(f"errors = {errors}")
        print(f"shift = {shift}")

    elif args.command == "alternating":
        wave = read_wrdata(args.wave, ["clock", "q", "vdiff"])
        passed, swing = alternating_check(wave["scale"], wave["clock"], wave["q"], wave["vdiff"],
                                          args.level, args.deadline)
        print(f"d0 = {int(passed)}")
        print(f"m0 = {swing:.6g}")

    elif args.command == "margins":
        wave = read_wrdata(args.wave, ["ck", "ckb", "vdiff"])
        early, late = sampling_margins(wave["scale"], wave["vdiff"], [wave["ck"], wave["ckb"]], args.level)
        print(f"early_ps = {1e12 * early:.2f}")
        print(f"late_ps = {1e12 * late:.2f}")

    elif args.command == "worst":
        print(f"{worst_magnitude(args.values):.6g}")

    elif args.command == "settled":
        nodes = read_raw_last(args.raw)
        drift = max(abs(change) for _, change in nodes.values())
        print(f"drift_mv = {1e3 * drift:.4f}")
        for name, (value, _) in sorted(nodes.items()):
            print(f"node {name} {value:.6g}")

    elif args.command == "clock-to-q":
        wave = read_wrdata(args.wave, ["clock", "q"])
        delays = clock_to_q(wave["scale"], wave["clock"], wave["q"], args.level)
        print(f"cq_min_ps = {1e12 * delays.min():.2f}")
        print(f"cq_mean_ps = {1e12 * delays.mean():.2f}")
        print(f"cq_max_ps = {1e12 * delays.max():.2f}")
        print(f"cq_edges = {len(delays)}")


if __name__ == "__main__":
    sys.exit(main())
