# ==============================================================================
# kick.py                    Slicer kick on the amplifier output
# ==============================================================================

import argparse
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from lobvane.waves import WaveError, crossings, read_wrdata, rising_edges


class KickError(ValueError):
    pass


PS = 1e-12
# Runs of the fit: input sign at the pads, then the decisions of A and B
RUNS = (("p", 1, 1, 1), ("n", -1, 0, 0), ("ab", 0, 1, 0), ("ba", 0, 0, 1))

# The decision attributed to a clock edge starts this far before the edge at
# the latest, at the quietest point of the kick there.
SWITCH_SEARCH_PS = 60.0


# ------------------------------------------------------------------------------
# Profiles
# ------------------------------------------------------------------------------

def periodic_profile(time, value, edges, period, dt):
    """Mean of value over one period after each edge, every dt from the edge."""
    phase = np.arange(int(round(period / dt))) * dt
    rows = [np.interp(edge + phase, time, value) for edge in edges]
    return np.mean(rows, axis=0)


def held_decisions(time, clock, output, edges, vdd):
    """Slicer output at the first falling clock edge after each rising edge."""
    falls = crossings(time, clock, 0.5 * vdd, -1)
    result = []
    for edge in edges:
        later = falls[falls > edge]
        if later.size == 0:
            raise KickError(f"no falling clock edge after {edge / PS:.1f} ps")
        result.append(int(np.interp(later[0], time, output) > 0.5 * vdd))
    return np.array(result)


def run_profiles(run, decision_a, decision_b, period, periods, vdd, dt):
    """Profile of one run anchored on slicer A's rising clock edges."""
    time = run.time
    edges_a = rising_edges(time, run.ck, 0.5 * vdd)
    edges_a = edges_a[edges_a + period <= time[-1]]
    if edges_a.size < periods:
        raise KickError(f"only {edges_a.size} whole clock periods, {periods} wanted")
    edges_a = edges_a[-periods:]
    edges_ckb = rising_edges(time, run.ckb, 0.5 * vdd)
    edges_b = []
    for edge in edges_a:
        later = edges_ckb[(edges_ckb > edge) & (edges_ckb < edge + period)]
        if later.size != 1:
            raise KickError(f"{later.size} ckb edges in the period after the ck edge at {edge / PS:.1f} ps")
        edges_b.append(later[0])
    edges_b = np.array(edges_b)

    for name, clock, output, edges, wanted in (("A", run.ck, run.qa, edges_a, decision_a),
                                               ("B", run.ckb, run.qb, edges_b[edges_b + period <= time[-1]],
                                                decision_b)):
        decided = held_decisions(time, clock, output, edges, vdd)
        if np.any(decided != wanted):
            raise KickError(f"slicer {name} decided {decided.tolist()} where the run wants {wanted}")

    return SimpleNamespace(profile=periodic_profile(time, run.value, edges_a, period, dt),
                           spacing=float(np.mean(edges_b - edges_a)))


def rolled(profile, shift, dt):
    """Periodic profile read shift (s) later, on the same grid."""
    grid = np.arange(profile.size) * dt
    period = profile.size * dt
    return np.interp((grid + shift) % period, np.append(grid, period), np.append(profile, profile[0]))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(runs, period, periods, vdd, dt=1 * PS):
    """Kick of each slicer, its decision part and the product term.

    runs holds the runs of RUNS in order. With decisions d of +-1 and v the
    slicer input at a slicer's own edge, the slicer input is

        level + common + sum over slicers (input v + part d) + ab d_a d_b

    The runs at the line's level give input v + part of both slicers, the
    runs of opposite decisions at zero input the difference of the parts.
    Each slicer's terms are taken from its own edge to the other's, where
    the decision changes, and the level is the median of the first pair.
    """
    if len(runs) != len(RUNS):
        raise KickError(f"{len(runs)} runs, expected {len(RUNS)}")
    fitted = [run_profiles(run, a, b, period, periods, vdd, dt) for run, (_, _, a, b) in zip(runs, RUNS)]
    spacings = np.array([f.spacing for f in fitted])
    if np.ptp(spacings) > 2 * PS:
        raise KickError(f"the ck to ckb spacing moves by {np.ptp(spacings) / PS:.2f} ps between the runs")
    high, low, ab, ba = (f.profile for f in fitted)

    result = SimpleNamespace(dt=dt, period=period, spacing=float(spacings.mean()))
    both = 0.5 * (high - low)
    parts = 0.5 * (ab - ba)
    result.level = float(np.median(both))
    if result.level <= 0:
        raise KickError(f"the slicer input sits at {result.level * 1e3:.2f} mV for a positive input")
    result.common = 0.25 * (high + low + ab + ba)
    result.kick_ab = 0.25 * (high + low - ab - ba)

    # switch points, where the decision parts are quietest before each edge
    phase = np.arange(both.size) * dt
    switch = {}
    for name, edge, sign in (("a", period, 1.0), ("b", result.spacing, -1.0)):
        search = (phase >= edge - SWITCH_SEARCH_PS * PS) & (phase < edge)
        quiet = np.flatnonzero(search)[np.argmin(np.abs(parts[search]))]
        switch[name] = float(phase[quiet] - edge)
    result.switch_a, result.switch_b = switch["a"], switch["b"]

    # each slicer's terms over its own share of the period, from A's edge
    own_a = (phase < result.spacing + result.switch_b) | (phase >= period + result.switch_a)
    part_a = np.where(own_a, parts, 0.0)
    part_b = np.where(own_a, 0.0, -parts)
    input_a = np.where(own_a, both - result.level - parts, 0.0) / result.level
    input_b = np.where(own_a, 0.0, both - result.level + parts) / result.level

    result.kick_a, result.input_a = part_a, input_a
    result.kick_b = rolled(part_b, result.spacing, dt)
    result.input_b = rolled(input_b, result.spacing, dt)
    return result


