"""Dense drawing path: the kit's rhythm on the hd template, li1 first.

The layout source (``cells/<cell>/layout.json``, ``"generator": "dense"``)
gives the columns left to right, alternating diffusion columns (C) and gate
columns (G), each ``[n, p]``:

* C: the net contacted on the n- and p-diffusion at that column, ``"-"``
  where the diffusion runs on without a contact (the node between two stacked
  gates), ``null`` where there is no diffusion (a break, or a row that ends);
* G: the gate net of the nfet and of the pfet, ``null`` for no transistor;
  a third element ``{"wn": .., "wp": ..}`` gives that column's transistors
  their own widths (the source's ``wn``/``wp`` otherwise).  A wider device's
  diffusion stops poly.4 short of a narrower neighbour's gate, as the kit's
  cells jog their diffusion at a shared contact.

Placement follows the kit's rhythm: a gate and a contacted diffusion column
are ``CG`` (0.21 um) apart, so the contacted gate pitch is 0.42 um, under one
hd site; stacked gates share uncontacted diffusion at the minimum poly pitch
(0.36 um); a diffusion break costs difftap.3.  A gate common to the nfet and
the pfet is one poly strip; a split gate (different nets, or one device) is
cut in the band between the diffusions, each part with its own poly contact.

Wiring is found by a negotiated-congestion router, not drawn column by column
(PathFinder) on a fine grid (STEP along x, YSTEP along y): li1 nodes over the
whole row, poly nodes in the band between the diffusions, met1 nodes on three
levels joined to li1 by mcons.  Every shape a route may use is a resource with
its rectangle; two resources of different nets conflict when their shapes
break the spacing rule of their layer (li.3, poly.2, licon.2, ct.2, m1.2;
corners by their Euclidean distance), so a routed cell is spacing-clean by
construction and DRC checks the rest.  Poly contacts are vias between poly
and li1 wherever licon.14 and licon.9 allow them; a gate is reached at the end
of its fixed poly over the diffusion.  The routes are stored in the layout
source (``wiring``) and checked, not routed again, when the cell is drawn.
"""
from __future__ import annotations

import heapq
import itertools
import json
import random
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

from .. import tech
from ..tech import HD_ROW as T, RULES as R
from .template import CellLayout, draw_cell_frame, site_width
from .procedural import LayoutSourceError

POWER = ("VGND", "VPWR")
NOCON = "-"                     # diffusion without a contact

LICON = R["licon.1"]
POLY_W = R["poly.1a"]
LI_W = R["li.1"]
MCON = R["ct.1"]
CG = tech.snap(POLY_W / 2 + R["licon.11a"] + LICON / 2)           # 0.21
GG = tech.snap((POLY_W + R["poly.2"]) / 2)                        # 0.18: half the stacked pitch
DIFF_END = LICON / 2 + R["licon.5a"]                               # 0.125
EDGE = tech.snap(DIFF_END + R["difftap.3"] / 2)                    # 0.26: contact to cell edge
BREAK = tech.snap(2 * DIFF_END + R["difftap.3"])                   # 0.52: contact to contact
PAD = (LICON + 2 * R["licon.8"], LICON + 2 * R["licon.8a"])       # poly pad 0.27 x 0.33

CON_LI = (LI_W, LICON + 2 * R["li.5"])                             # li1 on a diffusion contact 0.17 x 0.33
M1_PAD = (MCON + 2 * R["m1.5"], MCON + 2 * R["m1.4"])              # met1 on an mcon 0.29 x 0.23
M1_W = R["m1.1"]
NPC_ENC = R["licon.15"]

# Vertical plan of a single-height row (VGND rail at y = 0).  nfets stand on
# ND0; pfets hang from PD1.  Diffusion contacts sit as far from the band
# between the diffusions as li.3 to the rails allows, so the band is free for
# poly and li1: the n-contacts at Y_NCON, the p-contacts at Y_PCON.
ND0 = T.ndiff_bottom                                                 # 0.235
LI_RAIL_TOP = T.rail_li_width / 2                                    # li1 rail edge (0.085)
Y_NCON = tech.snap(LI_RAIL_TOP + R["li.3"] + R["li.5"] + LICON / 2)  # 0.42
Y_PCON = tech.snap(T.height - (Y_NCON + R["licon.5a"]))              # 2.26: licon 0.06 in the diff
PD1 = tech.snap(Y_PCON + LICON / 2 + R["licon.5c"])                  # 2.405
Y_GCON = tech.snap(ND0 + R["licon.5c"] + LICON / 2)                  # 0.38: VGND contacts
WN_MAX, WP_MAX = 0.42, 0.64       # the source's default widths at most (band kept wide)
# a column's own widths at most: n-diffusion up to the template's ndiff_top,
# p-diffusion down to its pdiff_bottom (nwell enclosure, difftap.8); a pfet
# wider than PD1 - pdiff_bottom reaches above PD1, up to pdiff_top
WN_COL_MAX = tech.snap(T.ndiff_top - ND0)                          # 0.65
WP_COL_MAX = tech.snap(T.pdiff_top - T.pdiff_bottom)               # 1.00
M1_YS = (0.93, 1.45, 1.93)          # met1 levels (m1.2 from the rails); snapped to li1 levels
# npc at a cell's side: the kit's cells that reach their side with npc do so
# between NPC_EDGE[0] and NPC_EDGE[1]; a poly contact whose npc would come
# within npc.2 of the side sits at Y_EDGE_PC and its npc runs to the side in
# that band (any other npc keeps npc.2 from the side)
NPC_EDGE = (0.975, 1.345)
Y_EDGE_PC = tech.snap((NPC_EDGE[0] + NPC_EDGE[1]) / 2)               # 1.16
STEP = 0.035                        # grid step along x
YSTEP = 0.085                       # grid step along y
ENDCAP = R["poly.8"]
SPACE = {"li1": R["li.3"], "met1": R["m1.2"], "mcon": R["ct.2"], "poly": R["poly.2"],
         "licon1": R["licon.2"]}


@dataclass
class Col:
    kind: str
    x: float
    n: str | None
    p: str | None
    wn: float | None = None         # gate columns: own widths (None: the source's)
    wp: float | None = None
    pad: tuple = (0.0, 0.0)         # gate columns: extra diffusion before / after the gate


