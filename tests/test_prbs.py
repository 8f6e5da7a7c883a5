# ==============================================================================
# test_prbs.py               Tests of the PRBS7 sources and checker
# ==============================================================================

import os
import shutil
import subprocess

import numpy as np
import pytest

from lobvane import prbs

VDD = 0.7


def received_groups(count, rotation=0, swapped=False, start=0):
    """q0..q3 groups carrying PRBS7, with the earliest bit on q[rotation]."""
    serial = prbs.prbs7(start + 4 * count)[start:].reshape(count, 4)
    groups = np.empty_like(serial)
    for j in range(4):
        position = (j + rotation) % 4
        if swapped:
            position = (1, 0, 3, 2)[position]
        groups[:, position] = serial[:, j]
    return groups


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .7e")
    return path


def clocked_table(path, groups, data_delay, names, period=500e-12, stop=None):
    """A clock rising at 350 ps + k x period and four outputs changing at data_delay + k x period."""
    stop = stop or (groups.shape[0] + 0.5) * period
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    clock = prbs.pwl_points(np.tile([0, 1], groups.shape[0] + 1), period / 2, 20e-12, 0, VDD,
                            delay=100e-12)
    columns = [time, np.interp(time, *clock)]
    for q in range(4):
        points = prbs.pwl_points(groups[:, q], period, 20e-12, 0, VDD, delay=data_delay)
        columns.append(np.interp(time, *points))
    return write_table(path, names, columns)


def demux_table(path, groups, period=500e-12, stop=None):
    """q updating 40 ps after bclk rises."""
    names = ["time", "v(bclk)", "v(q0)", "v(q1)", "v(q2)", "v(q3)"]
    return clocked_table(path, groups, 390e-12, names, period, stop)


def flop_table(path, groups, period=500e-12, stop=None, update=15e-12):
    """Flop outputs updating 15 ps after bclk_leaf falls at 600 ps + k x period."""
    names = ["time", "v(bclk_leaf)", "v(word0)", "v(word1)", "v(word2)", "v(word3)"]
    return clocked_table(path, groups, 600e-12 + update, names, period, stop)


FLOP_CHECK = ["--stop", "36.25n", "--clock", "v(bclk_leaf)", "--data", "v(word0)", "v(word1)",
              "v(word2)", "v(word3)", "--vdd", "0.7", "--skip", "4", "--bits", "254"]


# ------------------------------------------------------------------------------
# Generator and sources
# ------------------------------------------------------------------------------

def test_prbs7_polynomial():
    bits = prbs.prbs7(400)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 400))
    assert np.array_equal(bits[127:254], bits[:127])
    assert bits[:127].sum() == 64


def test_prbs7_seed_shifts_sequence():
    reference = prbs.prbs7(254)
    other = prbs.prbs7(127, state=0x35)
    assert any(np.array_equal(other, reference[k:k + 127]) for k in range(127))
    assert not np.array_equal(other, reference[:127])
    with pytest.raises(ValueError, match="1..127"):
        prbs.prbs7(10, state=0)


def test_pwl_points():
    times, values = prbs.pwl_points([1, 0, 0, 1], 125e-12, 20e-12, 0.1, 0.6, delay=10e-12)
    assert np.allclose(times, [0, 125e-12, 145e-12, 375e-12, 395e-12], rtol=0, atol=1e-18)
    assert np.allclose(values, [0.6, 0.6, 0.1, 0.1, 0.6])

    # 50 % crossings on the bit boundaries
    level = np.interp([135e-12, 385e-12], times, values)
    assert np.allclose(level, 0.35)


def test_pwl_text():
    text = prbs.pwl_text([0, 1], 125e-12, 20e-12, 0.0, 0.7, element="Vd0 d0 0")
    lines = text.splitlines()
    assert lines[0] == "Vd0 d0 0 PWL("
    assert lines[-1] == "+ )"
    assert [line.split()[1:] for line in lines[1:-1]] == [
        ["0.000000e+00", "0"], ["1.150000e-10", "0"], ["1.350000e-10", "0.7"]]


@pytest.mark.parametrize("edge, period, delay", [(125e-12, 125e-12, 0), (0, 125e-12, 0),
                                                 (20e-12, 125e-12, -1e-12)])
