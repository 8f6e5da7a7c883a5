# ==============================================================================
# test_logcheck.py           Tests of the ngspice log scan
# ==============================================================================

import os
import shutil
import subprocess

import pytest

from lobvane import logcheck

CLEAN = """
Note: No compatibility mode selected!


Circuit: * lane bench, bit error count

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

No. of Data Rows : 8123
errors = 0
LOBVANE RUN COMPLETE
Note: Simulation executed from .control section
"""


def write(folder, text):
    path = folder / "run.log"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------

def test_clean_log_passes(tmp_path):
    assert logcheck.check_log(write(tmp_path, CLEAN))


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a 0 nosuch",
    "  unknown parameter (xyz) ",
    "warning, can't find model 'nomodel' from line",
    "could not find a valid modelname",
    "Warning: singular matrix:  check node c",
    "doAnalyses: TRAN:  Timestep too small; time = 3.6678e-13, timestep = 1.25e-27",
    "tran simulation(s) aborted",
    "ERROR: no such vector v(q9)",
    "Fatal: out of memory",
])
def test_failure_lines(tmp_path, line):
    path = write(tmp_path, CLEAN.replace("errors = 0", line))
    with pytest.raises(ValueError, match=r"run.log:10: "):
        logcheck.check_log(path)


def test_missing_marker(tmp_path):
    with pytest.raises(ValueError, match="stopped short"):
        logcheck.check_log(write(tmp_path, CLEAN.replace("LOBVANE RUN COMPLETE", "")))


def test_marker_must_be_whole_line(tmp_path):
    text = CLEAN.replace("LOBVANE RUN COMPLETE", "echoed: LOBVANE RUN COMPLETE later")
    with pytest.raises(ValueError, match="stopped short"):
        logcheck.check_log(write(tmp_path, text))


def test_error_before_marker_still_fails(tmp_path):
    text = CLEAN.replace("errors = 0", "Error on line 12 or its substitute:")
    failures, complete = logcheck.scan(text)
    assert complete
    assert failures == [(10, "Error on line 12 or its substitute:")]


def test_empty_and_missing_log(tmp_path):
    with pytest.raises(ValueError, match="stopped short"):
        logcheck.check_log(write(tmp_path, ""))
    with pytest.raises(ValueError, match="no such log"):
        logcheck.check_log(tmp_path / "none.log")


# ------------------------------------------------------------------------------
# Real logs and command line
# ------------------------------------------------------------------------------

GOOD = """* good run
V1 a 0 1
R1 a 0 1k
.control
tran 1p 20p
let last = time[length(time)-1]
if last ge 19.99p
  echo LOBVANE RUN COMPLETE
end
.endc
.end
"""


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    subprocess.run(["ngspice", "-b", "deck.sp", "-o", "deck.log"], cwd=folder, env=environment,
                   capture_output=True, timeout=60)
    return str(folder / "deck.log")


def test_real_logs(tmp_path, capsys):
    good = tmp_path / "good"
    bad = tmp_path / "bad"
    good.mkdir()
    bad.mkdir()

    assert logcheck.main([run_ngspice(good, GOOD)]) == 0
    assert capsys.readouterr().out == "failures = 0\n"

    log = run_ngspice(bad, GOOD.replace("R1 a 0 1k", "X1 a 0 nosuch"))
    assert logcheck.main([log]) == 1
    assert "unknown subckt" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Singular matrix during stepping
# ------------------------------------------------------------------------------

STEPPING = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Warning: singular matrix:  check node x1.ckb
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.x1.nm1#t
{end}
Initial Transient Solution
"""


def test_singular_matrix_recovered_by_stepping(tmp_path):
    text = CLEAN.replace("errors = 0", STEPPING.format(end="Note: Dynamic gmin stepping completed"))
    assert logcheck.check_log(write(tmp_path, text))


def test_singular_matrix_with_failed_stepping(tmp_path):
    text = CLEAN.replace("errors = 0", STEPPING.format(end="Warning: Dynamic gmin stepping failed"))
    with pytest.raises(ValueError, match="singular matrix"):
        logcheck.check_log(write(tmp_path, text))


def test_singular_matrix_after_completed_stepping(tmp_path):
    text = CLEAN.replace("errors = 0", STEPPING.format(end="Note: Dynamic gmin stepping completed")
                         + "Warning: singular matrix:  check node n.x2.nm2#t\n")
    with pytest.raises(ValueError, match="x2"):
        logcheck.check_log(write(tmp_path, text))


def test_singular_matrix_outside_an_operating_point(tmp_path):
    text = CLEAN.replace("errors = 0", "Warning: singular matrix:  check node n.x2.nm2#t\n"
                         + STEPPING.format(end="Note: Dynamic gmin stepping completed"))
    with pytest.raises(ValueError, match="x2"):
        logcheck.check_log(write(tmp_path, text))
