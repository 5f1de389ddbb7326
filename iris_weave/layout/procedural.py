"""Procedural layout path: a linear-matrix cell on the hd template, drawn with gdstk.

The cell's layout source (``cells/<cell>/layout.json``) gives the order of
columns, left to right, alternating diffusion-contact columns (C) and gate
columns (G)::

    C0 G0 C1 G1 C2 ... Cn

Each entry is ``[n, p]``: for a C column the nets of the n- and p-diffusion
at that column (``null``: no contact, the diffusion just continues between
two stacked gates); for a G column the nets on the nfet and pfet gates
(``null``: no transistor there, the diffusion of that row is broken).

Geometry (all from :mod:`iris_weave.tech`):

* C and G columns are ``COL`` apart, the larger of the li1 pitch (li.1+li.3)
  and the mcon pitch (ct.1+ct.2), so every column can carry its own vertical
  li1 strip and mcon;
* vertical wiring is li1 in the columns, horizontal wiring is met1 on tracks
  between the rails; each multi-column net gets one track, found by a small
  exhaustive search that respects li1 spacing inside each column and met1
  spacing along each track;
* gate contacts sit in the poly-contact band between the diffusions, under
  one npc band; a split gate (different nets on the n and p gate) has its
  n-pad low (licon.14 from the n-diffusion) and its p-pad high (licon.9 from
  the p-diffusion).
"""
from __future__ import annotations

import itertools
import json
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..tech import HD_ROW as T, RULES as R
from .template import CellLayout, draw_cell_frame, site_width

POWER = {"VGND", "VPWR"}

LICON = R["licon.1"]
COL = max(R["li.1"] + R["li.3"], R["ct.1"] + R["ct.2"])          # 0.36
DIFF_END = LICON / 2 + R["licon.5a"]                               # diff beyond a contact column centre
EDGE = DIFF_END + R["difftap.3"] / 2                              # column centre to cell edge, minimum
POLY_W = R["poly.1a"]
PAD_W = LICON + 2 * R["licon.8a"]                                 # poly pad, x (0.33)
PAD_H = LICON + 2 * R["licon.8"]                                  # poly pad, y (0.27)
LI_PAD = LICON + 2 * R["li.5"]                                    # li1 around a licon, along y (0.33)
MCON = R["ct.1"]
M1_ENC_X = R["m1.5"]
M1_ENC_Y = R["m1.4"]
TRACK_H = MCON + 2 * M1_ENC_Y                                     # 0.23
TRACK_PITCH = TRACK_H + R["m1.2"]                                 # 0.37

# Poly-contact band: pads are placed from licon.14 (n side) to licon.9+psdm.5a (p side).
WN_MAX = 0.42
WP_MAX = 0.735
ND_Y0 = T.ndiff_bottom
PD_Y1 = T.pdiff_top
PAD_A = ND_Y0 + WN_MAX + R["licon.14"] + LICON / 2                # n-gate pad licon centre (0.93)
PAD_B = PAD_A + LICON + 2 * R["li.5"] + R["li.3"]                 # p-gate pad licon centre (1.43)
P_LICON_TO_PDIFF = 0.235                                          # licon.9 + psdm.5a (Magic rule)
NPC_ENC = R["licon.15"]


def _tracks() -> list[float]:
    lo = T.rail_m1_width / 2 + R["m1.2"] + TRACK_H / 2
    hi = T.height - T.rail_m1_width / 2 - R["m1.2"] - TRACK_H / 2
    ys, y = [], lo
    while y <= hi + 1e-9:
        ys.append(round(y, 4))
        y += TRACK_PITCH
    return ys


TRACKS = _tracks()


class LayoutSourceError(ValueError):
    pass


@dataclass
class Column:
    kind: str               # "C" or "G"
    x: float
    n: str | None
    p: str | None


@dataclass
class Placement:
    cell: str
    wn: float
    wp: float
    columns: list[Column]
    width: float
    labels: list[str] = field(default_factory=list)   # internal nodes to label
    pins: list[str] = field(default_factory=list)

    @property
    def pd_y0(self) -> float:
        return PD_Y1 - self.wp

    @property
    def nd_y1(self) -> float:
        return ND_Y0 + self.wn