@dataclass
class Source:
    cell: str
    wn: float
    wp: float
    cols: list[Col]
    width: float
    met1: list[str] | None = None      # nets allowed on met1 (None: any, at a cost)
    wiring: dict | None = None         # the routed nets (make route writes them)
    path: Path | None = None

    @property
    def ntop(self) -> float:
        """Top of the default-width n-diffusion (the band's lower edge where
        no column widens it)."""
        return tech.snap(ND0 + self.wn)

    @property
    def pbot(self) -> float:
        return tech.snap(T.pdiff_top - self.wp)

    def w_of(self, c: "Col", side: str) -> float:
        w = c.wn if side == "n" else c.wp
        return w if w is not None else (self.wn if side == "n" else self.wp)

    def span(self, c: "Col", side: str) -> tuple[float, float]:
        """(bottom, top) of the diffusion under gate column ``c`` on ``side``."""
        w = self.w_of(c, side)
        if side == "n":
            return ND0, tech.snap(ND0 + w)
        # pfets hang from the template's pdiff_top, as the kit's do: the
        # band between the diffusions is as tall as the widths allow
        return tech.snap(T.pdiff_top - w), T.pdiff_top

    def diffusions(self) -> list[tuple[str, tuple[float, float, float, float]]]:
        """Every transistor's diffusion rectangle (side, box): from its left
        to its right column, DIFF_END beyond a contacted column; beside a
        narrower neighbour's gate it stops poly.4 short of that gate's poly."""
        out = []
        cols = self.cols
        for i in range(1, len(cols), 2):
            g = cols[i]
            for s in "np":
                if _side(g, s) is None:
                    continue
                y0, y1 = self.span(g, s)
                ends = []
                for j, d in ((i - 1, -1), (i + 1, +1)):
                    c = cols[j]
                    # uncontacted diffusion: the two gates' rectangles meet at
                    # the column (a jog there keeps poly.4 from both gates)
                    ext = 0.0 if _side(c, s) == NOCON else DIFF_END
                    k = j + d                      # the gate beyond that column
                    if ext and 0 <= k < len(cols) and _side(cols[k], s) is not None:
                        ky0, ky1 = self.span(cols[k], s)
                        if ky0 > y0 + 1e-9 or ky1 < y1 - 1e-9:      # narrower: stop short
                            ext = min(ext, abs(cols[k].x - c.x) - POLY_W / 2 - R["poly.4"])
                    ends.append(tech.snap(c.x + d * ext))
                out.append((s, (ends[0], y0, ends[1], y1)))
        return out


def load_source(path: Path) -> Source:
    path = Path(path)
    try:
        src = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise LayoutSourceError(f"{path}:{e.lineno}: malformed layout source: {e.msg}") from None
    cols = src.get("columns")
    if not isinstance(cols, list) or len(cols) < 3 or len(cols) % 2 == 0:
        raise LayoutSourceError(f"{path}: 'columns' must alternate C G C ... C (odd length >= 3)")
    wn, wp = float(src.get("wn", WN_MAX)), float(src.get("wp", WP_MAX))
    if not (tech.NFET_MIN_W <= wn <= WN_MAX and tech.PFET_MIN_W <= wp <= WP_MAX):
        raise LayoutSourceError(f"{path}: wn={wn}, wp={wp} outside [{tech.NFET_MIN_W}, {WN_MAX}]"
                                f" / [{tech.PFET_MIN_W}, {WP_MAX}]")
    out = []
    for i, e in enumerate(cols):
        kind = "C" if i % 2 == 0 else "G"
        widths = {}
        if kind == "G" and isinstance(e, list) and len(e) == 3 and isinstance(e[2], dict):
            widths, e = e[2], e[:2]
            bad = sorted(set(widths) - {"wn", "wp", "pad"})
            if bad:
                raise LayoutSourceError(f"{path}: column {i}: unknown width key(s) {bad}")
            for k, lo, hi in (("wn", tech.NFET_MIN_W, WN_COL_MAX), ("wp", tech.PFET_MIN_W, WP_COL_MAX)):
                v = widths.get(k)
                if v is not None and not (isinstance(v, (int, float)) and lo - 1e-9 <= v <= hi + 1e-9):
                    raise LayoutSourceError(f"{path}: column {i}: {k}={v!r} outside [{lo}, {hi}]")
            pad = widths.get("pad", [0.0, 0.0])
            if not (isinstance(pad, list) and len(pad) == 2
                    and all(isinstance(v, (int, float)) and 0 <= v <= 2.0 for v in pad)):
                raise LayoutSourceError(f"{path}: column {i}: pad must be [before, after] in "
                                        f"[0, 2] um, got {pad!r}")
        if not (isinstance(e, list) and len(e) == 2 and all(v is None or isinstance(v, str) for v in e)):
            raise LayoutSourceError(f"{path}: column {i} must be [n, p] (a gate column may add "
                                    f"{{\"wn\": .., \"wp\": ..}}), got {e!r}")
        if kind == "G" and NOCON in e:
            raise LayoutSourceError(f"{path}: column {i}: '-' is for diffusion columns only")
        out.append(Col(kind, 0.0, e[0], e[1], widths.get("wn"), widths.get("wp"),
                       tuple(widths.get("pad", (0.0, 0.0)))))
    _check_rows(out, path)
    width = fit(out, int(src["sites"]) if "sites" in src else None, path)
    met1 = src.get("met1")
    if met1 is not None and not (isinstance(met1, list) and all(isinstance(n, str) for n in met1)):
        raise LayoutSourceError(f"{path}: 'met1' must be a list of net names")
    wiring = src.get("wiring")
    if wiring is not None and not isinstance(wiring, dict):
        raise LayoutSourceError(f"{path}: 'wiring' must map nets to their shapes")
    return Source(src.get("cell") or path.parent.name, wn, wp, out, width, met1, wiring, path)


def columns_of(entries) -> list[Col]:
    """Col objects of a column list ``[[n, p], ...]`` (C G C ... C), unplaced."""
    return [Col("C" if i % 2 == 0 else "G", 0.0, e[0], e[1],
                *((e[2].get("wn"), e[2].get("wp"), tuple(e[2].get("pad", (0.0, 0.0))))
                  if len(e) == 3 else ())) for i, e in enumerate(entries)]


def fit(cols: list[Col], sites: int | None = None, where="") -> float:
    """Place the columns at the rhythm and centre them in the cell; returns
    the cell's width: ``sites`` sites, or the fewest that hold the columns."""
    _place(cols)
    span = cols[-1].x - cols[0].x
    width = site_width(span + 2 * EDGE)
    if sites is not None:
        if sites * T.site + 1e-9 < width:
            raise LayoutSourceError(f"{where}: 'sites': {sites} is narrower than the columns "
                                    f"need ({width / T.site:.0f} sites)")
        width = tech.snap(sites * T.site)
    x0 = tech.snap((width - span) / 2)
    for c in cols:
        c.x = tech.snap(c.x + x0)
    return width


def _side(c: Col, s: str):
    return c.n if s == "n" else c.p


