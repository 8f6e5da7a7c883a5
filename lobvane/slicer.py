# ==============================================================================
# slicer.py                  Trim search and residual offset of seeded slicers
# ==============================================================================

import argparse
import math
import pathlib
import re
import sys
import tomllib

from lobvane.rx_front import MeasureError, bisect_threshold, code_search_init

LINE = re.compile(r"^(trim|check|residual|code) (.*)$")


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


def _entry(records, seed, side, line):
    if side not in ("a", "b"):
        raise MeasureError(f"no slicer '{side}' in '{line}'")
    return records.setdefault((int(seed), side), {"trim": [], "check": {}, "residual": [], "code": None})


def read_records(text):
    """Step records of the bench, keyed by (seed, side): 'trim' holds (code,
    vin, [q...]) of each bisection step, 'check' the same for the codes below
    and above the result, 'residual' (x, q, vin) and 'code' the kept code."""
    records = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        if kind == "code":
            if len(fields) != 3 or not fields[0].isdigit():
                raise MeasureError(f"garbled line '{line}'")
            seed, side, code = fields
            _entry(records, seed, side, line)["code"] = _number(code, line)
            continue
        if kind == "residual":
            if len(fields) != 6 or not fields[1].isdigit():
                raise MeasureError(f"garbled line '{line}'")
            step, seed, side = fields[:3]
            entry = _entry(records, seed, side, line)
            if int(_number(step, line)) != len(entry["residual"]):
                raise MeasureError(f"step out of order in '{line}'")
            entry["residual"].append(tuple(_number(v, line) for v in fields[3:]))
            continue
        if len(fields) < 6 or not fields[1].isdigit():
            raise MeasureError(f"garbled line '{line}'")
        step, seed, side = fields[:3]
        code, vin, *outputs = (_number(v, line) for v in fields[3:])
        entry = _entry(records, seed, side, line)
        if kind == "check":
            if step not in ("below", "above") or step in entry["check"]:
                raise MeasureError(f"garbled line '{line}'")
            entry["check"][step] = (code, vin, outputs)
            continue
        if int(_number(step, line)) != len(entry["trim"]):
            raise MeasureError(f"step out of order in '{line}'")
        entry["trim"].append((code, vin, outputs))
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


def majority(outputs, vdd, count):
    """True when more than half of COUNT decisions are ones, as the logic
    counts them."""
    if len(outputs) != count:
        raise MeasureError(f"{len(outputs)} decisions in a step, expected {count}")
    ones = sum(decisions(outputs, vdd))
    return 2 * ones > count, ones


def trim_replay(samples, vdd, steps, count=1):
    """Code kept by the bisection from the middle of -63..63. A majority of
    ones (input above the threshold) raises the lower bound, so the code
    rises. The runs must fall on both sides, otherwise the offset is outside
    the range."""
    if len(samples) != steps:
        raise MeasureError(f"{len(samples)} trim steps, expected {steps}")
    state = code_search_init()
    low, high = state["lo"], state["hi"]
    above = below = 0
    for code, _, outputs in samples:
        expected = (low + high) // 2
        if int(round(code)) != expected:
            raise MeasureError(f"trim step tried code {code:g}, the search gives {expected}")
        one, _ = majority(outputs, vdd, count)
        if one:
            low = expected
            above += 1
        else:
            high = expected
            below += 1
    if not above or not below:
        raise MeasureError(f"the trim runs never fell on both sides (search ended at {high})")
    return high


def check_sides(checks, code, vdd, count, trims=()):
    """The codes beside the result are decided again. Counts of ones that
    rise from the code below through the result (as the search decided it)
    to the code above mean a step the wrong way, which fails. Counts that
    fall but do not straddle one half put the 50 % code one step away from
    the result, which is returned as a note."""
    counts = []
    for side, expected in (("below", code - 1), ("above", code + 1)):
        if side not in checks:
            raise MeasureError(f"no decisions at the code {side} the result")
        tried, _, outputs = checks[side]
        if int(round(tried)) != expected:
            raise MeasureError(f"the check {side} the result tried code {tried:g}, not {expected}")
        counts.append(majority(outputs, vdd, count)[1])
    below, above = counts
    sequence = [(code - 1, below)]
    for tried, _, outputs in trims:
        if int(round(tried)) == code:
            sequence.append((code, majority(outputs, vdd, count)[1]))
    sequence.append((code + 1, above))
    for (low, ones_low), (high, ones_high) in zip(sequence, sequence[1:]):
        if ones_high > ones_low:
            raise MeasureError(f"a step went the wrong way: code {low} gives {ones_low} ones in {count} "
                               f"and code {high} gives {ones_high}, beside the result {code}")
    if 2 * below <= count or 2 * above > count:
        return f"codes {code - 1} and {code + 1} give {below} and {above} ones in {count}, " \
               f"so the 50 % code is a step away from the result {code}"
    return None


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


