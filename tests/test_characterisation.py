# ==============================================================================
# test_characterisation.py   Tests of the block characterisation figures
# ==============================================================================

import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from lobvane import characterisation as ch  # noqa: E402
from lobvane.characterisation import CharacterisationError  # noqa: E402

PS = 1e-12
VDD = 0.7


def clock(time, first_rise, period, high, edge=10 * PS):
    """0 to VDD clock with linear edges, rising 50 % crossings at
    first_rise + k * period and high for `high` between 50 % crossings."""
    phase = (time - first_rise + edge / 2) % period
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return VDD * (rise - fall)


# ------------------------------------------------------------------------------
# Steps and clock wave
# ------------------------------------------------------------------------------

def test_step_crossing_known_answer():
    time = np.arange(0, 2000, 0.5) * PS
    value = -0.1 + 0.2 / (1 + np.exp(-(time - 800 * PS) / (20 * PS)))
    at, low, high = ch.step_crossing(time, value, 100 * PS, 200 * PS)
    assert at == pytest.approx(800 * PS, abs=0.3 * PS)
    assert low == pytest.approx(-0.1, abs=1e-4)
    assert high == pytest.approx(0.1, abs=1e-4)


def test_step_crossing_off_centre_levels():
    # levels 0 and 0.2 put the 50 % point 0.1 above the zero crossing
    time = np.arange(0, 2000, 0.5) * PS
    value = -0.02 + 0.22 * np.clip((time - 700 * PS) / (200 * PS), 0, 1)
    at, _, _ = ch.step_crossing(time, value, 100 * PS, 300 * PS)
    assert at == pytest.approx(800 * PS, abs=0.5 * PS)


def test_step_crossing_fails_on_a_falling_step():
    time = np.arange(0, 1000, 1.0) * PS
    with pytest.raises(CharacterisationError):
        ch.step_crossing(time, 0.1 - 0.2 * (time > 500 * PS), 0, 100 * PS)


def test_resample_fails_outside_the_record():
    time = np.arange(0, 1000, 1.0) * PS
    with pytest.raises(CharacterisationError):
        ch.resample(time, time, 500 * PS, 600 * PS, PS)
    assert ch.resample(time, time, 100 * PS, 10 * PS, PS).size == 11


def test_clock_wave_takes_the_last_span():
    time = np.arange(0, 3000, 0.5) * PS
    value = np.sin(2 * np.pi * (time - 30 * PS) / (250 * PS))
    start, period = ch.clock_wave(time, value, 500 * PS, 250 * PS)
    assert start == pytest.approx(2280 * PS, abs=0.5 * PS)
    assert period == pytest.approx(250 * PS, rel=1e-3)
    with pytest.raises(CharacterisationError):
        ch.clock_wave(time, value, 500 * PS, 125 * PS)


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def write_dc(path, sweep, pad, out):
    rows = [" v-sweep v(rx_p) v(rx_n) v(slp) v(sln)"]
    for s, p, o in zip(sweep, pad, out):
        rows.append(f"{s:.7e} {0.35 + p / 2:.7e} {0.35 - p / 2:.7e} {0.5 + o / 2:.7e} {0.5 - o / 2:.7e}")
    path.write_text("\n".join(rows) + "\n")


def test_amp_dc_known_gain(tmp_path):
    sweep = np.linspace(-0.5, 0.5, 101)
    pad = sweep
    out = 0.14 * np.tanh(2 * pad / 0.14)
    write_dc(tmp_path / "dc.txt", sweep, pad, out)
    columns, scale = ch.read_table(tmp_path / "dc.txt")
    sweep_read, pad_read, out_read = ch.amp_dc(columns, scale)
    assert ch.slope_at_zero(pad_read, out_read) == pytest.approx(2.0, rel=0.01)
    assert ch.slope_at_zero(2 * sweep_read, out_read) == pytest.approx(1.0, rel=0.01)


def test_amp_dc_fails_when_not_monotonic(tmp_path):
    sweep = np.linspace(-0.5, 0.5, 101)
    write_dc(tmp_path / "dc.txt", sweep, sweep, 0.1 * np.sin(10 * sweep))
    columns, scale = ch.read_table(tmp_path / "dc.txt")
    with pytest.raises(CharacterisationError):
        ch.amp_dc(columns, scale)


