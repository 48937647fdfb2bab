import sys

import gdstk

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {'Metal1': (8, 0), 'Metal2': (10, 0), 'Metal3': (30, 0), 'Metal4': (50, 0), 'Metal5': (67, 0)}
TIE_REACH = 20.0

# (layer names, width over which the rule applies, parallel run over which it applies, space)
WIDE_RULES = [
    (['Metal1'], 0.3, 1.0, 0.22),
    (['Metal2', 'Metal3', 'Metal4', 'Metal5'], 0.39, 1.0, 0.24),
    (list(METALS), 10.0, 10.0, 0.6),
]


def load(path, cell_name=None):
    library = gdstk.read_gds(path)
    tops = library.top_level()
    top = next(c for c in tops if c.name == cell_name) if cell_name else tops[0]
    shapes = {}
    for polygon in top.get_polygons(include_paths=True):
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def merged(polygons):
    return gdstk.boolean(polygons, [], 'or') if polygons else []


def area(polygons):
    return sum(p.area() for p in polygons)


def uncovered_nplus(shapes):
    """N+ active outside any well that lies farther than 20 um from a substrate tie (LU.b)."""
    activ, psd, nwell = (shapes.get(layer, []) for layer in (ACTIV, PSD, NWELL))
    nplus = gdstk.boolean(activ, psd + nwell, 'not')
    ties = gdstk.boolean(gdstk.boolean(activ, psd, 'and'), nwell, 'not')
    if not nplus:
        return []
    if not ties:
        return nplus
    reach = gdstk.offset(ties, TIE_REACH, join='round', tolerance=0.01)
    return gdstk.boolean(nplus, reach, 'not')


def wide_spacing(shapes):
    """Pairs of separate shapes closer than the wide-metal space, as (layer, x, y, gap run)."""
    found, pairs = [], set()
    for names, width, run, space in WIDE_RULES:
        for name in names:
            pieces = merged(shapes.get(METALS[name], []))
            boxes = [p.bounding_box() for p in pieces]
            for i, piece in enumerate(pieces):
                core = gdstk.offset(piece, -width / 2 - 0.001)
                if not core:
                    continue
                wide = gdstk.offset(core, width / 2 + 0.001)
                zone = gdstk.offset(wide, space - 0.001)
                (x0, y0), (x1, y1) = boxes[i]
                for j, other in enumerate(pieces):
                    (u0, v0), (u1, v1) = boxes[j]
                    if j == i or (name, space, min(i, j), max(i, j)) in pairs or u0 > x1 + space or u1 < x0 - space or v0 > y1 + space or v1 < y0 - space:
                        continue
                    overlap = gdstk.boolean(zone, other, 'and')
                    for part in overlap:
                        (a0, b0), (a1, b1) = part.bounding_box()
                        if max(a1 - a0, b1 - b0) > run and (name, space, min(i, j), max(i, j)) not in pairs:
                            pairs.add((name, space, min(i, j), max(i, j)))
                            found.append((name, round(a0, 3), round(b0, 3), round(max(a1 - a0, b1 - b0), 3)))
    return found


def main(argv):
    if len(argv) < 2:
        print('usage: python3 -m ldopy.layout_rules GDS [CELL]', file=sys.stderr)
        return 2
    shapes = load(argv[1], argv[2] if len(argv) > 2 else None)
    if ACTIV not in shapes:
        print(f'{argv[1]}: no active area, nothing drawn', file=sys.stderr)
        return 1
    lonely = uncovered_nplus(shapes)
    crowded = wide_spacing(shapes)
    print(f'lu_b_uncovered_um2 = {area(lonely):.3f}')
    print(f'wide_metal_space_violations = {len(crowded)}')
    for name, x, y, length in crowded[:20]:
        print(f'  {name} at ({x}, {y}), run {length} um')
    return 1 if lonely or crowded else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
