# ==============================================================================
# eye.py                     Eye height and width at the slicer input
# ==============================================================================

import argparse
import sys

import numpy as np

from lobvane.prbs import LOCK_LIMIT, PERIOD, align, prbs7
from lobvane.waves import crossings, quantity, read_wrdata, rising_edges


# ------------------------------------------------------------------------------
# Height
# ------------------------------------------------------------------------------

def sample_values(time, value, instants):
    time = np.asarray(time, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, np.asarray(value, dtype=float))


def eye_height_mv(time, value, instants, sent):
    """Smallest sampled 1 minus largest sampled 0, mV; negative when closed."""
    sampled = sample_values(time, value, instants)
    sent = np.asarray(sent)
    if sent.shape != sampled.shape:
        raise ValueError(f"{sampled.size} sampling instants but {sent.size} sent bits")
    if not np.isin(sent, (0, 1)).all():
        raise ValueError("sent bits must be 0 or 1")
    ones = sampled[sent == 1]
    zeros = sampled[sent == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the sent bits need at least one 1 and one 0")
    return (ones.min() - zeros.max()) * 1e3


# ------------------------------------------------------------------------------
# Width
# ------------------------------------------------------------------------------

def fold(times, ui, centre):
    """Phases of times relative to centre, in [-ui/2, ui/2)."""
    return (np.asarray(times, dtype=float) - centre + ui / 2) % ui - ui / 2


def circular_centre(times, ui):
    """Mean phase of times on a ring of one ui."""
    angle = 2 * np.pi * (np.asarray(times, dtype=float) % ui) / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean % (2 * np.pi)) * ui / (2 * np.pi)


def eye_width(time, value, ui, start=0.0, threshold=0.0):
    """Eye width at threshold: ui minus the spread of folded crossings, s.

    Returns (width, crossing count). The crossings are folded around their
    own circular mean, so a cluster that straddles the fold is not split.
    """
    times = crossings(time, value, threshold)
    times = times[times >= start]
    if times.size < 2:
        raise ValueError(f"only {times.size} threshold crossings after {start:g} s")
    phases = fold(times, ui, circular_centre(times, ui))
    return ui - (phases.max() - phases.min()), times.size


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot_eye(path, time, value, ui, instants, start=0.0, title=""):
    """Two-UI eye, traces stepped by one UI, sampling instants marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) * 1e3
    keep = time >= start
    time, value = time[keep], value[keep]
    instants = np.asarray(instants, dtype=float)
    instants = instants[instants >= start]
    origin = circular_centre(instants, ui) - ui if instants.size else 0.0

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=100)
    for shift in (0.0, ui):
        phase = (time - origin - shift) % (2 * ui)
        wrap = np.flatnonzero(np.diff(phase) < 0) + 1
        x = np.insert(phase * 1e12, wrap, np.nan)
        y = np.insert(value, wrap, np.nan)
        axes.plot(x, y, color="tab:blue", linewidth=0.5, alpha=0.35, rasterized=True)

    # sampling instants
    if instants.size:
        sampled = np.interp(instants, time, value) if time.size else np.zeros(0)
        phase = (instants - origin - ui / 2) % ui + ui / 2
        axes.plot(phase * 1e12, sampled, "o", color="tab:red", markersize=2.5, label="samples")
        axes.axvline(ui * 1e12, color="tab:red", linewidth=0.8, linestyle="--")
        axes.legend(loc="upper right", fontsize=8)

    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlim(0, 2 * ui * 1e12)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("differential (mV)")
    if title:
        axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def sent_bits(time, value, instants, limit=LOCK_LIMIT):
    """Sent PRBS7 bit of each instant, aligned on the samples' own signs.

    The signs only choose the offset into the PRBS7 period, and every height
    is then judged against the PRBS7 bit, so a wrong decision still shows.
    """
    decisions = (sample_values(time, value, instants) > 0).astype(np.int8)
    offset, errors = align(decisions)
    if errors > limit * decisions.size:
        raise ValueError(f"samples do not follow PRBS7: best offset misses {errors} of "
                         f"{decisions.size}, so the eye is not measured")
    index = (offset + np.arange(decisions.size)) % PERIOD
    return prbs7(PERIOD)[index]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.eye",
                                     description="Eye at the slicer input from a wrdata table.")
    parser.add_argument("path")
    parser.add_argument("--stop",    type=quantity, required=True, help="expected stop time, s")
    parser.add_argument("--plus",    required=True, help="outp vector, or the differential one")
    parser.add_argument("--minus",   help="outn vector")
    parser.add_argument("--clock",   required=True, help="slicer A clock (ck)")
    parser.add_argument("--clock-b", required=True, help="slicer B clock (ckb)")
    parser.add_argument("--vdd",     type=quantity, required=True)
    parser.add_argument("--ui",      type=quantity, default=125e-12, help="s")
    parser.add_argument("--start",   type=quantity, required=True, help="end of start-up, s")
    parser.add_argument("--plot",    help="PNG of the eye")
    parser.add_argument("--title",   default="")
    args = parser.parse_args(argv)

    try:
        waves = read_wrdata(args.path, args.stop)
        time = waves.time
        value = waves[args.plus] - (waves[args.minus] if args.minus else 0.0)

        instants = {}
        for slicer, clock in (("a", args.clock), ("b", args.clock_b)):
            edges = rising_edges(time, waves[clock], args.vdd / 2)
            instants[slicer] = edges[edges >= args.start]
            if instants[slicer].size < 8:
                raise ValueError(f"only {instants[slicer].size} rising edges of {clock} after start-up")

        merged = np.concatenate([instants["a"], instants["b"]])
        order = np.argsort(merged, kind="stable")
        sent = np.empty(merged.size, dtype=np.int8)
        sent[order] = sent_bits(time, value, merged[order])
        count = instants["a"].size
        height_a = eye_height_mv(time, value, instants["a"], sent[:count])
        height_b = eye_height_mv(time, value, instants["b"], sent[count:])
        width, crossing_count = eye_width(time, value, args.ui, args.start)

        if args.plot:
            plot_eye(args.plot, time, value, args.ui, merged, args.start, args.title)
    except (ValueError, OSError) as error:
        print(f"lobvane.eye: {error}", file=sys.stderr)
        return 1

    print(f"eye_height_mv = {min(height_a, height_b):.4g}")
    print(f"eye_height_a_mv = {height_a:.4g}")
    print(f"eye_height_b_mv = {height_b:.4g}")
    print(f"eye_width_ps = {width * 1e12:.4g}")
    print(f"eye_width_ui = {width / args.ui:.4g}")
    print(f"samples = {merged.size}")
    print(f"crossings = {crossing_count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
