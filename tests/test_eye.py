# ==============================================================================
# test_eye.py                Tests of the slicer-input eye measurement
# ==============================================================================

import numpy as np
import pytest

from lobvane import eye, prbs

UI = 125e-12


def eye_signal(bits, amplitude=0.05, edge=20e-12, delay=0.0, levels=None, shifts=None):
    """Differential v(t) of a bit stream with planted levels and edge shifts.

    levels maps a bit to the value of its middle 20 ps, which leaves the
    crossings alone; shifts maps a boundary to its shift in seconds.
    """
    levels = levels or {}
    shifts = shifts or {}
    sign = np.where(np.asarray(bits) == 1, amplitude, -amplitude)
    times, values = [], []
    for i, level in enumerate(sign):
        start = delay + i * UI + shifts.get(i, 0.0) + (edge / 2 if i else 0.0)
        end = delay + (i + 1) * UI + shifts.get(i + 1, 0.0) - edge / 2
        centre = delay + (i + 0.5) * UI
        times.append(start)
        values.append(level)
        if i in levels:
            times += [centre - 10e-12, centre + 10e-12]
            values += [levels[i], levels[i]]
        times.append(end)
        values.append(level)
    return np.array(times), np.array(values)


def centres(count, delay=0.0):
    return delay + (np.arange(count) + 0.5) * UI


def first_index(bits, value, after=0):
    return int(np.flatnonzero(np.asarray(bits)[after:] == value)[0]) + after


def transitions(bits):
    return np.flatnonzero(np.diff(bits) != 0) + 1


# ------------------------------------------------------------------------------
# Height
# ------------------------------------------------------------------------------

def test_height_of_clean_eye():
    bits = prbs.prbs7(100)
    time, value = eye_signal(bits)
    assert eye.eye_height_mv(time, value, centres(100), bits) == pytest.approx(100.0, abs=1e-9)


@pytest.mark.parametrize("weak_first", [True, False])
def test_height_takes_smallest_one_and_largest_zero(weak_first):
    bits = prbs.prbs7(100)
    ones = np.flatnonzero(bits == 1)[[5, 30]]
    zeros = np.flatnonzero(bits == 0)[[5, 30]]
    if not weak_first:
        ones, zeros = ones[::-1], zeros[::-1]
    levels = {ones[0]: 0.030, ones[1]: 0.045, zeros[0]: -0.040, zeros[1]: -0.045}
    time, value = eye_signal(bits, levels=levels)
    instants = centres(100)
    assert eye.eye_height_mv(time, value, instants, bits) == pytest.approx(70.0, abs=1e-9)
    assert eye.eye_height_mv(time, value, instants[::-1], bits[::-1]) == pytest.approx(70.0, abs=1e-9)


@pytest.mark.parametrize("which, level", [(1, -0.060), (0, 0.060)])
def test_closed_eye_is_negative(which, level):
    bits = prbs.prbs7(100)
    index = first_index(bits, which, after=20)
    time, value = eye_signal(bits, levels={index: level})
    assert eye.eye_height_mv(time, value, centres(100), bits) == pytest.approx(-10.0, abs=1e-9)


def test_height_refuses_bad_input():
    bits = prbs.prbs7(20)
    time, value = eye_signal(bits)
    with pytest.raises(ValueError, match="20 sampling instants but 19 sent bits"):
        eye.eye_height_mv(time, value, centres(20), bits[:19])
    with pytest.raises(ValueError, match="at least one 1 and one 0"):
        eye.eye_height_mv(time, value, centres(3), [1, 1, 1])
    with pytest.raises(ValueError, match="outside the waveform"):
        eye.eye_height_mv(time, value, centres(21), prbs.prbs7(21))


# ------------------------------------------------------------------------------
# Width
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("delay", [0.0, 40e-12, 62.5e-12])
@pytest.mark.parametrize("early_first", [True, False])
def test_width_from_crossing_spread(delay, early_first):
    bits = prbs.prbs7(120)
    edges = transitions(bits)
    early, late = (edges[5], edges[30]) if early_first else (edges[30], edges[5])
    time, value = eye_signal(bits, delay=delay, shifts={early: -3e-12, late: 5e-12})
    width, count = eye.eye_width(time, value, UI)
    assert width == pytest.approx(117e-12, abs=1e-15)
    assert count == edges.size


