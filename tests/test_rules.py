import math

import klayout.db as kdb
import pytest

from layout import rules

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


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
@pytest.mark.parametrize("gap, passes", [(18.9, True), (19.9, False), (20.5, False)])
def test_tie_distance_against_the_limit(gap, passes):
    # The far corner of the N+ box lies gap + 1 um from the tie's near edge.
    layout, cell = layout_with(tie(0, 0) + nplus(1 + gap, 0))
    distance, beyond = rules.tie_distance(layout, cell)
    assert distance == pytest.approx(gap + 1, abs=0.05)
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
def two_lines(layer, width, space, run, other_width=0.2):
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other_width)]


@pytest.mark.parametrize("layer, width, space, run, rule", [
    (METAL1, 0.40, 0.20, 2.0, "M1.e"),
    (METAL2, 0.40, 0.22, 2.0, "M2.e"),
    (METAL3, 10.5, 0.50, 12.0, "M3.f"),
    (TOPMETAL2, 6.0, 4.0, 60.0, "TM2.bR"),
])
def test_space_beside_a_wide_line_fails(layer, width, space, run, rule):
    layout, cell = layout_with(two_lines(layer, width, space, run, other_width=2.0 if layer == TOPMETAL2 else 0.2))
    found = rules.wide_spacing(layout, cell)
    assert rule in {name for name, _, _ in found}
    assert min(space_found for name, space_found, _ in found if name == rule) == pytest.approx(space, abs=0.002)


@pytest.mark.parametrize("layer, width, space, run", [
    (METAL1, 0.40, 0.23, 2.0),      # space met
    (METAL1, 0.30, 0.20, 2.0),      # not wider than 0.3 um
    (METAL1, 0.40, 0.20, 0.9),      # run under 1 um
    (METAL2, 0.39, 0.22, 2.0),      # not wider than 0.39 um
    (METAL2, 0.40, 0.25, 2.0),
    (METAL3, 10.5, 0.65, 12.0),
    (METAL3, 10.5, 0.50, 9.0),      # run under 10 um, and 0.5 um meets 0.24 um
    (TOPMETAL2, 6.0, 5.1, 60.0),
    (TOPMETAL2, 6.0, 4.0, 40.0),    # run under 50 um
])
def test_space_beside_a_wide_line_passes(layer, width, space, run):
    layout, cell = layout_with(two_lines(layer, width, space, run, other_width=2.0 if layer == TOPMETAL2 else 0.2))
    assert rules.wide_spacing(layout, cell) == []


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
