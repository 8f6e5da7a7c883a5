# ==============================================================================
# slicer.py                  Trim search and residual offset of seeded slicers
# ==============================================================================

import argparse
import math
import re
import sys

from lobvane.rx_front import MeasureError, bisect_threshold, code_search_init

LINE = re.compile(r"^(trim|residual|code) (.*)$")


# ------------------------------------------------------------------------------
# Log records
# ------------------------------------------------------------------------------

def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"bad number '{text}' in '{line}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"value that is not finite in '{line}'")
    return value


def read_records(text):
    """Step records of the bench's control script, keyed by (seed, side):
    {'trim': [(code, q, vin)], 'residual': [(x, q, vin)], 'code': final}."""
    records = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        if kind == "code":
            if len(fields) != 3:
                raise MeasureError(f"garbled line '{line}'")
            seed, side, code = fields
            entry = records.setdefault((int(seed), side), {"trim": [], "residual": [], "code": None})
            entry["code"] = _number(code, line)
            continue
        if len(fields) != 6:
            raise MeasureError(f"garbled line '{line}'")
        step, seed, side = fields[:3]
        values = [_number(v, line) for v in fields[3:]]
        entry = records.setdefault((int(seed), side), {"trim": [], "residual": [], "code": None})
        if int(_number(step, line)) != len(entry[kind]):
            raise MeasureError(f"step out of order in '{line}'")
        entry[kind].append(tuple(values))
    return records


# ------------------------------------------------------------------------------
# Replays
# ------------------------------------------------------------------------------

def decision(q, vdd):
    """True for q high."""
    if not -0.1 * vdd < q < 1.1 * vdd:
        raise MeasureError(f"q = {q:.3f} V is outside the supply of {vdd} V")
    return q > vdd / 2.0


def decisions(qs, vdd):
    """Decisions of one search. A q within a quarter supply of the middle at
    the end of a step is a slicer still resolving an input within microvolts
    of its threshold, where either answer keeps the search true, so it is
    taken by its side. A second one in the same search means a slicer that
    does not decide, and fails."""
    undecided = [q for q in qs if abs(q - vdd / 2.0) < vdd / 4.0]
    if len(undecided) > 1:
        raise MeasureError(f"q = {', '.join(f'{q:.3f}' for q in undecided)} V are undecided at vdd {vdd} V")
    return [decision(q, vdd) for q in qs]


def trim_replay(samples, vdd, steps):
    """Code kept by the bisection from the middle of -63..63. A one (input
    above the threshold) raises the lower bound, so the code rises. The runs
    must fall on both sides, otherwise the offset is outside the range."""
    if len(samples) != steps:
        raise MeasureError(f"{len(samples)} trim steps, expected {steps}")
    state = code_search_init()
    low, high = state["lo"], state["hi"]
    ones = zeros = 0
    for (code, _, _), one in zip(samples, decisions([q for _, q, _ in samples], vdd)):
        expected = (low + high) // 2
        if int(round(code)) != expected:
            raise MeasureError(f"trim step tried code {code:g}, the search gives {expected}")
        if one:
            low = expected
            ones += 1
        else:
            high = expected
            zeros += 1
    if not ones or not zeros:
        raise MeasureError(f"the trim runs never fell on both sides (search ended at {high})")
    return high


def residual_replay(samples, vdd, steps, span):
    """Threshold at the slicer input from the line bisection: samples are
    (line differential, q, slicer-input differential)."""
    if len(samples) != steps:
        raise MeasureError(f"{len(samples)} residual steps, expected {steps}")
    low, high = -span, span
    points = []
    for (x, _, vin), one in zip(samples, decisions([q for _, q, _ in samples], vdd)):
        expected = (low + high) / 2.0
        if abs(x - expected) > 1e-6 * span:
            raise MeasureError(f"residual step applied {x:g} V, the search gives {expected:g} V")
        points.append([x, vin, one])
        if one:
            high = expected
        else:
            low = expected
    return bisect_threshold(points)