def load_source(path: Path, pins: list[str], storage: list[str]) -> Placement:
    path = Path(path)
    try:
        src = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise LayoutSourceError(f"{path}:{e.lineno}: malformed layout source: {e.msg}") from None
    cell = src.get("cell") or path.parent.name
    wn, wp = float(src.get("wn", WN_MAX)), float(src.get("wp", 0.64))
    if not (tech.NFET_MIN_W <= wn <= WN_MAX):
        raise LayoutSourceError(f"{path}: wn={wn} outside [{tech.NFET_MIN_W}, {WN_MAX}]")
    if not (tech.PFET_MIN_W <= wp <= WP_MAX):
        raise LayoutSourceError(f"{path}: wp={wp} outside [{tech.PFET_MIN_W}, {WP_MAX}]")
    cols = src.get("columns")
    if not isinstance(cols, list) or len(cols) % 2 == 0 or len(cols) < 3:
        raise LayoutSourceError(f"{path}: 'columns' must alternate C G C ... C (odd length >= 3)")
    span = (len(cols) - 1) * COL
    width = site_width(span + 2 * EDGE)
    x0 = tech.snap((width - span) / 2)
    columns = []
    for i, pair in enumerate(cols):
        if not (isinstance(pair, list) and len(pair) == 2):
            raise LayoutSourceError(f"{path}: column {i} must be [n, p], got {pair!r}")
        columns.append(Column("C" if i % 2 == 0 else "G", tech.snap(x0 + i * COL), pair[0], pair[1]))
    return Placement(cell, wn, wp, columns, width, labels=list(storage), pins=list(pins))


# ---------------------------------------------------------------------------
# Terminals: where each net needs li1 in which column
# ---------------------------------------------------------------------------
@dataclass
class Term:
    col: int
    net: str
    lo: float        # li1 extent of the terminal itself
    hi: float
    side: str        # "n", "p", "g" (full gate), "gn", "gp"


# li1 of a contact keeps li.3 from the li1 rails
LI_RAIL = T.rail_li_width / 2
LICON_Y_MIN = LI_RAIL + R["li.3"] + R["li.5"]
LICON_Y_MAX = T.height - LICON_Y_MIN


