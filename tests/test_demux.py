# ==============================================================================
# test_demux.py              Tests of the demux bench stimulus and word check
# ==============================================================================

import numpy as np
import pytest

from lobvane import demux, prbs

VDD = 0.7


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def stream(bits, period, delay, stop, time):
    times, values = prbs.pwl_points(np.asarray(bits), period, 10e-12, 0, VDD, delay=delay)
    return np.interp(time, np.append(times, stop), np.append(values, values[-1]))


def demux_table(path, sent, first, corrupt=False):
    """Pins of a working demux: clk rising at 125 ps + 250k, da 30 ps after it,
    db 30 ps after clk falling, bit_b 15 ps after clk rising, bclk rising at
    375 ps + 500j and the word of bits first + 4j .. first + 4j + 3 on q 20 ps
    after it."""
    words = (len(sent) - first) // 4 - 1
    stop = 375e-12 + words * 500e-12
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    clk = stream(np.tile([0, 1], int(stop / 250e-12) + 2), 125e-12, 0.0, stop, time)
    bclk = stream(np.tile([0, 1], words + 2), 250e-12, 125e-12, stop, time)
    da = stream(sent[0::2], 250e-12, 155e-12, stop, time)
    db = stream(sent[1::2], 250e-12, 280e-12, stop, time)
    bit_b = stream(sent[1::2], 250e-12, 390e-12, stop, time)
    columns = [time, clk, da, db, bclk]
    grid = np.array([sent[first + 4 * j:first + 4 * j + 4] for j in range(words)])
    if corrupt:
        grid[3, 2] ^= 1
    for q in range(4):
        columns.append(stream(grid[:, q], 500e-12, 395e-12, stop, time))
    columns.append(bit_b)
    names = ["time", "v(clk)", "v(da)", "v(db)", "v(bclk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)",
             "v(xdemux.bit_b)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .7e")
    return stop


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if name and name != "words":
            out[name] = float(value)
    return out


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def test_slicer_edges_follow_their_clock_edges():
    times_a, times_b = demux.slicer_edges(40, 100e-12, 250e-12, (20e-12, 30e-12), (-5e-12, 45e-12), seed=3)
    assert times_a.size == 20 and times_b.size == 20
    offset_a = np.round((times_a - 100e-12 - 250e-12 * np.arange(20)) * 1e12, 6)
    offset_b = np.round((times_b - 225e-12 - 250e-12 * np.arange(20)) * 1e12, 6)
    assert set(offset_a) == {20.0, 30.0}
    assert set(offset_b) == {-5.0, 45.0}
    again = demux.slicer_edges(40, 100e-12, 250e-12, (20e-12, 30e-12), (-5e-12, 45e-12), seed=3)
    assert np.array_equal(again[0], times_a)


def test_slicer_edges_refuse_bad_delays():
    with pytest.raises(ValueError):
        demux.slicer_edges(40, 100e-12, 250e-12, (30e-12, 20e-12), (0, 10e-12), seed=1)
    with pytest.raises(ValueError):
        demux.slicer_edges(40, 100e-12, 250e-12, (20e-12, 130e-12), (0, 10e-12), seed=1)


def test_level_pwl_centres_edges():
    points = demux.level_pwl([0.0, 100e-12, 200e-12, 300e-12], [0, 1, 1, 0], 20e-12, 0.0, VDD)
    want = [(0.0, 0.0), (90e-12, 0.0), (110e-12, VDD), (290e-12, VDD), (310e-12, 0.0)]
    assert np.allclose(points, want, rtol=0, atol=1e-15)
    with pytest.raises(ValueError):
        demux.level_pwl([0.0, 5e-12, 10e-12], [0, 1, 0], 20e-12, 0.0, VDD)


# ------------------------------------------------------------------------------
# Word check
# ------------------------------------------------------------------------------

def test_match_words_finds_the_first_bit():
    sent = prbs.prbs7(60)
    words = sent[5:5 + 40].reshape(-1, 4)
    assert demux.match_words(words, sent) == (5, 0, 40)
    swapped = words[:, [1, 0, 2, 3]]
    assert demux.match_words(swapped, sent)[1] > 0


