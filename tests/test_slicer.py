# ==============================================================================
# test_slicer.py             Tests of the slicer trim and residual replay
# ==============================================================================

import pathlib

import pytest

from lobvane.rx_front import MeasureError
from lobvane.slicer import check_sides, main, read_records, residual_replay, summary, trim_replay

VDD = 0.7
HIGH = 0.69
LOW = 0.01


# ------------------------------------------------------------------------------
# Synthetic slicer: threshold in codes and in volts
# ------------------------------------------------------------------------------

def trim_lines(seed, side, crossing, steps=7, count=3, ones=None):
    """A slicer whose decisions are ones for every code below crossing. ONES
    maps a code to its own decisions, for a slicer that is not monotonic."""
    ones = ones or {}

    def outputs(code):
        pattern = ones.get(code, [code < crossing] * count)
        return " ".join(str(HIGH if one else LOW) for one in pattern)

    low, high = -63, 63
    lines = []
    for step in range(steps):
        code = (low + high) // 2
        pattern = ones.get(code, [code < crossing] * count)
        lines.append(f"trim {step} {seed} {side} {code} 0.004 {outputs(code)}")
        if 2 * sum(pattern) > count:
            low = code
        else:
            high = code
    lines.append(f"code {seed} {side} {high}")
    lines.append(f"check below {seed} {side} {high - 1} 0.004 {outputs(high - 1)}")
    lines.append(f"check above {seed} {side} {high + 1} 0.004 {outputs(high + 1)}")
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
    entry = read_records("\n".join(trim_lines(1, "a", crossing)))[(1, "a")]
    assert trim_replay(entry["trim"], VDD, 7, 3) == crossing
    assert check_sides(entry["check"], crossing, VDD, 3, entry["trim"]) is None


@pytest.mark.parametrize("crossing", [-70, 70])
def test_trim_outside_the_range_fails(crossing):
    records = read_records("\n".join(trim_lines(1, "a", crossing)))
    with pytest.raises(MeasureError, match="both sides"):
        trim_replay(records[(1, "a")]["trim"], VDD, 7, 3)


def test_trim_code_off_the_search_fails():
    lines = trim_lines(1, "a", 5)
    lines[2] = lines[2].replace(" 1 a 15 ", " 1 a 16 ")
    with pytest.raises(MeasureError, match="tried code"):
        trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7, 3)


@pytest.mark.parametrize("pattern, crossing", [([True, False, True], 1), ([False, True, False], 0)])
def test_step_follows_the_majority_of_its_decisions(pattern, crossing):
    lines = trim_lines(1, "a", 1, ones={0: pattern})
    assert trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7, 3) == crossing


def test_wrong_count_of_decisions_fails():
    lines = trim_lines(1, "a", 5, count=2)
    with pytest.raises(MeasureError, match="2 decisions"):
        trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7, 3)


def test_step_the_wrong_way_is_seen_beside_the_result():
    # ones below 20, but code 0 decides zero: the search ends at 0, and the
    # code above it still gives ones
    ones = {0: [False] * 3}
    lines = trim_lines(1, "a", 20, ones=ones)
    entry = read_records("\n".join(lines))[(1, "a")]
    code = trim_replay(entry["trim"], VDD, 7, 3)
    assert code == 0
    with pytest.raises(MeasureError, match="wrong way: code 0 gives 0 ones in 3 and code 1 gives 3"):
        check_sides(entry["check"], code, VDD, 3, entry["trim"])


def test_counts_that_fall_without_straddling_one_half_give_a_note():
    # the code below the result gives one one in three on its second run
    lines = trim_lines(1, "a", 5)
    lines = [line if not line.startswith("check below") else "check below 1 a 4 0.004 0.69 0.01 0.01"
             for line in lines]
    entry = read_records("\n".join(lines))[(1, "a")]
    note = check_sides(entry["check"], 5, VDD, 3, entry["trim"])
    assert "give 1 and 0 ones in 3" in note


def test_note_is_recorded_and_does_not_fail_the_slicer():
    log = log_of({(1, "a"): (5, 0.0064), (1, "b"): (3, 0.0011)})
    log = log.replace("check below 1 a 4 0.004 0.69 0.69 0.69", "check below 1 a 4 0.004 0.69 0.01 0.01")
    results, failures, notes = summary(read_records(log), 1, VDD, 7, 7, 0.02, 1, 3)
    assert failures == [] and len(results) == 2
    assert notes and notes[0].startswith("seed 1, slicer a, beside the result")


