"""Damaged copies of the library's own cells: each must be caught.

The cell is cfglat_1, drawn on the dense path; every damage is placed from
its layout source (columns and stored wiring), not from fixed coordinates:

* a li1 spacing cut below li.3 beside the Q strip -> Magic and KLayout DRC fail;
* the only contact of a node (the poly contact of GATE) removed -> LVS fails;
* the latch's D and GATE swapped in the layout -> LVS fails;
* an inner node (the li1 of LB) cut -> LVS fails.
"""
from __future__ import annotations

import json
import uuid

import gdstk
import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.layout import dense
from iris_weave.signoff import arrays, damage, extract, klayout_drc, lvs, magic_drc

CELL = "cfglat_1"


@pytest.fixture(scope="module")
def good():
    c = cells.load(CELL)
    assert c.generator == "dense"
    work = paths.work("faults", f"{CELL}_{uuid.uuid4().hex[:6]}")
    gds = flow.build_layout(c, work / f"{CELL}.gds")
    src = dense.load_source(c.layout_source)
    return c, gds, src, json.loads(c.layout_source.read_text())["wiring"], work


def _lvs(c, gds, tag):
    ext = extract.extract(gds, c.name, ports=list(c.pins) + list(cells.POWER_PINS),
                          workname=f"fault_{tag}_{uuid.uuid4().hex[:6]}")
    return lvs.lvs(ext.lvs, c.cdl, c.name, workname=f"fault_{tag}_{uuid.uuid4().hex[:6]}")


def test_good_copy_passes(good):
    c, gds, *_ = good
    assert _lvs(c, gds, "good").match


def test_li1_spacing_cut_fails_both_drcs(good):
    c, gds, src, wiring, work = good
    # a li1 bar 0.10 um (< li.3) beside the Q contact's li1, below the band
    lib = gdstk.read_gds(str(gds))
    cell = {x.name: x for x in lib.cells}[CELL]
    xq = next(col.x for col in src.cols if col.kind == "C" and col.n == "Q")
    gap = 0.10
    assert gap < tech.RULES["li.3"]
    ly, dt = tech.LAYERS["li1"]
    x0 = xq - tech.RULES["li.1"] / 2 - gap - tech.RULES["li.1"]
    cell.add(gdstk.rectangle((x0, dense.Y_NCON - 0.1), (x0 + tech.RULES["li.1"], dense.Y_NCON + 0.1),
                             layer=ly, datatype=dt))
    bad = work / "spacing.gds"
    lib.write_gds(str(bad))
    tl = arrays.taps_layout(bad, CELL, work / "spacing_taps.gds")
    n, errs = magic_drc.drc(tl.gds, tl.top, workname=f"fault_sp_{uuid.uuid4().hex[:6]}")
    assert n > 0 and any("li.3" in e.rule for e in errs)
    n, rules = klayout_drc.drc(tl.gds, tl.top, workname=f"fault_sp_{uuid.uuid4().hex[:6]}")
    assert n > 0 and any(k.startswith("li.3") for k in rules)


def test_only_contact_of_gate_removed_fails_lvs(good):
    c, gds, src, wiring, work = good
    # GATE reaches its two write gates in poly; its pin joins them by one poly contact
    pcs = wiring["GATE"]["pc"]
    assert len(pcs) == 1
    x, y = pcs[0][:2]
    bad = damage.remove_shapes(gds, CELL, "licon1", (x, y), work / "nocontact.gds")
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
    """LB's li1 (its contacts joined to its poly contacts) removed where its
    stored wire runs between two contacts."""
    c, gds, src, wiring, work = good
    paths = [p for p in wiring["LB"]["li1"] if (p[0], p[1]) != (p[2], p[3])]
    assert paths, "LB is expected on li1 in this drawing"
    x0, y0, x1, y1 = max(paths, key=lambda p: abs(p[2] - p[0]) + abs(p[3] - p[1]))
    bad = damage.remove_shapes(gds, CELL, "li1", ((x0 + x1) / 2, (y0 + y1) / 2), work / "cut.gds")
    assert not _lvs(c, bad, "cut").match