def _check_rows(cols: list[Col], path) -> None:
    for i, c in enumerate(cols):
        for s in "np":
            v = _side(c, s)
            if c.kind == "G" and v is not None:
                for j in (i - 1, i + 1):
                    if _side(cols[j], s) is None:
                        raise LayoutSourceError(f"{path}: column {i}: the {s}-gate {v} has no "
                                                f"diffusion in column {j}")
            if c.kind == "C" and v == NOCON:
                ok = [0 < j < len(cols) and _side(cols[j], s) is not None for j in (i - 1, i + 1)]
                if not all(ok):
                    raise LayoutSourceError(f"{path}: column {i}: uncontacted {s}-diffusion must "
                                            f"lie between two {s}-gates")
            if c.kind == "C" and v in POWER and v != {"n": "VGND", "p": "VPWR"}[s]:
                raise LayoutSourceError(f"{path}: column {i}: {v} on the {s}-diffusion")


def _place(cols: list[Col]) -> None:
    """x of every column from the rhythm (first column at 0)."""
    x = 0.0
    for i in range(1, len(cols), 2):
        a, g, b = cols[i - 1], cols[i], cols[i + 1]

        def half(c: Col) -> float:
            need = GG
            for s in "np":
                if _side(g, s) is not None and _side(c, s) not in (None, NOCON):
                    need = max(need, CG)
            return need
        da, db = half(a), half(b)
        for s in "np":
            if _side(g, s) is None and _side(a, s) is not None and _side(b, s) is not None:
                extra = BREAK - (da + db)
                if extra > 0:
                    da, db = da + extra / 2, db + extra / 2
        da, db = da + g.pad[0], db + g.pad[1]     # a routing channel asked for
        g.x = tech.snap(x + da)
        x = tech.snap(x + da + db)
        b.x = x
    cols[0].x = 0.0


# ---------------------------------------------------------------------------
# Resources: every shape a route may use, with the pairs that break a rule
# ---------------------------------------------------------------------------
@dataclass
class Res:
    layer: str
    rects: list                   # [(x0, y0, x1, y1)]
    fixed: str | None = None      # owned for good by this net


def breaks_spacing(gx, gy, space):
    """Two shapes whose gaps along x and y are gx and gy (negative: they
    overlap along that axis) come closer than ``space``: along an axis where
    the other overlaps, or corner to corner by their Euclidean distance (as
    Magic and the kit's deck measure corners).  Works on numpy arrays."""
    sp = space - 1e-6
    gx, gy = np.asarray(gx), np.asarray(gy)
    return (gx < sp) & (gy < sp) & ((gx <= 0) | (gy <= 0) | (gx * gx + gy * gy < sp * sp))


