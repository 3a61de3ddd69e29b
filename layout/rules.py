import argparse
import sys
from bisect import bisect_left, bisect_right
from collections import defaultdict
from pathlib import Path

import gdstk
import numpy

# GDS LAYERS
# Derived layers follow the kit's DRC deck: pwell, nactiv, pactiv, ptap and nact_fet in the
# common derivations of ihp-sg13g2.drc, LU.b in rule_decks/feol/7_2_latchup.drc, M1.e and M1.f in
# rule_decks/beol/5_16_metal1.drc, Mn.e and Mn.f in 5_17_metaln.drc, TM2.bR in 5_25_topmetal2.drc.
LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "DigiSub": (60, 0), "IND": (27, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
LU_B_DISTANCE = 20.0
TOLERANCE = 0.001  # um, one database unit

# rule, layer, width, run, space in um; width and run must be exceeded, space must be met
WIDE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
WIDE_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]


class InputError(RuntimeError):
    pass


# READING
def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != b"\x00\x06\x00\x02":
            raise InputError("not a GDS file (no HEADER record at the start)")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError) as error:
        raise InputError(f"cannot read the GDS ({error})") from None
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise InputError(f"no cell {cell_name}, the file holds "
                             f"{sorted(cell.name for cell in library.cells)}")
        return cells[0]
    tops = library.top_level()
    if len(tops) != 1:
        raise InputError(f"{len(tops)} top cells {sorted(cell.name for cell in tops)}, "
                         "name one with --cell")
    return tops[0]


def polygons(cell, name):
    layer, datatype = LAYERS[name]
    return cell.get_polygons(layer=layer, datatype=datatype)


# LU.B
# The kit flags an N+ polygon only when no part of it comes within 20 um of a tie
# (not_interacting). We require every point of it to be within reach, so the check is stricter.
# As in the kit, N+ is Activ without pSD, and neither ThickGateOx nor a resistor marker excludes it.
def distances(points, shapes):
    if not shapes:
        return numpy.full(len(points), numpy.inf)
    starts = numpy.concatenate([shape.points for shape in shapes])
    along = numpy.concatenate([numpy.roll(shape.points, -1, axis=0) for shape in shapes]) - starts
    length = numpy.maximum((along ** 2).sum(axis=1), 1e-30)
    nearest = numpy.empty(len(points))
    for first in range(0, len(points), 500):
        chunk = points[first:first + 500, None, :]
        fraction = numpy.clip(((chunk - starts) * along).sum(axis=2) / length, 0, 1)
        gap = chunk - (starts + fraction[..., None] * along)
        nearest[first:first + 500] = numpy.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def farthest(piece, ties):
    """Sample the corners, the edges and the inside of an uncovered piece, since the point
    farthest from the ties often lies on an edge between two ties."""
    points = piece.points
    samples = [points]
    for start, end in zip(points, numpy.roll(points, -1, axis=0)):
        count = int(min(numpy.ceil(numpy.hypot(*(end - start)) / 0.05), 2000))
        samples.append(start + (end - start) * numpy.linspace(0, 1, count, endpoint=False)[:, None])
    (left, bottom), (right, top) = piece.bounding_box()
    step = max(0.05, numpy.sqrt(piece.area() / 2000))
    columns = numpy.arange(left + step / 2, right, step)
    rows = numpy.arange(bottom + step / 2, top, step)
    grid = numpy.stack(numpy.meshgrid(columns, rows), axis=-1).reshape(-1, 2)
    if len(grid):
        samples.append(grid[numpy.array(gdstk.inside(grid, [piece]), dtype=bool)])
    candidates = numpy.concatenate(samples)
    reach = distances(candidates, ties)
    best = int(numpy.argmax(reach))
    return candidates[best], float(reach[best])


