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


def _tiles(boxes, w, h, y0=0.0):
    """The boxes tile [0,w]x[y0,y0+h] exactly: equal total area, no overlap."""
    boxes = [np.round(np.array(b), 4) for b in boxes]
    assert min(b[0][0] for b in boxes) == pytest.approx(0)
    assert min(b[0][1] for b in boxes) == pytest.approx(y0)
    assert max(b[1][0] for b in boxes) == pytest.approx(w)
    assert max(b[1][1] for b in boxes) == pytest.approx(y0 + h)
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


def _rows_refs(t):
    lib = gdstk.read_gds(str(t.gds))
    cells = {x.name: x for x in lib.cells}
    return cells, [(r.cell.name, round(r.origin[1], 4), r.x_reflection)
                   for r in cells[t.top].references]


@pytest.mark.parametrize("height", [2.72, 5.44])
def test_rows_layout_kit_rows_above_and_below(wd, height):
    """Kit rows directly below (mirrored, sharing the cell's bottom VGND) and
    above (sharing its top rail), taps-only and logic, each once below and
    once above the cell; the rows tile the area."""
    lib = gdstk.Library()
    c = lib.new_cell("iw_rows_dummy")
    l, d = tech.LAYERS["areaid.standardc"]
    c.add(gdstk.rectangle((0, 0), (1.38, height), layer=l, datatype=d))
    g = wd / "dummy.gds"
    lib.write_gds(str(g))
    t = arrays.rows_layout(g, "iw_rows_dummy", out=wd / "rows.gds")
    n = round(height / 2.72)
    w = 2 * 0.46 + 2 * 1.38
    _tiles(_areaid_boxes(t.gds, t.top), w, (4 * n + 4) * 2.72, y0=-2.72)
    cells, refs = _rows_refs(t)
    H = n * 2.72
    logic, taps, block = (f"iw_rows_dummy__rows_{k}" for k in ("logic", "taps", "block"))
    assert sorted(refs) == sorted([
        (logic, 0.0, True),                                   # row -1, mirrored: VGND at y = 0
        (block, 0.0, False), (block, round(2 * H, 4), True),
        (taps, round(2 * H, 4), False), (taps, round(2 * H + 5.44, 4), True),
        (block, round(2 * H + 5.44, 4), False), (block, round(4 * H + 5.44, 4), True),
        (logic, round(4 * H + 5.44, 4), False)])
    # the logic row: a tap at each end
    row = [(r.cell.name, round(r.origin[0], 4)) for r in cells[logic].references]
    assert row[0][0] == tech.HD_TAP and row[-1][0] == tech.HD_TAP
    assert [r for r in row if r[0] == arrays.KIT_NEIGHBOUR]


def test_logic_row_taps_within_pitch(wd):
    """A long logic row has a tap at least every LOGIC_TAP_PITCH um."""
    g = kit_cell_gds(DFF, wd / "dff.gds")
    t = arrays.rows_layout(g, DFF, out=wd / "rows.gds")
    cells, _ = _rows_refs(t)
    row = sorted((round(r.origin[0], 4), r.cell.name)
                 for r in cells[f"{DFF}__rows_logic"].references)
    taps = [x for x, name in row if name == tech.HD_TAP]
    assert len(taps) >= 3 and taps[0] == 0.0
    assert max(b - a for a, b in zip(taps, taps[1:])) <= arrays.LOGIC_TAP_PITCH + 1e-6


def test_rows_layout_sees_an_implant_sliver_across_the_rail(wd):
    """The just-past case of the kit-row arrays: cfgbank8_1 with the psdm of
    its VGND tap reaching down to the rail (as it was drawn before, over the
    band where the kit's cells keep nsdm) is clean between taps, and the
    layout with kit rows above and below reports psdm.1 (KLayout)."""
    from iris_weave import cells as cellsrc, flow
    from iris_weave.layout import procedural as P
    from iris_weave.signoff import klayout_drc
    cell = "cfgbank8_1"
    c = cellsrc.load(cell)
    g = flow.build_layout(c, wd / f"{cell}.gds")
    lib = gdstk.read_gds(str(g))
    top = {x.name: x for x in lib.cells}[cell]
    pl = P.load_source(c.layout_source, list(c.pins), c.storage)
    l, d = tech.LAYERS["psdm"]
    for x in P.tap_xs(pl.rows):
        hw = P.TAP_IMPLANT_HW
        top.add(gdstk.rectangle((x - hw, 0.0), (x + hw, 0.2), layer=l, datatype=d))
    bad = wd / f"{cell}_old_tap.gds"
    lib.write_gds(str(bad))
    tl = arrays.taps_layout(bad, cell, out=wd / "taps.gds")
    assert klayout_drc.drc(tl.gds, tl.top, workname=wd.name)[0] == 0
    tl = arrays.rows_layout(bad, cell, out=wd / "rows.gds")
    n, rules = klayout_drc.drc(tl.gds, tl.top, workname=wd.name)
    assert n > 0 and "psdm.1" in rules, rules
