"""lut4_1: its function check through the flow's covering set, the function
check itself on the extracted netlist at tt and ss (every covering step checked), the
well-tap columns it needs, the met2 the procedural router puts into it (LEF
OBS, pin access), and the router's met2 option on small cases.

2^(4+16) input assignments are far too many for one transient.  A LUT with
16 configuration inputs C0..C15 and address inputs A0..A3 (A0 the LSB) is a
16:1 multiplexer, so definition.json's ``"mux"`` entry gives it the flow's
multiplexer covering set (``vectors.mux_vectors``, ``flow.vector_set``):
every configuration bit toggled under its address with all others opposite,
and every single address-bit edge changing the output.

    build/venv/bin/python -m pytest tests/test_lut4.py
"""
from __future__ import annotations

import json
import re
import shutil
import uuid
from pathlib import Path

import gdstk
import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.charz import functional, vectors
from iris_weave.layout import procedural as P
from iris_weave.signoff import arrays, extract
from iris_weave.views import lef
from latchup import abutment_drc

pytestmark = pytest.mark.xdist_group("lut4")      # one extraction, one worker

NAME = "lut4_1"

ADDR = ["A0", "A1", "A2", "A3"]
DATA = [f"C{i}" for i in range(16)]
N_STEPS = 16 * 6 + 16 * 4 * 4      # mux_vectors: 6 per code, 4 per code and select bit


def _model(values: dict, addr=ADDR) -> int:
    """The LUT written independently of the flow: X = C[address]."""
    return values[DATA[sum(values[a] << i for i, a in enumerate(addr))]]


def _cell() -> cells.Cell:
    return cells.load_any(NAME)


def test_lut_gets_the_mux_covering_set():
    c = _cell()
    assert c.inputs == DATA + ADDR and len(c.inputs) > vectors.EXHAUSTIVE_MAX_INPUTS
    assert c.extra["mux"] == {"select": ADDR, "data": DATA}
    vs = flow.vector_set(c)
    assert vs == vectors.mux_vectors(DATA, ADDR)
    steps = vectors.normalise(vs, c.inputs).steps
    assert len(steps) == N_STEPS and all(s.check for s in steps)
    # the value each step's note states is the LUT's
    assert all(f"X={_model(s.values)}" == re.search(r"X=[01]$", s.note).group(0) for s in steps)
    # every configuration bit is seen alone, both values, all other bits opposite
    alone = {(sum(s.values[a] << i for i, a in enumerate(ADDR)), _model(s.values)) for s in steps
             if len({s.values[d] for d in DATA}) == 2
             and sum(s.values[d] != _model(s.values) for d in DATA) == 15}
    assert alone == {(a, v) for a in range(16) for v in (0, 1)}
    # a tree with the address bits in a wrong order disagrees on some step
    for wrong in (["A1", "A0", "A2", "A3"], ["A0", "A1", "A3", "A2"], ADDR[::-1]):
        assert any(_model(s.values, wrong) != _model(s.values) for s in steps), wrong


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not on PATH")
def test_verilog_model_agrees_with_the_mux_description():
    c = _cell()
    ins, outs, power = functional.verilog_ports(c.verilog, c.name)
    vs = vectors.normalise(flow.vector_set(c), ins)
    wd = paths.work("lut4", f"model_{uuid.uuid4().hex[:6]}")
    got = functional.run_model(c.verilog, c.name, vs, ins, outs, power, functional.Bench(), wd)
    assert [g["X"] for g in got] == [str(_model(s.values)) for s in vs.steps]


# ---------------------------------------------------------------- the draft
@pytest.fixture(scope="module")
def draft():
    c = _cell()
    tag = uuid.uuid4().hex[:6]
    gds = flow.build_layout(c, paths.work("drafts", f"{NAME}_{tag}") / f"{NAME}.gds")
    return c, gds, tag


