"""LEF abstracts written from the generated GDS (never from the layout source).

    cells/<cell>/<cell>.lef   one MACRO (plus the library's double site when used)
    lef/iris_weave.lef        SITE iris_weave_dbl and every cell's MACRO

What goes in, read from build/gds/<cell>.gds:

* SIZE from the prBoundary (235/4 or 236/0), ORIGIN 0 0, SYMMETRY X Y, SITE
  unithd (2.72 um) or ``tech.DOUBLE_SITE_NAME`` (5.44 um).  unithd itself is
  the kit's (defined in its tech LEF) and is not redefined here.
* signal PINs: the li1.pin (67/16) polygons, named by the li1.label (67/5)
  text that lies on them; DIRECTION from definition.json, USE from the pin's
  optional "use" key, else CLOCK for the function's clock pin (latch: GATE,
  flop: CLK), else SIGNAL.
* VPWR/VGND: met1.pin (68/16) polygons named by met1.label (68/5) text,
  USE POWER/GROUND, SHAPE ABUTMENT.  VPB: the nwell polygons that carry the
  nwell.pin/label VPB (as the kit does); VNB: pwell.pin (122/16) shapes
  named by pwell.label (64/59).
* OBS: li1 minus signal pins, met1 minus power pins: every real met1 shape
  is reported (dropping one would let the router short to it); every met2
  shape of the cell (none in most cells), likewise.

``access_spots`` then checks, on the LEF geometry as a router sees it, that
every signal pin keeps at least one place for the kit's L1M1_PR or
L1M1_PR_R via (mcon 0.17 inside the pin, met1 pad 0.29 x 0.23) whose pad is
at least m1.2 = 0.14 um from every met1 shape (OBS or power).

Coordinates are exact database units of the GDS; anything off the 0.005 um
grid is an error, not rounded away.  Output is sorted, so it is byte-for-byte
deterministic.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import cells as cellsrc
from .. import paths, tech

GRID_DBU = tech.nm(tech.GRID)                 # 5 database units
LIB_LEF = paths.ROOT / "lef" / "iris_weave.lef"
CLOCK_PIN = {"latch": "GATE", "flop": "CLK"}
POWER_USE = {"VPWR": "POWER", "VGND": "GROUND", "VPB": "POWER", "VNB": "GROUND"}

# An access spot stacks the kit's li1-met1 via (techlef L1M1_PR or L1M1_PR_R)
# and its met1-met2 via (M1M2_PR or M1M2_PR_R) on one point, as a router
# leaving a li1 pin upwards does.  Half sizes of their met1 rectangles, dbu:
MCON_HALF = tech.nm(tech.RULES["ct.1"] / 2)                       # 85
L1M1_MET1 = {"L1M1_PR": (145, 115), "L1M1_PR_R": (115, 145)}
M1M2_MET1 = {"M1M2_PR": (160, 130), "M1M2_PR_R": (130, 160)}
M1_SPACE = tech.nm(tech.RULES["m1.2"])                            # 140
M1M2_MET2 = {"M1M2_PR": (130, 160), "M1M2_PR_R": (160, 130)}
M2_SPACE = tech.nm(tech.RULES["m2.2"])                            # 140

Rect = tuple[int, int, int, int]              # dbu, x0 y0 x1 y1


class LefError(ValueError):
    """A layout that cannot be abstracted; the message names the cell and shape."""


# --------------------------------------------------------------------------
# Reading the GDS
# --------------------------------------------------------------------------
class GdsCell:
    def __init__(self, gds: Path, name: str):
        self.gds, self.name = Path(gds), name
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        if abs(self.layout.dbu - tech.DBU) > 1e-12:
            raise LefError(f"{gds}: database unit {self.layout.dbu}, expected {tech.DBU}")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise LefError(f"{gds}: no cell named {name}")

    def region(self, layer: str) -> kdb.Region:
        ly, dt = tech.LAYERS[layer]
        idx = self.layout.find_layer(ly, dt)
        if idx is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(idx)).merged()

    def texts(self, layer: str) -> list[tuple[str, int, int]]:
        ly, dt = tech.LAYERS[layer]
        idx = self.layout.find_layer(ly, dt)
        if idx is None:
            return []
        out = []
        it = self.cell.begin_shapes_rec(idx)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                p = it.trans() * s.text_pos
                out.append((s.text_string, p.x, p.y))
            it.next()
        return sorted(out)

    def boundary(self) -> Rect:
        r = self.region("prBoundary") + self.region("prBoundary.boundary")
        if r.is_empty():
            raise LefError(f"{self.gds}: {self.name} has no prBoundary")
        b = r.bbox()
        return (b.left, b.bottom, b.right, b.top)

    def named_shapes(self, pin_layer: str, label_layer: str) -> dict[str, kdb.Region]:
        """Each merged polygon of pin_layer, named by the one text lying on it."""
        texts = self.texts(label_layer)
        out: dict[str, kdb.Region] = {}
        for poly in self.region(pin_layer).each():
            names = sorted({t for t, x, y in texts if _on(poly, x, y)})
            if not names:
                raise LefError(f"{self.gds}: {self.name}: {pin_layer} shape {poly} has no "
                               f"{label_layer} text on it")
            if len(names) > 1:
                raise LefError(f"{self.gds}: {self.name}: {pin_layer} shape {poly} carries "
                               f"several names {names}")
            out.setdefault(names[0], kdb.Region()).insert(poly)
        return {k: v.merged() for k, v in out.items()}


def _on(poly: kdb.Polygon, x: int, y: int) -> bool:
    p = kdb.Point(x, y)
    return poly.inside(p) or poly.is_box() and poly.bbox().contains(p) or \
        any(e.contains(p) for e in poly.each_edge())


def rects(region: kdb.Region, what: str) -> list[Rect]:
    """A Manhattan region as sorted rectangles on the 0.005 um grid."""
    out = []
    for poly in region.merged().each():
        if not poly.is_box() and not all(e.dx() == 0 or e.dy() == 0 for e in poly.each_edge()):
            raise LefError(f"{what}: shape {poly} is not Manhattan")
        for t in poly.decompose_trapezoids(0):
            b = t.bbox()
            if kdb.Polygon(b).area() != t.area():
                raise LefError(f"{what}: shape {poly} does not split into rectangles")
            out.append((b.left, b.bottom, b.right, b.top))
    for r in out:
        if any(v % GRID_DBU for v in r):
            raise LefError(f"{what}: rectangle {r} is off the {tech.GRID} um grid")
    return sorted(out, key=lambda r: (r[1], r[0], r[3], r[2]))


# --------------------------------------------------------------------------
# The abstract
# --------------------------------------------------------------------------
@dataclass
class Pin:
    name: str
    direction: str                          # INPUT OUTPUT INOUT
    use: str                                # SIGNAL CLOCK POWER GROUND
    layers: dict[str, list[Rect]]
    shape: str = ""                         # ABUTMENT for the rails


@dataclass
class Macro:
    name: str
    width: int
    height: int
    site: str
    pins: list[Pin]
    obs: dict[str, list[Rect]] = field(default_factory=dict)

    def pin(self, name: str) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(name)


def site_for(height_dbu: int, what: str) -> str:
    if height_dbu == tech.nm(tech.HD_ROW.height):
        return tech.SITE_NAME
    if height_dbu == tech.nm(tech.DOUBLE_HEIGHT):
        return tech.DOUBLE_SITE_NAME
    raise LefError(f"{what}: height {height_dbu / 1000} um is neither 2.72 nor 5.44")


def pin_use(cell: cellsrc.Cell, pin: str) -> str:
    for p in cell.extra.get("pins", []):
        if p.get("name") == pin and "use" in p:
            return str(p["use"]).upper()
    return "CLOCK" if CLOCK_PIN.get(cell.function) == pin else "SIGNAL"


def macro_from_gds(cell: cellsrc.Cell, gds: Path) -> Macro:
    g = GdsCell(gds, cell.name)
    what = f"{gds}: {cell.name}"
    x0, y0, x1, y1 = g.boundary()
    if (x0, y0) != (0, 0):
        raise LefError(f"{what}: prBoundary starts at ({x0}, {y0}) dbu, not at the origin")
    w, h = x1, y1
    if w % tech.nm(tech.HD_ROW.site):
        raise LefError(f"{what}: width {w / 1000} um is not a whole number of sites")
    site = site_for(h, what)

    pins: list[Pin] = []
    li_pins = g.named_shapes("li1.pin", "li1.label")
    li1 = g.region("li1")
    for name, direction in cell.pins.items():
        if name not in li_pins:
            raise LefError(f"{what}: signal pin {name} has no labelled li1.pin shape")
        if not (li_pins[name] - li1).is_empty():
            raise LefError(f"{what}: li1.pin shape of {name} is not covered by li1")
        pins.append(Pin(name, direction.upper(), pin_use(cell, name),
                        {"li1": rects(li_pins[name], f"{what} pin {name}")}))
    extra = sorted(set(li_pins) - set(cell.pins))
    if extra:
        raise LefError(f"{what}: li1.pin shapes named {extra} are not pins of definition.json")

    m1_pins = g.named_shapes("met1.pin", "met1.label")
    met1 = g.region("met1")
    for name in ("VGND", "VPWR"):
        if name not in m1_pins:
            raise LefError(f"{what}: no met1.pin shape labelled {name}")
        if not (m1_pins[name] - met1).is_empty():
            raise LefError(f"{what}: met1.pin shape of {name} is not covered by met1")
    if set(m1_pins) - {"VGND", "VPWR"}:
        raise LefError(f"{what}: met1.pin shapes named {sorted(set(m1_pins) - {'VGND', 'VPWR'})}")

    nw_pin = g.named_shapes("nwell.pin", "nwell.label")
    pw_pin = g.named_shapes("pwell.pin", "pwell.label")
    wells = "VPB" in cell.power_pins
    if not wells:      # a cell with its own well taps: wells tied inside, rails only
        if nw_pin or pw_pin:
            raise LefError(f"{what}: a cell with its own well taps has well pins "
                           f"{sorted(set(nw_pin) | set(pw_pin))}")
    else:
        if set(nw_pin) != {"VPB"}:
            raise LefError(f"{what}: nwell.pin shapes named {sorted(nw_pin)}, expected VPB")
        vpb = g.region("nwell").interacting(nw_pin["VPB"])
        if vpb.is_empty():
            raise LefError(f"{what}: VPB pin shape lies on no nwell")
        if set(pw_pin) != {"VNB"}:
            raise LefError(f"{what}: pwell.pin shapes named {sorted(pw_pin)}, expected VNB")

    for name in sorted(cell.power_pins):
        if name in ("VGND", "VPWR"):
            layers = {"met1": rects(m1_pins[name], f"{what} {name}")}
        elif name == "VPB":
            layers = {"nwell": rects(vpb, f"{what} VPB")}
        else:
            layers = {"pwell": rects(pw_pin["VNB"], f"{what} VNB")}
        pins.append(Pin(name, "INOUT", POWER_USE[name], layers,
                        "ABUTMENT" if name in ("VGND", "VPWR") else ""))

    sig = kdb.Region()
    for r in li_pins.values():
        sig += r
    pw = kdb.Region()
    for r in m1_pins.values():
        pw += r
    obs = {"li1": rects(li1 - sig, f"{what} li1 OBS"),
           "met1": rects(met1 - pw, f"{what} met1 OBS"),
           # in-cell met2 (the procedural router's few vertical segments): all of it
           "met2": rects(g.region("met2"), f"{what} met2 OBS")}
    order = {n: i for i, n in enumerate(cell.pins)}
    pins.sort(key=lambda p: (p.name not in order, order.get(p.name, 0), p.name))
    return Macro(cell.name, w, h, site, pins, {k: v for k, v in obs.items() if v})


# --------------------------------------------------------------------------
# Writing
# --------------------------------------------------------------------------
def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rect_lines(layers: dict[str, list[Rect]], indent: str) -> list[str]:
    out = []
    for layer, rs in layers.items():
        out.append(f"{indent}LAYER {layer} ;")
        out += [f"{indent}  RECT {' '.join(_um(v) for v in r)} ;" for r in rs]
    return out


def macro_text(m: Macro) -> str:
    L = [f"MACRO {m.name}", "  CLASS CORE ;", f"  FOREIGN {m.name} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {_um(m.width)} BY {_um(m.height)} ;", "  SYMMETRY X Y ;", f"  SITE {m.site} ;"]
    for p in m.pins:
        L += [f"  PIN {p.name}", f"    DIRECTION {p.direction} ;", f"    USE {p.use} ;"]
        if p.shape:
            L.append(f"    SHAPE {p.shape} ;")
        L.append("    PORT")
        L += _rect_lines(p.layers, "      ")
        L += ["    END", f"  END {p.name}"]
    if m.obs:
        L.append("  OBS")
        L += _rect_lines(m.obs, "    ")
        L.append("  END")
    L.append(f"END {m.name}")
    return "\n".join(L) + "\n"


HEADER = ("VERSION 5.7 ;\n"
          "BUSBITCHARS \"[]\" ;\n"
          "DIVIDERCHAR \"/\" ;\n")


def site_text() -> str:
    """The library's own double-height site (unithd comes from the kit's tech LEF)."""
    h = tech.DOUBLE_HEIGHT
    return (f"SITE {tech.DOUBLE_SITE_NAME}\n"
            f"  CLASS CORE ;\n"
            f"  SYMMETRY X Y ;\n"
            f"  SIZE {tech.HD_ROW.site:.3f} BY {h:.3f} ;\n"
            f"END {tech.DOUBLE_SITE_NAME}\n")


def cell_lef(m: Macro) -> str:
    head = f"# {m.name}: written by iris_weave.views.lef from build/gds/{m.name}.gds\n" + HEADER
    sites = "\n" + site_text() if m.site == tech.DOUBLE_SITE_NAME else ""
    return head + sites + "\n" + macro_text(m) + "\nEND LIBRARY\n"


def library_lef(macros: list[Macro]) -> str:
    head = ("# iris_weave: written by iris_weave.views.lef from build/gds/<cell>.gds.\n"
            "# Read after the kit's tech LEF (sky130_fd_sc_hd__nom.tlef), which defines\n"
            f"# the layers, the vias and SITE {tech.SITE_NAME}.\n") + HEADER
    body = "\n".join(macro_text(m) for m in sorted(macros, key=lambda m: m.name))
    return head + "\n" + site_text() + "\n" + body + "\nEND LIBRARY\n"


def build_macros(names: list[str] | None = None, gds_dir: Path | None = None) -> list[Macro]:
    names = names or paths.all_cells()
    out = []
    for n in names:
        gds = (Path(gds_dir) / f"{n}.gds") if gds_dir else paths.gds(n)
        out.append(macro_from_gds(cellsrc.load(n), gds))
    return out


def write(names: list[str] | None = None, gds_dir: Path | None = None,
          root: Path | None = None) -> list[Path]:
    """Write every cell's LEF and the merged library LEF; returns the files written."""
    root = Path(root or paths.ROOT)
    macros = build_macros(names, gds_dir)
    written = []
    for m in macros:
        p = root / "cells" / m.name / f"{m.name}.lef"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(cell_lef(m))
        written.append(p)
    lib = root / "lef" / "iris_weave.lef"
    lib.parent.mkdir(parents=True, exist_ok=True)
    lib.write_text(library_lef(macros))
    written.append(lib)
    return written