class Grid:
    """A fine grid (STEP along x, YSTEP along y) of li1 nodes over the whole
    row, poly nodes in the band between the diffusions, met1 nodes on three
    levels; vias: poly contacts (licon + poly pad + li1 pad) where licon.14
    and licon.9 allow them, mcons under met1.  A transistor's gate enters the
    band at the end of its fixed poly over the diffusion: reaching that
    terminal reaches the gate."""

    def __init__(self, src: Source, pins=()):
        self.src = src
        self.pins = [p for p in pins if p not in POWER + ("VPB", "VNB")]
        self.cx = [c.x for c in src.cols]
        # x: every column and steps of STEP either side of it, to the
        # neighbouring column (or the cell's side)
        xs = set(self.cx)
        bounds = [0.0] + self.cx + [src.width]
        for i, x in enumerate(self.cx):
            left, right = bounds[i], bounds[i + 2]
            k = 1
            while x - k * STEP > left + 1e-9 or x + k * STEP < right - 1e-9:
                for v in (x - k * STEP, x + k * STEP):
                    if left + 1e-9 < v < right - 1e-9:
                        xs.add(tech.snap(v))
                k += 1
        side = R["li.3"] / 2 + LI_W / 2          # li1 as close to a side as abutment allows
        for k in range(4):
            xs.update({tech.snap(side + k * STEP), tech.snap(src.width - side - k * STEP)})
        merged = sorted(xs)
        self.xs = [v for v in merged if LI_W / 2 - 1e-9 <= v <= src.width - LI_W / 2 + 1e-9]
        ylo = tech.snap(LI_RAIL_TOP + R["li.3"] + LI_W / 2)             # 0.34
        yhi = tech.snap(T.height - ylo)
        n = int(round((yhi - ylo) / YSTEP))
        self.ys = sorted({tech.snap(ylo + k * (yhi - ylo) / n) for k in range(n + 1)}
                         | {Y_NCON, Y_PCON, Y_EDGE_PC})
        ph = POLY_W / 2
        # poly and poly contacts in the band: every y between the lowest
        # n-diffusion top and the highest p-diffusion bottom of the row;
        # each point is then kept only where its shape keeps poly.4 (poly),
        # licon.14 (licon to n-diffusion) and licon.9 + psd.5a (licon to
        # p-diffusion) from every transistor's diffusion (``_clear``)
        self.diffs = src.diffusions()
        nt = min(b[3] for sd, b in self.diffs if sd == "n") if any(
            sd == "n" for sd, _ in self.diffs) else src.ntop
        pb = max(b[1] for sd, b in self.diffs if sd == "p") if any(
            sd == "p" for sd, _ in self.diffs) else src.pbot
        self.pys = [y for y in self.ys if nt + R["poly.4"] + ph - 1e-9 <= y
                    <= pb - R["poly.4"] - ph + 1e-9]
        self.pcys = [y for y in self.pys if nt + R["licon.14"] + LICON / 2 - 1e-9 <= y
                     <= pb - R["licon.9"] - R["psd.5a"] - LICON / 2 + 1e-9]
        self.m1ys = sorted({min(self.ys, key=lambda v: abs(v - t)) for t in M1_YS})
        self.res: list[Res] = []
        self.tags: dict[tuple, int] = {}       # ("pc"|"pcpoly"|"pcli"|"mcon"|"m1pad"|"acc"|..., x, y[, k])
        self.node: dict[tuple, int] = {}
        self.adj: dict[tuple, list] = {}
        self.terms: dict[str, list] = {}
        self._build()
        self._access()
        self._conflicts()
        self.blocked = self._edges()

    EDGE_MARGIN = {"li1": R["li.3"] / 2, "poly": R["poly.2"] / 2, "met1": R["m1.2"] / 2,
                   "mcon": R["ct.2"] / 2, "licon1": R["licon.2"] / 2}

    def _edges(self) -> set:
        """Shapes closer to the cell's left or right side than half their
        spacing rule: a neighbour drawn the same way would come too close."""
        w = self.src.width
        out = set()
        for k, r in enumerate(self.res):
            if r.fixed:
                continue
            m = self.EDGE_MARGIN[r.layer] - 1e-9
            if any(x0 < m or x1 > w - m for x0, _, x1, _ in r.rects):
                out.add(k)
        return out

    def _access(self):
        """A pin's access point: an mcon and its met1 pad on the pin's li1 at
        any height where the pad keeps m1.2 from the rails, free of every
        other net's met1 (reserved by the router, drawn by whoever connects
        to the pin)."""
        if not self.pins:
            return
        ylo = T.rail_m1_width / 2 + R["m1.2"] + M1_PAD[1] / 2
        spots = []
        for x in self.xs:
            if not (M1_PAD[0] / 2 <= x <= self.src.width - M1_PAD[0] / 2):
                continue
            for y in self.ys:
                if ylo - 1e-9 <= y <= T.height - ylo + 1e-9:
                    spots.append((("L", x, y), [
                        self.add("mcon", [(x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)],
                                 tag=("accmcon", x, y)),
                        self.add("met1", [(x - M1_PAD[0] / 2, y - M1_PAD[1] / 2,
                                           x + M1_PAD[0] / 2, y + M1_PAD[1] / 2)], tag=("accpad", x, y))]))
        for net in self.pins:
            if net not in self.terms:
                raise LayoutSourceError(f"{self.src.cell}: pin {net} is on no transistor")
            self.terms[net].append(("A", net))
            for key, rs in spots:
                self.adj[key].append((("A", net), rs, 0.0))

    def add(self, layer, rects, fixed=None, tag=None) -> int:
        self.res.append(Res(layer, [tuple(tech.snap(v) for v in r) for r in rects], fixed))
        if tag is not None:
            self.tags[tag] = len(self.res) - 1
        return len(self.res) - 1

    def link(self, a, b, rs, length=0.0):
        self.adj.setdefault(a, []).append((b, rs, length))
        self.adj.setdefault(b, []).append((a, rs, length))

    def _layer_grid(self, lay, layer, xs, ys, half, ok=None):
        """Nodes (squares as wide as the layer's minimum width) on the grid,
        where ``ok(x, y)`` allows one; neighbours are joined without a shape
        of their own (the grid is finer than the width, so two neighbouring
        squares cover the step)."""
        for x in xs:
            for y in ys:
                if ok is None or ok(x, y):
                    self.node[(lay, x, y)] = self.add(layer, [(x - half, y - half, x + half, y + half)])
        for y in ys:
            for a, b in zip(xs, xs[1:]):
                if (lay, a, y) in self.node and (lay, b, y) in self.node:
                    self.link((lay, a, y), (lay, b, y), [], b - a)
        for x in xs:
            for a, b in zip(ys, ys[1:]):
                if (lay, x, a) in self.node and (lay, x, b) in self.node:
                    self.link((lay, x, a), (lay, x, b), [], b - a)

    def _clear(self, box, n_space, p_space) -> bool:
        """``box`` keeps n_space from every n-diffusion and p_space from every
        p-diffusion (corners by their Euclidean distance)."""
        for sd, d in self.diffs:
            sp = n_space if sd == "n" else p_space
            gx = max(d[0] - box[2], box[0] - d[2])
            gy = max(d[1] - box[3], box[1] - d[3])
            if bool(breaks_spacing(gx, gy, sp)):
                return False
        return True

    def _build(self):
        s = self.src
        h, ph = LI_W / 2, POLY_W / 2
        assert STEP < 2 * ph and YSTEP < 2 * ph, "the grid must be finer than the poly width"
        self._layer_grid("L", "li1", self.xs, self.ys, h)
        self._layer_grid("P", "poly", self.xs, self.pys, ph,
                         ok=lambda x, y: self._clear((x - ph, y - ph, x + ph, y + ph),
                                                     R["poly.4"], R["poly.4"]))
        m1 = [x for x in self.xs if M1_PAD[0] / 2 <= x <= s.width - M1_PAD[0] / 2]
        for y in self.m1ys:
            for x in m1:
                self.node[("M", x, y)] = self.add("met1", [(x - M1_W / 2, y - M1_W / 2,
                                                            x + M1_W / 2, y + M1_W / 2)])
                self.link(("L", x, y), ("M", x, y), [
                    self.add("mcon", [(x - MCON / 2, y - MCON / 2, x + MCON / 2, y + MCON / 2)],
                             tag=("mcon", x, y)),
                    self.add("met1", [(x - M1_PAD[0] / 2, y - M1_PAD[1] / 2,
                                       x + M1_PAD[0] / 2, y + M1_PAD[1] / 2)], tag=("m1pad", x, y))])
            for a, b in zip(m1, m1[1:]):
                self.link(("M", a, y), ("M", b, y), [], b - a)
        # poly contacts: one licon, a licon.8/8a pad of poly and a li.5 pad
        # of li1, each either upright or lying (0.08 um along y or along x)
        lp = (LICON + 2 * R["li.5"]) / 2
        for x in self.xs:
            near_side = min(x, s.width - x) - LICON / 2 - NPC_ENC < R["npc.2"] - 1e-9
            for y in self.pcys:
                if near_side and y != Y_EDGE_PC:
                    continue
                if ("P", x, y) not in self.node or not self._clear(
                        (x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2),
                        R["licon.14"], R["licon.9"] + R["psd.5a"]):
                    continue
                lic = self.add("licon1", [(x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)],
                               tag=("pc", x, y))
                polys = [self.add("poly", [(x - pw / 2, y - pz / 2, x + pw / 2, y + pz / 2)],
                                  tag=("pcpoly", x, y, k)) for k, (pw, pz) in zip("vh", (PAD, PAD[::-1]))]
                lis = [self.add("li1", [(x - lw, y - lh, x + lw, y + lh)], tag=("pcli", x, y, k))
                       for k, (lw, lh) in zip("vh", ((h, lp), (lp, h)))]
                for pp, ll in itertools.product(polys, lis):
                    self.link(("P", x, y), ("L", x, y), [lic, pp, ll])
        # rails
        rw, lw = T.rail_m1_width / 2, T.rail_li_width / 2
        for net, y in (("VGND", 0.0), ("VPWR", T.height)):
            self.add("met1", [(-1, y - rw, s.width + 1, y + rw)], fixed=net)
            self.add("li1", [(-1, y - lw, s.width + 1, y + lw)], fixed=net)
        # diffusion contacts: fixed li1 (to the rail for VGND/VPWR); a signal
        # net's route starts on the contact's node
        for c in s.cols:
            if c.kind != "C":
                continue
            for side, net in (("n", c.n), ("p", c.p)):
                if net in (None, NOCON):
                    continue
                x, y = c.x, (Y_NCON if side == "n" else Y_PCON)
                box = (x - CON_LI[0] / 2, y - CON_LI[1] / 2, x + CON_LI[0] / 2, y + CON_LI[1] / 2)
                # a supply contact sits by its rail, its li1 (li.5 along x)
                # joins the rail's li1 and stops at the licon
                if net == "VGND":
                    y = Y_GCON
                    box = (x - LICON / 2 - R["li.5"], 0.0, x + LICON / 2 + R["li.5"], y + LICON / 2)
                elif net == "VPWR":
                    y = tech.snap(PD1 - (Y_GCON - ND0))
                    box = (x - LICON / 2 - R["li.5"], y - LICON / 2, x + LICON / 2 + R["li.5"], T.height)
                self.add("li1", [box], fixed=net)
                self.add("licon1", [(x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)],
                         fixed=net)
                if net not in POWER:
                    self.terms.setdefault(net, []).append(("L", x, y))
        # gates: the poly over each diffusion is fixed; its end in the band
        # is the gate's terminal, joined to the nearest band poly node
        for i, c in enumerate(s.cols):
            if c.kind != "G":
                continue
            x = c.x
            for side, net in (("n", c.n), ("p", c.p)):
                if net is None:
                    continue
                if net in POWER:
                    raise LayoutSourceError(f"{s.cell}: column {i}: gate tied to {net}")
                y0, y1d = s.span(c, side)
                if side == "n":
                    key = ("E", x, "n")
                    self.node[key] = self.add("poly", [(x - ph, ND0 - ENDCAP, x + ph, y1d)], fixed=net)
                    up = [y for y in self.pys if y > y1d and ("P", x, y) in self.node]
                    if not up:
                        raise LayoutSourceError(f"{s.cell}: column {i}: no band poly above the nfet")
                    y1 = up[0]
                    self.link(key, ("P", x, y1), [self.add("poly", [(x - ph, y1d, x + ph, y1 + ph)],
                                                           tag=("entry", x, "n"))])
                else:
                    key = ("E", x, "p")
                    self.node[key] = self.add("poly", [(x - ph, y0, x + ph, y1d + ENDCAP)], fixed=net)
                    dn = [y for y in self.pys if y < y0 and ("P", x, y) in self.node]
                    if not dn:
                        raise LayoutSourceError(f"{s.cell}: column {i}: no band poly below the pfet")
                    y1 = dn[-1]
                    self.link(key, ("P", x, y1), [self.add("poly", [(x - ph, y1 - ph, x + ph, y0)],
                                                           tag=("entry", x, "p"))])
                self.terms.setdefault(net, []).append(key)

    def _conflicts(self):
        """conf[k]: the shapes that break a spacing rule with shape k
        (``breaks_spacing``), found among the shapes near it along x."""
        n = len(self.res)
        found: list[list] = [[] for _ in range(n)]
        bylayer: dict[str, list[int]] = {}
        for k, r in enumerate(self.res):
            bylayer.setdefault(r.layer, []).append(k)
        for layer, ids in bylayer.items():
            sp = SPACE[layer] - 1e-6
            rows = [(k, rc) for k in ids for rc in self.res[k].rects]
            a = np.array([rc for _, rc in rows])
            owner = np.array([k for k, _ in rows], dtype=np.int32)
            order = np.argsort(a[:, 0])
            a, owner = a[order], owner[order]
            x0s = a[:, 0]
            span = float(np.max(a[:, 2] - a[:, 0]))
            for idx in range(len(a)):
                k, rc = int(owner[idx]), a[idx]
                lo = np.searchsorted(x0s, rc[0] - sp - span, "left")
                hi = np.searchsorted(x0s, rc[2] + sp, "right")
                b = a[lo:hi]
                gx = np.maximum(b[:, 0] - rc[2], rc[0] - b[:, 2])
                gy = np.maximum(b[:, 1] - rc[3], rc[1] - b[:, 3])
                found[k].append(owner[lo:hi][breaks_spacing(gx, gy, SPACE[layer])])
        self.conf = []
        for k in range(n):
            c = np.unique(np.concatenate(found[k])) if found[k] else np.zeros(0, np.int32)
            self.conf.append(c[c != k].tolist())

