# ==============================================================================
# test_model.py              Tests of the peak-distortion link model
# ==============================================================================

import copy
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
from model import __main__ as cli  # noqa: E402
from model import budget, compare, pda, training  # noqa: E402
from model.characterisation import CharacterisationError, parse  # noqa: E402
from model.response import Amplifier, filter_linear, pulse  # noqa: E402

UI = 125.0
TAU = 80.0
AMPLITUDE = 0.1
GAIN = 2.0


@pytest.fixture(scope="module")
def nominal():
    return make_cases.characterisation()


@pytest.fixture(scope="module")
def single_pole():
    """Single-pole step, flat linear amplifier of gain 2, no crosstalk."""
    record = make_cases.characterisation(step=make_cases.single_pole_step(AMPLITUDE, TAU), fext_peak_v=0.0,
                                         amp=make_cases.amplifier(gain=GAIN, pole_hz=None, delay_ps=0.0, linear=True,
                                                                 top_hz=2e11))
    return parse(record)


# ------------------------------------------------------------------------------
# Eye of a known pulse
# ------------------------------------------------------------------------------

def test_single_pole_eye(single_pole):
    eye = training.responses(single_pole).eye
    decay = np.exp(-UI / TAU)
    height = GAIN * 2 * AMPLITUDE * (1 - 2 * decay)
    width = UI + TAU * np.log(1 - decay)
    assert eye.height_v(np.linspace(-20, 20, 401)).max() == pytest.approx(height, rel=0.01)
    assert eye.width_ps(0.0) == pytest.approx(width, abs=0.5)


def test_band_narrows_eye(single_pole):
    eye = training.responses(single_pole).eye
    assert eye.width_ps(0.02) < eye.width_ps(0.0) - 5
    assert eye.window(1.0) is None


def test_pulse_of_step():
    step = np.array([-1.0, -1.0, 1.0, 1.0, 1.0, 1.0])
    assert pulse(step, 2).tolist() == [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 0.0, 0.0]


def test_sequence_matches_peak_distortion(single_pole):
    from lobvane.prbs import prbs7
    bits = prbs7(320)
    quiet = np.zeros(320, dtype=int)
    wave = compare.sequence_wave(single_pole, bits, {"left": quiet, "right": quiet}, 0.0)
    eye = compare.eye_figures(single_pole, wave, bits, (0.0, 0.0), skip=32)
    decay = np.exp(-UI / TAU)
    assert eye.width_ps == pytest.approx(UI + TAU * np.log(1 - decay), abs=1.0)
    # sampled at the middle of the zero-threshold eye, short of the pulse corner
    centre = 0.5 * (TAU * np.log(2) + UI + TAU * np.log(2 * (1 - decay)))
    height = GAIN * 2 * AMPLITUDE * (1 - 2 * np.exp(-centre / TAU))
    assert eye.height_mv == pytest.approx(height * 1e3, rel=0.01)


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

def test_linear_stage_single_pole():
    pole = 4e9
    freq = np.logspace(7, np.log10(4e10), 61)
    gain = 3.0 / (1 + 1j * freq / pole)
    signal = np.zeros(3000)
    signal[500:] = 1.0
    out = filter_linear(signal, 1.0, freq, gain)
    tau = 1e12 / (2 * np.pi * pole)
    assert out[2900] == pytest.approx(1.0, abs=0.01)
    assert out[500 + int(round(tau))] == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert abs(out[400]) < 0.01


def test_wiener_curve_limits(nominal):
    c = parse(nominal)
    amplifier = Amplifier.from_characterisation(c)
    low, high = amplifier.limits()
    assert high == pytest.approx(0.137, rel=0.02) and low == pytest.approx(-0.137, rel=0.02)
    assert amplifier.static(0.01) == pytest.approx(0.02, rel=0.02)
    assert amplifier.static(0.3) == pytest.approx(amplifier.static(0.4), abs=0.003)

    louder = copy.deepcopy(nominal)
    louder["data_step_v"] = (np.array(nominal["data_step_v"]) * 4).tolist()
    eye = training.responses(parse(louder)).eye
    assert 2 * 0.13 < eye.height_v(0.0) <= 2 * high + 1e-9


# ------------------------------------------------------------------------------
# Crosstalk and clock edge
# ------------------------------------------------------------------------------