# --------------------------------------------------------------------------
# Reading LEF back (enough of it for the checks) and the checks
# --------------------------------------------------------------------------
_NUM = r"-?\d+(?:\.\d+)?"


def parse(text: str) -> dict[str, Macro]:
    """The MACROs of a LEF text (SIZE, SITE, PINs with their rects, OBS)."""
    macros: dict[str, Macro] = {}
    m: Macro | None = None
    pin: Pin | None = None
    in_obs = False
    layer = None
    for ln in text.splitlines():
        t = ln.split("#", 1)[0].strip().rstrip(";").strip()
        if not t:
            continue
        w = t.split()
        if w[0] == "MACRO":
            m = Macro(w[1], 0, 0, "", [])
            macros[w[1]] = m
        elif m is None:
            continue
        elif w[0] == "SIZE":
            m.width, m.height = tech.nm(float(w[1])), tech.nm(float(w[3]))
        elif w[0] == "SITE":
            m.site = w[1]
        elif w[0] == "PIN":
            pin = Pin(w[1], "", "", {})
            m.pins.append(pin)
        elif w[0] == "DIRECTION" and pin:
            pin.direction = w[1]
        elif w[0] == "USE" and pin:
            pin.use = w[1]
        elif w[0] == "SHAPE" and pin:
            pin.shape = w[1]
        elif w[0] == "OBS":
            in_obs, pin = True, None
        elif w[0] == "LAYER":
            layer = w[1]
            (m.obs if in_obs else pin.layers).setdefault(layer, [])
        elif w[0] == "RECT":
            if not re.fullmatch(rf"RECT( {_NUM}){{4}}", " ".join(w)):
                raise LefError(f"{m.name}: cannot read '{ln.strip()}'")
            r = tuple(tech.nm(float(v)) for v in w[1:5])
            (m.obs if in_obs else pin.layers)[layer].append(r)
        elif w[0] == "END":
            if len(w) > 1 and w[1] == m.name:
                m, pin, in_obs = None, None, False
            elif len(w) > 1 and pin and w[1] == pin.name:
                pin = None
            elif len(w) == 1 and in_obs:
                in_obs = False
    return macros