def summary(records, seeds, vdd, trim_steps, residual_steps, span):
    """Per slicer: final code, input differential under cal_en, threshold and
    residual (threshold less the cal_en differential), all in volts. A slicer
    that fails is listed with its reason, and the others are still given."""
    results, failures = [], []
    for seed in range(1, seeds + 1):
        for side in ("a", "b"):
            if (seed, side) not in records:
                raise MeasureError(f"no record of seed {seed}, slicer {side}")
            entry = records[(seed, side)]
            try:
                code = trim_replay(entry["trim"], vdd, trim_steps)
                if entry["code"] is None or int(round(entry["code"])) != code:
                    raise MeasureError(f"the deck kept code {entry['code']}, the search gives {code}")
                calibrated = entry["trim"][-1][2]
                threshold = residual_replay(entry["residual"], vdd, residual_steps, span)
            except MeasureError as error:
                failures.append(f"seed {seed}, slicer {side}: {error}")
                continue
            results.append({"seed": seed, "side": side, "code": code, "amp_offset": calibrated,
                            "threshold": threshold, "residual": threshold - calibrated})
    extra = set(records) - {(seed, side) for seed in range(1, seeds + 1) for side in ("a", "b")}
    if extra:
        raise MeasureError(f"records of slicers outside the run: {sorted(extra)}")
    return results, failures


# ------------------------------------------------------------------------------
# Nodesets from the nominal copy
# ------------------------------------------------------------------------------

SEED_ONE = re.compile(r"_1([ab]?)(?=$|\.)")
TRIM_GATE = re.compile(r"\.gate_[np]\d$")


def read_print(text):
    """Node voltages of an ngspice 'print all' listing."""
    nodes = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        nodes[name.lower()] = _number(value, line)
    if not nodes:
        raise MeasureError("the operating-point listing holds no node")
    return nodes


def nodesets(nodes, seeds, fixed, first=1):
    """.nodeset lines for seeds first..seeds, from the node voltages of copy
    1. A node of no copy is shared and given once, with seed 1. Device-internal
    nodes, trim leg gates and nodes that a source fixes are left out."""
    fixed = re.compile(fixed)
    lines = []
    for seed in range(first, seeds + 1):
        for name, value in sorted(nodes.items()):
            if "#" in name or TRIM_GATE.search(name) or fixed.match(name):
                continue
            local, count = SEED_ONE.subn(f"_{seed}\\g<1>", name, count=1)
            if count or seed == 1:
                lines.append(f".nodeset v({local})={value:.6g}")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="slicer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("summary")
    command.add_argument("log")
    command.add_argument("--seeds", type=int, required=True)
    command.add_argument("--vdd", type=float, required=True)
    command.add_argument("--trim-steps", type=int, required=True)
    command.add_argument("--residual-steps", type=int, required=True)
    command.add_argument("--span", type=float, required=True)
    command = commands.add_parser("nodesets")
    command.add_argument("listing")
    command.add_argument("--seeds", type=int, required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--fixed", required=True)
    command.add_argument("--first", type=int, default=1)
    args = parser.parse_args(argv)
    if args.command == "nodesets":
        try:
            with open(args.listing) as handle:
                lines = nodesets(read_print(handle.read()), args.seeds, args.fixed, args.first)
            with open(args.out, "w") as handle:
                handle.write("\n".join(lines) + "\n")
        except (MeasureError, OSError) as error:
            print(f"slicer: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        with open(args.log) as handle:
            records = read_records(handle.read())
        results, failures = summary(records, args.seeds, args.vdd, args.trim_steps,
                                    args.residual_steps, args.span)
    except (MeasureError, OSError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"offset_residual_mv = {1e3 * abs(result['residual']):.3f}")
    for result in results:
        name = f"seed{result['seed']}_{result['side']}"
        print(f"{name}_code = {result['code']}")
        print(f"{name}_amp_offset_mv = {1e3 * result['amp_offset']:.3f}")
        print(f"{name}_residual_mv = {1e3 * result['residual']:.3f}")
    if results:
        worst = max(results, key=lambda r: abs(r["residual"]))
        print(f"offset_residual_worst_mv = {1e3 * abs(worst['residual']):.3f}")
    print(f"seeds = {args.seeds}")
    for failure in failures:
        print(f"slicer: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
