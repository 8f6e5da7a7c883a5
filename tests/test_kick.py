# ==============================================================================
# test_kick.py               Tests of the slicer kick fit and its model
# ==============================================================================

import pathlib
import sys
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "model"))

import make_cases  # noqa: E402
from lobvane import kick as measure  # noqa: E402
from lobvane.lane import LaneError, slicer_symbols  # noqa: E402
from model import compare, pda  # noqa: E402
from model.characterisation import parse  # noqa: E402
from model.kick import Kick  # noqa: E402
from model.response import Amplifier  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS
SPACING = 122 * PS
VDD = 0.7


# ------------------------------------------------------------------------------
# Synthetic runs of fixed decisions
# ------------------------------------------------------------------------------

def square(time, first, period, high):
    phase = (time - first) % period
    return np.where((time >= first) & (phase < high), VDD, 0.0)


def bump(phase, at, size, tau=4 * PS):
    """Smooth pulse from at, peaking at size tau later."""
    elapsed = np.clip(phase - at, 0.0, None) / tau
    return size * elapsed * np.exp(1.0 - elapsed)


def synthetic_runs(level=0.15, gain_a=0.1, gain_b=0.04, part_a=0.004, part_b=-0.002, product=0.001, decided=None):
    """The four runs of the fit: an input-following kick after each slicer's
    edge, a decision part and a product term, both anchored on A's edge."""
    time = np.arange(0.0, 1500 * PS, 0.5 * PS)
    first = 100 * PS
    phase_a = (time - first) % PERIOD
    phase_b = (time - first - SPACING) % PERIOD
    runs = []
    for (_, sign, a, b), wrong in zip(measure.RUNS, decided or [(r[2], r[3]) for r in measure.RUNS]):
        sign_a, sign_b = 2 * a - 1, 2 * b - 1
        value = (sign * level + 0.004 * np.sin(2 * np.pi * phase_a / PERIOD)
                 + sign * level * (gain_a * bump(phase_a, 2 * PS, 1.0) + gain_b * bump(phase_b, 2 * PS, 1.0))
                 + sign_a * bump(phase_a, 2 * PS, part_a) + sign_b * bump(phase_b, 2 * PS, part_b)
                 + sign_a * sign_b * bump(phase_a, 60 * PS, product))
        runs.append(SimpleNamespace(time=time, value=value,
                                    ck=square(time, first, PERIOD, 125 * PS),
                                    ckb=square(time, first + SPACING, PERIOD, 125 * PS),
                                    qa=np.full(time.size, VDD * wrong[0]), qb=np.full(time.size, VDD * wrong[1])))
    return runs


def test_fit_separates_input_decision_and_product():
    result = measure.fit(synthetic_runs(), PERIOD, 3, VDD)
    figures = measure.figures(result)
    assert figures["kick_spacing_ps"] == pytest.approx(122.0, abs=0.6)
    assert figures["kick_level_mv"] == pytest.approx(150.0, abs=0.2)
    assert np.max(result.input_a) == pytest.approx(0.1, rel=0.03)
    assert np.max(result.input_b) == pytest.approx(0.04, rel=0.05)
    assert np.max(result.kick_a) == pytest.approx(0.004, rel=0.05)
    assert np.min(result.kick_b) == pytest.approx(-0.002, rel=0.05)
    assert np.max(result.kick_ab) == pytest.approx(0.001, rel=0.03)
    # each slicer's own kick peaks 6 ps after its own edge
    assert np.argmax(result.input_b) * result.dt / PS == pytest.approx(6.0, abs=1.0)
    assert figures["kick_a_peak_mv"] == pytest.approx(150.0 * 0.1 + 4.0, rel=0.05)


def test_fit_sign_follows_decision_order():
    result = measure.fit(synthetic_runs(part_a=-0.004), PERIOD, 3, VDD)
    assert np.min(result.kick_a) == pytest.approx(-0.004, rel=0.05)
    assert np.max(result.kick_a) == pytest.approx(0.0, abs=2e-4)


def test_fit_fails_when_a_slicer_decides_against_its_run():
    decided = [(1, 1), (0, 0), (1, 1), (0, 1)]
    with pytest.raises(measure.KickError, match="slicer B"):
        measure.fit(synthetic_runs(decided=decided), PERIOD, 3, VDD)


def test_fit_fails_on_too_few_periods():
    with pytest.raises(measure.KickError, match="whole clock periods"):
        measure.fit(synthetic_runs(), PERIOD, 12, VDD)


def test_command_fails_on_missing_run(tmp_path, capsys):
    names = [str(tmp_path / f"kick_{run[0]}.txt") for run in measure.RUNS]
    assert measure.main(["--waves", *names, "--stop-ps", "1000", "--vdd", "0.7", "--out", str(tmp_path / "k")]) == 1
    assert "no such file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Model of the kick
# ------------------------------------------------------------------------------

def characterisation(peak_v, **changes):
    record = make_cases.characterisation(**changes)
    record["kick"] = make_cases.kick(peak_v)
    return parse(record)