def test_clock_slope_and_shift():
    amplitude, sharpness = 0.2, 3.0
    wave = make_cases.clock_wave(amplitude, sharpness)
    slope = pda.clock_slope_v_per_ps(wave, 1.0)
    assert slope == pytest.approx(amplitude * sharpness * np.pi / UI / np.tanh(sharpness), rel=0.01)
    assert pda.clock_crosstalk_shift_ps(0.006, slope) == pytest.approx(0.006 / slope)


def test_crosstalk_peak_and_shift_size(nominal):
    c = parse(nominal)
    pulses = [pulse(c.fext_step_v[side], c.samples_per_ui) for side in ("left", "right")]
    total = sum(pda.crosstalk_peak(each, c.samples_per_ui) for each in pulses)
    # each Gaussian bump of 4 mV appears as +2 mV and -2 mV one UI apart
    assert total == pytest.approx(2 * 0.004, rel=0.01)
    assert training.clock_shift_ps(c) == pytest.approx(total / pda.clock_slope_v_per_ps(c.clock_wave_v, 1.0))


def test_clock_shift_comes_off_both_sides(nominal):
    c = parse(nominal)
    bit = training.population(c)[0]
    state = training.Slice(c, bit)
    code, dcd = state.train()
    left, right, _ = state.margins(code, dcd, 0.0, 0.0)
    shifted_left, shifted_right, _ = state.margins(code, dcd, 0.0, 3.0)
    assert shifted_left == pytest.approx(left - 3.0)
    assert shifted_right == pytest.approx(right - 3.0)


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

def test_window_touching_an_end_is_rejected():
    delays = np.arange(256) * 1.3
    passes = np.zeros(256, dtype=bool)
    passes[0:90] = True
    passes[180:230] = True
    assert training.centre_code(passes, delays, UI) == (205, (180, 229))
    passes[180:256] = True
    with pytest.raises(training.TrainingError):
        training.centre_code(passes, delays, UI)


def test_sliver_beside_a_window_is_not_taken():
    delays = np.arange(256) * 2.5
    passes = np.zeros(256, dtype=bool)
    passes[92:127] = True
    passes[128] = True
    passes[142:178] = True
    assert training.centre_code(passes, delays, UI)[0] == 109
    passes[128] = False
    passes[129:131] = True
    assert training.centre_code(passes, delays, UI)[0] == 109


def test_window_nearest_the_middle_then_the_present_code():
    delays = np.arange(256) * 1.3
    passes = np.zeros(256, dtype=bool)
    passes[10:40] = True
    passes[110:140] = True
    passes[210:240] = True
    assert training.centre_code(passes, delays, UI)[0] == 125
    assert training.centre_code(passes, delays, UI, present=230)[0] == 225
    assert training.centre_code(passes, delays, UI, present=12)[0] == 25


def windows(*spans, size=256):
    passes = np.zeros(size, dtype=bool)
    for first, last in spans:
        passes[first:last + 1] = True
    return passes


def test_narrowest_window_is_eight_codes():
    delays = np.arange(256) * 1.3
    assert training.centre_code(windows((100, 107)), delays, UI) == (104, (100, 107))
    with pytest.raises(training.TrainingError):
        training.centre_code(windows((100, 106)), delays, UI)


def test_retrain_keeps_a_guarded_window():
    # 1.3 ps a code, so one UI is 96 codes
    delays = np.arange(256) * 1.3
    passes = windows((9, 38), (105, 134), (201, 230))
    assert training.centre_code(passes, delays, UI, present=20) == (24, (9, 38))
    assert training.centre_code(passes, delays, UI, present=220) == (216, (201, 230))
    # present code between windows: the nearer run is kept
    assert training.centre_code(passes, delays, UI, present=45)[0] == 24
    assert training.centre_code(passes, delays, UI, present=95)[0] == 120


@pytest.mark.parametrize("spans, present, expected", [
    # low edge at code 8, within the guard: one UI up
    (((8, 37), (104, 133), (200, 229)), 20, (119, (104, 133))),
    # high edge at code 247: one UI down
    (((26, 55), (122, 151), (218, 247)), 240, (137, (122, 151))),
    # a run touching the end is left the same way
    (((41, 70), (137, 166), (233, 255)), 250, (152, (137, 166))),
    (((0, 20), (89, 118), (185, 214)), 5, (104, (89, 118))),
])
def test_retrain_moves_one_ui_towards_the_middle(spans, present, expected):
    delays = np.arange(256) * 1.3
    assert training.centre_code(windows(*spans), delays, UI, present=present) == expected