def summary(records, seeds, vdd, trim_steps, residual_steps, span, first=1, count=1):
    """Per slicer: final code, input differential under cal_en, threshold and
    residual (threshold less the cal_en differential), all in volts. A slicer
    that fails is listed with its reason, and the others are still given."""
    results, failures, notes = [], [], []
    numbers = range(first, first + seeds)
    for seed in numbers:
        for side in ("a", "b"):
            if (seed, side) not in records:
                raise MeasureError(f"no record of seed {seed}, slicer {side}")
            entry = records[(seed, side)]
            try:
                code = trim_replay(entry["trim"], vdd, trim_steps, count)
                if entry["code"] is None or int(round(entry["code"])) != code:
                    raise MeasureError(f"the deck kept code {entry['code']}, the search gives {code}")
                note = check_sides(entry["check"], code, vdd, count, entry["trim"])
                if note:
                    notes.append(f"seed {seed}, slicer {side}, beside the result: {note}")
                calibrated = entry["trim"][-1][1]
                threshold = residual_replay(entry["residual"], vdd, residual_steps, span)
            except MeasureError as error:
                failures.append(f"seed {seed}, slicer {side}: {error}")
                continue
            results.append({"seed": seed, "side": side, "code": code, "amp_offset": calibrated,
                            "threshold": threshold, "residual": threshold - calibrated})
    extra = set(records) - {(seed, side) for seed in numbers for side in ("a", "b")}
    if extra:
        raise MeasureError(f"records of slicers outside the run: {sorted(extra)}")
    return results, failures, notes


# ------------------------------------------------------------------------------
# Nodesets from the nominal copy
# ------------------------------------------------------------------------------

SEED_ONE = re.compile(r"_1([ab]?)(?=$|\.)")
TRIM_GATE = re.compile(r"\.gate_[np]$")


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
    nodes, trim DAC gates and nodes that a source fixes are left out."""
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
# Seed runs outside sign-off
# ------------------------------------------------------------------------------

def offset_limit(path):
    """The slicer_offset row's limit in mV from the locked limits file."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == "slicer_offset" and "max" in row:
            return float(row["max"])
    raise MeasureError(f"{path} holds no slicer_offset row with a max")


RUN_NAME = re.compile(r"^(\w+?)_(-?\d+)_(\d+)\.txt$")
FIGURE = re.compile(r"^seed(\d+)_([ab])_(code|residual_mv) = (\S+)$")
FAILURE = re.compile(r"^slicer: seed (\d+), slicer ([ab]): (.*)$")
NOTE = re.compile(r"^slicer: seed (\d+), slicer ([ab]), beside the result: (.*)$")


def read_seed_run(text, first, seeds):
    """Residuals, codes, failures and notes of one bench run of SEEDS seeds
    from FIRST. A run that did not finish, or a slicer with neither a
    residual nor a failure, is a failure of its own."""
    residuals, codes, failures, notes = {}, {}, [], []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            seed, side, kind, value = match.groups()
            target = residuals if kind == "residual_mv" else codes
            target[(int(seed), side)] = _number(value, line)
            continue
        match = NOTE.match(line)
        if match:
            notes.append((int(match.group(1)), match.group(2), match.group(3)))
            continue
        match = FAILURE.match(line)
        if match:
            failures.append((int(match.group(1)), match.group(2), match.group(3)))
    if not re.search(rf"^seeds = {seeds}$", text, re.M) or not re.search(r"^cpu_s = \S+$", text, re.M):
        failures.append((None, None, "the run did not finish"))
    failed = {(seed, side) for seed, side, _ in failures}
    for seed in range(first, first + seeds):
        for side in ("a", "b"):
            if (seed, side) not in residuals and (seed, side) not in failed:
                failures.append((seed, side, "no residual and no failure recorded"))
    return residuals, codes, failures, notes


