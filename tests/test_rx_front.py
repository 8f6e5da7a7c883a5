# ==============================================================================
# test_rx_front.py           Tests of the receiver front-end measurements
# ==============================================================================

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lobvane import rx_front  # noqa: E402
from lobvane.rx_front import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def write_wrdata(path, scale, *columns):
    rows = []
    for k in range(len(scale)):
        row = []
        for column in columns:
            row += [scale[k], column[k]]
        rows.append(" ".join(f"{v:.12g}" for v in row))
    path.write_text("\n".join(rows) + "\n")


def square(time, period, delay, low=0.0, high=0.7, edge=10e-12):
    """Clock with linear edges, rising at delay + k * period."""
    phase = np.mod(time - delay, period)
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - period / 2) / edge, 0, 1)
    return low + (high - low) * (up - down)


# ------------------------------------------------------------------------------
# Small-signal response
# ------------------------------------------------------------------------------

def test_single_pole_gain_and_bandwidth():
    freq = np.logspace(8, 11, 301)
    gain = 2.0 / np.sqrt(1 + (freq / 8e9) ** 2)
    low, corner = rx_front.gain_bandwidth(freq, gain)
    assert low == pytest.approx(2.0, rel=1e-3)
    assert corner == pytest.approx(8e9, rel=0.01)


def test_bandwidth_needs_a_crossing():
    freq = np.logspace(8, 9, 11)
    with pytest.raises(MeasureError):
        rx_front.gain_bandwidth(freq, np.full(11, 2.0))


def test_bandwidth_rejects_unsorted_frequency():
    with pytest.raises(MeasureError):
        rx_front.gain_bandwidth([1e9, 1e8, 1e10], [2, 1, 0.5])


def test_ac_command_reads_file(tmp_path, capsys):
    freq = np.logspace(8, 11, 61)
    wave = tmp_path / "ac.txt"
    write_wrdata(wave, freq, 1.8 / np.sqrt(1 + (freq / 6e9) ** 2))
    assert rx_front.main(["ac", str(wave)]) == 0
    out = rx_front.log_values(capsys.readouterr().out)
    assert out["gain"] == pytest.approx(1.8, rel=1e-3)
    assert out["bandwidth_ghz"] == pytest.approx(6.0, rel=0.02)


def test_garbled_wave_fails(tmp_path):
    wave = tmp_path / "bad.txt"
    wave.write_text("1e8 2.0\n2e8 oops\n")
    assert rx_front.main(["ac", str(wave)]) == 1
    assert rx_front.main(["ac", str(tmp_path / "missing.txt")]) == 1


def test_wrong_column_count_fails(tmp_path):
    wave = tmp_path / "three.txt"
    wave.write_text("1 2 3\n2 3 4\n")
    with pytest.raises(MeasureError):
        rx_front.read_wrdata(wave, ["gain"])


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_crossings_by_direction():
    time = np.linspace(0, 1e-9, 1001)
    clock = square(time, 250e-12, 50e-12)
    rising = rx_front.crossings(time, clock, 0.35, +1)
    falling = rx_front.crossings(time, clock, 0.35, -1)
    assert rising[:2] == pytest.approx([55e-12, 305e-12], abs=0.2e-12)
    assert falling[0] == pytest.approx(180e-12, abs=0.2e-12)


def test_clock_to_q_known_delay():
    time = np.linspace(0, 2e-9, 4001)
    clock = square(time, 250e-12, 50e-12)
    q = square(time, 500e-12, 50e-12 + 40e-12)
    delays = rx_front.clock_to_q(time, clock, q, 0.35)
    assert np.all(np.abs(delays - 40e-12) < 0.5e-12)
    late = rx_front.clock_to_q(time, clock, square(time, 500e-12, 50e-12 + 80e-12), 0.35)
    assert late.mean() == pytest.approx(2 * delays.mean(), rel=0.02)


def test_clock_to_q_without_change_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        rx_front.clock_to_q(time, square(time, 250e-12, 50e-12), np.zeros_like(time), 0.35)


# ------------------------------------------------------------------------------
# Searches
# ------------------------------------------------------------------------------

def test_bisection_finds_threshold_in_measured_units():
    threshold = 0.0123
    state = rx_front.bisect_init(1, -0.2, 0.2)
    for _ in range(14):
        applied = rx_front.bisect_next(state)[0]
        measured = 2.0 * applied
        rx_front.bisect_update(state, [measured > threshold], [measured])
    assert rx_front.bisect_threshold(state["samples"][0]) == pytest.approx(threshold, abs=1e-4)


