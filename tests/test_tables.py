# ==============================================================================
# test_tables.py             Tests of the logic testbench's table sets
# ==============================================================================

import copy
import json
import pathlib
import sys

import numpy as np
import pytest
from scipy.special import erfc

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model" / "nominal.json"
sys.path.insert(0, str(ROOT))

from model import __main__ as cli  # noqa: E402
from model import budget, tables, training  # noqa: E402
from model.characterisation import load  # noqa: E402

UI = 125.0
LSB = 3.5


def export(tmp_path, record=None, extra=()):
    path = CASE
    if record is not None:
        path = tmp_path / "case.json"
        path.write_text(json.dumps(record))
    assert cli.main(["tables", "--characterisation", str(path), "--dir", str(tmp_path / "sets"), *extra]) == 0
    return tmp_path / "sets"


def model_codes(folder):
    codes = {}
    for line in (folder / "set.txt").read_text().splitlines():
        words = line.split()
        if words and words[0] == "bit":
            fields = dict(zip(words[::2], words[1::2]))
            codes[int(fields["bit"])] = {key: int(value) for key, value in fields.items() if key != "bit"}
    return codes


def slicer_figures(folder):
    words = (folder / "set.txt").read_text().splitlines()[2].split()
    assert words[0] == "slicer"
    return {key: float(value) for key, value in zip(words[1::2], words[2::2])}


def worked_out_error(folder, bit, side, trim, offsets_ps):
    """Error of one decision from the set's eye, threshold and slicer
    figures alone, as the stand-in works it out."""
    figures = slicer_figures(folder)
    times, top, bottom = np.loadtxt(folder / f"eye_b{bit:02d}.txt").T
    level = np.loadtxt(folder / f"trim_b{bit:02d}.txt")[trim + 63, 3 if side == "a" else 4]
    jitter = np.linspace(-4.0, 4.0, 33)
    weights = np.exp(-0.5 * jitter ** 2)
    weights /= weights.sum()
    folded = (np.asarray(offsets_ps) + 0.5 * UI) % UI - 0.5 * UI
    at = folded[:, None] + jitter[None, :] * figures["jitter_ps"]
    scale = figures["noise_mv"] * np.sqrt(2.0)
    miss_one = 0.5 * erfc((np.interp(at, times, top) - level - figures["sensitivity_mv"]) / scale)
    miss_zero = 0.5 * erfc((level - np.interp(at, times, bottom) - figures["sensitivity_mv"]) / scale)
    error = np.minimum((0.5 * (miss_one + miss_zero) * weights).sum(axis=1), 0.5)
    return np.where(error < tables.TINY, 0.0, error)


def passing_run(errors, code):
    """First and last code of the zero-error run around code."""
    first = last = code
    while first > 0 and errors[first - 1] == 0:
        first -= 1
    while last < errors.size - 1 and errors[last + 1] == 0:
        last += 1
    return first, last


