import argparse
import math
import sys
import traceback

import gdstk
import numpy as np

# KIT LAYERS
# Drawing layers from the kit's layer map. Pins, fillers and labels are left out, as the kit's own
# deck leaves them out of these rules.
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ["Activ", "pSD", "Metal1"]

# RULES
LU_B_MAX = 20.0                       # um from any N+ point outside NWell to a substrate tie


class Spacing:
    def __init__(self, name, layer, width, run, space, exclude=None):
        self.name = name
        self.layer = layer
        self.width = width            # a line wider than this, um
        self.run = run                # over a parallel run longer than this, um
        self.space = space            # needs at least this space, um
        self.exclude = exclude        # layer where the wide part is not taken


SPACINGS = [Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22), Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACINGS += [Spacing(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                 Spacing(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACINGS.append(Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, exclude="IND"))

# Spacings are searched up to this multiple of the rule's space; beyond it 'none' is printed.
SEARCH = 2.0
PRECISION = 1e-4                      # um, grid of the polygon operations
TILE = 10.0                           # um, side of the tiles that the spacing search walks
STEP = 1e-4                           # um, end of the LU.b bisection
ROUND_TOLERANCE = 1e-3                # gdstk's setting for round joins, about 0.05 nm of error at 60 um


class LayoutError(Exception):
    pass


def merge(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def subtract(polygons, others):
    if not others:
        return list(polygons)
    return gdstk.boolean(polygons, others, "not", precision=PRECISION)


def intersect(polygons, others):
    if not polygons or not others:
        return []
    return gdstk.boolean(polygons, others, "and", precision=PRECISION)


def bounds(polygons):
    points = np.vstack([polygon.points for polygon in polygons])
    return points.min(axis=0), points.max(axis=0)


def centre(polygons):
    low, high = bounds(polygons)
    return (low + high) / 2


def read_layout(path, top):
    """Flattened drawing shapes of the top cell, by layer name, in um."""
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise LayoutError(f"can't read {path}: {error}") from error
    cells = {cell.name: cell for cell in library.cells}
    if top is None:
        tops = library.top_level()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0].name
    if top not in cells:
        raise LayoutError(f"{path} has no cell {top}")

    shapes = {name: [] for name in LAYERS}
    keys = {key: name for name, key in LAYERS.items()}
    for polygon in cells[top].get_polygons():
        name = keys.get((polygon.layer, polygon.datatype))
        if name:
            shapes[name].append(polygon)
    missing = [name for name in REQUIRED if not shapes[name]]
    if missing:
        found = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in missing)
        raise LayoutError(f"{top} in {path} has no shapes on {found}")
    return top, shapes


# LU.B
# The kit's PWell is every place outside NWell and PWell.block. An N+ area is Activ under neither pSD
# nor nSD.block, and a substrate tie is Activ under pSD, both in that PWell. The kit's deck flags
# only an N+ area that lies wholly beyond 20 um, so the distance is taken here from every point.

def latchup_regions(shapes):
    outside = shapes["NWell"] + shapes["PWell.block"]
    nplus = subtract(subtract(shapes["Activ"], shapes["pSD"] + shapes["nSD.block"]), outside)
    ties = subtract(intersect(shapes["Activ"], shapes["pSD"]), outside)
    return merge(nplus), merge(ties)


def farthest_from_ties(nplus, ties):
    """Largest distance in um from a point of nplus to the nearest tie, and a place near that point.

    The ties are grown by round offsets and the distance is bisected until no N+ is left outside
    them. The round joins are chords inside the true circle, so the figure errs high by under 1 nm.
    """
    if not ties:
        return math.inf, centre(nplus)
    low_corner, high_corner = bounds(nplus + ties)
    low, high = 0.0, float(np.hypot(*(high_corner - low_corner)))
    far = nplus
    while high - low > STEP:
        middle = (low + high) / 2
        grown = gdstk.offset(ties, middle, join="round", tolerance=ROUND_TOLERANCE,
                             precision=PRECISION, use_union=True)
        rest = subtract(far, grown)
        if rest:
            low, far = middle, rest
        else:
            high = middle
    return high, centre(far)


# WIDE-METAL SPACING
# A pair is an edge of the wide part facing an edge of any shape of the layer across empty space.
# The kit's rules hold where at least one line is wide, so the other edge may be narrow.
# The kit's deck misses the space between two lines that are both wide, because KLayout's shielding
# drops an edge pair when the same edge lies on both of the layers compared.

def edges(polygons):
    """Start points, unit directions, lengths and outward normals of every edge."""
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        following = np.roll(points, -1, axis=0)
        signed_area = np.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]) / 2
        if signed_area < 0:
            points, following = following[::-1], points[::-1]
        starts.append(points)
        ends.append(following)
    starts, ends = np.vstack(starts), np.vstack(ends)
    vectors = ends - starts
    lengths = np.hypot(vectors[:, 0], vectors[:, 1])
    keep = lengths > PRECISION
    starts, vectors, lengths = starts[keep], vectors[keep], lengths[keep]
    directions = vectors / lengths[:, None]
    normals = np.column_stack([directions[:, 1], -directions[:, 0]])
    return starts, directions, lengths, normals