def seed_summary(runs, seeds, limit):
    """Lines of the summary over runs {(corner, temp): [(first, text)]}."""
    lines = [f"{'corner':<10} {'temp':>5} {'slicers':>8} {'failed':>7} {'worst_mv':>9} {'seed':>5} "
             f"{'over_limit':>10} {'cpu_s':>8} {'notes':>6}"]
    details = []
    for (corner, temp), chunks in sorted(runs.items()):
        residuals, failures, notes, cpu = {}, [], [], 0.0
        for first, text in sorted(chunks):
            found, _, lost, remarks = read_seed_run(text, first, seeds)
            residuals.update(found)
            failures += [(first, *failure) for failure in lost]
            notes += remarks
            match = re.search(r"^cpu_s = (\S+)$", text, re.M)
            cpu += _number(match.group(1), match.group(0)) if match else 0.0
        if residuals:
            (seed, side), worst = max(residuals.items(), key=lambda item: abs(item[1]))
            worst_text, seed_text = f"{abs(worst):9.3f}", f"{seed}{side}"
        else:
            worst_text, seed_text = f"{'-':>9}", "-"
        over = sum(abs(value) > limit for value in residuals.values())
        lines.append(f"{corner:<10} {temp:>5} {len(residuals):>8} {len(failures):>7} {worst_text} "
                     f"{seed_text:>5} {over:>10} {cpu:8.0f} {len(notes):>6}")
        for first, seed, side, reason in failures:
            where = f"seed {seed}, slicer {side}" if seed is not None else f"run from seed {first}"
            details.append(f"{corner} {temp} C, {where}: {reason}")
        for (seed, side), value in sorted(residuals.items()):
            if abs(value) > limit:
                details.append(f"{corner} {temp} C, seed {seed}, slicer {side}: residual {value:.3f} mV")
        for seed, side, note in notes:
            details.append(f"{corner} {temp} C, seed {seed}, slicer {side}, note: {note}")
    return lines + [""] + (details or ["no failure"])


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
    command.add_argument("--first", type=int, default=1)
    command.add_argument("--trim-steps", type=int, required=True)
    command.add_argument("--decisions", type=int, required=True)
    command.add_argument("--residual-steps", type=int, required=True)
    command.add_argument("--span", type=float, required=True)
    command = commands.add_parser("seeds-summary")
    command.add_argument("folder")
    command.add_argument("--seeds", type=int, required=True)
    command.add_argument("--limits", required=True)
    command.add_argument("--out", required=True)
    command = commands.add_parser("nodesets")
    command.add_argument("listing")
    command.add_argument("--seeds", type=int, required=True)
    command.add_argument("--out", required=True)
    command.add_argument("--fixed", required=True)
    command.add_argument("--first", type=int, default=1)
    args = parser.parse_args(argv)
    if args.command == "seeds-summary":
        try:
            runs = {}
            for path in sorted(pathlib.Path(args.folder).glob("*.txt")):
                match = RUN_NAME.match(path.name)
                if not match:
                    raise MeasureError(f"{path} is not named corner_temp_first.txt")
                corner, temp, first = match.groups()
                runs.setdefault((corner, int(temp)), []).append((int(first), path.read_text()))
            if not runs:
                raise MeasureError(f"no seed run in {args.folder}")
            text = "\n".join(seed_summary(runs, args.seeds, offset_limit(args.limits))) + "\n"
            pathlib.Path(args.out).write_text(text)
        except (MeasureError, OSError) as error:
            print(f"slicer: {error}", file=sys.stderr)
            return 1
        print(text, end="")
        return 0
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
        results, failures, notes = summary(records, args.seeds, args.vdd, args.trim_steps,
                                           args.residual_steps, args.span, args.first, args.decisions)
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
    for note in notes:
        print(f"slicer: {note}", file=sys.stderr)
    for failure in failures:
        print(f"slicer: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