def test_bandwidth_of_one_pole():
    freq = np.logspace(7, 11, 400)
    gain = 2.0 / (1 + 1j * freq / 10e9)
    assert ch.bandwidth(freq, gain) == pytest.approx(10e9, rel=0.02)


def test_read_table_fails_on_garbled_rows(tmp_path):
    (tmp_path / "bad.txt").write_text(" frequency gain_re gain_im\n1e7 2 0\n1e8 two 0\n")
    with pytest.raises(CharacterisationError):
        ch.read_table(tmp_path / "bad.txt")


# ------------------------------------------------------------------------------
# Slicer thresholds
# ------------------------------------------------------------------------------

def ramp_run(level, resolved=True):
    time = np.arange(0, 3500, 0.5) * PS
    ck = clock(time, 250 * PS, 250 * PS, 125 * PS)
    data = -0.010 + 0.024 * np.clip((time - 200 * PS) / (3000 * PS), 0, 1)
    output = np.zeros_like(time)
    for rise in 250 * PS + 250 * PS * np.arange(13):
        window = (time > rise + 20 * PS) & (time < rise + 240 * PS)
        output[window] = VDD if np.interp(rise, time, data) > level else 0.0
        if not resolved:
            output[window] = 0.5 * VDD
    return time, data, ck, output


@pytest.mark.parametrize("level", [-0.0042, 0.0063])
def test_threshold_known_answer(level):
    time, data, ck, output = ramp_run(level)
    found, half_step = ch.threshold(time, data, ck, output, 0, VDD)
    assert found == pytest.approx(level, abs=half_step + 1e-6)
    assert half_step == pytest.approx(0.5 * 0.024 * 250 / 3000, rel=0.02)


def test_threshold_fails_on_an_unresolved_decision():
    time, data, ck, output = ramp_run(0.002, resolved=False)
    with pytest.raises(CharacterisationError):
        ch.threshold(time, data, ck, output, 0, VDD)


def test_threshold_fails_on_inverted_decisions():
    time, data, ck, output = ramp_run(0.002)
    with pytest.raises(CharacterisationError):
        ch.threshold(time, data, ck, VDD - output, 0, VDD)


# ------------------------------------------------------------------------------
# Clock tree and skew
# ------------------------------------------------------------------------------

def test_tree_figures_known_delays_and_losses():
    time = np.arange(0, 1500, 0.25) * PS
    root = clock(time, 100 * PS, 250 * PS, 124 * PS)
    near = clock(time, 130 * PS, 250 * PS, 122 * PS)
    far = clock(time, 160 * PS, 250 * PS, 119 * PS)
    for branches, expected in (([near, far], (30, 60)), ([far, near], (60, 30))):
        delays, losses, high = ch.tree_figures(time, root, branches, 800 * PS, VDD)
        assert np.array(delays) / PS == pytest.approx(expected, abs=0.2)
        assert high / PS == pytest.approx(124, abs=0.2)
    assert np.array(losses) / PS == pytest.approx((5, 2), abs=0.2)


def test_clock_delay_unwraps_towards_the_expectation():
    time = np.arange(0, 2000, 0.25) * PS
    pad = np.sin(2 * np.pi * (time - 100 * PS) / (250 * PS))
    ck = clock(time, 100 * PS + 640 * PS - 500 * PS, 250 * PS, 125 * PS)
    for expect, answer in ((600, 640), (700, 640), (400, 390)):
        delay = ch.clock_delay(time, pad, ck, 1200 * PS, 250 * PS, expect * PS, VDD)
        assert delay / PS == pytest.approx(answer, abs=0.3)


def test_data_delay_known_answer_and_missing_step():
    time = np.arange(0, 1000, 0.25) * PS
    pad = np.tanh((time - 500 * PS) / (10 * PS))
    slicer = np.tanh((time - 527 * PS) / (15 * PS))
    assert ch.data_delay(time, pad, slicer, 500 * PS) / PS == pytest.approx(27, abs=0.2)
    with pytest.raises(CharacterisationError):
        ch.data_delay(time, pad, -np.ones_like(time), 500 * PS)


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def test_superpose_known_table():
    points = {0: 200.0, 1: 201.0, 2: 202.5, 4: 205.0, 7: 208.0}
    table, error = ch.superpose(points, 3)
    assert list(table) == pytest.approx([200, 201, 202.5, 203.5, 205, 206, 207.5, 208.5])
    assert error == pytest.approx(0.5)


