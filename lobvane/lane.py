# ==============================================================================
# lane.py                    Lane bench characterisation and figures
# ==============================================================================

import argparse
import sys

import numpy as np

from lobvane.prbs import PERIOD, align, prbs7
from lobvane.waves import WaveError, read_wrdata, rising_edges, crossings


class LaneError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Slicer decisions
# ------------------------------------------------------------------------------

def decisions(time, clock, output, skip, vdd):
    """Slicer output at each falling clock edge after skip, the middle of the
    time its SR latch holds a decision; 1 above half the supply."""
    edges = crossings(time, clock, 0.5 * vdd, -1)
    edges = edges[edges > skip]
    if len(edges) < 4:
        raise LaneError(f"only {len(edges)} falling clock edges after {skip * 1e12:.0f} ps")
    return (np.interp(edges, time, output) > 0.5 * vdd).astype(int)


def ones_share(waves, skip, vdd, prefix="xrx."):
    share = {}
    for slicer, clock in (("a", f"v({prefix}ck)"), ("b", f"v({prefix}ckb)")):
        bits = decisions(waves.time, waves[clock], waves[f"v({prefix}q{slicer})"], skip, vdd)
        share[slicer] = float(np.mean(bits)), len(bits)
    return share


# ------------------------------------------------------------------------------
# Eye centre against the deskew input
# ------------------------------------------------------------------------------

def circular_mean(phases, period):
    angle = 2 * np.pi * np.asarray(phases) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean * period / (2 * np.pi)) % period


def eye_phase(time, data, clock_in, skip, ui, vdd, until=np.inf):
    """Phase of the eye centre after a rising edge of the deskew input, folded
    onto one UI, from the zero crossings of the data between skip and until."""
    edges = rising_edges(time, clock_in, 0.5 * vdd)
    edges = edges[edges > skip]
    zeros = crossings(time, data, 0.0)
    zeros = zeros[(zeros > skip) & (zeros < until)]
    if len(edges) < 4 or len(zeros) < 8:
        raise LaneError(f"too few clock edges ({len(edges)}) or data crossings ({len(zeros)}) to place the eye")
    reference = edges[0]
    crossing = circular_mean((zeros - reference) % ui, ui)
    return (crossing + ui / 2) % ui, reference


# ------------------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------------------

def sampling_instant(time, data, clock, output, start, ui, vdd):
    """Sampling instant of a slicer after its clock's 50 % rising crossing, s.

    Near each clock edge the data crosses zero once, each time at another
    offset from the edge. A decision (the output half a clock period after the
    edge) that took the new level sampled after the crossing, so the instant
    lies between the largest such offset and the smallest offset whose
    decision kept the old level. Returns (instant, low bound, high bound).
    """
    edges = rising_edges(time, clock, 0.5 * vdd)
    edges = edges[edges > start]
    zeros = crossings(time, data, 0.0)
    took_new, kept_old = [], []
    for edge in edges:
        near = zeros[np.abs(zeros - edge) < 0.4 * ui]
        if near.size != 1:
            continue
        zero = near[0]
        offset = zero - edge
        if edge + ui > time[-1] or zero + 0.3 * ui > time[-1]:
            continue
        old = np.interp(zero - 0.3 * ui, time, data) > 0
        new = np.interp(zero + 0.3 * ui, time, data) > 0
        if old == new:
            raise LaneError(f"the data does not change sign across its crossing at {zero * 1e12:.1f} ps")
        decision = np.interp(edge + ui, time, output) > 0.5 * vdd
        (took_new if decision == new else kept_old).append(offset)
    if len(took_new) + len(kept_old) < 4:
        raise LaneError(f"only {len(took_new) + len(kept_old)} clock edges with one data crossing near them")
    if not took_new or not kept_old:
        raise LaneError("the data crossings do not bracket the sampling instant")
    low, high = max(took_new), min(kept_old)
    if low >= high:
        raise LaneError(f"decisions are not ordered by offset: new level taken at {low * 1e12:.1f} ps, "
                        f"old level kept at {high * 1e12:.1f} ps")
    return 0.5 * (low + high), low, high