def test_one_move_a_retrain():
    # windows one UI apart: the move lands on the next one, never two away
    delays = np.arange(256) * 1.3
    passes = windows((3, 30), (99, 126), (195, 222))
    assert training.centre_code(passes, delays, UI, present=15) == (113, (99, 126))
    passes = windows((33, 60), (129, 156), (225, 252))
    assert training.centre_code(passes, delays, UI, present=240) == (143, (129, 156))
    # no other valid window: the present one is kept
    passes = windows((3, 100), (209, 255))
    assert training.centre_code(passes, delays, UI, present=50) == (52, (3, 100))


def test_bring_up_prefers_guarded_windows():
    delays = np.arange(64) * 1.3
    passes = windows((5, 33), (36, 54), size=64)
    assert training.centre_code(passes, delays, UI) == (45, (36, 54))
    passes = windows((9, 33), (36, 54), size=64)
    assert training.centre_code(passes, delays, UI) == (21, (9, 33))
    # no guarded window: the valid one nearest the middle
    passes = windows((5, 33), (36, 58), size=64)
    assert training.centre_code(passes, delays, UI) == (19, (5, 33))


def test_bring_up_measures_the_middle_in_codes():
    # the slow_hot case of two windows nearly one UI either side of code 127
    delays = np.arange(256) * 2.5
    passes = windows((77, 117), (135, 174))
    assert training.centre_code(passes, delays, UI) == (155, (135, 174))
    # a line slower above the middle would favour the lower window by delay,
    # while the codes still choose the upper one
    bent = np.where(np.arange(256) > 127, 317.5 + (np.arange(256) - 127) * 4.0, delays)
    assert training.centre_code(passes, bent, UI) == (155, (135, 174))
    # an exact tie in codes goes to the lower window, in either order of widths
    assert training.centre_code(windows((97, 117), (137, 157)), delays, UI) == (107, (97, 117))
    assert training.centre_code(windows((92, 122), (137, 157)), delays, UI)[0] == 107


def test_trained_code_on_the_centre(nominal):
    c = parse(nominal)
    eye = training.responses(c).eye
    bit = training.population(c)[0]
    line_start = c.deskew_delay_ps[0] + c.sampling_ps["a"]
    for place in [0.0, 10.0, 115.0, 240.0] + list(range(0, 125, 5)):
        bit.skew_ps = line_start + place - c.eye_phase_ps
        state = training.Slice(c, bit, eye=eye)
        code, _ = state.train()
        middle = 0.5 * sum(state.window["a"])
        assert 0 < code < 255
        assert abs(state.offset_a(code) - middle) <= training.local_step(c.deskew_delay_ps, code) + 1e-9


def test_ramp_moves_by_one_ui(nominal):
    record = copy.deepcopy(nominal)
    record["condition"]["temp_m40"]["data_path_ps"] += 150.0
    record["condition"]["temp_125"]["data_path_ps"] -= 180.0
    c = parse(record)
    bit = training.population(c)[0]
    trace = training.ramp(c, bit, training.ramp_states(c, bit), 0.0)
    jumps = np.abs(np.diff(c.deskew_delay_ps[trace.codes]))
    assert trace.moves >= 1
    assert trace.moves == np.count_nonzero(jumps > 0.5 * UI)
    assert jumps.max() == pytest.approx(UI, abs=15)

    # the falling ramp starts trained at 125 C and moves back the other way
    falling = training.ramp(c, bit, training.ramp_states(c, bit), 0.0, "hot")
    states = training.ramp_states(c, bit)
    start = states(125.0).train()[0]
    assert falling.codes[0] == states(125.0).train(present=start)[0]
    steps = np.diff(c.deskew_delay_ps[falling.codes])
    assert falling.moves >= 1 and falling.moves == np.count_nonzero(np.abs(steps) > 0.5 * UI)
    assert np.sign(steps[np.argmax(np.abs(steps))]) == -np.sign(np.diff(c.deskew_delay_ps[trace.codes])[np.argmax(jumps)])


