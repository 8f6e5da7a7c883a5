# ==============================================================================
# demux.py                   Stimulus, word and capture checks of the demux bench
# ==============================================================================

import argparse
import sys

import numpy as np

from lobvane.prbs import UNDECIDED, prbs7, sample_digital
from lobvane.waves import crossings, quantity, read_wrdata


class DemuxError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def slicer_edges(count, first_rise, period, delays_a, delays_b, seed):
    """Change times of da and db for bits 0 .. count-1.

    Bit 2k belongs to slicer A and is decided on clk rising edge k, bit 2k+1
    to slicer B on the falling edge after it. Each bit's clock-to-q is drawn
    from its slicer's pair (fastest, slowest) with a seeded generator, so both
    ends meet every neighbour. Returns two arrays of times.
    """
    if count < 2 or period <= 0:
        raise DemuxError(f"need at least two bits and a positive period, got {count} and {period:g} s")
    for name, pair in (("A", delays_a), ("B", delays_b)):
        if len(pair) != 2 or not -period / 4 < pair[0] <= pair[1] < period / 2:
            raise DemuxError(f"slicer {name} delays {pair} must lie between minus a quarter and half a period")
    generator = np.random.default_rng(seed)
    a_count = (count + 1) // 2
    b_count = count // 2
    rises = first_rise + period * np.arange(a_count)
    falls = first_rise + period * (np.arange(b_count) + 0.5)
    times_a = rises + np.asarray(delays_a)[generator.integers(0, 2, a_count)]
    times_b = falls + np.asarray(delays_b)[generator.integers(0, 2, b_count)]
    return times_a, times_b


def level_pwl(times, levels, edge, low, high):
    """PWL points of a held level that changes at times, 0-100 % edge centred there."""
    if len(times) != len(levels) or len(times) == 0:
        raise DemuxError("need one level for each change time")
    value = high if levels[0] else low
    points = [(0.0, value)]
    previous = levels[0]
    for k in range(1, len(levels)):
        if levels[k] == previous:
            continue
        start = times[k] - edge / 2
        if start <= points[-1][0]:
            raise DemuxError(f"edges overlap at {times[k]:.4e} s")
        points.append((start, high if previous else low))
        points.append((times[k] + edge / 2, high if levels[k] else low))
        previous = levels[k]
    return points


def pwl_text(element, node, points):
    body = "\n".join(f"+ {t * 1e12:.2f}p {v:.4f}" for t, v in points)
    return f"{element} {node} 0 pwl(\n{body}\n+ )\n"


# ------------------------------------------------------------------------------
# Word check
# ------------------------------------------------------------------------------

def sample_words(time, bclk, outputs, vdd, start, guard):
    """q0..q3 half a bclk period after every bclk rising edge past start.

    Returns (edges, words) with words as an array of shape (n, 4) that may hold
    UNDECIDED where a q moves within guard of the sample.
    """
    edges = crossings(time, bclk, vdd / 2, +1)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise DemuxError(f"bclk has {edges.size} rising edges after {start:.4e} s, need at least 3")
    half = np.median(np.diff(edges)) / 2
    instants = edges + half
    keep = instants + guard <= time[-1]
    edges, instants = edges[keep], instants[keep]
    words = np.column_stack([sample_digital(time, q, instants, vdd, guard) for q in outputs])
    return edges, words


def match_words(words, sent):
    """Best alignment of received words against the sent serial bits.

    Word j is expected to hold sent[first + 4j .. first + 4j + 3], oldest in
    q0. Every first bit that leaves all words inside the sent stream is tried.
    Returns (first, errors, compared); undecided bits count as errors.
    """
    words = np.asarray(words)
    sent = np.asarray(sent)
    if words.ndim != 2 or words.shape[1] != 4 or words.shape[0] == 0:
        raise DemuxError(f"words must be an (n, 4) array, got shape {words.shape}")
    span = 4 * words.shape[0]
    if sent.size < span:
        raise DemuxError(f"{words.shape[0]} words need {span} sent bits, got {sent.size}")
    best = None
    for first in range(sent.size - span + 1):
        expected = sent[first:first + span].reshape(-1, 4)
        errors = int((expected != words).sum())
        if best is None or errors < best[1]:
            best = (first, errors)
    return best[0], best[1], words.size