def test_check_at_the_wrong_code_fails():
    lines = [line.replace("check below 1 a 4 ", "check below 1 a 3 ") for line in trim_lines(1, "a", 5)]
    entry = read_records("\n".join(lines))[(1, "a")]
    with pytest.raises(MeasureError, match="tried code 3, not 4"):
        check_sides(entry["check"], 5, VDD, 3)


def test_missing_check_fails():
    lines = [line for line in trim_lines(1, "a", 5) if not line.startswith("check above")]
    entry = read_records("\n".join(lines))[(1, "a")]
    with pytest.raises(MeasureError, match="no decisions"):
        check_sides(entry["check"], 5, VDD, 3)


def undecided(lines, index, q, column=6):
    fields = lines[index].split()
    fields[column] = q
    lines[index] = " ".join(fields)
    return lines


@pytest.mark.parametrize("q, crossing", [("0.36", 5), ("0.34", 4)])
def test_one_undecided_q_is_taken_by_its_side(q, crossing):
    lines = trim_lines(1, "a", 5, count=1)
    lines = undecided(lines, 6, q)
    assert trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7, 1) == crossing


def test_two_undecided_q_in_one_step_fail():
    lines = undecided(undecided(trim_lines(1, "a", 5), 3, "0.35"), 3, "0.30", column=7)
    with pytest.raises(MeasureError, match="undecided"):
        trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7, 3)


