"""lclayout half-row path: generate through lclayout, legalise, then Magic DRC
(between two tapvpwrvgnd_1) and netgen LVS against the hand-written netlists."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from iris_weave import paths, tech as T
from iris_weave.layout import lclayout_flow as F
from iris_weave.signoff import arrays, extract, lvs, magic_drc


def drc_between_taps(gds, cell, work):
    tl = arrays.taps_layout(gds, cell, paths.work("signoff", work) / f"{cell}__taps.gds")
    return magic_drc.drc(tl.gds, tl.top, workname=work)


def lvs_against(gds, cell, schematic, work):
    ext = extract.extract(gds, cell, workname=work)
    return lvs.lvs(ext.lvs, schematic, cell, workname=work), ext.lvs.read_text()

CASES = Path(__file__).parent / "cases" / "lclayout"

pytestmark = [pytest.mark.xdist_group("lclayout"), pytest.mark.skipif(
    not (shutil.which("magic") and shutil.which("netgen") and T.HD_GDS.exists()),
    reason="magic, netgen and the sky130A kit are needed",
)]

_GEN: dict[str, F.FlowResult] = {}


def generated(cell: str) -> F.FlowResult:
    if cell not in _GEN:
        _GEN[cell] = F.generate(CASES / f"{cell}.sp", cell)
    return _GEN[cell]


def test_netlist_for_lclayout(tmp_path):
    dst = tmp_path / "inv_lcl.sp"
    sc = F.prepare_netlist(CASES / "inv.sp", "inv", dst)
    text = dst.read_text()
    assert ".subckt inv A Y VGND VPWR\n" in text          # VNB/VPB folded away
    assert re.search(r"^MMN Y A VGND VGND nmos w=0\.650u l=0\.150u$", text, re.M)
    assert re.search(r"^MMP Y A VPWR VPWR pmos w=1\.000u l=0\.150u$", text, re.M)
    assert sc.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("cell", ["inv", "nand2"])
def test_cell_is_hd_half_row(cell):
    r = generated(cell)
    assert paths.BUILD.resolve() in r.gds.resolve().parents
    lay = db.Layout()
    lay.read(str(r.gds))
    assert [c.name for c in lay.top_cells()] == [cell]
    top = lay.top_cell()

    def bbox(name):
        return db.Region(top.begin_shapes_rec(lay.layer(*T.LAYERS[name]))).bbox()

    W = T.nm(r.width_um)
    assert W % T.nm(T.HD_ROW.site) == 0
    assert bbox("prBoundary.boundary") == db.Box(0, 0, W, T.nm(T.HD_ROW.height))
    assert bbox("areaid.standardc") == db.Box(0, 0, W, T.nm(T.HD_ROW.height))
    assert bbox("nwell").bottom == T.nm(T.HD_ROW.nwell_bottom)
    assert bbox("nsdm").top == T.nm(T.HD_ROW.nsdm_top)
    assert bbox("psdm").bottom == T.nm(T.HD_ROW.psdm_bottom)
    assert bbox("hvtp").bottom == T.nm(T.HD_ROW.hvtp_bottom)
    rail = T.nm(T.HD_ROW.rail_m1_width)
    m1 = db.Region(top.begin_shapes_rec(lay.layer(*T.LAYERS["met1"]))).merged()
    assert not (m1 & db.Region(db.Box(0, -rail // 2, W, rail // 2))).is_empty()
    assert (db.Region(db.Box(0, -rail // 2, W, rail // 2)) - m1).is_empty()
    labels = {s.text.string for s in top.shapes(lay.layer(*T.LAYERS["li1.label"])).each() if s.is_text()}
    sc = F.read_subckt(CASES / f"{cell}.sp", cell)
    assert labels == {p for p in sc.ports if p not in ("VGND", "VPWR", "VNB", "VPB")}
    plabels = {s.text.string for s in top.shapes(lay.layer(*T.LAYERS["met1.label"])).each() if s.is_text()}
    assert plabels == {"VGND", "VPWR"}


@pytest.mark.parametrize("cell", ["inv", "nand2"])
def test_drc_clean_between_taps(cell):
    n, errs = drc_between_taps(generated(cell).gds, cell, f"lcl_{cell}")
    assert n == 0, [str(e) for e in errs]


@pytest.mark.parametrize("cell", ["inv", "nand2"])
def test_lvs_unique_match(cell):
    res, layout_spice = lvs_against(generated(cell).gds, cell, CASES / f"{cell}.sp", f"lcl_{cell}")
    assert res.match, res.reason
    assert "sky130_fd_pr__nfet_01v8 " in layout_spice
    assert "sky130_fd_pr__pfet_01v8_hvt " in layout_spice


def test_raw_lclayout_output_is_not_clean():
    """The legaliser is needed: lclayout's result with only the template added fails DRC."""
    r = generated("inv")
    sc = F.read_subckt(CASES / "inv.sp", "inv")
    out = paths.work("lclayout", "inv") / "inv_nofix.gds"
    F.legalise(r.raw_gds, "inv", out, sc.ports, fixes=False)
    n, errs = drc_between_taps(out, "inv", "lcl_inv_nofix")
    assert n > 0
    why = " ".join(e.rule for e in errs)
    assert "li.5" in why and "licon.8a" in why


def test_lvs_detects_wrong_schematic(tmp_path):
    """A schematic whose nfet source goes to VPWR must not match."""
    bad = tmp_path / "inv_bad.sp"
    bad.write_text((CASES / "inv.sp").read_text().replace("XMN Y A VGND VNB", "XMN Y A VPWR VNB"))
    res, _ = lvs_against(generated("inv").gds, "inv", bad, "lcl_inv_bad")
    assert not res.match
