# ==============================================================================
# test_tx_front.py           Self-test of the front-end bench measurements
# ==============================================================================

import pathlib
import shutil
import subprocess

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "blocks" / "tx_front.tcl"


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")
def test_measurements_pass_their_selftest():
    result = subprocess.run(["tclsh", str(BENCH), "--selftest"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
    assert "pass least setup 30 ps" in result.stdout


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")
def test_a_garbled_table_fails(tmp_path):
    table = tmp_path / "waves.txt"
    table.write_text("time v(ser)\n0 0.1\n1e-12 0.2 0.3\n")
    result = subprocess.run(["tclsh", str(BENCH), "--table-check", str(table)], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")
def test_the_bridge_operating_point_is_read(tmp_path):
    point = tmp_path / "bridge_op.ic"
    point.write_text("* Recorded at simulation time: 0\n.ic v(iref) = 0.35\n.ic v(xload.xdrv.mirror) = 0.09\n")
    result = subprocess.run(["tclsh", str(BENCH), "--op-check", str(point)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "2"


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")
@pytest.mark.parametrize("body", [".ic v(iref) = x\n", ".ic iref 0.35\n", "* header only\n"])
def test_a_garbled_operating_point_fails(tmp_path, body):
    point = tmp_path / "bridge_op.ic"
    point.write_text(body)
    result = subprocess.run(["tclsh", str(BENCH), "--op-check", str(point)], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")
def test_a_missing_operating_point_fails(tmp_path):
    result = subprocess.run(["tclsh", str(BENCH), "--op-check", str(tmp_path / "none.ic")], capture_output=True, text=True)
    assert result.returncode != 0
