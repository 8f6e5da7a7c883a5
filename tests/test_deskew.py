# ==============================================================================
# test_deskew.py             Tests of the deskew delay table and edge checks
# ==============================================================================

import numpy as np
import pytest

from lobvane import deskew
from lobvane.waves import Waves


# ------------------------------------------------------------------------------
# Delay table
# ------------------------------------------------------------------------------

def line_table(coarse_ps=10.0, fine_ps=1.3, base_ps=100.0, codes=range(256)):
    return {code: base_ps + (code >> 3) * coarse_ps + (code & 7) * fine_ps for code in codes}


def write_table(path, table):
    path.write_text("".join(f"{code} {delay}\n" for code, delay in table.items()))
    return path


def test_sweep_of_an_ideal_line():
    figures = deskew.sweep_figures(line_table())
    assert figures["range_ps"] == pytest.approx(31 * 10.0 + 7 * 1.3)
    assert figures["monotonic"] == 1
    # boundary step 10 - 7 x 1.3 = 0.9 ps, fine step 1.3 ps
    assert figures["largest_step_ps"] == pytest.approx(1.3)
    assert figures["smallest_step_ps"] == pytest.approx(0.9)
    assert figures["smallest_step_code"] % 8 == 0
    assert figures["smallest_fine_range_ps"] == pytest.approx(8 * 1.3)
    assert figures["fine_over_coarse"] == pytest.approx(1.04)


def test_sweep_finds_a_reversed_carry():
    table = line_table()
    table[128] -= 1.5
    figures = deskew.sweep_figures(table)
    assert figures["monotonic"] == 0
    assert figures["worst_order_code"] == 128
    assert figures["worst_order_ps"] == pytest.approx(0.9 - 1.5)
    assert figures["smallest_step_code"] == 128


def test_largest_coarse_step_in_both_orders():
    for slow in (16, 200):
        table = line_table()
        for code in table:
            if code >= slow:
                table[code] += 4.0
        figures = deskew.sweep_figures(table)
        assert figures["largest_coarse_step_ps"] == pytest.approx(14.0)
        assert figures["largest_coarse_step_code"] == slow
        assert figures["fine_over_coarse"] == pytest.approx(8 * 1.3 / 14.0)


def test_sweep_of_boundary_codes_only():
    codes = [code for code in range(256) if code & 7 in (0, 7)]
    figures = deskew.sweep_figures(line_table(codes=codes))
    assert figures["codes"] == 64
    assert figures["largest_step_ps"] == pytest.approx(0.9)


def test_sweep_needs_both_ends(tmp_path):
    table = line_table(codes=range(255))
    with pytest.raises(deskew.DeskewError, match="0 and 255"):
        deskew.sweep_figures(table)


@pytest.mark.parametrize("text, message", [
    ("0 100\n255 x\n", "not a code"),
    ("0 100\n255\n", "expected"),
    ("0 100\n0 101\n", "twice"),
    ("0 100\n300 120\n", "outside"),
    ("0 100\n255 -4\n", "positive"),
    ("0 100\n", "fewer than two"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(deskew.DeskewError, match=message):
        deskew.read_table(path)


def test_command_line(tmp_path, capsys):
    path = write_table(tmp_path / "table.txt", line_table())
    assert deskew.main(["sweep", "--table", str(path)]) == 0
    assert "monotonic = 1" in capsys.readouterr().out
    assert deskew.main(["sweep", "--table", str(tmp_path / "missing.txt")]) == 1


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

VDD = 0.7


def clock(time, rises, highs, edge=10e-12):
    """Trapezoid pulses rising at rises, high for highs at 50 %."""
    value = np.zeros_like(time)
    for rise, high in zip(rises, highs):
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - high) / edge + 0.5, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def test_pulses_and_a_runt():
    time = np.linspace(0, 2e-9, 20001)
    value = clock(time, [100e-12, 400e-12, 700e-12], [125e-12, 125e-12, 60e-12])
    # a runt reaching 40 % only
    value += 0.4 * VDD * np.exp(-((time - 1.2e-9) / 8e-12) ** 2)
    pulses, runts = deskew.high_pulses(time, value, VDD)
    highs = [fall - rise for rise, fall in pulses]
    assert highs == pytest.approx([125e-12, 125e-12, 60e-12], abs=0.2e-12)
    assert runts == 1


def make_waves(time, columns):
    names = ["time"] + [f"v({name})" for name in columns]
    return Waves("test", names, np.column_stack([time] + list(columns.values())))


def test_change_counts_and_shortest_pulse():
    time = np.linspace(0, 4e-9, 40001)
    period = 250e-12
    inputs = [50e-12 + k * period for k in range(15)]
    ck_in = clock(time, inputs, [125e-12] * 15)
    # enabled for input edges 0-4 and 9-14
    enable = np.where((time < 1.1e-9) | (time > 2.2e-9), VDD, 0.0)
    launched = [rise for k, rise in enumerate(inputs) if k <= 4 or k >= 9]
    delay = 300e-12
    highs = [125e-12] * len(launched)
    highs[6] = 90e-12
    ck = clock(time, [rise + delay for rise in launched], highs)
    ckb = clock(time, [rise + delay + 125e-12 for rise in launched], [125e-12] * len(launched))
    waves = make_waves(time, {"ck_in": ck_in, "en": enable, "ck": ck, "ckb": ckb})
    figures = deskew.change_figures(waves, VDD, settle=400e-12)
    assert figures["expected_edges"] == 11
    assert figures["ck_edges"] == 11
    assert figures["ckb_edges"] == 11
    assert figures["ck_high_ratio"] == pytest.approx(90 / 125, abs=0.01)
    assert figures["ckb_high_ratio"] == pytest.approx(1.0, abs=0.01)
    assert figures["ck_runts"] == 0
    assert deskew.gap_level(waves, VDD, 1.7e-9, 2.5e-9) < 0.01
    assert deskew.gap_level(waves, VDD, 1.0e-9, 2.3e-9) > 0.99


def test_change_without_enabled_edges_fails():
    time = np.linspace(0, 2e-9, 2001)
    zero = np.zeros_like(time)
    waves = make_waves(time, {"ck_in": clock(time, [100e-12], [125e-12]), "en": zero, "ck": zero, "ckb": zero})
    with pytest.raises(deskew.DeskewError, match="no enabled"):
        deskew.change_figures(waves, VDD, settle=100e-12)
