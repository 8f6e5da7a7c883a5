# ==============================================================================
# test_moves.py              Figures at wire_scale 1 and 2
# ==============================================================================

import pytest

from lobvane import moves


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_move_is_two_minus_one(tmp_path):
    one = moves.read_figures(write(tmp_path, "one.log", "cpu_s_eye = 3.0\nmargin_left_ui = 0.2198\nerrors = 0\n"))
    two = moves.read_figures(write(tmp_path, "two.log", "margin_left_ui = 0.1950\nerrors = 0\ncpu_s_eye = 9.0\n"))
    corners, rows = moves.pair_table([("tt", one, two)])
    assert corners == ["tt"]
    assert rows == [["margin_left_ui", "0.2198", "0.1950", "-0.0248"], ["errors", "0", "0", "0"]]


def test_precision_is_the_finer(tmp_path):
    assert moves.difference("286", "280.5") == "-5.5"
    assert moves.difference("1.00", "1.5") == "+0.50"


def test_repeated_name_is_numbered(tmp_path):
    figures = moves.read_figures(write(tmp_path, "one.log", "trim_a_code = 1\ntrim_a_code = -1\n"))
    assert figures == {"trim_a_code": "1", "trim_a_code #2": "-1"}


def test_largest_move_in_both_orders(tmp_path):
    one = {"eye_height_mv": "200", "margin_left_ui": "0.20"}
    small = {"eye_height_mv": "190", "margin_left_ui": "0.19"}
    large = {"eye_height_mv": "100", "margin_left_ui": "0.21"}
    names = ["eye_height_mv", "margin_left_ui"]
    for first, second in ((small, large), (large, small)):
        corners, rows = moves.pair_table([("tt", one, first), ("fast_cold", one, second)])
        figure, corner, relative = moves.largest_move(corners, rows, names)
        assert figure == "eye_height_mv"
        assert corner == ("fast_cold" if second is large else "tt")
        assert relative == pytest.approx(-0.5)


def test_figure_at_one_scale_only_fails():
    with pytest.raises(moves.MovesError, match="one scale only: bits"):
        moves.pair_table([("tt", {"errors": "0", "bits": "264"}, {"errors": "0"})])


def test_garbled_line_fails(tmp_path):
    with pytest.raises(moves.MovesError, match="line 2: not a figure"):
        moves.read_figures(write(tmp_path, "one.log", "errors = 0\neye_height_mv = abc\n"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(moves.MovesError, match="cannot read"):
        moves.read_figures(str(tmp_path / "none.log"))


def test_readme_section_replaced(tmp_path):
    readme = write(tmp_path, "README.md", f"before\n{moves.BEGIN}\nold\n{moves.END}\nafter\n")
    moves.replace_section(readme, f"{moves.BEGIN}\nnew\n{moves.END}")
    assert open(readme).read() == f"before\n{moves.BEGIN}\nnew\n{moves.END}\nafter\n"


def test_readme_without_section_fails(tmp_path):
    readme = write(tmp_path, "README.md", "no section\n")
    with pytest.raises(moves.MovesError, match="no single moves section"):
        moves.replace_section(readme, "text")


def test_main_on_logs(tmp_path, capsys):
    one = write(tmp_path, "one.log", "margin_left_ui = 0.2198\nbench_cpu_s = 1300.0\n")
    two = write(tmp_path, "two.log", "margin_left_ui = 0.2100\nbench_cpu_s = 1400.0\n")
    assert moves.main(["--pair", "model", "tt", one, two, "--one-name", "a", "--two-name", "b",
                       "--first-table", "13"]) == 0
    out = capsys.readouterr().out
    assert "model: largest move margin_left_ui at tt, -4.46 %" in out
    assert "| Figure (Table 13, model) | tt x1 | tt x2 | move |" in out
    assert "| margin_left_ui | 0.2198 | 0.2100 | -0.0098 |" in out
    assert moves.main(["--pair", "model", "tt", one, str(tmp_path / "none.log"),
                       "--one-name", "a", "--two-name", "b"]) == 1
