# ==============================================================================
# test_layout_rules.py  known-answer tests of the layout rule margins
# ==============================================================================
import math
import pathlib
import sys

import klayout.db as db
import pytest

import printed

SCRIPT = pathlib.Path(__file__).parents[1] / "scripts" / "layout_rules.py"

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
IND       = (27, 0)
TOPMETAL2 = (134, 0)
BOUNDARY  = (189, 0)

# name, layer, space, wider than, run more than, neighbor width
RULES = [
    ("m1_e",   (8, 0),    0.22, 0.30, 1.0,  0.20),
    ("m1_f",   (8, 0),    0.60, 10.0, 10.0, 0.20),
    ("m2_e",   (10, 0),   0.24, 0.39, 1.0,  0.20),
    ("m2_f",   (10, 0),   0.60, 10.0, 10.0, 0.20),
    ("m3_e",   (30, 0),   0.24, 0.39, 1.0,  0.20),
    ("m3_f",   (30, 0),   0.60, 10.0, 10.0, 0.20),
    ("m4_e",   (50, 0),   0.24, 0.39, 1.0,  0.20),
    ("m4_f",   (50, 0),   0.60, 10.0, 10.0, 0.20),
    ("m5_e",   (67, 0),   0.24, 0.39, 1.0,  0.20),
    ("m5_f",   (67, 0),   0.60, 10.0, 10.0, 0.20),
    ("tm2_br", TOPMETAL2, 5.00, 5.0,  50.0, 2.00),
]
RULE_IDS = [rule[0] for rule in RULES]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rules(path):
    return printed.run([sys.executable, str(SCRIPT), str(path)])


def measure(tmp_path, shapes):
    return run_rules(write_gds(tmp_path / "case.gds", shapes))


def margin_name(rule):
    return f"{rule}_space_margin_um"


def assert_not_judged(figures, result, rule):
    assert margin_name(rule) not in figures
    assert f"{margin_name(rule)}: none" in result.stdout


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_tie_at_19_um_passes(tmp_path):
    figures, result = measure(tmp_path, nplus(0, 0, 1, 1) + tie(19, -5, 20, 6))
    assert figures["lu_b_margin_um"] == pytest.approx(1.0, abs=0.01)
    assert result.returncode == 0


def test_tie_at_21_um_fails(tmp_path):
    figures, result = measure(tmp_path, nplus(0, 0, 1, 1) + tie(21, -5, 22, 6))
    assert figures["lu_b_margin_um"] == pytest.approx(-1.0, abs=0.01)
    assert result.returncode == 1


def test_tie_reach_is_taken_to_the_far_end_of_the_area(tmp_path):
    # near end 6 um from the tie, far end 18 um
    figures, _ = measure(tmp_path, nplus(0, 0, 12, 1) + tie(-7, -5, -6, 6))
    assert figures["lu_b_margin_um"] == pytest.approx(2.0, abs=0.01)


def test_tie_reach_is_euclidean(tmp_path):
    # the far N+ corner sits 11.4 um across and 15.2 um up from the tie corner
    figures, _ = measure(tmp_path, nplus(0, 0, 1, 1) + tie(11.4, 15.2, 12.4, 16.2))
    assert figures["lu_b_margin_um"] == pytest.approx(1.0, abs=0.01)


def test_wells_decide_what_is_judged(tmp_path):
    # a P+ area in an N-well is no tie, and N+ in an N-well is not judged
    shapes = nplus(0, 0, 1, 1) + tie(21, -5, 22, 6) + tie(5, 0, 6, 1)
    shapes += [(NWELL, (4, -1, 7, 2))]
    shapes += nplus(100, 0, 101, 1) + [(NWELL, (99, -1, 102, 2))]
    figures, _ = measure(tmp_path, shapes)
    assert figures["lu_b_margin_um"] == pytest.approx(-1.0, abs=0.01)


def test_area_without_any_tie_fails(tmp_path):
    figures, result = measure(tmp_path, nplus(0, 0, 1, 1))
    assert figures["lu_b_margin_um"] == -math.inf
    assert result.returncode == 1


def test_layout_without_n_plus_is_not_judged(tmp_path):
    figures, result = measure(tmp_path, tie(0, 0, 1, 1))
    assert "lu_b_margin_um" not in figures
    assert "lu_b_margin_um: none" in result.stdout


# ------------------------------------------------------------------------------
# Wide-metal space
# ------------------------------------------------------------------------------
def pair(layer, width, neighbor, gap, length, overlap=None):
    """A wide line along x and a neighbor above it, facing over `overlap`."""
    overlap = length if overlap is None else overlap
    start = length - overlap
    wide = (layer, (0, 0, length, width))
    other = (layer, (start, width + gap, start + length, width + gap + neighbor))
    return wide, other


@pytest.mark.parametrize("order", ["wide first", "neighbor first"])
@pytest.mark.parametrize("offset", [-0.01, 0.01], ids=["under", "over"])
@pytest.mark.parametrize("rule, layer, space, width, run, neighbor", RULES, ids=RULE_IDS)
def test_space_beside_a_wide_line(tmp_path, rule, layer, space, width, run,
                                  neighbor, offset, order):
    shapes = list(pair(layer, width + 0.5, neighbor, space + offset, run + 5))
    if order == "neighbor first":
        shapes.reverse()
    figures, _ = measure(tmp_path, shapes)
    assert figures[margin_name(rule)] == pytest.approx(offset, abs=0.002)


@pytest.mark.parametrize("change, judged", [(-0.01, False), (0.0, False), (0.01, True)],
                         ids=["narrower", "at", "wider"])