def test_q_outside_the_supply_fails():
    lines = undecided(trim_lines(1, "a", 5), 2, "1.5")
    with pytest.raises(MeasureError, match="outside the supply"):
        trim_replay(read_records("\n".join(lines))[(1, "a")]["trim"], VDD, 7, 3)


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
    results, failures, _ = summary(read_records(log), 1, VDD, 7, 7, 0.02, 1, 3)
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
        assert main(["summary", str(path), "--seeds", "1", "--vdd", "0.7", "--trim-steps", "7", "--decisions", "3",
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
        summary(read_records(log), 1, VDD, 7, 7, 0.02, 1, 3)


def test_short_search_fails_that_slicer_and_keeps_the_other():
    log = log_of({(1, "a"): (3, 0.0064), (1, "b"): (3, 0.0064)})
    lines = [line for line in log.splitlines() if not line.startswith("residual 6 1 b")]
    results, failures, _ = summary(read_records("\n".join(lines)), 1, VDD, 7, 7, 0.02, 1, 3)
    assert [r["side"] for r in results] == ["a"]
    assert len(failures) == 1 and "6 residual steps" in failures[0]


def test_garbled_value_fails(tmp_path):
    log = log_of({(1, "a"): (3, 0.0064), (1, "b"): (3, 0.0064)}).replace(" 0.004 ", " nan ", 1)
    path = tmp_path / "slicer.log"
    path.write_text(log)
    assert main(["summary", str(path), "--seeds", "1", "--vdd", "0.7", "--trim-steps", "7", "--decisions", "3",
                 "--residual-steps", "7", "--span", "0.02"]) == 1
    assert main(["summary", str(tmp_path / "none.log"), "--seeds", "1", "--vdd", "0.7",
                 "--trim-steps", "7", "--decisions", "3", "--residual-steps", "7", "--span", "0.02"]) == 1


# ------------------------------------------------------------------------------
# Nodesets
# ------------------------------------------------------------------------------

LISTING = """slp_1 = 5.4e-01
xsl_1a.tl = 5.44e-01
xsl_1b.gate_p = 0.48
tn3_1b = 7.0e-01
n.xamp_1.nin_p#t = 1.0e-01
cal_en = 7.0e-01
vdd = 7.0e-01
q_1a = 0.0
"""
FIXED = r"^(vdd|t[pn]\d_.*)$"


def test_nodesets_map_copy_one_to_every_seed_and_give_shared_nodes_once():
    from lobvane.slicer import nodesets, read_print
    lines = nodesets(read_print(LISTING), 12, FIXED)
    assert ".nodeset v(xsl_12a.tl)=0.544" in lines
    assert ".nodeset v(slp_7)=0.54" in lines
    assert ".nodeset v(q_10a)=0" in lines
    assert sum("cal_en" in line for line in lines) == 1
    assert not any("gate_p" in line or "tn3" in line or "#" in line or "vdd" in line for line in lines)
    assert len(lines) == 12 * 3 + 1


def test_nodesets_of_one_seed_keep_its_own_names():
    from lobvane.slicer import nodesets, read_print
    lines = nodesets(read_print(LISTING), 5, FIXED, first=5)
    assert lines == [".nodeset v(q_5a)=0", ".nodeset v(slp_5)=0.54", ".nodeset v(xsl_5a.tl)=0.544"]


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
    assert main(["summary", str(path), "--seeds", "1", "--vdd", "0.7", "--trim-steps", "7", "--decisions", "3",
                 "--residual-steps", "7", "--span", "0.02"]) == 1
    captured = capsys.readouterr()
    assert captured.out.count("offset_residual_mv = ") == 1
    assert "seed 1, slicer b" in captured.err


# ------------------------------------------------------------------------------
# Seed runs
# ------------------------------------------------------------------------------

LIMITS = pathlib.Path(__file__).resolve().parents[1] / "signoff" / "lobvane.limits.toml"


def seed_run(first, residuals, failed=(), finished=True, noted=()):
    lines = []
    for (seed, side), value in residuals.items():
        lines += [f"seed{seed}_{side}_code = 7", f"seed{seed}_{side}_residual_mv = {value}"]
    lines += [f"slicer: seed {seed}, slicer {side}: a step went the wrong way" for seed, side in failed]
    lines += [f"slicer: seed {seed}, slicer {side}, beside the result: codes 3 and 5" for seed, side in noted]
    if finished:
        lines += ["seeds = 1", "cpu_s = 12.5"]
    return "\n".join(lines) + "\n"


def test_seed_summary_takes_the_worst_magnitude_in_either_order():
    from lobvane.slicer import seed_summary
    for values in ((-9.5, 4.0), (4.0, -9.5)):
        runs = {("tt", 125): [(7, seed_run(7, {(7, "a"): values[0], (7, "b"): values[1]}))]}
        lines = seed_summary(runs, 1, 12.0)
        assert lines[1].split() == ["tt", "125", "2", "0", "9.500",
                                    "7a" if values[0] < 0 else "7b", "0", "12", "0"]
        assert lines[-1] == "no failure"


def test_seed_summary_lists_failures_over_limit_and_missing_slicers():
    from lobvane.slicer import seed_summary
    runs = {("fast_cold", 125): [(1, seed_run(1, {(1, "a"): 13.0}, failed=[(1, "b")], noted=[(1, "a")])),
                                 (2, seed_run(2, {(2, "a"): 1.0}))]}
    lines = seed_summary(runs, 1, 12.0)
    assert lines[1].split()[:7] == ["fast_cold", "125", "2", "2", "13.000", "1a", "1"]
    text = "\n".join(lines)
    assert "seed 1, slicer b: a step went the wrong way" in text
    assert "seed 2, slicer b: no residual and no failure recorded" in text
    assert "seed 1, slicer a: residual 13.000 mV" in text
    assert "seed 1, slicer a, note: codes 3 and 5" in text
    assert lines[1].split()[8] == "1"


def test_seed_run_that_did_not_finish_fails():
    from lobvane.slicer import read_seed_run
    _, _, failures, _ = read_seed_run(seed_run(3, {(3, "a"): 1.0, (3, "b"): 2.0}, finished=False), 3, 1)
    assert failures == [(None, None, "the run did not finish")]


def test_seeds_summary_command(tmp_path, capsys):
    folder = tmp_path / "runs"
    folder.mkdir()
    (folder / "tt_-40_5.txt").write_text(seed_run(5, {(5, "a"): 2.0, (5, "b"): -3.0}))
    out = tmp_path / "summary.txt"
    assert main(["seeds-summary", str(folder), "--seeds", "1", "--limits", str(LIMITS),
                 "--out", str(out)]) == 0
    assert out.read_text().splitlines()[1].split()[:6] == ["tt", "-40", "2", "0", "3.000", "5b"]
    (folder / "stray.txt").write_text("x")
    assert main(["seeds-summary", str(folder), "--seeds", "1", "--limits", str(LIMITS),
                 "--out", str(out)]) == 1
    assert main(["seeds-summary", str(tmp_path / "none"), "--seeds", "1", "--limits", str(LIMITS),
                 "--out", str(out)]) == 1
    (folder / "stray.txt").unlink()
    assert main(["seeds-summary", str(folder), "--seeds", "1", "--limits", str(tmp_path / "none.toml"),
                 "--out", str(out)]) == 1
    (folder / "tt_-40_6.txt").write_text("seed6_a_residual_mv = nan\nseeds = 1\ncpu_s = 1\n")
    assert main(["seeds-summary", str(folder), "--seeds", "1", "--limits", str(LIMITS),
                 "--out", str(out)]) == 1
