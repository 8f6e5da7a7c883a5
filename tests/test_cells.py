# ==============================================================================
# test_cells.py              Tests of the synthesis cell count reader
# ==============================================================================

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

READ = """source {root}/scripts/spice.tcl
source {root}/flow/cells.tcl
puts [logic::report_cells {{{report}}} {top}]
"""

REPORT = """Found gzip magic in file `asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz', decompressing using zlib.

20. Printing statistics.

=== lobvane_elastic ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
       61        - wires
       48   9.15 cells
       20    8.7   DFFASRHQNx1_ASAP7_75t_R
       28   0.45   AND2x2_ASAP7_75t_R

=== lobvane_rx ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        |
     1858        - wires
        8        - ports
     1916   391.59 cells
      650  246.402   DFFASRHQNx1_ASAP7_75t_R
     1266  145.188   AND2x2_ASAP7_75t_R

   Chip area for module '\\lobvane_rx': 391.589640
"""


def read(tmp_path, text, top="lobvane_rx"):
    report = tmp_path / "synth_stat.txt"
    if text is not None:
        report.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(READ.format(root=ROOT, report=report, top=top))
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


def test_known_report_gives_top_count(tmp_path):
    result = read(tmp_path, REPORT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "1916"


def test_area_in_exponent_form_passes(tmp_path):
    result = read(tmp_path, REPORT.replace("1916   391.59 cells", "67958 9.22E+03 cells"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "67958"


def test_module_before_top_is_not_read(tmp_path):
    result = read(tmp_path, REPORT, top="lobvane_elastic")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "48"


def test_hierarchy_section_gives_total(tmp_path):
    hierarchy = """
=== design hierarchy ===

        +----------Count including submodules.
        |        +-Area including submodules.
        |        |
     2012 4.006E+02 lobvane_rx
       48    9.15   lobvane_elastic$lobvane_rx.lanes[0].elastic
       48    9.15   lobvane_elastic$lobvane_rx.lanes[1].elastic
"""
    result = read(tmp_path, REPORT + hierarchy)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "2012"


def test_garbled_hierarchy_total_fails(tmp_path):
    hierarchy = "\n=== design hierarchy ===\n\n     2O12 400.6 lobvane_rx\n"
    result = read(tmp_path, REPORT + hierarchy)
    assert result.returncode != 0
    assert "unparsed line" in result.stderr


def test_missing_report_fails(tmp_path):
    result = read(tmp_path, None)
    assert result.returncode != 0
    assert "no synthesis report" in result.stderr


def test_garbled_count_fails(tmp_path):
    result = read(tmp_path, REPORT.replace("1916   391.59 cells", "19l6   391.59 cells"))
    assert result.returncode != 0
    assert "unparsed line" in result.stderr


def test_missing_count_fails(tmp_path):
    result = read(tmp_path, REPORT.replace("     1916   391.59 cells\n", ""))
    assert result.returncode != 0
    assert "no cell count" in result.stderr


def test_missing_top_fails(tmp_path):
    result = read(tmp_path, REPORT, top="lobvane_tx")
    assert result.returncode != 0
    assert "no module lobvane_tx" in result.stderr


def test_truncated_report_fails(tmp_path):
    result = read(tmp_path, REPORT[:REPORT.index("     1916")])
    assert result.returncode != 0


def test_synthesis_without_flow_fails(tmp_path):
    script = tmp_path / "synth.tcl"
    script.write_text(f"source {ROOT}/scripts/spice.tcl\nsource {ROOT}/scripts/logic.tcl\n"
                      f"source {ROOT}/flow/cells.tcl\nlogic::cells {tmp_path / 'run'}\n")
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr


def test_failed_synthesis_fails(tmp_path):
    script = tmp_path / "synth.tcl"
    script.write_text(f"source {ROOT}/scripts/spice.tcl\nsource {ROOT}/scripts/logic.tcl\n"
                      f"source {ROOT}/flow/cells.tcl\nlogic::cells {tmp_path / 'run'}\n")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "none"))
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode != 0
    assert "synthesis of lobvane_tx failed" in result.stderr