# ---------------------------------------------------------------------------
# Router
# ---------------------------------------------------------------------------
HIST = 1.0                          # history cost added to a shape in conflict, per pass
GROW = 1.5                          # present-congestion factor, times this per pass
COST = {"li1": 0.2, "poly": 0.2, "licon1": 1.0, "met1": 0.5, "mcon": 6.0}
BEND = 0.5                          # per turn of a wire within one layer
LENGTH = {"L": 10.0, "P": 14.0, "M": 30.0, "E": 10.0, "A": 0.0}       # per um of a step


class Router:
    """PathFinder: every net routed by Dijkstra from its growing tree each
    pass; shapes in conflict get dearer (present and history costs) until
    no two nets' shapes break a spacing rule."""

    def __init__(self, g: Grid):
        self.g = g
        n = len(g.res)
        self.touch = [dict() for _ in range(n)]    # nets using the shape or one in conflict
        self.hist = [0.0] * n
        self.route: dict[str, set] = {}
        self.access: dict[str, list] = {}      # pin net -> reserved mcon + met1 pad
        self.blocked_for: dict[str, set] = {}
        self.base = [COST[r.layer] * max(1.0, _size(r) / LI_W) for r in g.res]
        fixed = {}
        for k, r in enumerate(g.res):
            if r.fixed is not None:
                fixed.setdefault(r.fixed, set()).add(k)
        for net in g.terms:
            b = set(g.blocked)
            for other, ks in fixed.items():
                if other != net:
                    for k in ks:
                        b.add(k)
                        b.update(g.conf[k])
            self.blocked_for[net] = b

    def _claim(self, k, net, d):
        for j in [k] + self.g.conf[k]:
            t = self.touch[j]
            t[net] = t.get(net, 0) + d
            if t[net] == 0:
                del t[net]

    def rcost(self, k, net, pf) -> float:
        if k in self.blocked_for[net]:
            return float("inf")
        t = self.touch[k]
        occ = len(t) - (1 if net in t else 0)
        return self.base[k] * (1 + self.hist[k]) * (1 + pf * occ)

    def route_net(self, net, pf):
        g = self.g
        met1_ok = g.src.met1 is None or net in g.src.met1
        todo = list(g.terms[net])
        tree = {todo.pop(0)}
        used = {g.node[k] for k in tree}
        while todo:
            goal = set(todo)
            # states: (node, direction of the step that reached it): a turn
            # within one layer costs BEND, so wires run straight as the kit's do
            dist = {(k, ""): 0.0 for k in tree}
            prev = {}
            pq = [(0.0, k, "") for k in tree]
            heapq.heapify(pq)
            hit = None
            while pq:
                d, key, dr = heapq.heappop(pq)
                if d > dist.get((key, dr), float("inf")):
                    continue
                if key in goal:
                    hit = (key, dr)
                    break
                for nk, rs, ln in g.adj.get(key, ()):
                    if nk[0] in ("E", "A") and nk not in goal:
                        continue                    # another gate's end is no way through
                    if nk[0] == "M" and not met1_ok:
                        continue
                    c = ln * LENGTH[nk[0]]
                    if nk[0] == key[0] and nk[0] in ("L", "P", "M"):
                        nd_r = "h" if nk[2] == key[2] else "v"
                        if dr and nd_r != dr:
                            c += BEND
                    else:
                        nd_r = ""
                    for r in rs:
                        if r not in used:
                            c += self.rcost(r, net, pf)
                    r = g.node.get(nk)
                    if r is not None and r not in used:
                        c += self.rcost(r, net, pf)
                    nd = d + c
                    if nd < dist.get((nk, nd_r), float("inf")):
                        dist[(nk, nd_r)] = nd
                        prev[(nk, nd_r)] = ((key, dr), rs)
                        heapq.heappush(pq, (nd, nk, nd_r))
            if hit is None:
                return None
            st = hit
            if hit[0][0] == "A":            # the access point is reserved, not wired
                st, self.access[net] = prev[hit]
            # back to the tree as it was before this path: a path may pass a
            # node twice (its states are node and direction), so the nodes it
            # adds on the way are no place to stop
            base = set(tree)
            while st[0] not in base:
                pst, rs = prev[st]
                used.update(rs)
                used.add(g.node[st[0]])
                tree.add(st[0])
                st = pst
            todo.remove(hit[0])
        return used

    def run(self, passes=60, restarts=8):
        """Negotiate until no conflict is left: passes per try, and tries
        from fresh costs with the nets in another (seeded) order each pass."""
        nets = sorted(self.g.terms, key=lambda n: (-len(self.g.terms[n]), n))
        left = None
        base0 = list(self.base)
        for seed in range(restarts):
            rnd = random.Random(seed)
            n = len(self.g.res)
            self.touch = [dict() for _ in range(n)]
            self.hist = [0.0] * n
            # each try from its own start: the nets in another order, every
            # shape's cost varied by up to a quarter (seed 0: as they are)
            if seed:
                nets = rnd.sample(nets, len(nets))
                self.base = [b * (1 + 0.25 * rnd.random()) for b in base0]
            self.route, self.access, claims = {}, {}, {}
            pf, bad = 0.5, set()
            for it in range(passes):
                if it == 0:
                    order = nets
                else:        # the nets in conflict, in a seeded order
                    hot = sorted({n for k in bad for n in self.touch[k]})
                    order = rnd.sample(hot, len(hot))
                for net in order:
                    for k in claims.get(net, ()):
                        self._claim(k, net, -1)
                    self.access.pop(net, None)
                    used = self.route_net(net, pf)
                    if used is None:
                        raise LayoutSourceError(f"{self.g.src.cell}: net {net} cannot be routed")
                    self.route[net] = used
                    claims[net] = used | set(self.access.get(net, ()))
                    for k in claims[net]:
                        self._claim(k, net, +1)
                self.claims = claims
                bad = self.overused()
                if not bad:
                    self.passes = (seed, it + 1)
                    return it + 1
                for k in bad:
                    self.hist[k] += HIST
                pf *= GROW
            left = len(bad)
        raise LayoutSourceError(f"{self.g.src.cell}: routing did not converge in {restarts} tries "
                                f"of {passes} passes ({left} shapes in conflict at the end)")

    def overused(self) -> set:
        """Shapes of one net that another net's shape overlaps or comes too
        close to."""
        bad = set()
        for net, used in self.claims.items():
            for k in used:
                if len(self.touch[k]) > 1:
                    bad.add(k)
        return bad


