"""Procedural layout path: a linear-matrix cell on the hd template, drawn with gdstk.

The cell's layout source (``cells/<cell>/layout.json``) gives the order of
columns, left to right, alternating diffusion-contact columns (C) and gate
columns (G)::

    C0 G0 C1 G1 C2 ... Cn

Each entry is ``[n, p]``: for a C column the nets of the n- and p-diffusion
at that column (``null``: no contact, the diffusion just continues between
two stacked gates); for a G column the nets on the nfet and pfet gates
(``null``: no transistor there, the diffusion of that row is broken).

A double-height (5.44 um) cell gives ``"rows": [bottom, top]`` instead of
``columns``, each row in the same format on one shared column grid.  The top
row is the hd row mirrored in y (nfets by the top VGND rail, pfets by the
shared VPWR rail), as the template's frame is.  The router works on one grid
over both rows (5 met1 tracks per row); li1 may cross the middle VPWR rail in
a column where no fixed li1 blocks it, and the rail's li1 is then drawn in
pieces li.3 clear of the crossing, each tied to the continuous met1 rail by
an mcon (a crossing claims the neighbouring columns whose VPWR li1 lands on
the rail, so no such piece can shrink below li.6 and vanish).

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

import hashlib
import json
import os
import pickle
import random
from dataclasses import dataclass, field
from pathlib import Path

from .. import paths, tech
from ..tech import HD_ROW as T, RULES as R
from .template import TAP_HOLE_HW, CellLayout, draw_cell_frame, site_width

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
# via1 and met2 (opt-in per cell, "met2" in the layout source): a via1 on a
# met1 track node, its met1 and met2 pads as the kit's M1M2_PR (via.5a /
# m2.5 along x, via.4a / m2.4 along y); met2 runs from track to track in a
# column and, dearer, along a track.
VIA1 = R["via.1a"]
V1_M1 = (VIA1 + 2 * R["via.5a"], VIA1 + 2 * R["via.4a"])         # met1 pad 0.32 x 0.26
V1_M2 = (VIA1 + 2 * R["m2.5"], VIA1 + 2 * R["m2.4"])             # met2 pad 0.32 x 0.26

# Poly-contact band: pads are placed from licon.14 (n side) to licon.9+psdm.5a (p side).
WN_MAX = 0.42
WP_MAX = 0.735
ND_Y0 = T.ndiff_bottom
PD_Y1 = T.pdiff_top
PAD_A = ND_Y0 + WN_MAX + R["licon.14"] + LICON / 2                # n-gate pad licon centre (0.93)
PAD_B = PAD_A + LICON + 2 * R["li.5"] + R["li.3"]                 # p-gate pad licon centre (1.43)
PAD_M = (PAD_A + PAD_B) / 2                                       # full-gate pad licon centre
NPC_ENC = R["licon.15"]
TAP_IMPLANT_HW = DIFF_END + R["nsd.5a"]                           # tap implant patch, half width
# A well tap as the kit's tapvpwrvgnd_1 draws it: the rail's own implant band
# (nsdm across VGND, psdm across VPWR, implant_overhang either side of the
# rail) continues over the tap column, so a kit row above or below meets the
# same implant there; the tap starts nsd.5a beyond that band, one licon
# licon.7 inside it.  TAP_CONTACT: the span _licons places that one licon in.
TAP_Y0 = tech.snap(T.implant_overhang + R["nsd.5a"])                       # 0.315
TAP_CONTACT = (tech.snap(TAP_Y0 + R["licon.7"] - R["licon.5c"]),
               tech.snap(TAP_Y0 + R["licon.7"] + LICON + R["licon.5c"]))
assert abs(TAP_IMPLANT_HW - TAP_HOLE_HW) < 1e-9                  # the frame's hole fits the patch


def _tracks() -> list[float]:
    """Horizontal met1 tracks, spread evenly between the rails.

    As many as the minimum pitch allows, then spread: the extra room keeps a
    router's via pad on a pin (met1 0.26 um tall) m1.2 clear of the tracks
    above and below it.
    """
    lo = T.rail_m1_width / 2 + R["m1.2"] + TRACK_H / 2
    hi = T.height - T.rail_m1_width / 2 - R["m1.2"] - TRACK_H / 2
    n = int((hi - lo) / TRACK_PITCH + 1e-9) + 1
    pitch = (hi - lo) / (n - 1)
    return [tech.snap(lo + i * pitch) for i in range(n)]


TRACKS = _tracks()


def tracks_for(nrows: int) -> list[float]:
    """Tracks of a cell of 1 or 2 rows, bottom to top: each row's tracks
    (the upper row's mirrored), so 5 per row."""
    out = list(TRACKS)
    if nrows == 2:
        out += [tech.snap(2 * T.height - y) for y in reversed(TRACKS)]
    elif nrows != 1:
        raise LayoutSourceError(f"{nrows} rows: only single and double height cells exist")
    return out


class LayoutSourceError(ValueError):
    pass


@dataclass
class Column:
    kind: str               # "C" or "G"
    x: float
    n: str | None
    p: str | None
    wn: float = 0.0         # nfet / n-diffusion width at this column
    wp: float = 0.0         # pfet / p-diffusion width at this column
    tap: bool = False       # a well-tap column (ptap VGND, ntap VPWR)

    def ndiff(self) -> tuple[float, float]:
        if self.tap:
            return TAP_CONTACT
        return ND_Y0, ND_Y0 + self.wn

    def pdiff(self) -> tuple[float, float]:
        if self.tap:
            return tech.snap(T.height - TAP_CONTACT[1]), tech.snap(T.height - TAP_CONTACT[0])
        return PD_Y1 - self.wp, PD_Y1


@dataclass
class Placement:
    cell: str
    wn: float
    wp: float
    columns: list[Column]   # the bottom row (the only one of a single-height cell)
    width: float
    labels: list[str] = field(default_factory=list)   # internal nodes to label
    pins: list[str] = field(default_factory=list)
    rows: list[list[Column]] = field(default_factory=list)   # bottom row first
    met2_nets: list[str] = field(default_factory=list)   # nets the router may lift to met2

    def __post_init__(self):
        if not self.rows:
            self.rows = [self.columns]

    @property
    def nrows(self) -> int:
        return len(self.rows)

    @property
    def height(self) -> float:
        return tech.snap(self.nrows * T.height)

    @property
    def xs(self) -> list[float]:
        """x of every routing column (the rows share one column grid)."""
        return [c.x for c in max(self.rows, key=len)]


def _check_widths(path, where, wn, wp) -> None:
    for w in (wn, wp):
        if abs(w / tech.SIZING_GRID - round(w / tech.SIZING_GRID)) > 1e-6:
            raise LayoutSourceError(f"{path}: {where}: width {w} off the {tech.SIZING_GRID} um grid")
    if not (tech.NFET_MIN_W <= wn <= WN_MAX):
        raise LayoutSourceError(f"{path}: {where}: wn={wn} outside [{tech.NFET_MIN_W}, {WN_MAX}]")
    if not (tech.PFET_MIN_W <= wp <= WP_MAX):
        raise LayoutSourceError(f"{path}: {where}: wp={wp} outside [{tech.PFET_MIN_W}, {WP_MAX}]")


def load_source(path: Path, pins: list[str], storage: list[str]) -> Placement:
    path = Path(path)
    try:
        src = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise LayoutSourceError(f"{path}:{e.lineno}: malformed layout source: {e.msg}") from None
    return placement_from_dict(src, path, pins, storage)


def placement_from_dict(src: dict, path, pins: list[str], storage: list[str]) -> Placement:
    """Single height: ``columns``.  Double height: ``rows`` = [bottom, top], each
    a C G C ... C list on one shared column grid; the top row is drawn mirrored
    in y (its nfets by the top VGND rail, its pfets by the shared VPWR rail)."""
    cell = src.get("cell") or path.parent.name
    wn, wp = float(src.get("wn", WN_MAX)), float(src.get("wp", 0.64))
    _check_widths(path, "cell", wn, wp)
    if "rows" in src:
        rows_src = src["rows"]
        if not isinstance(rows_src, list) or len(rows_src) != 2:
            raise LayoutSourceError(f"{path}: 'rows' must be [bottom_columns, top_columns]")
        where = ["rows[0]", "rows[1]"]
    else:
        rows_src = [src.get("columns")]
        where = ["columns"]
    for w, cols in zip(where, rows_src):
        if not isinstance(cols, list) or len(cols) % 2 == 0 or len(cols) < 3:
            raise LayoutSourceError(f"{path}: '{w}' must alternate C G C ... C (odd length >= 3)")
    span = (max(len(c) for c in rows_src) - 1) * COL
    width = site_width(span + 2 * EDGE)
    x0 = tech.snap((width - span) / 2)
    rows = [_parse_row(cols, path, w, x0, wn, wp) for w, cols in zip(where, rows_src)]
    met2 = src.get("met2", [])
    used = {n for cols in rows for c in cols for n in (c.n, c.p) if n is not None}
    if not isinstance(met2, list) or not all(isinstance(n, str) for n in met2):
        raise LayoutSourceError(f"{path}: 'met2' must be a list of net names")
    for n in met2:
        if n in POWER or n not in used:
            raise LayoutSourceError(f"{path}: 'met2' names {n!r}, not a signal net of the rows")
    return Placement(cell, wn, wp, rows[0], width, labels=list(storage), pins=list(pins),
                     rows=rows, met2_nets=list(met2))


def _parse_row(cols: list, path, where: str, x0: float, wn: float, wp: float) -> list[Column]:
    pre = "" if where == "columns" else f"{where}: "
    columns = []
    for i, entry in enumerate(cols):
        kind = "C" if i % 2 == 0 else "G"
        if kind == "C" and isinstance(entry, list) and len(entry) == 3 and entry[2] == {"tap": True}:
            _check_tap(path, pre, cols, i)
            columns.append(Column("C", tech.snap(x0 + i * COL), "VGND", "VPWR", wn, wp, tap=True))
            continue
        ok = isinstance(entry, list) and (len(entry) == 2 or (
            kind == "G" and len(entry) == 3 and isinstance(entry[2], dict)))
        if not ok:
            raise LayoutSourceError(f"{path}: {pre}column {i} must be [n, p]"
                                    f"{' or [n, p, {wn, wp}]' if kind == 'G' else ''}, got {entry!r}")
        col = Column(kind, tech.snap(x0 + i * COL), entry[0], entry[1], wn, wp)
        if len(entry) == 3:
            col.wn = float(entry[2].get("wn", wn))
            col.wp = float(entry[2].get("wp", wp))
            _check_widths(path, f"{pre}column {i}", col.wn, col.wp)
        columns.append(col)
    # a contact column is as wide as the widest transistor beside it
    for i, col in enumerate(columns):
        if col.kind != "C":
            continue
        nbr = [columns[j] for j in (i - 1, i + 1) if 0 <= j < len(columns)]
        wns = [g.wn for g in nbr if g.n is not None]
        wps = [g.wp for g in nbr if g.p is not None]
        col.wn = max(wns) if wns else wn
        col.wp = max(wps) if wps else wp
    return columns


def _check_tap(path, pre: str, cols: list, i: int) -> None:
    """A well-tap column ``["VGND", "VPWR", {"tap": true}]``: ptap by the VGND
    rail, ntap by VPWR, with no diffusion in the gate columns either side (so
    the tap keeps difftap.3 from every diffusion and its own implant fits)."""
    if cols[i][:2] != ["VGND", "VPWR"]:
        raise LayoutSourceError(f"{path}: {pre}column {i}: a tap column is [\"VGND\", \"VPWR\", "
                                f"{{\"tap\": true}}]")
    if not (0 < i < len(cols) - 1) or cols[i - 1] != [None, None] or cols[i + 1] != [None, None]:
        raise LayoutSourceError(f"{path}: {pre}column {i}: a tap column needs a broken gate "
                                f"column [null, null] on both sides")


def tap_xs(rows: list[list[Column]]) -> list[float]:
    """x of the tap columns; a double-height cell taps both rows at the same x
    (the implant patches of the two rows meet at the shared VPWR rail)."""
    per = [sorted(c.x for c in cols if c.tap) for cols in rows]
    if any(p != per[0] for p in per):
        raise LayoutSourceError("tap columns differ between the rows of a double-height cell")
    return per[0]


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
    """Terminals of every row in cell coordinates (the top row mirrored in y)."""
    terms = []
    for r, cols in enumerate(pl.rows):
        for t in _row_terminals(pl.cell, cols):
            if r % 2:
                t.lo, t.hi = tech.snap(pl.height - t.hi), tech.snap(pl.height - t.lo)
            terms.append(t)
    return terms


def _row_terminals(cell: str, columns: list[Column]) -> list[Term]:
    """Terminals of one row, in the row's own coordinates (VGND rail at y=0)."""
    terms = []
    for i, c in enumerate(columns):
        if c.kind == "C":
            for side, net, (y0, y1) in (("n", c.n, c.ndiff()), ("p", c.p, c.pdiff())):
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
            for net, other in ((c.n, c.p), (c.p, c.n)):
                if net in POWER and other is not None and other != net:
                    raise LayoutSourceError(f"{cell}: column {i}: a gate tied to {net} "
                                            f"must be the only transistor of its column")
            if c.n is not None and c.n == c.p:
                terms.append(Term(i, c.n, PAD_M - LI_PAD / 2, PAD_M + LI_PAD / 2, "g"))
            else:
                if c.n is not None:
                    terms.append(Term(i, c.n, PAD_A - LI_PAD / 2, PAD_A + LI_PAD / 2, "gn"))
                if c.p is not None:
                    terms.append(Term(i, c.p, PAD_B - LI_PAD / 2, PAD_B + LI_PAD / 2, "gp"))
    for t in terms:     # a gate tied to a supply reaches its rail in li1
        if t.side.startswith("g") and t.net == "VPWR":
            t.hi = T.height
        elif t.side.startswith("g") and t.net == "VGND":
            t.lo = 0.0
    return terms


# ---------------------------------------------------------------------------
# Routing: a grid router on li1 (vertical, in the columns) and met1
# (horizontal, on the tracks), joined by mcon.  Fixed li1 (contacts and gate
# pads) decides which grid nodes a net may use; nets are routed one after
# the other by Dijkstra from the growing tree, and a net that fails is moved
# to the front and all are routed again.
# ---------------------------------------------------------------------------
LI_W = R["li.1"]
LI_S = R["li.3"]


def _gap(a0, a1, b0, b1) -> float:
    return max(b0 - a1, a0 - b1)


class Router:
    """Negotiated-congestion (PathFinder-style) router on the column/track grid.

    Resources: li1 nodes ("L", col, track), met1 nodes ("M", col, track) and
    the met1 gaps between neighbouring columns ("G", 2*col+-1, track), which
    two different nets may not share (met1 ends of adjacent columns are
    closer than m1.2).  Nets the layout source lists under "met2" may also
    use met2 nodes ("V", col, track), joined to the met1 node below by a
    via1 and to the met2 nodes beside them (vertical steps cheaper than
    horizontal ones: met2 above the cells runs vertically); a met2 node
    claims the met2 gaps ("H", 2*col+-1, track) to its neighbouring columns
    (pads 0.32 wide at the 0.36 column pitch: closer than m2.2; along the
    column and diagonally the 0.43 um track pitch keeps m2.2).  Every net is routed each pass; resources used by more
    than one net get dearer (present and history costs) until none is.
    """

    def __init__(self, pl: Placement, terms: list[Term]):
        self.pl, self.terms = pl, terms
        self.routed: dict[str, tuple] = {}
        self.tracks = tracks_for(pl.nrows)
        self.ncol, self.ntr = len(pl.xs), len(self.tracks)
        # the track pair (below, above) of a shared rail that li1 may cross
        self.cross_k = len(TRACKS) - 1 if pl.nrows == 2 else None
        self.fixed: dict[int, list[tuple[str, float, float]]] = {}
        for t in terms:
            self.fixed.setdefault(t.col, []).append((t.net, t.lo, t.hi))
        # columns whose VPWR li1 ends on the shared middle rail
        self.mid_vpwr = {t.col for t in terms if pl.nrows == 2 and t.net == "VPWR"
                         and t.lo - 1e-9 <= T.height <= t.hi + 1e-9}
        self.met2 = set(pl.met2_nets)
        # tracks where a via1's met1 pad (taller than the track) keeps m1.2 from the rails
        rails = [i * T.height for i in range(pl.nrows + 1)]
        self.via1_k = {k for k, y in enumerate(self.tracks)
                       if all(_gap(y - V1_M1[1] / 2, y + V1_M1[1] / 2,
                                   ry - T.rail_m1_width / 2, ry + T.rail_m1_width / 2)
                              >= R["m1.2"] - 1e-9 for ry in rails)}

    def node_iv(self, k):
        return self.tracks[k] - MCON / 2, self.tracks[k] + MCON / 2

    def crosses(self, k, kk) -> bool:
        """Does li1 from track k to track kk cross the shared middle rail?"""
        return self.cross_k is not None and min(k, kk) == self.cross_k and max(k, kk) == self.cross_k + 1

    def cross_resources(self, c):
        """A crossing of the middle rail at column c cuts the rail's li1 li.3
        either side.  Crossings at c and c+2 leave between them a piece too
        short for li.6, which is dropped: harmless unless VPWR li1 of column
        c+1 lands on it.  So a crossing claims each neighbouring column that
        has such VPWR li1; two crossings may not claim the same one."""
        return tuple(("X", cc) for cc in (c - 1, c + 1) if cc in self.mid_vpwr)

    def li_allowed(self, net, c, y0, y1) -> bool:
        """May `net` draw li1 from y0 to y1 in column c, given the fixed li1?"""
        for n, lo, hi in self.fixed.get(c, []):
            if n != net and _gap(y0, y1, lo, hi) < LI_S - 1e-9:
                return False
        return True

    def term_nodes(self, t: Term) -> list[int]:
        return [k for k in range(self.ntr)
                if _gap(*self.node_iv(k), t.lo, t.hi) < LI_S - 1e-9
                and self.li_allowed(t.net, t.col, *self.node_iv(k))]

    @staticmethod
    def resources(n):
        layer, c, k = n
        if layer == "L":
            return (n,)
        if layer == "V":
            return (n, ("H", 2 * c - 1, k), ("H", 2 * c + 1, k))
        return (n, ("G", 2 * c - 1, k), ("G", 2 * c + 1, k))

    def neighbours(self, net, n):
        layer, c, k = n
        if layer == "L":
            for kk in (k - 1, k + 1):
                if 0 <= kk < self.ntr and self.li_allowed(net, c, *self.node_iv(kk)) and \
                        self.li_allowed(net, c, min(self.tracks[k], self.tracks[kk]) - MCON / 2,
                                        max(self.tracks[k], self.tracks[kk]) + MCON / 2):
                    yield ("L", c, kk), 1.0
            yield ("M", c, k), 2.5
        elif layer == "V":
            for kk in (k - 1, k + 1):
                if 0 <= kk < self.ntr:
                    yield ("V", c, kk), MET2_STEP
            for cc in (c - 1, c + 1):
                if 0 <= cc < self.ncol:
                    yield ("V", cc, k), MET2_STEP_H
            if k in self.via1_k:
                yield ("M", c, k), VIA1_COST
        else:
            for cc in (c - 1, c + 1):
                if 0 <= cc < self.ncol:
                    yield ("M", cc, k), 1.0
            if self.li_allowed(net, c, *self.node_iv(k)):
                yield ("L", c, k), 2.5
            if net in self.met2 and k in self.via1_k:
                yield ("V", c, k), VIA1_COST

    @staticmethod
    def owner(r, user):
        """li1 reserved for a pin's access belongs to the pin's net."""
        return user[7:] if r[0] == "L" and user.startswith("ACCESS:") else user

    def others(self, r, user) -> int:
        users = self.occ.get(r)
        if not users:
            return 0
        me = self.owner(r, user)
        return len({self.owner(r, u) for u in users} - {me})

    def cost(self, net, n, base):
        c = 0.0
        for r in self.resources(n):
            others = self.others(r, net)
            c += self.hist.get(r, 0.0) + self.pres * others
        return base * (1.0 + c)

    def route_net(self, net: str):
        import heapq
        groups = []
        for t in self.terms:
            if t.net == net:
                nodes = self.term_nodes(t)
                if not nodes:
                    raise LayoutSourceError(f"{self.pl.cell}: a terminal of {net} in column "
                                            f"{t.col} reaches no routing track")
                groups.append({("L", t.col, k) for k in nodes})
        tree = set(groups[0])
        edges = []
        own_x: set = set()          # rail-crossing claims of this net's route so far
        pending = []
        for g in groups[1:]:
            if g & tree:
                tree |= g
            else:
                pending.append(g)
        while pending:
            targets = set().union(*pending)
            dist = {n: 0.0 for n in tree}
            prev: dict = {}
            heap = [(0.0, n) for n in tree]
            heapq.heapify(heap)
            hit = None
            while heap:
                d, n = heapq.heappop(heap)
                if d > dist.get(n, float("inf")):
                    continue
                if n in targets:
                    hit = n
                    break
                for m, w in self.neighbours(net, n):
                    nd = d + self.cost(net, m, w)
                    if m[0] == n[0] == "L" and self.crosses(n[2], m[2]):
                        if own_x & set(self.cross_resources(n[1])):
                            continue
                        nd += w * sum(self.hist.get(r, 0.0) + self.pres * self.others(r, net)
                                      for r in self.cross_resources(n[1]))
                    if nd < dist.get(m, float("inf")):
                        dist[m] = nd
                        prev[m] = n
                        heapq.heappush(heap, (nd, m))
            if hit is None:
                raise LayoutSourceError(f"{self.pl.cell}: net {net} cannot reach all its terminals")
            path = [hit]
            while path[-1] not in tree:
                path.append(prev[path[-1]])
            edges += list(zip(path, path[1:]))
            own_x |= {r for a, b in zip(path, path[1:]) if a[0] == b[0] == "L"
                      and self.crosses(a[2], b[2]) for r in self.cross_resources(a[1])}
            tree |= set(path)
            for g in list(pending):
                if g & tree:
                    tree |= g
                    pending.remove(g)
        return tree, edges

    # Pin access: a block-level router leaves a li1 pin upwards with an mcon
    # and a via1 stacked on one point; their met1 pads reach into the
    # neighbouring tracks and columns.  Each signal pin therefore reserves one
    # spot on its li1: the met1 node there and the gaps to its neighbours
    # stay free of every net, the pin's own included (its met1 is an
    # obstruction in the LEF).  The track spacing keeps the pad clear of the
    # tracks above and below.
    def access_candidates(self, net):
        """(col, track, li1 chain) spots: on the pin's li1 or joined to it in li1."""
        cands = {}
        for t in self.terms:
            if t.net != net:
                continue
            start = self.term_nodes(t)
            for k0 in start:
                cands.setdefault((t.col, k0), [])
                for step in (-1, 1):
                    chain, k = [], k0
                    while 0 <= k + step < self.ntr and not self.crosses(k, k + step):
                        a, b = sorted((self.tracks[k], self.tracks[k + step]))
                        if not self.li_allowed(net, t.col, a - MCON / 2, b + MCON / 2):
                            break
                        k += step
                        chain = chain + [k]
                        if (t.col, k) not in cands or len(cands[(t.col, k)]) > len(chain):
                            cands[(t.col, k)] = [k0] + chain
        return sorted(cands.items())

    def access_resources(self, c, k, chain):
        # the block router's via1 stacks on the mcon.  In a cell with met2
        # its met2 pad is kept free too.  Next to a rail (a track outside
        # via1_k) the via1's met1 only fits shifted off the track towards the
        # next one, where the kit's M1M2_PR met2 (0.26 x 0.32) comes closer
        # than m2.2 to a met2 pad on that next track, in its own column or a
        # neighbouring one: those met2 nodes are kept free as well (on a
        # via1 track the 0.43 um track pitch keeps m2.2 to them).  A cell
        # without met2 has none to keep away: its pins choose their spots
        # exactly as before met2 existed.
        m2 = []
        if self.pl.met2_nets:
            m2 = list(self.resources(("V", c, k)))
            if k not in self.via1_k:
                m2 += [("V", c + dc, k + dk) for dc in (-1, 0, 1) for dk in (-1, 0, 1)
                       if dk and 0 <= c + dc < self.ncol and 0 <= k + dk < self.ntr]
        return list(self.resources(("M", c, k))) + m2 + [("L", c, kk) for kk in chain]

    def choose_access(self, net):
        user = "ACCESS:" + net
        best = None
        for (c, k), chain in self.access_candidates(net):
            cost = 0.1 * len(chain)
            for r in self.access_resources(c, k, chain):
                cost += self.hist.get(r, 0.0) + self.pres * self.others(r, user)
            key = (cost, c, k)
            if best is None or key < best[0]:
                best = (key, (c, k, tuple(chain)))
        if best is None:
            raise LayoutSourceError(f"{self.pl.cell}: pin {net} has no li1 on a routing track")
        return best[1]

    def run(self, nets: list[str], pins: list[str] = (), passes: int = 40):
        self.occ: dict = {}
        self.hist: dict = {}
        self.pres = 0.5
        routes: dict[str, tuple] = {}
        self.access: dict[str, tuple[int, int]] = {}
        for _ in range(passes):
            for net in list(nets) + ["ACCESS:" + p for p in pins]:
                if net in routes:
                    for r in routes[net]:
                        self.occ[r].discard(net)
                if net.startswith("ACCESS:"):
                    spot = self.choose_access(net[7:])
                    self.access[net[7:]] = spot
                    used = set(self.access_resources(*spot))
                    routes[net] = used
                else:
                    tree, edges = self.route_net(net)
                    self.routed[net] = (tree, edges)
                    used = {r for n in tree for r in self.resources(n)}
                    used |= {r for a, b in edges if a[0] == b[0] == "L" and self.crosses(a[2], b[2])
                             for r in self.cross_resources(a[1])}
                    routes[net] = used
                for r in used:
                    self.occ.setdefault(r, set()).add(net)
            over = [r for r, users in self.occ.items()
                    if len({self.owner(r, u) for u in users}) > 1]
            if not over:
                if self._claimed_twice():
                    raise LayoutSourceError(f"{self.pl.cell}: a net crosses the middle rail "
                                            f"on both sides of a VPWR column")
                self._drop_met2(routes)
                self._commit(self.routed)
                return
            for r in over:
                self.hist[r] = self.hist.get(r, 0.0) + 1.0
            self.pres = min(self.pres * 1.3, 1e4)
        worst = sorted({u.replace("ACCESS:", "access to ") for r in over for u in self.occ[r]})
        raise LayoutSourceError(f"{self.pl.cell}: the router could not separate nets "
                                f"{', '.join(worst)} (5 met1 tracks)")

    def _net_resources(self, net, tree, edges) -> set:
        used = {r for n in tree for r in self.resources(n)}
        used |= {r for a, b in edges if a[0] == b[0] == "L" and self.crosses(a[2], b[2])
                 for r in self.cross_resources(a[1])}
        return used

    def _drop_met2(self, routes) -> None:
        """Met2 is for what met1 cannot carry: once every net is separated,
        each net on met2 is routed again, first without met2 at all, then with
        met2 only where it is dearer than before (horizontal steps excluded),
        and the new route is kept when it overlaps no other net and uses
        fewer met2 nodes."""
        def m2_nodes(tree):
            return sum(1 for n in tree if n[0] == "V")

        for net in sorted(self.routed):
            tree, edges = self.routed[net]
            if not m2_nodes(tree):
                continue
            for r in routes[net]:
                self.occ[r].discard(net)
            saved_met2, saved_pres = set(self.met2), self.pres
            self.pres = 1e6                     # any overlap with another net is out
            best = None
            for allow in (False, True):
                self.met2 = saved_met2 if allow else saved_met2 - {net}
                try:
                    t2, e2 = self.route_net(net)
                except LayoutSourceError:
                    continue
                used = self._net_resources(net, t2, e2)
                if any(self.others(r, net) for r in used) or m2_nodes(t2) >= m2_nodes(tree):
                    continue
                best = (t2, e2, used)
                break
            self.met2, self.pres = saved_met2, saved_pres
            if best:
                self.routed[net] = best[:2]
                routes[net] = best[2]
            for r in routes[net]:
                self.occ.setdefault(r, set()).add(net)
        if self._claimed_twice():
            raise LayoutSourceError(f"{self.pl.cell}: a net crosses the middle rail "
                                    f"on both sides of a VPWR column")

    def _claimed_twice(self) -> bool:
        """Does one net claim a middle-rail piece with two crossings (a path of
        its own that went up and down again two columns apart)?"""
        for net, (tree, edges) in self.routed.items():
            claims = [r for a, b in edges if a[0] == b[0] == "L" and self.crosses(a[2], b[2])
                      for r in self.cross_resources(a[1])]
            if len(claims) != len(set(claims)):
                return True
        return False

    def _commit(self, routes):
        self.li_own, self.li_edge, self.m1_own, self.m1_edge, self.vias = {}, {}, {}, {}, {}
        self.m2_own, self.m2_edge, self.m2_hedge, self.via1 = {}, {}, {}, {}
        for net, (c, k, chain) in self.access.items():   # the spot lies on the pin's li1
            for a, b in zip(chain, chain[1:]):
                self.li_edge[(c, min(a, b))] = net
            for kk in chain:
                self.li_own[(c, kk)] = net
        for net, (tree, edges) in routes.items():
            for n in tree:
                if n[0] == "L":
                    self.li_own[(n[1], n[2])] = net
            for a, b in edges:
                for n in (a, b):
                    if n[0] == "M":
                        self.m1_own[(n[1], n[2])] = net
                    elif n[0] == "V":
                        self.m2_own[(n[1], n[2])] = net
                if {a[0], b[0]} == {"L", "M"}:
                    self.vias[(a[1], a[2])] = net
                elif {a[0], b[0]} == {"M", "V"}:
                    self.via1[(a[1], a[2])] = net
                elif a[0] == "L":
                    self.li_edge[(a[1], min(a[2], b[2]))] = net
                elif a[0] == "V" and a[1] == b[1]:
                    self.m2_edge[(a[1], min(a[2], b[2]))] = net
                elif a[0] == "V":
                    self.m2_hedge[(min(a[1], b[1]), a[2])] = net
                else:
                    self.m1_edge[(min(a[1], b[1]), a[2])] = net


RESTARTS = 8
VIA1_COST = 4.0      # met1 -> met2: dear, so met2 is used where met1 tracks run out
MET2_STEP = 1.5      # one track up or down on met2
MET2_STEP_H = 3.0    # one column along a track on met2 (dearer: met2 runs vertically above cells)


def route(pl: Placement) -> Router:
    """The routed placement.  A routing is kept in build/route/ under a
    digest of the placement and of the code that routes it, so the processes
    of one run (test workers) route a cell once: lut4_1 takes about a minute."""
    key = hashlib.sha1((repr(pl) + _code_digest()).encode()).hexdigest()
    cached = paths.BUILD / "route" / f"{pl.cell}.{key[:20]}.pickle"
    with paths.lock(f"route_{pl.cell}"):
        if cached.is_file():
            try:
                return pickle.loads(cached.read_bytes())
            except Exception:          # noqa: BLE001 - a torn or stale file: route again
                pass
        r = _route(pl)
        cached.parent.mkdir(parents=True, exist_ok=True)
        tmp = cached.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_bytes(pickle.dumps(r))
        tmp.replace(cached)
    return r


def _code_digest() -> str:
    h = hashlib.sha1()
    for f in (Path(__file__), Path(__file__).with_name("template.py"), Path(tech.__file__)):
        h.update(f.read_bytes())
    return h.hexdigest()


def _route(pl: Placement) -> Router:
    terms = terminals(pl)
    cols_of: dict[str, set[int]] = {}
    for t in terms:
        cols_of.setdefault(t.net, set()).add(t.col)
    nets = sorted((n for n in cols_of if n not in POWER),
                  key=lambda n: (-(max(cols_of[n]) - min(cols_of[n])), n))
    pins = [p for p in pl.pins if p in cols_of and p not in POWER]
    err = None
    for seed in range(RESTARTS):          # deterministic restarts in other net orders
        order = list(nets)
        if seed:
            random.Random(seed).shuffle(order)
        r = Router(pl, terms)
        try:
            r.run(order, pins)
            return r
        except LayoutSourceError as e:
            err = e
    raise err


def _merge(ivs: list[tuple[float, float]]) -> list[tuple[float, float]]:
    out: list[list[float]] = []
    for lo, hi in sorted(ivs):
        if out and lo - out[-1][1] < LI_S - 1e-9:
            out[-1][1] = max(out[-1][1], hi)
        else:
            out.append([lo, hi])
    return [(a, b) for a, b in out]


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
def draw(pl: Placement) -> CellLayout:
    r = route(pl)
    terms = r.terms
    tracks = r.tracks
    xs = pl.xs

    # li1 in the columns: fixed shapes plus routed nodes and edges, per net
    per: dict[tuple[int, str], list[tuple[float, float]]] = {}
    for t in terms:
        per.setdefault((t.col, t.net), []).append((t.lo, t.hi))
    for (ci, k), net in r.li_own.items():
        per.setdefault((ci, net), []).append((tracks[k] - MCON / 2, tracks[k] + MCON / 2))
    for (ci, k), net in r.li_edge.items():
        per.setdefault((ci, net), []).append((tracks[k] - MCON / 2, tracks[k + 1] + MCON / 2))
    li_boxes: list[tuple[str, tuple[float, float, float, float]]] = []
    for (ci, net), ivs in sorted(per.items()):
        x = xs[ci]
        for lo, hi in _merge(ivs):
            li_boxes.append((net, (x - LI_W / 2, lo, x + LI_W / 2, hi)))

    c = CellLayout(pl.cell, pl.width, height=pl.height)
    taps = tap_xs(pl.rows)
    if pl.nrows == 1:
        draw_cell_frame(c, taps=taps)
    else:
        _draw_double_frame(c, li_boxes, taps)
    for ri, cols in enumerate(pl.rows):
        if ri == 0:
            _draw_devices(c, cols)
        else:                      # the upper row: drawn as a row, mirrored in y
            tmp = CellLayout(pl.cell, pl.width)
            _draw_devices(tmp, cols)
            for layer, rects in tmp.rects.items():
                for x0, y0, x1, y1 in rects:
                    c.rect(layer, x0, pl.height - y1, x1, pl.height - y0)

    net_shapes: dict[str, list[tuple[float, float, float, float]]] = {}
    for net, box in li_boxes:
        c.rect("li1", *box)
        net_shapes.setdefault(net, []).append(box)

    # met1 on the tracks and mcons
    for (ci, k), net in r.vias.items():
        y = tracks[k]
        c.rect("mcon", xs[ci] - MCON / 2, y - MCON / 2, xs[ci] + MCON / 2, y + MCON / 2)
    for (ci, k), net in r.m1_own.items():
        y = tracks[k]
        x0 = xs[ci] - MCON / 2 - M1_ENC_X
        x1 = xs[ci] + MCON / 2 + M1_ENC_X
        if (ci, k) in r.m1_edge:
            x1 = xs[ci + 1] + MCON / 2 + M1_ENC_X
        c.rect("met1", x0, y - TRACK_H / 2, x1, y + TRACK_H / 2)

    # via1 with its met1 and met2 pads; met2 vertical in its column
    for (ci, k), net in r.via1.items():
        x, y = xs[ci], tracks[k]
        c.rect("via1", x - VIA1 / 2, y - VIA1 / 2, x + VIA1 / 2, y + VIA1 / 2)
        c.rect("met1", x - V1_M1[0] / 2, y - V1_M1[1] / 2, x + V1_M1[0] / 2, y + V1_M1[1] / 2)
    for (ci, k), net in r.m2_own.items():
        x, y = xs[ci], tracks[k]
        c.rect("met2", x - V1_M2[0] / 2, y - V1_M2[1] / 2, x + V1_M2[0] / 2, y + V1_M2[1] / 2)
    for (ci, k), net in r.m2_edge.items():
        x = xs[ci]
        c.rect("met2", x - V1_M2[0] / 2, tracks[k] - V1_M2[1] / 2,
               x + V1_M2[0] / 2, tracks[k + 1] + V1_M2[1] / 2)
    for (ci, k), net in r.m2_hedge.items():
        y = tracks[k]
        c.rect("met2", xs[ci] - V1_M2[0] / 2, y - V1_M2[1] / 2, xs[ci + 1] + V1_M2[0] / 2, y + V1_M2[1] / 2)

    # labels: signal pins on li1 (pin + label), storage nodes as labels
    for net in pl.pins:
        if net in POWER or net in ("VPB", "VNB"):
            continue
        if net not in net_shapes:
            raise LayoutSourceError(f"{pl.cell}: pin {net} has no li1 shape in the layout source")
        for box in net_shapes[net]:      # all li1 of a pin net is the pin, as in the kit
            c.pin(net, "li1", box)
    for net in pl.labels:
        if net not in net_shapes:
            raise LayoutSourceError(f"{pl.cell}: storage node {net} has no li1 shape")
        box = net_shapes[net][0]
        c.label("li1.label", net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    return c


def _draw_double_frame(c: CellLayout, li_boxes, taps=()) -> None:
    """Frame of a double-height cell.  Signal li1 crossing the middle VPWR rail
    cuts the rail's li1 (li.3 either side); every VPWR li1 that ends on the
    middle rail must still land on a piece of it (tied to met1 by mcons)."""
    mid, lw = T.height, T.rail_li_width / 2
    cuts = [(b[0] - LI_S, b[2] + LI_S) for net, b in li_boxes
            if net not in POWER and b[1] < mid + lw + LI_S - 1e-9 and b[3] > mid - lw - LI_S + 1e-9]
    pieces = draw_cell_frame(c, mid_cuts=cuts, taps=taps)
    for net, b in li_boxes:
        if net == "VPWR" and b[1] - 1e-9 <= mid <= b[3] + 1e-9:
            if not any(a - 1e-9 <= b[0] and b[2] <= e + 1e-9 for a, e in pieces):
                raise LayoutSourceError(f"{c.name}: VPWR li1 at x={b[0] + LI_W / 2:.3f} lands on no "
                                        f"piece of the middle rail (crossings too close)")


def _draw_devices(c: CellLayout, cols: list[Column]) -> None:
    """Diffusion, gates, poly pads, npc and contacts of one row, in row coordinates."""
    # diffusion runs, one row at a time
    for row in ("n", "p"):
        run_start = None
        for i, col in enumerate(cols):
            net = col.n if row == "n" else col.p
            if col.kind == "C":
                if run_start is None:
                    run_start = i
                continue
            if net is None:                          # diffusion broken here
                _close_run(c, cols, run_start, i - 1, row)
                run_start = None
        _close_run(c, cols, run_start, len(cols) - 1, row)

    # gates and poly pads
    pad_ys = []
    for i, col in enumerate(cols):
        if col.kind != "G":
            continue
        x = col.x
        bot, top = ND_Y0 - R["poly.8"], PD_Y1 + R["poly.8"]
        if col.n is not None and col.n == col.p:
            yc = PAD_M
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

    # well taps: tap diffusion in place of the n and p diffusion of the column,
    # each under its own implant (the frame leaves a hole in the other one)
    for col in cols:
        if not col.tap:
            continue
        ext = []
        for (y0, y1) in (col.ndiff(), col.pdiff()):
            ys = _licons(y0, y1)      # licon.7: tap beyond the contacts along y
            y0 = min(y0, ys[0] - LICON / 2 - R["licon.7"])
            y1 = max(y1, ys[-1] + LICON / 2 + R["licon.7"])
            c.rect("tap", col.x - DIFF_END, y0, col.x + DIFF_END, y1)
            ext.append((y0, y1))
        hw, band = TAP_IMPLANT_HW, T.implant_overhang
        c.rect("psdm", col.x - hw, band, col.x + hw, ext[0][1] + R["nsd.5a"])
        c.rect("nsdm", col.x - hw, ext[1][0] - R["nsd.5a"], col.x + hw, T.height - band)

    # diffusion contacts
    for col in cols:
        if col.kind != "C":
            continue
        for net, (y0, y1) in ((col.n, col.ndiff()), (col.p, col.pdiff())):
            if net is None:
                continue
            for y in _licons(y0, y1):
                c.rect("licon1", col.x - LICON / 2, y - LICON / 2, col.x + LICON / 2, y + LICON / 2)



def _close_run(c: CellLayout, cols, start, end, row) -> None:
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
    for k in range(start, end + 1):
        col = cols[k]
        y0, y1 = col.ndiff() if row == "n" else col.pdiff()
        if col.kind == "C":
            c.rect("diff", col.x - DIFF_END, y0, col.x + DIFF_END, y1)
        else:
            c.rect("diff", cols[k - 1].x, y0, cols[k + 1].x, y1)


def _poly_pad(c: CellLayout, x: float, y: float) -> None:
    c.rect("poly", x - PAD_W / 2, y - PAD_H / 2, x + PAD_W / 2, y + PAD_H / 2)
    c.rect("licon1", x - LICON / 2, y - LICON / 2, x + LICON / 2, y + LICON / 2)


def generate(source: Path, out_gds: Path, pins: list[str], storage: list[str]) -> Path:
    pl = load_source(source, pins, storage)
    return draw(pl).to_gds(out_gds)
