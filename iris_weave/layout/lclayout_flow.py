"""lclayout layout path for one hd half-row (one well pair, 2.72 um).

API
---
``generate(spice_netlist_path, cell_name, out_gds=None) -> FlowResult``
    1. ``prepare_netlist``: writes build/lclayout/<cell>/<cell>_lcl.sp, a copy
       of the hand-written netlist that lclayout can read (M-cards with model
       names ``nmos``/``pmos``, widths in metres, bulk VPB/VNB folded onto
       VPWR/VGND because lclayout treats every non-supply port as a signal).
    2. ``run_lclayout``: lclayout 0.0.18 (CLI, same venv) with the project's
       technology file ``lclayout_tech_sky130.py``; its own LVS must pass.
    3. ``legalise``: the project's own pass (klayout.db) that turns the raw
       result into an hd-template cell named exactly ``cell_name``.
    Output: build/gds/<cell>.gds unless ``out_gds`` is given (must be under build/).

Checks (self-contained, used by tests/test_lclayout_*.py):
``magic_drc(gds, cell, with_taps=True)`` places the cell between two
``sky130_fd_sc_hd__tapvpwrvgnd_1`` instances (kit GDS, instanced only) in a
test layout under build/ and returns Magic's full-DRC count and messages;
``lvs(gds, cell, schematic)`` extracts with Magic (``ext2spice lvs``) and runs
netgen against the hand-written netlist (X-cards, full sky130_fd_pr__ names).

What lclayout closes
--------------------
Placement (Euler-path diffusion sharing), gate/diffusion geometry on the hd
numbers (ndiff 0.235..0.885, pdiff 1.485..2.485, L 0.15, endcap 0.13),
li1 routing with licon/poly contacts, internal met1 jumps where li1 cannot
pass (the 2-site inverter's output goes over the A contact on met1), li1
rails, its own KLayout LVS (passes for inv).  Routing needed three tech-file
compromises, documented in lclayout_tech_sky130.py: diffusion self-spacing 0
and poly-to-diffusion 5 nm in its conflict model (otherwise contacts beside a
gate conflict and nothing routes), and no hd tracks within a contact of the
diffusion edges.

What the legaliser fixes
------------------------
Measured with Magic drc(full), cell between two tapvpwrvgnd_1, "drc list
count total" (per-rule numbers are boxes from "drc listall why"):

  inv   (0.92 um from lclayout, 1.38 um legalised):
        lclayout output + template only (legalise(fixes=False)): 37
          li.5 diff contact 30, li.5 poly contact 8, met1.5 16,
          licon.8a 8, diff/tap.3 25, li.6 6
        legalised: 0.  LVS (Magic ext2spice lvs + netgen): "Circuits match
        uniquely."  A lone cell shows only nwell.4, LU.2, LU.3 (no taps).
  nand2 (1.38 um from lclayout, 1.84 um legalised):
        template only: 53 (the above plus poly.2 3, li.5/licon.8a x2);
        legalised: 0; LVS unique match.
  einvp (tristate inverter, 4 transistors in two stacks): lclayout does not
        route it (1000 PathFinder iterations, ~22 s): the TE (nfet) and TE_B
        (pfet) gates share one gate column and there is room for only one
        poly-contact row between the diffusions at 2.72 um.  Not closed.

Fixes, in order:
  - edge margin (difftap.3): lclayout puts diffusion 0.085 from the cell
    edge, the tap cell's tap is 0.145 from its own; if diffusion is closer
    than 0.135 to an edge the cell gets half a site on both sides (+1 site);
  - poly.2: poly-contact pads of neighbouring gates (0.46 pitch, pads 0.27)
    are 0.19 apart; lclayout has no via-to-via conflict, so the legaliser
    moves both contacts apart along the poly (10 nm each);
  - licon.8a: poly pad over each poly contact widened to 0.08 on one axis;
  - npc (licon.15): npc = poly contacts + 0.1, gaps below npc.2 filled;
  - li.5: li1 enclosure 0.08 of each licon on one axis, the axis chosen to
    keep li.3 (Euclidean) to other nets and stay inside the cell;
  - li.6 / m1.6: small li1 / met1 islands grown to the minimum area, away
    from other nets; m1.5 / m1.4: met1 around internal mcons;
  - template: met1 rails 0.48, li1 rails 0.17, rail mcons at 0.145 + k*0.46,
    nwell from 1.305 (0.19 overhang), nsdm up to 1.015, psdm from 1.355,
    hvtp 1.25..2.72 (the pfet extracts as pfet_01v8_hvt), areaid.standardc
    81/4, prBoundary 236/0;
  - labels: signal pins li1 67/5 + 67/16, VPWR/VGND met1 68/5 + 68/16, VPB
    nwell 64/5 + 64/16, VNB 64/59 + 122/16; lclayout's net texts on drawing
    layers are dropped.

Run time: lclayout 0.5-0.8 s per cell (inv, nand2), legaliser < 10 ms, Magic
DRC ~1 s, extraction + netgen ~1 s.  tests/test_lclayout_flow.py: ~8 s.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from iris_weave import tech as T
from iris_weave import paths
from iris_weave.jobs import HANG_S

TECH_FILE = Path(__file__).resolve().parent / "lclayout_tech_sky130.py"
ROW = T.HD_ROW
R = T.RULES
L = T.LAYERS

POWER = {"VPWR", "VGND"}
BULK = {"VPB": "VPWR", "VNB": "VGND"}


def _nm(v: float) -> int:
    return T.nm(v)


# ---------------------------------------------------------------------------
# 1. Netlist for lclayout
# ---------------------------------------------------------------------------
@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[tuple[str, str, str, str, str, str, dict]]  # name d g s b model params


def _si(v: str) -> float:
    v = v.strip().lower()
    mult = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    m = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", v)
    if not m:
        raise ValueError(v)
    num, suf = float(m.group(1)), m.group(2)
    return num * mult.get(suf[:1], 1.0) if suf else num


def read_subckt(path: Path, cell: str) -> Subckt:
    lines: list[str] = []
    for raw in Path(path).read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    inside, ports, devs = False, [], []
    for s in lines:
        tok = s.split()
        if tok[0].lower() == ".subckt" and tok[1] == cell:
            inside, ports = True, tok[2:]
            continue
        if inside and tok[0].lower() == ".ends":
            return Subckt(cell, ports, devs)
        if inside and tok[0][0].upper() in "XM":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[1:] if "=" in t)}
            d, g, s_, b, model = pos[:5]
            devs.append((tok[0], d, g, s_, b, model, params))
    raise ValueError(f"subckt {cell} not found in {path}")


def prepare_netlist(src: Path, cell: str, dst: Path) -> Subckt:
    """Write the lclayout copy of the netlist; return the parsed original."""
    sc = read_subckt(src, cell)
    ports = [p for p in sc.ports if p not in BULK]
    out = [f"* lclayout copy of {Path(src).name}: nmos/pmos, bulk folded onto the rails",
           f".subckt {cell} {' '.join(ports)}"]
    for name, d, g, s, b, model, p in sc.devices:
        kind = T.DEVICES.get(model)
        if kind is None:
            raise ValueError(f"unknown device model {model}")
        # plain numbers are micrometres (the kit's convention); suffixed are SI
        w = _si(p["w"]) if re.search(r"[a-z]", p["w"].lower()) else _si(p["w"]) * 1e-6
        l = _si(p["l"]) if re.search(r"[a-z]", p["l"].lower()) else _si(p["l"]) * 1e-6
        bulk = BULK.get(b, b)
        mname = "M" + name[1:] if name[0].upper() == "X" else name
        out.append(f"{mname} {d} {g} {s} {bulk} {'nmos' if kind == 'n' else 'pmos'} "
                   f"w={w * 1e6:.3f}u l={l * 1e6:.3f}u")
    out.append(".ends")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return sc


# ---------------------------------------------------------------------------
# 2. lclayout
# ---------------------------------------------------------------------------
def run_lclayout(netlist: Path, cell: str, outdir: Path, timeout: float = HANG_S) -> Path:
    outdir.mkdir(parents=True, exist_ok=True)
    raw = outdir / f"{cell}.gds"
    if raw.exists():
        raw.unlink()
    cmd = [sys.executable, "-c", "from lclayout.standalone import main; main()",
           "--cell", cell, "--netlist", str(netlist), "--tech", str(TECH_FILE),
           "--output-dir", str(outdir), "--log", str(outdir / "lclayout.log")]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    log = (outdir / "lclayout.log").read_text() if (outdir / "lclayout.log").exists() else ""
    if p.returncode != 0 or not raw.exists():
        tail = "\n".join(l for l in (log + p.stderr).splitlines() if "Routing iteration" not in l)[-3000:]
        raise RuntimeError(f"lclayout failed for {cell} (rc={p.returncode}):\n{tail}")
    if "LVS result: SUCCESS" not in log:
        raise RuntimeError(f"lclayout's own LVS did not pass for {cell}")
    return raw


# ---------------------------------------------------------------------------
# 3. Legaliser
# ---------------------------------------------------------------------------
def _box(x1, y1, x2, y2) -> db.Region:
    return db.Region(db.Box(int(x1), int(y1), int(x2), int(y2)))


def _others(layer: db.Region, seed: db.Region) -> db.Region:
    """Polygons of `layer` not connected to `seed`."""
    return layer.merged().not_interacting(seed)


def _fits(cand: db.Region, others: db.Region, space: int, keep_in: db.Region) -> bool:
    if not (cand - keep_in).is_empty():
        return False
    if others.is_empty():
        return True
    # separation measured as Euclidean distance between the new shape and others
    return cand.separation_check(others, space, False, db.Metrics.Euclidian).is_empty() \
        and (cand & others).is_empty()


def _enclose_one_axis(vias: db.Region, metal: db.Region, ext: int, space: int,
                      keep_in: db.Region) -> db.Region:
    """Grow `metal` so every via has `ext` enclosure on both sides of one axis."""
    metal = metal.merged()
    for v in vias.each():
        vr = db.Region(v)
        cx, cy = vr.sized(ext, 0, 2), vr.sized(0, ext, 2)
        if (cx - metal).is_empty() or (cy - metal).is_empty():
            continue
        own = metal.interacting(vr)
        oth = _others(metal, vr)
        done = False
        for cand in (cx, cy):
            new = cand - own
            if _fits(new, oth, space, keep_in):
                metal = (metal + cand).merged()
                done = True
                break
        if not done:  # least bad: the axis with fewer conflicts (reported by DRC)
            metal = (metal + cx).merged()
    return metal


def _min_area(metal: db.Region, area: int, width: int, space: int, keep_in: db.Region,
              fixed: db.Region) -> db.Region:
    """Grow polygons below `area` (nm^2) along the axis with room."""
    metal = metal.merged()
    for poly in list(metal.each()):
        pr = db.Region(poly)
        if poly.area() >= area or not (pr & fixed).is_empty():
            continue
        bb = poly.bbox()
        oth = metal - pr
        best = None
        for axis in ("y", "x"):
            span = bb.height() if axis == "y" else bb.width()
            other = bb.width() if axis == "y" else bb.height()
            need = -(-area // max(other, width)) - span
            need = max(0, ((need + 4) // 5) * 5)
            for lo in range(0, need + 1, 5):
                hi = need - lo
                if axis == "y":
                    cand = _box(bb.left, bb.bottom - lo, bb.right, bb.top + hi)
                else:
                    cand = _box(bb.left - lo, bb.bottom, bb.right + hi, bb.top)
                if _fits(cand - pr, oth, space, keep_in):
                    best = cand
                    break
            if best is not None:
                break
        if best is not None:
            metal = (metal + best).merged()
    return metal


def _spread_poly_contacts(poly, licon, li, poly_licon):
    enc = _nm(R["licon.8"])
    space = _nm(R["poly.2"])
    half_gate = _nm(T.L_MIN) // 2
    pcs = sorted(poly_licon.each(), key=lambda p: p.bbox().left)
    moves = {i: 0 for i in range(len(pcs))}
    for i in range(len(pcs) - 1):
        a, b = pcs[i].bbox(), pcs[i + 1].bbox()
        if abs(a.center().y - b.center().y) >= a.height() + 2 * enc + space:
            continue
        gap = (b.left - enc) - (a.right + enc)
        if 0 <= gap < space:
            need = space - gap
            moves[i] -= (need + 1) // 2
            moves[i + 1] += need - (need + 1) // 2
    # the poly licon must stay >= 0 on the gate column (pad still covers it)
    for i, dx in moves.items():
        if dx == 0:
            continue
        old = pcs[i].bbox()
        new = old.moved(dx, 0)
        oldpad = _box(old.left - enc, old.bottom - enc, old.right + enc, old.top + enc)
        strip = _box(old.center().x - half_gate, old.bottom - enc, old.center().x + half_gate, old.top + enc)
        newpad = _box(new.left - enc, new.bottom - enc, new.right + enc, new.top + enc)
        poly = ((poly - (oldpad - strip)) + newpad).merged()
        licon = ((licon - _box(old.left, old.bottom, old.right, old.top)) + _box(new.left, new.bottom, new.right, new.top)).merged()
        li = (li + _box(new.left, new.bottom, new.right, new.top)).merged()
    poly_licon = licon.interacting(poly).not_interacting(_box(0, 0, 0, 0))
    return poly, licon, li, poly_licon


@dataclass
class Legalised:
    gds: Path
    width: int
    pins: dict = field(default_factory=dict)


def legalise(raw_gds: Path, cell: str, out_gds: Path, ports: list[str],
             fixes: bool = True) -> Legalised:
    """Turn lclayout's raw GDS into an hd half-row cell.

    With ``fixes=False`` only the template (wells, implants, rails, labels) is
    added, so Magic can recognise the devices and report what lclayout left.
    """
    src = db.Layout()
    src.read(str(raw_gds))
    top = src.cell(cell) or src.top_cell()

    def reg(name):
        li = src.find_layer(*L[name])
        return db.Region(top.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    def texts(name):
        li = src.find_layer(*L[name])
        out = []
        if li is not None:
            for s in top.shapes(li).each():
                if s.is_text():
                    out.append((s.text.string, s.text.x, s.text.y))
        return out

    diff, poly, licon = reg("diff"), reg("poly"), reg("licon1")
    li, mcon, met1 = reg("li1"), reg("mcon"), reg("met1")
    W = li.bbox().right  # lclayout's li1 rails span the cell
    H = _nm(ROW.height)
    assert W % _nm(ROW.site) == 0, W
    # Diffusion must keep half of difftap.3 to the left/right cell edges (the
    # tap cell's tap sits 0.145 from its edge).  lclayout puts the outer
    # contact column 0.23 from the edge, diffusion 0.085 from it: when that
    # happens, add half a site on both sides (the cell grows by one site).
    half_dd = (_nm(R["difftap.3"]) + 1) // 2
    bb = diff.bbox()
    margin = 0
    if fixes and (bb.left < half_dd or W - bb.right < half_dd):
        margin = _nm(ROW.site) // 2
        t = db.Trans(margin, 0)
        diff, poly, licon = diff.transformed(t), poly.transformed(t), licon.transformed(t)
        li, mcon, met1 = li.transformed(t), mcon.transformed(t), met1.transformed(t)
        W += 2 * margin
        # lclayout's li1 rails are redrawn below at the new width
    label_shift = margin
    cellbox = _box(0, 0, W, H)
    # li1/met1 stay inside the cell in x (neighbours keep their half spacing)
    keep_li = _box(0, -_nm(ROW.rail_li_width) // 2, W, H + _nm(ROW.rail_li_width) // 2)
    keep_m1 = _box(0, -_nm(ROW.rail_m1_width) // 2, W, H + _nm(ROW.rail_m1_width) // 2)

    poly_licon = licon.interacting(poly).not_interacting(diff)
    rails_li = _box(0, -_nm(ROW.rail_li_width) // 2, W, _nm(ROW.rail_li_width) // 2) + \
        _box(0, H - _nm(ROW.rail_li_width) // 2, W, H + _nm(ROW.rail_li_width) // 2)
    half_m1 = _nm(ROW.rail_m1_width) // 2
    rails_m1 = _box(0, -half_m1, W, half_m1) + _box(0, H - half_m1, W, H + half_m1)
    rail_mcon = db.Region()
    ct = _nm(R["ct.1"])
    for k in range(W // _nm(ROW.site)):
        x0 = k * _nm(ROW.site) + 145  # hd rail contact column (0.145 + k*0.46)
        for yc in (0, H):
            rail_mcon += _box(x0, yc - ct // 2, x0 + ct, yc + ct // 2)

    li = (li + rails_li).merged()
    mcon = (mcon + rail_mcon).merged()
    met1 = (met1 + rails_m1).merged()
    npc = db.Region()

    if fixes:
        # poly.2 between poly-contact pads of different gates in neighbouring
        # columns (lclayout checks no via-to-via spacing): move both contacts
        # apart along x until the pads keep poly.2.
        poly, licon, li, poly_licon = _spread_poly_contacts(poly, licon, li, poly_licon)
        poly_licon = licon.interacting(poly).not_interacting(diff)
        # licon.8a: poly enclosure 0.08 of poly contacts on one axis
        poly = _enclose_one_axis(poly_licon, poly, _nm(R["licon.8a"]), _nm(R["poly.2"]), cellbox)
        # npc over poly contacts (licon.15), merged across gaps below npc spacing
        npc_space = _nm(R["npc.2"])
        npc = poly_licon.sized(_nm(R["licon.15"]))
        npc = npc.sized(npc_space // 2).sized(-(npc_space // 2)).merged()
        # li.5 and li.6
        li = _enclose_one_axis(licon, li, _nm(R["li.5"]), _nm(R["li.3"]), keep_li)
        li = _min_area(li, int(round(R["li.6"] * 1e6)), _nm(R["li.1"]), _nm(R["li.3"]),
                       keep_li, rails_li)
        # m1.5 and m1.6
        met1 = _enclose_one_axis(mcon - rail_mcon, met1, _nm(R["m1.5"]), _nm(R["m1.2"]), keep_m1)
        met1 = _enclose_one_axis(mcon - rail_mcon, met1, _nm(R["m1.4"]), _nm(R["m1.2"]), keep_m1)
        met1 = _min_area(met1, int(round(R["m1.6"] * 1e6)), _nm(R["m1.1"]), _nm(R["m1.2"]),
                         keep_m1, rails_m1)

    ov = _nm(ROW.nwell_overhang)
    io = _nm(ROW.implant_overhang)
    nwell = _box(-ov, _nm(ROW.nwell_bottom), W + ov, H + ov)
    nsdm = _box(0, -io, W, _nm(ROW.nsdm_top))
    psdm = _box(0, _nm(ROW.psdm_bottom), W, H + io)
    hvtp = _box(0, _nm(ROW.hvtp_bottom), W, H)

    out = db.Layout()
    out.dbu = T.DBU
    oc = out.create_cell(cell)

    def put(name, region):
        oc.shapes(out.layer(*L[name])).insert(region.merged())

    for name, region in (("nwell", nwell), ("diff", diff), ("poly", poly), ("licon1", licon),
                         ("npc", npc), ("li1", li), ("mcon", mcon), ("met1", met1),
                         ("nsdm", nsdm), ("psdm", psdm), ("hvtp", hvtp),
                         ("areaid.standardc", cellbox), ("prBoundary.boundary", cellbox)):
        if not region.is_empty():
            put(name, region)

    # Signal pins: lclayout's li1 labels; pin shape = the li1 polygon under it.
    pins = {}
    signal_ports = [p for p in ports if p not in POWER and p not in BULK]
    for name, x, y in texts("li1.label"):
        x += label_shift
        if name not in signal_ports or name in pins:
            continue
        pt = _box(x - 1, y - 1, x + 1, y + 1)
        shape = li.interacting(pt)
        if shape.is_empty():
            continue
        oc.shapes(out.layer(*L["li1.label"])).insert(db.Text(name, db.Trans(x, y)))
        oc.shapes(out.layer(*L["li1.pin"])).insert(shape & _box(x - 85, y - 85, x + 85, y + 85))
        pins[name] = (x, y)
    missing = set(signal_ports) - set(pins)
    if missing:
        raise RuntimeError(f"no li1 label for pins {sorted(missing)}")

    # Power pins on the met1 rails, bulk pins on the wells (as the hd cells do).
    for name, yc in (("VGND", 0), ("VPWR", H)):
        if name in ports:
            oc.shapes(out.layer(*L["met1.label"])).insert(db.Text(name, db.Trans(W // 2, yc)))
            oc.shapes(out.layer(*L["met1.pin"])).insert(_box(0, yc - half_m1, W, yc + half_m1))
    pin_sq = _nm(R["li.1"])
    x0 = 145
    if "VPB" in ports:
        oc.shapes(out.layer(*L["nwell.label"])).insert(db.Text("VPB", db.Trans(x0 + pin_sq // 2, H)))
        oc.shapes(out.layer(*L["nwell.pin"])).insert(_box(x0, H - pin_sq // 2, x0 + pin_sq, H + pin_sq // 2))
    if "VNB" in ports:
        oc.shapes(out.layer(*L["pwell.label"])).insert(db.Text("VNB", db.Trans(x0 + pin_sq // 2, 0)))
        oc.shapes(out.layer(*L["pwell.pin"])).insert(_box(x0, -pin_sq // 2, x0 + pin_sq, pin_sq // 2))

    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return Legalised(out_gds, W, pins)


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------
@dataclass
class FlowResult:
    cell: str
    gds: Path
    raw_gds: Path
    width_um: float
    seconds_lclayout: float
    seconds_legalise: float


def _under_build(p: Path) -> Path:
    p = Path(p).resolve()
    if paths.BUILD.resolve() not in p.parents:
        raise ValueError(f"output must be under {paths.BUILD}: {p}")
    return p


def generate(spice_netlist_path, cell_name: str, out_gds=None) -> FlowResult:
    work = paths.work("lclayout", cell_name)
    out_gds = _under_build(Path(out_gds) if out_gds else paths.gds(cell_name))
    lcl_net = work / f"{cell_name}_lcl.sp"
    sc = prepare_netlist(Path(spice_netlist_path), cell_name, lcl_net)
    t0 = time.monotonic()
    raw = run_lclayout(lcl_net, cell_name, work / "raw")
    t1 = time.monotonic()
    leg = legalise(raw, cell_name, out_gds, sc.ports)
    t2 = time.monotonic()
    return FlowResult(cell_name, leg.gds, raw, leg.width * T.DBU, t1 - t0, t2 - t1)


def generate_cell(cell, out_gds=None) -> Path:
    """A library cell whose definition names the lclayout path: its CDL is the half-row netlist."""
    return generate(cell.cdl, cell.name, out_gds).gds