@pytest.fixture(scope="module")
def extracted(draft):
    c, gds, tag = draft
    return extract.extract(gds, NAME, ports=list(c.pins) + list(c.power_pins),
                           workname=f"lut4fn_{tag}")


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_function_after_extraction(extracted, draft, corner):
    c, _, tag = draft
    assert c.inputs == DATA + ADDR
    r = functional.run(extracted.pex, NAME, c.verilog, flow.vector_set(c), corner,
                       paths.work("functional", f"{NAME}_{tag}") / corner, combinational=True)
    assert r.n_checked == N_STEPS, r.summary()
    assert r.passed, r.summary()


def _swap_nets(pex: Path, x: str, y: str, dst: Path) -> Path:
    """The extracted netlist with nets x and y exchanged on every device (the
    port list is kept: the bench connects the cell's pins by name, so this
    is the cell wired with x and y crossed)."""
    text = re.sub(r"\n\+", " ", Path(pex).read_text())
    out, swapped = [], 0
    for line in text.splitlines():
        if line.split()[:1] and not line.startswith((".", "*")):
            toks = line.split()
            new = [y if t == x else x if t == y else t for t in toks]
            swapped += new != toks
            line = " ".join(new)
        out.append(line)
    assert swapped, f"no device on {x} or {y} in {pex}"
    dst.write_text("\n".join(out) + "\n")
    return dst


def _run_fault(net, c, tmp_path):
    r = functional.run(net, NAME, c.verilog, flow.vector_set(c), "tt_025C_1v80",
                       tmp_path / "tt", combinational=True)
    assert r.n_checked == N_STEPS
    assert r.mismatches and not r.passed
    return r, vectors.normalise(flow.vector_set(c), c.inputs).steps


def test_function_check_sees_a_wrong_tree(extracted, draft, tmp_path):
    """Two level-1 inputs swapped (C0 and C1) in the extracted cell must fail
    the flow's vector set: the set tells the selected bit from its
    neighbour, and fails only where C0 or C1 is addressed (code 0 or 1)."""
    c, _, _ = draft
    r, steps = _run_fault(_swap_nets(extracted.pex, "C0", "C1", tmp_path / "c.spice"), c, tmp_path)
    assert {vectors.mux_code(steps[m.step].values, ADDR) for m in r.mismatches} <= {0, 1}


def test_swapped_address_bits_fail(extracted, draft, tmp_path):
    """The planted fault of issue 6: S0 and S1 (here A0 and A1, the two
    lowest address bits) swapped in the extracted cell.  The covering set
    holds every configuration bit alone with all others opposite -- an
    asymmetric truth table -- so the swap must fail, and only where it
    changes the address (steps with A0 != A1)."""
    c, _, _ = draft
    r, steps = _run_fault(_swap_nets(extracted.pex, "A0", "A1", tmp_path / "a.spice"), c, tmp_path)
    for m in r.mismatches:
        v = steps[m.step].values
        assert v["A0"] != v["A1"], m


def _tap_columns(rows) -> list[list[int]]:
    return [[i for i, e in enumerate(row) if isinstance(e, list) and len(e) == 3
             and e[2] == {"tap": True}] for row in rows]


def test_lut_has_tap_columns_within_latch_up_reach(draft):
    """Both rows tap their wells at the same columns, and the taps split the
    cell so that no column lies farther than 15 um (Magic LU.2/LU.3) from a
    tap also when the cell abuts a copy of itself, mirrored or not."""
    c, gds, _ = draft
    lj = json.loads(c.layout_source.read_text())
    cols = _tap_columns(lj["rows"])
    assert len(cols[0]) >= 2 and cols[0] == cols[1], cols
    assert c.power_pins == ("VGND", "VPWR")       # wells tied inside, like tapvpwrvgnd_1
    pl = P.placement_from_dict(lj, c.layout_source, list(c.pins), c.labels)
    xs = P.tap_xs(pl.rows)
    w, _ = arrays.cell_size(gds, NAME)
    # farthest point from a tap: half the gap between two taps, inside the
    # cell or across an abutment (with a copy, or a mirrored copy)
    gaps = [b - a for a, b in zip(xs, xs[1:])]
    gaps += [xs[0] + w - xs[-1], 2 * xs[0], 2 * (w - xs[-1])]
    assert max(gaps) / 2 < 15.0, gaps