def test_width_excludes_start_up():
    bits = prbs.prbs7(120)
    edges = transitions(bits)
    time, value = eye_signal(bits, shifts={edges[0]: 40e-12, edges[5]: -3e-12, edges[30]: 5e-12})
    start = (edges[1] + 0.5) * UI
    assert eye.eye_width(time, value, UI, start)[0] == pytest.approx(117e-12, abs=1e-15)
    assert eye.eye_width(time, value, UI)[0] == pytest.approx(82e-12, abs=1e-15)


def test_width_needs_crossings():
    with pytest.raises(ValueError, match="only 0 threshold crossings"):
        eye.eye_width([0, 1e-9], [0.05, 0.05], UI)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def test_plot_size(tmp_path):
    import matplotlib.image

    bits = prbs.prbs7(300)
    time, value = eye_signal(bits, shifts={k: 2e-12 * np.sin(k) for k in range(300)})
    grid = np.arange(0, 300 * UI, 0.5e-12)
    path = tmp_path / "eye.png"
    eye.plot_eye(path, grid, np.interp(grid, time, value), UI, centres(300), start=5e-9,
                 title="synthetic eye")
    assert path.stat().st_size < 100_000
    assert matplotlib.image.imread(path).shape[:2] == (450, 700)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def lane_table(path, bits, **planted):
    time, value = eye_signal(bits, **planted)
    grid = np.arange(0, bits.size * UI, 0.5e-12)
    differential = np.interp(grid, time, value)
    clock = prbs.pwl_points(np.tile([1, 0], bits.size // 2), UI, 15e-12, 0, 0.7, delay=UI / 2)
    ck = np.interp(grid, *clock)
    columns = [grid, 0.35 + differential / 2, 0.35 - differential / 2, ck, 0.7 - ck]
    with open(path, "w") as handle:
        handle.write(" time v(outp) v(outn) v(ck) v(ckb)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="% .7e")
    return path


def arguments(path, *extra, clock_b="v(ckb)"):
    return [str(path), "--stop", "24.9n", "--plus", "v(outp)", "--minus", "v(outn)",
            "--clock", "v(ck)", "--clock-b", clock_b, "--vdd", "0.7", "--start", "2n", *extra]


def test_command_line(tmp_path, capsys):
    bits = prbs.prbs7(230)[30:]
    edges = transitions(bits)
    even_one = next(i for i in range(40, 200, 2) if bits[i] == 1)
    odd_zero = next(i for i in range(41, 200, 2) if bits[i] == 0)
    path = lane_table(tmp_path / "lane.txt", bits, levels={even_one: 0.030, odd_zero: -0.040},
                      shifts={edges[40]: -3e-12, edges[60]: 5e-12})
    plot = tmp_path / "eye.png"
    assert eye.main(arguments(path, "--plot", str(plot))) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # slicer A samples the even bits, slicer B the odd ones
    assert float(figures["eye_height_a_mv"]) == pytest.approx(80.0, abs=0.01)
    assert float(figures["eye_height_b_mv"]) == pytest.approx(90.0, abs=0.01)
    assert float(figures["eye_height_mv"]) == pytest.approx(80.0, abs=0.01)
    assert float(figures["eye_width_ps"]) == pytest.approx(117.0, abs=0.01)
    assert float(figures["eye_width_ui"]) == pytest.approx(0.936, abs=1e-4)
    assert plot.stat().st_size > 0


def test_command_line_closed_eye(tmp_path, capsys):
    bits = prbs.prbs7(200)
    odd_one = next(i for i in range(41, 190, 2) if bits[i] == 1)
    path = lane_table(tmp_path / "lane.txt", bits, levels={odd_one: -0.060})
    assert eye.main(arguments(path)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["eye_height_a_mv"]) == pytest.approx(100.0, abs=0.01)
    assert float(figures["eye_height_b_mv"]) == pytest.approx(-10.0, abs=0.01)
    assert float(figures["eye_height_mv"]) == pytest.approx(-10.0, abs=0.01)


def test_command_line_bad_input(tmp_path, capsys):
    random_bits = np.random.default_rng(5).integers(0, 2, size=200)
    path = lane_table(tmp_path / "random.txt", random_bits)
    assert eye.main(arguments(path)) == 1
    assert "do not follow PRBS7" in capsys.readouterr().err

    path = lane_table(tmp_path / "lane.txt", prbs.prbs7(200))
    assert eye.main(arguments(path, clock_b="v(ckx)")) == 1
    assert "no vector 'v(ckx)'" in capsys.readouterr().err

    with pytest.raises(SystemExit) as stop:
        eye.main(arguments(path, "--ui", "125ps"))
    assert stop.value.code == 2
    assert "not a number" in capsys.readouterr().err
