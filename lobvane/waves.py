# ==============================================================================
# waves.py                   ngspice wrdata tables and threshold crossings
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Numbers with SPICE suffixes
# ------------------------------------------------------------------------------

SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    """Value of a number such as 125p, 4n or 0.7 (trailing unit letters refused)."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise WaveError(f"'{text}' is not a number (suffixes f p n u m k meg g t)")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def quantity(text):
    """argparse type for spice_number."""
    try:
        return spice_number(text)
    except WaveError as error:
        raise argparse.ArgumentTypeError(str(error))


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

class Waves:
    """Named columns of one transient, time first."""

    def __init__(self, path, names, table):
        self.path = str(path)
        self.names = names
        self.table = table
        self.time = table[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            shown = " ".join(self.names[:12]) + (" ..." if len(self.names) > 12 else "")
            raise WaveError(f"{self.path}: no vector '{name}' (has: {shown})")
        return self.table[:, self.names.index(key)]

    def __len__(self):
        return len(self.time)


def read_wrdata(path, stop):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Fails unless time never decreases and the last point reaches stop (s).
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    header_index = next((i for i, line in enumerate(lines) if line.strip()), None)
    if header_index is None:
        raise WaveError(f"{path}: empty file")
    names = [name.lower() for name in lines[header_index].split()]
    if names[0] != "time":
        raise WaveError(f"{path}: first column is '{names[0]}', not time "
                        "(write with wr_vecnames and a transient)")
    if names.count("time") > 1:
        raise WaveError(f"{path}: several time columns (write with wr_singlescale)")
    if len(names) < 2:
        raise WaveError(f"{path}: no vector beside time")

    # rows
    body = [(number, line) for number, line in enumerate(lines[header_index + 1:], start=header_index + 2)
            if line.strip()]
    if len(body) < 2:
        raise WaveError(f"{path}: fewer than two data lines")
    try:
        table = np.loadtxt([line for _, line in body], ndmin=2)
    except ValueError:
        table = None
    if table is None or table.shape[1] != len(names):
        for number, line in body:
            fields = line.split()
            if len(fields) != len(names):
                raise WaveError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
            try:
                [float(field) for field in fields]
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        raise WaveError(f"{path}: unreadable table")
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        raise WaveError(f"{path}:{body[int(np.argmin(finite))][0]}: non-finite value")

    # time axis
    # Equal neighbours are accepted because wrdata prints eight digits, and two
    # time points closer than that print alike.
    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0))
        raise WaveError(f"{path}: time goes back from {time[index]:.7e} to {time[index + 1]:.7e}")
    if time[-1] <= time[0]:
        raise WaveError(f"{path}: time does not advance")
    if time[-1] < stop * (1 - 1e-6):
        raise WaveError(f"{path}: ends at {time[-1]:.4e} s, before the stop time {stop:.4e} s "
                        "(the transient stopped short)")

    return Waves(path, names, table)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction=0):
    """Times where value crosses level, linearly interpolated.

    direction: +1 rising only, -1 falling only, 0 both.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, level):
    return crossings(time, value, level, +1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def figure_name(vector):
    return re.sub(r"\W+", "_", vector.lower()).strip("_")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.waves",
                                     description="Check a wrdata table and print its range.")
    parser.add_argument("path")
    parser.add_argument("--stop", type=quantity, required=True, help="expected stop time, s")
    parser.add_argument("vectors", nargs="*", help="vectors to summarise")
    args = parser.parse_intermixed_args(argv)

    try:
        waves = read_wrdata(args.path, args.stop)
        lines = [("points", len(waves)), ("stop_ns", waves.time[-1] * 1e9)]
        for vector in args.vectors:
            column = waves[vector]
            lines += [(figure_name(vector) + "_min", column.min()),
                      (figure_name(vector) + "_max", column.max())]
    except (ValueError, OSError) as error:
        print(f"lobvane.waves: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
