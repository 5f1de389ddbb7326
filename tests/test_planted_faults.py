"""Damaged copies of the library's own cells: each must be caught.

* a li1 spacing cut below li.3 inside the cell -> Magic and KLayout DRC fail;
* the only contact of a node (a gate's poly contact) removed -> LVS fails;
* the latch's D and GATE swapped in the layout -> LVS fails;
* an inner node (the met1 track of LB) cut -> LVS fails.
"""
from __future__ import annotations

import uuid

import gdstk
import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.layout import procedural as P
from iris_weave.signoff import arrays, damage, extract, klayout_drc, lvs, magic_drc

CELL = "cfglat_1"


@pytest.fixture(scope="module")
def good():
    c = cells.load(CELL)
    work = paths.work("faults", f"{CELL}_{uuid.uuid4().hex[:6]}")
    gds = flow.build_layout(c, work / f"{CELL}.gds")
    pl = P.load_source(c.layout_source, list(c.pins), c.storage)
    return c, gds, pl, P.route(pl), work


def _lvs(c, gds, tag):
    ext = extract.extract(gds, c.name, ports=list(c.pins) + list(cells.POWER_PINS),
                          workname=f"fault_{tag}_{uuid.uuid4().hex[:6]}")
    return lvs.lvs(ext.lvs, c.cdl, c.name, workname=f"fault_{tag}_{uuid.uuid4().hex[:6]}")


def test_good_copy_passes(good):
    c, gds, *_ = good
    assert _lvs(c, gds, "good").match


def test_li1_spacing_cut_fails_both_drcs(good):
    c, gds, pl, r, work = good
    # widen the li1 of one column towards its neighbour: gap 0.10 < li.3
    lib = gdstk.read_gds(str(gds))
    cell = {x.name: x for x in lib.cells}[CELL]
    xq = next(col.x for col in pl.columns if col.kind == "C" and col.n == "Q")
    xg = next(col.x for col in pl.columns if col.kind == "G" and col.n == "LB")
    gap = 0.10
    assert gap < tech.RULES["li.3"]
    ly, dt = tech.LAYERS["li1"]
    left, right = sorted((xq, xg))
    cell.add(gdstk.rectangle((left + 0.085, 1.2), (right - 0.085 - gap, 1.4), layer=ly, datatype=dt))
    bad = work / "spacing.gds"
    lib.write_gds(str(bad))
    tl = arrays.taps_layout(bad, CELL, work / "spacing_taps.gds")
    n, errs = magic_drc.drc(tl.gds, tl.top, workname=f"fault_sp_{uuid.uuid4().hex[:6]}")
    assert n > 0 and any("li.3" in e.rule for e in errs)
    n, rules = klayout_drc.drc(tl.gds, tl.top, workname=f"fault_sp_{uuid.uuid4().hex[:6]}")
    assert n > 0 and any(k.startswith("li.3") for k in rules)


def test_only_contact_of_gate_removed_fails_lvs(good):
    c, gds, pl, r, work = good
    # the gate inverter's input: its only contact is the poly licon of the GATE full gate
    col = next(col for col in pl.columns if col.kind == "G" and col.n == col.p == "GATE")
    bad = damage.remove_shapes(gds, CELL, "licon1", (col.x, P.PAD_M), work / "nocontact.gds")
    assert not _lvs(c, bad, "nocontact").match


def test_swapped_latch_inputs_fail_lvs(good):
    c, gds, pl, r, work = good
    lib = gdstk.read_gds(str(gds))
    cell = {x.name: x for x in lib.cells}[CELL]
    for lab in cell.labels:
        if lab.text in ("D", "GATE"):
            lab.text = "GATE" if lab.text == "D" else "D"
    bad = work / "swapped.gds"
    lib.write_gds(str(bad))
    assert not _lvs(c, bad, "swapped").match


def test_inner_node_cut_fails_lvs(good):
    c, gds, pl, r, work = good
    (ci, k) = next(key for key, net in r.m1_own.items() if net == "LB")
    at = (pl.columns[ci].x, P.TRACKS[k])
    bad = damage.remove_shapes(gds, CELL, "met1", at, work / "cut.gds")
    assert not _lvs(c, bad, "cut").match
