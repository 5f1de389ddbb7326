"""Double-height (5.44 um) cells of the procedural path.

* the frame: VGND rails at 0 and 5.44 and VPWR shared at 2.72 (met1, 0.48,
  full width, each a pin), nwell continuous from 1.305 to 4.135, implants,
  hvtp, areaid.standardc and prBoundary over both rows;
* a net that must cross the middle rail does so in li1, the rail's li1 is cut
  li.3 clear of it, its pieces stay tied to the met1 rail, and the cell is
  DRC clean between taps (Magic and KLayout) and matches its schematic;
* a planted fault: the middle rail tied to VGND in a damaged copy of a
  library double-height cell -> LVS fails (the undamaged copy matches).
"""
from __future__ import annotations

import uuid

import gdstk
import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.layout import procedural as P
from iris_weave.layout.template import CellLayout, draw_cell_frame
from iris_weave.signoff import arrays, extract, lvs
from iris_weave.signoff._common import SignoffError

T = tech.HD_ROW
H2 = tech.DOUBLE_HEIGHT
EPS = 1e-6


def _polys(cell: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    ly, dt = tech.LAYERS[layer]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (ly, dt)]


def _box(p: gdstk.Polygon) -> tuple[float, float, float, float]:
    (x0, y0), (x1, y1) = p.bounding_box()
    return x0, y0, x1, y1


def _covers(polys, box) -> bool:
    """Is the rectangle box fully covered by the union of polys?"""
    rest = gdstk.boolean(gdstk.rectangle(box[:2], box[2:]), polys, "not")
    return sum(abs(p.area()) for p in rest) < 1e-9


def _frame_gds(tmp_path, width=2.76):
    c = CellLayout("frame2", width, height=H2)
    draw_cell_frame(c)
    gds = c.to_gds(tmp_path / "frame2.gds")
    return {x.name: x for x in gdstk.read_gds(str(gds)).cells}["frame2"], width


# ---------------------------------------------------------------- the frame
def test_double_frame_rails_wells_pins(tmp_path):
    cell, w = _frame_gds(tmp_path)
    rw = T.rail_m1_width / 2
    met1 = _polys(cell, "met1")
    for y in (0.0, T.height, H2):
        assert _covers(met1, (0, y - rw, w, y + rw)), f"met1 rail at {y} not full width"
    # nothing on met1 between the rails in an empty frame: the rails are separate
    assert not _covers(met1, (0, rw, w, rw + 0.01))
    # nwell: one continuous piece from 1.305 to 5.44 - 1.305, pwell (no nwell) below and above
    nw = _polys(cell, "nwell")
    lo, hi = T.nwell_bottom, H2 - T.nwell_bottom
    assert _covers(nw, (0, lo, w, hi))
    assert not gdstk.boolean(nw, gdstk.rectangle((0, 0), (w, lo - EPS)), "and")
    assert not gdstk.boolean(nw, gdstk.rectangle((0, hi + EPS), (w, H2)), "and")
    assert len(gdstk.boolean(nw, [], "or")) == 1
    # implants and hvtp mirror the hd row in the upper row
    assert _covers(_polys(cell, "nsdm"), (0, 0, w, T.nsdm_top))
    assert _covers(_polys(cell, "nsdm"), (0, H2 - T.nsdm_top, w, H2))
    assert _covers(_polys(cell, "psdm"), (0, T.psdm_bottom, w, H2 - T.psdm_bottom))
    assert _covers(_polys(cell, "hvtp"), (0, T.hvtp_bottom, w, H2 - T.hvtp_bottom))
    assert not gdstk.boolean(_polys(cell, "nsdm"), _polys(cell, "psdm"), "and")
    for layer in ("areaid.standardc", "prBoundary.boundary"):
        (b,) = _polys(cell, layer)
        assert _box(b) == pytest.approx((0, 0, w, H2))
    # ports: VGND on both outer rails, VPWR on the middle one
    pins = [(l.text, l.origin[1]) for l in cell.labels if (l.layer, l.texttype) == tech.LAYERS["met1.label"]]
    assert sorted(pins) == sorted([("VGND", 0.0), ("VGND", H2), ("VPWR", T.height)])
    pin_boxes = [_box(p) for p in _polys(cell, "met1.pin")]
    for y in (0.0, T.height, H2):
        assert any(b == pytest.approx((0, y - rw, w, y + rw)) for b in pin_boxes)
    # the middle li1 rail is whole (nothing crosses it) and tied to met1 by mcons
    li_mid = [b for b in map(_box, _polys(cell, "li1")) if b[1] < T.height < b[3]]
    assert li_mid == [pytest.approx((0, T.height - 0.085, w, T.height + 0.085))]
    mc = [b for b in map(_box, _polys(cell, "mcon")) if b[1] < T.height < b[3]]
    assert len(mc) == round(w / T.site)


