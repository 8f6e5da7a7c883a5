# ==============================================================================
# codes.py                   Deskew and dcd codes from block figures
# ==============================================================================

import argparse
import sys

import numpy as np


class CodeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Clock path table
# ------------------------------------------------------------------------------

def read_grid(path):
    """Rows of code, dcd, delay (ps) and ck to ckb spacing (ps)."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise CodeError(f"{path}: {error}") from None
    if table.shape[1] != 4 or len(table) < 3:
        raise CodeError(f"{path}: expected rows of code, dcd, delay and spacing")
    return table


def delay_curve(grid, dcd):
    """Codes and delays at one dcd, sorted by code; the delay must rise."""
    rows = grid[grid[:, 1] == dcd]
    rows = rows[np.argsort(rows[:, 0])]
    codes, index = np.unique(rows[:, 0], return_index=True)
    delays = rows[index, 2]
    if codes.size < 2:
        raise CodeError(f"fewer than two codes measured at dcd {dcd:g}")
    if np.any(np.diff(delays) <= 0):
        raise CodeError(f"the delay does not rise with the code at dcd {dcd:g}")
    return codes, delays


def spacing_curve(grid, code):
    """dcd values and ck to ckb spacings at one deskew code, sorted by dcd."""
    rows = grid[grid[:, 0] == code]
    dcd, index = np.unique(rows[:, 1], return_index=True)
    spacing = rows[index, 3]
    if dcd.size < 2:
        raise CodeError(f"fewer than two dcd values measured at code {code:g}")
    if np.any(np.diff(spacing) == 0):
        raise CodeError(f"the spacing does not move with dcd at code {code:g}")
    return dcd, spacing


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def deskew_target(eye_phase, sampling, delays, ui):
    """Line delay that puts slicer A's sampling instant on the eye centre.

    The instant is the deskew input's edge plus the delay plus the slicer's
    own sampling instant, so the delay is the eye phase less the sampling
    instant, modulo one UI (a UI more swaps the slicers, which the logic's
    stream order resolves). Of the candidates inside the line's range, the one
    nearest the middle leaves most room for drift.
    """
    base = (eye_phase - sampling) % ui
    low, high = delays[0], delays[-1]
    candidates = base + ui * np.arange(np.floor((low - base) / ui), np.ceil((high - base) / ui) + 1)
    candidates = candidates[(candidates >= low) & (candidates <= high)]
    if candidates.size == 0:
        raise CodeError(f"no delay from {low:.1f} to {high:.1f} ps puts the clock on the eye centre")
    middle = 0.5 * (low + high)
    return float(candidates[np.argmin(np.abs(candidates - middle))])


def code_for(target, codes, delays, last):
    """Nearest integer code to the delay target on the measured curve."""
    code = np.interp(target, delays, codes)
    return int(np.clip(np.rint(code), 0, last))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.codes")
    parser.add_argument("--grid", required=True, help="rows of code, dcd, delay and spacing")
    parser.add_argument("--eye-phase-ps", type=float, required=True)
    parser.add_argument("--sampling-a-ps", type=float, required=True)
    parser.add_argument("--sampling-b-ps", type=float, required=True)
    parser.add_argument("--ui-ps", type=float, default=125.0)
    parser.add_argument("--dcd-middle", type=int, default=8)
    args = parser.parse_args(argv)

    try:
        grid = read_grid(args.grid)
        codes, delays = delay_curve(grid, args.dcd_middle)
        target = deskew_target(args.eye_phase_ps, args.sampling_a_ps, delays, args.ui_ps)
        code = code_for(target, codes, delays, 255)

        # slicer B samples one UI after slicer A
        swept = np.array([c for c in np.unique(grid[:, 0]) if np.count_nonzero(grid[:, 0] == c) >= 2])
        if swept.size == 0:
            raise CodeError("no code has more than one dcd value measured")
        dcd_values, spacing = spacing_curve(grid, swept[np.argmin(np.abs(swept - code))])
        spacing_target = args.ui_ps + args.sampling_a_ps - args.sampling_b_ps
        order = np.argsort(spacing)
        dcd = code_for(spacing_target, dcd_values[order], spacing[order], 15)
    except CodeError as error:
        print(f"model.codes: {error}", file=sys.stderr)
        return 1

    print(f"deskew_target_ps = {target:.2f}")
    print(f"deskew_code = {code}")
    print(f"deskew_predicted_ps = {np.interp(code, codes, delays):.2f}")
    print(f"spacing_target_ps = {spacing_target:.2f}")
    print(f"dcd_code = {dcd}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
