"""Shared by the tests that take a cell's in-cell well taps out: the cell
built and placed in the abutment array (cell | cell between kit taps), and
Magic's full DRC of it."""
from __future__ import annotations

from pathlib import Path

from iris_weave import cells, flow
from iris_weave.signoff import arrays, magic_drc


def abutment_drc(cell: cells.Cell, work: Path, workname: str) -> tuple[int, dict]:
    """(error count, rule summary) of ``cell`` in the abutment array."""
    gds = flow.build_layout(cell, work / f"{cell.name}.gds")
    tl = arrays.abut_layout(gds, cell.name, work / f"{cell.name}__abut.gds")
    n, errs = magic_drc.drc(tl.gds, tl.top, workname=workname)
    return n, magic_drc.summary(errs)