def test_match_words_refuses_bad_input():
    with pytest.raises(ValueError):
        demux.match_words(np.zeros((4, 3), int), prbs.prbs7(40))
    with pytest.raises(ValueError):
        demux.match_words(np.zeros((12, 4), int), prbs.prbs7(40))


def test_margins_take_the_worst_edge_in_either_order():
    edges = [100e-12, 200e-12]
    changes = [70e-12, 130e-12, 260e-12]
    setup, hold = demux.margins(edges, changes)
    assert setup == pytest.approx(30e-12) and hold == pytest.approx(30e-12)
    assert demux.margins(edges[::-1], changes[::-1]) == (setup, hold)
    setup, hold = demux.margins([100e-12, 200e-12], [40e-12, 150e-12, 290e-12])
    assert setup == pytest.approx(50e-12) and hold == pytest.approx(50e-12)


def test_delays_are_signed():
    time = np.arange(0, 600e-12, 1e-12)
    clock = stream([0, 1, 0, 1, 0, 1], 100e-12, 0.0, 600e-12, time)
    late = stream([0, 1, 1, 0, 0, 1], 100e-12, 30e-12, 600e-12, time)
    assert demux.delays(time, clock, late, VDD, +1) * 1e12 == pytest.approx([30, 30, 30], abs=0.01)
    early = stream([0, 0, 1, 1, 0, 0], 100e-12, 90e-12, 600e-12, time)
    assert demux.delays(time, clock, early, VDD, +1) * 1e12 == pytest.approx([-10, -10], abs=0.01)


def test_check_reads_a_working_demux(tmp_path, capsys):
    sent = prbs.prbs7(96)
    (tmp_path / "sent.txt").write_text("".join(map(str, sent)) + "\n")
    stop = demux_table(tmp_path / "waves.txt", sent, first=3)
    code = demux.main(["check", str(tmp_path / "waves.txt"), "--sent", str(tmp_path / "sent.txt"),
                       "--stop", f"{stop:.6e}", "--start", "300p", "--vdd", str(VDD)])
    out = figures(capsys.readouterr().out)
    assert code == 0
    assert out["bit_errors"] == 0 and out["bits_compared"] >= 64
    assert out["oldest_from_b"] == 1
    assert out["q_delay_max_ps"] == pytest.approx(20, abs=0.5)
    assert out["slicer_a_delay_min_ps"] == pytest.approx(30, abs=0.5)
    assert out["slicer_b_delay_max_ps"] == pytest.approx(30, abs=0.5)
    assert out["a_word_setup_ps"] == pytest.approx(220, abs=1)
    assert out["a_word_hold_ps"] == pytest.approx(30, abs=1)


def test_check_counts_a_wrong_bit(tmp_path, capsys):
    sent = prbs.prbs7(96)
    (tmp_path / "sent.txt").write_text("".join(map(str, sent)) + "\n")
    stop = demux_table(tmp_path / "waves.txt", sent, first=3, corrupt=True)
    demux.main(["check", str(tmp_path / "waves.txt"), "--sent", str(tmp_path / "sent.txt"),
                "--stop", f"{stop:.6e}", "--start", "300p", "--vdd", str(VDD)])
    assert figures(capsys.readouterr().out)["bit_errors"] == 1


def test_check_fails_on_garbled_input(tmp_path, capsys):
    (tmp_path / "sent.txt").write_text("0120\n")
    (tmp_path / "waves.txt").write_text("time v(bclk)\n0 0\n1e-12 x\n")
    code = demux.main(["check", str(tmp_path / "waves.txt"), "--sent", str(tmp_path / "sent.txt"),
                       "--stop", "1p", "--start", "0", "--vdd", str(VDD)])
    assert code == 1
    (tmp_path / "sent.txt").write_text("0110\n")
    code = demux.main(["check", str(tmp_path / "waves.txt"), "--sent", str(tmp_path / "sent.txt"),
                       "--stop", "1p", "--start", "0", "--vdd", str(VDD)])
    assert code == 1