def _box_region(rs: list[Rect]) -> kdb.Region:
    r = kdb.Region()
    for x0, y0, x1, y1 in rs:
        r.insert(kdb.Box(x0, y0, x1, y1))
    return r.merged()


def check_against_gds(m: Macro, gds: Path, cell: cellsrc.Cell) -> list[str]:
    """Every LEF pin shape lies on a same-named labelled shape of the layout; SIZE = boundary."""
    g = GdsCell(gds, m.name)
    bad = []
    x0, y0, x1, y1 = g.boundary()
    if (m.width, m.height) != (x1 - x0, y1 - y0) or (x0, y0) != (0, 0):
        bad.append(f"{m.name}: SIZE {m.width / 1000} x {m.height / 1000} differs from the "
                   f"prBoundary {(x0, y0, x1, y1)}")
    li_pins = g.named_shapes("li1.pin", "li1.label")
    m1_pins = g.named_shapes("met1.pin", "met1.label")
    nw_pin = g.named_shapes("nwell.pin", "nwell.label")
    pw_pin = g.named_shapes("pwell.pin", "pwell.label")
    li1, met1 = g.region("li1"), g.region("met1")
    want = set(cell.pins) | set(cell.power_pins)
    have = {p.name for p in m.pins}
    if want != have:
        bad.append(f"{m.name}: LEF pins {sorted(have)} differ from the cell's {sorted(want)}")
    for p in m.pins:
        for layer, rs in p.layers.items():
            if p.name in cell.pins:
                ok_layer = layer == "li1"
                on = li_pins.get(p.name, kdb.Region()) & li1
            elif p.name in ("VGND", "VPWR"):
                ok_layer = layer == "met1"
                on = m1_pins.get(p.name, kdb.Region()) & met1
            elif p.name == "VPB":
                ok_layer = layer == "nwell"
                on = g.region("nwell").interacting(nw_pin.get("VPB", kdb.Region()))
            else:
                ok_layer = layer == "pwell"
                on = pw_pin.get("VNB", kdb.Region())
            if not ok_layer:
                bad.append(f"{m.name}: pin {p.name} on layer {layer}")
                continue
            for r in rs:
                if not (_box_region([r]) - on).is_empty():
                    bad.append(f"{m.name}: pin {p.name} {layer} RECT "
                               f"{' '.join(_um(v) for v in r)} is not on a {p.name}-labelled "
                               f"{layer} shape of {gds.name}")
        if p.name in cell.pins:
            # and every labelled pin shape of the layout is in the LEF
            if not (li_pins.get(p.name, kdb.Region()) - _box_region(p.layers.get("li1", []))).is_empty():
                bad.append(f"{m.name}: part of the layout's {p.name} li1.pin shape is missing "
                           f"from the LEF")
    return bad