def test_single_frame_unchanged_height(tmp_path):
    c = CellLayout("frame1", 1.38)
    draw_cell_frame(c)
    assert ("met1.label", "VGND", 0.69, H2) not in c.texts
    assert max(r[3] for r in c.rects["met1"]) == pytest.approx(T.height + T.rail_m1_width / 2)


def test_frame_refuses_other_heights():
    with pytest.raises(ValueError, match="neither one nor two"):
        draw_cell_frame(CellLayout("bad", 1.38, height=3 * T.height))


# double-height layouts in the library, and in drafts/ if there are any (cells
# whose layout is signed off but whose characterisation is not, see
# drafts/README.md): both exercise the double-height template
DRAFTS = paths.DRAFTS


_load = cells.load_any


DOUBLE_CELLS_ANY = [n for n in paths.all_cells() + sorted(p.name for p in DRAFTS.iterdir() if p.is_dir())
                    if _load(n).height == pytest.approx(H2)]


# ---------------------------------------------------------------- li1 across the middle rail
# An inverter A -> Y in the lower row drives an inverter Y -> Z in the upper
# row: Y has no way between the rows but li1 across the VPWR rail.
CROSS_SRC = {
    "cell": "xrow2", "wn": 0.42, "wp": 0.64,
    "rows": [
        [["VGND", "VPWR"], ["A", "A"], ["Y", "Y"]],
        [["VGND", "VPWR"], ["Y", "Y"], ["Z", "Z"]],
    ],
}
CROSS_CDL = """* xrow2: inverter A -> Y (lower row), inverter Y -> Z (upper row)
.SUBCKT xrow2 A Z VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2 Z Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 Z Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS xrow2
"""


@pytest.fixture(scope="module")
def crossing(tmp_path_factory):
    d = tmp_path_factory.mktemp("xrow2")
    pl = P.placement_from_dict(CROSS_SRC, d / "layout.json", ["A", "Z"], ["Y"])
    assert pl.nrows == 2 and pl.height == pytest.approx(H2)
    gds = P.draw(pl).to_gds(d / "xrow2.gds")
    cell = {x.name: x for x in gdstk.read_gds(str(gds)).cells}["xrow2"]
    return pl, gds, cell, d


def test_li1_crosses_middle_rail_with_li3(crossing):
    pl, gds, cell, _ = crossing
    li = [_box(p) for p in gdstk.boolean(_polys(cell, "li1"), [], "or")]
    mid = T.height
    lw = T.rail_li_width / 2
    rail = [b for b in li if b[1] == pytest.approx(mid - lw) or b[3] == pytest.approx(mid + lw)]
    cross = [b for b in li if b[1] < mid - lw - EPS and b[3] > mid + lw + EPS
             and b[2] - b[0] < 2 * P.LI_W]
    assert cross, "no li1 crosses the middle rail"
    s = tech.RULES["li.3"]
    for b in cross:
        # Y's li1 runs from a track of the lower row to one of the upper row
        assert b[1] < mid - T.rail_m1_width and b[3] > mid + T.rail_m1_width
        for r in rail:
            if r is b:
                continue
            gap = max(r[0] - b[2], b[0] - r[2], r[1] - b[3], b[1] - r[3])
            assert gap >= s - EPS, f"rail li1 {r} {gap:.3f} from crossing li1 {b} (< li.3)"
    # every li1 shape keeps li.3 from every other one (merged polygons, grown by li.3/2)
    polys = gdstk.boolean(_polys(cell, "li1"), [], "or")
    grown = [gdstk.offset(p, s / 2 - 0.001) for p in polys]
    for i in range(len(grown)):
        for j in range(i + 1, len(grown)):
            assert not gdstk.boolean(grown[i], grown[j], "and"), (_box(polys[i]), _box(polys[j]))
    # the met1 rail stays continuous over the crossing, and each li1 rail piece has an mcon
    assert _covers(_polys(cell, "met1"), (0, mid - 0.24, pl.width, mid + 0.24))
    mcons = [_box(p) for p in _polys(cell, "mcon") if _box(p)[1] < mid < _box(p)[3]]
    pieces = [r for r in rail if r[1] < mid < r[3] and r[2] - r[0] > 2 * P.LI_W]
    assert pieces
    for r in pieces:
        assert any(r[0] - EPS <= m[0] and m[2] <= r[2] + EPS for m in mcons), r
    # the crossing is not a piece of the rail: no mcon on it
    for b in cross:
        assert not any(m[0] < b[2] and b[0] < m[2] for m in mcons)