def lu_b(cell):
    activ = polygons(cell, "Activ")
    if not activ:
        raise InputError("no shapes on Activ, LU.b cannot be measured")
    (left, bottom), (right, top) = cell.bounding_box()
    digisub = polygons(cell, "DigiSub")
    digisub_gap = gdstk.boolean(digisub, gdstk.offset(digisub, -TOLERANCE, use_union=True), "not")
    outside = polygons(cell, "NWell") + polygons(cell, "PWell.block") + digisub_gap
    pwell = gdstk.boolean(gdstk.rectangle((left, bottom), (right, top)), outside, "not")

    nactiv = gdstk.boolean(activ, polygons(cell, "pSD") + polygons(cell, "nSD.block"), "not")
    nplus = gdstk.boolean(nactiv, pwell, "and")
    ties = gdstk.boolean(gdstk.boolean(activ, polygons(cell, "pSD"), "and"), pwell, "and")

    # Grow by one database unit more than the rule, so that the round join's chords never leave
    # a sliver at exactly 20 um, which the rule allows.
    grown = gdstk.offset(ties, LU_B_DISTANCE + TOLERANCE, join="round", tolerance=2000,
                         use_union=True)
    violations = []
    for piece in gdstk.boolean(nplus, grown, "not"):
        point, far = farthest(piece, ties)
        violations.append(("LU.b", "Activ", point, far, LU_B_DISTANCE,
                           f"uncovered {piece.area():.3f} um2"))
    scope = (f"N+ areas {len(nplus)} ({sum(piece.area() for piece in nplus):.1f} um2), "
             f"substrate ties {len(ties)}")
    return violations, scope


# WIDE-LINE SPACE
def nanometres(shapes):
    return [numpy.rint(shape.points * 1000).astype(numpy.int64) for shape in shapes]


def check_manhattan(shapes, layer):
    for points in nanometres(shapes):
        steps = numpy.roll(points, -1, axis=0) - points
        slanted = (steps[:, 0] != 0) & (steps[:, 1] != 0)
        if slanted.any():
            x, y = points[numpy.argmax(slanted)] / 1000
            raise InputError(f"{layer} has a non-Manhattan edge at ({x:.3f}, {y:.3f}) um, "
                             "the wide-line space check takes Manhattan shapes only")


def boundary(shapes):
    """Return {axis: {position: [(low, high, side)]}} in nm, side +1 where the outside lies
    toward larger coordinates. Opposite edges on the same line cancel, which removes the slits
    that gdstk uses to join holes to their outline."""
    raw = {0: defaultdict(list), 1: defaultdict(list)}
    for points in nanometres(shapes):
        following = numpy.roll(points, -1, axis=0)
        twice_area = int((points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1]).sum())
        turn = 1 if twice_area > 0 else -1
        for (x0, y0), (x1, y1) in zip(points.tolist(), following.tolist()):
            if x0 == x1 and y0 != y1:
                raw[0][x0].append((min(y0, y1), max(y0, y1), turn if y1 > y0 else -turn))
            elif y0 == y1 and x0 != x1:
                raw[1][y0].append((min(x0, x1), max(x0, x1), -turn if x1 > x0 else turn))
    edges = {0: {}, 1: {}}
    for axis in (0, 1):
        for position, pieces in raw[axis].items():
            steps = defaultdict(int)
            for low, high, side in pieces:
                steps[low] += side
                steps[high] -= side
            merged, level, start = [], 0, None
            for coordinate in sorted(steps):
                new_level = level + steps[coordinate]
                if new_level != level:
                    if level:
                        merged.append((start, coordinate, level))
                    start = coordinate
                level = new_level
            joined = []
            for low, high, side in merged:
                if joined and joined[-1][1] == low and joined[-1][2] == side:
                    joined[-1] = (joined[-1][0], high, side)
                else:
                    joined.append((low, high, side))
            edges[axis][position] = joined
    return edges


def sided(pieces, side):
    return [(low, high) for low, high, edge_side in pieces if edge_side == side]


def overlap(first, second):
    result = []
    for low, high in first:
        for other_low, other_high in second:
            if min(high, other_high) > max(low, other_low):
                result.append((max(low, other_low), min(high, other_high)))
    return result


def subtract(intervals, cuts):
    for cut_low, cut_high in cuts:
        kept = []
        for low, high in intervals:
            if cut_high <= low or cut_low >= high:
                kept.append((low, high))
                continue
            if low < cut_low:
                kept.append((low, cut_low))
            if cut_high < high:
                kept.append((cut_high, high))
        intervals = kept
    return intervals