def met1_blockage(m: Macro) -> kdb.Region:
    """Every met1 a router sees in the cell: OBS and power pins."""
    rs = list(m.obs.get("met1", []))
    for p in m.pins:
        rs += p.layers.get("met1", [])
    return _box_region(rs)


def access_spots(m: Macro) -> dict[str, list[tuple[int, int, str]]]:
    """Per signal pin, the positions (x, y, vias) on the 0.005 um grid where a
    kit li1-met1 via with a met1-met2 via on top fits: the mcon inside the
    pin's li1, both vias' met1 at least m1.2 from all met1 of the cell (OBS
    and rails), and the met1-met2 via's met2 at least m2.2 from the cell's
    met2 OBS.  Corners are kept out square (stricter than the Euclidean
    rule)."""
    block = met1_blockage(m)
    block2 = _box_region(list(m.obs.get("met2", [])))
    out = {}
    for p in m.pins:
        li = p.layers.get("li1")
        if not li:
            continue
        pin_r = _box_region(li)
        spots = []
        for x0, y0, x1, y1 in li:
            for cx in range(x0 + MCON_HALF, x1 - MCON_HALF + 1, GRID_DBU):
                for cy in range(y0 + MCON_HALF, y1 - MCON_HALF + 1, GRID_DBU):
                    mc = kdb.Box(cx - MCON_HALF, cy - MCON_HALF, cx + MCON_HALF, cy + MCON_HALF)
                    if not (kdb.Region(mc) - pin_r).is_empty():
                        continue
                    for v1, v2 in _VIA_PAIRS:
                        keep = kdb.Region()
                        for hx, hy in (L1M1_MET1[v1], M1M2_MET1[v2]):
                            # closer than m1.2 is a violation, exactly 0.14 um is not
                            d = M1_SPACE - 1
                            keep.insert(kdb.Box(cx - hx - d, cy - hy - d, cx + hx + d, cy + hy + d))
                        hx, hy = M1M2_MET2[v2]
                        d = M2_SPACE - 1
                        keep2 = kdb.Region(kdb.Box(cx - hx - d, cy - hy - d, cx + hx + d, cy + hy + d))
                        if block.interacting(keep).is_empty() and (
                                block2.is_empty() or block2.interacting(keep2).is_empty()):
                            spots.append((cx, cy, f"{v1}+{v2}"))
        out[p.name] = sorted(set(spots))
    return out


_VIA_PAIRS = [(a, b) for a in L1M1_MET1 for b in M1M2_MET1]


def covered_pins(m: Macro) -> list[str]:
    """Signal pins that met1 (OBS or power) covers entirely."""
    block = met1_blockage(m)
    return [p.name for p in m.pins if p.layers.get("li1")
            and (_box_region(p.layers["li1"]) - block).is_empty()]


def on_track(spots: list[tuple[int, int, str]]) -> list[tuple[int, int, str]]:
    """Spots whose centre lies on a horizontal met1 track of the kit (0.17 + k*0.34 um)."""
    return [s for s in spots if (s[1] - 170) % 340 == 0]