def test_crossing_cell_drc_clean_and_matches(crossing):
    pl, gds, cell, d = crossing
    tag = uuid.uuid4().hex[:6]
    mag, kl, mrules, krules = flow.gds_checks(gds, "xrow2", f"test_xrow2_{tag}")
    assert mag == {k: 0 for k, _ in arrays.LAYOUTS}, mrules
    assert kl == {k: 0 for k, _ in arrays.LAYOUTS}, krules
    cdl = d / "xrow2.cdl"
    cdl.write_text(CROSS_CDL)
    ext = extract.extract(gds, "xrow2", ports=["A", "Z", *cells.POWER_PINS], workname=f"test_xrow2_{tag}")
    assert lvs.lvs(ext.lvs, cdl, "xrow2", workname=f"test_xrow2_{tag}").match


def test_crossings_claim_vpwr_columns(crossing):
    """Crossings at columns c-1 and c+1 would leave the rail piece over c below
    li.6 (dropped): they must not both happen where VPWR li1 of column c lands
    on the middle rail."""
    pl = crossing[0]
    r = P.Router(pl, P.terminals(pl))
    assert r.mid_vpwr == {0}          # the upper row's VPWR contact in column 0
    assert r.cross_resources(1) == (("X", 0),)
    assert r.cross_resources(-1) == (("X", 0),)
    assert r.cross_resources(2) == ()


@pytest.mark.parametrize("name", DOUBLE_CELLS_ANY)
def test_library_double_cells_middle_rail(name, tmp_path):
    """Every crossing of the middle rail in a library cell keeps li.3 from the
    rail's li1, and every rail piece is tied to the met1 rail by an mcon."""
    c = _load(name)
    pl = P.load_source(c.layout_source, list(c.pins), c.storage)
    r = P.route(pl)
    assert any(r.crosses(k, k + 1) for (_, k) in r.li_edge), "no net crosses the middle rail"
    gds = P.draw(pl).to_gds(tmp_path / f"{name}.gds")
    cell = {x.name: x for x in gdstk.read_gds(str(gds)).cells}[name]
    mid, lw, s = T.height, T.rail_li_width / 2, tech.RULES["li.3"]
    li = gdstk.boolean(_polys(cell, "li1"), [], "or")
    band = gdstk.rectangle((-1, mid - lw), (pl.width + 1, mid + lw))
    # li1 that runs through the rail band from one row into the other
    cross = [_box(p) for p in li if _box(p)[1] < mid - lw - s and _box(p)[3] > mid + lw + s
             and _box(p)[2] - _box(p)[0] < 2 * P.LI_W]
    # the rail's li1: what lies in the band, less the crossings
    rail = [_box(p) for p in gdstk.boolean(gdstk.boolean(li, band, "and"),
                                           [gdstk.rectangle(b[:2], b[2:]) for b in cross], "not")]
    mcons = [_box(p) for p in _polys(cell, "mcon") if _box(p)[1] < mid < _box(p)[3]]
    assert rail and cross
    for p in rail:
        assert p[1] == pytest.approx(mid - lw) and p[3] == pytest.approx(mid + lw)
        assert any(p[0] - EPS <= m[0] and m[2] <= p[2] + EPS for m in mcons), p
        for b in cross:
            assert max(p[0] - b[2], b[0] - p[2]) >= s - EPS, (p, b)