@pytest.mark.parametrize("rule, layer, space, width, run, neighbor", RULES, ids=RULE_IDS)
def test_width_threshold(tmp_path, rule, layer, space, width, run, neighbor,
                         change, judged):
    figures, result = measure(tmp_path, pair(layer, width + change, neighbor,
                                             space - 0.01, run + 5))
    if judged:
        assert figures[margin_name(rule)] == pytest.approx(-0.01, abs=0.002)
    else:
        assert_not_judged(figures, result, rule)


@pytest.mark.parametrize("change, judged", [(-0.01, False), (0.0, False), (0.01, True)],
                         ids=["shorter", "at", "longer"])
@pytest.mark.parametrize("rule, layer, space, width, run, neighbor", RULES, ids=RULE_IDS)
def test_run_threshold(tmp_path, rule, layer, space, width, run, neighbor,
                       change, judged):
    figures, result = measure(tmp_path, pair(layer, width + 0.5, neighbor,
                                             space - 0.01, run + 10, run + change))
    if judged:
        assert figures[margin_name(rule)] == pytest.approx(-0.01, abs=0.002)
    else:
        assert_not_judged(figures, result, rule)


def test_wide_and_long_line_needs_0_6_um(tmp_path):
    figures, result = measure(tmp_path, pair((8, 0), 10.5, 0.2, 0.5, 15))
    assert figures["m1_f_space_margin_um"] == pytest.approx(-0.10, abs=0.002)
    assert figures["m1_e_space_margin_um"] == pytest.approx(0.28, abs=0.002)
    assert result.returncode == 1


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]], ids=str)
def test_least_space_is_taken_on_either_side(tmp_path, order):
    lines = [
        ((8, 0), (0, 0.8 + 0.25, 5, 1.25)),
        ((8, 0), (0, 0, 5, 0.8)),
        ((8, 0), (0, -0.21 - 0.2, 5, -0.21)),
    ]
    figures, _ = measure(tmp_path, [lines[index] for index in order])
    assert figures["m1_e_space_margin_um"] == pytest.approx(-0.01, abs=0.002)


def test_narrow_lines_are_not_judged(tmp_path):
    # two narrow lines 0.18 um apart, the wide line 0.25 um from them
    shapes = [
        ((8, 0), (0, 0, 5, 0.8)),
        ((8, 0), (0, 1.05, 5, 1.25)),
        ((8, 0), (0, 1.43, 5, 1.63)),
    ]
    figures, _ = measure(tmp_path, shapes)
    assert figures["m1_e_space_margin_um"] == pytest.approx(0.03, abs=0.002)


def test_inductor_topmetal2_is_not_a_wide_line(tmp_path):
    wide, other = pair(TOPMETAL2, 6.0, 2.0, 4.0, 60)
    figures, result = measure(tmp_path, [wide, other, (IND, (-1, -1, 61, 6.5))])
    assert_not_judged(figures, result, "tm2_br")


# ------------------------------------------------------------------------------
# Tiled arrays
# ------------------------------------------------------------------------------
def measure_tiled(tmp_path, shapes, columns, rows):
    path = write_gds(tmp_path / "cell.gds", shapes)
    return printed.run([sys.executable, str(SCRIPT), str(path), "--tile", str(columns), str(rows)])


def test_tiled_cells_abut_at_the_boundary(tmp_path):
    # a wide line at the right edge meets the next cell's narrow line 0.2 um away
    shapes = [(BOUNDARY, (0, 0, 10, 10)), ((8, 0), (9.3, 0, 9.8, 5)), ((8, 0), (0, 0, 0.1, 5))]
    figures, result = measure_tiled(tmp_path, shapes, 2, 1)
    assert figures["m1_e_space_margin_um"] == pytest.approx(-0.02, abs=0.002)
    assert result.returncode == 1

    alone, _ = measure(tmp_path, shapes)
    assert alone["m1_e_space_margin_um"] == pytest.approx(8.98, abs=0.002)


def test_tiled_array_keeps_the_tie_reach_of_one_cell(tmp_path):
    # the top row has no tie above it, so the far end of its N+ sets the reach
    shapes = [(BOUNDARY, (0, 0, 10, 10))] + tie(0, 0, 10, 0.3) + nplus(2, 8, 3, 9)
    figures, result = measure_tiled(tmp_path, shapes, 3, 3)
    assert figures["lu_b_margin_um"] == pytest.approx(20 - 8.7, abs=0.01)
    assert result.returncode == 0


def test_tiled_cell_without_a_tie_fails(tmp_path):
    figures, result = measure_tiled(tmp_path, [(BOUNDARY, (0, 0, 10, 10))] + nplus(2, 8, 3, 9), 3, 3)
    assert figures["lu_b_margin_um"] == -math.inf
    assert result.returncode == 1


def test_tiling_without_a_boundary_fails(tmp_path):
    _, result = measure_tiled(tmp_path, nplus(0, 0, 1, 1) + tie(2, 0, 3, 1), 2, 2)
    assert result.returncode == 2
    assert "no prBoundary" in result.stderr


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    _, result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read layout" in result.stderr
    assert "absent.gds" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    _, result = run_rules(path)
    assert result.returncode != 0
    assert "cannot read layout" in result.stderr


def test_truncated_file_fails(tmp_path):
    path = write_gds(tmp_path / "whole.gds", pair((8, 0), 0.8, 0.2, 0.21, 5))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    _, result = run_rules(path)
    assert result.returncode != 0
    assert "cannot read layout" in result.stderr