def test_ramp_blends_the_simulated_temperatures(nominal):
    c = parse(nominal)
    ends = training.ramp_conditions(c)
    assert [each.temp_c for each in ends] == [-40.0, 25.0, 125.0]
    middle = training.at_temperature(ends, 75.0)
    hot = c.conditions[[each.tag for each in c.conditions].index("temp_125")]
    assert middle.deskew_delay_ps[255] == pytest.approx(0.5 * (c.deskew_delay_ps[255] + hot.deskew_delay_ps[255]))
    assert middle.sampling_ps["b"] == pytest.approx(0.5 * (c.sampling_ps["b"] + hot.sampling_ps["b"]))
    assert training.at_temperature(ends, -40.0) is ends[0]


def test_ramp_judged_one_step_later(nominal):
    record = copy.deepcopy(nominal)
    for tag in ("temp_m40", "temp_125"):
        record["condition"][tag] = copy.deepcopy(record["condition"]["vdd0p665"])
        record["condition"][tag].update(vdd_v=0.7, temp_c=-40.0 if tag == "temp_m40" else 125.0)
        record["condition"][tag]["data_path_ps"] = 14.0
        record["condition"][tag]["clock_root_ps"] = 180.0
        record["condition"][tag]["deskew_delay_ps"] = record["deskew_delay_ps"]
        record["condition"][tag]["sampling_ps"] = record["sampling_ps"]
    still = parse(record)
    record["condition"]["temp_125"]["data_path_ps"] += 100.0
    moving = parse(record)
    bit = training.population(still)[0]
    steady = training.ramp(still, bit, training.ramp_states(still, bit), 0.0)
    drifting = training.ramp(moving, bit, training.ramp_states(moving, bit), 0.0)
    # 1 ps a degree above 25 C: the eye is 1 ps later when each retrain is judged
    assert drifting.drift_ps_per_c == pytest.approx(1.0, abs=0.02)
    assert steady.drift_ps_per_c < 0.3
    assert drifting.left < steady.left - 0.5


def test_dcd_centres_slicer_b(nominal):
    c = parse(nominal)
    bit = training.population(c)[0]
    state = training.Slice(c, bit)
    code, dcd = state.train()
    window = state.window["b"]
    middle = 0.5 * (window[0] + window[1])
    assert abs(state.offset_b(code, dcd) - middle) <= 0.5 * training.local_step(state.spacing_ps, dcd) + 1e-9


def test_worst_bit_in_both_orders(nominal):
    c = parse(nominal)
    bits = training.population(c)[:2]
    bits[1].offset_mv = {"a": 60.0, "b": -60.0}
    first = training.evaluate(c, bits=[bits[1], bits[0]])
    last = training.evaluate(c, bits=[bits[0], bits[1]])
    alone = training.evaluate(c, bits=[bits[1]])
    good = training.evaluate(c, bits=[bits[0]])
    assert alone.left < good.left - 3 and alone.right < good.right - 3
    assert first.left == last.left == alone.left
    assert first.right == last.right == alone.right


def test_band_and_budget_items():
    assert budget.band_mv(-2.0, 5.0) == pytest.approx(2.0 + 5.0 + 8.28)
    items = budget.timing_items(5.0, 7.0, 3.0, 2.0, 0.3, 0.5)
    spacing = 1.0 + budget.RETRAIN_WORDS * 2e-6
    assert budget.RETRAIN_SPACING_MS == pytest.approx(spacing)
    assert items.a["temp_drift_ps"] == pytest.approx(0.3 * spacing)
    assert items.total_a == pytest.approx(8.28 * 0.8 + 2.5 + 1.5 + 0.3 * spacing + 0.5)
    assert items.total_b == pytest.approx(items.total_a + 1.0 + 1.0)
    assert budget.margins_ps(4.0, (-50.0, 40.0), 10.0) == (44.0, 26.0)


