"""XOR of a cell against every kit hd cell of the same size (layers diff, poly, li1, met1).

    equal = xor_kit(gds, cell)     # [] is good; else the kit cells it duplicates

Both cells are moved so their placement box (prBoundary, else
areaid.standardc) starts at the origin.  Drawing and pin purposes of a layer
are merged (the kit draws some metal only as pin shapes).  Mirrored versions
are not compared.
"""
from __future__ import annotations

import os
from functools import lru_cache

import klayout.db as kdb

from .. import tech
from ._common import SignoffError, require_cell, require_file, workdir

XOR_LAYERS: dict[str, tuple[str, ...]] = {
    "diff": ("diff",),
    "poly": ("poly",),
    "li1": ("li1", "li1.pin"),
    "met1": ("met1", "met1.pin"),
}
BOX_LAYERS = ("prBoundary.boundary", "prBoundary", "areaid.standardc")


def _box(layout: kdb.Layout, cell: kdb.Cell) -> kdb.Box:
    for name in BOX_LAYERS:
        li = layout.find_layer(*tech.LAYERS[name])
        if li is None:
            continue
        b = cell.bbox_per_layer(li)
        if not b.empty():
            return b
    raise SignoffError(f"cell {cell.name} has no prBoundary or areaid.standardc shape")


def _regions(layout: kdb.Layout, cell: kdb.Cell) -> tuple[tuple[int, int], dict[str, kdb.Region]]:
    b = _box(layout, cell)
    shift = kdb.Trans(-b.left, -b.bottom)
    out: dict[str, kdb.Region] = {}
    for key, names in XOR_LAYERS.items():
        r = kdb.Region()
        for n in names:
            li = layout.find_layer(*tech.LAYERS[n])
            if li is not None:
                r += kdb.Region(cell.begin_shapes_rec(li))
        out[key] = r.merged().transformed(shift)
    return (b.width(), b.height()), out


@lru_cache(maxsize=1)
def _kit() -> tuple[kdb.Layout, dict[tuple[int, int], list[str]]]:
    src = require_file(tech.HD_GDS, "kit GDS")
    ly = kdb.Layout()
    ly.read(str(src))
    by_size: dict[tuple[int, int], list[str]] = {}
    for c in ly.each_cell():
        try:
            b = _box(ly, c)
        except SignoffError:
            continue
        by_size.setdefault((b.width(), b.height()), []).append(c.name)
    return ly, by_size


def xor_kit(gds: os.PathLike | str, cell: str, workname: str | None = None) -> list[str]:
    """Kit cells whose diff/poly/li1/met1 equal the cell's (empty list = good)."""
    g = require_cell(gds, cell)
    ly = kdb.Layout()
    ly.read(str(g))
    c = ly.cell(cell)
    if c is None:
        raise SignoffError(f"cell {cell!r} not found in GDS {g}")
    if abs(ly.dbu - 0.001) > 1e-12:
        raise SignoffError(f"GDS {g} has dbu {ly.dbu}, expected 0.001")
    size, mine = _regions(ly, c)
    kit, by_size = _kit()
    equal: list[str] = []
    lines = [f"# XOR of {cell} ({g}) against kit cells of size {size} dbu"]
    for name in sorted(by_size.get(size, [])):
        _, theirs = _regions(kit, kit.cell(name))
        diffs = {k: (mine[k] ^ theirs[k]).count() for k in XOR_LAYERS}
        same = all(v == 0 for v in diffs.values())
        lines.append(f"{name} {'EQUAL' if same else 'differs'} " +
                     " ".join(f"{k}={v}" for k, v in diffs.items()))
        if same:
            equal.append(name)
    rep = workdir(workname or cell, "xor") / f"{cell}.xor.txt"
    rep.write_text("\n".join(lines) + "\n")
    return equal
