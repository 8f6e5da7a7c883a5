# ==============================================================================
# test_lane.py               Tests of the lane bench measurements
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from lobvane import lane  # noqa: E402
from lobvane.lane import LaneError  # noqa: E402
from lobvane.prbs import prbs7  # noqa: E402

PS = 1e-12
UI = 125 * PS
VDD = 0.7


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def square_clock(time, first_rise, period, edge=10 * PS):
    """0 to VDD clock with linear edges, first rising 50 % crossing at first_rise."""
    phase = (time - first_rise + edge / 2) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def slicer_run(instant, offsets, polarity=1):
    """Clock, data with one zero crossing near each edge at the given offsets,
    and an ideal slicer output that samples at edge + instant."""
    time = np.arange(0, (len(offsets) + 2) * 2 * UI, 0.25 * PS)
    edges = 2 * UI * (np.arange(len(offsets)) + 1)
    clock = square_clock(time, edges[0], 2 * UI)
    data = np.full(time.size, 0.1)
    level = 0.1
    for edge, offset in zip(edges, offsets):
        data[time >= edge + offset] = -level
        level = -level
    output = np.zeros(time.size)
    for index, edge in enumerate(edges):
        sampled = np.interp(edge + instant, time, data) * polarity
        end = edges[index + 1] if index + 1 < len(edges) else time[-1] + PS
        output[(time >= edge + 20 * PS) & (time < end + 20 * PS)] = VDD if sampled > 0 else 0.0
    return time, data, clock, output


# ------------------------------------------------------------------------------
# Sampling instant
# ------------------------------------------------------------------------------

OFFSETS = [-24 * PS, -18 * PS, -12 * PS, -8 * PS, -4 * PS, 0, 4 * PS, 8 * PS, 12 * PS, 18 * PS, 24 * PS]


def test_sampling_instant_known_answer():
    time, data, clock, output = slicer_run(6 * PS, OFFSETS)
    instant, low, high = lane.sampling_instant(time, data, clock, output, 0.0, UI, VDD)
    assert low == pytest.approx(4 * PS, abs=0.3 * PS)
    assert high == pytest.approx(8 * PS, abs=0.3 * PS)
    assert instant == pytest.approx(6 * PS, abs=0.3 * PS)


def test_sampling_instant_sign_follows_the_slicer():
    early = lane.sampling_instant(*slicer_run(-10 * PS, OFFSETS), 0.0, UI, VDD)[0]
    late = lane.sampling_instant(*slicer_run(15 * PS, OFFSETS), 0.0, UI, VDD)[0]
    assert early == pytest.approx(-10 * PS, abs=1.5 * PS)
    assert late == pytest.approx(15 * PS, abs=1.5 * PS)


def test_sampling_instant_offsets_in_any_order():
    shuffled = [OFFSETS[k] for k in (5, 0, 10, 2, 8, 1, 9, 3, 7, 4, 6)]
    instant = lane.sampling_instant(*slicer_run(6 * PS, shuffled), 0.0, UI, VDD)[0]
    assert instant == pytest.approx(6 * PS, abs=0.3 * PS)


def test_sampling_instant_fails_on_inverted_output():
    with pytest.raises(LaneError):
        lane.sampling_instant(*slicer_run(6 * PS, OFFSETS, polarity=-1), 0.0, UI, VDD)


def test_sampling_instant_fails_when_not_bracketed():
    with pytest.raises(LaneError):
        lane.sampling_instant(*slicer_run(40 * PS, OFFSETS), 0.0, UI, VDD)


def test_sampling_instant_fails_without_crossings():
    time, data, clock, output = slicer_run(6 * PS, OFFSETS)
    with pytest.raises(LaneError):
        lane.sampling_instant(time, np.full(time.size, 0.1), clock, output, 0.0, UI, VDD)


# ------------------------------------------------------------------------------
# Far-end swing
# ------------------------------------------------------------------------------

def bit_wave(bits, high, low, edge=30 * PS, settle=None):
    time = np.arange(0, len(bits) * UI, 0.5 * PS)
    value = np.empty(time.size)
    for k, bit in enumerate(bits):
        window = (time >= k * UI) & (time < (k + 1) * UI)
        value[window] = high if bit else -low
    kernel = np.ones(int(edge / (0.5 * PS)))
    padded = np.concatenate([np.full(kernel.size, value[0]), value])
    smooth = np.convolve(padded, kernel / kernel.size, mode="same")[kernel.size:]
    return time, smooth


def test_swing_known_answer():
    bits = [1, 0, 1, 0, 0, 0, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0]
    time, value = bit_wave(bits, 0.150, 0.150)
    swing = lane.settled_swing(time, value, 0.0, time[-1], UI)
    assert swing == pytest.approx(0.150, rel=0.01)