WIRING_KEYS = {"L": "li1", "P": "poly", "M": "met1"}


def paths_of(points, gx, gy) -> list[list[float]]:
    """Grid points of one net on one layer as wire paths [x0, y0, x1, y1]
    (centre lines, drawn at the layer's minimum width) on a grid of columns
    ``gx`` and rows ``gy``: the maximal vertical runs of two or more points
    (consecutive rows), then the maximal horizontal runs, then any point left
    over as a path of no length.  ``points_of`` gives the points back."""
    pts = {(tech.snap(x), tech.snap(y)) for x, y in points}
    out, covered = [], set()

    def runs(lines, steps, pt):
        for f in lines:
            run = []
            for m in list(steps) + [None]:
                if m is not None and pt(f, m) in pts:
                    run.append(m)
                    continue
                if len(run) >= 2:
                    yield f, run
                run = []
    for x, run in runs(sorted({x for x, _ in pts}), gy, lambda f, m: (f, m)):
        out.append([x, run[0], x, run[-1]])
        covered |= {(x, y) for y in run}
    for y, run in runs(sorted({y for _, y in pts}), gx, lambda f, m: (m, f)):
        out.append([run[0], y, run[-1], y])
        covered |= {(x, y) for x in run}
    out += [[x, y, x, y] for x, y in sorted(pts - covered)]
    return sorted(out)


def wiring_of(g: Grid, rt: Router) -> dict:
    """The routed nets as the layout source stores them: per net its li1,
    poly and met1 wires as paths (``paths_of``: centre lines [x0, y0, x1, y1]
    on the routing grid), its poly contacts (x, y and the pads' lie: v
    upright, h lying), its mcons and its pin's access point."""
    inv = {r: k for k, r in g.node.items() if k[0] in WIRING_KEYS}
    tag = {r: t for t, r in g.tags.items()}
    out = {}
    for net in sorted(rt.route):
        w: dict = {}
        used = rt.route[net]
        pts: dict = {}
        for r in sorted(used):
            if r in inv:
                k = inv[r]
                pts.setdefault(WIRING_KEYS[k[0]], []).append((k[1], k[2]))
        rows = {"li1": g.ys, "poly": g.pys, "met1": g.m1ys}
        for name, ps in pts.items():
            w[name] = paths_of(ps, g.xs, rows[name])
        pcs = {}
        for r in used:
            t = tag.get(r)
            if t and t[0] in ("pcpoly", "pcli"):
                pcs.setdefault((t[1], t[2]), {})[t[0]] = t[3]
            elif t and t[0] == "mcon":
                w.setdefault("mcon", []).append([t[1], t[2]])
        if pcs:
            w["pc"] = [[x, y, d["pcpoly"], d["pcli"]] for (x, y), d in sorted(pcs.items())]
        if net in rt.access:
            t = tag[rt.access[net][0]]
            w["access"] = [t[1], t[2]]
        for k in w:
            if isinstance(w[k], list) and w[k] and isinstance(w[k][0], list):
                w[k] = sorted(w[k])
        out[net] = w
    return out


