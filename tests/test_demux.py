# ==============================================================================
# test_demux.py              Tests of the demux bench stimulus and word check
# ==============================================================================

import numpy as np
import pytest

from lobvane import demux, prbs, waves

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


# ------------------------------------------------------------------------------
# Elastic buffer capture
# ------------------------------------------------------------------------------
# The flops' clock pin rises at 250 ps + 500j and falls at 500 ps + 500j. Word j
# of q appears q_delay after rising edge j, and each flop output changes 40 ps
# after the edge that it acts on.

ELASTIC_STOP  = 10000e-12
ELASTIC_START = 1000e-12
CLOCK_TO_OUT  = 40e-12
WORDS         = prbs.prbs7(80).reshape(20, 4)


def elastic_columns(q_delays, capture="fall", next_word=()):
    time = np.arange(0, ELASTIC_STOP + 0.5e-12, 1e-12)
    clock = stream(np.tile([0, 1], 20), 250e-12, 0.0, ELASTIC_STOP, time)
    columns = {"time": time, "v(xelastic.bclk_leaf)": clock}
    for bit in range(4):
        columns[f"v(q{bit})"] = stream(WORDS[:, bit], 500e-12, 250e-12 + q_delays[bit], ELASTIC_STOP, time)
    for bit in range(4):
        if capture == "fall":
            taken, delay = WORDS[:, bit], 500e-12
        else:
            # a same-edge flop in next_word takes word j at edge j, the others word j-1
            taken = WORDS[:, bit] if bit in next_word else np.append(WORDS[0, bit], WORDS[:-1, bit])
            delay = 250e-12
        columns[f"v(xelastic.word{bit})"] = stream(taken, 500e-12, delay + CLOCK_TO_OUT, ELASTIC_STOP, time)
    return columns


def write_columns(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="% .7e")


def elastic_figures(path, capsys, *extra):
    code = demux.main(["elastic", str(path), "--stop", "10n", "--start", "1n", "--vdd", str(VDD), *extra])
    text = capsys.readouterr()
    out = {}
    for line in text.out.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = value if name == "elastic_capture_edge" else float(value)
    return code, out, text.err


def capture(columns):
    return demux.elastic_capture(columns["time"], columns["v(xelastic.bclk_leaf)"],
                                 [columns[f"v(q{bit})"] for bit in range(4)],
                                 [columns[f"v(xelastic.word{bit})"] for bit in range(4)],
                                 VDD, ELASTIC_START)


def crossings_after(time, wave, edge):
    changes = waves.crossings(time, wave, VDD / 2)
    return changes[changes > edge][0] - edge


def test_elastic_falling_capture_takes_every_word(tmp_path, capsys):
    write_columns(tmp_path / "waves.txt", elastic_columns([10e-12, 30e-12, 20e-12, 15e-12]))
    code, out, _ = elastic_figures(tmp_path / "waves.txt", capsys)
    assert code == 0
    assert out["elastic_capture_edge"] == "falling"

    # falling edges 1500 ps to 9000 ps, each with a following edge
    assert out["elastic_captures"] == 16 and out["elastic_captured_bits"] == 64
    assert out["elastic_changing_bits"] == 0
    assert out["elastic_next_word_bits"] == 0
    assert out["elastic_bit_errors"] == 0
    assert out["elastic_setup_ps"] == pytest.approx(250 - 30, abs=0.01)
    assert out["elastic_hold_ps"] == pytest.approx(250 + 10, abs=0.01)


def test_elastic_margins_take_the_worst_bit_in_either_order():
    forward = capture(elastic_columns([10e-12, 30e-12, 20e-12, 15e-12]))
    backward = capture(elastic_columns([15e-12, 20e-12, 30e-12, 10e-12]))
    for result in (forward, backward):
        assert result["setup"] * 1e12 == pytest.approx(220, abs=0.01)
        assert result["hold"] * 1e12 == pytest.approx(260, abs=0.01)
    rising = capture(elastic_columns([25e-12, 8e-12, 12e-12, 30e-12], capture="rise"))
    assert rising["setup"] * 1e12 == pytest.approx(500 - 30, abs=0.01)
    assert rising["hold"] * 1e12 == pytest.approx(8, abs=0.01)


