import gdstk
import pytest

from ldopy.layout_rules import main, load, uncovered_nplus, wide_spacing

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def drawn(tmp_path, boxes):
    library = gdstk.Library()
    cell = library.new_cell('case')
    for layer, x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    path = tmp_path / 'case.gds'
    library.write_gds(str(path))
    return str(path)


def tie(x):
    return [(ACTIV, x, 0, x + 1, 1), (PSD, x - 0.1, -0.1, x + 1.1, 1.1)]


# LU.B

@pytest.mark.parametrize("tie_x, nplus_x", [(0, 15), (15, 0)])
def test_nplus_within_reach_of_a_tie(tmp_path, tie_x, nplus_x):
    path = drawn(tmp_path, tie(tie_x) + [(ACTIV, nplus_x, 0, nplus_x + 2, 1)])
    assert sum(p.area() for p in uncovered_nplus(load(path))) == 0


@pytest.mark.parametrize("tie_x, nplus_x", [(0, 25), (25, 0)])
def test_nplus_out_of_reach_is_measured(tmp_path, tie_x, nplus_x):
    path = drawn(tmp_path, tie(tie_x) + [(ACTIV, nplus_x, 0, nplus_x + 2, 1)])
    uncovered = sum(p.area() for p in uncovered_nplus(load(path)))
    assert 0.5 < uncovered <= 2.0


def test_nplus_in_a_well_needs_no_substrate_tie(tmp_path):
    path = drawn(tmp_path, tie(0) + [(ACTIV, 40, 0, 42, 1), (NWELL, 39, -1, 43, 2)])
    assert uncovered_nplus(load(path)) == []


def test_no_tie_leaves_every_nplus_uncovered(tmp_path):
    path = drawn(tmp_path, [(ACTIV, 0, 0, 2, 1)])
    assert sum(p.area() for p in uncovered_nplus(load(path))) == pytest.approx(2.0)


# WIDE METAL

@pytest.mark.parametrize("gap, count", [(0.22, 1), (0.25, 0)])
def test_wide_metal2_space(tmp_path, gap, count):
    path = drawn(tmp_path, [(METAL2, 0, 0, 5, 0.5), (METAL2, 0, 0.5 + gap, 5, 0.7 + gap)])
    assert len(wide_spacing(load(path))) == count


@pytest.mark.parametrize("widths", [(0.2, 0.5), (0.5, 0.2)])
def test_wide_line_either_side(tmp_path, widths):
    lower, upper = widths
    path = drawn(tmp_path, [(METAL2, 0, 0, 5, lower), (METAL2, 0, lower + 0.22, 5, lower + 0.22 + upper)])
    assert len(wide_spacing(load(path))) == 1


def test_narrow_lines_keep_the_normal_space(tmp_path):
    path = drawn(tmp_path, [(METAL2, 0, 0, 5, 0.2), (METAL2, 0, 0.42, 5, 0.62)])
    assert wide_spacing(load(path)) == []


def test_short_run_is_allowed(tmp_path):
    path = drawn(tmp_path, [(METAL2, 0, 0, 5, 0.5), (METAL2, 2, 0.72, 2.6, 0.92)])
    assert wide_spacing(load(path)) == []


@pytest.mark.parametrize("gap, count", [(0.2, 1), (0.23, 0)])
def test_wide_metal1_space(tmp_path, gap, count):
    path = drawn(tmp_path, [(METAL1, 0, 0, 5, 0.35), (METAL1, 0, 0.35 + gap, 5, 0.55 + gap)])
    assert len(wide_spacing(load(path))) == count


def test_very_wide_lines_need_0_6_um(tmp_path):
    path = drawn(tmp_path, [(METAL2, 0, 0, 20, 12), (METAL2, 0, 12.5, 20, 24.5)])
    assert len(wide_spacing(load(path))) == 1


# INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(Exception):
        main(['layout_rules', str(tmp_path / 'none.gds')])


def test_empty_drawing_fails(tmp_path):
    path = drawn(tmp_path, [(METAL2, 0, 0, 5, 0.5)])
    assert main(['layout_rules', path]) == 1
