import math

import klayout.db as kdb
import pytest

from layout import rules

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def layout_with(boxes):
    """A one-cell layout from (layer, x1, y1, x2, y2) boxes in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return layout, cell


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def nplus(x, y):
    return [(ACTIV, x, y, x + 1, y + 1)]


# LATCH-UP
@pytest.mark.parametrize("reach, passes", [(19.995, True), (20.005, False)])
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("tie_first", [True, False])
def test_tie_distance_just_inside_and_outside_the_limit(reach, passes, side, tie_first):
    # The tie spans x = 0 to 1 and the N+ box is 1 um wide, its far edge reach um from the tie.
    area = nplus(reach, 0) if side == "right" else nplus(-reach, 0)
    boxes = tie(0, 0) + area if tie_first else area + tie(0, 0)
    layout, cell = layout_with(boxes)
    distance, beyond = rules.tie_distance(layout, cell)
    assert distance == pytest.approx(reach, abs=0.011)
    assert (beyond == []) is passes


def test_farthest_area_sets_the_figure_in_either_order():
    near_then_far = tie(0, 0) + nplus(5, 0) + nplus(30, 0)
    far_then_near = tie(0, 0) + nplus(30, 0) + nplus(5, 0)
    for boxes in (near_then_far, far_then_near):
        layout, cell = layout_with(boxes)
        distance, beyond = rules.tie_distance(layout, cell)
        assert distance == pytest.approx(30, abs=0.05)
        assert len(beyond) == 1


def test_diagonal_distance_is_euclidean():
    # 15 um right and 15 um up: 21.2 um, over the limit though each offset is under it.
    layout, cell = layout_with(tie(0, 0) + [(ACTIV, 15.5, 15.5, 16, 16)])
    distance, beyond = rules.tie_distance(layout, cell)
    assert distance == pytest.approx(math.hypot(15, 15), abs=0.05)
    assert beyond


def test_nplus_in_a_well_and_p_taps_in_a_well_do_not_count():
    boxes = nplus(40, 0) + [(NWELL, 39, -1, 42, 2)] + tie(60, 0) + [(NWELL, 59, -1, 62, 2)] + tie(0, 0)
    layout, cell = layout_with(boxes)
    assert rules.tie_distance(layout, cell) == (None, [])
    layout, cell = layout_with(nplus(0, 0) + tie(3, 0) + [(NWELL, 2, -1, 5, 2)])
    distance, beyond = rules.tie_distance(layout, cell)
    assert distance == math.inf and beyond


# WIDE-LINE SPACING
GRID = 0.005

# layer, wider than, space, parallel run above, narrow line width, rule (um)
LIMITS = [
    (METAL1, 0.30, 0.22, 1.0, 0.16, "M1.e"),
    (METAL2, 0.39, 0.24, 1.0, 0.20, "M2.e"),
    (METAL5, 0.39, 0.24, 1.0, 0.20, "M5.e"),
    (METAL1, 10.0, 0.60, 10.0, 0.16, "M1.f"),
    (METAL3, 10.0, 0.60, 10.0, 0.20, "M3.f"),
    (TOPMETAL2, 5.0, 5.0, 50.0, 2.0, "TM2.bR"),
]


def two_lines(layer, width, space, run, other_width, wide_on_top=False):
    """A wide line and a narrow one of equal length run, space apart."""
    if wide_on_top:
        return [(layer, 0, 0, run, other_width), (layer, 0, other_width + space, run, other_width + space + width)]
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other_width)]


@pytest.mark.parametrize("layer, wider, space, run, other, rule", LIMITS)
@pytest.mark.parametrize("wide_on_top", [False, True])
def test_space_just_under_the_limit_fails(layer, wider, space, run, other, rule, wide_on_top):
    boxes = two_lines(layer, wider + GRID, space - GRID, run + GRID, other, wide_on_top)
    for order in (boxes, boxes[::-1]):
        layout, cell = layout_with(order)
        found = rules.wide_spacing(layout, cell)
        assert {name for name, _, _ in found} == {rule}
        assert min(value for _, value, _ in found) == pytest.approx(space - GRID, abs=0.0005)


@pytest.mark.parametrize("layer, wider, space, run, other, rule", LIMITS)
@pytest.mark.parametrize("at_limit", ["width", "space", "run"])
@pytest.mark.parametrize("wide_on_top", [False, True])
def test_each_value_at_its_limit_passes(layer, wider, space, run, other, rule, at_limit, wide_on_top):
    width = wider if at_limit == "width" else wider + GRID
    gap = space if at_limit == "space" else space - GRID
    length = run if at_limit == "run" else run + GRID
    boxes = two_lines(layer, width, gap, length, other, wide_on_top)
    for order in (boxes, boxes[::-1]):
        layout, cell = layout_with(order)
        assert rules.wide_spacing(layout, cell) == []


def test_wide_part_of_a_line_counts():
    # A 0.2 um Metal2 line widened to 0.5 um over 2 um, 0.22 um from a neighbour along that part.
    boxes = [(METAL2, 0, 0, 10, 0.2), (METAL2, 4, 0, 6, 0.5), (METAL2, 0, 0.72, 10, 0.92)]
    layout, cell = layout_with(boxes)
    found = rules.wide_spacing(layout, cell)
    assert [(name, round(value, 3)) for name, value, _ in found] == [("M2.e", 0.22)]


def test_closest_pair_reported_in_either_order():
    close = [(METAL2, 0, 0, 2, 0.5), (METAL2, 0, 0.7, 2, 0.9)]         # 0.20 um
    far = [(METAL2, 5, 0, 7, 0.5), (METAL2, 5, 0.73, 7, 0.93)]         # 0.23 um
    for boxes in (close + far, far + close):
        layout, cell = layout_with(boxes)
        spaces = sorted(space for _, space, _ in rules.wide_spacing(layout, cell))
        assert spaces == pytest.approx([0.20, 0.23], abs=0.002)


# INPUT
def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(rules.RuleError, match="no such layout"):
        rules.load(str(tmp_path / "none.gds"))


def test_garbled_file_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x05not a stream at all")
    with pytest.raises(rules.RuleError, match="cannot read"):
        rules.load(str(path))


def test_missing_cell_is_an_error(tmp_path):
    layout, _ = layout_with(tie(0, 0))
    path = tmp_path / "one.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="no cell ota"):
        rules.load(str(path), "ota")


def test_command_line_exit_codes(tmp_path, capsys):
    good, _ = layout_with(tie(0, 0) + nplus(5, 0))
    bad, _ = layout_with(tie(0, 0) + nplus(25, 0))
    good.write(str(tmp_path / "good.gds"))
    bad.write(str(tmp_path / "bad.gds"))
    assert rules.main([str(tmp_path / "good.gds")]) == 0
    assert rules.main([str(tmp_path / "bad.gds")]) == 1
    assert "LU.b" in capsys.readouterr().out
    assert rules.main([str(tmp_path / "none.gds")]) == 2
