import subprocess
import sys

import klayout.db as db
import pytest

from tac8t.layout_rules import LayoutError, main, measure

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1, 1.2))]
# tie at the origin with 1 um of N+ beside it
SMALL_NMOS = TIE + [(ACTIV, (1, 0, 2, 1))]


def write_gds(folder, shapes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / "case.gds"
    layout.write(str(path))
    return str(path)


def figures(folder, shapes):
    return measure(write_gds(folder, shapes))[0]


def lines_with_neighbour(layer, width, gap, run, neighbour_width=0.2):
    return [
        (layer, (10, 0, 10 + width, run)),
        (layer, (10 + width + gap, 0, 10 + width + gap + neighbour_width, run)),
    ]


# LATCH-UP LU.b

def test_strip_far_end_beyond_limit(tmp_path):
    result = figures(tmp_path, TIE + [(ACTIV, (1, 0, 26, 1))])
    assert result["lu_b_max_um"] == pytest.approx(25.0, abs=0.05)
    assert result["lu_b_violations"] == 1


def test_tie_moved_to_middle(tmp_path):
    # pSD across the middle of the strip leaves 12 um of N+ on either side
    result = figures(tmp_path, [(ACTIV, (1, 0, 26, 1)), (PSD, (13, -0.2, 14, 1.2))])
    assert result["lu_b_max_um"] == pytest.approx(12.0, abs=0.05)
    assert result["lu_b_violations"] == 0


def test_diagonal_distance_is_euclidean(tmp_path):
    # far corner 9 um right and 12 um up from the tie corner
    result = figures(tmp_path, TIE + [(ACTIV, (1, 1, 10, 13))])
    assert result["lu_b_max_um"] == pytest.approx(15.0, abs=0.05)


def test_n_plus_inside_nwell_ignored(tmp_path):
    shapes = SMALL_NMOS + [(ACTIV, (60, 0, 61, 1)), (NWELL, (58, -2, 63, 3))]
    result = figures(tmp_path, shapes)
    assert result["lu_b_max_um"] == pytest.approx(1.0, abs=0.05)
    assert result["lu_b_violations"] == 0


def test_no_n_plus_fails(tmp_path):
    with pytest.raises(LayoutError, match="N\\+"):
        figures(tmp_path, TIE + [(METAL1, (0, 0, 1, 1))])


def test_no_tie_fails(tmp_path):
    with pytest.raises(LayoutError, match="tie"):
        figures(tmp_path, [(ACTIV, (0, 0, 5, 1))])


# WIDE-METAL SPACE

def test_metal1_wide_line_violation(tmp_path):
    result = figures(tmp_path, SMALL_NMOS + lines_with_neighbour(METAL1, 0.5, 0.20, 2))
    assert result["metal1_wide_lines"] == 1
    assert result["metal1_wide_space_um"] == pytest.approx(0.20, abs=1e-3)
    assert result["metal1_wide_violations"] == 1
    assert result["metal2_wide_violations"] == 0


def test_metal1_wide_line_clean_space(tmp_path):
    result = figures(tmp_path, SMALL_NMOS + lines_with_neighbour(METAL1, 0.5, 0.25, 2))
    assert result["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert result["metal1_wide_violations"] == 0


def test_metal1_short_run_clean(tmp_path):
    result = figures(tmp_path, SMALL_NMOS + lines_with_neighbour(METAL1, 0.5, 0.20, 0.8))
    assert result["metal1_wide_lines"] == 1
    assert "metal1_wide_space_um" not in result
    assert result["metal1_wide_violations"] == 0


def test_metal1_line_at_width_limit_is_not_wide(tmp_path):
    result = figures(tmp_path, SMALL_NMOS + lines_with_neighbour(METAL1, 0.3, 0.20, 2))
    assert result["metal1_wide_lines"] == 0
    assert "metal1_wide_space_um" not in result
    assert result["metal1_wide_violations"] == 0


def test_two_wide_lines_count_once(tmp_path):
    # A separation check against the wide part alone finds nothing here.
    shapes = SMALL_NMOS + lines_with_neighbour(METAL1, 0.5, 0.20, 2, neighbour_width=0.5)
    result = figures(tmp_path, shapes)
    assert result["metal1_wide_lines"] == 2
    assert result["metal1_wide_violations"] == 1


def test_shapes_in_placed_cells_are_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    line = layout.create_cell("line")
    line.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 0.5, 2))
    for layer, box in SMALL_NMOS:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x in (10, 10.7):
        top.insert(db.DCellInstArray(line.cell_index(), db.DTrans(db.DVector(x, 0))))
    path = tmp_path / "placed.gds"
    layout.write(str(path))

    result = measure(str(path))[0]
    assert result["metal1_wide_lines"] == 2
    assert result["metal1_wide_space_um"] == pytest.approx(0.20, abs=1e-3)
    assert result["metal1_wide_violations"] == 1


def test_metal2_uses_its_own_rule(tmp_path):
    # 0.23 um passes on Metal1 and fails on Metal2
    shapes = SMALL_NMOS + lines_with_neighbour(METAL2, 0.5, 0.23, 2) + [
        (METAL1, box) for _, box in lines_with_neighbour(METAL1, 0.5, 0.23, 2)
    ]
    result = figures(tmp_path, shapes)
    assert result["metal2_wide_space_um"] == pytest.approx(0.23, abs=1e-3)
    assert result["metal2_wide_violations"] == 1
    assert result["metal1_wide_violations"] == 0


def test_metal2_line_at_width_limit_is_not_wide(tmp_path):
    result = figures(tmp_path, SMALL_NMOS + lines_with_neighbour(METAL2, 0.39, 0.23, 2))
    assert result["metal2_wide_lines"] == 0
    assert result["metal2_wide_violations"] == 0


def test_metal3_very_wide_line(tmp_path):
    result = figures(tmp_path, SMALL_NMOS + lines_with_neighbour(METAL3, 12, 0.5, 12))
    assert result["metal3_wide_space_um"] == pytest.approx(0.5, abs=1e-3)
    assert result["metal3_wide_violations"] == 1


def test_topmetal2_long_wide_line(tmp_path):
    shapes = SMALL_NMOS + lines_with_neighbour(TOPMETAL2, 6, 4, 60, neighbour_width=2)
    result = figures(tmp_path, shapes)
    assert result["topmetal2_wide_space_um"] == pytest.approx(4.0, abs=1e-3)
    assert result["topmetal2_wide_violations"] == 1


# COMMAND LINE

def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "tac8t.layout_rules", *arguments], capture_output=True, text=True
    )


def test_command_prints_figures(tmp_path):
    path = write_gds(tmp_path, SMALL_NMOS + lines_with_neighbour(METAL1, 0.5, 0.20, 2), name="column")
    done = run(path, "column")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["metal1_wide_space_um"]) == pytest.approx(0.20, abs=1e-3)
    assert printed["lu_b_violations"] == "0"
    assert "metal2: no line wider than 0.39 um" in done.stderr


def test_missing_file_fails(tmp_path):
    done = run(str(tmp_path / "absent.gds"))
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a stream file\n")
    assert main(["layout_rules", str(path)]) != 0


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path, SMALL_NMOS)
    assert main(["layout_rules", path, "nokit_column"]) != 0


def test_layout_without_n_plus_exits_nonzero(tmp_path):
    path = write_gds(tmp_path, TIE)
    assert main(["layout_rules", path]) != 0
