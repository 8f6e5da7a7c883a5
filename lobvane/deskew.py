# ==============================================================================
# deskew.py                  Deskew line delay tables and edge checks
# ==============================================================================

import argparse
import sys

import numpy as np

from lobvane.waves import WaveError, crossings, quantity, read_wrdata


class DeskewError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Delay table
# ------------------------------------------------------------------------------

def read_table(path):
    """Code and delay (ps) pairs, one pair a line, as a dict sorted by code."""
    table = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise DeskewError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise DeskewError(f"{path}:{number}: expected 'code delay_ps', got '{line.strip()}'")
        try:
            code = int(fields[0])
            delay = float(fields[1])
        except ValueError:
            raise DeskewError(f"{path}:{number}: not a code and a delay: '{line.strip()}'") from None
        if not 0 <= code <= 255:
            raise DeskewError(f"{path}:{number}: code {code} is outside 0..255")
        if not np.isfinite(delay) or delay <= 0:
            raise DeskewError(f"{path}:{number}: delay {delay} is not a positive number")
        if code in table:
            raise DeskewError(f"{path}:{number}: code {code} given twice")
        table[code] = delay
    if len(table) < 2:
        raise DeskewError(f"{path}: fewer than two codes")
    return dict(sorted(table.items()))


def sweep_figures(table):
    """Figures of a code to delay table (ps).

    Steps are taken between neighbouring codes only. The table is monotonic when
    every measured code is slower than every lower measured code's delay.
    Coarse steps compare fine code 0 of neighbouring coarse codes, and the fine
    range is the span of fine codes 0 to 7 of one coarse code times 8/7.
    """
    codes = sorted(table)
    delays = [table[code] for code in codes]
    if 0 not in table or 255 not in table:
        raise DeskewError("the table needs codes 0 and 255")

    steps = [(table[code + 1] - table[code], code + 1) for code in codes if code + 1 in table]
    if not steps:
        raise DeskewError("no two neighbouring codes in the table")
    largest_step, largest_at = max(steps)
    smallest_step, smallest_at = min(steps)

    monotonic = all(later > earlier for earlier, later in zip(delays, delays[1:]))
    worst_order, worst_at = min((later - earlier, code) for (earlier, later), code
                                in zip(zip(delays, delays[1:]), codes[1:]))

    coarse = [(table[8 * (k + 1)] - table[8 * k], 8 * (k + 1)) for k in range(31)
              if 8 * k in table and 8 * (k + 1) in table]
    spans = [(table[8 * k + 7] - table[8 * k], 8 * k) for k in range(32)
             if 8 * k in table and 8 * k + 7 in table]
    if not coarse or not spans:
        raise DeskewError("the table needs fine codes 0 and 7 of neighbouring coarse codes")
    largest_coarse, largest_coarse_at = max(coarse)
    smallest_span, smallest_span_at = min(spans)
    fine_range = smallest_span * 8.0 / 7.0

    return {
        "delay_code0_ps": table[0],
        "delay_code255_ps": table[255],
        "range_ps": table[255] - table[0],
        "largest_step_ps": largest_step,
        "largest_step_code": largest_at,
        "smallest_step_ps": smallest_step,
        "smallest_step_code": smallest_at,
        "monotonic": int(monotonic),
        "worst_order_ps": worst_order,
        "worst_order_code": worst_at,
        "largest_coarse_step_ps": largest_coarse,
        "largest_coarse_step_code": largest_coarse_at,
        "smallest_fine_range_ps": fine_range,
        "smallest_fine_range_code": smallest_span_at,
        "fine_over_coarse": fine_range / largest_coarse,
        "codes": len(codes),
    }


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def high_pulses(time, value, vdd, start=0.0):
    """Rise and fall times (50 %) of every high pulse after start.

    A pulse that crosses 20 % but not 80 %, or the reverse, is a runt and makes
    the counts at the three levels differ; runts counts those levels' excess.
    A pulse still high at the end has no fall and is not returned.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    time, value = time[keep], value[keep]
    if len(time) < 2:
        raise DeskewError("no samples after the start time")
    counts = [len(crossings(time, value, level * vdd, +1)) for level in (0.2, 0.5, 0.8)]
    rises = crossings(time, value, 0.5 * vdd, +1)
    falls = crossings(time, value, 0.5 * vdd, -1)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            pulses.append((rise, later[0]))
    return pulses, max(counts) - min(counts)


def enabled_edges(time, clock, enable, vdd, stop):
    """Input rising edges (50 %) at which the enable is high, before stop."""
    rises = crossings(time, clock, 0.5 * vdd, +1)
    levels = np.interp(rises, time, enable)
    return [rise for rise, level in zip(rises, levels) if level > 0.5 * vdd and rise < stop]


def column(waves, name):
    """A node's column, written by wrdata as name or v(name)."""
    key = name if name in waves else f"v({name})"
    return waves[key]


