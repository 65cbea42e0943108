# Latch-up and wide-metal rules

import sys
from pathlib import Path

import gdstk
import numpy

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# (space, wider than, run above) for each metal
WIDE_RULES = {"Metal1": [(0.22, 0.3, 1.0), (0.6, 10.0, 10.0)],
              "TopMetal2": [(5.0, 5.0, 50.0)]}
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES[name] = [(0.24, 0.39, 1.0), (0.6, 10.0, 10.0)]
TIE_REACH = 20.0
SAMPLE = 0.5
GRID = 0.001


def shapes(cell, layer):
    return cell.get_polygons(layer=layer[0], datatype=layer[1])


def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=GRID) if polygons else []


def sample_points(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    xs = numpy.append(numpy.arange(x0, x1, SAMPLE), x1)
    ys = numpy.append(numpy.arange(y0, y1, SAMPLE), y1)
    grid = numpy.array([(x, y) for x in xs for y in ys])
    inside = numpy.array(gdstk.inside(grid, [polygon]), dtype=bool) if len(grid) else []
    points = numpy.vstack([grid[inside], polygon.points]) if inside.any() else polygon.points
    return points


def check_latchup(cell):
    """Every point of N+ active outside the wells within reach of a contacted substrate tie."""
    activ, psd, nwell, contacts = (shapes(cell, layer) for layer in (ACTIV, PSD, NWELL, CONT))
    outside = gdstk.boolean(activ, nwell, "not", precision=GRID)
    nplus = gdstk.boolean(outside, psd, "not", precision=GRID)
    pplus = gdstk.boolean(outside, psd, "and", precision=GRID)
    ties = [polygon for polygon in pplus if any(polygon.contain_any(*contact.points) for contact in contacts)]
    print(f"LU.b: {len(nplus)} N+ areas outside the wells, {len(ties)} substrate ties")
    if not ties:
        return [("LU.b", "no substrate tie", None)] if nplus else []
    boxes = numpy.array([[*polygon.bounding_box()[0], *polygon.bounding_box()[1]] for polygon in ties])

    # sample each area and take every point's distance to the nearest tie
    worst, where, failures = 0.0, None, []
    for polygon in nplus:
        points = sample_points(polygon)
        dx = numpy.maximum(numpy.maximum(boxes[None, :, 0] - points[:, None, 0], points[:, None, 0] - boxes[None, :, 2]), 0)
        dy = numpy.maximum(numpy.maximum(boxes[None, :, 1] - points[:, None, 1], points[:, None, 1] - boxes[None, :, 3]), 0)
        distance = numpy.hypot(dx, dy).min(axis=1)
        far = distance.argmax()
        if distance[far] > worst:
            worst, where = distance[far], tuple(points[far])
        if distance[far] > TIE_REACH:
            failures.append(("LU.b", f"{distance[far]:.2f} um from a tie", tuple(points[far])))
    if where:
        print(f"LU.b: farthest N+ point is {worst:.2f} um from a tie at ({where[0]:.2f}, {where[1]:.2f}), limit {TIE_REACH} um")
    return failures


def wide_parts(polygons, width):
    """The parts of merged metal wider than width: an opening by half of it."""
    half = width / 2 + GRID
    shrunk = gdstk.offset(polygons, -half, join="miter", precision=GRID)
    return gdstk.offset(shrunk, half, join="miter", precision=GRID) if shrunk else []


def overlaps(a, b, margin):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return ax0 - margin < bx1 and bx0 < ax1 + margin and ay0 - margin < by1 and by0 < ay1 + margin


def check_wide(cell, name, layer):
    polygons = merged(shapes(cell, layer))
    boxes = [polygon.bounding_box() for polygon in polygons]
    failures = []
    for space, width, run in WIDE_RULES[name]:
        count, found = 0, 0
        for index, polygon in enumerate(polygons):
            if min(boxes[index][1][0] - boxes[index][0][0], boxes[index][1][1] - boxes[index][0][1]) <= width:
                continue
            wide = wide_parts([polygon], width)
            count += len(wide)
            for part in wide:
                halo = gdstk.offset([part], space - GRID, join="miter", precision=GRID)
                others = [other for at, other in enumerate(polygons) if at != index and overlaps(boxes[at], part.bounding_box(), space)]
                near = gdstk.boolean(halo, others, "and", precision=GRID) if others else []

                # count a neighbour where it runs along the wide line for more than the run
                for piece in near:
                    (x0, y0), (x1, y1) = piece.bounding_box()
                    if max(x1 - x0, y1 - y0) > run:
                        found += 1
                        failures.append((f"{name} wide", f"under {space} um beside a line wider than {width} um", (x0, y0)))
        print(f"{name}: {len(polygons)} shapes, {count} parts wider than {width} um, {found} neighbours under {space} um over a run above {run} um")
    return failures


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    path = Path(arguments[0] if arguments else "build/gds/sense_column.gds")
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path}: top cell {cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um")

    # flatten once for all checks
    flat = cell.copy(cell.name + "_flat").flatten()
    failures = check_latchup(flat)
    for name, layer in METALS.items():
        failures += check_wide(flat, name, layer)

    for rule, text, point in failures:
        place = f" at ({point[0]:.2f}, {point[1]:.2f})" if point else ""
        print(f"violation {rule}: {text}{place}")
    print(f"{len(failures)} violations")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