def test_elastic_same_edge_capture_counts_next_word_bits(tmp_path, capsys):
    write_columns(tmp_path / "waves.txt",
                  elastic_columns([12e-12] * 4, capture="rise", next_word=(1, 3)))
    code, out, _ = elastic_figures(tmp_path / "waves.txt", capsys)
    assert code == 0
    assert out["elastic_capture_edge"] == "rising"

    # rising edges 1250 ps to 9250 ps take words 2 to 18 over words 1 to 17
    changed = WORDS[2:19] != WORDS[1:18]
    assert out["elastic_captured_bits"] == 68
    assert out["elastic_changing_bits"] == changed.sum()
    assert out["elastic_next_word_bits"] == changed[:, [1, 3]].sum()
    assert 0 < out["elastic_next_word_bits"] < out["elastic_changing_bits"]
    assert out["elastic_bit_errors"] == out["elastic_next_word_bits"]
    assert out["elastic_hold_ps"] == pytest.approx(12, abs=0.01)


def test_elastic_reads_a_swapped_clock():
    columns = elastic_columns([10e-12, 30e-12, 20e-12, 15e-12])
    columns["v(xelastic.bclk_leaf)"] = VDD - columns["v(xelastic.bclk_leaf)"]
    result = capture(columns)
    assert result["direction"] == +1
    assert result["bit_errors"] == 0 and result["changing_bits"] == 0
    assert result["setup"] * 1e12 == pytest.approx(220, abs=0.01)

    # a change 150 ps after its edge is late, not on the other edge
    columns = elastic_columns([10e-12] * 4)
    out = columns["v(xelastic.word0)"]
    time = columns["time"]
    j = next(j for j in range(3, 16) if WORDS[j, 0] != WORDS[j - 1, 0])
    fall = 500e-12 + 500e-12 * j
    window = (time > fall + 20e-12) & (time < fall + 160e-12)
    out[window] = np.interp(time[window] - 110e-12, time, out)
    assert crossings_after(time, out, fall) == pytest.approx(150e-12, abs=0.01e-12)
    result = capture(columns)
    assert result["direction"] == -1 and result["bit_errors"] == 0

    # each flop on its own edge fits neither direction
    columns = elastic_columns([10e-12] * 4)
    columns["v(xelastic.word2)"] = elastic_columns([10e-12] * 4, capture="rise")["v(xelastic.word2)"]
    with pytest.raises(ValueError, match="neither"):
        capture(columns)


def test_elastic_counts_an_undecided_output():
    columns = elastic_columns([10e-12] * 4)
    out = columns["v(xelastic.word1)"]
    time = columns["time"]

    # a high output after falling edge j sags to just above the threshold
    j = next(j for j in range(3, 16) if WORDS[j, 1] == 1)
    fall = 500e-12 + 500e-12 * j
    held = (time > fall + 100e-12) & (time < fall + 520e-12)
    assert out[held].min() == pytest.approx(VDD)
    out[held] = 0.52 * VDD
    result = capture(columns)
    assert result["bit_errors"] == 1 and result["next_word_bits"] == 0


def test_elastic_fails_on_missing_or_garbled_input(tmp_path, capsys):
    columns = elastic_columns([10e-12] * 4)
    path = tmp_path / "waves.txt"

    write_columns(path, {name: value for name, value in columns.items() if name != "v(xelastic.word3)"})
    code, _, err = elastic_figures(path, capsys)
    assert code == 1 and "word3" in err

    write_columns(path, columns)
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace(lines[5000].split()[2], "x")
    path.write_text("\n".join(lines) + "\n")
    assert elastic_figures(path, capsys)[0] == 1

    write_columns(path, {name: value[:6000] for name, value in columns.items()})
    code, _, err = elastic_figures(path, capsys)
    assert code == 1 and "stopped short" in err

    still = dict(columns)
    for bit in range(4):
        still[f"v(xelastic.word{bit})"] = np.zeros_like(columns["time"])
    write_columns(path, still)
    code, _, err = elastic_figures(path, capsys)
    assert code == 1 and "never change" in err

    write_columns(path, columns)
    assert elastic_figures(path, capsys, "--clock", "v(bclk)")[0] == 1
