# ==============================================================================
# lane.py                    Lane bench characterisation and figures
# ==============================================================================

import argparse
import sys

import numpy as np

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


def ones_share(waves, skip, vdd):
    share = {}
    for slicer, clock in (("a", "v(xrx.ck)"), ("b", "v(xrx.ckb)")):
        bits = decisions(waves.time, waves[clock], waves[f"v(xrx.q{slicer})"], skip, vdd)
        share[slicer] = float(np.mean(bits)), len(bits)
    return share


# ------------------------------------------------------------------------------
# Eye centre against the deskew input
# ------------------------------------------------------------------------------

def circular_mean(phases, period):
    angle = 2 * np.pi * np.asarray(phases) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean * period / (2 * np.pi)) % period


def eye_phase(time, data, clock_in, skip, ui, vdd):
    """Phase of the eye centre after a rising edge of the deskew input, folded
    onto one UI, from the zero crossings of the data."""
    edges = rising_edges(time, clock_in, 0.5 * vdd)
    edges = edges[edges > skip]
    zeros = crossings(time, data, 0.0)
    zeros = zeros[zeros > skip]
    if len(edges) < 4 or len(zeros) < 8:
        raise LaneError(f"too few clock edges ({len(edges)}) or data crossings ({len(zeros)}) to place the eye")
    reference = edges[0]
    crossing = circular_mean((zeros - reference) % ui, ui)
    return (crossing + ui / 2) % ui, reference


def choose_coarse(table, phase, ui, anchor_shift):
    """Coarse code and target delay: the delay that puts the clock at the eye
    centre, taken from the candidates one UI apart nearest the middle of the
    line's range, and the last coarse tap not past it."""
    codes = np.array([code for code, _ in table])
    delays = np.array([delay for _, delay in table]) + anchor_shift
    if np.any(np.diff(delays) <= 0):
        raise LaneError("the deskew delay does not rise with the coarse code")
    middle = 0.5 * (delays[0] + delays[-1])
    candidates = phase + ui * np.arange(-8, 9)
    candidates = candidates[(candidates >= delays[0]) & (candidates <= delays[-1])]
    if len(candidates) == 0:
        raise LaneError("no delay of the line puts the clock at the eye centre")
    target = candidates[np.argmin(np.abs(candidates - middle))]
    index = max(0, int(np.searchsorted(delays, target, side="right")) - 1)
    return int(codes[index]), float(target)


def read_table(path):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LaneError(f"{path}: {error}") from None
    if table.shape[1] != 2 or len(table) < 2:
        raise LaneError(f"{path}: expected rows of code and delay")
    return [(int(code), float(delay)) for code, delay in table]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command_ones(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    share = ones_share(waves, args.skip_ps * 1e-12, args.vdd)
    print(f"share_a = {share['a'][0]:.4f}")
    print(f"share_b = {share['b'][0]:.4f}")
    print(f"decisions = {min(share['a'][1], share['b'][1])}")


def command_centre(args):
    waves = read_wrdata(args.waves, args.stop_ps * 1e-12)
    ui = args.ui_ps * 1e-12
    data = waves["v(xlane.xrx.slp)"] - waves["v(xlane.xrx.sln)"]
    phase, reference = eye_phase(waves.time, data, waves["v(xlane.ck_b0)"], args.skip_ps * 1e-12, ui, args.vdd)

    # the line's delay at the anchor code in the lane, against the sweep's
    table = read_table(args.table)
    anchor = dict(table).get(args.anchor_code)
    if anchor is None:
        raise LaneError(f"the table has no row for the anchor code {args.anchor_code}")
    clock_in = waves["v(xlane.ck_b0)"]
    clock = waves["v(xlane.xrx.ck)"]
    period = 2 * ui
    edges_in = rising_edges(waves.time, clock_in, 0.5 * args.vdd)
    edges_out = rising_edges(waves.time, clock, 0.5 * args.vdd)
    edges_in = edges_in[edges_in > args.skip_ps * 1e-12]
    if len(edges_in) < 2 or len(edges_out) < 2:
        raise LaneError("too few clock edges in the training run")
    later = edges_out[edges_out > edges_in[0]]
    lag = (later[0] - edges_in[0]) * 1e12
    shift = ((lag - anchor + period * 1e12 / 2) % (period * 1e12)) - period * 1e12 / 2

    coarse, target = choose_coarse(table, phase * 1e12, args.ui_ps, shift)
    print(f"eye_phase_ps = {phase * 1e12:.2f}")
    print(f"anchor_shift_ps = {shift:.2f}")
    print(f"target_ps = {target:.2f}")
    print(f"coarse_code = {coarse}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.lane")
    commands = parser.add_subparsers(dest="command", required=True)

    ones = commands.add_parser("ones", help="share of ones of both slicers")
    ones.add_argument("--waves", required=True)
    ones.add_argument("--stop-ps", type=float, required=True)
    ones.add_argument("--skip-ps", type=float, default=0.0)
    ones.add_argument("--vdd", type=float, required=True)
    ones.set_defaults(run=command_ones)

    centre = commands.add_parser("centre", help="coarse deskew code from a training run")
    centre.add_argument("--waves", required=True)
    centre.add_argument("--stop-ps", type=float, required=True)
    centre.add_argument("--skip-ps", type=float, default=0.0)
    centre.add_argument("--ui-ps", type=float, default=125.0)
    centre.add_argument("--table", required=True)
    centre.add_argument("--anchor-code", type=int, required=True)
    centre.add_argument("--vdd", type=float, required=True)
    centre.set_defaults(run=command_centre)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (LaneError, WaveError, OSError) as error:
        print(f"lobvane.lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
