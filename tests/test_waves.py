# ==============================================================================
# test_waves.py              Tests of the wrdata reader and crossings
# ==============================================================================

import os
import shutil
import subprocess

import numpy as np
import pytest

from lobvane import waves


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<14}" for name in names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" " + " ".join(f"{value: .7e}" for value in row) + " \n")
    return path


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    subprocess.run(["ngspice", "-b", "deck.sp", "-o", "deck.log"], cwd=folder, env=environment,
                   capture_output=True, timeout=60)
    return (folder / "deck.log").read_text()


RC_DECK = """* wrdata reader check
Vin  in   0  PWL(0 0 100p 0 120p 0.7)
R1   in   out  1k
C1   out  0    10f
Vdd  vdd  0    0.7
R2   vdd  0    1k
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 400p
wrdata table.txt v(in) v(out) i(vdd)
.endc
.end
"""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_named_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_table(tmp_path / "a.txt", ["time", "v(a)", "i(vdd)"], [time, 2 * time, -time])
    table = waves.read_wrdata(path, 1e-9)
    assert len(table) == 11
    assert table["v(a)"][-1] == pytest.approx(2e-9)
    assert table["I(VDD)"][-1] == pytest.approx(-1e-9)
    assert "v(a)" in table and "v(b)" not in table


def test_real_ngspice_table(tmp_path):
    run_ngspice(tmp_path, RC_DECK)
    table = waves.read_wrdata(tmp_path / "table.txt", 400e-12)

    # 10 ps RC, so out has settled long before 400 ps
    assert table["v(out)"][-1] == pytest.approx(0.7, abs=1e-3)
    assert table["v(in)"][0] == 0.0

    # a delivering source reads negative
    assert np.allclose(table["i(vdd)"], -0.7e-3, rtol=1e-6)


def test_equal_neighbour_times_accepted(tmp_path):
    time = np.array([0, 1e-12, 1e-12, 2e-12])
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [time, time])
    assert len(waves.read_wrdata(path, 2e-12)) == 4


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(waves.WaveError, match="no such file"):
        waves.read_wrdata(tmp_path / "none.txt", 1e-9)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n\n")
    with pytest.raises(waves.WaveError, match="empty file"):
        waves.read_wrdata(path, 1e-9)


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(" time v(a)\n")
    with pytest.raises(waves.WaveError, match="fewer than two data lines"):
        waves.read_wrdata(path, 1e-9)


def test_missing_vector(tmp_path):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [[0, 1e-9], [0, 1]])
    table = waves.read_wrdata(path, 1e-9)
    with pytest.raises(waves.WaveError, match=r"no vector 'v\(b\)'"):
        table["v(b)"]


def test_non_numeric_line(tmp_path):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [[0, 1e-9, 2e-9], [0, 1, 2]])
    lines = path.read_text().splitlines()
    lines[2] = " 1.0000000e-09  garbage"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.WaveError, match=r":3: not a number"):
        waves.read_wrdata(path, 2e-9)


def test_ragged_line(tmp_path):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [[0, 1e-9, 2e-9], [0, 1, 2]])
    path.write_text(path.read_text() + " 3.0000000e-09\n")
    with pytest.raises(waves.WaveError, match=r":5: 1 columns, header has 2"):
        waves.read_wrdata(path, 2e-9)


def test_time_going_back(tmp_path):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [[0, 2e-9, 1e-9, 3e-9], [0, 1, 2, 3]])
    with pytest.raises(waves.WaveError, match="time goes back"):
        waves.read_wrdata(path, 3e-9)


def test_stopped_short(tmp_path):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [[0, 1e-9, 3.9e-9], [0, 1, 2]])
    with pytest.raises(waves.WaveError, match="stopped short"):
        waves.read_wrdata(path, 4e-9)


def test_several_time_columns(tmp_path):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)", "time", "v(b)"],
                       [[0, 1e-9], [0, 1], [0, 1e-9], [1, 0]])
    with pytest.raises(waves.WaveError, match="wr_singlescale"):
        waves.read_wrdata(path, 1e-9)


def test_non_finite_value(tmp_path):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [[0, 1e-9, 2e-9], [0, np.nan, 2]])
    with pytest.raises(waves.WaveError, match=r":3: non-finite"):
        waves.read_wrdata(path, 2e-9)


# ------------------------------------------------------------------------------
# Crossings and numbers
# ------------------------------------------------------------------------------

def test_crossings_by_direction():
    time = [0.0, 10.0, 20.0, 30.0, 40.0]
    value = [0.0, 1.0, 1.0, 0.0, 0.5]
    assert np.allclose(waves.crossings(time, value, 0.25), [2.5, 27.5, 35.0])
    assert np.allclose(waves.crossings(time, value, 0.25, +1), [2.5, 35.0])
    assert np.allclose(waves.crossings(time, value, 0.25, -1), [27.5])
    assert np.allclose(waves.rising_edges(time, value, 0.75), [7.5])


@pytest.mark.parametrize("text, value", [
    ("125p", 125e-12), ("4n", 4e-9), ("0.7", 0.7), ("1meg", 1e6), ("2m", 2e-3),
    ("-3.5e-3", -3.5e-3), ("20P", 20e-12),
])
def test_spice_number(text, value):
    assert waves.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4ns", "abc", "", "1..2"])
def test_spice_number_refused(text):
    with pytest.raises(waves.WaveError, match="not a number"):
        waves.spice_number(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(tmp_path, capsys):
    path = write_table(tmp_path / "a.txt", ["time", "v(a)"], [[0, 1e-9, 2e-9], [0, 0.7, 0.1]])
    assert waves.main([str(path), "--stop", "2n", "v(a)"]) == 0
    output = capsys.readouterr().out
    assert "points = 3\n" in output
    assert "v_a_max = 0.7\n" in output

    assert waves.main([str(tmp_path / "none.txt"), "--stop", "2n"]) == 1
    assert "no such file" in capsys.readouterr().err
