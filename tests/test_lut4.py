"""lut4_1 (drafts/lut4_1): the covering vector set of its function check, the
function check itself on the extracted netlist at tt and ss, the met2 the
procedural router puts into it (LEF OBS, pin access), and the router's met2
option on a small case.

2^(4+16) input assignments are far too many for one transient.  The set used
here (``lut_cover_vectors``, local to this file: a general wide-input set for
the function check is being added on another branch) selects every
configuration bit by its address with all other configuration bits at the
opposite value, in both polarities: a circuit passing it selects the
addressed bit and no other, for every address.

    build/venv/bin/python -m pytest tests/test_lut4.py
"""
from __future__ import annotations

import uuid

import gdstk
import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.charz import functional, vectors
from iris_weave.layout import procedural as P
from iris_weave.signoff import extract
from iris_weave.views import lef

NAME = "lut4_1"
# the cell's folder: drafts/ once its layout closes, wip/ before
DRAFTS = next(d for d in (paths.ROOT / "drafts", paths.ROOT / "wip") if (d / NAME).is_dir())


def lut_cover_vectors(addr: list[str], data: list[str]) -> dict:
    """Every data input under its own address, all other data inputs opposite,
    both polarities: first the addresses in binary order (data bit 0 then 1),
    then in Gray order (1 then 0), so each address is entered from another
    one with the output changing.  4 x 2^len(addr) steps, every one checked.
    addr[0] is the LSB; data[k] is selected by address k."""
    if len(data) != 2 ** len(addr):
        raise ValueError(f"{len(data)} data inputs for {len(addr)} address bits")
    steps = []
    orders = [(list(range(len(data))), (0, 1)),
              ([k ^ (k >> 1) for k in range(len(data))], (1, 0))]
    for seq, pols in orders:
        for a in seq:
            for v in pols:
                vals = {p: (a >> i) & 1 for i, p in enumerate(addr)}
                vals.update({d: (v if k == a else 1 - v) for k, d in enumerate(data)})
                steps.append({"set": vals, "note": f"address {a} selects {data[a]}={v}, others {1 - v}"})
    return {"name": "lut_cover", "description": "each data input selected by its address with "
            "all other data inputs opposite, both polarities", "steps": steps}


ADDR = ["A0", "A1", "A2", "A3"]
DATA = [f"C{i}" for i in range(16)]


def _model(values: dict) -> int:
    return values[DATA[sum(values[a] << i for i, a in enumerate(ADDR))]]


def test_cover_vectors_select_each_bit_alone():
    pins = DATA + ADDR
    vs = vectors.normalise(lut_cover_vectors(ADDR, DATA), pins)
    assert len(vs.steps) == 64 and all(s.check for s in vs.steps)
    seen = set()
    for s in vs.steps:
        a = sum(s.values[p] << i for i, p in enumerate(ADDR))
        v = s.values[DATA[a]]
        # the addressed bit differs from every other one: any wrong selection shows
        assert all(s.values[d] == 1 - v for k, d in enumerate(DATA) if k != a)
        seen.add((a, v))
    assert seen == {(a, v) for a in range(16) for v in (0, 1)}
    # an output that follows the wrong address (A2 and A3 swapped) disagrees on some step
    swapped = [s for s in vs.steps
               if s.values[DATA[s.values["A0"] | s.values["A1"] << 1 | s.values["A3"] << 2
                                | s.values["A2"] << 3]] != _model(s.values)]
    assert swapped


def test_cover_vectors_refuse_wrong_width():
    with pytest.raises(ValueError):
        lut_cover_vectors(ADDR[:3], DATA)


# ---------------------------------------------------------------- the draft
@pytest.fixture(scope="module")
def draft():
    c = cells.load(NAME, root=DRAFTS)
    tag = uuid.uuid4().hex[:6]
    gds = flow.build_layout(c, paths.work("drafts", f"{NAME}_{tag}") / f"{NAME}.gds")
    return c, gds, tag


@pytest.fixture(scope="module")
def extracted(draft):
    c, gds, tag = draft
    return extract.extract(gds, NAME, ports=list(c.pins) + list(cells.POWER_PINS),
                           workname=f"lut4fn_{tag}")


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_function_after_extraction(extracted, draft, corner):
    c, _, tag = draft
    assert c.inputs == DATA + ADDR
    r = functional.run(extracted.pex, NAME, c.verilog, lut_cover_vectors(ADDR, DATA), corner,
                       paths.work("functional", f"{NAME}_{tag}") / corner)
    assert r.n_checked == 64, r.summary()
    assert r.passed, r.summary()