@pytest.fixture(scope="module")
def nominal_sets(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    return export(folder, extra=["--move-bit", "0", "--move-ps", "10", "--move-steps", "2"])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_error_least_at_the_trained_code(nominal_sets):
    table = np.loadtxt(nominal_sets / "nominal" / "deskew_b00.txt")
    code = model_codes(nominal_sets / "nominal")[0]["code"]
    assert table.shape == (256, 20)
    errors = table[:, 3]
    assert errors[code] == 0.0
    first, last = passing_run(errors, code)
    assert abs(0.5 * (first + last) - code) <= 1.0
    assert last - first > 40

    # the crossing lies half a UI from the centre, one UI apart
    folded = (table[:, 2] + 0.5 * UI) % UI - 0.5 * UI
    crossing = np.abs(np.abs(folded) - 0.5 * UI) < 1.0
    assert np.count_nonzero(crossing) >= 2
    assert np.all(errors[crossing] == pytest.approx(0.5, abs=0.02))


def test_offset_rises_with_the_line(nominal_sets):
    table = np.loadtxt(nominal_sets / "nominal" / "deskew_b00.txt")
    c = load(CASE, cases=False)
    assert table[:, 1] == pytest.approx(c.deskew_delay_ps, abs=1e-3)
    assert np.diff(table[:, 2]) == pytest.approx(np.diff(c.deskew_delay_ps), abs=2e-3)


def test_dcd_shift_is_the_spacing_less_one_ui(nominal_sets):
    c = load(CASE, cases=False)
    shift = np.loadtxt(nominal_sets / "nominal" / "dcd_b00.txt")[:, 1]
    expected = c.dcd_spacing_ps + c.sampling_ps["b"] - c.sampling_ps["a"] - UI
    assert shift == pytest.approx(expected, abs=2e-3)


def test_ones_half_at_the_found_code(tmp_path):
    record = json.loads(CASE.read_text())
    record["residual_offset_mv"]["a"] = 0.0
    folder = export(tmp_path, record) / "nominal"
    ones = np.loadtxt(folder / "trim_b00.txt")
    found = record["trim_code_a"]
    at = {int(code): share for code, share in ones[:, :2]}
    assert at[found] == pytest.approx(0.5)
    assert at[found + 1] == pytest.approx(0.5 * erfc(LSB / np.sqrt(2)), rel=1e-3)
    assert at[found - 1] == pytest.approx(1 - 0.5 * erfc(LSB / np.sqrt(2)), rel=1e-4)
    assert np.all(np.diff(ones[:, 1]) <= 0) and ones[0, 1] == 1.0 and ones[-1, 1] == 0.0


def test_trim_code_of_the_committed_case(nominal_sets):
    ones = np.loadtxt(nominal_sets / "nominal" / "trim_b00.txt")
    codes = model_codes(nominal_sets / "nominal")[0]
    at = {int(code): share for code, share in ones[:, :2]}
    # threshold 1.5 mV at the found code 5, -2 mV at code 4
    assert at[5] == pytest.approx(0.5 * erfc(1.5 / np.sqrt(2)), rel=1e-3)
    assert at[4] == pytest.approx(0.5 * erfc(-2.0 / np.sqrt(2)), rel=1e-4)
    assert codes["trim_a"] == 5


def test_trim_code_rule():
    ones = np.full(127, 1.0)
    ones[70:] = 0.0
    ones[69] = 0.45
    assert tables.trim_code(ones) == 69 - 63
    ones[69] = 0.55
    assert tables.trim_code(ones) == 69 - 63
    ones[69], ones[70] = 0.9, 0.2
    assert tables.trim_code(ones) == 70 - 63
    assert tables.trim_code(np.zeros(127)) == -63
    assert tables.trim_code(np.ones(127)) == 63


def test_threshold_against_trim_code(tmp_path, nominal_sets):
    c = load(CASE, cases=False)
    codes = model_codes(nominal_sets / "nominal")
    for bit in (0, 3):
        rows = np.loadtxt(nominal_sets / "nominal" / f"trim_b{bit:02d}.txt")
        assert rows.shape == (127, 5)
        assert np.diff(rows[:, 3]) == pytest.approx(LSB, abs=1e-3)
        assert np.diff(rows[:, 4]) == pytest.approx(LSB, abs=1e-3)
    # bit 0 at its own residual and bit 3 at the bound, at the model's codes
    bit0 = np.loadtxt(nominal_sets / "nominal" / "trim_b00.txt")
    assert bit0[codes[0]["trim_a"] + 63, 3] == pytest.approx(c.residual_offset_mv["a"], abs=1e-3)
    assert bit0[codes[0]["trim_b"] + 63, 4] == pytest.approx(c.residual_offset_mv["b"], abs=1e-3)
    bit3 = training.population(c)[3]
    rows = np.loadtxt(nominal_sets / "nominal" / "trim_b03.txt")
    assert rows[codes[3]["trim_a"] + 63, 3] == pytest.approx(bit3.offset_mv["a"], abs=1e-3)
    assert abs(bit3.offset_mv["a"]) == 12.0

    # a forced offset is the threshold at code 0 and falls one LSB a code down
    folder = export(tmp_path, extra=["--offset-mv", "5:a:40"]) / "nominal"
    rows = np.loadtxt(folder / "trim_b05.txt")
    assert rows[63, 3] == pytest.approx(40.0, abs=1e-3)
    assert rows[53, 3] == pytest.approx(40.0 - 10 * LSB, abs=1e-3)
    assert model_codes(folder)[5]["trim_a"] == -11


def test_eye_contour_of_the_set(nominal_sets):
    c = load(CASE, cases=False)
    eye = training.responses(c).eye
    times, top, bottom = np.loadtxt(nominal_sets / "nominal" / "eye_b07.txt").T
    assert np.diff(times) == pytest.approx(tables.EYE_STEP_PS, abs=2e-3)
    assert times[0] < -0.5 * UI - 4 * 0.8 and times[-1] > 0.5 * UI + 4 * 0.8
    # one point of the model's own grid lies on the file's grid every 4 rows
    index = int(np.argmin(np.abs(times)))
    assert top[index] - bottom[index] == pytest.approx(1e3 * eye.height_v(times[index]), abs=1e-3)
    assert top[index] > 50.0 > -50.0 > bottom[index]
    early, late = eye.window(0.0)
    crossing = np.flatnonzero(np.diff(np.sign(top)))
    assert times[crossing[0]] == pytest.approx(early, abs=0.3)
    assert times[crossing[-1]] == pytest.approx(late, abs=0.3)
    assert slicer_figures(nominal_sets / "nominal") == {"sensitivity_mv": pytest.approx(c.sensitivity_mv, abs=1e-4),
                                                       "noise_mv": 1.0, "jitter_ps": 0.8}


@pytest.mark.parametrize("bit", [0, 9])
def test_error_worked_out_from_the_set(nominal_sets, bit):
    folder = nominal_sets / "nominal"
    codes = model_codes(folder)[bit]
    table = np.loadtxt(folder / f"deskew_b{bit:02d}.txt")
    shift = np.loadtxt(folder / f"dcd_b{bit:02d}.txt")[codes["dcd"], 1]
    error_a = worked_out_error(folder, bit, "a", codes["trim_a"], table[:, 2])
    error_b = worked_out_error(folder, bit, "b", codes["trim_b"], table[:, 2] + shift)
    for mine, written in ((error_a, table[:, 3]), (error_b, table[:, 4 + codes["dcd"]])):
        assert np.count_nonzero(written > 1e-6) > 10
        assert mine[written > 1e-6] == pytest.approx(written[written > 1e-6], rel=1e-2)
        assert np.all(mine[written == 0.0] < 1e-29)

    # a trim further from the residual's null errs more at every edge code,
    # and a full-scale trim closes most of the eye
    code = codes["code"]
    assert worked_out_error(folder, bit, "a", codes["trim_a"], table[code:code + 1, 2])[0] == 0.0
    rows = np.loadtxt(folder / f"trim_b{bit:02d}.txt")
    away = 4 if rows[codes["trim_a"] + 63, 3] > 0 else -4
    worse = worked_out_error(folder, bit, "a", codes["trim_a"] + away, table[:, 2])
    edges = (error_a > 1e-6) & (error_a < 0.4)
    assert np.all(worse[edges] > error_a[edges])
    wide = worked_out_error(folder, bit, "a", -63 if away < 0 else 63, table[:, 2])
    assert np.count_nonzero(wide > 1e-3) > 2 * np.count_nonzero(error_a > 1e-3)


def test_small_values_written_as_zero(nominal_sets):
    text = (nominal_sets / "nominal" / "trim_b03.txt").read_text()
    exponents = [int(word.split("e")[1]) for word in text.split() if "e-" in word]
    assert exponents and min(exponents) >= -30
    assert "0.00000e+00" in text


# ------------------------------------------------------------------------------
# Move, ramp and forced offset
# ------------------------------------------------------------------------------

def test_move_shifts_the_window_later(nominal_sets):
    before = np.loadtxt(nominal_sets / "nominal" / "deskew_b00.txt")
    after = np.loadtxt(nominal_sets / "move_001" / "deskew_b00.txt")
    assert sorted(path.name for path in (nominal_sets / "move_001").iterdir()) == [
        "dcd_b00.txt", "deskew_b00.txt", "eye_b00.txt", "set.txt", "trim_b00.txt"]
    # 20 ps more trace skew: the eye comes 20 ps later against every code
    assert after[:, 2] == pytest.approx(before[:, 2] - 20.0, abs=2e-3)
    code = model_codes(nominal_sets / "nominal")[0]["code"]
    moved = model_codes(nominal_sets / "move_001")[0]["code"]
    first, last = passing_run(before[:, 3], code)
    later_first, later_last = passing_run(after[:, 3], moved)
    step = np.mean(np.diff(before[:, 1]))
    assert 0.5 * (later_first + later_last) - 0.5 * (first + last) == pytest.approx(20.0 / step, abs=2.0)
    assert moved - code == pytest.approx(20.0 / step, abs=2.0)


def test_move_with_a_falling_skew(tmp_path, nominal_sets):
    folder = export(tmp_path, extra=["--move-bit", "0", "--move-ps", "-10", "--move-steps", "2"])
    before = np.loadtxt(nominal_sets / "nominal" / "deskew_b00.txt")
    after = np.loadtxt(folder / "move_001" / "deskew_b00.txt")
    # 20 ps less trace skew: the eye comes 20 ps earlier against every code
    assert after[:, 2] == pytest.approx(before[:, 2] + 20.0, abs=2e-3)
    code = model_codes(nominal_sets / "nominal")[0]["code"]
    moved = model_codes(folder / "move_001")[0]["code"]
    step = np.mean(np.diff(before[:, 1]))
    assert moved - code == pytest.approx(-20.0 / step, abs=2.0)
    assert model_codes(folder / "move_000")[0]["code"] - code == pytest.approx(-10.0 / step, abs=2.0)


def test_ramp_sets(tmp_path):
    folder = export(tmp_path, extra=["--ramp-step-c", "55"])
    names = sorted(path.name for path in folder.iterdir())
    assert names == ["nominal", "ramp_000", "ramp_001", "ramp_002", "ramp_003"]
    temps = [float((folder / name / "set.txt").read_text().splitlines()[1].split()[1]) for name in names[1:]]
    assert temps == [-40.0, 15.0, 70.0, 125.0]

    c = load(CASE)
    bit = training.population(c)[4]
    cold = training.ramp_states(c, bit)(-40.0)
    assert model_codes(folder / "ramp_000")[4]["code"] == cold.train()[0]
    table = np.loadtxt(folder / "ramp_000" / "deskew_b04.txt")
    assert table[:, 1] == pytest.approx(cold.deskew, abs=1e-3)


def test_ramp_sets_from_hot(tmp_path):
    folder = export(tmp_path, extra=["--ramp-step-c", "55", "--ramp-from", "hot"])
    names = sorted(path.name for path in folder.iterdir())
    assert names == ["nominal", "ramp_000", "ramp_001", "ramp_002", "ramp_003"]
    temps = [float((folder / name / "set.txt").read_text().splitlines()[1].split()[1]) for name in names[1:]]
    assert temps == [125.0, 70.0, 15.0, -40.0]

    c = load(CASE)
    bit = training.population(c)[4]
    states = training.ramp_states(c, bit)
    assert model_codes(folder / "ramp_000")[4]["code"] == states(125.0).train()[0]
    code = states(125.0).train()[0]
    for number, temp in enumerate(temps[1:], start=1):
        code = states(temp).train(present=code)[0]
        assert model_codes(folder / f"ramp_{number:03d}")[4]["code"] == code
    table = np.loadtxt(folder / "ramp_003" / "deskew_b04.txt")
    assert table[:, 1] == pytest.approx(states(-40.0).deskew, abs=1e-3)


def test_ramp_temperatures_both_ways():
    assert training.ramp_temperatures(40.0).tolist() == [-40.0, 0.0, 40.0, 80.0, 120.0, 125.0]
    assert training.ramp_temperatures(40.0, "hot").tolist() == [125.0, 85.0, 45.0, 5.0, -35.0, -40.0]
    assert training.ramp_temperatures(55.0, "hot").tolist() == [125.0, 70.0, 15.0, -40.0]
    # a lane is retrained once every 1 ms plus a retrain of 2 ns words
    spacing = 1.0 + budget.RETRAIN_WORDS * 2e-6
    assert budget.RETRAIN_SPACING_MS == pytest.approx(spacing, abs=1e-12)
    assert 1.01 < spacing < 1.05
    steps = np.diff(training.ramp_temperatures(training.RAMP_STEP_C))
    assert steps[:-1] == pytest.approx(spacing, abs=1e-9)
    assert 0 < steps[-1] <= spacing


@pytest.mark.parametrize("offset, end", [(400.0, -63), (-400.0, 63)])
def test_offset_beyond_the_trim_range(tmp_path, offset, end):
    folder = export(tmp_path, extra=["--offset-mv", f"5:a:{offset:g}"]) / "nominal"
    ones = np.loadtxt(folder / "trim_b05.txt")
    codes = model_codes(folder)
    assert codes[5]["trim_a"] == end
    if offset > 0:
        assert ones[0, 1] < 0.5
    else:
        assert ones[-1, 1] > 0.5
    # slicer B of the bit and the other bits keep their own
    assert codes[5]["trim_b"] == model_codes(export(tmp_path / "plain") / "nominal")[5]["trim_b"]
    assert f"offsets {offset - np.sign(offset) * 63 * LSB:.3f}" in (folder / "deskew_b05.txt").read_text()


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_characterisation_fails(tmp_path, capsys):
    status = cli.main(["tables", "--characterisation", str(tmp_path / "none.json"), "--dir", str(tmp_path / "out")])
    assert status == 1
    assert "none.json" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, message", [
    ("{\"corner\": ", "not JSON"),
    (None, "deskew_delay_ps"),
])
def test_garbled_characterisation_fails(tmp_path, capsys, text, message):
    if text is None:
        record = json.loads(CASE.read_text())
        record["deskew_delay_ps"] = record["deskew_delay_ps"][:200]
        text = json.dumps(record)
    path = tmp_path / "bad.json"
    path.write_text(text)
    assert cli.main(["tables", "--characterisation", str(path), "--dir", str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--offset-mv", "5:c:10"], ["--offset-mv", "16:a:10"], ["--offset-mv", "5:a"],
                                    ["--move-bit", "16"], ["--move-bit", "2", "--move-steps", "0"],
                                    ["--move-bit", "2", "--move-ps", "0"], ["--move-bit", "2", "--move-ps", "nan"],
                                    ["--ramp-step-c", "0"], ["--ramp-step-c", "20", "--ramp-from", "warm"],
                                    ["--ramp-from", "hot"]])