def test_lut_needs_its_own_taps(tmp_path):
    """The same rows with each tap column replaced by an empty column (the
    layout that routed before the taps) break the latch-up distance in the
    abutment array: Magic reports LU.2/LU.3 and nothing else."""
    dst = tmp_path / NAME
    shutil.copytree(_cell().folder, dst)
    lj = json.loads((dst / "layout.json").read_text())
    cols = _tap_columns(lj["rows"])
    assert all(cols)
    for row, idx in zip(lj["rows"], cols):
        for i in idx:
            row[i] = [None, None]
    assert not any(_tap_columns(lj["rows"]))
    (dst / "layout.json").write_text(json.dumps(lj))
    n, rules = abutment_drc(cells.load(NAME, root=tmp_path), tmp_path,
                            f"lut4_untapped_{uuid.uuid4().hex[:6]}")
    assert n > 0
    assert any("LU.2" in k for k in rules) and any("LU.3" in k for k in rules), rules
    assert all("LU." in k for k in rules), rules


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


def test_pin_access_without_met2_claims_no_met2():
    """A cell without a "met2" list chooses its pin access spots on the same
    resources as before the met2 option (met1 node, met1 gaps, li1 chain):
    claiming met2 there changed which spot rmux8_2's pins took."""
    src = {"cell": "inv", "columns": [["VGND", "VPWR"], ["A", "A"], ["Y", "Y"]]}
    pl = P.placement_from_dict(src, paths.ROOT / "x.json", ["A", "Y"], [])
    r = P.Router(pl, P.terminals(pl))
    assert r.access_resources(1, 2, [2, 3]) == [("M", 1, 2), ("G", 1, 2), ("G", 3, 2),
                                                ("L", 1, 2), ("L", 1, 3)]
    pl.met2_nets = ["A"]
    r = P.Router(pl, P.terminals(pl))
    assert ("V", 1, 2) in r.access_resources(1, 2, [2, 3])


def test_pin_access_keeps_met2_clear_near_rails():
    """A pin's access spot keeps its met2 pad free of every net; on a track
    next to a rail (no via1 there: its met1 would come within m1.2 of the
    rail) it also keeps the met2 nodes of the next track, in its own and the
    neighbouring columns, because the block router's via1 has to shift off
    the track towards them (lut4_1's C15 lost every spot to such a met2
    segment).  On a via1 track the track pitch keeps m2.2 without that."""
    src = {"cell": "inv", "columns": [["VGND", "VPWR"], ["A", "A"], ["Y", "Y"]]}
    pl = P.placement_from_dict(dict(src, met2=["A"]), paths.ROOT / "x.json", ["A", "Y"], [])
    r = P.Router(pl, P.terminals(pl))
    near_rail = [k for k in range(r.ntr) if k not in r.via1_k]
    assert near_rail == [0, r.ntr - 1]
    for k in near_rail:
        acc = set(r.access_resources(1, k, [k]))
        kk = 1 if k == 0 else k - 1
        for c in (0, 1, 2):
            assert ("V", c, kk) in acc, (c, kk)
    k = 2
    acc = set(r.access_resources(1, k, [k]))
    assert ("V", 1, k) in acc and ("H", 1, k) in acc and ("H", 3, k) in acc
    assert not {n for n in acc if n[0] == "V"} - {("V", 1, k)}
    # the geometry behind it, with the kit's M1M2_PR (met1 0.32 x 0.26, met2
    # 0.26 x 0.32) and the router's met2 pad (0.32 x 0.26) one column over
    tr, rail = P.tracks_for(1), tech.HD_ROW.rail_m1_width / 2
    m1_half, m2_half, pad = 0.13, 0.16, P.V1_M2
    gx = P.COL - pad[0] / 2 - 0.13
    assert gx < tech.RULES["m2.2"]
    on_track = tr[k + 1] - pad[1] / 2 - (tr[k] + m2_half)
    assert on_track >= tech.RULES["m2.2"] - 1e-9
    shifted = rail + tech.RULES["m1.2"] + m1_half           # lowest via1 centre above VGND
    assert shifted > tr[0]
    assert tr[1] - pad[1] / 2 - (shifted + m2_half) < tech.RULES["m2.2"]
