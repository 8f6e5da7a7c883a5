# ==============================================================================
# test_trace.py              Logic bench training trace reader
# ==============================================================================

import numpy as np
import pytest

from lobvane import trace


def write(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    return path


def test_steps_follow_each_lane(tmp_path):
    lines = ["# time_ns lane deskew_code dcd state"]
    lines += [f"10.0 {lane} 0 0 3" for lane in range(16)]
    lines += ["20.0 0 120 8 9", "30.0 5 40 2 9", "35.0 0 121 7 12"]
    rows = trace.read_trace(write(tmp_path, "\n".join(lines) + "\n"))
    time_ns, code = trace.lane_steps(rows, 0, 50.0)
    assert list(time_ns) == [10.0, 20.0, 35.0, 50.0]
    assert list(code) == [0, 120, 121, 121]
    time_ns, code = trace.lane_steps(rows, 5, 50.0)
    assert list(code) == [0, 40, 40]


def test_trained_codes_at_ready(tmp_path):
    lines = [f"10.0 {lane} 0 0 3" for lane in range(16)]
    lines += ["20.0 0 120 8 14", "30.0 0 200 8 9", "40.0 0 121 7 14"]
    rows = trace.read_trace(write(tmp_path, "\n".join(lines) + "\n"))
    time_ns, code = trace.trained(rows, 0, 14)
    assert list(time_ns) == [20.0, 40.0]
    assert list(code) == [120, 121]


def test_plot_written(tmp_path):
    lines = [f"{10.0 * step} {lane} {step * 10 + lane} 8 {step}" for step in range(3) for lane in range(16)]
    rows = trace.read_trace(write(tmp_path, "\n".join(lines) + "\n"))
    trace.plot(tmp_path / "trace.png", rows, "test", 2)
    assert (tmp_path / "trace.png").stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "# header only\n", "10.0 0 12 3\n", "10.0 0 x 3 1\n",
                                  "10.0 16 12 3 1\n", "10.0 0 256 3 1\n"])
def test_garbled_trace_fails(tmp_path, text):
    with pytest.raises(trace.TraceError):
        trace.read_trace(write(tmp_path, text))


def test_missing_lane_fails(tmp_path):
    rows = trace.read_trace(write(tmp_path, "10.0 0 12 3 1\n"))
    with pytest.raises(trace.TraceError):
        trace.lane_steps(rows, 1, 20.0)
    assert np.isclose(rows[0, 0], 10.0)


def test_ready_state_must_be_given(tmp_path):
    lines = [f"10.0 {lane} 0 0 3" for lane in range(16)]
    path = write(tmp_path, "\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        trace.main([str(path), "--plot", str(tmp_path / "trace.png")])
    assert trace.main([str(path), "--plot", str(tmp_path / "trace.png"), "--ready-state", "14"]) == 0