def test_pwl_refused(edge, period, delay):
    with pytest.raises(ValueError):
        prbs.pwl_points([0, 1], period, edge, 0, 0.7, delay)


# ------------------------------------------------------------------------------
# Checker
# ------------------------------------------------------------------------------

def test_three_errors_rotation_two():
    groups = received_groups(80, rotation=2, start=11)
    for group, q in ((10, 1), (33, 3), (70, 0)):
        groups[group, q] ^= 1
    result = prbs.check(groups, skip=4)
    assert (result.errors, result.bits) == (3, 304)
    assert result.order == (2, 3, 0, 1)
    assert result.locked


def test_swapped_pairs():
    groups = received_groups(80, rotation=1, swapped=True)
    groups[50, 2] ^= 1
    result = prbs.check(groups)
    assert (result.errors, result.bits) == (1, 320)
    assert result.order in [order for order in prbs.stream_orders()[4:]]


def test_skipped_groups_not_counted():
    groups = received_groups(80, rotation=3)
    groups[:4] = 1 - groups[:4]
    assert prbs.check(groups, skip=4).errors == 0
    assert prbs.check(groups, skip=2).errors == 8


def test_undecided_counts_as_error():
    groups = received_groups(80)
    groups[20, 0] = prbs.UNDECIDED
    groups[21, 3] = prbs.UNDECIDED
    assert prbs.check(groups).errors == 2


def test_no_lock_reports_every_bit():
    groups = np.random.default_rng(7).integers(0, 2, size=(80, 4))
    result = prbs.check(groups)
    assert not result.locked
    assert result.errors == result.bits == 320
    assert result.best > 0.25 * 320
    assert "no lock" in prbs.verdict(result, 254)


def test_stuck_lane_is_no_lock():
    result = prbs.check(np.zeros((80, 4), dtype=int))
    assert not result.locked and result.errors == 320


def test_too_few_bits():
    result = prbs.check(received_groups(60), skip=4)
    assert result.errors == 0 and result.bits == 224
    assert "224 bits compared, 254 required" in prbs.verdict(result, 254)
    assert prbs.verdict(result, 224) == ""


@pytest.mark.parametrize("groups, skip, message", [
    (np.zeros((10, 3), dtype=int), 0, "groups of 4"),
    (np.full((10, 4), 2), 0, "0, 1 or undecided"),
    (np.zeros((10, 4), dtype=int), 10, "no group left"),
])
def test_check_refuses(groups, skip, message):
    with pytest.raises(ValueError, match=message):
        prbs.check(groups, skip)


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------

def test_sample_digital():
    time = np.array([0, 90, 110, 290, 310, 500]) * 1e-12
    value = np.array([0, 0, VDD, VDD, 0, 0])
    instants = np.array([50, 95, 150, 305, 340, 400]) * 1e-12
    bits = prbs.sample_digital(time, value, instants, VDD, guard=20e-12)
    assert bits.tolist() == [0, -1, 1, -1, 0, 0]


def test_guard_on_both_sides():
    # each instant has one transition near it, before or after, and one far
    time = np.array([0, 99, 101, 399, 401, 600]) * 1e-12
    value = np.array([0, 0, VDD, VDD, 0, 0])
    near = np.array([85, 115, 385, 415]) * 1e-12
    clear = np.array([75, 125, 375, 425]) * 1e-12
    assert prbs.sample_digital(time, value, near, VDD, guard=20e-12).tolist() == [-1] * 4
    assert prbs.sample_digital(time, value, clear, VDD, guard=20e-12).tolist() == [0, 1, 1, 0]


def test_threshold_at_half_vdd():
    time = np.array([0.0, 1e-9])
    for level, bit in ((0.30, 0), (0.40, 1)):
        value = np.full(2, level)
        assert prbs.sample_digital(time, value, [0.5e-9], VDD, 10e-12, band=0.0)[0] == bit
        assert prbs.sample_digital(time, value, [0.5e-9], VDD, 10e-12)[0] == prbs.UNDECIDED


