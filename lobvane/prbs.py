# ==============================================================================
# prbs.py                    PRBS7 sources and received-bit checker
# ==============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from lobvane.waves import crossings, quantity, read_wrdata, rising_edges

PERIOD      = 127
LOCK_LIMIT  = 0.25
UNDECIDED   = -1


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits from a 7-bit seed state, as int8 0/1."""
    if not 0 < state < 128:
        raise ValueError(f"PRBS7 seed state must be 1..127, got {state}")
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[n] = new
    return bits


# ------------------------------------------------------------------------------
# PWL sources
# ------------------------------------------------------------------------------

def pwl_points(bits, period, edge, low, high, delay=0.0):
    """Corner points of a bit stream; bit i starts at delay + i * period.

    Each edge is a linear ramp of width edge centred on the bit boundary,
    so the 50 % crossing sits exactly on the boundary.
    """
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("no bits for the PWL source")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("PWL bits must be 0 or 1")
    if period <= 0 or not 0 < edge < period:
        raise ValueError(f"need 0 < edge < period, got edge {edge:g} s and period {period:g} s")
    if delay < 0:
        raise ValueError(f"delay must not be negative, got {delay:g} s")

    level = (low, high)
    times = [0.0]
    values = [level[bits[0]]]
    for i in range(1, bits.size):
        if bits[i] != bits[i - 1]:
            boundary = delay + i * period
            times += [boundary - edge / 2, boundary + edge / 2]
            values += [level[bits[i - 1]], level[bits[i]]]
    return np.array(times), np.array(values)


def pwl_text(bits, period, edge, low, high, delay=0.0, element=""):
    """ngspice PWL(...) text, one point a continuation line."""
    times, values = pwl_points(bits, period, edge, low, high, delay)
    lines = [f"{element} PWL(".strip()]
    lines += [f"+ {t:.6e}  {v:.6g}" for t, v in zip(times, values)]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def sample_digital(time, value, instants, vdd, guard, band=0.1):
    """Bits of a CMOS waveform at instants, threshold vdd/2, as int8.

    A sample is UNDECIDED when a threshold crossing lies within guard of it,
    when it falls within band x vdd of the threshold, or outside the data.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    threshold = vdd / 2

    sampled = np.interp(instants, time, value)
    bits = (sampled >= threshold).astype(np.int8)

    # nearest transition
    edges = crossings(time, value, threshold)
    distance = np.full(instants.shape, np.inf)
    if edges.size:
        index = np.searchsorted(edges, instants)
        before = edges[np.clip(index - 1, 0, edges.size - 1)]
        after = edges[np.clip(index, 0, edges.size - 1)]
        distance = np.minimum(np.abs(instants - before), np.abs(after - instants))

    undecided = ((distance <= guard)
                 | (np.abs(sampled - threshold) < band * vdd)
                 | (instants < time[0]) | (instants > time[-1]))
    bits[undecided] = UNDECIDED
    return bits


# ------------------------------------------------------------------------------
# Checker
# ------------------------------------------------------------------------------

def stream_orders():
    """Output orders of a group: four rotations, then the same with pairs swapped."""
    orders = []
    for base in ((0, 1, 2, 3), (1, 0, 3, 2)):
        for rotation in range(4):
            orders.append(tuple(base[(j + rotation) % 4] for j in range(4)))
    return orders


def align(stream):
    """Best offset into the PRBS7 period for a serial stream; (offset, errors)."""
    stream = np.asarray(stream)
    reference = prbs7(PERIOD)
    index = (np.arange(PERIOD)[:, None] + np.arange(stream.size)[None, :]) % PERIOD
    errors = (reference[index] != stream[None, :]).sum(axis=1)
    offset = int(np.argmin(errors))
    return offset, int(errors[offset])


@dataclass
class CheckResult:
    errors: int
    bits:   int
    order:  tuple
    offset: int
    locked: bool
    best:   int


def check(groups, skip=0, limit=LOCK_LIMIT):
    """Compare received q0..q3 groups with PRBS7 over every stream order.

    Undecided bits (UNDECIDED) count as errors. When the best order and offset
    still miss more than limit of the bits, the lane did not lock, and every
    compared bit is reported as an error.
    """
    groups = np.asarray(groups)
    if groups.ndim != 2 or groups.shape[1] != 4:
        raise ValueError(f"received bits must be groups of 4, got shape {groups.shape}")
    if not np.isin(groups, (0, 1, UNDECIDED)).all():
        raise ValueError("received bits must be 0, 1 or undecided (-1)")
    if skip < 0:
        raise ValueError(f"groups to skip must not be negative, got {skip}")
    compared = groups[skip:]
    if compared.shape[0] == 0:
        raise ValueError(f"no group left to compare after skipping {skip} of {groups.shape[0]}")

    best = None
    for order in stream_orders():
        offset, errors = align(compared[:, order].ravel())
        if best is None or errors < best[2]:
            best = (order, offset, errors)

    order, offset, errors = best
    bits = compared.size
    locked = errors <= limit * bits
    return CheckResult(errors=errors if locked else bits, bits=bits, order=order,
                       offset=offset, locked=locked, best=errors)