# ------------------------------------------------------------------------------
# Far-end swing after long runs
# ------------------------------------------------------------------------------

def settled_swing(time, value, start, stop, ui):
    """|value| at the end of the longest run of equal bits between start and
    stop: the mean over 0.6 to 0.3 UI before the crossing that ends the run."""
    zeros = crossings(time, value, 0.0)
    zeros = zeros[(zeros > start) & (zeros <= stop)]
    if zeros.size < 2:
        raise LaneError(f"fewer than two crossings between {start * 1e12:.0f} and {stop * 1e12:.0f} ps")
    runs = np.diff(zeros)
    end = zeros[1:][np.argmax(runs)]
    if runs.max() < 2 * ui:
        raise LaneError("no run of two or more equal bits in the window")
    window = (time >= end - 0.6 * ui) & (time <= end - 0.3 * ui)
    if np.count_nonzero(window) < 2:
        raise LaneError("too few time points before the end of the run")
    return float(np.mean(np.abs(value[window])))


# ------------------------------------------------------------------------------
# Bits as sent, for the model's comparison
# ------------------------------------------------------------------------------

def first_bit_time(time, value, start, count, ui, earliest):
    """Start of bit 0 of the PRBS7 stream (seed 0x7F) at a pad pair: the bit
    boundaries' phase from the crossings after start, the offset into the
    PRBS7 period from COUNT bits sampled at their centres, and the period
    taken so that bit 0 starts at or after EARLIEST."""
    zeros = crossings(time, value, 0.0)
    zeros = zeros[zeros > start]
    if zeros.size < 8:
        raise LaneError(f"only {zeros.size} crossings after {start * 1e12:.0f} ps")
    boundary = zeros[0] + ui * np.angle(np.mean(np.exp(2j * np.pi * (zeros - zeros[0]) / ui))) / (2 * np.pi)
    centres = boundary + ui * (np.arange(count) + 0.5)
    if centres[-1] > time[-1]:
        raise LaneError(f"the record ends before {count} bits after {start * 1e12:.0f} ps")
    decisions = (np.interp(centres, time, value) > 0).astype(np.int8)
    offset, errors = align(decisions)
    if errors > 0:
        raise LaneError(f"the pads do not carry PRBS7: {errors} of {count} bits differ at the best offset")
    first = boundary - offset * ui
    return first + PERIOD * ui * np.ceil((earliest - first) / (PERIOD * ui) - 1e-9)


def sampling_offsets(time, value, clocks, start, ui, vdd):
    """Each clock's rising edges against the eye centre (the data's zero
    crossings' circular mean plus half a UI), folded into +-UI/2."""
    zeros = crossings(time, value, 0.0)
    zeros = zeros[zeros > start]
    if zeros.size < 8:
        raise LaneError(f"only {zeros.size} data crossings after {start * 1e12:.0f} ps")
    centre = circular_mean(zeros, ui) + ui / 2
    offsets = []
    for clock in clocks:
        edges = rising_edges(time, clock, 0.5 * vdd)
        edges = edges[edges > start]
        if edges.size < 4:
            raise LaneError(f"only {edges.size} clock edges after {start * 1e12:.0f} ps")
        offset = (circular_mean(edges - centre, ui) + ui / 2) % ui - ui / 2
        offsets.append(float(offset))
    return offsets


# ------------------------------------------------------------------------------
# Which slicer takes which symbols
# ------------------------------------------------------------------------------

# Share of a slicer's decisions that may differ from the sent bits at the
# chosen symbols, and the share that every other choice must miss.
PARITY_MISS_LIMIT = 0.02
PARITY_OTHER_MISS = 0.2