def facing_pairs(wide, metal, reach, overlap):
    """Antiparallel edges that face each other closer than reach and overlap by more than overlap,
    as (wide edge, metal edge, space, run start, run end), the run along the wide edge."""
    a_start, a_dir, a_len, a_normal = edges(wide)
    b_start, b_dir, b_len, _ = edges(metal)
    a_end = a_start + a_dir * a_len[:, None]
    b_end = b_start + b_dir * b_len[:, None]
    b_low, b_high = np.minimum(b_start, b_end), np.maximum(b_start, b_end)

    # Wide edges are taken a tile at a time against the metal edges near that tile only.
    tiles = np.floor(np.minimum(a_start, a_end) / TILE).astype(int)
    _, tile_of = np.unique(tiles, axis=0, return_inverse=True)
    pairs = []
    for tile in range(tile_of.max() + 1):
        members = np.nonzero(tile_of.ravel() == tile)[0]
        for rows in np.array_split(members, -(-len(members) // 256)):
            low = np.minimum(a_start[rows], a_end[rows]).min(axis=0) - reach
            high = np.maximum(a_start[rows], a_end[rows]).max(axis=0) + reach
            near = np.nonzero(np.all((b_low < high) & (b_high > low), axis=1))[0]
            normal_offset = np.sum(a_start[rows] * a_normal[rows], axis=1)[:, None]
            along_offset = np.sum(a_start[rows] * a_dir[rows], axis=1)[:, None]
            antiparallel = a_dir[rows] @ b_dir[near].T < -1 + 1e-9
            space = a_normal[rows] @ b_start[near].T - normal_offset
            t_start = a_dir[rows] @ b_start[near].T - along_offset
            t_end = a_dir[rows] @ b_end[near].T - along_offset
            run_start = np.maximum(np.minimum(t_start, t_end), 0)
            run_end = np.minimum(np.maximum(t_start, t_end), a_len[rows, None])
            found = (antiparallel & (space > PRECISION) & (space < reach)
                     & (run_end - run_start > overlap))
            for i, j in zip(*np.nonzero(found)):
                pairs.append((rows[i], near[j], space[i, j], run_start[i, j], run_end[i, j]))
    return pairs, (a_start, a_dir, a_normal)


def free_run(start, direction, normal, space, run_start, run_end, metal, boxes):
    """Longest stretch of [run_start, run_end] along the wide edge whose view across the space is
    not blocked by metal, and its middle."""
    corners = [start + direction * run_start, start + direction * run_end]
    corners += [corners[1] + normal * space, corners[0] + normal * space]
    gap = gdstk.Polygon(corners)
    low, high = np.min(corners, axis=0), np.max(corners, axis=0)
    near = np.all((boxes[:, 0] < high) & (boxes[:, 1] > low), axis=1)
    blocked = []
    for piece in intersect([gap], [metal[k] for k in np.nonzero(near)[0]]):
        if piece.area() > PRECISION ** 2:
            along = (piece.points - start) @ direction
            blocked.append((along.min(), along.max()))

    best, where, position = 0.0, None, run_start
    for block_start, block_end in sorted(blocked) + [(run_end, run_end)]:
        if block_start - position > best:
            best = block_start - position
            where = (position + block_start) / 2
        position = max(position, block_end)
    return best, where


def closest_wide_space(metal, rule, exclude=()):
    """Smallest space in um from a part of metal wider than the rule's width to any metal, over a
    free parallel run longer than the rule's run, and its place; None when there is none under the
    search limit."""
    metal = merge(metal)
    core = gdstk.offset(subtract(metal, exclude), -rule.width / 2, join="miter", precision=PRECISION)
    wide = gdstk.offset(core, rule.width / 2, join="miter", precision=PRECISION) if core else []
    if not wide:
        return None, None

    pairs, (a_start, a_dir, a_normal) = facing_pairs(wide, metal, SEARCH * rule.space, rule.run)
    boxes = np.array([polygon.bounding_box() for polygon in metal])
    best, place = None, None
    for i, _, space, run_start, run_end in sorted(pairs, key=lambda pair: pair[2]):
        if best is not None and space > best:
            break
        run, middle = free_run(a_start[i], a_dir[i], a_normal[i], space, run_start, run_end, metal, boxes)
        if run > rule.run + 1e-6:
            best = space
            place = a_start[i] + a_dir[i] * middle + a_normal[i] * space / 2
    return best, place


# REPORT

def measure(shapes):
    """Lines to print and whether any rule is broken."""
    lines, broken = [], False

    nplus, ties = latchup_regions(shapes)
    if not nplus:
        lines.append(f"LU.b = none (no N+ area outside NWell), max {LU_B_MAX:g} um")
    elif not ties:
        lines.append(f"LU.b = inf (no substrate tie), max {LU_B_MAX:g} um: violation")
        broken = True
    else:
        distance, (x, y) = farthest_from_ties(nplus, ties)
        distance = round(distance, 3)
        verdict = ""
        if distance > LU_B_MAX:
            verdict, broken = ": violation", True
        lines.append(f"LU.b = {distance:.3f} um at ({x:.3f}, {y:.3f}), max {LU_B_MAX:g} um{verdict}")

    for rule in SPACINGS:
        limit = f"min {rule.space:g} um, wider than {rule.width:g} um over {rule.run:g} um"
        if not shapes[rule.layer]:
            lines.append(f"{rule.name} = none (no {rule.layer} shapes), {limit}")
            continue
        exclude = shapes[rule.exclude] if rule.exclude else []
        space, place = closest_wide_space(shapes[rule.layer], rule, exclude)
        if space is None:
            lines.append(f"{rule.name} = none under {SEARCH * rule.space:g} um, {limit}")
            continue
        space = round(space, 3)
        verdict = ""
        if space < rule.space:
            verdict, broken = ": violation", True
        lines.append(f"{rule.name} = {space:.3f} um at ({place[0]:.3f}, {place[1]:.3f}), {limit}{verdict}")
    return lines, broken


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top-level cell)")
    args = parser.parse_args(argv)
    try:
        top, shapes = read_layout(args.gds, args.top)
        lines, broken = measure(shapes)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception:
        traceback.print_exc()
        return 2
    print(f"{top} in {args.gds}")
    for line in lines:
        print(line)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
