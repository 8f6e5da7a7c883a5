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
PAIRS = ((0, 0), (0, 1), (1, 0), (1, 1))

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
    """Profiles of one run anchored on each slicer's rising clock edges."""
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
    edges_b = edges_b[edges_b + period <= time[-1]]
    if edges_b.size < periods - 1 or edges_b.size == 0:
        raise KickError("too few whole ckb periods")

    for name, clock, output, edges, wanted in (("A", run.ck, run.qa, edges_a, decision_a),
                                               ("B", run.ckb, run.qb, edges_b, decision_b)):
        decided = held_decisions(time, clock, output, edges, vdd)
        if np.any(decided != wanted):
            raise KickError(f"slicer {name} decided {decided.tolist()} where its trim should give {wanted}")

    return SimpleNamespace(
        a=periodic_profile(time, run.value, edges_a, period, dt),
        b=periodic_profile(time, run.value, edges_b, period, dt),
        spacing=float(np.mean(edges_b[:edges_a.size] - edges_a[:edges_b.size])))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(runs, period, periods, vdd, dt=1 * PS):
    """Kick of each slicer per unit decision, and the product term.

    runs holds the four runs in the order of PAIRS. With the decisions d of
    +-1, the slicer input is common + kick_a d_a + kick_b d_b + kick_ab d_a d_b
    at every phase, which the four runs solve exactly.
    """
    if len(runs) != len(PAIRS):
        raise KickError(f"{len(runs)} runs, expected {len(PAIRS)}")
    profiles = [run_profiles(run, a, b, period, periods, vdd, dt) for run, (a, b) in zip(runs, PAIRS)]
    sign_a = np.array([2 * a - 1 for a, _ in PAIRS], dtype=float)
    sign_b = np.array([2 * b - 1 for _, b in PAIRS], dtype=float)
    on_a = np.array([p.a for p in profiles])
    on_b = np.array([p.b for p in profiles])

    result = SimpleNamespace(dt=dt, period=period)
    result.common = on_a.mean(axis=0)
    result.kick_a = (sign_a[:, None] * on_a).mean(axis=0)
    result.kick_ab = ((sign_a * sign_b)[:, None] * on_a).mean(axis=0)
    result.kick_b = (sign_b[:, None] * on_b).mean(axis=0)
    spacings = np.array([p.spacing for p in profiles])
    if np.ptp(spacings) > 2 * PS:
        raise KickError(f"the ck to ckb spacing moves by {np.ptp(spacings) / PS:.2f} ps between the runs")
    result.spacing = float(spacings.mean())

    phase = np.arange(result.kick_a.size) * dt
    search = phase >= period - SWITCH_SEARCH_PS * PS
    for name in ("a", "b"):
        kick = getattr(result, f"kick_{name}")
        quiet = np.flatnonzero(search)[np.argmin(np.abs(kick[search]))]
        setattr(result, f"switch_{name}", float(phase[quiet] - period))
    return result


def at(profile, phase, dt, period):
    """Periodic profile at phase (s)."""
    grid = np.arange(profile.size + 1) * dt
    return float(np.interp(phase % period, grid, np.append(profile, profile[0])))


def figures(result):
    period, dt, spacing = result.period, result.dt, result.spacing
    return {
        "kick_a_at_b_mv":  1e3 * at(result.kick_a, spacing, dt, period),
        "kick_b_at_a_mv":  1e3 * at(result.kick_b, period - spacing, dt, period),
        "kick_a_self_mv":  1e3 * at(result.kick_a, 0.0, dt, period),
        "kick_b_self_mv":  1e3 * at(result.kick_b, 0.0, dt, period),
        "kick_ab_at_a_mv": 1e3 * at(result.kick_ab, 0.0, dt, period),
        "kick_ab_at_b_mv": 1e3 * at(result.kick_ab, spacing, dt, period),
        "kick_a_peak_mv":  1e3 * float(np.max(np.abs(result.kick_a))),
        "kick_b_peak_mv":  1e3 * float(np.max(np.abs(result.kick_b))),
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
                                     description="Slicer kick from four runs of fixed decisions.")
    parser.add_argument("--waves", nargs=4, required=True, help="runs with decisions 00, 01, 10 and 11 (A, B)")
    parser.add_argument("--stop-ps", type=float, required=True)
    parser.add_argument("--periods", type=int, default=3)
    parser.add_argument("--period-ps", type=float, default=250.0)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--out", required=True, help="prefix of the profile files")
    args = parser.parse_args(argv)

    try:
        runs = [read_run(path, args.stop_ps * PS) for path in args.waves]
        result = fit(runs, args.period_ps * PS, args.periods, args.vdd)
        for name in ("common", "kick_a", "kick_b", "kick_ab"):
            write_list(f"{args.out}_{name}.txt", getattr(result, name))
        values = figures(result)
    except (KickError, WaveError, KeyError, OSError) as error:
        print(f"lobvane.kick: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