def delays(time, clock, data, vdd, direction):
    """Delay of every data change from the nearest clock edge of direction."""
    edges = crossings(time, clock, vdd / 2, direction)
    changes = crossings(time, data, vdd / 2)
    if edges.size == 0 or changes.size == 0:
        raise DemuxError("no clock edge or no data change to time")
    index = np.searchsorted(edges, changes)
    before = edges[np.clip(index - 1, 0, edges.size - 1)]
    after = edges[np.clip(index, 0, edges.size - 1)]
    nearest = np.where(np.abs(changes - before) <= np.abs(after - changes), before, after)
    return changes - nearest


def margins(edges, changes):
    """Smallest setup and hold of data changes around clock edges.

    Setup is an edge minus the last change before it, hold the first change
    after it minus the edge. Edges with no change on one side are skipped.
    Returns (setup, hold), either None when no edge has that side.
    """
    edges = np.asarray(edges, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    setups, holds = [], []
    for edge in edges:
        index = np.searchsorted(changes, edge)
        if index > 0:
            setups.append(edge - changes[index - 1])
        if index < changes.size:
            holds.append(changes[index] - edge)
    return (min(setups) if setups else None, min(holds) if holds else None)


# ------------------------------------------------------------------------------
# Elastic buffer capture
# ------------------------------------------------------------------------------

def capture_direction(time, clock, outputs, vdd, start):
    """Clock edge direction (+1 or -1) that the capture flops act on.

    The output changes past start follow the edges of that direction by a
    median under a quarter clock period and each by less than half a period,
    while the other direction's edges lie half a period earlier. The median
    is taken because a flop that nearly misses its hold can take well over its
    usual clock-to-output delay. Fails unless exactly one direction fits.
    """
    level = vdd / 2
    edges = {direction: crossings(time, clock, level, direction) for direction in (+1, -1)}
    for direction, found in edges.items():
        if found[found >= start].size < 3:
            raise DemuxError(f"the capture clock has {found[found >= start].size} "
                             f"{'rising' if direction > 0 else 'falling'} edges after {start:.4e} s, need 3")
    rises = edges[+1][edges[+1] >= start]
    period = np.median(np.diff(rises))
    first = max(edges[+1][0], edges[-1][0], start)
    changes = np.concatenate([crossings(time, out, level) for out in outputs])
    changes = np.sort(changes[changes > first])
    if changes.size == 0:
        raise DemuxError("the capture flops' outputs never change, so their clock edge is unknown")
    fits = []
    for direction, found in edges.items():
        delays = changes - found[np.searchsorted(found, changes) - 1]
        if np.median(delays) < period / 4 and delays.max() < period / 2:
            fits.append(direction)
    if len(fits) != 1:
        raise DemuxError(f"{'both' if fits else 'neither'} clock edge directions precede the "
                         f"output changes by a median under {period / 4 * 1e12:.1f} ps and "
                         f"each under {period / 2 * 1e12:.1f} ps")
    return fits[0], edges[fits[0]]


def elastic_capture(time, clock, data, outputs, vdd, start, offset=100e-12, guard=10e-12):
    """Words taken by the capture flops against the demux outputs around each capture.

    data are q0..q3, outputs the flops' outputs in the same order. For every
    capture edge t past start + offset with a next capture edge in the data,
    q is read at t - offset (the word meant) and t + offset, and each output
    just before the next capture edge.
    Undecided outputs count as errors. Returns a dict of figures.
    """
    if len(data) != len(outputs) or len(data) == 0:
        raise DemuxError(f"need one flop output for each data bit, got {len(data)} and {len(outputs)}")
    direction, edges = capture_direction(time, clock, outputs, vdd, start)
    edges = edges[edges - offset >= start]
    if edges.size < 2:
        raise DemuxError(f"{edges.size} capture edges after {start + offset:.4e} s, need 2")
    captures, following = edges[:-1], edges[1:]

    def bits(wave, instants):
        return np.column_stack([sample_digital(time, column, instants, vdd, guard) for column in wave])

    before = bits(data, captures - offset)
    after = bits(data, captures + offset)
    if (before == UNDECIDED).any() or (after == UNDECIDED).any():
        raise DemuxError(f"a demux output is undecided {offset * 1e12:.0f} ps from a capture edge")
    taken = bits(outputs, following - guard)

    changing = before != after
    setups, holds = [], []
    for column in data:
        setup, hold = margins(captures, crossings(time, column, vdd / 2))
        if setup is not None:
            setups.append(setup)
        if hold is not None:
            holds.append(hold)
    if not setups or not holds:
        raise DemuxError("no demux output changes on one side of the capture edges")

    return {
        "direction": direction,
        "captures": captures.size,
        "captured_bits": taken.size,
        "changing_bits": int(changing.sum()),
        "next_word_bits": int((changing & (taken == after)).sum()),
        "bit_errors": int((taken != before).sum()),
        "setup": min(setups),
        "hold": min(holds),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_stimulus(args):
    bits = prbs7(args.count, state=args.state)
    times_a, times_b = slicer_edges(args.count, args.first_rise, args.period,
                                    (args.a_fast, args.a_slow), (args.b_fast, args.b_slow), args.seed)
    # bench inverters invert, so each source carries the complement
    inverted = 1 - bits
    text = pwl_text("Vda", "da_s", level_pwl(times_a, inverted[0::2], args.edge, 0.0, args.vdd))
    text += pwl_text("Vdb", "db_s", level_pwl(times_b, inverted[1::2], args.edge, 0.0, args.vdd))
    with open(args.deck, "w") as handle:
        handle.write(text)
    with open(args.sent, "w") as handle:
        handle.write("".join(str(int(b)) for b in bits) + "\n")
    return 0


def run_check(args):
    with open(args.sent) as handle:
        text = handle.read().strip()
    if not text or set(text) - {"0", "1"}:
        raise DemuxError(f"{args.sent}: sent bits must be a string of 0 and 1")
    sent = np.array([int(c) for c in text])
    waves = read_wrdata(args.waves, args.stop)
    outputs = [waves[f"v({name})"] for name in ("q0", "q1", "q2", "q3")]
    edges, words = sample_words(waves.time, waves["v(bclk)"], outputs, args.vdd, args.start, args.guard)
    first, errors, compared = match_words(words, sent)

    # q moves after bclk rising, and how close each q change comes to a sample
    changes = np.sort(np.concatenate([crossings(waves.time, q, args.vdd / 2) for q in outputs]))
    changes = changes[(changes >= edges[0]) & (changes <= edges[-1])]
    index = np.searchsorted(edges, changes, side="right") - 1
    after_edge = changes - edges[index]
    period = np.median(np.diff(edges))
    tA = delays(waves.time, waves["v(clk)"], waves["v(da)"], args.vdd, +1)
    tB = delays(waves.time, waves["v(clk)"], waves["v(db)"], args.vdd, -1)

    # setup and hold of each capture, at the pins
    level = args.vdd / 2
    falls = crossings(waves.time, waves["v(bclk)"], level, -1)
    falls = falls[(falls >= edges[0]) & (falls <= edges[-1])]
    rises_clk = crossings(waves.time, waves["v(clk)"], level, +1)
    rises_clk = rises_clk[(rises_clk >= edges[0]) & (rises_clk <= edges[-1])]
    change_a = crossings(waves.time, waves["v(da)"], level)
    change_b = crossings(waves.time, waves["v(db)"], level)
    change_bit_b = crossings(waves.time, waves["v(xdemux.bit_b)"], level)
    captures = [
        ("a_word",   margins(edges, change_a)),
        ("a_early",  margins(falls, change_a)),
        ("b_retime", margins(rises_clk, change_b)),
        ("b_word",   margins(edges, change_bit_b)),
        ("b_early",  margins(falls, change_bit_b)),
    ]
    for name, pair in captures:
        if None in pair:
            raise DemuxError(f"no data change on one side of the {name} capture edges")

    shown = " ".join("".join("x" if b == UNDECIDED else str(b) for b in word) for word in words)
    print(f"words = {shown}")
    lines = [
        ("words", words.shape[0]),
        ("bits_compared", compared),
        ("bit_errors", errors),
        ("first_bit", first),
        ("oldest_from_b", first % 2),
        ("bclk_period_ps", period * 1e12),
        ("q_delay_min_ps", after_edge.min() * 1e12 if after_edge.size else 0.0),
        ("q_delay_max_ps", after_edge.max() * 1e12 if after_edge.size else 0.0),
        ("q_stable_ps", (period - after_edge.max()) * 1e12 if after_edge.size else period * 1e12),
        ("slicer_a_delay_min_ps", tA.min() * 1e12),
        ("slicer_a_delay_max_ps", tA.max() * 1e12),
        ("slicer_b_delay_min_ps", tB.min() * 1e12),
        ("slicer_b_delay_max_ps", tB.max() * 1e12),
    ]
    for name, (setup, hold) in captures:
        lines += [(f"{name}_setup_ps", setup * 1e12), (f"{name}_hold_ps", hold * 1e12)]
    lines.append(("capture_margin_ps", min(min(pair) for _, pair in captures) * 1e12))
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def run_elastic(args):
    waves = read_wrdata(args.waves, args.stop)
    data = [waves[name] for name in args.data]
    outputs = [waves[name] for name in args.outputs]
    result = elastic_capture(waves.time, waves[args.clock], data, outputs, args.vdd, args.start,
                             args.offset, args.guard)
    print(f"elastic_capture_edge = {'rising' if result['direction'] > 0 else 'falling'}")
    lines = [
        ("elastic_captures", result["captures"]),
        ("elastic_captured_bits", result["captured_bits"]),
        ("elastic_changing_bits", result["changing_bits"]),
        ("elastic_next_word_bits", result["next_word_bits"]),
        ("elastic_bit_errors", result["bit_errors"]),
        ("elastic_setup_ps", result["setup"] * 1e12),
        ("elastic_hold_ps", result["hold"] * 1e12),
    ]
    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.demux",
                                     description="Stimulus, word and capture checks of the demux bench.")
    commands = parser.add_subparsers(dest="command", required=True)

    stimulus = commands.add_parser("stimulus", help="slicer outputs as PWL sources")
    stimulus.add_argument("--count",      type=int, required=True, help="serial bits")
    stimulus.add_argument("--state",      type=int, default=0x7F, help="PRBS7 seed state")
    stimulus.add_argument("--seed",       type=int, default=1, help="seed of the clock-to-q choice")
    stimulus.add_argument("--first-rise", type=quantity, required=True, help="first clk rising edge, s")
    stimulus.add_argument("--period",     type=quantity, required=True, help="clk period, s")
    stimulus.add_argument("--a-fast",     type=quantity, required=True, help="slicer A clock-to-q, s")
    stimulus.add_argument("--a-slow",     type=quantity, required=True)
    stimulus.add_argument("--b-fast",     type=quantity, required=True, help="slicer B, from clk falling, s")
    stimulus.add_argument("--b-slow",     type=quantity, required=True)
    stimulus.add_argument("--edge",       type=quantity, required=True, help="0-100 %% edge, s")
    stimulus.add_argument("--vdd",        type=float, required=True)
    stimulus.add_argument("--deck",       required=True, help="PWL lines written here")
    stimulus.add_argument("--sent",       required=True, help="sent bits written here")

    checker = commands.add_parser("check", help="words on bclk against the sent bits")
    checker.add_argument("waves")
    checker.add_argument("--sent",  required=True)
    checker.add_argument("--stop",  type=quantity, required=True, help="run stop time, s")
    checker.add_argument("--start", type=quantity, required=True, help="first bclk edge taken, s")
    checker.add_argument("--guard", type=quantity, default=20e-12, help="no q change this near a sample, s")
    checker.add_argument("--vdd",   type=float, required=True)

    elastic = commands.add_parser("elastic", help="words taken by the elastic buffer's capture flops")
    elastic.add_argument("waves")
    elastic.add_argument("--stop",    type=quantity, required=True, help="run stop time, s")
    elastic.add_argument("--start",   type=quantity, required=True, help="first q sample taken, s")
    elastic.add_argument("--vdd",     type=float, required=True)
    elastic.add_argument("--clock",   default="v(xelastic.bclk_leaf)", help="flops' clock pin")
    elastic.add_argument("--data",    nargs=4, metavar="Q", default=[f"v(q{k})" for k in range(4)])
    elastic.add_argument("--outputs", nargs=4, metavar="OUT", help="flops' outputs",
                         default=[f"v(xelastic.word{k})" for k in range(4)])
    elastic.add_argument("--offset",  type=quantity, default=100e-12, help="q read this far from a capture, s")
    elastic.add_argument("--guard",   type=quantity, default=10e-12, help="no change this near a sample, s")

    args = parser.parse_args(argv)
    runs = {"stimulus": run_stimulus, "check": run_check, "elastic": run_elastic}
    try:
        return runs[args.command](args)
    except (ValueError, OSError) as error:
        print(f"lobvane.demux: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