def test_sample_outside_data():
    bits = prbs.sample_digital([0, 1e-9], [0, 0], [-1e-12, 2e-9], VDD, 10e-12)
    assert bits.tolist() == [-1, -1]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_check_command(tmp_path, capsys):
    groups = received_groups(72, rotation=1, start=40)
    groups[30, 2] ^= 1
    groups[31, 0] ^= 1
    path = demux_table(tmp_path / "lane.txt", groups)
    arguments = [str(path), "--stop", "36.2n", "--clock", "v(bclk)", "--data", "v(q0)", "v(q1)",
                 "v(q2)", "v(q3)", "--vdd", "0.7", "--skip", "4"]
    assert prbs.main(["check", *arguments, "--bits", "254"]) == 0
    assert capsys.readouterr().out == "errors = 2\nbits = 272\n"

    assert prbs.main(["check", *arguments, "--bits", "300"]) == 1
    captured = capsys.readouterr()
    assert "bits = 272" in captured.out and "300 required" in captured.err


def test_check_command_no_lock(tmp_path, capsys):
    groups = np.random.default_rng(3).integers(0, 2, size=(72, 4))
    path = demux_table(tmp_path / "lane.txt", groups)
    status = prbs.main(["check", str(path), "--stop", "36.2n", "--clock", "v(bclk)", "--data",
                        "v(q0)", "v(q1)", "v(q2)", "v(q3)", "--vdd", "0.7", "--bits", "254"])
    assert status == 1
    captured = capsys.readouterr()
    assert captured.out == "errors = 288\nbits = 288\n"
    assert "no lock" in captured.err


def test_check_flop_outputs_on_falling_edge(tmp_path, capsys):
    groups = received_groups(72, rotation=2, start=9)
    groups[20, 1] ^= 1
    groups[45, 3] ^= 1
    path = flop_table(tmp_path / "lane.txt", groups)
    assert prbs.main(["check", str(path), *FLOP_CHECK, "--edge", "fall"]) == 0
    assert capsys.readouterr().out == "errors = 2\nbits = 268\n"


def test_check_flop_outputs_on_wrong_edge(tmp_path, capsys):
    # Half a period after bclk_leaf rises is 15 ps from the flops' update.
    groups = received_groups(72, rotation=2, start=9)
    path = flop_table(tmp_path / "lane.txt", groups)
    assert prbs.main(["check", str(path), *FLOP_CHECK, "--edge", "rise"]) == 1
    assert "no lock" in capsys.readouterr().err


def test_check_command_bad_input(tmp_path, capsys):
    groups = received_groups(20)
    path = demux_table(tmp_path / "lane.txt", groups)
    common = ["--stop", "10n", "--clock", "v(bclk)", "--vdd", "0.7", "--bits", "8"]
    assert prbs.main(["check", str(path), *common, "--data", "v(q0)", "v(q1)", "v(q2)", "v(q9)"]) == 1
    assert "no vector 'v(q9)'" in capsys.readouterr().err
    assert prbs.main(["check", str(tmp_path / "none.txt"), *common, "--data", "a", "b", "c", "d"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_pwl_and_check_through_ngspice(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    rotation = 3
    for q in range(4):
        assert prbs.main(["pwl", "--out", str(tmp_path / f"q{q}.pwl"), "--count", "80",
                          "--period", "500p", "--edge", "20p", "--low", "0", "--high", "0.7",
                          "--delay", "140p", "--every", "4", "--phase", str((q - rotation) % 4),
                          "--element", f"Vq{q} q{q} 0"]) == 0
    assert capsys.readouterr().out.startswith("bits = 80\npoints = ")

    deck = ["* PRBS7 sources through ngspice"]
    deck += [f".include q{q}.pwl" for q in range(4)]
    deck += ["Vclk bclk 0 PULSE(0 0.7 590p 20p 20p 230p 500p)",
             ".control", "set wr_singlescale", "set wr_vecnames", "tran 1p 40n",
             "wrdata table.txt v(bclk) v(q0) v(q1) v(q2) v(q3)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "deck.sp", "-o", "deck.log"], cwd=tmp_path, env=environment,
                   capture_output=True, timeout=60)

    status = prbs.main(["check", str(tmp_path / "table.txt"), "--stop", "40n", "--clock", "v(bclk)",
                        "--data", "v(q0)", "v(q1)", "v(q2)", "v(q3)", "--vdd", "0.7",
                        "--skip", "4", "--bits", "254"])
    assert status == 0
    assert capsys.readouterr().out == "errors = 0\nbits = 300\n"