def claim_wiring(g: Grid, rt: Router, wiring: dict, where: str) -> None:
    """The stored wiring as the router's routes, checked: every point on the
    grid, every terminal reached, no two nets in conflict."""
    def res(key):
        if key not in g.node and key not in g.tags:
            raise LayoutSourceError(f"{where}: {key} is not a point of the routing grid")
        return g.node[key] if key in g.node else g.tags[key]
    routes, access = {}, {}
    for net, w in wiring.items():
        if net not in g.terms:
            raise LayoutSourceError(f"{where}: wiring of {net}, which no transistor has")
        used = set()
        for lay, name in WIRING_KEYS.items():
            for x, y in points_of(g, lay, w.get(name, []), f"{where}: {net} {name}"):
                used.add(res((lay, x, y)))
        for x, y in w.get("mcon", []):
            x, y = tech.snap(x), tech.snap(y)
            used |= {res(("mcon", x, y)), res(("m1pad", x, y))}
        for x, y, pp, pl in w.get("pc", []):
            x, y = tech.snap(x), tech.snap(y)
            used |= {res(("pc", x, y)), res(("pcpoly", x, y, pp)), res(("pcli", x, y, pl))}
        for t in g.terms[net]:
            if t[0] == "E":
                used |= {g.node[t], g.tags[("entry", t[1], t[2])]}
        if "access" in w:
            x, y = tech.snap(w["access"][0]), tech.snap(w["access"][1])
            access[net] = [res(("accmcon", x, y)), res(("accpad", x, y))]
        routes[net] = used
    missing = sorted(set(g.terms) - set(routes))
    if missing:
        raise LayoutSourceError(f"{where}: no wiring for {', '.join(missing)}")
    rt.route, rt.access = routes, access
    rt.claims = {n: u | set(access.get(n, ())) for n, u in routes.items()}
    for n, u in rt.claims.items():
        for k in u:
            rt._claim(k, n, +1)
    bad = rt.overused()
    blocked = [n for n, u in rt.claims.items() if u & rt.blocked_for[n]]
    if bad or blocked:
        nets = sorted({n for k in bad for n in rt.touch[k]} | set(blocked))
        raise LayoutSourceError(f"{where}: the stored wiring breaks a spacing rule between "
                                f"{', '.join(nets)} ({len(bad)} shapes); route it again")
    for net, w in wiring.items():
        acc = w.get("access")
        node = ("L", tech.snap(acc[0]), tech.snap(acc[1])) if acc else None
        if not _connected(g, routes[net], g.terms[net], node):
            raise LayoutSourceError(f"{where}: the stored wiring of {net} does not join "
                                    f"all its terminals")


def points_of(g: Grid, lay: str, paths, where: str) -> list[tuple[float, float]]:
    """The grid points a net's stored wire paths run through: every grid
    x (or y) from one end of a horizontal (vertical) path to the other."""
    out = []
    for p in paths:
        if not (isinstance(p, list) and len(p) == 4 and all(isinstance(v, (int, float)) for v in p)):
            raise LayoutSourceError(f"{where}: a wire path is [x0, y0, x1, y1], got {p!r}")
        x0, y0, x1, y1 = (tech.snap(v) for v in p)
        if x0 != x1 and y0 != y1:
            raise LayoutSourceError(f"{where}: path {p} is neither horizontal nor vertical")
        xs = [x for x in g.xs if min(x0, x1) - 1e-9 <= x <= max(x0, x1) + 1e-9]
        ys = g.pys if lay == "P" else g.m1ys if lay == "M" else g.ys
        ys = [y for y in ys if min(y0, y1) - 1e-9 <= y <= max(y0, y1) + 1e-9]
        if not xs or not ys or xs[0] != min(x0, x1) or xs[-1] != max(x0, x1) \
                or ys[0] != min(y0, y1) or ys[-1] != max(y0, y1):
            raise LayoutSourceError(f"{where}: path {p} does not start and end on the routing grid")
        out += [(x, y) for x in xs for y in ys]
    return out


def _connected(g: Grid, used: set, terms, access_node=None) -> bool:
    """Every terminal of the net (and its pin's access point) reached
    through its own shapes (grid steps and vias whose resources are all in
    the route)."""
    nodes = {k for k, r in g.node.items() if r in used}
    start = next(iter(t for t in terms if t[0] != "A"))
    seen, todo = {start}, [start]
    while todo:
        k = todo.pop()
        for nk, rs, _ in g.adj.get(k, ()):
            if nk in seen or nk[0] == "A":
                continue
            if nk in nodes and all(r in used for r in rs):
                seen.add(nk)
                todo.append(nk)
    return all(t in seen for t in terms if t[0] != "A") and (access_node is None
                                                             or access_node in seen)


def _size(r: Res) -> float:
    x0, y0, x1, y1 = r.rects[0]
    return max(x1 - x0, y1 - y0)


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def draw(src: Source, pins: list[str], storage: list[str]) -> tuple[CellLayout, Router]:
    """The cell from its layout source: the stored wiring (checked), or, for
    a source without one, the router's."""
    g = Grid(src, pins)
    rt = Router(g)
    if src.wiring is not None:
        claim_wiring(g, rt, src.wiring, str(src.path or src.cell))
    else:
        rt.run()
    c = CellLayout(src.cell, src.width)
    draw_cell_frame(c)
    cx = g.cx
    # diffusion: every transistor's rectangle (Source.diffusions), merged
    # into runs when the GDS is written
    for _, box in g.diffs:
        c.rect("diff", *box)
    # fixed shapes (contacts, gate poly over the diffusion, rails) and routed
    # shapes, per net and layer; each net's shapes closed over gaps below the
    # layer's spacing (li.3, poly.2, m1.2: one net's pieces that came close
    # without touching), then checked against every other net
    shapes: dict[tuple[str, str], list] = {}
    owned = [(r.fixed, r) for r in g.res if r.fixed]
    owned += [(net, g.res[k]) for net, used in sorted(rt.route.items()) for k in sorted(used)]
    npc = []
    for net, r in owned:
        for rc in r.rects:
            x0, y0, x1, y1 = rc
            rc = (max(x0, 0.0), y0, min(x1, src.width), y1)
            if r.layer in ("li1", "poly", "met1"):
                shapes.setdefault((net, r.layer), []).append(rc)
            else:
                c.rect(r.layer, *rc)
            if r.layer == "licon1" and not r.fixed:       # a poly contact: npc around it
                box = [x0 - NPC_ENC, y0 - NPC_ENC, x1 + NPC_ENC, y1 + NPC_ENC]
                if box[0] < R["npc.2"]:
                    box = [0.0, NPC_EDGE[0], box[2], NPC_EDGE[1]]
                if box[2] > src.width - R["npc.2"]:
                    box = [box[0], NPC_EDGE[0], src.width, NPC_EDGE[1]]
                npc.append(box)
    closed = {key: _close(rects, SPACE[key[1]]) for key, rects in shapes.items()}
    for (na, la), pa in closed.items():
        for (nb, lb), pb in closed.items():
            if la == lb and na < nb and _too_close(pa, pb, SPACE[la]):
                raise LayoutSourceError(f"{src.cell}: {na} and {nb} closer than the {la} "
                                        f"spacing after closing their gaps")
    net_li: dict[str, list] = {}
    for (net, layer), polys in sorted(closed.items()):
        for p in polys:
            c.polygon(layer, p.points.tolist())
            if layer == "li1" and net not in POWER:
                net_li.setdefault(net, []).append(p)
    for box in _merge_npc(npc):
        c.rect("npc", *box)
    used_all = set().union(*rt.route.values())
    licons = [rc for k, r in enumerate(g.res) for rc in r.rects
              if r.layer == "licon1" and (r.fixed or k in used_all)]
    for net in pins:              # the pin is the net's li1, labelled at its access point
        if net in POWER or net in ("VPB", "VNB"):
            continue
        if net not in net_li or net not in rt.access:
            raise LayoutSourceError(f"{src.cell}: pin {net} has no li1 access point")
        # the pin is the li1 piece its label stands on (a net joined through
        # poly has other li1 pieces: they stay plain li1, as a LEF pin shape
        # needs its label)
        x, y = _label_spot(g, rt, net, licons)
        on = [p for p in net_li[net] if p.contain(x, y)]
        if not on:
            raise LayoutSourceError(f"{src.cell}: the label of pin {net} is on none of its li1")
        for p in on:
            c.polygon("li1.pin", p.points.tolist())
        c.label("li1.label", net, x, y)
    for net in storage:
        if net not in net_li:
            raise LayoutSourceError(f"{src.cell}: storage node {net} has no li1")
        c.label("li1.label", net, *_label_spot(g, rt, net, licons))
    return c, rt


