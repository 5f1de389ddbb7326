"""Magic extraction and netgen LVS on kit cells and damaged copies."""
import re
import shutil
import uuid
from pathlib import Path

import gdstk
import pytest

from iris_weave import paths, tech
from iris_weave.signoff import SignoffError, damage, extract, kit_cell_gds, lvs

INV = "sky130_fd_sc_hd__inv_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"
INV_CDL = Path(__file__).parent / "cases/signoff/sky130_fd_sc_hd__inv_1.cdl"


@pytest.fixture
def wname():
    return f"test_ext_{uuid.uuid4().hex[:8]}"


def _kit_cdl_devices(cell):
    text = tech.HD_CDL.read_text()
    body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.M | re.S).group(0)
    return len(re.findall(r"^M", body, re.M))


def test_extract_kit_flop_port_order_and_devices(wname):
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(DFF, wd / "dff.gds")
    order = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    r = extract.extract(g, DFF, ports=order, workname=wname)
    assert r.lvs == wd / f"{DFF}.lvs.spice" and r.pex == wd / f"{DFF}.pex.spice"
    assert list(r.ports) == order
    for f in (r.lvs, r.pex):
        text = f.read_text()
        assert extract.subckt_ports(text, DFF) == order
        devs = re.findall(r"^X\S* .* (sky130_fd_pr__\S+)", text, re.M)
        assert len(devs) == _kit_cdl_devices(DFF) == 24
    pex = r.pex.read_text()
    caps = re.findall(r"^C\S+ \S+ \S+ ([0-9.eE+-]+)f?", pex, re.M)
    assert len(caps) > 20
    assert not re.search(r"^C", r.lvs.read_text(), re.M)     # LVS netlist: no parasitics


def test_extract_default_port_order_is_sorted(wname):
    wd = paths.work("signoff", wname)
    r = extract.extract(kit_cell_gds(INV, wd / "inv.gds"), INV, workname=wname)
    assert list(r.ports) == sorted(["A", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_extract_kit_helper_uses_kit_gds(wname):
    r = extract.extract_kit(INV, workname=wname)
    assert r.lvs.parent.name == wname
    assert r.lvs.is_file() and "sky130_fd_pr__pfet_01v8_hvt" in r.lvs.read_text()


def _internal_li1_point(g, cell):
    lib = gdstk.read_gds(str(g))
    c = {x.name: x for x in lib.cells}[cell]
    pins = [lb.origin for lb in c.labels]
    l, d = tech.LAYERS["li1"]
    for p in c.polygons:
        if (p.layer, p.datatype) != (l, d):
            continue
        (x0, y0), (x1, y1) = p.bounding_box()
        if y0 < 0.2 or y1 > 2.5 or any(p.contain(q) for q in pins):
            continue
        for pt in p.points:                 # a point just inside a vertex
            for dx in (0.01, -0.01):
                for dy in (0.01, -0.01):
                    q = (round(pt[0] + dx, 3), round(pt[1] + dy, 3))
                    if p.contain(q):
                        return q
    raise AssertionError("no internal li1 shape found")


def test_labelled_internal_node_keeps_its_name(wname):
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(DFF, wd / "dff.gds")
    at = _internal_li1_point(g, DFF)
    lab = damage.add_label(g, DFF, "iw_store", "li1.label", at, out=wd / "dff_lab.gds")
    r = extract.extract(lab, DFF, workname=wname)
    assert "iw_store" not in r.ports
    for f in (r.lvs, r.pex):
        assert re.search(r"^X.* iw_store ", f.read_text(), re.M), f


def test_extract_bad_port_order_raises(wname):
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(INV, wd / "inv.gds")
    with pytest.raises(SignoffError, match="port"):
        extract.extract(g, INV, ports=["A", "Y"], workname=wname)
    with pytest.raises(SignoffError, match="missing.gds"):
        extract.extract(wd / "missing.gds", INV, workname=wname)


def test_lvs_kit_inverter_matches(wname):
    wd = paths.work("signoff", wname)
    r = extract.extract(kit_cell_gds(INV, wd / "inv.gds"), INV, workname=wname)
    res = lvs.lvs(r.lvs, INV_CDL, INV, workname=wname)
    assert res.match and bool(res), res.reason
    assert res.report.is_file()


def test_lvs_removed_poly_contact_fails(wname):
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(INV, wd / "inv.gds")
    bad = damage.remove_shapes(g, INV, "licon1", (0.485, 1.16), out=wd / "bad.gds")
    r = extract.extract(bad, INV, workname=wname)
    res = lvs.lvs(r.lvs, INV_CDL, INV, workname=wname)
    assert not res and not res.match


def test_lvs_width_change_is_a_property_error(wname):
    wd = paths.work("signoff", wname)
    r = extract.extract(kit_cell_gds(INV, wd / "inv.gds"), INV, workname=wname)
    cdl = wd / "inv_w.cdl"
    cdl.write_text(INV_CDL.read_text().replace("w=0.65", "w=0.70"))
    res = lvs.lvs(r.lvs, cdl, INV, workname=wname)
    assert not res and res.reason == "property errors"


def test_lvs_missing_inputs_raise(wname):
    wd = paths.work("signoff", wname)
    with pytest.raises(SignoffError, match="nope.spice"):
        lvs.lvs(wd / "nope.spice", INV_CDL, INV, workname=wname)
    with pytest.raises(SignoffError, match="no .subckt"):
        lvs.lvs(INV_CDL, INV_CDL, "sky130_fd_sc_hd__nand2_1", workname=wname)