def test_rows_source_errors(tmp_path):
    bad = dict(CROSS_SRC, rows=[CROSS_SRC["rows"][0]])
    with pytest.raises(P.LayoutSourceError, match="rows"):
        P.placement_from_dict(bad, tmp_path / "layout.json", ["A", "Z"], [])
    bad = dict(CROSS_SRC, rows=[CROSS_SRC["rows"][0], [["VGND", "VPWR"], ["Y", "Y"]]])
    with pytest.raises(P.LayoutSourceError, match=r"rows\[1\]"):
        P.placement_from_dict(bad, tmp_path / "layout.json", ["A", "Z"], [])


# ---------------------------------------------------------------- planted fault
DOUBLE_CELLS = DOUBLE_CELLS_ANY


def _lvs(c, gds, tag, ports=None):
    """Extraction and LVS of a (damaged) copy, as the flow runs them.

    Returns (refused, result): refused is the extraction's own error when it
    refuses the netlist (a port lost to a short or a relabel); LVS then still
    runs on the netlist Magic wrote, and its verdict is returned too."""
    w = f"fault2_{tag}_{uuid.uuid4().hex[:6]}"
    refused = None
    try:
        ports = ports or list(c.pins) + list(c.power_pins)
        netlist = extract.extract(gds, c.name, ports=ports, workname=w).lvs
    except SignoffError as e:
        refused = str(e)
        netlist = extract.workdir(w) / f"{c.name}.lvs.spice"
        if not netlist.exists():
            raise
    return refused, lvs.lvs(netlist, c.cdl, c.name, workname=w)


@pytest.fixture(scope="module")
def double_cell():
    assert DOUBLE_CELLS, "no double-height cell in the library or drafts"
    c = _load(DOUBLE_CELLS[0])
    work = paths.work("faults", f"{c.name}_{uuid.uuid4().hex[:6]}")
    return c, flow.build_layout(c, work / f"{c.name}.gds"), work


def test_double_cell_good_copy_matches(double_cell):
    c, gds, _ = double_cell
    refused, r = _lvs(c, gds, "good")
    assert refused is None and r.match, (refused, r.reason)


def test_middle_rail_shorted_to_vgnd_fails_lvs(double_cell):
    """A met1 strap from the bottom VGND rail to the middle VPWR rail at the
    cell's left edge, clear of every other met1 shape."""
    c, gds, work = double_cell
    lib = gdstk.read_gds(str(gds))
    cell = {x.name: x for x in lib.cells}[c.name]
    rw = T.rail_m1_width / 2
    strap = gdstk.rectangle((0, 0), (0.08, T.height), *tech.LAYERS["met1"])
    others = [p for p in _polys(cell, "met1") if not (_box(p)[1] < T.height < _box(p)[3]
                                                      or _box(p)[1] < 0 < _box(p)[3]
                                                      or _box(p)[1] < H2 < _box(p)[3])]
    assert others and not gdstk.boolean(gdstk.offset(strap, 0.001), others, "and")
    cell.add(strap)
    bad = work / "vpwr_vgnd.gds"
    lib.write_gds(str(bad))
    refused, r = _lvs(c, bad, "short")
    assert refused and "VGND" not in refused.split("not in the order")[0], refused
    assert not r.match, r.reason


def test_middle_rail_relabelled_vgnd_fails_lvs(double_cell):
    c, gds, work = double_cell
    lib = gdstk.read_gds(str(gds))
    cell = {x.name: x for x in lib.cells}[c.name]
    n = 0
    for lab in cell.labels:
        if lab.text == "VPWR" and abs(lab.origin[1] - T.height) < EPS:
            lab.text = "VGND"
            n += 1
    assert n == 1
    bad = work / "vpwr_relabel.gds"
    lib.write_gds(str(bad))
    with pytest.raises(SignoffError, match="port VPWR missing"):
        _lvs(c, bad, "relabel")        # the flow's extraction refuses it
    # extracted with the ports the copy still has, LVS must fail
    refused, r = _lvs(c, bad, "relabel", ports=list(c.pins) + [p for p in c.power_pins if p != "VPWR"])
    assert refused is None
    assert not r.match, r.reason
