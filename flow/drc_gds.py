#!/usr/bin/env python3
"""Final GDS ready for the kit's DRC."""
import argparse
import pathlib
import sys

import klayout.db as db

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
          "TopMetal1": 126, "TopMetal2": 134}
# The kit's deck reads metal on its drawing datatype only, so pin shapes are merged onto
# drawing metal; a pin written on its pin datatype alone then still meets the rules.
PIN, DRAWING = 2, 0


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="flow's final GDS")
    parser.add_argument("out", help="GDS to write for the DRC")
    parser.add_argument("--top", required=True, help="top cell")
    args = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"drc_gds: {args.gds}: {error}", file=sys.stderr)
        return 1
    if not layout.has_cell(args.top):
        print(f"drc_gds: {args.gds} has no cell {args.top}", file=sys.stderr)
        return 1
    top = layout.cell(args.top)
    pins = bare = 0
    for name, number in METALS.items():
        pin = db.Region(top.begin_shapes_rec(layout.layer(number, PIN)))
        if pin.is_empty():
            continue
        drawing = layout.layer(number, DRAWING)
        uncovered = pin - db.Region(top.begin_shapes_rec(drawing))
        pins += pin.count()
        bare += uncovered.count()
        top.shapes(drawing).insert(uncovered)
        print(f"drc_gds: {name}: {pin.count()} pin shapes, {uncovered.count()} pieces off drawing metal")
    if pins == 0:
        print(f"drc_gds: {args.gds} holds no pin shapes", file=sys.stderr)
        return 1
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.out)
    print(f"drc_gds: {pins} pin shapes, {bare} pieces merged onto drawing metal, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