def test_bisection_sign_is_kept():
    state = rx_front.bisect_init(2, -0.1, 0.1)
    for _ in range(12):
        applied = rx_front.bisect_next(state)
        rx_front.bisect_update(state, [applied[0] > 0.03, applied[1] > -0.03])
    result = [rx_front.bisect_threshold(s) for s in state["samples"]]
    assert result[0] == pytest.approx(0.03, abs=1e-4)
    assert result[1] == pytest.approx(-0.03, abs=1e-4)


def test_bisection_with_one_decision_fails():
    state = rx_front.bisect_init(1, -0.1, 0.1)
    for _ in range(4):
        rx_front.bisect_update(state, [True])
    with pytest.raises(MeasureError):
        rx_front.bisect_threshold(state["samples"][0])


def test_bisection_count_mismatch_fails():
    state = rx_front.bisect_init(2, -0.1, 0.1)
    with pytest.raises(MeasureError):
        rx_front.bisect_update(state, [True])


def run_code_search(offset_mv, step_mv=4.0):
    state = rx_front.code_search_init()
    while True:
        code = rx_front.code_search_next(state)
        if code is None:
            return state
        threshold = code * step_mv - offset_mv
        rx_front.code_search_update(state, code, threshold < 0)


@pytest.mark.parametrize("offset", [37.0, -37.0, 0.5])
def test_code_search_lands_on_the_crossing(offset):
    state = run_code_search(offset)
    assert state["hi"] - state["lo"] == 1
    assert state["lo"] * 4.0 - offset < 0 <= state["hi"] * 4.0 - offset


def test_code_search_reports_no_crossing():
    with pytest.raises(MeasureError):
        run_code_search(400.0)
    with pytest.raises(MeasureError):
        run_code_search(-400.0)


def word(bits):
    return sum(bit << k for k, bit in enumerate(bits))


def test_code_bits_zero_centres_both_words():
    assert rx_front.code_bits(0) == [0, 0, 0, 0, 0, 0, 1] * 2


def test_code_bits_first_steps():
    assert rx_front.code_bits(1) == [1, 1, 1, 1, 1, 1, 0] + [1, 0, 0, 0, 0, 0, 1]
    assert rx_front.code_bits(-1) == [1, 0, 0, 0, 0, 0, 1] + [1, 1, 1, 1, 1, 1, 0]
    assert rx_front.code_bits(2) == [0, 1, 1, 1, 1, 1, 0] + [0, 1, 0, 0, 0, 0, 1]


def test_code_bits_full_scale():
    assert rx_front.code_bits(63) == [1, 0, 0, 0, 0, 0, 0] + [1] * 7
    assert rx_front.code_bits(-63) == [1] * 7 + [1, 0, 0, 0, 0, 0, 0]


def test_every_step_raises_n_and_lowers_p_by_one():
    for code in range(-63, 63):
        low, high = rx_front.code_bits(code), rx_front.code_bits(code + 1)
        p_low, n_low, p_high, n_high = word(low[:7]), word(low[7:]), word(high[:7]), word(high[7:])
        assert (n_high - n_low, p_high - p_low) == (1, -1)
        assert n_high - p_high == 2 * (code + 1)
        assert p_high + n_high == 128


def test_gate_levels_known_step():
    gate_p, gate_n = rx_front.trim_gate_levels(10, 0.7)
    assert gate_n - gate_p == pytest.approx(20 * 0.7 / 597.66, rel=1e-3)
    low_p, low_n = rx_front.trim_gate_levels(-10, 0.7)
    assert low_n < low_p
    assert (gate_p + gate_n) / 2 == pytest.approx(0.7 * (408.16 + 64) / 597.66, rel=1e-3)


def test_gate_levels_match_the_slicer_netlist():
    text = (ROOT / "circuits" / "rx_slicer.sp").read_text()
    values = {}
    for match in re.finditer(r"^(R\w+)\s+\S+\s+\S+\s+\{([0-9.]+)(k|Meg)\*rspread\}", text, re.M):
        values[match.group(1)] = float(match.group(2)) * {"k": 1e3, "Meg": 1e6}[match.group(3)]
    for side in "pn":
        unit = values[f"Rw_{side}0"]
        assert unit / values[f"Rtop_{side}"] == pytest.approx(rx_front.TRIM_TOP)
        assert unit / values[f"Rbot_{side}"] == pytest.approx(rx_front.TRIM_BOTTOM)
        for k in range(7):
            assert unit / values[f"Rw_{side}{k}"] == pytest.approx(2 ** k)


def test_gate_levels_bad_supply_fails():
    with pytest.raises(MeasureError):
        rx_front.trim_gate_levels(3, 0.0)