def test_wave_follows_latest_decision():
    kick = Kick(characterisation(0.02))
    time = np.arange(0.0, 1000.0)
    wave = kick.wave(time, {"a": [100.0, 350.0], "b": [500.0]}, {"a": [1.0, -1.0], "b": [1.0]},
                     {"a": [0.1, -0.1], "b": [0.1]})
    assert wave[70] == pytest.approx(0.0)
    assert wave[225] == pytest.approx(0.02)
    assert wave[475] == pytest.approx(-0.02)
    # B's own profile 140 ps after its edge, A's quiet between its edges
    assert wave[640] == pytest.approx(0.02 * np.exp(-1.0), abs=1e-6)


def test_terms_take_the_other_slicer_at_its_edge():
    c = characterisation(0.02)
    terms = Kick(c).terms({"a": 0.0, "b": 0.0})
    # A's reset at 125 ps lands 4 ps after B's edge at 121 ps
    assert terms["b"].previous == pytest.approx(0.0)
    assert terms["a"].previous == pytest.approx(0.02 * np.exp(-4 / 15), rel=1e-3)
    assert terms["a"].own == pytest.approx(0.0)


def test_wave_scales_input_part_with_level():
    c = characterisation(0.0)
    c.kick.a_input = np.full(c.kick.a_input.size, 0.2)
    kick = Kick(c)
    wave = kick.wave(np.array([150.0]), {"a": [100.0], "b": []}, {"a": [1.0], "b": []}, {"a": [0.05], "b": []})
    assert wave[0] == pytest.approx(0.01)
    assert kick.terms({"a": 0.0, "b": 0.0})["a"].gain == pytest.approx(0.2)


def test_peak_distortion_eye_loses_twice_the_previous_kick():
    amplifier = Amplifier([1e7, 1e11], [1.0, 1.0], [-1.0, 1.0], [-1.0, 1.0], 1.0)
    pulse = np.zeros(500)
    pulse[200:325] = 0.05
    plain = pda.contours(pulse, 0.0, amplifier, 125, 1.0)
    kicks = [SimpleNamespace(own=0.0, gain=0.0, previous=0.01, cross=0.0),
             SimpleNamespace(own=0.0, gain=0.0, previous=-0.004, cross=0.0)]
    kicked = pda.contours(pulse, 0.0, amplifier, 125, 1.0, kicks=kicks)
    assert plain.height_v(0.0) == pytest.approx(0.1)
    assert kicked.height_v(0.0) == pytest.approx(0.1 - 0.02)
    own = pda.contours(pulse, 0.0, amplifier, 125, 1.0,
                       kicks=[SimpleNamespace(own=0.003, gain=0.1, previous=0.0, cross=0.0)])
    assert own.height_v(0.0) == pytest.approx(0.11 + 0.006)


def test_comparison_lowers_the_slicer_behind_the_kick():
    from lobvane.prbs import prbs7
    c = characterisation(0.0)
    bits = prbs7(320)
    quiet = np.zeros(320, dtype=int)
    wave = compare.sequence_wave(c, bits, {"left": quiet, "right": quiet}, 0.0)
    plain = compare.eye_figures(c, wave, bits, (0.0, 0.0), 32, 0, Kick(c))
    c.kick.a_v = np.full(c.kick.a_v.size, 0.01)
    kicked = compare.eye_figures(c, wave, bits, (0.0, 0.0), 32, 0, Kick(c))
    # A's kick repeats A's bit at B's edge, so B loses 20 mV and A nothing
    assert kicked.height_a_mv == pytest.approx(plain.height_a_mv + 20.0, abs=1.0)
    assert kicked.height_b_mv == pytest.approx(plain.height_b_mv - 20.0, abs=1.0)
    swapped = compare.eye_figures(c, wave, bits, (0.0, 0.0), 32, 1, Kick(c))
    assert swapped.height_a_mv == pytest.approx(plain.height_b_mv + 20.0, abs=1.0)
    assert swapped.height_b_mv == pytest.approx(plain.height_a_mv - 20.0, abs=1.0)


def test_kick_field_is_required():
    record = make_cases.characterisation()
    del record["kick"]["b_v"]
    with pytest.raises(ValueError, match="kick.b_v"):
        parse(record)


# ------------------------------------------------------------------------------
# Which slicer takes which symbols
# ------------------------------------------------------------------------------

def test_slicer_symbols_from_decisions():
    from lobvane.prbs import prbs7
    sent = prbs7(300).astype(np.int8)
    ui = 125 * PS
    first_bit = 1000 * PS
    # symbol 41's edge, half a UI and 20 ps of the receiver after its start
    edges = first_bit + (41 + 2 * np.arange(100)) * ui + 0.5 * ui + 20 * PS
    first, misses = slicer_symbols(edges, sent[41 + 2 * np.arange(100)], sent, first_bit, ui)
    assert (first, misses) == (41, 0)
    first, _ = slicer_symbols(edges, sent[42 + 2 * np.arange(100)], sent, first_bit, ui)
    assert first == 42


def test_slicer_symbols_fail_on_decisions_that_follow_nothing():
    from lobvane.prbs import prbs7
    sent = prbs7(300).astype(np.int8)
    ui = 125 * PS
    edges = 1000 * PS + (41 + 2 * np.arange(100)) * ui + 0.5 * ui
    garbled = np.random.default_rng(5).integers(0, 2, 100).astype(np.int8)
    with pytest.raises(LaneError, match="miss"):
        slicer_symbols(edges, garbled, sent, 1000 * PS, ui)
