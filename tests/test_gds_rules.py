import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from ldopy import gds_rules

ROOT = Path(__file__).resolve().parents[1]


def box(layer, x0, y0, x1, y1):
    return (layer, x0, y0, x1, y1)


# A tie beside a small N+ area far from everything else keeps LU.b quiet in the metal cases.
QUIET = [box("Activ", -50, 0, -49, 1), box("Activ", -48, 0, -47, 1), box("pSD", -48.5, -0.5, -46.5, 1.5)]


def write(folder, shapes, name="case.gds", top="top"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = gds_rules.LAYERS[layer]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = folder / name
    library.write_gds(str(path))
    return path


def figures(capsys, path, top="top"):
    """Exit code and figures by rule name (None for 'none', inf for no tie)."""
    code = gds_rules.main([str(path), "--top", top])
    values = {}
    for line in capsys.readouterr().out.splitlines()[1:]:
        name, rest = line.split(" = ", 1)
        word = rest.split()[0]
        values[name] = None if word == "none" else float(word)
    return code, values


def nplus_and_tie(gap, nplus_x=0.0):
    """A 1 um square of N+ at nplus_x and a tie of 1 um by 1 um whose near edge is gap away to the
    right, so the farthest N+ point lies gap + 1 um from the tie."""
    tie = nplus_x + 1 + gap
    return [box("Activ", nplus_x, 0, nplus_x + 1, 1), box("Activ", tie, 0, tie + 1, 1),
            box("pSD", tie - 0.3, -0.3, tie + 1.3, 1.3), box("Metal1", 0, 5, 0.2, 5.2)]


def wide_pair(layer, width, space, run, x=0.0):
    """Two lines of the given width side by side, one above the other, overlapping by run."""
    return [box(layer, x, 0, x + run, width), box(layer, x, width + space, x + run, 2 * width + space)]


# LU.B

def test_tie_within_reach(tmp_path, capsys):
    code, values = figures(capsys, write(tmp_path, nplus_and_tie(18)))
    assert values["LU.b"] == pytest.approx(19.0, abs=1e-3)
    assert code == 0


def test_tie_out_of_reach(tmp_path, capsys):
    code, values = figures(capsys, write(tmp_path, nplus_and_tie(20)))
    assert values["LU.b"] == pytest.approx(21.0, abs=1e-3)
    assert code == 1


def test_distance_is_euclidean(tmp_path, capsys):
    # N+ corner at (0, 0) and the tie's nearest corner at (12, 16) put the far N+ corner at
    # (-1, -1), 13 and 17 um away in x and y
    shapes = [box("Activ", -1, -1, 0, 0), box("Activ", 12, 16, 13, 17), box("pSD", 12, 16, 13, 17),
              box("Metal1", 0, 5, 0.2, 5.2)]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["LU.b"] == pytest.approx(math.hypot(13, 17), abs=1e-3)
    assert code == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farthest_area(tmp_path, capsys, order):
    near = nplus_and_tie(11, nplus_x=7)[:1]
    shapes = (nplus_and_tie(18) + near)[::order]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["LU.b"] == pytest.approx(19.0, abs=1e-3)
    assert code == 0


@pytest.mark.parametrize("cover", ["NWell", "PWell.block", "nSD.block"])
def test_covered_active_is_exempt(tmp_path, capsys, cover):
    shapes = nplus_and_tie(5) + [box("Activ", -40, 0, -39, 1), box(cover, -41, -1, -38, 2)]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["LU.b"] == pytest.approx(6.0, abs=1e-3)
    assert code == 0


def test_pplus_in_nwell_is_no_tie(tmp_path, capsys):
    shapes = nplus_and_tie(18) + [box("Activ", 3, 0, 4, 1), box("pSD", 3, 0, 4, 1), box("NWell", 2, -1, 5, 2)]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["LU.b"] == pytest.approx(19.0, abs=1e-3)
    assert code == 0


def test_farthest_point_inside_the_area(tmp_path, capsys):
    # a 30 um square of N+ in a tie ring 1 um away is farthest from it at its centre, 16 um in
    ring = [box("Activ", -3, -3, 33, -1), box("Activ", -3, 31, 33, 33), box("Activ", -3, -1, -1, 31),
            box("Activ", 31, -1, 33, 31), box("pSD", -3.5, -3.5, 33.5, -0.5), box("pSD", -3.5, 30.5, 33.5, 33.5),
            box("pSD", -3.5, -0.5, -0.5, 30.5), box("pSD", 30.5, -0.5, 33.5, 30.5)]
    shapes = ring + [box("Activ", 0, 0, 30, 30), box("Metal1", 0, 40, 0.2, 40.2)]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["LU.b"] == pytest.approx(16.0, abs=1e-3)
    assert code == 0
    gds_rules.main([str(tmp_path / "case.gds")])
    assert "LU.b = 16.000 um at (15.000, 15.000)" in capsys.readouterr().out


def test_references_and_arrays_are_flattened(tmp_path, capsys):
    # three 1 um N+ squares at x = 0, 10 and 20 from one array, and a tie placed by a rotated
    # reference whose near edge is 4 um right of the last square
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    device = library.new_cell("device")
    device.add(gdstk.rectangle((0, 0), (1, 1), layer=1))
    tie = library.new_cell("tie")
    tie.add(gdstk.rectangle((0, -1), (1, 0), layer=1), gdstk.rectangle((0, -1), (1, 0), layer=14))
    top = library.new_cell("top")
    top.add(gdstk.Reference(device, (0, 0), columns=3, rows=1, spacing=(10, 0)))
    top.add(gdstk.Reference(tie, (25, 0), rotation=math.pi / 2))
    top.add(gdstk.rectangle((0, 5), (0.2, 5.2), layer=8))
    path = tmp_path / "hierarchy.gds"
    library.write_gds(str(path))
    code, values = figures(capsys, path)
    assert values["LU.b"] == pytest.approx(25.0, abs=1e-3)
    assert code == 1


def test_nplus_without_tie_fails(tmp_path, capsys):
    shapes = [box("Activ", 0, 0, 1, 1), box("pSD", 10, 10, 11, 11), box("Metal1", 0, 5, 0.2, 5.2)]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["LU.b"] == math.inf
    assert code == 1


# WIDE METAL

@pytest.mark.parametrize("space, code", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, capsys, space, code):
    shapes = QUIET + wide_pair("Metal1", 0.5, space, 2.0)
    result, values = figures(capsys, write(tmp_path, shapes))
    assert values["M1.e"] == pytest.approx(space, abs=1e-3)
    assert values["M1.f"] is None
    assert result == code
    gds_rules.main([str(tmp_path / "case.gds")])
    assert f"M1.e = {space:.3f} um at (1.000, {0.5 + space / 2:.3f})" in capsys.readouterr().out


def test_metal1_short_run_is_exempt(tmp_path, capsys):
    shapes = QUIET + wide_pair("Metal1", 0.5, 0.21, 0.9)
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["M1.e"] is None
    assert code == 0


def test_metal1_narrow_lines_are_exempt(tmp_path, capsys):
    # 0.3 um is the width limit itself, which is not wider than it
    shapes = QUIET + wide_pair("Metal1", 0.3, 0.21, 5.0) + wide_pair("Metal1", 0.2, 0.21, 5.0, x=10)
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["M1.e"] is None
    assert code == 0


def test_metal1_one_wide_line_is_enough(tmp_path, capsys):
    shapes = QUIET + [box("Metal1", 0, 0, 2, 0.5), box("Metal1", 0, 0.71, 2, 0.91)]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["M1.e"] == pytest.approx(0.21, abs=1e-3)
    assert code == 1


@pytest.mark.parametrize("space, code", [(0.59, 1), (0.61, 0)])
def test_metal1_ten_micron_space(tmp_path, capsys, space, code):
    shapes = QUIET + wide_pair("Metal1", 11.0, space, 12.0)
    result, values = figures(capsys, write(tmp_path, shapes))
    assert values["M1.f"] == pytest.approx(space, abs=1e-3)
    assert values["M1.e"] is None           # beyond its search limit of 0.44 um
    assert result == code


@pytest.mark.parametrize("space, code", [(0.23, 1), (0.25, 0)])
def test_metal3_wide_space(tmp_path, capsys, space, code):
    shapes = QUIET + [box("Metal1", 0, 5, 0.2, 5.2)] + wide_pair("Metal3", 0.5, space, 2.0)
    result, values = figures(capsys, write(tmp_path, shapes))
    assert values["M3.e"] == pytest.approx(space, abs=1e-3)
    assert values["M1.e"] is None
    assert values["M2.e"] is None
    assert result == code


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_takes_the_closest_pair(tmp_path, capsys, order):
    pairs = wide_pair("Metal3", 0.5, 0.25, 2.0) + wide_pair("Metal3", 0.5, 0.23, 2.0, x=5)
    shapes = QUIET + [box("Metal1", 0, 5, 0.2, 5.2)] + pairs[::order]
    code, values = figures(capsys, write(tmp_path, shapes))
    assert values["M3.e"] == pytest.approx(0.23, abs=1e-3)
    assert code == 1


@pytest.mark.parametrize("space, code", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_space(tmp_path, capsys, space, code):
    shapes = QUIET + [box("Metal1", 0, 5, 0.2, 5.2)] + wide_pair("TopMetal2", 6.0, space, 60.0)
    result, values = figures(capsys, write(tmp_path, shapes))
    assert values["TM2.bR"] == pytest.approx(space, abs=1e-3)
    assert result == code


def test_plate_with_a_hole(tmp_path, capsys):
    # The merged plate comes back from the polygon union with a cut line into its hole. The cut's
    # two sides face each other through metal and must not count as a space.
    ring = [box("Metal1", 0, 0, 20, 7.5), box("Metal1", 0, 12.5, 20, 20),
            box("Metal1", 0, 7.5, 7.5, 12.5), box("Metal1", 12.5, 7.5, 20, 12.5)]
    bar = [box("Metal1", 7.8, 7.8, 12.2, 8.3)]
    code, values = figures(capsys, write(tmp_path, QUIET + ring))
    assert values["M1.e"] is None
    assert code == 0
    code, values = figures(capsys, write(tmp_path, QUIET + ring + bar, name="bar.gds"))
    assert values["M1.e"] == pytest.approx(0.3, abs=1e-3)
    assert code == 0


def test_piece_between_lines_splits_the_run(tmp_path, capsys):
    # A 0.5 um piece in the middle of a 12 um run leaves two 5.75 um runs, both under 10 um.
    plate = [box("Metal1", 0, 0, 12, 11), box("Metal1", 0, 12, 12, 12.2)]
    piece = [box("Metal1", 5.75, 11.4, 6.25, 11.6)]
    code, values = figures(capsys, write(tmp_path, QUIET + plate))
    assert values["M1.f"] == pytest.approx(1.0, abs=1e-3)
    assert code == 0
    code, values = figures(capsys, write(tmp_path, QUIET + plate + piece, name="piece.gds"))
    assert values["M1.f"] is None
    assert values["M1.e"] is None
    assert code == 0


# BAD INPUT

def test_missing_layer_fails(tmp_path, capsys):
    shapes = [box("Activ", 0, 0, 1, 1), box("Metal1", 0, 5, 0.2, 5.2)]
    assert gds_rules.main([str(write(tmp_path, shapes)), "--top", "top"]) == 2
    assert "pSD 14/0" in capsys.readouterr().err


def test_missing_top_cell_fails(tmp_path, capsys):
    path = write(tmp_path, nplus_and_tie(5))
    assert gds_rules.main([str(path), "--top", "ldo_core"]) == 2
    assert "no cell ldo_core" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    assert gds_rules.main([str(path), "--top", "top"]) == 2
    assert gds_rules.main([str(tmp_path / "absent.gds"), "--top", "top"]) == 2


def test_internal_error_fails(tmp_path, monkeypatch):
    def broken(*args, **kwargs):
        raise RuntimeError("boolean failed")
    monkeypatch.setattr(gds_rules.gdstk, "boolean", broken)
    assert gds_rules.main([str(write(tmp_path, nplus_and_tie(5))), "--top", "top"]) == 2


def test_command_line(tmp_path):
    path = write(tmp_path, QUIET + wide_pair("Metal1", 0.5, 0.21, 2.0))
    result = subprocess.run([sys.executable, "-m", "ldopy.gds_rules", str(path), "--top", "top"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "M1.e = 0.210 um" in result.stdout
    assert "violation" in result.stdout