@pytest.mark.parametrize("code", [64, -64, 100, 2.0, True])
def test_code_bits_out_of_range_fails(code):
    with pytest.raises(MeasureError):
        rx_front.code_bits(code)


def test_code_bits_command(capsys):
    assert rx_front.main(["code-bits", "-2"]) == 0
    assert capsys.readouterr().out.split() == ["0", "1", "0", "0", "0", "0", "1"] + ["0", "1", "1", "1", "1", "1", "0"]
    assert rx_front.main(["code-bits", "64"]) == 1


def test_dac_summary_known_steps():
    codes = [-2, -1, 0, 1, 2, 31, 32, 63]
    values = [-8.0, -4.0, 0.0, 4.0, 9.0, 120.0, 123.0, 200.0]
    summary = rx_front.dac_summary(codes, values)
    assert summary["step_max"] == pytest.approx(5.0)
    assert summary["step_min"] == pytest.approx(3.0)
    assert summary["range_low"] == -8.0
    assert summary["range_high"] == 200.0
    assert summary["monotonic"]
    shuffled = rx_front.dac_summary(codes[::-1], values[::-1])
    assert shuffled == summary


def test_dac_summary_catches_a_reversal():
    summary = rx_front.dac_summary([0, 1, 2], [0.0, 4.0, 3.0])
    assert not summary["monotonic"]
    assert summary["step_min"] == pytest.approx(-1.0)


def test_worst_magnitude_both_orders():
    assert rx_front.worst_magnitude([3.0, -11.0]) == -11.0
    assert rx_front.worst_magnitude([-11.0, 3.0]) == -11.0
    assert rx_front.worst_magnitude([11.0, -3.0]) == 11.0
    assert rx_front.worst_magnitude([-3.0, 11.0]) == 11.0
    with pytest.raises(MeasureError):
        rx_front.worst_magnitude([])


# ------------------------------------------------------------------------------
# Pattern and words
# ------------------------------------------------------------------------------

def test_prbs7_period_and_balance():
    bits = rx_front.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:7] == [1, 1, 1, 1, 1, 1, 1]


def test_pattern_edges_centred_on_boundaries():
    points = rx_front.pattern_pwl([0, 1, 1, 0], 125e-12, 20e-12, -0.06, 0.06, 1e-9)
    assert points[0] == (0.0, -0.06)
    assert points[1] == pytest.approx((1.115e-9, -0.06))
    assert points[2] == pytest.approx((1.135e-9, 0.06))
    assert points[3] == pytest.approx((1.365e-9, 0.06))


def test_words_and_alignment(tmp_path, capsys):
    sent = rx_front.prbs7(64)
    period = 500e-12
    time = np.linspace(0, 15 * period + 100e-12, 15101)
    bclk = square(time, period, 100e-12, edge=10e-12)
    outputs = []
    for k in range(4):
        level = np.zeros_like(time)
        for word in range(15):
            level[time >= 100e-12 + word * period + 20e-12] = 0.7 * sent[4 + 4 * word + k]
        outputs.append(level)
    wave = tmp_path / "words.txt"
    write_wrdata(wave, time, bclk, *outputs)
    assert rx_front.main(["words", str(wave), "0.35", "250e-12", "64", "4"]) == 0
    out = rx_front.log_values(capsys.readouterr().out)
    assert (out["errors"], out["bits"], out["shift"]) == (0, 56, 8)

    swapped = [outputs[1], outputs[0], outputs[3], outputs[2]]
    write_wrdata(wave, time, bclk, *swapped)
    assert rx_front.main(["words", str(wave), "0.35", "250e-12", "64", "4"]) == 0
    assert rx_front.log_values(capsys.readouterr().out)["errors"] > 5


def test_alignment_counts_errors():
    sent = rx_front.prbs7(127)
    received = sent[10:50]
    received[5] ^= 1
    received[20] ^= 1
    shift, errors, compared = rx_front.align_errors(sent, received)
    assert (shift, errors, compared) == (10, 2, 40)


def test_alignment_of_an_inverted_stream_fails_loudly():
    sent = rx_front.prbs7(127)
    received = [1 - b for b in sent[10:50]]
    _, errors, _ = rx_front.align_errors(sent, received)
    assert errors > 8


def test_log_values_and_missing_measurement():
    values = rx_front.log_values("d0                  =  7.1e-01\nm0 = -2.5e-03\nfoo bar\n")
    assert values["d0"] == pytest.approx(0.71)
    assert values["m0"] == pytest.approx(-2.5e-3)
    with pytest.raises(MeasureError):
        rx_front.log_value(values, "d1")
    assert math.isclose(rx_front.log_value(values, "D0"), 0.71)


