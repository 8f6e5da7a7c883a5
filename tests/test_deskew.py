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


# ------------------------------------------------------------------------------
# Spacing against dcd
# ------------------------------------------------------------------------------

def stepped_clocks(spacings, start=600e-12, window=500e-12, period=250e-12, shift=40e-12):
    """ck every period; ckb after each ck by the spacing of its window."""
    stop = start + len(spacings) * window
    time = np.arange(0, stop + 1e-12, 0.5e-12)
    rises = np.arange(shift, stop - 150e-12, period)
    gaps = []
    for rise in rises:
        k = int((rise + 130e-12 - start) // window)
        gaps.append(spacings[min(max(k, 0), len(spacings) - 1)])
    ck = clock(time, rises, [100e-12] * len(rises))
    ckb = clock(time, rises + np.array(gaps), [100e-12] * len(rises))
    return make_waves(time, {"ck": ck, "ckb": ckb}), start, window


def test_spacing_in_each_window():
    values = [118e-12, 96e-12, 131e-12]
    waves, start, window = stepped_clocks(values)
    spacings = deskew.window_spacings(waves.time, waves["v(ck)"], waves["v(ckb)"], VDD, start, window, 3)
    assert spacings == pytest.approx(values, abs=0.1e-12)
    # a 100 ps guard in windows of 350 ps still finds one ckb rise in each
    waves, start, window = stepped_clocks(values, window=350e-12)
    spacings = deskew.window_spacings(waves.time, waves["v(ck)"], waves["v(ckb)"], VDD, start, window, 3,
                                      guard=100e-12)
    assert spacings == pytest.approx(values, abs=0.1e-12)
    with pytest.raises(deskew.DeskewError, match="guard"):
        deskew.window_spacings(waves.time, waves["v(ck)"], waves["v(ckb)"], VDD, start, window, 3,
                               guard=400e-12)


def test_best_dcd_in_both_orders():
    assert deskew.best_dcd({8: 118e-12, 0: 96e-12, 15: 131e-12}, 125e-12) == 15
    assert deskew.best_dcd({8: 131e-12, 0: 96e-12, 15: 118e-12}, 125e-12) == 8
    # a tie takes the lower code
    assert deskew.best_dcd({9: 127e-12, 8: 123e-12}, 125e-12) == 8


def test_spacing_figures_and_error_sign():
    waves, start, window = stepped_clocks([118e-12, 96e-12, 121e-12])
    figures = deskew.spacing_figures(waves, VDD, start, window, [8, 0, 15], 125e-12)
    assert figures["spacing_dcd8_ps"] == pytest.approx(118, abs=0.1)
    assert figures["best_dcd"] == 15
    assert figures["best_error_ps"] == pytest.approx(-4, abs=0.1)
    assert figures["dcd_monotonic"] == 1
    assert figures["largest_dcd_step_ps"] == pytest.approx(22, abs=0.1)
    reversed_waves, _, _ = stepped_clocks([118e-12, 130e-12, 121e-12])
    figures = deskew.spacing_figures(reversed_waves, VDD, start, window, [8, 0, 15], 125e-12)
    assert figures["dcd_monotonic"] == 0


def test_spacing_fails_on_a_missing_or_short_wave():
    waves, start, window = stepped_clocks([118e-12, 96e-12])
    with pytest.raises(deskew.DeskewError, match="ends before"):
        deskew.spacing_figures(waves, VDD, start, window, [8, 0, 15], 125e-12)
    flat = make_waves(waves.time, {"ck": waves["v(ck)"], "ckb": np.zeros_like(waves.time)})
    with pytest.raises(deskew.DeskewError, match="no ckb rise after"):
        deskew.spacing_figures(flat, VDD, start, window, [8, 0], 125e-12)
    with pytest.raises(deskew.DeskewError, match="twice"):
        deskew.spacing_figures(waves, VDD, start, window, [8, 8], 125e-12)


def test_spacing_command_line(tmp_path, capsys):
    waves, start, window = stepped_clocks([118e-12, 131e-12])
    path = tmp_path / "waves.txt"
    table = np.column_stack([waves.time, waves["v(ck)"], waves["v(ckb)"]])
    np.savetxt(path, table, header="time v(ck) v(ckb)", comments="")
    stop = f"{waves.time[-1]:.6e}"
    arguments = ["spacing", "--waves", str(path), "--stop", stop, "--vdd", str(VDD), "--start", "600p",
                 "--window", "500p", "--target", "125p"]
    assert deskew.main(arguments + ["--dcd", "8,15"]) == 0
    out = capsys.readouterr().out
    assert "best_dcd = 15" in out
    assert "spacing_dcd8_ps = 118" in out
    assert deskew.main(arguments + ["--dcd", "8,15", "--waves", str(tmp_path / "none.txt")]) == 1
    with pytest.raises(SystemExit):
        deskew.main(arguments + ["--dcd", "8,16"])
