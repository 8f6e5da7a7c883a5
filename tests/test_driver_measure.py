# ==============================================================================
# test_driver_measure.py     Tests of the driver bench measurements
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "driver" / "measure.tcl"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="tclsh is not installed")


def tcl(script):
    """Result of SCRIPT after sourcing measure.tcl, or a RuntimeError with its message."""
    text = (f"source {{{MEASURE}}}\n"
            f"if {{[catch {{{script}}} result]}} {{ puts stderr $result; exit 1 }}\n"
            "puts $result\n")
    run = subprocess.run(["tclsh"], input=text, capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(run.stderr.strip())
    return run.stdout.strip()


def write_table(folder, rows, header="frequency value"):
    path = folder / "table.txt"
    lines = [f" {header}"] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

PRINTED = """
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
vod_far = 1.452486e-01
vcm = 3.493702e-01
LOBVANE RUN COMPLETE
"""


def test_value_reads_the_named_line():
    assert float(tcl(f"measure::value {{{PRINTED}}} vod_far")) == pytest.approx(0.1452486)
    assert float(tcl(f"measure::value {{{PRINTED}}} vcm")) == pytest.approx(0.3493702)


@pytest.mark.parametrize("text, message", [
    ("vcm = 3.4e-01", "no value printed for vod_far"),
    ("vod_far = 1e-01\nvod_far = 2e-01", "printed 2 times"),
    ("vod_far = nan", "not a number"),
    ("vod_far = 1.4x-01", "not a number"),
])
def test_value_rejects_missing_repeated_or_garbled(text, message):
    with pytest.raises(RuntimeError, match=message):
        tcl(f"measure::value {{{text}}} vod_far")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_table_skips_the_header(tmp_path):
    path = write_table(tmp_path, [(1.0, 2.0), (3.0, -4.5)])
    assert tcl(f"measure::table {path} 2") == "{1.0 2.0} {3.0 -4.5}"


@pytest.mark.parametrize("body, message", [
    (" f v\n 1 2\n 3 4 5\n", "expected 2 columns"),
    (" f v\n 1 2\n 3 abc\n", "not a number"),
    (" f v\n 1 2\n", "fewer than two rows"),
])
def test_table_rejects_garbled_files(tmp_path, body, message):
    path = tmp_path / "table.txt"
    path.write_text(body)
    with pytest.raises(RuntimeError, match=message):
        tcl(f"measure::table {path} 2")


def test_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        tcl(f"measure::table {tmp_path / 'none.txt'} 2")


# ------------------------------------------------------------------------------
# Return loss
# ------------------------------------------------------------------------------

def return_rows(points):
    """Rows of frequency, re and im for (frequency, |S|) pairs, S imaginary."""
    return [(frequency, 0.0, magnitude) for frequency, magnitude in points]


def test_worst_return_loss_at_the_top_of_the_band(tmp_path):
    path = write_table(tmp_path, return_rows([(10e6, 0.1), (1e9, 0.2), (4e9, 0.3), (8e9, 0.9)]))
    worst = float(tcl(f"measure::worst_return_loss [measure::table {path} 3] 10e6 4e9"))
    assert worst == pytest.approx(-20 * math.log10(0.3), abs=1e-4)


def test_worst_return_loss_at_the_bottom_of_the_band(tmp_path):
    path = write_table(tmp_path, return_rows([(1e6, 0.9), (10e6, 0.3), (1e9, 0.2), (4e9, 0.1)]))
    worst = float(tcl(f"measure::worst_return_loss [measure::table {path} 3] 10e6 4e9"))
    assert worst == pytest.approx(-20 * math.log10(0.3), abs=1e-4)


def test_worst_return_loss_uses_both_parts(tmp_path):
    path = write_table(tmp_path, [(1e9, -0.3, 0.4), (2e9, 0.1, 0.0)])
    worst = float(tcl(f"measure::worst_return_loss [measure::table {path} 3] 10e6 4e9"))
    assert worst == pytest.approx(-20 * math.log10(0.5), abs=1e-4)


def test_worst_return_loss_needs_a_point_in_the_band(tmp_path):
    path = write_table(tmp_path, return_rows([(5e9, 0.1), (6e9, 0.2)]))
    with pytest.raises(RuntimeError, match="no frequency between"):
        tcl(f"measure::worst_return_loss [measure::table {path} 3] 10e6 4e9")


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def loop_rows(gain, poles_hz, frequencies):
    """Rows of v(return)/v(inject) = -L for L = gain / prod(1 + s/p)."""
    s = 2j * np.pi * frequencies
    loop = gain / np.prod([1 + s / (2 * np.pi * pole) for pole in poles_hz], axis=0)
    ratio = -loop
    return [(f, r.real, r.imag) for f, r in zip(frequencies, ratio)], loop


def analytic_margin(gain, poles_hz):
    fine = np.logspace(0, 11, 200001)
    _, loop = loop_rows(gain, poles_hz, fine)
    k = np.argmax(np.abs(loop) < 1)
    phase = -sum(np.degrees(np.arctan(fine[k] / pole)) for pole in poles_hz)
    return 180 + phase


@pytest.mark.parametrize("gain, poles", [
    (1000, (1e6, 300e6)),
    (1000, (1e6, 50e6)),
    (300, (1e6, 10e6, 20e6)),
])
def test_phase_margin_of_known_loops(tmp_path, gain, poles):
    rows, _ = loop_rows(gain, poles, np.logspace(3, 10, 7 * 40 + 1))
    path = write_table(tmp_path, rows, "frequency ratio ratio")
    margin = float(tcl(f"measure::phase_margin [measure::table {path} 3]"))
    assert margin == pytest.approx(analytic_margin(gain, poles), abs=0.5)


def test_phase_margin_goes_negative_for_an_unstable_loop(tmp_path):
    rows, _ = loop_rows(300, (1e6, 10e6, 20e6), np.logspace(3, 10, 281))
    path = write_table(tmp_path, rows, "frequency ratio ratio")
    assert float(tcl(f"measure::phase_margin [measure::table {path} 3]")) < 0


def test_phase_margin_sees_the_sign_of_the_break(tmp_path):
    rows, _ = loop_rows(1000, (1e6, 300e6), np.logspace(3, 10, 281))
    flipped = [(f, -re, -im) for f, re, im in rows]
    path = write_table(tmp_path, flipped, "frequency ratio ratio")
    margin = float(tcl(f"measure::phase_margin [measure::table {path} 3]"))
    assert abs(margin - analytic_margin(1000, (1e6, 300e6))) > 90


def test_phase_margin_needs_gain_above_one_at_the_start(tmp_path):
    rows, _ = loop_rows(0.5, (1e6,), np.logspace(3, 10, 71))
    path = write_table(tmp_path, rows, "frequency ratio ratio")
    with pytest.raises(RuntimeError, match="below 1"):
        tcl(f"measure::phase_margin [measure::table {path} 3]")


def test_phase_margin_needs_a_crossing(tmp_path):
    rows, _ = loop_rows(1e6, (1e6,), np.logspace(3, 8, 51))
    path = write_table(tmp_path, rows, "frequency ratio ratio")
    with pytest.raises(RuntimeError, match="never falls"):
        tcl(f"measure::phase_margin [measure::table {path} 3]")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_rows(start, step, final, tau, t0=0.0, stop=30e-9):
    times = np.arange(0, stop, 1e-12)
    return [(t0 + t, final + step * math.exp(-t / tau)) for t in times]


@pytest.mark.parametrize("step", [0.35, -0.35])
def test_settling_of_an_exponential_from_either_side(tmp_path, step):
    path = write_table(tmp_path, settle_rows(0, step, 0.35, 2e-9), "time vcm")
    seconds = float(tcl(f"measure::settling_time [measure::table {path} 2] 0.35 0.005"))
    assert seconds == pytest.approx(2e-9 * math.log(0.35 / 0.005), rel=1e-3)


def test_settling_counts_from_the_first_row(tmp_path):
    path = write_table(tmp_path, settle_rows(0, 0.35, 0.35, 2e-9, t0=5e-9), "time vcm")
    seconds = float(tcl(f"measure::settling_time [measure::table {path} 2] 0.35 0.005"))
    assert seconds == pytest.approx(2e-9 * math.log(0.35 / 0.005), rel=1e-3)


def test_settling_takes_the_last_excursion(tmp_path):
    rows = [(t * 1e-9, 0.35) for t in range(20)]
    rows[3] = (3e-9, 0.40)
    rows[12] = (12e-9, 0.30)
    path = write_table(tmp_path, rows, "time vcm")
    seconds = float(tcl(f"measure::settling_time [measure::table {path} 2] 0.35 0.005"))
    assert seconds == pytest.approx(12.9e-9, abs=1e-12)


def test_settling_is_zero_inside_the_band(tmp_path):
    path = write_table(tmp_path, [(0.0, 0.351), (1e-9, 0.349)], "time vcm")
    assert float(tcl(f"measure::settling_time [measure::table {path} 2] 0.35 0.005")) == 0


def test_settling_fails_when_the_run_ends_outside(tmp_path):
    path = write_table(tmp_path, settle_rows(0, 0.35, 0.35, 20e-9), "time vcm")
    with pytest.raises(RuntimeError, match="not settled"):
        tcl(f"measure::settling_time [measure::table {path} 2] 0.35 0.005")


def test_settling_needs_a_band(tmp_path):
    path = write_table(tmp_path, [(0.0, 0.35), (1e-9, 0.35)], "time vcm")
    with pytest.raises(RuntimeError, match="tolerance"):
        tcl(f"measure::settling_time [measure::table {path} 2] 0.35 0")


# ------------------------------------------------------------------------------
# Operating point reuse
# ------------------------------------------------------------------------------

NODES = """* Intermediate Transient Solution
* Circuit: * driver testbench
.ic v(vdd) = 0.7
.ic v(padp) = 0.427773
.ic v(xchannel.vp3) = 0.42
.ic v(xdriver.mirror) = 0.209
"""


def test_operating_point_and_overrides(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text(NODES)
    lines = tcl(f"measure::node_lines [measure::operating_point {path}] .ic "
                "{padp 0 xchannel.* 0}").splitlines()
    assert lines == [".ic v(vdd)=0.7", ".ic v(padp)=0", ".ic v(xchannel.vp3)=0",
                     ".ic v(xdriver.mirror)=0.209"]


def test_operating_point_as_nodeset(tmp_path):
    path = tmp_path / "nodes.ic"
    path.write_text(NODES)
    lines = tcl(f"measure::node_lines [measure::operating_point {path}] .nodeset").splitlines()
    assert lines[1] == ".nodeset v(padp)=0.427773"
    assert len(lines) == 4


@pytest.mark.parametrize("body, message", [
    ("* nothing here\n", "no node voltage"),
    (".ic v(padp) = abc\n", "not a number"),
])
def test_operating_point_rejects_empty_or_garbled(tmp_path, body, message):
    path = tmp_path / "nodes.ic"
    path.write_text(body)
    with pytest.raises(RuntimeError, match=message):
        tcl(f"measure::operating_point {path}")


def test_operating_point_rejects_a_missing_file(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        tcl(f"measure::operating_point {tmp_path / 'none.ic'}")


# ------------------------------------------------------------------------------
# Double injection
# ------------------------------------------------------------------------------

def injection_rows(frequencies, gain, poles_hz, driver_ohm, load_farad):
    """Tv and Ti rows of a driver (Thevenin -H v, resistance Zo) into a capacitive load."""
    s = 2j * np.pi * frequencies
    h = gain / np.prod([1 + s / (2 * np.pi * pole) for pole in poles_hz], axis=0)
    z_load = 1 / (s * load_farad)
    tv = h + driver_ohm / z_load
    ti = (h + 1) * z_load / driver_ohm
    true_loop = h * z_load / (z_load + driver_ohm)
    rows_v = [(f, x.real, x.imag) for f, x in zip(frequencies, tv)]
    rows_i = [(f, x.real, x.imag) for f, x in zip(frequencies, ti)]
    return rows_v, rows_i, true_loop


def test_middlebrook_recovers_the_loaded_loop(tmp_path):
    frequencies = np.logspace(3, 10, 281)
    rows_v, rows_i, true_loop = injection_rows(frequencies, 1000, (1e6,), 1e5, 20e-15)
    (tmp_path / "v").mkdir()
    (tmp_path / "i").mkdir()
    path_v = write_table(tmp_path / "v", rows_v, "frequency tv tv")
    path_i = write_table(tmp_path / "i", rows_i, "frequency ti ti")
    rows = tcl(f"join [measure::middlebrook [measure::table {path_v} 3] [measure::table {path_i} 3]] \\n")
    got = np.array([[float(x) for x in line.split()] for line in rows.splitlines()])
    assert np.allclose(got[:, 0], frequencies)
    assert np.allclose(-(got[:, 1] + 1j * got[:, 2]), true_loop, rtol=1e-6, atol=1e-9)


def test_middlebrook_margin_of_a_loaded_loop(tmp_path):
    frequencies = np.logspace(3, 10, 281)
    rows_v, rows_i, true_loop = injection_rows(frequencies, 1000, (1e6,), 1e5, 20e-15)
    (tmp_path / "v").mkdir()
    (tmp_path / "i").mkdir()
    path_v = write_table(tmp_path / "v", rows_v, "frequency tv tv")
    path_i = write_table(tmp_path / "i", rows_i, "frequency ti ti")
    margin = float(tcl(f"measure::phase_margin [measure::middlebrook [measure::table {path_v} 3] "
                       f"[measure::table {path_i} 3]]"))
    magnitude = np.abs(true_loop)
    k = np.argmax(magnitude < 1)
    phase = np.degrees(np.unwrap(np.angle(true_loop)))
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    expected = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    assert margin == pytest.approx(expected, abs=0.2)
    assert expected < 60


def test_middlebrook_rejects_unequal_runs(tmp_path):
    frequencies = np.logspace(3, 10, 29)
    rows_v, rows_i, _ = injection_rows(frequencies, 1000, (1e6,), 1e5, 20e-15)
    (tmp_path / "v").mkdir()
    (tmp_path / "i").mkdir()
    path_v = write_table(tmp_path / "v", rows_v, "frequency tv tv")
    path_i = write_table(tmp_path / "i", rows_i[:-1], "frequency ti ti")
    with pytest.raises(RuntimeError, match="have 29 and 28 points"):
        tcl(f"measure::middlebrook [measure::table {path_v} 3] [measure::table {path_i} 3]")
    shifted = [(f * 1.01, re, im) for f, re, im in rows_i]
    path_i = write_table(tmp_path / "i", shifted, "frequency ti ti")
    with pytest.raises(RuntimeError, match="differ in frequency"):
        tcl(f"measure::middlebrook [measure::table {path_v} 3] [measure::table {path_i} 3]")