def test_superpose_fails_without_a_single_bit_code():
    with pytest.raises(CharacterisationError):
        ch.superpose({0: 1.0, 1: 2.0, 4: 3.0}, 3)
    with pytest.raises(CharacterisationError):
        ch.superpose({1: 2.0, 2: 3.0, 4: 4.0}, 3)


# ------------------------------------------------------------------------------
# Fields file
# ------------------------------------------------------------------------------

def test_assemble_nests_and_reads_lists(tmp_path):
    (tmp_path / "step.txt").write_text("0.1\n0.2\n0.3\n")
    text = ('corner = "tt"\nvdd_v = 0.7\ntrim_code_a = -3\nresidual_offset_mv.a = 0.5\n'
            'data_step_v[] @ step.txt\nskew_vs_temp.temp_c[] = -40 25 125\n')
    result = ch.assemble(text, tmp_path)
    assert result["corner"] == "tt" and result["trim_code_a"] == -3
    assert result["residual_offset_mv"] == {"a": 0.5}
    assert result["data_step_v"] == [0.1, 0.2, 0.3]
    assert result["skew_vs_temp"]["temp_c"] == [-40, 25, 125]
    json.dumps(result)


@pytest.mark.parametrize("text", ["vdd_v = nan\n", "data_step_v[] @ missing.txt\n", "vdd_v 0.7\n",
                                  "vdd_v = 0.7\nvdd_v = 0.7\n", "list[] = \n"])
def test_assemble_fails_on_bad_fields(tmp_path, text):
    with pytest.raises(CharacterisationError):
        ch.assemble(text, tmp_path)


def test_interpolate_table_needs_both_ends():
    table = ch.interpolate_table({0: 100.0, 4: 110.0, 15: 140.0}, 16)
    assert table[2] == pytest.approx(105.0) and table[15] == pytest.approx(140.0)
    with pytest.raises(CharacterisationError):
        ch.interpolate_table({0: 100.0, 8: 120.0}, 16)


def test_clock_tables_move_spacings_to_code_zero():
    # the spacing falls 1 ps for every 32 codes at dcd 8
    rows = [(0, 8, 140.0, 126.0), (32, 8, 190.0, 125.0), (16, 0, 165.0, 100.5), (8, 15, 152.0, 144.75)]
    delays, spacings = ch.clock_tables(rows)
    assert delays == {0: 140.0, 32: 190.0, 16: 165.0, 8: 152.0}
    assert spacings == pytest.approx({8: 126.0, 0: 101.0, 15: 145.0})
    # rows in another order give the same tables
    again = ch.clock_tables(rows[::-1])
    assert again[1] == pytest.approx(spacings)


def test_clock_tables_fail_on_a_repeated_code():
    with pytest.raises(CharacterisationError):
        ch.clock_tables([(0, 8, 140.0, 126.0), (0, 0, 140.0, 101.0), (32, 8, 190.0, 125.0)])


# ------------------------------------------------------------------------------
# Tables at another condition
# ------------------------------------------------------------------------------

def test_scaled_tables_known_answer():
    deskew = 50.0 + 2.0 * np.arange(256)
    dcd = 110.0 + 3.0 * np.arange(16)
    rows = [[0, 0, 55.0, 100.0], [0, 15, 55.3, 145.0], [255, 8, 55.15 + 1.1 * 510.0, 120.0]]
    table, spacing, deskew_scale, dcd_scale = ch.scaled_tables(rows, deskew, dcd)
    assert deskew_scale == pytest.approx(1.1)
    assert table[0] == pytest.approx(55.15)
    assert table[128] - table[0] == pytest.approx(1.1 * 256.0)
    assert dcd_scale == pytest.approx(1.0)
    assert spacing[0] == pytest.approx(100.0) and spacing[15] == pytest.approx(145.0)


def test_scaled_tables_fail_without_a_point():
    deskew = 50.0 + 2.0 * np.arange(256)
    dcd = 110.0 + 3.0 * np.arange(16)
    with pytest.raises(CharacterisationError, match="code 255"):
        ch.scaled_tables([[0, 0, 55.0, 100.0], [0, 15, 55.3, 145.0]], deskew, dcd)
    with pytest.raises(CharacterisationError, match="dcd 15"):
        ch.scaled_tables([[0, 0, 55.0, 100.0], [255, 8, 600.0, 120.0]], deskew, dcd)
    with pytest.raises(CharacterisationError, match="nominal way"):
        ch.scaled_tables([[0, 0, 55.0, 145.0], [0, 15, 55.3, 100.0], [255, 8, 600.0, 120.0]], deskew, dcd)