def change_figures(waves, vdd, settle):
    """Edge counts and shortest high times of one run with an enable gap.

    settle (s): the last input edge counted is that long before the end, so
    that every pulse it launched has reached both outputs.
    """
    time = waves.time
    stop = time[-1] - settle
    if stop <= time[0]:
        raise DeskewError("the run is shorter than its settling time")
    expected = enabled_edges(time, column(waves, "ck_in"), column(waves, "en"), vdd, stop)
    if not expected:
        raise DeskewError("no enabled input edge")
    figures = {"expected_edges": len(expected)}
    for name in ("ck", "ckb"):
        pulses, runts = high_pulses(time, column(waves, name), vdd)
        highs = np.array([fall - rise for rise, fall in pulses])
        if len(highs) == 0:
            raise DeskewError(f"{name} has no complete high pulse")
        nominal = float(np.median(highs))
        figures[f"{name}_edges"] = len(crossings(time, column(waves, name), 0.5 * vdd, +1))
        figures[f"{name}_runts"] = runts
        figures[f"{name}_high_nominal_ps"] = nominal * 1e12
        figures[f"{name}_high_shortest_ps"] = float(highs.min()) * 1e12
        figures[f"{name}_high_ratio"] = float(highs.min()) / nominal
    return figures


def gap_level(waves, vdd, start, stop):
    """Highest level of ck and ckb between start and stop, as a share of vdd."""
    time = waves.time
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise DeskewError("no samples in the gap")
    return max(float(column(waves, name)[inside].max()) for name in ("ck", "ckb")) / vdd


# ------------------------------------------------------------------------------
# Spacing against dcd
# ------------------------------------------------------------------------------

def window_spacings(time, ck, ckb, vdd, start, window, count, guard=None):
    """ck to ckb spacing (s) in each of count windows from start.

    dcd changes at the start of every window. The last ckb rise of a window,
    at least guard (half a window if not given) after its start, is taken
    against the last ck rise before it.
    """
    time = np.asarray(time, dtype=float)
    guard = 0.5 * window if guard is None else guard
    if window <= 0 or count < 1 or not 0 <= guard < window:
        raise DeskewError("the windows need a positive width and count, and a guard inside them")
    if time[-1] < start + count * window * 0.999:
        raise DeskewError("the run ends before the last window")
    ck_rises = crossings(time, ck, 0.5 * vdd, +1)
    ckb_rises = crossings(time, ckb, 0.5 * vdd, +1)
    spacings = []
    for k in range(count):
        low = start + k * window
        inside = ckb_rises[(ckb_rises >= low + guard) & (ckb_rises < low + window)]
        if not len(inside):
            raise DeskewError(f"window {k}: no ckb rise after its guard")
        earlier = ck_rises[ck_rises < inside[-1]]
        if not len(earlier):
            raise DeskewError(f"window {k}: no ck rise before ckb")
        spacings.append(inside[-1] - earlier[-1])
    return spacings


