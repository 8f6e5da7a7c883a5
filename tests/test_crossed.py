# ==============================================================================
# test_crossed.py            Crossed-corner headers and summary judging
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "benches" / "crossed.tcl"
SPICE = ROOT / "scripts" / "spice.tcl"

pytestmark = pytest.mark.skipif(shutil.which("tclsh") is None, reason="no tclsh")

DRIVER = {
    "vod_far_mv": [150, 148],
    "vcm_mv": [350, 351],
    "vcm_mismatch_mv": [340, 360],
    "vod_mismatch_mv": [140, 160],
    "rl_db": [12.0, 11.5],
    "seeds": [20],
    "i_error_pct": [1.0, -1.0],
    "cm_phase_margin_deg": [60],
    "servo_phase_margin_deg": [70],
}


def tcl(body):
    result = subprocess.run(["tclsh"], input=f"source {{{SPICE}}}\n{body}\n",
                            capture_output=True, text=True, timeout=60)
    return result


def fake_run(folder, figures, exit_code=0, prefix=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"{prefix}{name} = {value}" for name, values in figures.items() for value in values]
    (folder / "out.txt").write_text("\n".join(lines) + "\n")
    (folder / "err.txt").write_text("")
    (folder / "run.txt").write_text(f"command = x\nexit = {exit_code}\ncpu_s = 1.5\ncircuits = 0123456789abcdef\n")


def summarise(run_dir, block="driver", corners="ss_cold"):
    result = subprocess.run(["tclsh", str(RUNNER), "--dir", str(run_dir), "--summarise",
                             "--blocks", block, "--corners", corners],
                            capture_output=True, text=True, timeout=60)
    rows = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == block:
            rows[(words[1], words[2])] = (line, words[-1])
    return result, rows


def test_crossed_header_names_its_card_and_values():
    result = tcl("puts [spice::header ff_hot_low]")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "7nm_FF.pm" in text
    assert ".temp 125" in text
    assert ".param vdd=0.665" in text
    assert ".param rspread=1.15" in text
    assert ".param cspread=0.90" in text


def test_locked_corners_stay_those_of_the_limits_file():
    result = tcl("puts [dict keys [spice::corners]]\nputs [spice::header slow_hot]")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[0].split() == ["tt", "slow_hot", "fast_cold"]
    assert ".temp 125" in result.stdout and "7nm_SS.pm" in result.stdout


def test_an_unknown_corner_fails():
    result = tcl("spice::header ss_lukewarm")
    assert result.returncode != 0
    assert "no corner named ss_lukewarm" in result.stderr


def test_figures_in_range_are_met(tmp_path):
    fake_run(tmp_path / "driver" / "ss_cold", DRIVER)
    result, rows = summarise(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert rows[("ss_cold", "vod_far_mv")][1] == "yes"
    assert "148 to 150" in rows[("ss_cold", "vod_far_mv")][0]
    assert rows[("ss_cold", "cm_phase_margin_deg")][1] == "-"


@pytest.mark.parametrize("values", [[150, 195], [195, 150], [105, 150], [150, 105]])
def test_one_value_outside_fails_in_either_order(tmp_path, values):
    figures = dict(DRIVER, vod_far_mv=values)
    fake_run(tmp_path / "driver" / "ss_cold", figures)
    result, rows = summarise(tmp_path)
    assert result.returncode == 1
    assert rows[("ss_cold", "vod_far_mv")][1] == "no"
    assert rows[("ss_cold", "vcm_mv")][1] == "yes"


def test_a_lower_bound_on_a_negative_figure_keeps_its_sign(tmp_path):
    figures = {"amp_gain": [1.8], "amp_bandwidth_ghz": [9.0], "trim_range_low": [160.0],
               "trim_range_high": [160.0], "trim_step_max": [3.0], "trim_monotonic": [1],
               "prbs_errors_d0": [0], "prbs_errors_d1": [0]}
    fake_run(tmp_path / "rx_front" / "ss_cold", figures, prefix="rx_front.ss_cold.")
    result, rows = summarise(tmp_path, "rx_front")
    assert rows[("ss_cold", "trim_range_low")][1] == "no"
    assert rows[("ss_cold", "trim_range_high")][1] == "yes"
    assert rows[("ss_cold", "trim_step_max")][1] == "yes"
    assert result.returncode == 1


def test_the_dcd_trim_must_reach_both_sides_of_half_a_period(tmp_path):
    figures = {"range_ps": [300], "monotonic": [1], "fine_over_coarse": [1.05], "largest_step_ps": [2.0],
               "dcd_monotonic": [1], "spacing_dcd0_ps": [100.0], "spacing_dcd15_ps": [150.0],
               "change_ck_runts": [0], "change_ckb_runts": [0]}
    fake_run(tmp_path / "deskew" / "ss_cold", figures)
    result, rows = summarise(tmp_path, "deskew")
    assert result.returncode == 0, result.stdout
    figures.update(spacing_dcd0_ps=[150.0], spacing_dcd15_ps=[100.0])
    fake_run(tmp_path / "deskew" / "ss_cold", figures)
    result, rows = summarise(tmp_path, "deskew")
    assert rows[("ss_cold", "spacing_dcd0_ps")][1] == "no"
    assert rows[("ss_cold", "spacing_dcd15_ps")][1] == "no"
    assert result.returncode == 1


def test_a_missing_figure_fails(tmp_path):
    figures = dict(DRIVER)
    del figures["rl_db"]
    fake_run(tmp_path / "driver" / "ss_cold", figures)
    result, rows = summarise(tmp_path)
    assert result.returncode == 1
    assert "missing" in rows[("ss_cold", "rl_db")][0]
    assert rows[("ss_cold", "rl_db")][1] == "no"


def test_a_garbled_value_fails(tmp_path):
    fake_run(tmp_path / "driver" / "ss_cold", dict(DRIVER, vcm_mv=["350", "3s1"]))
    result, rows = summarise(tmp_path)
    assert result.returncode == 1
    assert "garbled" in rows[("ss_cold", "vcm_mv")][0]
    assert rows[("ss_cold", "vcm_mv")][1] == "no"


def test_a_run_that_never_happened_fails(tmp_path):
    fake_run(tmp_path / "driver" / "ss_cold", DRIVER)
    result, rows = summarise(tmp_path, corners="ss_cold,ff_hot_low")
    assert result.returncode == 1
    assert "not run" in result.stdout


def test_a_garbled_run_record_fails(tmp_path):
    fake_run(tmp_path / "driver" / "ss_cold", DRIVER)
    (tmp_path / "driver" / "ss_cold" / "run.txt").write_text("exit = 0\n")
    result, _ = summarise(tmp_path)
    assert result.returncode != 0
    assert "has no cpu_s" in result.stderr


def test_a_bench_that_printed_nothing_fails_once(tmp_path):
    fake_run(tmp_path / "demux" / "ss_cold", {}, exit_code=1)
    result, rows = summarise(tmp_path, "demux")
    assert result.returncode == 1
    assert "no figures" in rows[("ss_cold", "-")][0]
    assert rows[("ss_cold", "-")][1] == "no"
    assert "Rows missed or missing: 1." in result.stdout