# ------------------------------------------------------------------------------
# Slicer aperture
# ------------------------------------------------------------------------------

def swept_pulses(aperture, instant=6 * PS, width=20 * PS, shift=0.0, skip=None):
    """Clock edges every 250 ps, one triangular pulse of 42 mV near each,
    moved 1 ps an edge from -30 to 30 ps on -2 mV, and a slicer that decides 1 when
    the input is above 5 mV anywhere in its window of `aperture` around
    `instant` after the edge. The pulse is above 5 mV for `width`."""
    dt = 0.25 * PS
    period, first = 250 * PS, 400 * PS
    offsets = np.arange(-30, 31) * PS
    if skip is not None:
        offsets = offsets[offsets != skip]
    time = np.arange(0, first + (offsets.size + 1) * period, dt)
    base = width / (1 - 7.0 / 42.0)
    data = np.zeros_like(time) - 0.002
    output = np.zeros_like(time)
    for k, offset in enumerate(offsets):
        edge = first + k * period
        centre = edge + instant + offset + shift
        data += 0.042 * np.clip(1 - np.abs(time - centre) / (0.5 * base), 0, None)
        window = (time >= edge + instant - aperture / 2) & (time <= edge + instant + aperture / 2)
        seen = np.any(data[window] > 0.005)
        output[(time >= edge + 0.25 * period) & (time < edge + 1.25 * period)] = VDD if seen else 0.0
    ticks = clock(time, first, period, 0.5 * period)
    return time, data, ticks, output


@pytest.mark.parametrize("size", [4.0, 9.0])
def test_aperture_known_answer(size):
    time, data, ticks, output = swept_pulses(size * PS)
    aperture, centre, width = ch.aperture(time, data, ticks, output, 300 * PS, 0.005, 125 * PS, VDD)
    assert width == pytest.approx(20 * PS, abs=0.3 * PS)
    assert aperture == pytest.approx(size * PS, abs=1.0 * PS)
    assert centre == pytest.approx(6 * PS, abs=0.6 * PS)


def test_aperture_fails_when_the_sweep_misses_an_end():
    time, data, ticks, output = swept_pulses(9 * PS, shift=-22 * PS)
    with pytest.raises(CharacterisationError, match="not 0, then 1, then 0"):
        ch.aperture(time, data, ticks, output, 300 * PS, 0.005, 125 * PS, VDD)


def test_aperture_fails_on_an_unresolved_decision():
    time, data, ticks, output = swept_pulses(6 * PS)
    output[(time > 1000 * PS) & (time < 1300 * PS)] = 0.5 * VDD
    with pytest.raises(CharacterisationError, match="not resolved"):
        ch.aperture(time, data, ticks, output, 300 * PS, 0.005, 125 * PS, VDD)


def test_aperture_counts_a_flicker_beside_an_end_against_it():
    time, data, ticks, output = swept_pulses(6 * PS)
    clean = ch.aperture(time, data, ticks, output, 300 * PS, 0.005, 125 * PS, VDD)[0]
    edges = ch.crossings(time, ticks, 0.5 * VDD, +1)
    decided = [int(np.interp(edge + 125 * PS, time, output) > 0.5 * VDD) for edge in edges[:61]]
    first = decided.index(1)
    flipped = output.copy()
    window = (time >= edges[first + 1] + 62.5 * PS) & (time < edges[first + 1] + 312.5 * PS)
    flipped[window] = 0.0
    assert ch.aperture(time, data, ticks, flipped, 300 * PS, 0.005, 125 * PS, VDD)[0] == pytest.approx(clean)
    middle = (time >= edges[first + 5] + 62.5 * PS) & (time < edges[first + 5] + 312.5 * PS)
    flipped[middle] = 0.0
    with pytest.raises(CharacterisationError, match="not 0, then 1, then 0"):
        ch.aperture(time, data, ticks, flipped, 300 * PS, 0.005, 125 * PS, VDD)
