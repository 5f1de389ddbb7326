"""Damaged copies of a cell, used to prove the sign-off checks can fail.

Each function reads ``gds``, changes cell ``cell`` and writes ``out`` (under
build/); the top cell keeps its name.
"""
from __future__ import annotations

import os
from pathlib import Path

import gdstk

from .. import tech
from ._common import SignoffError, cell_box, require_cell


def _load(gds, cell):
    lib = gdstk.read_gds(str(require_cell(gds, cell)))
    return lib, {c.name: c for c in lib.cells}[cell]


def _write(lib: gdstk.Library, out: os.PathLike | str) -> Path:
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    return out


def spacing_pair(gds, cell: str, layer: str, width: float, gap: float,
                 out: os.PathLike | str, length: float = 1.0) -> Path:
    """Add two parallel strips of ``layer`` ``gap`` apart above the cell's top edge.

    The strips sit 0.5 um above the placement box (in the top cell's area,
    clear of the rail) so the only rule they can break is spacing.
    """
    lib, c = _load(gds, cell)
    x0, _, _, y1 = cell_box(c)
    l, d = tech.LAYERS[layer]
    ya = tech.snap(y1 + 0.5)
    yb = tech.snap(ya + width + gap)
    xa = tech.snap(x0 + 0.2)
    for y in (ya, yb):
        c.add(gdstk.rectangle((xa, y), (xa + length, tech.snap(y + width)), layer=l, datatype=d))
    return _write(lib, out)


def remove_shapes(gds, cell: str, layer: str, at: tuple[float, float],
                  out: os.PathLike | str) -> Path:
    """Remove every ``layer`` polygon of the cell (depth 0) that contains point ``at``."""
    lib, c = _load(gds, cell)
    l, d = tech.LAYERS[layer]
    hit = [p for p in c.polygons if (p.layer, p.datatype) == (l, d) and p.contain(at)]
    if not hit:
        raise SignoffError(f"no {layer} shape at {at} in {cell}")
    c.remove(*hit)
    return _write(lib, out)


def add_label(gds, cell: str, text: str, layer: str, at: tuple[float, float],
              out: os.PathLike | str) -> Path:
    """Add a text label (e.g. to name an internal node)."""
    lib, c = _load(gds, cell)
    l, d = tech.LAYERS[layer]
    c.add(gdstk.Label(text, at, layer=l, texttype=d))
    return _write(lib, out)
