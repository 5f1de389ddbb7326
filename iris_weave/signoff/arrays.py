"""Test layouts for sign-off: a cell between kit taps, and abutment arrays.

The kit cells (tap, a kit neighbour) are *referenced* from tech.HD_GDS into a
layout written under build/; nothing of the kit is copied into the repository.

Placement convention (as the placer does it): hd rows are 2.72 um; row 0 is
unflipped (VGND at the bottom), the next row is flipped in y so both share the
rail between them.  A cell spanning n hd rows (double height: n = 2) is placed
like one row of height n*2.72; kit hd cells beside it are stacked n high,
alternating orientation as the hd rows do.
"""
from __future__ import annotations

import math
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import gdstk

from .. import tech
from ._common import SignoffError, cell_box, hd_rows, require_cell, require_file, workdir

KIT_NEIGHBOUR = "sky130_fd_sc_hd__inv_1"


@dataclass(frozen=True)
class TestLayout:
    gds: Path
    top: str


@lru_cache(maxsize=2)
def _kit_lib(path: str) -> dict[str, gdstk.Cell]:
    lib = gdstk.read_gds(path)
    return {c.name: c for c in lib.cells}


def _load(gds: os.PathLike | str, cell: str) -> tuple[gdstk.Library, gdstk.Cell]:
    g = require_cell(gds, cell)
    lib = gdstk.read_gds(str(g))
    c = {x.name: x for x in lib.cells}[cell]
    return lib, c


class _Builder:
    """Collects cells for one output library; kit cells are renamed on a clash."""

    def __init__(self, gds: os.PathLike | str, cell: str):
        self.src_lib, self.cell = _load(gds, cell)
        self.lib = gdstk.Library(name=f"{cell}_signoff", unit=1e-6, precision=1e-9)
        self.lib.add(self.cell, *self.cell.dependencies(True))
        self.names = {c.name for c in self.lib.cells}
        self.kit: dict[str, gdstk.Cell] = {}
        self.box = cell_box(self.cell)
        self.width = self.box[2] - self.box[0]
        self.height = self.box[3] - self.box[1]
        self.nrows = hd_rows(self.height)

    def kit_cell(self, name: str) -> gdstk.Cell:
        if name in self.kit:
            return self.kit[name]
        kits = _kit_lib(str(require_file(tech.HD_GDS, "kit GDS")))
        if name not in kits:
            raise SignoffError(f"cell {name!r} not found in kit GDS {tech.HD_GDS}")
        c = kits[name]
        if c.references:
            raise SignoffError(f"kit cell {name} has sub-cells; not supported here")
        if name in self.names:  # the cell under test is a kit stand-in of the same name
            c = c.copy(f"{name}__kitref")
        self.lib.add(c)
        self.names.add(c.name)
        self.kit[name] = c
        return c

    def new_cell(self, name: str) -> gdstk.Cell:
        if name in self.names:
            raise SignoffError(f"name clash: {name} already in the layout")
        c = gdstk.Cell(name)
        self.lib.add(c)
        self.names.add(name)
        return c

    # -- placements ------------------------------------------------------
    def place_dut(self, into: gdstk.Cell, x: float, mirror_x: bool = False) -> float:
        """Place the cell with its box's lower-left at (x, 0); returns the next x."""
        bx0, by0, bx1, _ = self.box
        if mirror_x:  # left-right mirror (x -> -x), DEF orientation FN
            into.add(gdstk.Reference(self.cell, (x + bx1, -by0), rotation=math.pi,
                                     x_reflection=True))
        else:
            into.add(gdstk.Reference(self.cell, (x - bx0, -by0)))
        return x + self.width

    def place_hd_column(self, into: gdstk.Cell, name: str, x: float) -> float:
        """Stack one hd kit cell over the cell's n hd rows; returns the next x."""
        c = self.kit_cell(name)
        bx0, by0, bx1, by1 = cell_box(c)
        h0 = by1 - by0
        if abs(h0 - tech.HD_ROW.height) > 1e-6:
            raise SignoffError(f"kit cell {name} is not one hd row high ({h0})")
        for k in range(self.nrows):
            if k % 2 == 0:
                into.add(gdstk.Reference(c, (x - bx0, k * h0 - by0)))
            else:
                into.add(gdstk.Reference(c, (x - bx0, (k + 1) * h0 + by0), x_reflection=True))
        return x + (bx1 - bx0)

    def fill_row(self, into: gdstk.Cell, width: float, kit_neighbour: str | None) -> None:
        """One hd row of kit cells from x = 0 to ``width`` (whole sites): taps
        only, or ``kit_neighbour`` cells with a tap at each end and at least
        every LOGIC_TAP_PITCH um (the rest of the row taps)."""
        tap = self.kit_cell(tech.HD_TAP)
        site = tech.HD_ROW.site
        nsites = int(round(width / site))
        if abs(nsites * site - width) > 1e-6:
            raise SignoffError(f"row width {width} is not whole sites")

        def put(c: gdstk.Cell, x: float) -> float:
            bx0, by0, bx1, _ = cell_box(c)
            into.add(gdstk.Reference(c, (x - bx0, -by0)))
            return x + (bx1 - bx0)

        x, last_tap = 0.0, None
        end = nsites * site
        if kit_neighbour is not None:
            k = self.kit_cell(kit_neighbour)
            kw = cell_box(k)[2] - cell_box(k)[0]
        while x < end - 1e-6:
            need_tap = (kit_neighbour is None or last_tap is None
                        or x + kw - last_tap > LOGIC_TAP_PITCH or x + kw + site > end + 1e-6)
            if need_tap:
                last_tap = x
                x = put(tap, x)
            else:
                x = put(k, x)

    def two_rows(self, top_name: str, row: gdstk.Cell) -> gdstk.Cell:
        """Top cell: the row unflipped and a second copy flipped in y above it."""
        top = self.new_cell(top_name)
        top.add(gdstk.Reference(row, (0, 0)))
        top.add(gdstk.Reference(row, (0, 2 * self.height), x_reflection=True))
        return top

    def write(self, out: Path, top: str) -> TestLayout:
        out.parent.mkdir(parents=True, exist_ok=True)
        self.lib.write_gds(str(out))
        return TestLayout(out, top)