# ------------------------------------------------------------------------------
# Sensitivity and sampling margins
# ------------------------------------------------------------------------------

def alternating_wave(delay, swing=0.004):
    time = np.linspace(0, 2.05e-9, 8201)
    clock = square(time, 250e-12, 50e-12)
    edges = 55e-12 + 250e-12 * np.arange(9)
    q = np.zeros_like(time)
    vdiff = np.zeros_like(time)
    for k, edge in enumerate(edges):
        q[time >= edge + delay] = 0.7 * (k % 2 == 0)
        vdiff[time >= edge - 125e-12] = swing if k % 2 == 0 else -swing
    return time, clock, q, vdiff


def test_alternating_pass_and_swing():
    passed, swing = rx_front.alternating_check(*alternating_wave(40e-12), 0.35, 100e-12)
    assert passed
    assert swing == pytest.approx(0.004, rel=1e-3)


def test_alternating_too_slow_fails():
    passed, _ = rx_front.alternating_check(*alternating_wave(130e-12), 0.35, 100e-12)
    assert not passed


def test_alternating_stuck_output_fails():
    time, clock, _, vdiff = alternating_wave(40e-12)
    passed, _ = rx_front.alternating_check(time, clock, np.full_like(time, 0.7), vdiff, 0.35, 100e-12)
    assert not passed


def test_sampling_margins_known_phase():
    time = np.linspace(0, 3e-9, 30001)
    ck = square(time, 250e-12, 50e-12, edge=2e-12)
    ckb = square(time, 250e-12, 175e-12, edge=2e-12)
    vdiff = np.sign(np.sin(2 * np.pi * (time - 21e-12) / 250e-12))
    early, late = rx_front.sampling_margins(time, vdiff, [ck, ckb], 0.35)
    assert early == pytest.approx(30e-12, abs=0.5e-12)
    assert late == pytest.approx(95e-12, abs=0.5e-12)
    early_swapped, late_swapped = rx_front.sampling_margins(time, vdiff, [ckb, ck], 0.35)
    assert (early_swapped, late_swapped) == (early, late)


def test_code_result_needs_a_finished_search(tmp_path, capsys):
    state = tmp_path / "code.json"
    assert rx_front.main(["code-init", str(state)]) == 0
    assert rx_front.main(["code-result", str(state)]) == 1
    capsys.readouterr()
    assert rx_front.main(["worst", "2.5", "-7.5", "3"]) == 0
    assert float(capsys.readouterr().out) == -7.5


def test_log_values_reads_averages_with_their_window():
    values = rx_front.log_values("m3                  =  3.259060e-05 from=  5.25e-10 to=  5.46e-10\n")
    assert values["m3"] == pytest.approx(3.25906e-05)


def test_bisection_bounds_per_item(tmp_path):
    state = tmp_path / "state.json"
    assert rx_front.main(["bisect-init", str(state), "2", "--low=-0.01,0.1", "--high=0.01,0.3"]) == 0
    assert rx_front.bisect_next(rx_front._state_read(state)) == pytest.approx([0.0, 0.2])
    assert rx_front.main(["bisect-init", str(state), "3", "--low=-0.01,0.1", "--high=0.01,0.3"]) == 1
    assert rx_front.main(["bisect-init", str(state), "1", "--low=0.2", "--high=0.1"]) == 1
    assert rx_front.main(["bisect-init", str(state), "1", "--low=x", "--high=0.1"]) == 1


# ------------------------------------------------------------------------------
# Settled state
# ------------------------------------------------------------------------------

RAW = """Title: settle
Date: now
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(out_p_0)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t1.000000e-01
\t-1.0e-05
 1\t2.500000e-10
\t5.430000e-01
\t-2.0e-05
 2\t5.000000e-10
\t5.440000e-01
\t-3.0e-05
"""


def test_raw_last_point_and_drift(tmp_path):
    raw = tmp_path / "settle.raw"
    raw.write_text(RAW)
    nodes = rx_front.read_raw_last(raw)
    assert list(nodes) == ["out_p_0"]
    value, drift = nodes["out_p_0"]
    assert value == pytest.approx(0.544)
    assert drift == pytest.approx(0.001)


def test_raw_truncated_fails(tmp_path):
    raw = tmp_path / "short.raw"
    raw.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(MeasureError):
        rx_front.read_raw_last(raw)
    raw.write_text("not a raw file\n")
    with pytest.raises(MeasureError):
        rx_front.read_raw_last(raw)