def test_supply_step_known_answer(nominal):
    record = copy.deepcopy(nominal)
    for tag, move in (("vdd0p665", -8.0), ("vdd0p735", 20.0)):
        condition = record["condition"][tag]
        for name in ("data_step_v", "data_static_v", "amp_dc", "amp_ac", "sampling_ps", "clock_root_ps",
                     "deskew_delay_ps", "dcd_spacing_ps", "spine_delay_ps", "spine_high_loss_ps"):
            condition[name] = copy.deepcopy(record[name])
        condition["data_path_ps"] = record["data_path_ps"] + move
    c = parse(record)
    result = training.evaluate(c, bits=training.population(c)[:1])
    left_700, _ = result.cases["vdd0p700"]
    _, right_735 = result.cases["vdd0p735"]
    # 0.700 to 0.735 V samples 20 ps early, 0.735 back to 0.700 V 20 ps late
    assert result.step_left == pytest.approx(left_700 - 20.0, abs=1e-6)
    assert result.step_right == pytest.approx(right_735 - 20.0, abs=1e-6)


def test_worst_supply_in_both_orders(nominal):
    worse = []
    for tag in ("vdd0p665", "vdd0p735"):
        record = copy.deepcopy(nominal)
        record["condition"][tag]["data_step_v"] = (np.array(record["condition"][tag]["data_step_v"]) * 0.15).tolist()
        c = parse(record)
        result = training.evaluate(c, bits=training.population(c)[:1])
        assert result.left == min(left for left, _ in result.cases.values())
        assert result.cases[tag][0] == result.left or result.cases[tag][1] == result.right
        worse.append(min(result.cases[tag]))
    good = training.evaluate(parse(nominal), bits=training.population(parse(nominal))[:1])
    assert max(worse) < min(good.left, good.right) - 1.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("eye_phase_ps"), "eye_phase_ps"),
    (lambda r: r["deskew_delay_ps"].pop(), "deskew_delay_ps"),
    (lambda r: r["spine_delay_ps"].__setitem__(3, float("nan")), "spine_delay_ps"),
    (lambda r: r["amp_dc"]["out_v"].__setitem__(100, -0.5), "amp_dc.out_v"),
    (lambda r: r["residual_offset_mv"].pop("b"), "residual_offset_mv.b"),
    (lambda r: r.__setitem__("data_step_v", r["data_step_v"][:500]), "data_step_v"),
    (lambda r: r["condition"].pop("vdd0p735"), "0.735 V and 25 C"),
    (lambda r: r["condition"].pop("temp_m40"), "0.7 V and -40 C"),
    (lambda r: r["condition"]["temp_125"].pop("deskew_delay_ps"), "condition.temp_125.deskew_delay_ps"),
    (lambda r: r["condition"]["vdd0p665"]["amp_ac"].pop("gain_im"), "condition.vdd0p665.amp_ac.gain_im"),
    (lambda r: r.pop("condition"), "condition"),
    (lambda r: r["aperture_ps"].pop("a"), "aperture_ps.a"),
])
def test_bad_input_fails(nominal, change, message):
    record = copy.deepcopy(nominal)
    change(record)
    with pytest.raises(CharacterisationError, match=message.replace(".", r"\.")):
        parse(record)


def test_command_line_bad_file(tmp_path, nominal, capsys):
    record = copy.deepcopy(nominal)
    record["amp_dc"]["out_v"][120] = 0.0
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(record))
    assert cli.main(["run", "--characterisation", str(path), "--dir", str(tmp_path / "out")]) == 1
    assert "not monotonic" in capsys.readouterr().err


