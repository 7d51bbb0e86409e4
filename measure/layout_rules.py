#!/usr/bin/env python3
"""Latch-up distance and wide-metal space of a drawn cell."""
import argparse
import math
import sys

import numpy
import scipy.spatial

import klayout.db as kdb

import ngdata
from ngdata import DataError


# SG13G2 layers, (layer, datatype)
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b: any part of N+ active outside a well within this of a substrate tie, um
LATCHUP_UM = 20.0

# space beside a wide line: (wider than, over a run above, space), um
WIDE_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}

# sampling of areas and tie outlines, um
GRID_UM = 0.05
# neighbours looked for beside a wide line, as a multiple of its rule
SEARCH_FACTOR = 4.0


def load(path, cell_name):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise DataError(f"{path}: cannot read: {error}") from None
    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise DataError(f"{path}: {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    else:
        cell = layout.cell(cell_name)
        if cell is None:
            raise DataError(f"{path}: no cell {cell_name!r}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def outline_points(polygons, dbu, step):
    """Points every 'step' um along every edge of the polygons, in um."""
    points = []
    for polygon in polygons.each():
        for edge in polygon.each_edge():
            x1, y1, x2, y2 = (value * dbu for value in (edge.x1, edge.y1, edge.x2, edge.y2))
            count = max(int(math.ceil(math.hypot(x2 - x1, y2 - y1) / step)), 1)
            share = numpy.arange(count + 1) / count
            points.append(numpy.column_stack([x1 + share * (x2 - x1), y1 + share * (y2 - y1)]))
    return numpy.concatenate(points) if points else numpy.empty((0, 2))


def area_points(polygons, dbu, step):
    """Grid points inside the polygons, in um, and their outlines, so that thin
    shapes count; the area is cut into trapezoids (boxes, where it is Manhattan)."""
    points = [outline_points(polygons, dbu, step)]
    for piece in polygons.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        xs = numpy.arange(box.left, box.right + 1, step / dbu)
        ys = numpy.arange(box.bottom, box.top + 1, step / dbu)
        grid = numpy.array(numpy.meshgrid(xs, ys)).reshape(2, -1).T
        if not piece.is_box():
            grid = numpy.array([point for point in grid if piece.inside(kdb.Point(*map(round, point)))])
            if len(grid) == 0:
                continue
        points.append(grid * dbu)
    return numpy.concatenate(points)


def latchup(layout, cell, report):
    """Farthest point of N+ active outside a well from a contacted substrate tie, um."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    if activ.is_empty():
        raise DataError("no Activ shapes; is this an SG13G2 layout?")
    ntype = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(cont)
    report(f"N+ active outside wells: {ntype.count()} shapes; substrate ties: {ties.count()} shapes")
    if ntype.is_empty():
        return None
    if ties.is_empty():
        raise DataError("N+ active outside a well but no substrate tie")
    tree = scipy.spatial.cKDTree(outline_points(ties, dbu, GRID_UM / 2))
    samples = area_points(ntype, dbu, GRID_UM)
    distance, _ = tree.query(samples)
    worst = int(numpy.argmax(distance))
    report(
        f"{len(samples)} N+ points; farthest at ({samples[worst][0]:.2f}, {samples[worst][1]:.2f}) um, "
        f"{distance[worst]:.2f} um from a tie"
    )
    return float(distance[worst])


def wide_space(layout, cell, name, wider, run, search):
    """Smallest space from a line wider than 'wider' to any shape over a
    parallel run above 'run', looked for up to 'search'; None if there is none."""
    metal = region(layout, cell, METALS[name])
    if metal.is_empty():
        return None, "no shapes"
    dbu = layout.dbu
    half = int(round(wider / 2 / dbu)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, "no line that wide"
    pairs = metal.space_check(
        int(round(search / dbu)), False, kdb.Metrics.Euclidian, None, int(round(run / dbu)) + 1, None
    )
    smallest = None
    for pair in pairs.each():
        near_wide = any(
            not kdb.Region(kdb.Box(edge.bbox()).enlarged(1)).interacting(wide).is_empty()
            for edge in (pair.first, pair.second)
        )
        if near_wide:
            space = pair.distance() * dbu
            smallest = space if smallest is None else min(smallest, space)
    if smallest is None:
        return None, f"no neighbour within {search:g} um"
    return smallest, ""


def compute(arguments, report):
    layout, cell = load(arguments.gds, arguments.cell)
    label = cell.name
    report(f"{arguments.gds}: cell {label}, database unit {layout.dbu:g} um")
    failures = 0
    figures = []

    # latch-up
    farthest = latchup(layout, cell, report)
    if farthest is None:
        report(f"{label}: LU.b: no N+ active outside a well")
    else:
        verdict = "met" if farthest <= LATCHUP_UM else "MISSED"
        failures += verdict != "met"
        report(f"{label}: LU.b: farthest N+ from a substrate tie {farthest:.2f} um (at most {LATCHUP_UM:g}), {verdict}")
        figures.append(("lub_um", farthest))

    # wide-line space
    for name, rules in WIDE_RULES.items():
        for wider, run, rule in rules:
            space, why = wide_space(layout, cell, name, wider, run, SEARCH_FACTOR * rule)
            what = f"{label}: {name} beside lines wider than {wider:g} um, run above {run:g} um"
            if space is None:
                report(f"{what}: {why}")
                continue
            verdict = "met" if space >= rule - 1e-9 else "MISSED"
            failures += verdict != "met"
            report(f"{what}: smallest space {space:.3f} um (at least {rule:g}), {verdict}")
            figures.append((f"{name.lower()}_wide{wider:g}_space_um", space))
    if failures:
        raise DataError(f"{label}: {failures} rule figures missed")
    return figures


def parser():
    result = argparse.ArgumentParser(
        description="LU.b distance and the space beside wide metal lines, from a GDS."
    )
    result.add_argument("gds", help="layout file")
    result.add_argument("--cell", help="cell to measure (default: the only top cell)")
    return result


def main(argv=None):
    return ngdata.run("layout_rules", compute, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