def taps_layout(gds: os.PathLike | str, cell: str, out: os.PathLike | str | None = None
                ) -> TestLayout:
    """tap | cell | tap, one row (n hd rows for a taller cell). Top cell <cell>__taps."""
    b = _Builder(gds, cell)
    top = b.new_cell(f"{cell}__taps")
    x = b.place_hd_column(top, tech.HD_TAP, 0.0)
    x = b.place_dut(top, x)
    b.place_hd_column(top, tech.HD_TAP, x)
    out = Path(out) if out else workdir(cell, "arrays") / f"{cell}__taps.gds"
    return b.write(out, top.name)


# Segments of one row, each between taps (keeps every diffusion well inside the
# 15 um latch-up distance even for wide cells).  D = cell, M = mirrored cell,
# K = kit neighbour.
ABUT_SEGMENTS: tuple[tuple[str, ...], ...] = (
    ("D", "D"),        # cell | cell
    ("D", "M"),        # cell | mirror-X(cell)
    ("M", "D"),        # mirror-X(cell) | cell
    ("D", "K"),        # cell | kit cell
    ("K", "D"),        # kit cell | cell
)


def abut_layout(gds: os.PathLike | str, cell: str, out: os.PathLike | str | None = None,
                kit_neighbour: str = KIT_NEIGHBOUR) -> TestLayout:
    """Two rows (second flipped in y, sharing the rail) of abutted pairs between taps.

    Top cell <cell>__abut.  Each row: tap, D D, tap, D M, tap, M D, tap, D K, tap, K D, tap.
    """
    b = _Builder(gds, cell)
    row = b.new_cell(f"{cell}__abut_row")
    x = b.place_hd_column(row, tech.HD_TAP, 0.0)
    for seg in ABUT_SEGMENTS:
        for item in seg:
            if item == "K":
                x = b.place_hd_column(row, kit_neighbour, x)
            else:
                x = b.place_dut(row, x, mirror_x=(item == "M"))
        x = b.place_hd_column(row, tech.HD_TAP, x)
    top = b.two_rows(f"{cell}__abut", row)
    out = Path(out) if out else workdir(cell, "arrays") / f"{cell}__abut.gds"
    return b.write(out, top.name)


