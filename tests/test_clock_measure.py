# ==============================================================================
# test_clock_measure.py      Known answers for the clock path measurements
# ==============================================================================

import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "benches" / "blocks" / "clock_measure.tcl"
PS = 1e-12


def tcl(body):
    """Runs body after sourcing the library and returns its output lines."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", delete=False) as handle:
        handle.write(f"source {{{LIBRARY}}}\n{body}\n")
    try:
        result = subprocess.run(["tclsh", handle.name], capture_output=True, text=True, timeout=60)
    finally:
        Path(handle.name).unlink()
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip())
    return result.stdout.split()


def square(times, first_rise, high, period, edge, count, low=0.0, top=0.7):
    """Clock with linear edges of the given 0-100 % time, mid-level at the edge times."""
    rises = [first_rise + k * period for k in range(count)]
    out = []
    for t in times:
        value = low
        for rise in rises:
            fall = rise + high
            if rise - edge / 2 <= t < rise + edge / 2:
                value = low + (top - low) * (t - rise + edge / 2) / edge
            elif rise + edge / 2 <= t < fall - edge / 2:
                value = top
            elif fall - edge / 2 <= t < fall + edge / 2:
                value = top - (top - low) * (t - fall + edge / 2) / edge
        out.append(value)
    return out


def write_wave(path, times, *signals):
    with open(path, "w") as handle:
        for k, t in enumerate(times):
            handle.write(" ".join(f"{t:.6e} {signal[k]:.6e}" for signal in signals) + "\n")


def grid(stop, step=1 * PS):
    return [k * step for k in range(int(round(stop / step)) + 1)]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_read_wave_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n")
    out = tcl(f"set w [clockmeasure::read_wave {path} {{a b}}]\nputs [dict get $w a]\nputs [dict get $w b]")
    assert out == ["1", "3", "2", "4"]


@pytest.mark.parametrize("text", [
    "0 1 0 2\n1e-12 x 1e-12 4\n",
    "0 1 0 2\n1e-12 3 1e-12\n",
    "0 1 0 2\n",
    "1e-12 1 1e-12 2\n0 3 0 4\n",
    "",
])
def test_read_wave_rejects_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        tcl(f"clockmeasure::read_wave {path} {{a b}}")


def test_read_wave_rejects_missing(tmp_path):
    with pytest.raises(RuntimeError):
        tcl(f"clockmeasure::read_wave {tmp_path / 'none.txt'} {{a}}")


# ------------------------------------------------------------------------------
# Edges and deskew delays
# ------------------------------------------------------------------------------

def test_crossings_interpolate():
    out = tcl("puts [clockmeasure::crossings {0 1e-9 2e-9} {0 1 0} 0.25 both]")
    assert float(out[0]) == pytest.approx(0.25e-9)
    assert float(out[1]) == pytest.approx(1.75e-9)
    rise = tcl("puts [clockmeasure::crossings {0 1e-9 2e-9} {0 1 0} 0.25 rise]")
    assert len(rise) == 1 and float(rise[0]) == pytest.approx(0.25e-9)


def deskew_files(tmp_path, ck_delay, ckb_delay, swap=False):
    times = grid(1.6e-9)
    ck_in = square(times, 200 * PS, 125 * PS, 250 * PS, 20 * PS, 4)
    ck = square(times, 200 * PS + ck_delay, 125 * PS, 250 * PS, 10 * PS, 4)
    ckb_first_rise = 200 * PS + 125 * PS + ckb_delay
    ckb = square(times, ckb_first_rise, 125 * PS, 250 * PS, 10 * PS, 4)
    path = tmp_path / "run.txt"
    if swap:
        write_wave(path, times, ck_in, ckb, ck)
    else:
        write_wave(path, times, ck_in, ck, ckb)
    return path


def delays(path):
    out = tcl(f"set w [clockmeasure::read_wave {path} {{ck_in ck ckb}}]\n"
              "set d [clockmeasure::deskew_delays $w 0.35]\n"
              "foreach k {ck_delay ckb_delay spacing input_high} { puts [dict get $d $k] }")
    return [float(x) / PS for x in out]


def test_deskew_delays_known_answer(tmp_path):
    ck_delay, ckb_delay, spacing, high = delays(deskew_files(tmp_path, 300 * PS, 310 * PS))
    assert ck_delay == pytest.approx(300, abs=0.05)
    assert ckb_delay == pytest.approx(310, abs=0.05)
    assert spacing == pytest.approx(135, abs=0.05)
    assert high == pytest.approx(125, abs=0.05)


def test_deskew_delays_see_swapped_outputs(tmp_path):
    ck_delay, ckb_delay, spacing, _ = delays(deskew_files(tmp_path, 300 * PS, 310 * PS, swap=True))
    assert abs(ck_delay - 300) > 50
    assert abs(spacing - 135) > 50


def test_deskew_delays_fail_without_output(tmp_path):
    times = grid(0.5e-9)
    ck_in = square(times, 100 * PS, 125 * PS, 250 * PS, 20 * PS, 1)
    path = tmp_path / "run.txt"
    write_wave(path, times, ck_in, [0.0] * len(times), [0.0] * len(times))
    with pytest.raises(RuntimeError):
        delays(path)


@pytest.mark.parametrize("delays_in, largest, largest_at, smallest, smallest_at", [
    ([0, 1, 3, 4], 2, 2, 1, 1),
    ([0, 2, 3, 4], 2, 1, 1, 2),
    ([4, 3, 1, 0], -1, 1, -2, 2),
])
def test_steps_pick_the_right_step(delays_in, largest, largest_at, smallest, smallest_at):
    out = tcl(f"set s [clockmeasure::steps {{{' '.join(map(str, delays_in))}}}]\n"
              "foreach k {range largest largest_at smallest smallest_at} { puts [dict get $s $k] }")
    assert float(out[0]) == delays_in[-1] - delays_in[0]
    assert float(out[1]) == largest and int(out[2]) == largest_at
    assert float(out[3]) == smallest and int(out[4]) == smallest_at


def test_steps_need_two_delays():
    with pytest.raises(RuntimeError):
        tcl("clockmeasure::steps {1}")


# ------------------------------------------------------------------------------
# Cycles, settling, swing and average
# ------------------------------------------------------------------------------

def cycles_script(highs, period=250, start=100):
    """Clock with the listed high times (ps), one a period, sampled every ps."""
    stop = start + period * len(highs) + period
    times, values = [], []
    for t in range(stop + 1):
        k = (t - start) // period
        inside = t >= start and k < len(highs) and (t - start - k * period) < highs[k]
        times.append(t * PS)
        values.append(0.7 if inside else 0.0)
    return times, values


def settle(tmp_path, highs, tolerance=1 * PS):
    times, values = cycles_script(highs)
    path = tmp_path / "clock.txt"
    write_wave(path, times, values)
    out = tcl(f"set w [clockmeasure::read_wave {path} {{ck}}]\n"
              "set c [clockmeasure::cycles [dict get $w time] [dict get $w ck] 0.35]\n"
              "set m [clockmeasure::mean_cycle $c 1.6e-9]\n"
              f"puts [clockmeasure::settle_time $c $m {tolerance}]\nputs $m")
    return float(out[0]) / PS, float(out[1]) / PS, float(out[2]) / PS


def test_settle_time_after_start_up(tmp_path):
    at, high, period = settle(tmp_path, [100, 110, 118, 123, 125, 125, 125, 125, 125, 125])
    assert at == pytest.approx(100 + 4 * 250, abs=1)
    assert high == pytest.approx(125, abs=1)
    assert period == pytest.approx(250, abs=1)


def test_settle_time_takes_the_last_upset(tmp_path):
    early, _, _ = settle(tmp_path, [125, 110, 125, 125, 125, 125, 125, 125, 125, 125])
    late, _, _ = settle(tmp_path, [125, 125, 125, 125, 110, 125, 125, 125, 125, 125])
    assert early == pytest.approx(100 + 2 * 250, abs=1)
    assert late == pytest.approx(100 + 5 * 250, abs=1)


def test_settle_time_fails_when_never_settled(tmp_path):
    with pytest.raises(RuntimeError):
        settle(tmp_path, [100, 140] * 5)


def test_swing_and_average():
    out = tcl("puts [clockmeasure::swing {0 1 2 3 4} {0.1 0.7 0.05 0.6 0.9} 0.5 3.5]\n"
              "puts [clockmeasure::average {0 1 2 3} {0 2 2 0} 0 3]\n"
              "puts [clockmeasure::average {0 1 2 3} {0 2 2 0} 1 2]")
    assert [float(x) for x in out[:2]] == [0.05, 0.7]
    assert float(out[2]) == pytest.approx(4.0 / 3.0)
    assert float(out[3]) == pytest.approx(2.0)


def test_swing_and_average_need_samples():
    with pytest.raises(RuntimeError):
        tcl("clockmeasure::swing {0 1} {0 1} 2 3")
    with pytest.raises(RuntimeError):
        tcl("clockmeasure::average {0 1} {0 1} 0.2 0.8")


# ------------------------------------------------------------------------------
# Differential amplifiers
# ------------------------------------------------------------------------------

def sine_script(amplitude, delay, frequency=4e9, stop=2e-9):
    """Tcl lists of time, input and a delayed, scaled output sine."""
    import math
    times = grid(stop, 0.5 * PS)
    source = [0.05 * math.sin(2 * math.pi * frequency * t) for t in times]
    output = [amplitude * math.sin(2 * math.pi * frequency * (t - delay)) for t in times]
    lists = {name: " ".join(f"{v:.9e}" for v in values)
             for name, values in (("times", times), ("source", source), ("output", output))}
    return f"set times {{{lists['times']}}}\nset source {{{lists['source']}}}\nset output {{{lists['output']}}}\n"


def test_tone_and_delay_known_answer():
    out = tcl(sine_script(0.0875, 12 * PS) +
              "puts [clockmeasure::tone $times $output 4e9 0.5e-9]\n"
              "puts [clockmeasure::tone $times $source 4e9 0.5e-9]\n"
              "puts [clockmeasure::crossing_delay $times $source $output 0.5e-9]")
    assert float(out[0]) == pytest.approx(0.0875, rel=2e-3)
    assert float(out[1]) == pytest.approx(0.05, rel=2e-3)
    assert float(out[2]) == pytest.approx(12 * PS, abs=0.05 * PS)


def test_delay_sees_an_inverted_output():
    out = tcl(sine_script(-0.1, 12 * PS) +
              "puts [clockmeasure::crossing_delay $times $source $output 0.5e-9]")
    assert float(out[0]) == pytest.approx(137 * PS, abs=0.1 * PS)


def test_difference_in_order():
    out = tcl("puts [clockmeasure::difference {0.5 0.2} {0.1 0.4}]")
    assert [float(v) for v in out] == pytest.approx([0.4, -0.2])


def test_difference_needs_equal_lengths():
    with pytest.raises(RuntimeError, match="unequal"):
        tcl("clockmeasure::difference {0.5 0.2} {0.1}")


def test_tone_needs_a_whole_period():
    with pytest.raises(RuntimeError, match="whole period"):
        tcl("clockmeasure::tone {0 1e-10} {0 1} 4e9 0")


def test_delay_needs_an_output_crossing():
    with pytest.raises(RuntimeError, match="no output crossing"):
        tcl("clockmeasure::crossing_delay {0 1e-10 2e-10} {-1 1 -1} {0.2 0.3 0.2} 0")
