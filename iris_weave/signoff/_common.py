"""Shared helpers of the sign-off stage: errors, tool runs, cell geometry.

Every tool run writes its script and log into the work folder
(build/signoff/<cell>/...) so a failure can be read afterwards.
"""
from __future__ import annotations

import os
import subprocess
from pathlib import Path

from .. import paths, tech
from ..jobs import HANG_S


class SignoffError(RuntimeError):
    """A sign-off step could not be run (missing input, tool failure)."""


def workdir(cell: str, sub: str | None = None) -> Path:
    """build/signoff/<cell>[/<sub>], created."""
    p = paths.work("signoff", cell)
    if sub:
        p = p / sub
        p.mkdir(parents=True, exist_ok=True)
    return p


def require_file(path: os.PathLike | str, what: str = "file") -> Path:
    p = Path(path).resolve()
    if not p.is_file():
        raise SignoffError(f"{what} not found: {p}")
    return p


def require_cell(gds: os.PathLike | str, cell: str) -> Path:
    """Check that ``gds`` exists and holds a cell named ``cell``."""
    g = require_file(gds, "GDS")
    import gdstk
    try:
        names = gdstk.read_rawcells(str(g)).keys()
    except Exception as e:  # noqa: BLE001 - re-raised with the file name
        raise SignoffError(f"cannot read GDS {g}: {e}") from e
    if cell not in names:
        raise SignoffError(f"cell {cell!r} not found in GDS {g}")
    return g


def run(cmd: list[str], cwd: Path, log: Path, timeout: float = HANG_S,
        what: str | None = None, check: bool = True,
        env: dict | None = None) -> subprocess.CompletedProcess:
    """Run a tool, keep stdout+stderr in ``log``; raise SignoffError on failure."""
    e = dict(os.environ)
    e.setdefault("PDK_ROOT", str(tech.PDK_ROOT))
    if env:
        e.update(env)
    try:
        r = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, env=e, stdin=subprocess.DEVNULL)
    except FileNotFoundError as ex:
        raise SignoffError(f"tool not found: {cmd[0]} ({what or ''})") from ex
    except subprocess.TimeoutExpired as ex:
        log.write_text((ex.stdout or b"").decode(errors="replace") if isinstance(ex.stdout, bytes)
                       else (ex.stdout or ""))
        raise SignoffError(f"{cmd[0]} timed out after {timeout}s on {what}; log {log}") from ex
    log.write_text(r.stdout)
    if check and r.returncode != 0:
        tail = "\n".join(r.stdout.splitlines()[-20:])
        raise SignoffError(f"{cmd[0]} failed (exit {r.returncode}) on {what}; log {log}\n{tail}")
    return r


def magic_cmd(script: Path) -> list[str]:
    return ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC), str(script)]


def tcl_quote(p: os.PathLike | str) -> str:
    """Brace-quote a path for Tcl."""
    s = str(p)
    if any(c in s for c in "{}"):
        raise SignoffError(f"path not usable in Tcl: {s}")
    return "{" + s + "}"


def cell_box(cell) -> tuple[float, float, float, float]:
    """Placement box (x0, y0, x1, y1) of a gdstk cell in um.

    Read from prBoundary (236/0 or 235/4), else areaid.standardc (81/4);
    no fallback to the drawn bounding box (which includes overhangs).
    """
    for name in ("prBoundary.boundary", "prBoundary", "areaid.standardc"):
        layer, dt = tech.LAYERS[name]
        polys = cell.get_polygons(layer=layer, datatype=dt)
        if polys:
            xs = [pt[0] for p in polys for pt in p.points]
            ys = [pt[1] for p in polys for pt in p.points]
            return (min(xs), min(ys), max(xs), max(ys))
    raise SignoffError(
        f"cell {cell.name!r} has no prBoundary or areaid.standardc shape: cannot tell its size")


def hd_rows(height: float) -> int:
    """How many hd rows a cell of this height spans (1 or 2 ...)."""
    n = round(height / tech.HD_ROW.height)
    if n < 1 or abs(n * tech.HD_ROW.height - height) > 1e-6:
        raise SignoffError(f"cell height {height} is not a multiple of the hd row "
                           f"{tech.HD_ROW.height}")
    return n


def kit_cell_gds(cell: str, dest: Path | None = None) -> Path:
    """Write one kit cell from tech.HD_GDS into build/ (a test input, never committed)."""
    import gdstk
    src = require_file(tech.HD_GDS, "kit GDS")
    lib = gdstk.read_gds(str(src))
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise SignoffError(f"cell {cell!r} not found in kit GDS {src}")
    out = dest or (workdir(cell) / f"{cell}.kit.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    new = gdstk.Library(name=cell, unit=lib.unit, precision=lib.precision)
    c = cells[cell]
    new.add(c, *c.dependencies(True))
    new.write_gds(str(out))
    return out
