# ==============================================================================
# test_energy.py             Tests of the energy-per-bit measurement
# ==============================================================================

import os
import shutil
import subprocess

import numpy as np
import pytest

from lobvane import energy

TIME = np.linspace(0, 20e-9, 2001)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_constant_current():
    # 1 mA from 0.7 V for 10 ns over 80 bits: 7 pJ in all
    current = np.full(TIME.shape, -1e-3)
    result = energy.energy_per_bit_pj(TIME, [current], [0.7], 2e-9, 12e-9, 80)
    assert result == pytest.approx(0.0875, rel=1e-9)


def test_voltage_paired_with_its_own_current():
    currents = [np.full(TIME.shape, -2e-3), np.full(TIME.shape, -1e-3)]
    result = energy.energy_per_bit_pj(TIME, currents, [0.7, 0.5], 0.0, 10e-9, 100)
    assert result == pytest.approx((1.4e-3 + 0.5e-3) * 10e-9 / 100 * 1e12, rel=1e-9)


def test_voltage_waveform():
    voltage = np.where(TIME < 10e-9, 0.7, 0.6)
    current = np.full(TIME.shape, -1e-3)
    result = energy.energy_per_bit_pj(TIME, [current], [voltage], 5e-9, 15e-9, 10)
    assert result == pytest.approx((0.7 + 0.6) * 1e-3 * 5e-9 / 10 * 1e12, rel=1e-3)


def test_window_ends_interpolated():
    # 1 mA up to 5 ns, then 3 mA, read over 2 to 8.05 ns
    time = np.array([0, 4.999e-9, 5.001e-9, 20e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    result = energy.energy_per_bit_pj(time, [current], [0.7], 2e-9, 8.05e-9, 1)
    assert result == pytest.approx(0.7 * (3e-9 * 1e-3 + 3.05e-9 * 3e-3) * 1e12, rel=1e-9)


def test_current_outside_window_ignored():
    current = np.full(TIME.shape, -1e-3)
    current[(TIME > 0.5e-9) & (TIME < 1e-9)] = -50e-3
    current[(TIME > 15e-9) & (TIME < 16e-9)] = -50e-3
    result = energy.energy_per_bit_pj(TIME, [current], [0.7], 2e-9, 12e-9, 80)
    assert result == pytest.approx(0.0875, rel=1e-9)


# ------------------------------------------------------------------------------
# Sign
# ------------------------------------------------------------------------------

def test_swapped_sign_caught():
    current = np.full(TIME.shape, +1e-3)
    with pytest.raises(ValueError, match="sign is swapped"):
        energy.energy_per_bit_pj(TIME, [current], [0.7], 2e-9, 12e-9, 80)


@pytest.mark.parametrize("swapped", [0, 1])
def test_one_swapped_supply_caught(swapped):
    currents = [np.full(TIME.shape, -2e-3), np.full(TIME.shape, -1e-3)]
    currents[swapped] = -currents[swapped] * (0.25 if swapped == 0 else 1)
    with pytest.raises(ValueError, match=f"i\\(v{swapped}\\) absorbs"):
        energy.energy_per_bit_pj(TIME, currents, [0.7, 0.7], 0, 10e-9, 80, names=["i(v0)", "i(v1)"])


def test_small_return_tolerated():
    currents = [np.full(TIME.shape, -2e-3), np.full(TIME.shape, 1e-7)]
    result = energy.energy_per_bit_pj(TIME, currents, [0.7, 0.7], 0, 10e-9, 10)
    assert result == pytest.approx(0.7 * (2e-3 - 1e-7) * 10e-9 / 10 * 1e12, rel=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("t0, t1, bits, message", [
    (-1e-9, 5e-9, 10, "outside the data"),
    (2e-9, 21e-9, 10, "outside the data"),
    (5e-9, 5e-9, 10, "not before its end"),
    (2e-9, 5e-9, 0, "bit count must be positive"),
])
def test_bad_window(t0, t1, bits, message):
    with pytest.raises(ValueError, match=message):
        energy.energy_per_bit_pj(TIME, [np.full(TIME.shape, -1e-3)], [0.7], t0, t1, bits)


def test_count_mismatch():
    with pytest.raises(ValueError, match="2 supply currents but 1 voltages"):
        energy.energy_per_bit_pj(TIME, [TIME, TIME], [0.7], 0, 1e-9, 1)


# ------------------------------------------------------------------------------
# Command line through ngspice
# ------------------------------------------------------------------------------

DECK = """* supply sign of ngspice
Vlane  vlane  0  0.7
Rlane  vlane  0  1k
Vclock vclock 0  0.5
Rclock vclock 0  500
.control
set wr_singlescale
set wr_vecnames
tran 10p 4n
wrdata table.txt i(vlane) i(vclock) v(vclock)
.endc
.end
"""


def test_command_line_through_ngspice(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(DECK)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "deck.sp", "-o", "deck.log"], cwd=tmp_path, env=environment,
                   capture_output=True, timeout=60)

    # 0.49 mW and 0.5 mW for 2 ns over 16 bits
    table = str(tmp_path / "table.txt")
    status = energy.main([table, "--stop", "4n", "--supply", "i(vlane)=0.7",
                          "--supply", "i(vclock)=v(vclock)", "--from", "1n", "--to", "3n", "--bits", "16"])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["energy_pj_bit"]) == pytest.approx(0.99e-3 * 2e-9 / 16 * 1e12, rel=1e-4)
    assert float(figures["power_mw"]) == pytest.approx(0.99, rel=1e-4)
    assert float(figures["power_i_vlane_mw"]) == pytest.approx(0.49, rel=1e-4)

    assert energy.main([table, "--stop", "4n", "--supply", "i(vnone)=0.7", "--from", "1n",
                        "--to", "3n", "--bits", "16"]) == 1
    assert "no vector 'i(vnone)'" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        energy.main([table, "--stop", "4n", "--supply", "i(vlane)", "--from", "1n", "--to", "3n",
                     "--bits", "16"])
    assert "not CURRENT=VOLTAGE" in capsys.readouterr().err