def test_swing_takes_the_longest_run():
    # ones settle at 0.14, zeros at 0.12: the longest run is of zeros
    bits = [1, 1, 1, 0, 0, 0, 0, 0, 1, 0, 1, 0]
    time, value = bit_wave(bits, 0.140, 0.120)
    assert lane.settled_swing(time, value, 0.0, time[-1], UI) == pytest.approx(0.120, rel=0.01)
    bits = [0, 0, 0, 1, 1, 1, 1, 1, 0, 1, 0, 1]
    time, value = bit_wave(bits, 0.140, 0.120)
    assert lane.settled_swing(time, value, 0.0, time[-1], UI) == pytest.approx(0.140, rel=0.01)


def test_swing_fails_without_runs():
    time, value = bit_wave([1, 0] * 8, 0.15, 0.15)
    with pytest.raises(LaneError):
        lane.settled_swing(time, value, 0.0, time[-1], UI)


# ------------------------------------------------------------------------------
# Eye phase
# ------------------------------------------------------------------------------

def test_eye_phase_known_answer():
    time = np.arange(0, 40 * UI, 0.5 * PS)
    clock = square_clock(time, 10 * PS, 2 * UI)
    bits = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0] * 3
    data = np.empty(time.size)
    for k, bit in enumerate(bits):
        data[(time >= 40 * PS + k * UI) & (time < 40 * PS + (k + 1) * UI)] = 1 if bit else -1
    data[time < 40 * PS] = 1
    data[time >= 40 * PS + len(bits) * UI] = 1
    phase, _ = lane.eye_phase(time, data, clock, 0.0, UI, VDD)
    # crossings sit 30 ps after each clock edge, the centre half a UI later
    assert phase == pytest.approx(92.5 * PS, abs=1 * PS)


def test_eye_phase_stops_at_until():
    # six late crossings 30 ps off the bit grid move the phase unless cut
    time = np.arange(0, 40 * UI, 0.5 * PS)
    clock = square_clock(time, 10 * PS, 2 * UI)
    data = np.ones(time.size)
    for k, bit in enumerate([1, 0] * 6):
        data[(time >= 40 * PS + k * UI) & (time < 40 * PS + (k + 1) * UI)] = 1 if bit else -1
    for k, bit in enumerate([1, 0] * 3):
        start = 70 * PS + (12 + k) * UI
        data[(time >= start) & (time < start + UI)] = 1 if bit else -1
    cut, _ = lane.eye_phase(time, data, clock, 0.0, UI, VDD, until=40 * PS + 12.5 * UI)
    whole, _ = lane.eye_phase(time, data, clock, 0.0, UI, VDD)
    assert cut == pytest.approx(92.5 * PS, abs=1 * PS)
    assert whole > cut + 4 * PS


# ------------------------------------------------------------------------------
# Bits as sent
# ------------------------------------------------------------------------------

def stream_wave(bits, first, time):
    index = np.floor((time - first) / UI).astype(int)
    value = np.where((index >= 0) & (index < len(bits)), np.take(bits, np.clip(index, 0, len(bits) - 1)), 0)
    return np.where(value > 0, 0.1, -0.1)


def test_first_bit_known_answer():
    bits = prbs7(300)
    time = np.arange(0, 320 * UI, 1 * PS)
    first = 1234 * PS
    value = stream_wave(bits, first, time)
    found = lane.first_bit_time(time, value, 30 * UI, 64, UI, 1000 * PS)
    assert found == pytest.approx(first, abs=1 * PS)
    # a later earliest moves the answer by whole PRBS7 periods
    later = lane.first_bit_time(time, value, 30 * UI, 64, UI, 1300 * PS)
    assert later == pytest.approx(first + 127 * UI, abs=1 * PS)


def test_first_bit_fails_on_inverted_pads():
    bits = prbs7(300)
    time = np.arange(0, 320 * UI, 1 * PS)
    with pytest.raises(LaneError):
        lane.first_bit_time(time, -stream_wave(bits, 1234 * PS, time), 30 * UI, 64, UI, 0)


def test_sampling_offsets_sign_and_size():
    time = np.arange(0, 64 * UI, 0.5 * PS)
    value = stream_wave(prbs7(64), 40 * PS, time)
    # eye centre at 40 + 62.5 ps; ck rises 10 ps early, ckb 7 ps late
    ck = square_clock(time, 92.5 * PS, 2 * UI)
    ckb = square_clock(time, 109.5 * PS + UI, 2 * UI)
    for clocks, expected in (([ck, ckb], (-10, 7)), ([ckb, ck], (7, -10))):
        offsets = lane.sampling_offsets(time, value, clocks, 2 * UI, UI, VDD)
        assert np.array(offsets) / PS == pytest.approx(expected, abs=0.5)