def facing_pairs(lines, wide, run, space):
    """Yield (near, far, low, high) in nm for every stretch longer than run where a wide edge on
    one line faces metal on a line nearer than space, with nothing in between."""
    positions = {side: sorted(position for position, pieces in lines.items() if sided(pieces, side))
                 for side in (1, -1)}
    for position, pieces in wide.items():
        for side in (1, -1):
            exposed = overlap(sided(pieces, side), sided(lines.get(position, []), side))
            if not exposed:
                continue
            others = positions[-side]
            if side > 0:
                candidates = others[bisect_right(others, position):bisect_left(others, position + space)]
            else:
                candidates = others[bisect_right(others, position - space):bisect_left(others, position)]
            for facing in candidates:
                across = overlap(exposed, sided(lines[facing], -side))
                shields = [interval for shield in candidates
                           if (shield - position) * side < (facing - position) * side
                           for interval in sided(lines[shield], -side)]
                for low, high in subtract(across, shields):
                    if high - low > run:
                        yield (*sorted((position, facing)), low, high)


def wide_space(cell):
    shapes = {layer: polygons(cell, layer) for layer in WIDE_LAYERS}
    if not any(shapes.values()):
        raise InputError(f"no shapes on {', '.join(WIDE_LAYERS)}, "
                         "the wide-line space cannot be measured")
    for layer, found in shapes.items():
        check_manhattan(found, layer)
    merged = {layer: gdstk.boolean(found, [], "or") for layer, found in shapes.items() if found}
    edges = {layer: boundary(found) for layer, found in merged.items()}
    inductor = polygons(cell, "IND")

    violations = []
    for rule, layer, width, run, space in WIDE_RULES:
        if layer not in merged:
            continue
        source = merged[layer]
        if layer == "TopMetal2":
            source = gdstk.boolean(source, inductor, "not")
        # A line exactly at the width erodes to nothing, so only wider lines stay wide.
        half = width / 2
        wide = boundary(gdstk.offset(gdstk.offset(source, -half, use_union=True), half, use_union=True))

        # Two wide lines find the same pair from both sides, so pairs are kept in a set.
        found = set()
        for axis in (0, 1):
            pairs = facing_pairs(edges[layer][axis], wide[axis], round(run * 1000), round(space * 1000))
            found.update((axis, *pair) for pair in pairs)
        for axis, near, far, low, high in sorted(found):
            middle = ((near + far) / 2000, (low + high) / 2000)
            location = middle if axis == 0 else middle[::-1]
            violations.append((rule, layer, location, (far - near) / 1000, space,
                               f"run {(high - low) / 1000:.3f} um, wide above {width:g} um"))
    return violations, ", ".join(f"{layer} ({len(found)} shapes)" for layer, found in merged.items())


# REPORT
RULES = {"lu_b": lu_b, "wide_space": wide_space}


def report(name, rule, violations, scope):
    print(f"{name} {rule} measured on {scope}")
    for check, layer, (x, y), measured, limit, note in violations:
        if measured == float("inf"):
            value = "no substrate tie"
        else:
            value = f"{measured:.3f} um {'>' if check == 'LU.b' else '<'} {limit:g} um"
        print(f"{name} {check} {layer} at ({x:.3f}, {y:.3f}) um: {value}, {note}")
    print(f"{name} {rule} violations = {len(violations)}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m layout.rules",
        description="Measure LU.b (N+ active outside NWell within 20 um of a substrate tie) and the "
                    "wide-line space rules of Metal1 to Metal5 and TopMetal2 on flattened GDS cells. "
                    "Exit status 1 on any violation, 2 on bad input.")
    parser.add_argument("gds", nargs="+", help="GDS files")
    parser.add_argument("--cell", help="cell to check (default the single top cell)")
    parser.add_argument("--rule", action="append", choices=sorted(RULES),
                        help="rule to measure, repeatable (default both)")
    arguments = parser.parse_args(argv)

    status = 0
    for path in arguments.gds:
        try:
            cell = load(path, arguments.cell)
            results = [(rule, RULES[rule](cell)) for rule in arguments.rule or sorted(RULES)]
        except InputError as error:
            print(f"rules: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        name = Path(path).stem
        for rule, (violations, scope) in results:
            report(name, rule, violations, scope)
            if violations and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