def _label_spot(g: Grid, rt: Router, net: str, licons) -> tuple[float, float]:
    """A point on the net's li1 away from every contact (Magic attaches a
    label over a contact to the contact, not to li1): the access point if it
    is clear, else a clear point of the route's li1."""
    pts = []
    if net in rt.access:
        x0, y0, x1, y1 = g.res[rt.access[net][0]].rects[0]
        pts.append(((x0 + x1) / 2, (y0 + y1) / 2))
    e = 2 * tech.GRID
    for k in sorted(rt.route[net]):
        r = g.res[k]
        if r.layer != "li1":
            continue
        for x0, y0, x1, y1 in r.rects:
            cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
            pts += [(cx, cy), (x0 + e, cy), (x1 - e, cy), (cx, y0 + e), (cx, y1 - e)]
    for x, y in pts:
        if not any(a <= x <= b and c <= y <= d for a, c, b, d in licons):
            return tech.snap(x), tech.snap(y)
    raise LayoutSourceError(f"{g.src.cell}: {net} has no li1 clear of contacts for its label")


def _close(rects, space):
    """One net's shapes on one layer, merged, with every gap and notch
    narrower than ``space`` filled (a morphological closing)."""
    polys = [gdstk.rectangle((r[0], r[1]), (r[2], r[3])) for r in rects]
    d = space / 2 - 0.001
    grown = gdstk.offset(polys, d, join="miter", use_union=True)
    out = gdstk.offset(grown, -d, join="miter", use_union=True)
    for p in out:
        p.points[:] = np.round(p.points / tech.GRID) * tech.GRID
    return out


def _too_close(pa, pb, space) -> bool:
    grown = gdstk.offset(pa, space - 0.001, join="round", tolerance=1e-4, use_union=True)
    return bool(gdstk.boolean(grown, pb, "and"))


def _merge_npc(boxes):
    """npc boxes merged where closer than npc.2 (one box over the group)."""
    boxes = [list(b) for b in boxes]
    changed = True
    while changed:
        changed = False
        for a in range(len(boxes)):
            for b in range(a + 1, len(boxes)):
                A, B = boxes[a], boxes[b]
                gx = max(B[0] - A[2], A[0] - B[2])
                gy = max(B[1] - A[3], A[1] - B[3])
                if gx < R["npc.2"] and gy < R["npc.2"]:
                    boxes[a] = [min(A[0], B[0]), min(A[1], B[1]), max(A[2], B[2]), max(A[3], B[3])]
                    del boxes[b]
                    changed = True
                    break
            if changed:
                break
    return [tuple(b) for b in boxes]


def generate(source: Path, out_gds: Path, pins: list[str], storage: list[str]) -> Path:
    src = load_source(source)
    c, _ = draw(src, pins, storage)
    return c.to_gds(out_gds)


def route(source: Path, pins: list[str], restarts: int = 8, log=print) -> dict:
    """Route the layout source again and store the wiring in it (the file
    is replaced whole)."""
    source = Path(source)
    src = load_source(source)
    src.wiring = None
    g = Grid(src, pins)
    rt = Router(g)
    n = rt.run(restarts=restarts)
    w = wiring_of(g, rt)
    data = json.loads(source.read_text())
    data["wiring"] = w
    tmp = source.with_suffix(".tmp")
    tmp.write_text(_dump(data))
    tmp.replace(source)
    log(f"{src.cell}: routed in {n} passes (try {rt.passes[0]}); wiring written to {source}")
    return w


def _dump(data: dict) -> str:
    """The layout source as JSON with one grid point list per line."""
    lines = ["{"]
    keys = [k for k in data if k not in ("columns", "wiring")]
    for k in keys:
        lines.append(f"  {json.dumps(k)}: {json.dumps(data[k])},")
    lines.append('  "columns": [')
    lines += [f"    {json.dumps(c)}," for c in data["columns"]]
    lines[-1] = lines[-1].rstrip(",")
    if "wiring" not in data:
        lines += ["  ]", "}"]
        return "\n".join(lines) + "\n"
    lines += ["  ],", '  "wiring": {']
    nets = sorted(data["wiring"])
    for i, net in enumerate(nets):
        w = data["wiring"][net]
        lines.append(f"    {json.dumps(net)}: {{")
        ks = sorted(w)
        for j, k in enumerate(ks):
            lines.append(f"      {json.dumps(k)}: {json.dumps(w[k])}{',' if j < len(ks) - 1 else ''}")
        lines.append("    }" + ("," if i < len(nets) - 1 else ""))
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    import argparse
    from .. import cells as cellsrc
    ap = argparse.ArgumentParser(prog="python -m iris_weave.layout.dense",
                                 description="route a dense cell and store its wiring")
    ap.add_argument("cmd", choices=["route"])
    ap.add_argument("cells", nargs="+")
    ap.add_argument("--restarts", type=int, default=8)
    a = ap.parse_args(argv)
    for name in a.cells:
        cell = cellsrc.load_any(name)
        if cell.generator != "dense":
            raise SystemExit(f"{cell.folder}/definition.json: {name} is not drawn on the dense path")
        route(cell.layout_source, list(cell.pins), a.restarts)
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