def test_function_check_sees_a_wrong_tree(tmp_path):
    """The schematic with two level-1 inputs swapped (C0 and C1) must fail the
    same vector set: the set can tell the selected bit from its neighbour."""
    c = cells.load(NAME, root=DRAFTS)
    text = c.cdl.read_text()
    bad = text.replace("XMN1_0 C0 ", "XMN1_0 CX ").replace("XMP1_0 C0 ", "XMP1_0 CX ")
    bad = bad.replace("XMN1_1 C1 ", "XMN1_1 C0 ").replace("XMP1_1 C1 ", "XMP1_1 C0 ")
    bad = bad.replace("XMN1_0 CX ", "XMN1_0 C1 ").replace("XMP1_0 CX ", "XMP1_0 C1 ")
    assert bad != text
    net = tmp_path / "bad.cdl"
    net.write_text(bad)
    r = functional.run(net, NAME, c.verilog, lut_cover_vectors(ADDR, DATA), "tt_025C_1v80",
                       tmp_path / "tt")
    assert r.n_checked == 64
    assert {m.step for m in r.mismatches} and not r.passed


def test_met2_sparse_and_in_lef(draft):
    """met2 only on the nets layout.json lists, all of it reported as OBS, and
    every pin keeps an access spot whose met1-met2 via clears it."""
    c, gds, _ = draft
    cell = {x.name: x for x in gdstk.read_gds(str(gds)).cells}[NAME]
    ly = tech.LAYERS["met2"]
    m2 = [p for p in cell.polygons if (p.layer, p.datatype) == ly]
    assert m2, "lut4_1 is expected to use met2"
    area = sum(abs(p.area()) for p in gdstk.boolean(m2, [], "or"))
    w = max(x for p in cell.polygons for x, _ in p.points)
    # sparse: well under a tenth of the cell's area
    assert area < 0.1 * w * tech.DOUBLE_HEIGHT, area
    m = lef.macro_from_gds(c, gds)
    assert "met2" in m.obs
    g = lef.GdsCell(gds, NAME)
    assert (g.region("met2") ^ lef._box_region(m.obs["met2"])).is_empty()
    spots = lef.access_spots(m)
    assert set(spots) == set(c.pins) and all(spots.values()), \
        sorted(p for p, s in spots.items() if not s)
    # an access spot covered by met2 OBS is no longer one
    p0 = next(p for p in m.pins if p.name in c.pins)
    x, y, _ = spots[p0.name][0]
    cover = [(x - 300, y - 300, x + 300, y + 300)]
    import dataclasses
    m_bad = dataclasses.replace(m, obs={**m.obs, "met2": list(m.obs["met2"]) + cover})
    assert (x, y) not in {(a, b) for a, b, _ in lef.access_spots(m_bad)[p0.name]}


# ---------------------------------------------------------------- the router's met2 option
def test_met2_names_must_be_signal_nets(tmp_path):
    src = {"cell": "inv", "columns": [["VGND", "VPWR"], ["A", "A"], ["Y", "Y"]]}
    for bad in (["VPWR"], ["Q"], "A"):
        with pytest.raises(P.LayoutSourceError, match="met2"):
            P.placement_from_dict(dict(src, met2=bad), tmp_path / "layout.json", ["A", "Y"], [])


def test_met2_off_by_default_and_via1_off_rail_tracks():
    """Without a "met2" list no met2 is drawn (the library's cells are
    unchanged); via1 pads stay m1.2 from the rails."""
    src = {"cell": "inv", "columns": [["VGND", "VPWR"], ["A", "A"], ["Y", "Y"]]}
    pl = P.placement_from_dict(src, paths.ROOT / "x.json", ["A", "Y"], [])
    r = P.route(pl)
    assert r.via1 == {} and r.m2_own == {}
    pl.met2_nets = ["A"]
    r = P.Router(pl, P.terminals(pl))
    rail = tech.HD_ROW.rail_m1_width / 2
    for k in r.via1_k:
        y = r.tracks[k]
        assert y - P.V1_M1[1] / 2 - rail >= tech.RULES["m1.2"] - 1e-9
        assert tech.HD_ROW.height - rail - (y + P.V1_M1[1] / 2) >= tech.RULES["m1.2"] - 1e-9
    assert 0 not in r.via1_k and len(r.tracks) - 1 not in r.via1_k
