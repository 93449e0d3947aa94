#!/usr/bin/env python3
import argparse
import math
import os
import sys

import gdstk
import numpy as np

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LATCHUP_LIMIT = 20.0

# (width above, run above, space) for every wide-line rule of a layer
WIDE_RULES = {
    "metal1": ((8, 0), [(0.3, 0.0, 0.22)]),
    "metal2": ((10, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal3": ((30, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal4": ((50, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "metal5": ((67, 0), [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    "topmetal2": ((134, 0), [(5.0, 50.0, 5.0)]),
}

EPSILON = 1e-6


class LayoutError(Exception):
    pass


def load_shapes(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(path, unit=1e-6)
    except (OSError, ValueError, RuntimeError) as error:
        raise LayoutError(f"{path}: not a readable GDS file ({error})")

    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        cells = library.top_level()
        if len(cells) != 1:
            names = ", ".join(cell.name for cell in cells) or "none"
            raise LayoutError(f"{path}: top cells {names}; name one with --cell")

    shapes = {}
    for polygon in cells[0].get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    return shapes


def merged(*layers):
    polygons = [polygon for layer in layers for polygon in layer]
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


# lu.b

def latchup(shapes):
    wells = merged(shapes.get(NWELL, []), shapes.get(PWELL_BLOCK, []))
    activ = merged(shapes.get(ACTIV, []))
    psd = merged(shapes.get(PSD, []))
    not_n_plus = merged(psd, shapes.get(NSD_BLOCK, []))

    n_plus = gdstk.boolean(gdstk.boolean(activ, not_n_plus, "not"), wells, "not")
    ties = gdstk.boolean(gdstk.boolean(activ, psd, "and"), wells, "not")

    def grown(distance):
        return gdstk.offset(ties, distance, join="round", tolerance=1e-3)

    def beyond(polygons, reach):
        return area(gdstk.boolean(polygons, reach, "not")) > EPSILON

    if not n_plus:
        return 0, 0.0, 0
    if not ties:
        return len(n_plus), math.inf, len(n_plus)

    # bisect on the grown ties, so that the worst point of any shape is found
    corners = np.vstack([polygon.bounding_box() for polygon in n_plus + ties])
    low, high = 0.0, float(np.linalg.norm(corners.max(axis=0) - corners.min(axis=0)))
    while high - low > 1e-4:
        middle = 0.5 * (low + high)
        if beyond(n_plus, grown(middle)):
            low = middle
        else:
            high = middle

    reach = grown(LATCHUP_LIMIT)
    violations = sum(beyond([shape], reach) for shape in n_plus)
    return len(n_plus), high, violations


# wide-line spacing

def edges(polygons):
    starts, ends = [], []
    for polygon in polygons:
        points = polygon.points
        if polygon.area() <= 0:
            continue
        signed = np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
        if signed < 0:
            points = points[::-1]
        starts.append(points)
        ends.append(np.roll(points, -1, axis=0))
    if not starts:
        return np.empty((0, 2)), np.empty((0, 2))
    return np.vstack(starts), np.vstack(ends)


def facing_gaps(wide, metal, run):
    metal_starts, metal_ends = edges(metal)
    metal_vectors = metal_ends - metal_starts
    metal_lengths = np.linalg.norm(metal_vectors, axis=1)
    gaps = []
    for start, end in zip(*edges(wide)):
        length = np.linalg.norm(end - start)
        if length < EPSILON:
            continue
        along = (end - start) / length
        normal = np.array([along[1], -along[0]])

        opposite = metal_vectors @ along < -(1 - 1e-9) * metal_lengths
        space = (metal_starts - start) @ normal
        first = (metal_ends - start) @ along
        last = (metal_starts - start) @ along
        low = np.maximum(first, 0.0)
        high = np.minimum(last, length)
        found = opposite & (space > EPSILON) & (high - low > run + EPSILON)

        for gap, lower, upper in zip(space[found], low[found], high[found]):
            near = start + along * lower
            far = start + along * upper
            corners = (near, far, far + normal * gap, near + normal * gap)
            gaps.append((float(gap), corners))
    gaps.sort(key=lambda item: item[0])
    return gaps


def is_clear(corners, metal, boxes):
    rectangle = gdstk.Polygon(corners)
    (left, bottom), (right, top) = rectangle.bounding_box()
    touching = (boxes[:, 0] < right) & (boxes[:, 2] > left) & (boxes[:, 1] < top) & (boxes[:, 3] > bottom)
    nearby = [metal[index] for index in np.flatnonzero(touching)]
    return area(gdstk.boolean(rectangle, nearby, "and")) < EPSILON


def wide_spacing(polygons, rules):
    metal = merged(polygons)
    if not metal:
        return 0, None
    boxes = np.array([np.ravel(polygon.bounding_box()) for polygon in metal])

    violations = set()
    smallest = None
    for width, run, space in rules:
        wide = gdstk.offset(gdstk.offset(metal, -width / 2, join="miter"), width / 2, join="miter")
        for gap, corners in facing_gaps(wide, metal, run):
            if gap >= space and smallest is not None and gap >= smallest:
                break
            if not is_clear(corners, metal, boxes):
                continue
            smallest = gap if smallest is None else min(smallest, gap)
            if gap < space - EPSILON:
                violations.add(tuple(sorted(tuple(np.round(point, 4)) for point in corners)))
    return len(violations), smallest


def measure(shapes):
    judged = [ACTIV] + [layer for layer, _ in WIDE_RULES.values()]
    if not any(shapes.get(layer) for layer in judged):
        raise LayoutError("no Activ or metal shapes to judge")

    areas, worst, latchup_violations = latchup(shapes)
    figures = {"lub_nplus_areas": areas, "lub_worst_um": worst, "lub_violations": latchup_violations}
    for name, (layer, rules) in WIDE_RULES.items():
        count, smallest = wide_spacing(shapes.get(layer, []), rules)
        figures[f"{name}_wide_violations"] = count
        figures[f"{name}_wide_min_space_um"] = smallest
    return figures


def violated(figures):
    return any(value for name, value in figures.items() if name.endswith("_violations"))


def formatted(value):
    if value is None:
        return "none"
    if isinstance(value, float):
        return f"{value:.3f}"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS file.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(load_shapes(arguments.gds, arguments.cell))
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {formatted(value)}")
    return 1 if violated(figures) else 0


if __name__ == "__main__":
    sys.exit(main())
