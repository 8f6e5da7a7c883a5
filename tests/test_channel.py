# ==============================================================================
# test_channel.py            Tests of the channel model and its checks
# ==============================================================================

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))

import build_channel  # noqa: E402
import check_channel  # noqa: E402

from lobvane.sparams import db, mixed_mode  # noqa: E402


def printed(text):
    return {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_committed_netlist_is_current(capsys):
    assert build_channel.main(["--check"]) == 0, capsys.readouterr().err


def test_netlist_comparison_tolerates_last_digit_only():
    text = "Rlp  a_lp  lp_1  0.100585\nLlp  lp_1  lp_2  2.25167e-10\n"
    assert build_channel.same_netlist(text, text.replace("0.100585", "0.100586"))
    assert not build_channel.same_netlist(text, text.replace("0.100585", "0.101585"))
    assert not build_channel.same_netlist(text, text.replace("lp_2", "lp_3"))
    assert not build_channel.same_netlist(text, text + "Clp  lp_1  vss  1f\n")


def test_netlist_has_no_corner_parameters():
    text = (ROOT / "channel" / "channel.sp").read_text()
    for word in ("rspread", "cspread", "wire_scale", "vdd"):
        assert word not in text
    assert re.search(r"^\s*[OoTtUuYyPp]\w*\s", text, re.M) is None
    assert ".subckt channel lp_ne ln_ne vp_ne vn_ne rp_ne rn_ne " \
           "lp_fe ln_fe vp_fe vn_fe rp_fe rn_fe vss" in text


def test_segments_resolve_sixteen_gigahertz():
    result = build_channel.figures()
    series, shunt = build_channel.per_metre(16e9, build_channel.HEIGHT, build_channel.GAP,
                                            build_channel.SKIN_CORNER)
    wavelength = 2 * np.pi / np.sqrt(np.linalg.eigvals(series @ shunt)).imag.max()
    assert build_channel.LENGTH / result["segments"] <= wavelength / 10


def test_skin_resistance_rises_as_root_frequency():
    frequency = np.array([1e9, 4e9, 16e9])
    resistance = build_channel.skin_impedance(frequency, build_channel.SKIN_CORNER).real
    assert resistance[1] / resistance[0] == pytest.approx(2.0, rel=0.06)
    assert resistance[2] / resistance[1] == pytest.approx(2.0, rel=0.06)


def test_dielectric_loss_tangent_is_flat():
    factor = build_channel.dielectric_factor(np.array([1e9, 4e9, 16e9]))
    assert -factor.imag / factor.real == pytest.approx(np.full(3, build_channel.LOSS_TANGENT),
                                                       rel=0.12)


def test_neighbours_are_symmetric():
    s = build_channel.ladder_s(4e9, build_channel.HEIGHT, build_channel.GAP,
                               build_channel.SKIN_CORNER)
    dd = mixed_mode(s, build_channel.port_pairs())["dd"][0]
    assert db(dd[4, 0]) == pytest.approx(db(dd[4, 2]), abs=1e-6)
    assert np.allclose(s[0], s[0].T, atol=1e-9)


# ------------------------------------------------------------------------------
# ngspice checks
# ------------------------------------------------------------------------------

def test_channel_in_ngspice(tmp_path, capsys):
    status = check_channel.main(["--dir", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err
    figures = printed(output.out)
    assert figures["sdd21_4g_db"] == pytest.approx(-4.0, abs=0.2)
    assert figures["fext_left_4g_db"] == pytest.approx(-30.0, abs=1.0)
    assert figures["fext_right_4g_db"] == pytest.approx(-30.0, abs=1.0)
    assert figures["r_ch_ohm"] <= 12.0
    assert figures["pulse_error"] <= 0.05
    assert figures["sdd11_max_db"] <= -15.0


def test_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(check_channel, "NETLIST", tmp_path / "absent.sp")
    assert check_channel.main(["--dir", str(tmp_path)]) == 1
    assert "no channel model" in capsys.readouterr().err


def test_judge_flags_each_limit():
    good = {"sdd21_4g_db": -4.0, "fext_left_4g_db": -30.0, "fext_right_4g_db": -30.0,
            "sdd11_max_db": -20.0, "r_ch_ohm": 6.0, "pulse_error": 0.01}
    assert check_channel.judge(good) == []
    for name, bad in (("sdd21_4g_db", -4.3), ("fext_left_4g_db", -28.5),
                      ("fext_right_4g_db", -31.5), ("r_ch_ohm", 12.5), ("pulse_error", 0.06)):
        faults = check_channel.judge(dict(good, **{name: bad}))
        assert len(faults) == 1 and name in faults[0]
