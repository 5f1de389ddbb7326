"""The hd row template: rails, wells, implants, boundary, labels.

A ``CellLayout`` collects rectangles per kit layer (um coordinates) and writes
one GDS whose top cell is named exactly as the cell.  Both layout paths
(procedural and lclayout) finish on this template so their cells abut the
kit's hd cells.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from .. import tech
from ..tech import HD_ROW as T, LAYERS, RULES, snap


@dataclass
class CellLayout:
    name: str
    width: float
    height: float = T.height
    rects: dict[str, list[tuple[float, float, float, float]]] = field(
        default_factory=lambda: defaultdict(list))
    texts: list[tuple[str, str, float, float]] = field(default_factory=list)
    generator: str = "procedural"
    polys: dict[str, list] = field(default_factory=lambda: defaultdict(list))

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer!r}")
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {(x0, y0, x1, y1)}")
        self.rects[layer].append((x0, y0, x1, y1))

    def polygon(self, layer: str, points) -> None:
        """A rectilinear polygon (vertices in um, on the grid)."""
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer!r}")
        self.polys[layer].append([(snap(x), snap(y)) for x, y in points])

    def label(self, layer: str, text: str, x: float, y: float) -> None:
        self.texts.append((layer, text, snap(x), snap(y)))

    def pin(self, text: str, layer: str, box: tuple[float, float, float, float]) -> None:
        """A port: shape on <layer>.pin plus its text on <layer>.label."""
        self.rect(f"{layer}.pin", *box)
        cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        self.label(f"{layer}.label", text, cx, cy)

    # ------------------------------------------------------------------
    def to_gds(self, path: Path) -> Path:
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = lib.new_cell(self.name)
        for layer in sorted(set(self.rects) | set(self.polys)):
            rects = self.rects.get(layer, [])
            ly, dt = LAYERS[layer]
            polys = [gdstk.rectangle((r[0], r[1]), (r[2], r[3])) for r in rects]
            polys += [gdstk.Polygon(p) for p in self.polys.get(layer, [])]
            # merge touching shapes of one layer so the GDS is clean; a pin
            # layer as rectangles (Magic makes no port of a label on a
            # pin polygon of more than four corners)
            merged = gdstk.boolean(polys, [], "or", layer=ly, datatype=dt)
            if layer.endswith(".pin"):
                merged = [gdstk.rectangle(a, b, layer=ly, datatype=dt)
                          for a, b in rectangles(merged)]
            for p in merged:
                cell.add(p)
        for layer, text, x, y in self.texts:
            ly, dt = LAYERS[layer]
            cell.add(gdstk.Label(text, (x, y), layer=ly, texttype=dt))
        tmp = path.with_suffix(".tmp.gds")
        lib.write_gds(tmp)
        tmp.replace(path)      # nothing half-written
        return path


def rectangles(polys) -> list[tuple[tuple[float, float], tuple[float, float]]]:
    """Rectilinear polygons cut into rectangles: horizontal bands between
    consecutive vertex heights, then bands of equal x-extent merged."""
    import numpy as np
    out = []
    for p in polys:
        pts = np.round(np.asarray(p.points) / 1e-3).astype(np.int64)
        ys = sorted(set(pts[:, 1].tolist()))
        bands = []
        for y0, y1 in zip(ys, ys[1:]):
            ym = (y0 + y1) / 2
            xs = []
            n = len(pts)
            for i in range(n):            # crossings of the band's middle line
                (xa, ya), (xb, yb) = pts[i], pts[(i + 1) % n]
                if xa == xb and min(ya, yb) < ym < max(ya, yb):
                    xs.append(int(xa))
            xs.sort()
            bands.append((y0, y1, [(xs[k], xs[k + 1]) for k in range(0, len(xs) - 1, 2)]))
        open_: dict[tuple[int, int], int] = {}
        for y0, y1, ivs in bands:
            nxt = {}
            for iv in ivs:
                nxt[iv] = open_.pop(iv, y0)
            for (xa, xb), ys0 in open_.items():
                out.append(((xa / 1e3, ys0 / 1e3), (xb / 1e3, y0 / 1e3)))
            open_ = nxt
            last = y1
        for (xa, xb), ys0 in open_.items():
            out.append(((xa / 1e3, ys0 / 1e3), (xb / 1e3, last / 1e3)))
    return out


def draw_row_frame(c: CellLayout, y0: float = 0.0, flip: bool = False,
                   top_li_rail: bool = True, taps=()) -> None:
    """Rails, wells, implants, boundary markers of one hd row at y0.

    flip=True mirrors the row in y (VPWR at the bottom), which is how the
    second row of a double-height cell continues the hd rows.
    top_li_rail=False leaves out the li1 rail and its mcons on the VPWR side
    (a double-height cell draws its shared middle rail itself).
    """
    w, h = c.width, T.height

    def Y(y: float) -> float:
        return y0 + (h - y if flip else y)

    def R(layer, x0, ya, x1, yb):
        c.rect(layer, x0, Y(ya), x1, Y(yb))

    ov = T.nwell_overhang
    R("nwell", -ov, T.nwell_bottom, w + ov, h + ov)
    # implants and hvtp, with a hole at every well-tap column (taps: x centres;
    # the tap draws its own opposite implant there)
    for xa, xb in _spans(w, taps):
        R("nsdm", xa, -T.implant_overhang, xb, T.nsdm_top)
        R("psdm", xa, T.psdm_bottom, xb, h + T.implant_overhang)
        R("hvtp", xa, T.hvtp_bottom, xb, h)
    # the rails' implant bands continue over a tap column, as in the kit's tap
    # cell (a kit row above or below meets the same implant across the rail)
    io = T.implant_overhang
    for t in taps:
        R("nsdm", t - TAP_HOLE_HW, -io, t + TAP_HOLE_HW, io)
        R("psdm", t - TAP_HOLE_HW, h - io, t + TAP_HOLE_HW, h + io)
    rw = T.rail_m1_width / 2
    R("met1", 0, -rw, w, rw)
    R("met1", 0, h - rw, w, h + rw)
    lw = T.rail_li_width / 2
    R("li1", 0, -lw, w, lw)
    if top_li_rail:
        R("li1", 0, h - lw, w, h + lw)
    # mcon on the rails at every site centre, as the kit places them
    ct = RULES["ct.1"] / 2
    nsite = int(round(w / T.site))
    for k in range(nsite):
        x = (k + 0.5) * T.site
        R("mcon", x - ct, -ct, x + ct, ct)
        if top_li_rail:
            R("mcon", x - ct, h - ct, x + ct, h + ct)


# half width of the implant hole at a well-tap column: the tap (as wide as a
# contact column's diffusion) plus the implant's enclosure of it
TAP_HOLE_HW = RULES["licon.1"] / 2 + RULES["licon.5a"] + RULES["nsd.5a"]


def _spans(w: float, taps) -> list[tuple[float, float]]:
    """[0, w] less a hole of TAP_HOLE_HW either side of each tap x."""
    out, x = [], 0.0
    for t in sorted(taps):
        out.append((x, t - TAP_HOLE_HW))
        x = t + TAP_HOLE_HW
    out.append((x, w))
    for a, b in out:
        if b - a < RULES["nsd.1"] - 1e-9:
            raise ValueError(f"implant piece {a:.3f}..{b:.3f} narrower than nsd.1 (tap too "
                             f"close to another tap or the cell edge)")
    return out


def middle_rail_pieces(width: float, cuts) -> list[tuple[float, float]]:
    """The li1 of the shared middle rail: [0, width] less the cuts (x intervals
    where li1 crosses the rail), keeping only pieces that meet li.6 alone."""
    min_len = RULES["li.6"] / T.rail_li_width
    pieces, x = [], 0.0
    for a, b in sorted(cuts) + [(width, width)]:
        a, b = max(0.0, snap(a)), min(width, snap(b))
        if a - x >= min_len - 1e-9:
            pieces.append((x, a))
        x = max(x, b)
    return pieces


def _draw_middle_rail(c: CellLayout, cuts) -> list[tuple[float, float]]:
    """li1 pieces of the middle (VPWR) rail, each tied to the met1 rail by mcons:
    at the site centres that lie inside it, else one at its centre."""
    y, lw, ct = T.height, T.rail_li_width / 2, RULES["ct.1"] / 2
    pieces = middle_rail_pieces(c.width, cuts)
    for a, b in pieces:
        c.rect("li1", a, y - lw, b, y + lw)
        xs = [(k + 0.5) * T.site for k in range(int(round(c.width / T.site)))]
        xs = [x for x in xs if a - 1e-9 <= x - ct and x + ct <= b + 1e-9]
        if not xs:
            xs = [snap((a + b) / 2)]
        for x in xs:
            c.rect("mcon", x - ct, y - ct, x + ct, y + ct)
    return pieces


def draw_cell_frame(c: CellLayout, mid_cuts=(), taps=()) -> list[tuple[float, float]]:
    """Frame of a single (2.72 um) or double (5.44 um) height cell.

    Double height: VGND on both outer rails, VPWR shared in the middle; the
    upper row is the lower one mirrored, so nwell/pwell continue the hd rows.
    The middle met1 rail is continuous; its li1 is left out over ``mid_cuts``
    (x intervals where signal li1 crosses it).  Returns the middle li1 pieces.
    """
    rows = int(round(c.height / T.height))
    if rows not in (1, 2) or abs(rows * T.height - c.height) > 1e-6:
        raise ValueError(f"{c.name}: height {c.height} is neither one nor two hd rows")
    pieces = []
    if rows == 1:
        draw_row_frame(c, taps=taps)
    else:
        draw_row_frame(c, y0=0.0, flip=False, top_li_rail=False, taps=taps)
        draw_row_frame(c, y0=T.height, flip=True, top_li_rail=False, taps=taps)
        pieces = _draw_middle_rail(c, mid_cuts)
    c.rect("areaid.standardc", 0, 0, c.width, c.height)
    c.rect("prBoundary.boundary", 0, 0, c.width, c.height)
    # power and well ports, on the rails as the kit's cells have them
    rw = T.rail_m1_width / 2
    c.pin("VGND", "met1", (0, -rw, c.width, rw))
    if not taps:     # a tapped cell ties its wells to the rails: no VNB/VPB pins
        c.label("pwell.label", "VNB", c.width / 2, 0.0)
        c.rect("pwell.pin", c.width / 2 - 0.085, -0.085, c.width / 2 + 0.085, 0.085)
    vy = T.height
    c.pin("VPWR", "met1", (0, vy - rw, c.width, vy + rw))
    if not taps:
        c.label("nwell.label", "VPB", c.width / 2, vy)
        c.rect("nwell.pin", c.width / 2 - 0.085, vy - 0.085, c.width / 2 + 0.085, vy + 0.085)
    if rows == 2:
        top = 2 * T.height
        c.rect("met1.pin", 0, top - rw, c.width, top + rw)
        c.label("met1.label", "VGND", c.width / 2, top)
    return pieces


def site_width(raw: float) -> float:
    """Round a width up to whole unithd sites."""
    import math
    n = math.ceil(round(raw / T.site, 6))
    return round(n * T.site, 6)