# Kit rows above and below the cell, as a placer leaves them: a row of well
# taps only, and a row of a kit logic cell with a tap at each end and at
# least every LOGIC_TAP_PITCH um.
LOGIC_TAP_PITCH = 10.0


def rows_layout(gds: os.PathLike | str, cell: str, out: os.PathLike | str | None = None,
                kit_neighbour: str = KIT_NEIGHBOUR) -> TestLayout:
    """The cell with full rows of kit cells directly above and below it, in
    the orientations OpenROAD gives the hd rows (a row below is mirrored and
    shares the cell's bottom VGND; a row above shares its top rail).

    Top cell <cell>__rows.  A block is ``tap | cell | mirror-X(cell) | tap``
    and its copy flipped in y above it (sharing the rail between them).  In
    hd rows, n the cell's height in rows, bottom to top:

    * row -1: kit logic row (flipped);
    * rows 0 .. 2n-1: the block;
    * rows 2n and 2n+1: two tap rows (unflipped, flipped);
    * rows 2n+2 .. 4n+1: the block again;
    * row 4n+2: kit logic row.

    So the cell has the logic row below and the tap row above once, and the
    tap row below and the logic row above once.
    """
    b = _Builder(gds, cell)
    h = tech.HD_ROW.height
    n = b.nrows
    block = b.new_cell(f"{cell}__rows_block")
    x = b.place_hd_column(block, tech.HD_TAP, 0.0)
    x = b.place_dut(block, x)
    x = b.place_dut(block, x, mirror_x=True)
    width = b.place_hd_column(block, tech.HD_TAP, x)
    taps_row = b.new_cell(f"{cell}__rows_taps")
    b.fill_row(taps_row, width, kit_neighbour=None)
    logic_row = b.new_cell(f"{cell}__rows_logic")
    b.fill_row(logic_row, width, kit_neighbour=kit_neighbour)
    top = b.new_cell(f"{cell}__rows")

    def row(c: gdstk.Cell, k: int) -> None:        # one hd row at index k (odd: flipped)
        if k % 2 == 0:
            top.add(gdstk.Reference(c, (0, k * h)))
        else:
            top.add(gdstk.Reference(c, (0, (k + 1) * h), x_reflection=True))

    def dut_block(k: int) -> None:                  # the block at hd row k (even)
        top.add(gdstk.Reference(block, (0, k * h)))
        top.add(gdstk.Reference(block, (0, (k + 2 * n) * h), x_reflection=True))

    row(logic_row, -1)
    dut_block(0)
    row(taps_row, 2 * n)
    row(taps_row, 2 * n + 1)
    dut_block(2 * n + 2)
    row(logic_row, 4 * n + 2)
    out = Path(out) if out else workdir(cell, "arrays") / f"{cell}__rows.gds"
    return b.write(out, top.name)


# Every layout a cell is signed off in: (name, builder)
LAYOUTS = (("taps", taps_layout), ("abut", abut_layout), ("rows", rows_layout))


def cell_size(gds: os.PathLike | str, cell: str) -> tuple[float, float]:
    """(width, height) in um from the cell's prBoundary / areaid.standardc."""
    _, c = _load(gds, cell)
    x0, y0, x1, y1 = cell_box(c)
    return (round(x1 - x0, 6), round(y1 - y0, 6))