def at(profile, phase, dt, period):
    """Periodic profile at phase (s)."""
    grid = np.arange(profile.size + 1) * dt
    return float(np.interp(phase % period, grid, np.append(profile, profile[0])))


def figures(result):
    period, dt, spacing, level = result.period, result.dt, result.spacing, result.level

    def total(name, phase):
        return level * at(getattr(result, f"input_{name}"), phase, dt, period) + at(getattr(result, f"kick_{name}"),
                                                                                    phase, dt, period)

    return {
        "kick_level_mv":   1e3 * level,
        "kick_a_own_mv":   1e3 * at(result.kick_a, 0.0, dt, period),
        "kick_b_own_mv":   1e3 * at(result.kick_b, 0.0, dt, period),
        "kick_a_own_gain": at(result.input_a, 0.0, dt, period),
        "kick_b_own_gain": at(result.input_b, 0.0, dt, period),
        "kick_a_at_b_mv":  1e3 * total("a", spacing),
        "kick_b_at_a_mv":  1e3 * total("b", period - spacing),
        "kick_ab_at_a_mv": 1e3 * at(result.kick_ab, 0.0, dt, period),
        "kick_ab_at_b_mv": 1e3 * at(result.kick_ab, spacing, dt, period),
        "kick_a_peak_mv":  1e3 * float(np.max(np.abs(level * result.input_a + result.kick_a))),
        "kick_b_peak_mv":  1e3 * float(np.max(np.abs(level * result.input_b + result.kick_b))),
        "kick_spacing_ps": spacing / PS,
        "kick_switch_a_ps": result.switch_a / PS,
        "kick_switch_b_ps": result.switch_b / PS,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read_run(path, stop):
    waves = read_wrdata(path, stop)
    return SimpleNamespace(time=waves.time, value=waves["v(xrx.slp)"] - waves["v(xrx.sln)"],
                           ck=waves["v(xrx.ck)"], ckb=waves["v(xrx.ckb)"],
                           qa=waves["v(xrx.qa)"], qb=waves["v(xrx.qb)"])


def write_list(path, values):
    Path(path).write_text("".join(f"{value:.7g}\n" for value in values))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lobvane.kick",
                                     description="Slicer kick from four runs of static input and trim.")
    parser.add_argument("--waves", nargs=4, required=True, help="runs p, n, ab and ba")
    parser.add_argument("--stop-ps", type=float, required=True)
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--period-ps", type=float, default=250.0)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True, help="prefix of the profile files")
    args = parser.parse_args(argv)

    try:
        runs = [read_run(path, args.stop_ps * PS) for path in args.waves]
        result = fit(runs, args.period_ps * PS, args.periods, args.vdd)
        for name, field in (("common_v", "common"), ("a_v", "kick_a"), ("b_v", "kick_b"), ("ab_v", "kick_ab"),
                            ("a_input", "input_a"), ("b_input", "input_b")):
            write_list(f"{args.out}_{name}.txt", getattr(result, field))
        values = figures(result)
    except (KickError, WaveError, KeyError, OSError) as error:
        print(f"lobvane.kick: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
