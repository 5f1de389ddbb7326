"""Test layouts: a cell between taps, abutment arrays (kit cells as stand-ins)."""
import uuid

import gdstk
import numpy as np
import pytest

from iris_weave import paths, tech
from iris_weave.signoff import SignoffError, arrays, kit_cell_gds

INV = "sky130_fd_sc_hd__inv_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def wd():
    return paths.work("signoff", f"test_arrays_{uuid.uuid4().hex[:8]}")


def _areaid_boxes(gds, top):
    lib = gdstk.read_gds(str(gds))
    c = {x.name: x for x in lib.cells}[top]
    l, d = tech.LAYERS["areaid.standardc"]
    return [p.bounding_box() for p in c.get_polygons(layer=l, datatype=d)]


def _tiles(boxes, w, h):
    """The boxes tile [0,w]x[0,h] exactly: equal total area, no overlap."""
    boxes = [np.round(np.array(b), 4) for b in boxes]
    assert min(b[0][0] for b in boxes) == pytest.approx(0)
    assert min(b[0][1] for b in boxes) == pytest.approx(0)
    assert max(b[1][0] for b in boxes) == pytest.approx(w)
    assert max(b[1][1] for b in boxes) == pytest.approx(h)
    area = sum((b[1][0] - b[0][0]) * (b[1][1] - b[0][1]) for b in boxes)
    assert area == pytest.approx(w * h)
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            ox = min(a[1][0], b[1][0]) - max(a[0][0], b[0][0])
            oy = min(a[1][1], b[1][1]) - max(a[0][1], b[0][1])
            assert not (ox > 1e-6 and oy > 1e-6), (a, b)


def test_cell_size_from_boundary(wd):
    g = kit_cell_gds(DFF, wd / "dff.gds")
    assert arrays.cell_size(g, DFF) == (7.36, 2.72)


def test_taps_layout(wd):
    g = kit_cell_gds(DFF, wd / "dff.gds")
    t = arrays.taps_layout(g, DFF, out=wd / "taps.gds")
    assert t.top == f"{DFF}__taps"
    boxes = _areaid_boxes(t.gds, t.top)
    assert len(boxes) == 3
    _tiles(boxes, 0.46 + 7.36 + 0.46, 2.72)
    lib = gdstk.read_gds(str(t.gds))
    top = {x.name: x for x in lib.cells}[t.top]
    assert sorted(r.cell.name for r in top.references) == sorted([DFF, tech.HD_TAP, tech.HD_TAP])


def test_abut_layout_same_name_as_kit_neighbour(wd):
    # the cell under test is itself inv_1: the kit neighbour must be renamed, not merged
    g = kit_cell_gds(INV, wd / "inv.gds")
    t = arrays.abut_layout(g, INV, out=wd / "abut.gds")
    lib = gdstk.read_gds(str(t.gds))
    names = {c.name for c in lib.cells}
    assert f"{INV}__kitref" in names and INV in names
    boxes = _areaid_boxes(t.gds, t.top)
    n_seg = len(arrays.ABUT_SEGMENTS)
    per_row = (n_seg + 1) + 2 * n_seg          # taps + two cells per segment
    assert len(boxes) == 2 * per_row
    _tiles(boxes, (n_seg + 1) * 0.46 + 2 * n_seg * 1.38, 2 * 2.72)
    # second row is flipped in y: its cells' nwell is at the bottom of row 2 (shared VPWR)
    top = {x.name: x for x in lib.cells}[t.top]
    refs = top.references
    assert len(refs) == 2 and sorted(r.x_reflection for r in refs) == [False, True]
    # one mirrored (x -> -x) instance per mirrored entry
    row = {x.name: x for x in lib.cells}[f"{INV}__abut_row"]
    mirrored = [r for r in row.references if r.cell.name == INV and r.x_reflection]
    assert len(mirrored) == sum(s.count("M") for s in arrays.ABUT_SEGMENTS)


def test_double_height_cell_gets_stacked_taps(wd):
    lib = gdstk.Library()
    c = lib.new_cell("iw_dbl_dummy")
    l, d = tech.LAYERS["areaid.standardc"]
    c.add(gdstk.rectangle((0, 0), (1.38, 5.44), layer=l, datatype=d))
    g = wd / "dbl.gds"
    lib.write_gds(str(g))
    t = arrays.taps_layout(g, "iw_dbl_dummy", out=wd / "dbl_taps.gds")
    boxes = _areaid_boxes(t.gds, t.top)
    assert len(boxes) == 5              # 2 taps each side + the cell
    _tiles(boxes, 0.46 * 2 + 1.38, 5.44)
    t = arrays.abut_layout(g, "iw_dbl_dummy", out=wd / "dbl_abut.gds")
    _tiles(_areaid_boxes(t.gds, t.top),
           (len(arrays.ABUT_SEGMENTS) + 1) * 0.46 + 2 * len(arrays.ABUT_SEGMENTS) * 1.38, 4 * 2.72)


def test_bad_height_rejected(wd):
    lib = gdstk.Library()
    c = lib.new_cell("iw_bad")
    l, d = tech.LAYERS["areaid.standardc"]
    c.add(gdstk.rectangle((0, 0), (1.38, 3.0), layer=l, datatype=d))
    g = wd / "bad.gds"
    lib.write_gds(str(g))
    with pytest.raises(SignoffError, match="height"):
        arrays.taps_layout(g, "iw_bad", out=wd / "x.gds")


def test_missing_inputs_name_the_file(wd):
    with pytest.raises(SignoffError, match="nope.gds"):
        arrays.taps_layout(wd / "nope.gds", INV)
    g = kit_cell_gds(INV, wd / "inv.gds")
    with pytest.raises(SignoffError, match=r"no_such_cell.*inv.gds"):
        arrays.abut_layout(g, "no_such_cell")
