# ==============================================================================
# test_slicer.py             Tests of the slicer trim and residual replay
# ==============================================================================

import pytest

from lobvane.rx_front import MeasureError
from lobvane.slicer import main, read_records, residual_replay, summary, trim_replay

VDD = 0.7
HIGH = 0.69
LOW = 0.01


# ------------------------------------------------------------------------------
# Synthetic slicer: threshold in codes and in volts
# ------------------------------------------------------------------------------

def trim_lines(seed, side, crossing, steps=7):
    """A slicer whose q is high (ones) for every code below crossing."""
    low, high = -63, 63
    lines = []
    for step in range(steps):
        code = (low + high) // 2
        one = code < crossing
        lines.append(f"trim {step} {seed} {side} {code} {HIGH if one else LOW} 0.004")
        if one:
            low = code
        else:
            high = code
    lines.append(f"code {seed} {side} {high}")
    return lines


def residual_lines(seed, side, threshold, gain=0.875, span=0.02, steps=7):
    """Slicer-input differential is gain times the line's; q is high above threshold."""
    low, high = -span, span
    lines = []
    for step in range(steps):
        x = (low + high) / 2
        vin = 0.004 + gain * x
        one = vin > threshold
        lines.append(f"residual {step} {seed} {side} {x:.9g} {HIGH if one else LOW} {vin:.9g}")
        if one:
            high = x
        else:
            low = x
    return lines


def log_of(thresholds):
    lines = ["Circuit: slicer"]
    for (seed, side), (crossing, threshold) in thresholds.items():
        lines += trim_lines(seed, side, crossing)
    for (seed, side), (crossing, threshold) in thresholds.items():
        lines += residual_lines(seed, side, threshold)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Trim search
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("crossing", [-40, -1, 0, 1, 17, 33, 62])
def test_trim_keeps_the_first_code_that_decides_zero(crossing):
    records = read_records("\n".join(trim_lines(1, "a", crossing)))
    assert trim_replay(records[(1, "a")]["trim"], VDD, 7) == crossing


@pytest.mark.parametrize("crossing", [-70, 70])
def test_trim_outside_the_range_fails(crossing):
    records = read_records("\n".join(trim_lines(1, "a", crossing)))
    with pytest.raises(MeasureError, match="both sides"):
        trim_replay(records[(1, "a")]["trim"], VDD, 7)


def test_trim_code_off_the_search_fails():
    lines = trim_lines(1, "a", 5)
    lines[2] = lines[2].replace(" 1 a 15 ", " 1 a 16 ")
    with pytest.raises(MeasureError, match="tried code"):
        trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7)


def undecided(lines, index, q):
    fields = lines[index].split()
    fields[5] = q
    lines[index] = " ".join(fields)
    return lines


@pytest.mark.parametrize("q, crossing", [("0.36", 5), ("0.34", 4)])
def test_one_undecided_q_is_taken_by_its_side(q, crossing):
    lines = undecided(trim_lines(1, "a", 5), 6, q)
    assert trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7) == crossing


def test_two_undecided_q_fail():
    lines = undecided(undecided(trim_lines(1, "a", 5), 3, "0.35"), 5, "0.30")
    with pytest.raises(MeasureError, match="undecided"):
        trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7)


def test_q_outside_the_supply_fails():
    lines = undecided(trim_lines(1, "a", 5), 2, "1.5")
    with pytest.raises(MeasureError, match="outside the supply"):
        trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7)


# ------------------------------------------------------------------------------
# Residual
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [0.0071, 0.0009, -0.0052])
def test_residual_threshold_is_found_at_the_slicer_input(threshold):
    records = read_records("\n".join(residual_lines(1, "a", threshold)))
    found = residual_replay(records[(1, "a")]["residual"], VDD, 7, 0.02)
    assert found == pytest.approx(threshold, abs=0.2e-3)


def test_residual_outside_the_span_fails():
    records = read_records("\n".join(residual_lines(1, "a", 0.03)))
    with pytest.raises(MeasureError, match="both decisions"):
        residual_replay(records[(1, "a")]["residual"], VDD, 7, 0.02)


def test_summary_subtracts_the_calibrated_differential_and_keeps_sign():
    log = log_of({(1, "a"): (3, 0.0064), (1, "b"): (-7, 0.0011)})
    results, failures = summary(read_records(log), 1, VDD, 7, 7, 0.02)
    assert failures == []
    by_side = {r["side"]: r for r in results}
    assert by_side["a"]["code"] == 3
    assert by_side["b"]["code"] == -7
    assert by_side["a"]["residual"] == pytest.approx(0.0024, abs=0.2e-3)
    assert by_side["b"]["residual"] == pytest.approx(-0.0029, abs=0.2e-3)