def verdict(result, min_bits):
    """Failure message of a check, or an empty string."""
    if not result.locked:
        return (f"no lock: best order {result.order} still misses {result.best} of "
                f"{result.bits} bits, so every compared bit counts as an error")
    if result.bits < min_bits:
        return f"only {result.bits} bits compared, {min_bits} required"
    return ""


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def sample_groups(waves, clock, data, vdd, guard, edge="rise"):
    """Four outputs sampled half a clock period after each update edge."""
    level = waves[clock]
    if edge == "rise":
        edges = rising_edges(waves.time, level, vdd / 2)
    else:
        edges = crossings(waves.time, level, vdd / 2, -1)
    if edges.size < 2:
        raise ValueError(f"{clock} has fewer than two {edge} edges")
    instants = edges + np.median(np.diff(edges)) / 2
    instants = instants[instants + guard <= waves.time[-1]]
    columns = [sample_digital(waves.time, waves[name], instants, vdd, guard) for name in data]
    return np.column_stack(columns)


def run_pwl(args):
    start = args.start
    raw = prbs7(start + args.count * args.every, args.state)[start:]
    bits = raw[args.phase::args.every][:args.count]
    if args.invert:
        bits = 1 - bits
    text = pwl_text(bits, args.period, args.edge, args.low, args.high, args.delay, args.element)
    with open(args.out, "w") as handle:
        handle.write(text)
    times, _ = pwl_points(bits, args.period, args.edge, args.low, args.high, args.delay)
    print(f"bits = {bits.size}")
    print(f"points = {times.size}")
    print(f"end_ns = {(args.delay + bits.size * args.period) * 1e9:.6g}")
    return 0


def run_check(args):
    waves = read_wrdata(args.path, args.stop)
    groups = sample_groups(waves, args.clock, args.data, args.vdd, args.guard, args.edge)
    result = check(groups, args.skip, args.limit)
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    message = verdict(result, args.bits)
    if message:
        print(f"lobvane.prbs: {message}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.prbs",
                                     description="PRBS7 sources and received-bit checker.")
    commands = parser.add_subparsers(dest="command", required=True)

    pwl = commands.add_parser("pwl", help="write a PRBS7 PWL source")
    pwl.add_argument("--out",     required=True)
    pwl.add_argument("--count",   type=int, required=True, help="bits written")
    pwl.add_argument("--period",  type=quantity, required=True, help="bit period, s")
    pwl.add_argument("--edge",    type=quantity, required=True, help="0-100 %% edge, s")
    pwl.add_argument("--low",     type=quantity, required=True, help="level of a 0, V")
    pwl.add_argument("--high",    type=quantity, required=True, help="level of a 1, V")
    pwl.add_argument("--delay",   type=quantity, default=0.0, help="start of bit 0, s")
    pwl.add_argument("--state",   type=lambda text: int(text, 0), default=0x7F, help="seed state")
    pwl.add_argument("--start",   type=int, default=0, help="PRBS bits dropped first")
    pwl.add_argument("--every",   type=int, default=1, help="keep every n-th bit")
    pwl.add_argument("--phase",   type=int, default=0, help="first kept bit")
    pwl.add_argument("--invert",  action="store_true")
    pwl.add_argument("--element", default="", help="element and nodes before PWL")

    checker = commands.add_parser("check", help="check four outputs of a wrdata table")
    checker.add_argument("path")
    checker.add_argument("--stop",   type=quantity, required=True, help="expected stop time, s")
    checker.add_argument("--clock",  required=True, help="clock vector of the outputs")
    checker.add_argument("--data",   nargs=4, required=True, metavar="Q", help="four output vectors")
    checker.add_argument("--vdd",    type=quantity, required=True)
    checker.add_argument("--skip",   type=int, default=0, help="start-up groups skipped")
    checker.add_argument("--bits",   type=int, required=True, help="bits that must be compared")
    checker.add_argument("--guard",  type=quantity, default=20e-12, help="s")
    checker.add_argument("--edge",   choices=("rise", "fall"), default="rise", help="clock update edge")
    checker.add_argument("--limit",  type=float, default=LOCK_LIMIT, help="error fraction of a lock")
    args = parser.parse_args(argv)

    try:
        if args.command == "pwl":
            if args.count < 1 or args.every < 1 or not 0 <= args.phase < args.every or args.start < 0:
                raise ValueError("need count >= 1, every >= 1, 0 <= phase < every, start >= 0")
            return run_pwl(args)
        return run_check(args)
    except (ValueError, OSError) as error:
        print(f"lobvane.prbs: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
