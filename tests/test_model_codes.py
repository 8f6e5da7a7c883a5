# ==============================================================================
# test_model_codes.py        Tests of the deskew and dcd code choice
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import codes  # noqa: E402
from model.codes import CodeError  # noqa: E402


def grid(slope=1.5, base=260.0, spacing_slope=2.5):
    rows = [[code, 8, base + slope * code, 125.0] for code in (0, 64, 128, 192, 255)]
    rows += [[128, dcd, base + slope * 128, 125.0 + spacing_slope * (dcd - 8)] for dcd in (0, 15)]
    return np.array(rows, dtype=float)


def test_target_known_answer():
    delays = np.array([260.0, 660.0])
    # eye phase 80, sampling 10: 70 ps modulo 125, nearest the middle 460
    assert codes.deskew_target(80.0, 10.0, delays, 125.0) == pytest.approx(445.0)


def test_target_sign_of_sampling_instant():
    delays = np.array([260.0, 660.0])
    later = codes.deskew_target(80.0, 20.0, delays, 125.0)
    earlier = codes.deskew_target(80.0, 0.0, delays, 125.0)
    assert later == pytest.approx(435.0)
    assert earlier == pytest.approx(455.0)


def test_code_from_curve():
    table = grid()
    code_values, delays = codes.delay_curve(table, 8)
    assert codes.code_for(452.0, code_values, delays, 255) == 128


def test_delay_must_rise():
    table = grid(slope=-1.0)
    with pytest.raises(CodeError):
        codes.delay_curve(table, 8)


def test_out_of_range_target_fails():
    with pytest.raises(CodeError):
        codes.deskew_target(80.0, 10.0, np.array([300.0, 310.0]), 125.0)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "grid.txt"
    np.savetxt(path, grid())
    status = codes.main(["--grid", str(path), "--eye-phase-ps", "80", "--sampling-a-ps", "10",
                         "--sampling-b-ps", "5", "--ui-ps", "125"])
    out = capsys.readouterr().out
    assert status == 0
    assert "deskew_code = 123" in out
    # slicer B samples 5 ps earlier after its edge than A, so ckb is 5 ps later
    assert "dcd_code = 10" in out


def test_command_line_garbled_grid(tmp_path):
    path = tmp_path / "grid.txt"
    path.write_text("0 8 nonsense\n")
    assert codes.main(["--grid", str(path), "--eye-phase-ps", "80", "--sampling-a-ps", "10",
                       "--sampling-b-ps", "5"]) == 1