def test_command_prints_magnitudes_and_the_worst_in_either_order(tmp_path, capsys):
    for order in ([(1, "a"), (1, "b")], [(1, "b"), (1, "a")]):
        values = {(1, "a"): (3, 0.0064), (1, "b"): (-7, -0.0050)}
        path = tmp_path / "slicer.log"
        path.write_text(log_of({key: values[key] for key in order}))
        assert main(["summary", str(path), "--seeds", "1", "--vdd", "0.7", "--trim-steps", "7",
                     "--residual-steps", "7", "--span", "0.02"]) == 0
        out = capsys.readouterr().out
        residuals = [float(line.split("=")[1]) for line in out.splitlines()
                     if line.startswith("offset_residual_mv")]
        assert len(residuals) == 2 and min(residuals) >= 0
        worst = float(next(line.split("=")[1] for line in out.splitlines()
                           if line.startswith("offset_residual_worst_mv")))
        assert worst == pytest.approx(9.0, abs=0.2)
        assert "seeds = 1" in out


# ------------------------------------------------------------------------------
# Missing and garbled logs
# ------------------------------------------------------------------------------

def test_missing_slicer_fails():
    log = log_of({(1, "a"): (3, 0.0064)})
    with pytest.raises(MeasureError, match="no record"):
        summary(read_records(log), 1, VDD, 7, 7, 0.02)


def test_short_search_fails_that_slicer_and_keeps_the_other():
    log = log_of({(1, "a"): (3, 0.0064), (1, "b"): (3, 0.0064)})
    lines = [line for line in log.splitlines() if not line.startswith("residual 6 1 b")]
    results, failures = summary(read_records("\n".join(lines)), 1, VDD, 7, 7, 0.02)
    assert [r["side"] for r in results] == ["a"]
    assert len(failures) == 1 and "6 residual steps" in failures[0]


def test_garbled_value_fails(tmp_path):
    log = log_of({(1, "a"): (3, 0.0064), (1, "b"): (3, 0.0064)}).replace(" 0.004\n", " nan\n", 1)
    path = tmp_path / "slicer.log"
    path.write_text(log)
    assert main(["summary", str(path), "--seeds", "1", "--vdd", "0.7", "--trim-steps", "7",
                 "--residual-steps", "7", "--span", "0.02"]) == 1
    assert main(["summary", str(tmp_path / "none.log"), "--seeds", "1", "--vdd", "0.7",
                 "--trim-steps", "7", "--residual-steps", "7", "--span", "0.02"]) == 1


# ------------------------------------------------------------------------------
# Nodesets
# ------------------------------------------------------------------------------

LISTING = """slp_1 = 5.4e-01
xsl_1a.vcm = 5.44e-01
xsl_1b.gate_p5 = 0.0
trn3_1b = 7.0e-01
n.xamp_1.nin_p#t = 1.0e-01
cal_en = 7.0e-01
vdd = 7.0e-01
q_1a = 0.0
"""
FIXED = r"^(vdd|tr[pn]\d_.*)$"


def test_nodesets_map_copy_one_to_every_seed_and_give_shared_nodes_once():
    from lobvane.slicer import nodesets, read_print
    lines = nodesets(read_print(LISTING), 12, FIXED)
    assert ".nodeset v(xsl_12a.vcm)=0.544" in lines
    assert ".nodeset v(slp_7)=0.54" in lines
    assert ".nodeset v(q_10a)=0" in lines
    assert sum("cal_en" in line for line in lines) == 1
    assert not any("gate_p5" in line or "trn3" in line or "#" in line or "vdd" in line for line in lines)
    assert len(lines) == 12 * 3 + 1


def test_nodesets_of_one_seed_keep_its_own_names():
    from lobvane.slicer import nodesets, read_print
    lines = nodesets(read_print(LISTING), 5, FIXED, first=5)
    assert lines == [".nodeset v(q_5a)=0", ".nodeset v(slp_5)=0.54", ".nodeset v(xsl_5a.vcm)=0.544"]


def test_nodesets_of_an_empty_or_garbled_listing_fail():
    from lobvane.slicer import read_print
    with pytest.raises(MeasureError):
        read_print("no listing here\n")
    with pytest.raises(MeasureError):
        read_print("slp_1 = nan\n")


def test_command_with_a_failed_slicer_prints_the_rest_and_fails(tmp_path, capsys):
    log = log_of({(1, "a"): (3, 0.0064), (1, "b"): (3, 0.05)})
    path = tmp_path / "slicer.log"
    path.write_text(log)
    assert main(["summary", str(path), "--seeds", "1", "--vdd", "0.7", "--trim-steps", "7",
                 "--residual-steps", "7", "--span", "0.02"]) == 1
    captured = capsys.readouterr()
    assert captured.out.count("offset_residual_mv = ") == 1
    assert "seed 1, slicer b" in captured.err
