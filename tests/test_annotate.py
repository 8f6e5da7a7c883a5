# ==============================================================================
# test_annotate.py           Tests of the wire-load annotation
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ANNOTATE = ROOT / "scripts" / "annotate.tcl"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")

CELL = """* test cell
.subckt pair a y vdd vss
Np   y  a  vdd  vdd  pmos_lvt  l=20n  nfin=2
Nn   y  a  mid  vss  nmos_lvt  {length}  nfin=2   $ comment l=40n is not read
Ns   mid a vss  vss  nmos_lvt  l=20n  nfin=2
Xw   y  far  rcwire  len=100  layer=M7  tracks=4
.ends pair
"""


def annotate(tmp_path, text):
    source = tmp_path / "in.sp"
    target = tmp_path / "out.sp"
    source.write_text(text)
    result = subprocess.run(["tclsh", str(ANNOTATE), str(source), str(target)],
                            capture_output=True, text=True, timeout=60)
    return result, target


def test_stack_of_20n_passes_with_known_ladder(tmp_path):
    result, target = annotate(tmp_path, CELL.format(length="l=20n"))
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    # 100 um of M7 in 4 tracks: two sections of 156.2 ohm and 14.7 fF a side
    assert "RXw_1 y Xw_n1 {156.2*wire_scale}" in text
    assert "RXw_2 Xw_n1 far {156.2*wire_scale}" in text
    assert "CXw_a1 y vss {14.7f*wire_scale*cspread}" in text


def test_upper_case_length_passes(tmp_path):
    result, _ = annotate(tmp_path, CELL.format(length="L=20N"))
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("length", ["l=40n", "l=21n", "l=2n", "l=200n", "l = 40n", "l=20e-9"])
def test_other_length_fails(tmp_path, length):
    result, target = annotate(tmp_path, CELL.format(length=length))
    assert result.returncode != 0
    assert "Nn: " in result.stderr
    assert not target.exists()


def test_missing_length_fails(tmp_path):
    result, _ = annotate(tmp_path, CELL.format(length=""))
    assert result.returncode != 0
    assert "no gate length" in result.stderr


def test_two_lengths_fail(tmp_path):
    result, _ = annotate(tmp_path, CELL.format(length="l=20n l=40n"))
    assert result.returncode != 0


def test_every_circuit_passes(tmp_path):
    for path in sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "circuits" / "levels").glob("*.sp")):
        result, _ = annotate(tmp_path, path.read_text())
        assert result.returncode == 0, f"{path.name}: {result.stderr}"


def test_missing_input_fails(tmp_path):
    result = subprocess.run(["tclsh", str(ANNOTATE), str(tmp_path / "none.sp"), str(tmp_path / "out.sp")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