def best_dcd(spacings, target):
    """dcd code whose spacing is nearest the target, the lower code on a tie.

    spacings: dict of dcd code to spacing (s). Errors are compared to 0.01 ps.
    """
    if not spacings:
        raise DeskewError("no spacing to choose from")
    return min(spacings, key=lambda dcd: (round(abs(spacings[dcd] - target) * 1e14), dcd))


def spacing_figures(waves, vdd, start, window, order, target, guard=None):
    if len(set(order)) != len(order):
        raise DeskewError("a dcd code is given twice")
    values = window_spacings(waves.time, column(waves, "ck"), column(waves, "ckb"), vdd,
                             start, window, len(order), guard)
    spacings = dict(zip(order, values))
    figures = {f"spacing_dcd{dcd}_ps": spacings[dcd] * 1e12 for dcd in sorted(spacings)}
    ordered = [spacings[dcd] for dcd in sorted(spacings)]
    figures["dcd_monotonic"] = int(all(later > earlier for earlier, later in zip(ordered, ordered[1:])))
    steps = np.diff(ordered) * 1e12
    figures["largest_dcd_step_ps"] = float(steps.max()) if len(steps) else 0.0
    chosen = best_dcd(spacings, target)
    figures["best_dcd"] = chosen
    figures["best_spacing_ps"] = spacings[chosen] * 1e12
    figures["best_error_ps"] = (spacings[chosen] - target) * 1e12
    return figures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def format_value(value):
    return str(value) if isinstance(value, int) else f"{value:.4g}"


def command_sweep(args):
    return sweep_figures(read_table(args.table))


def command_change(args):
    waves = read_wrdata(args.waves, args.stop)
    figures = change_figures(waves, args.vdd, args.settle)
    figures["gap_level"] = gap_level(waves, args.vdd, args.gap_start, args.gap_stop)
    return figures


def dcd_list(text):
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of dcd codes: '{text}'") from None
    if any(not 0 <= code <= 15 for code in codes):
        raise argparse.ArgumentTypeError(f"a dcd code is outside 0..15: '{text}'")
    return codes


def command_spacing(args):
    waves = read_wrdata(args.waves, args.stop)
    return spacing_figures(waves, args.vdd, args.start, args.window, args.dcd, args.target, args.guard)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.deskew",
                                     description="Deskew line delay table and edge checks.")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="figures of a code to delay table")
    sweep.add_argument("--table", required=True, help="file of 'code delay_ps' lines")
    sweep.set_defaults(run=command_sweep)

    change = commands.add_parser("change", help="edge counts of a run with an enable gap")
    change.add_argument("--waves", required=True, help="wrdata table of ck_in, en, ck and ckb")
    change.add_argument("--stop", type=quantity, required=True, help="stop time of the run, s")
    change.add_argument("--vdd", type=float, required=True)
    change.add_argument("--settle", type=quantity, required=True,
                        help="time an input edge needs to reach both outputs, s")
    change.add_argument("--gap-start", type=quantity, required=True, help="start of the quiet gap, s")
    change.add_argument("--gap-stop", type=quantity, required=True, help="end of the quiet gap, s")
    change.set_defaults(run=command_change)

    spacing = commands.add_parser("spacing", help="ck to ckb spacing in windows of stepped dcd")
    spacing.add_argument("--waves", required=True, help="wrdata table of ck and ckb")
    spacing.add_argument("--stop", type=quantity, required=True, help="stop time of the run, s")
    spacing.add_argument("--vdd", type=float, required=True)
    spacing.add_argument("--start", type=quantity, required=True, help="start of the first window, s")
    spacing.add_argument("--window", type=quantity, required=True, help="width of each window, s")
    spacing.add_argument("--dcd", type=dcd_list, required=True, help="dcd code of each window, comma separated")
    spacing.add_argument("--target", type=quantity, required=True, help="spacing to aim at, s")
    spacing.add_argument("--guard", type=quantity, help="time after a dcd change before its ckb rise, s")
    spacing.set_defaults(run=command_spacing)

    args = parser.parse_args(argv)
    try:
        figures = args.run(args)
    except (DeskewError, WaveError, OSError) as error:
        print(f"lobvane.deskew: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