def held_decisions(time, clock, output, edges, vdd):
    """Slicer output at the first falling clock edge after each rising edge;
    edges without a falling edge before the record ends are dropped."""
    falls = crossings(time, clock, 0.5 * vdd, -1)
    later = np.searchsorted(falls, edges, side="right")
    keep = later < falls.size
    return edges[keep], (np.interp(falls[later[keep]], time, output) > 0.5 * vdd).astype(np.int8)


def slicer_symbols(edges, decisions, sent, first_bit, ui):
    """Index of the sent symbol that each slicer edge decides.

    Symbol k reaches the far end at first_bit + k UI, so an edge lies about
    half a UI and the receiver's delay later. The nearby choices, two UI apart
    along the edges, are judged by the decisions, which must follow the sent
    bits at exactly one of them. Returns (symbol of the first edge, misses).
    """
    estimate = int(np.floor((edges[0] - first_bit) / ui - 0.5))
    steps = np.round((edges - edges[0]) / (2 * ui)).astype(int) * 2
    results = []
    for first in range(estimate - 3, estimate + 4):
        index = first + steps
        inside = (index >= 0) & (index < sent.size)
        if np.count_nonzero(inside) < 16:
            continue
        misses = np.count_nonzero(decisions[inside] != sent[index[inside]])
        results.append((misses / np.count_nonzero(inside), first, misses))
    if len(results) < 2:
        raise LaneError("too few slicer decisions fall on the sent bits")
    results.sort()
    share, first, misses = results[0]
    if share > PARITY_MISS_LIMIT:
        raise LaneError(f"the decisions miss {share:.1%} of the sent bits at the best symbol choice")
    if results[1][0] < PARITY_OTHER_MISS:
        raise LaneError(f"two symbol choices fit the decisions (misses {share:.1%} and {results[1][0]:.1%})")
    return first, misses


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command_ones(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    share = ones_share(waves, args.skip_ps * 1e-12, args.vdd, args.prefix)
    print(f"share_a = {share['a'][0]:.4f}")
    print(f"share_b = {share['b'][0]:.4f}")
    print(f"decisions = {min(share['a'][1], share['b'][1])}")


def command_eye_phase(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    ui = args.ui_ps * 1e-12
    data = waves[args.plus] - waves[args.minus]
    until = np.inf if args.until_ps is None else args.until_ps * 1e-12
    phase, _ = eye_phase(waves.time, data, waves[args.clock], args.skip_ps * 1e-12, ui, args.vdd, until)
    print(f"eye_phase_ps = {phase * 1e12:.2f}")


def command_first_edge(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    edges = rising_edges(waves.time, waves[args.clock], 0.5 * args.vdd)
    edges = edges[edges > args.after_ps * 1e-12]
    if edges.size == 0:
        raise LaneError(f"no rising edge of {args.clock} after {args.after_ps} ps")
    print(f"edge_ps = {edges[0] * 1e12:.2f}")


def command_sampling(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    ui = args.ui_ps * 1e-12
    prefix = args.prefix
    data = waves[f"v({prefix}slp)"] - waves[f"v({prefix}sln)"]
    for slicer, clock in (("a", f"v({prefix}ck)"), ("b", f"v({prefix}ckb)")):
        instant, low, high = sampling_instant(waves.time, data, waves[clock], waves[f"v({prefix}q{slicer})"],
                                              args.from_ps * 1e-12, ui, args.vdd)
        print(f"instant_{slicer}_ps = {instant * 1e12:.2f}")
        print(f"bracket_{slicer}_ps = {(high - low) * 1e12:.2f}")


def command_swing(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    ui = args.ui_ps * 1e-12
    value = waves[args.plus] - waves[args.minus]
    start = args.from_ps * 1e-12
    end = start + args.bits * ui
    first = settled_swing(waves.time, value, start, start + args.window * ui, ui)
    last = settled_swing(waves.time, value, end - args.window * ui, end, ui)
    print(f"first_mv = {first * 1e3:.2f}")
    print(f"last_mv = {last * 1e3:.2f}")


def command_first_bit(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    value = waves[args.plus] - waves[args.minus]
    first = first_bit_time(waves.time, value, args.from_ps * 1e-12, args.count, args.ui_ps * 1e-12,
                           args.earliest_ps * 1e-12)
    print(f"first_bit_ps = {first * 1e12:.2f}")


def command_sent_bits(args):
    for path, state in ((args.victim, 0x7F), (args.left, args.left_state), (args.right, args.right_state)):
        with open(path, "w") as handle:
            handle.write("".join(f"{bit}\n" for bit in prbs7(args.count, state)))
    print(f"bits = {args.count}")


def command_sampling_offsets(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    value = waves[args.plus] - waves[args.minus]
    offsets = sampling_offsets(waves.time, value, [waves[args.clock], waves[args.clock_b]],
                               args.from_ps * 1e-12, args.ui_ps * 1e-12, args.vdd)
    print(f"offset_a_ps = {offsets[0] * 1e12:.2f}")
    print(f"offset_b_ps = {offsets[1] * 1e12:.2f}")


def command_slicer_parity(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    sent = np.array([int(line) for line in open(args.victim).read().split()], dtype=np.int8)
    ui, first_bit = args.ui_ps * 1e-12, args.first_bit_ps * 1e-12
    parities = {}
    for slicer, clock, output in (("a", args.clock, args.output), ("b", args.clock_b, args.output_b)):
        edges = rising_edges(waves.time, waves[clock], 0.5 * args.vdd)
        edges = edges[edges > args.from_ps * 1e-12]
        edges, decided = held_decisions(waves.time, waves[clock], waves[output], edges, args.vdd)
        if edges.size < 16:
            raise LaneError(f"only {edges.size} decisions of slicer {slicer.upper()}")
        first, misses = slicer_symbols(edges, decided, sent, first_bit, ui)
        parities[slicer] = first % 2
        print(f"slicer_{slicer}_first_symbol = {first}")
        print(f"slicer_{slicer}_misses = {misses}")
    if parities["a"] == parities["b"]:
        raise LaneError("both slicers decide symbols of the same parity")
    print(f"slicer_a_parity = {parities['a']}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.lane")
    commands = parser.add_subparsers(dest="command", required=True)

    ones = commands.add_parser("ones", help="share of ones of both slicers")
    ones.add_argument("--waves", required=True)
    ones.add_argument("--stop-ps", type=float, required=True)
    ones.add_argument("--skip-ps", type=float, default=0.0)
    ones.add_argument("--vdd", type=float, required=True)
    ones.add_argument("--prefix", default="xrx.", help="hierarchy of the slicers' nets")
    ones.set_defaults(run=command_ones)

    phase = commands.add_parser("eye-phase", help="eye centre after a rising edge of the deskew input")
    phase.add_argument("--waves", required=True)
    phase.add_argument("--stop-ps", type=float, required=True)
    phase.add_argument("--skip-ps", type=float, default=0.0)
    phase.add_argument("--until-ps", type=float, help="last data crossing taken, ps")
    phase.add_argument("--ui-ps", type=float, default=125.0)
    phase.add_argument("--vdd", type=float, required=True)
    phase.add_argument("--plus", required=True, help="slicer input, positive")
    phase.add_argument("--minus", required=True, help="slicer input, negative")
    phase.add_argument("--clock", required=True, help="deskew input")
    phase.set_defaults(run=command_eye_phase)

    first = commands.add_parser("first-edge", help="first rising edge of a clock after a time")
    first.add_argument("--waves", required=True)
    first.add_argument("--stop-ps", type=float, required=True)
    first.add_argument("--clock", required=True)
    first.add_argument("--after-ps", type=float, required=True)
    first.add_argument("--vdd", type=float, required=True)
    first.set_defaults(run=command_first_edge)

    sampling = commands.add_parser("sampling", help="sampling instants of both slicers")
    sampling.add_argument("--waves", required=True)
    sampling.add_argument("--stop-ps", type=float, required=True)
    sampling.add_argument("--from-ps", type=float, required=True)
    sampling.add_argument("--ui-ps", type=float, default=125.0)
    sampling.add_argument("--vdd", type=float, required=True)
    sampling.add_argument("--prefix", default="xrx.", help="hierarchy of the slicers' nets")
    sampling.set_defaults(run=command_sampling)

    swing = commands.add_parser("swing", help="far-end swing after the longest runs")
    swing.add_argument("--waves", required=True)
    swing.add_argument("--stop-ps", type=float, required=True)
    swing.add_argument("--plus", required=True)
    swing.add_argument("--minus", required=True)
    swing.add_argument("--from-ps", type=float, required=True)
    swing.add_argument("--bits", type=int, required=True)
    swing.add_argument("--window", type=int, default=32)
    swing.add_argument("--ui-ps", type=float, default=125.0)
    swing.set_defaults(run=command_swing)

    first_bit = commands.add_parser("first-bit", help="start of PRBS7 bit 0 at a pad pair")
    first_bit.add_argument("--waves", required=True)
    first_bit.add_argument("--stop-ps", type=float, required=True)
    first_bit.add_argument("--plus", required=True)
    first_bit.add_argument("--minus", required=True)
    first_bit.add_argument("--from-ps", type=float, required=True)
    first_bit.add_argument("--count", type=int, default=64)
    first_bit.add_argument("--earliest-ps", type=float, default=0.0)
    first_bit.add_argument("--ui-ps", type=float, default=125.0)
    first_bit.set_defaults(run=command_first_bit)

    sent = commands.add_parser("sent-bits", help="bits files of the victim and the data neighbours")
    sent.add_argument("--count", type=int, required=True)
    sent.add_argument("--victim", required=True)
    sent.add_argument("--left", required=True)
    sent.add_argument("--right", required=True)
    sent.add_argument("--left-state", type=lambda text: int(text, 0), default=0x35, help="left PRBS7 start state")
    sent.add_argument("--right-state", type=lambda text: int(text, 0), default=0x4B, help="right PRBS7 start state")
    sent.set_defaults(run=command_sent_bits)

    offsets = commands.add_parser("sampling-offsets", help="slicer clock edges against the eye centre")
    offsets.add_argument("--waves", required=True)
    offsets.add_argument("--stop-ps", type=float, required=True)
    offsets.add_argument("--plus", required=True)
    offsets.add_argument("--minus", required=True)
    offsets.add_argument("--clock", required=True)
    offsets.add_argument("--clock-b", required=True)
    offsets.add_argument("--from-ps", type=float, required=True)
    offsets.add_argument("--ui-ps", type=float, default=125.0)
    offsets.add_argument("--vdd", type=float, required=True)
    offsets.set_defaults(run=command_sampling_offsets)

    parity = commands.add_parser("slicer-parity", help="parity of the symbols that slicer A decides")
    parity.add_argument("--waves", required=True)
    parity.add_argument("--stop-ps", type=float, required=True)
    parity.add_argument("--clock", required=True)
    parity.add_argument("--clock-b", required=True)
    parity.add_argument("--output", required=True, help="slicer A's output")
    parity.add_argument("--output-b", required=True, help="slicer B's output")
    parity.add_argument("--victim", required=True, help="sent bits, one a line, symbol 0 first")
    parity.add_argument("--first-bit-ps", type=float, required=True, help="symbol 0 at the far end")
    parity.add_argument("--from-ps", type=float, required=True)
    parity.add_argument("--ui-ps", type=float, default=125.0)
    parity.add_argument("--vdd", type=float, required=True)
    parity.set_defaults(run=command_slicer_parity)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (LaneError, WaveError, OSError, ValueError) as error:
        print(f"lobvane.lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
