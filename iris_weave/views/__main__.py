"""python -m iris_weave.views [cells]: regenerate the cells' GDS, then write
cells/<cell>/<cell>.lef, lef/iris_weave.lef, cells/<cell>/<cell>.md and the
pictures build/datasheet/<cell>.png (``make views``)."""
from __future__ import annotations

import argparse
import sys

from .. import cells, flow, paths
from . import datasheet, lef


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="iris_weave.views")
    ap.add_argument("cells", nargs="*", help="default: every cell (the merged LEF needs all)")
    ap.add_argument("--no-png", action="store_true", help="skip the layout pictures")
    a = ap.parse_args(argv)
    names = a.cells or paths.all_cells()
    for n in names:
        flow.build_layout(cells.load(n))
    if a.cells and set(a.cells) != set(paths.all_cells()):
        # one cell's LEF only; the merged library LEF is written from every cell
        for m in lef.build_macros(names):
            p = paths.CELLS / m.name / f"{m.name}.lef"
            p.write_text(lef.cell_lef(m))
            print(p)
    else:
        for p in lef.write(names):
            print(p)
    for p in datasheet.write(names, png=not a.no_png):
        print(p)
    return 0


if __name__ == "__main__":
    sys.exit(main())
