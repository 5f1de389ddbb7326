"""Magic full DRC (drc(full) style) of a GDS top cell, hierarchy kept (no flattening).

    count, errors = drc(gds, top)

``errors`` is a list of DrcError(rule, box) with the box in um in the top
cell's coordinates.  ``count`` is Magic's own "drc list count total".
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from ..jobs import HANG_S
from ._common import SignoffError, magic_cmd, require_cell, run, tcl_quote, workdir


@dataclass(frozen=True)
class DrcError:
    rule: str
    box: tuple[float, float, float, float]  # x0, y0, x1, y1 in um

    def __str__(self) -> str:
        x0, y0, x1, y1 = self.box
        return f"{self.rule} @ ({x0:.3f},{y0:.3f})-({x1:.3f},{y1:.3f})"


_SCRIPT = r"""
set rc [catch {{
    gds read {gds}
}} msg]
if {{$rc}} {{ puts "IW_FAIL gds read: $msg"; quit -noprompt }}
if {{[lsearch -exact [cellname list allcells] {top}] < 0}} {{
    puts "IW_FAIL top cell {top} not in layout"; quit -noprompt
}}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
set s [cif scale out]
set f [open {out} w]
puts $f "COUNT $n"
puts $f "SCALE $s"
foreach {{why boxes}} [drc listall why] {{
    foreach b $boxes {{
        puts $f "ERR [join $b {{ }}]\t$why"
    }}
}}
close $f
puts "IW_DONE"
quit -noprompt
"""


def drc(gds: os.PathLike | str, top: str, workname: str | None = None,
        timeout: float = HANG_S) -> tuple[int, list[DrcError]]:
    """Run Magic drc(full) on ``top`` in ``gds``; return (count, errors)."""
    g = require_cell(gds, top)
    wd = workdir(workname or top, "magic_drc")
    out = wd / f"{top}.drc.txt"
    if out.exists():
        out.unlink()
    script = wd / f"{top}.drc.tcl"
    script.write_text(_SCRIPT.format(gds=tcl_quote(g), top=top, out=tcl_quote(out)))
    log = wd / f"{top}.drc.log"
    r = run(magic_cmd(script), cwd=wd, log=log, timeout=timeout, what=str(g))
    m = re.search(r"IW_FAIL (.*)", r.stdout)
    if m:
        raise SignoffError(f"Magic DRC on {g}: {m.group(1)} (log {log})")
    if "IW_DONE" not in r.stdout or not out.exists():
        raise SignoffError(f"Magic DRC on {g} did not finish; log {log}")
    return parse(out)


def parse(path: Path) -> tuple[int, list[DrcError]]:
    count = None
    scale = None
    errors: list[DrcError] = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("COUNT "):
            count = int(line.split()[1])
        elif line.startswith("SCALE "):
            scale = float(line.split()[1])
        elif line.startswith("ERR "):
            coords, why = line[4:].split("\t", 1)
            v = [int(float(c)) * scale for c in coords.split()]
            errors.append(DrcError(why.strip(), tuple(round(c, 4) for c in v)))
    if count is None or scale is None:
        raise SignoffError(f"Magic DRC result {path} unreadable")
    if count == 0 and errors:
        count = len(errors)  # never report clean while errors are listed
    return count, errors


def summary(errors: list[DrcError]) -> dict[str, int]:
    d: dict[str, int] = {}
    for e in errors:
        d[e.rule] = d.get(e.rule, 0) + 1
    return d
