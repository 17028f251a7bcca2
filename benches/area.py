#!/usr/bin/env python3
"""Area of the drawn blocks and their sum, from the bounding box of each GDS.

    python3 benches/area.py build/gds chop_stage stage2 bias clkgen fbnet rrl

prints "NAME_um2 = NUMBER" for each block and "total_um2 = NUMBER". A block
whose GDS is missing or holds other than one top cell of its own name is an
error, and nothing is printed.
"""

import sys
from pathlib import Path

import gdstk


def area(path, name):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1 or tops[0].name != name:
        raise ValueError(f"{path}: expected one top cell {name}, found {[cell.name for cell in tops]}")
    box = tops[0].bounding_box()
    if box is None:
        raise ValueError(f"{path}: {name} is empty")
    (x0, y0), (x1, y1) = box
    return (x1 - x0) * (y1 - y0)


def main(argv):
    if len(argv) < 3:
        print("usage: area.py GDS_FOLDER BLOCK...", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        areas = {name: area(folder / f"{name}.gds", name) for name in argv[2:]}
    except (OSError, ValueError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name, value in areas.items():
        print(f"{name}_um2 = {value:.1f}")
    print(f"total_um2 = {sum(areas.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