def test_command_line_without_a_condition(tmp_path, nominal, capsys):
    record = copy.deepcopy(nominal)
    record["condition"].pop("temp_125")
    path = tmp_path / "short.json"
    path.write_text(json.dumps(record))
    assert cli.main(["run", "--characterisation", str(path), "--dir", str(tmp_path / "out")]) == 1
    assert "125 C" in capsys.readouterr().err
    assert cli.main(["codes", "--characterisation", str(path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["deskew_code"]) in range(1, 255)


# ------------------------------------------------------------------------------
# Case shaped as the bench writes it
# ------------------------------------------------------------------------------

def leaf_paths(record, prefix=""):
    paths = []
    for key, value in record.items():
        if isinstance(value, dict):
            paths += leaf_paths(value, f"{prefix}{key}.")
        else:
            paths.append(prefix + key)
    return paths


def test_case_has_every_field_the_bench_writes(nominal):
    import re
    bench = (ROOT / "benches" / "characterise.tcl").read_text()
    names = re.findall(r"(?:^|\{)\s*field\s+(\S+)", bench, flags=re.MULTILINE)
    assert len(names) > 40
    patterns = [re.compile(re.escape(name).replace(re.escape("$tag"), r"[a-z0-9_]+")
                           .replace(re.escape("$part"), "(freq_hz|gain_re|gain_im)")
                           .replace(re.escape("$name"), "(common_v|a_v|b_v|ab_v|a_input|b_input)") + "$")
                for name in names]
    paths = leaf_paths(json.loads((CASES / "nominal.json").read_text()))
    assert not [path for path in paths if not any(pattern.match(path) for pattern in patterns)]
    assert not [name for name, pattern in zip(names, patterns) if not any(pattern.match(path) for path in paths)]
    assert set(nominal["condition"]) == {"vdd0p665", "vdd0p735", "temp_m40", "temp_125"}


# ------------------------------------------------------------------------------
# Neighbour at a known offset in the comparison
# ------------------------------------------------------------------------------

def test_neighbour_pulse_at_known_offset():
    record = make_cases.characterisation(step=make_cases.single_pole_step(AMPLITUDE, TAU), fext_peak_v=0.004,
                                         amp=make_cases.amplifier(gain=GAIN, pole_hz=None, delay_ps=0.0, linear=True,
                                                                  top_hz=2e11))
    c = parse(record)
    count, k, offset = 160, 100, 37.0
    victim = np.zeros(count, dtype=int)
    quiet = np.zeros(count, dtype=int)
    single = quiet.copy()
    single[k] = 1
    base = compare.sequence_wave(c, victim, {"left": quiet, "right": quiet}, offset)
    wave = compare.sequence_wave(c, victim, {"left": single, "right": quiet}, offset)
    crosstalk = wave.value_v - base.value_v
    # the left bump peaks 10 ps after its lead, the symbol is k UI in, the
    # neighbour offset adds, and the next UI carries the bump back negative
    peak = wave.time_ps[np.argmax(crosstalk)]
    trough = wave.time_ps[np.argmin(crosstalk)]
    assert peak == pytest.approx(offset + k * UI + 210.0, abs=1.0)
    assert trough == pytest.approx(peak + UI, abs=1.0)
    assert crosstalk.max() == pytest.approx(GAIN * 0.004, rel=0.03)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_run(tmp_path, capsys):
    status = cli.main(["run", "--characterisation", str(CASES / "nominal.json"), "--dir", str(tmp_path)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert status == 0
    for name in ("margin_left_ui", "margin_right_ui", "margin_left_ui_vdd0p665", "margin_right_ui_vdd0p735",
                 "margin_left_ui_temp_m40", "margin_right_ui_temp_125", "margin_left_ui_ramp",
                 "aperture_half_b_ps", "margin_supply_step_ui", "deskew_step_ps", "deskew_range_ps",
                 "clock_xtalk_shift_ps", "eye_height_mv", "eye_width_ps", "deskew_code", "dcd_code",
                 "trim_a_code", "trim_b_code", "ramp_ui_moves", "band_mv", "timing_budget_ps"):
        assert name in figures
    assert float(figures["deskew_range_ps"]) == pytest.approx(335.3)
    assert 0 < float(figures["margin_left_ui"]) < 0.5
    assert (tmp_path / "margin.png").stat().st_size > 0
    assert (tmp_path / "training.png").stat().st_size > 0
    table = np.loadtxt(tmp_path / "tables" / "deskew_bit15.txt")
    assert table.shape == (256, 4)
    ones = np.loadtxt(tmp_path / "tables" / "trim_bit00.txt")
    assert ones[0, 1] == pytest.approx(1.0) and ones[-1, 1] == pytest.approx(0.0)


def test_command_line_compare(capsys):
    files = ["--victim", str(CASES / "bits_victim.txt"), "--left", str(CASES / "bits_left.txt"),
             "--right", str(CASES / "bits_right.txt")]
    base = ["compare", "--characterisation", str(CASES / "nominal.json"), "--slicer-a-parity", "0"] + files
    assert cli.main(base + ["--sampling-offset-ps", "0", "0"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert 100 < float(figures["eye_width_ps"]) <= UI
    assert float(figures["eye_height_mv"]) > 0
    assert cli.main(base) == 1
    assert "--sampling-offset-ps" in capsys.readouterr().err