def _licons(y0: float, y1: float) -> list[float]:
    """Centres of the licons stacked in a diffusion from y0 to y1."""
    enc = R["licon.5c"]
    lo, hi = max(y0 + enc, LICON_Y_MIN), min(y1 - enc, LICON_Y_MAX)
    pitch = LICON + R["licon.2"]
    n = max(1, int((hi - lo + R["licon.2"] + 1e-9) // pitch))
    total = n * LICON + (n - 1) * R["licon.2"]
    start = max(y0 + R["licon.5a"], min(lo + (hi - lo - total) / 2, hi - total)) + LICON / 2
    return [tech.snap(start + k * pitch) for k in range(n)]


def terminals(pl: Placement) -> list[Term]:
    terms = []
    for i, c in enumerate(pl.columns):
        if c.kind == "C":
            for side, net, (y0, y1) in (("n", c.n, (ND_Y0, pl.nd_y1)), ("p", c.p, (pl.pd_y0, PD_Y1))):
                if net is None:
                    continue
                ys = _licons(y0, y1)
                lo, hi = ys[0] - LI_PAD / 2, ys[-1] + LI_PAD / 2
                if net == "VGND":
                    lo = 0.0
                if net == "VPWR":
                    hi = T.height
                terms.append(Term(i, net, lo, hi, side))
        else:
            if c.n is not None and c.n == c.p:
                terms.append(Term(i, c.n, PAD_A - LI_PAD / 2, PAD_A + LI_PAD / 2, "g"))
            else:
                if c.n is not None:
                    terms.append(Term(i, c.n, PAD_A - LI_PAD / 2, PAD_A + LI_PAD / 2, "gn"))
                if c.p is not None:
                    terms.append(Term(i, c.p, PAD_B - LI_PAD / 2, PAD_B + LI_PAD / 2, "gp"))
    return terms


# ---------------------------------------------------------------------------
# Routing: each multi-column net gets one met1 track, or a low and a high
# track joined in a column where its li1 spans both (a full gate, or a
# contact column with the net on both diffusions).
# ---------------------------------------------------------------------------
LOW_SIDES = ("n", "gn")
HIGH_SIDES = ("p", "gp")


def _targets(t: Term, lohi: tuple[float, float] | None) -> list[float]:
    if lohi is None:
        return []
    lo, hi = lohi
    if lo == hi or t.side == "g":
        return sorted({lo, hi})
    return [lo] if t.side in LOW_SIDES else [hi]


def _pad_centre(lohi) -> float:
    return PAD_A if lohi is None else min(max(lohi[0], PAD_A), PAD_B)


def _li_segments(terms: list[Term], assign: dict) -> dict[int, list[tuple[str, float, float]]]:
    """li1 extent per column and net for a given track assignment."""
    seg: dict[int, dict[str, list[float]]] = {}
    for t in terms:
        lohi = assign.get(t.net)
        lo, hi = t.lo, t.hi
        if t.side == "g":       # full gate: its pad slides between PAD_A and PAD_B
            c = _pad_centre(lohi)
            lo, hi = c - LI_PAD / 2, c + LI_PAD / 2
        for y in _targets(t, lohi):
            lo, hi = min(lo, y - MCON / 2), max(hi, y + MCON / 2)
        d = seg.setdefault(t.col, {})
        if t.net in d:
            d[t.net] = [min(d[t.net][0], lo), max(d[t.net][1], hi)]
        else:
            d[t.net] = [lo, hi]
    return {c: [(n, v[0], v[1]) for n, v in d.items()] for c, d in seg.items()}


def _column_ok(segs: list[tuple[str, float, float]]) -> bool:
    segs = sorted(segs, key=lambda s: s[1])
    for a, b in zip(segs, segs[1:]):
        if b[1] - a[2] < R["li.3"] - 1e-9:
            return False
    return True


def track_columns(terms: list[Term], net: str, lohi: tuple[float, float]) -> dict[float, list[int]]:
    """Columns that each track of a net reaches with an mcon."""
    out: dict[float, set[int]] = {}
    for t in terms:
        if t.net == net:
            for y in _targets(t, lohi):
                out.setdefault(y, set()).add(t.col)
    # a column whose li1 spans both tracks joins them: give it an mcon on both
    if lohi[0] != lohi[1]:
        both = _both_columns(terms, net)
        for y in lohi:
            out.setdefault(y, set()).update(both)
    return {y: sorted(cs) for y, cs in out.items()}


def _both_columns(terms: list[Term], net: str) -> set[int]:
    sides: dict[int, set[str]] = {}
    for t in terms:
        if t.net == net:
            sides.setdefault(t.col, set()).add(t.side)
    return {c for c, s in sides.items()
            if "g" in s or (s & set(LOW_SIDES) and s & set(HIGH_SIDES))}


def route(pl: Placement) -> tuple[list[Term], dict[str, tuple[float, float]]]:
    terms = terminals(pl)
    cols_of: dict[str, set[int]] = {}
    for t in terms:
        cols_of.setdefault(t.net, set()).add(t.col)
    need = sorted((n for n, cs in cols_of.items() if len(cs) > 1 and n not in POWER),
                  key=lambda n: -(max(cols_of[n]) - min(cols_of[n])))
    xs = [c.x for c in pl.columns]
    options: dict[str, list[tuple[float, float]]] = {}
    for n in need:
        opts = [(y, y) for y in TRACKS]
        sides = {t.side for t in terms if t.net == n}
        if _both_columns(terms, n) and sides & set(LOW_SIDES) and sides & set(HIGH_SIDES):
            opts += [(a, b) for a, b in itertools.combinations(TRACKS, 2)]
        options[n] = opts

    assign: dict[str, tuple[float, float]] = {}

    def ok_partial() -> bool:
        by_track: dict[float, list[tuple[float, float]]] = {}
        for n, lohi in assign.items():
            for y, cs in track_columns(terms, n, lohi).items():
                by_track.setdefault(y, []).append(
                    (xs[cs[0]] - MCON / 2 - M1_ENC_X, xs[cs[-1]] + MCON / 2 + M1_ENC_X))
        for spans in by_track.values():
            spans.sort()
            for a, b in zip(spans, spans[1:]):
                if b[0] - a[1] < R["m1.2"] - 1e-9:
                    return False
        segs = _li_segments([t for t in terms if t.net in assign or t.net not in need], assign)
        return all(_column_ok(s) for s in segs.values())

    def search(k: int) -> bool:
        if k == len(need):
            return True
        for opt in options[need[k]]:
            assign[need[k]] = opt
            if ok_partial() and search(k + 1):
                return True
            del assign[need[k]]
        return False

    if not ok_partial():
        raise LayoutSourceError(f"{pl.cell}: terminals collide in a column before routing")
    if not search(0):
        raise LayoutSourceError(f"{pl.cell}: no track assignment routes nets {need}")
    return terms, assign


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def draw(pl: Placement) -> CellLayout:
    terms, assign = route(pl)
    c = CellLayout(pl.cell, pl.width)
    draw_cell_frame(c)
    cols = pl.columns
    nd = (ND_Y0, pl.nd_y1)
    pd = (pl.pd_y0, PD_Y1)

    # diffusion runs, one row at a time
    for row, yy in (("n", nd), ("p", pd)):
        run_start = None
        for i, col in enumerate(cols):
            net = col.n if row == "n" else col.p
            if col.kind == "C":
                if run_start is None:
                    run_start = i
                continue
            if net is None:                          # diffusion broken here
                _close_run(c, cols, run_start, i - 1, row, yy)
                run_start = None
        _close_run(c, cols, run_start, len(cols) - 1, row, yy)

    # gates and poly pads
    pad_ys = []
    for i, col in enumerate(cols):
        if col.kind != "G":
            continue
        x = col.x
        bot, top = nd[0] - R["poly.8"], pd[1] + R["poly.8"]
        if col.n is not None and col.n == col.p:
            yc = _pad_centre(assign.get(col.n))
            c.rect("poly", x - POLY_W / 2, bot, x + POLY_W / 2, top)
            _poly_pad(c, x, yc)
            pad_ys.append((x, yc))
        else:
            if col.n is not None:
                c.rect("poly", x - POLY_W / 2, bot, x + POLY_W / 2, PAD_A)
                _poly_pad(c, x, PAD_A)
                pad_ys.append((x, PAD_A))
            if col.p is not None:
                c.rect("poly", x - POLY_W / 2, PAD_B, x + POLY_W / 2, top)
                _poly_pad(c, x, PAD_B)
                pad_ys.append((x, PAD_B))
    if pad_ys:
        xs = [p[0] for p in pad_ys]
        c.rect("npc", min(xs) - PAD_W / 2 - NPC_ENC, PAD_A - LICON / 2 - NPC_ENC,
               max(xs) + PAD_W / 2 + NPC_ENC, PAD_B + LICON / 2 + NPC_ENC)

    # diffusion contacts
    for col in cols:
        if col.kind != "C":
            continue
        for net, (y0, y1) in ((col.n, nd), (col.p, pd)):
            if net is None:
                continue
            for y in _licons(y0, y1):
                c.rect("licon1", col.x - LICON / 2, y - LICON / 2, col.x + LICON / 2, y + LICON / 2)

    # li1 in the columns
    net_shapes: dict[str, list[tuple[float, float, float, float]]] = {}
    for ci, segs in _li_segments(terms, assign).items():
        x = cols[ci].x
        for net, lo, hi in segs:
            box = (x - R["li.1"] / 2, lo, x + R["li.1"] / 2, hi)
            c.rect("li1", *box)
            net_shapes.setdefault(net, []).append(box)

    # met1 tracks and mcons
    xs = [col.x for col in cols]
    for net, lohi in assign.items():
        for y, cs in track_columns(terms, net, lohi).items():
            for ci in cs:
                c.rect("mcon", xs[ci] - MCON / 2, y - MCON / 2, xs[ci] + MCON / 2, y + MCON / 2)
            c.rect("met1", xs[cs[0]] - MCON / 2 - M1_ENC_X, y - TRACK_H / 2,
                   xs[cs[-1]] + MCON / 2 + M1_ENC_X, y + TRACK_H / 2)

    # labels: signal pins on li1 (pin + label), storage nodes as labels
    for net in pl.pins:
        if net in POWER or net in ("VPB", "VNB"):
            continue
        if net not in net_shapes:
            raise LayoutSourceError(f"{pl.cell}: pin {net} has no li1 shape in the layout source")
        box = max(net_shapes[net], key=lambda b: b[3] - b[1])
        c.pin(net, "li1", box)
    for net in pl.labels:
        if net not in net_shapes:
            raise LayoutSourceError(f"{pl.cell}: storage node {net} has no li1 shape")
        box = net_shapes[net][0]
        c.label("li1.label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return c


def _close_run(c: CellLayout, cols, start, end, row, yy) -> None:
    if start is None:
        return
    while end > start and cols[end].kind != "C":
        end -= 1
    if cols[start].kind != "C" or cols[end].kind != "C" or end == start:
        return
    for k in (start, end):
        net = cols[k].n if row == "n" else cols[k].p
        if net is None:
            raise LayoutSourceError(f"{c.name}: diffusion run ends without a contact at column {k}")
    c.rect("diff", cols[start].x - DIFF_END, yy[0], cols[end].x + DIFF_END, yy[1])


def _poly_pad(c: CellLayout, x: float, y: float) -> None:
    c.rect("poly", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
    c.rect("licon1", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)


def generate(source: Path, out_gds: Path, pins: list[str], storage: list[str]) -> Path:
    pl = load_source(source, pins, storage)
    return draw(pl).to_gds(out_gds)