def test_bad_option_fails(tmp_path, capsys, option):
    assert cli.main(["tables", "--characterisation", str(CASE), "--dir", str(tmp_path / "out"), *option]) == 1
    assert capsys.readouterr().err.startswith("model: ")


def test_ramp_needs_the_conditions(tmp_path, capsys):
    record = copy.deepcopy(json.loads(CASE.read_text()))
    record["condition"].pop("temp_125")
    path = tmp_path / "short.json"
    path.write_text(json.dumps(record))
    base = ["tables", "--characterisation", str(path), "--dir", str(tmp_path / "out")]
    assert cli.main(base) == 0
    assert cli.main(base + ["--ramp-step-c", "20"]) == 1
    assert "125 C" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Characterisations of the logic testbench
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_logic_cases_export(tmp_path, corner):
    path = ROOT / "tests" / "cases" / "logic" / f"{corner}.json"
    assert cli.main(["tables", "--characterisation", str(path), "--dir", str(tmp_path)]) == 0
    codes = model_codes(tmp_path / "nominal")
    assert sorted(codes) == list(range(16))
    assert all(0 < bit["code"] < 255 and 0 <= bit["dcd"] < 16 for bit in codes.values())
    assert all(abs(bit["trim_a"]) < 63 and abs(bit["trim_b"]) < 63 for bit in codes.values())
