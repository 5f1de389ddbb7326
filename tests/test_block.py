"""The tile placed, routed and signed off (iris_weave.block, ``make block``).

The flow runs once (module fixture) and each check is read from it; every
check also has a planted fault that must make it fail:

* the power grid: pdngen without the double-row workaround draws VPWR where
  hd rows need VGND -> check_power_grid -net VGND and our rail check fail;
* the rail check: a follow-pin rail renamed in the routed DEF;
* DRC: a 0.10 um met1 strip added to the merged GDS (Magic and KLayout);
* LVS: two configuration inputs swapped in the Verilog netlist;
* simulation: the bench told to expect other functions than programmed, and
  the pass gate's control tied on (the off-route program sees q driven);
* STA: a clock too fast for the tile gives negative setup slack.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import gdstk
import pytest

from iris_weave import cells, paths, tech
from iris_weave.views import lef as lefview
from iris_weave.block import flow as B
from iris_weave.block import tile as T

pytestmark = pytest.mark.xdist_group("block")


@pytest.fixture(scope="module")
def block():
    with paths.lock("block"):
        yield B.run_block(report=False)


# ------------------------------------------------------------------ the report
REPORT = paths.ROOT / "reports" / "block.md"


def report_body(text: str) -> str:
    """reports/block.md without its run-time section (seconds vary run to run;
    every other figure is this run's: placement, routing, extraction and
    timing came out identical on 2 and on 8 CPUs)."""
    return text.split("\n## Run time", 1)[0]


def report_faults(committed: str, regenerated: str) -> list[str]:
    a, b = report_body(committed).splitlines(), report_body(regenerated).splitlines()
    out = [f"report: {x!r}, this run: {y!r}" for x, y in zip(a, b) if x != y]
    if len(a) != len(b):
        out.append(f"report has {len(a)} lines, this run {len(b)}")
    return out


def test_committed_report_is_this_run(block, tmp_path):
    """reports/block.md (make block) equals the report of the tile CI has just
    placed, routed and signed off; a slack 1 ps off in a copy is caught."""
    regen = B.write_report(block, tmp_path / "block.md").read_text()
    committed = REPORT.read_text()
    assert report_faults(committed, regen) == []
    m = re.search(r"\| ([+-]\d+\.\d{3}) ns \|", committed)
    assert m, "no slack in reports/block.md"
    worse = f"{float(m.group(1)) - 0.001:+.3f}"
    bad = committed.replace(f"| {m.group(1)} ns |", f"| {worse} ns |", 1)
    assert len(report_faults(bad, regen)) == 1


# ------------------------------------------------------------------ the tile
def test_tile_has_every_cell_and_the_drafts():
    t = T.build(T.load_all(), T.liberty_cells(paths.ROOT / "lib" / B.CORNERS["tt"][1]))
    want = set(paths.all_cells()) | {n for n in T.BLOCK_DRAFTS if (T.DRAFTS / n).is_dir()}
    assert set(t.cells) == want
    assert want <= set(t.instances.values())
    assert "sdynff_1" in want, "the double-height draft is expected in the tile"


def test_tile_grows_with_a_new_cell_and_refuses_unknown_functions():
    base = T.load_all()
    timed = T.liberty_cells(paths.ROOT / "lib" / B.CORNERS["tt"][1])
    c = cells.load("tgff_1")
    extra = [cells.Cell(**{**c.__dict__, "name": "newff_1"}), cells.Cell(**{**c.__dict__, "name": "newff_2"})]
    t = T.build(base + extra, timed)
    assert {"newff_1", "newff_2"} <= set(t.instances.values())
    assert t.latency == len([x for x in base + extra if x.function == "flop"]) - 1
    odd = cells.Cell(**{**c.__dict__, "name": "lut2_1", "function": "lut"})
    with pytest.raises(T.BlockError, match="ROLES"):
        T.build(base + [odd], timed)


def test_route_to_q_passes_through_driver_and_switch():
    t = T.build(T.load_all(), T.liberty_cells(paths.ROOT / "lib" / B.CORNERS["tt"][1]))
    kinds = {r["cell"]: r["kind"] for r in t.route}
    assert kinds.get("rtbuf_2") == "driver" and kinds.get("sbpass_1") == "switch"
    v = t.verilog
    drv = re.search(r"rtbuf_2 \S+ \((.*?)\);", v).group(1)
    sw = re.search(r"sbpass_1 \S+ \((.*?)\);", v).group(1)
    assert ".Z(trk[0])" in drv and ".T0(trk[0])" in sw and ".T1(trk[1])" in sw
    assert "u_q (.A(trk[1]), .X(q))" in v
    # driver enable and switch control are configuration latch outputs
    assert re.search(r"\.TE\(cfg\[\d+\]\)", drv) and re.search(r"\.C\(cfg\[\d+\]\)", sw)


def _variant(c, **kw):
    return cells.Cell(**{**c.__dict__, **kw})


def test_next_cells_drop_in_from_their_definitions(tmp_path):
    """A multi-bit latch bank, a multi-bit flop bank and a comb cell (the lut2_1
    draft) are instantiated from their definitions alone; the tile with them
    simulates (RTL models) and the bench checks the comb cell's output obs[]
    against its Liberty function."""
    base = T.load_all()
    timed = T.liberty_cells(paths.ROOT / "lib" / B.CORNERS["tt"][1])
    lat, ff = cells.load("cfglat_1"), cells.load("tgff_1")
    pins8 = {"GATE": "input", **{f"D{i}": "input" for i in range(8)}, **{f"Q{i}": "output" for i in range(8)}}
    pins4 = {"CLK": "input", **{f"D{i}": "input" for i in range(4)}, **{f"Q{i}": "output" for i in range(4)}}
    names = {c.name for c in base}
    # a cell that is a library cell by now comes from cells/ (its own model), not as a variant
    bank = [] if "cfgbank8_1" in names else [_variant(lat, name="cfgbank8_1", pins=pins8)]
    fbank = [] if "sdynbank4_1" in names else [_variant(ff, name="sdynbank4_1", pins=pins4)]
    lut = cells.load_any("lut2_1")
    extra = [] if lut.name in names else [lut]
    t = T.build(base + bank + fbank + extra, timed)
    assert {"cfgbank8_1", "sdynbank4_1", "lut2_1"} <= set(t.instances.values())
    assert re.search(r"cfgbank8_1 \S+ \(\.GATE\(gate\)(, \.D\d\(cfg_d\[\d+\]\), \.Q\d\(cfg\[\d+\]\)){8}\);", t.verilog)
    assert t.latency == sum(len(T.storage_bits(c, "CLK")) for c in base + fbank if c.function == "flop") - 1
    o = [x for x in t.observed if x["cell"] == "lut2_1"]
    assert len(o) == 1 and o[0]["inputs"]["A"] == "a" and o[0]["inputs"]["B"] == "b"
    assert all(o[0]["inputs"][p].startswith("cfg[") for p in ("C0", "C1", "C2", "C3"))
    # behavioural models of the banks that are not library cells, for the RTL simulation
    models = tmp_path / "banks.v"
    text = ""
    if bank:
        text += ("module cfgbank8_1(" + ", ".join(pins8) + ");\n input GATE;\n"
                 + "".join(f" input D{i}; output reg Q{i};\n always @(GATE or D{i}) if (GATE) Q{i} = D{i};\n" for i in range(8))
                 + "endmodule\n")
    if fbank:
        text += ("module sdynbank4_1(" + ", ".join(pins4) + ");\n input CLK;\n"
                 + "".join(f" input D{i}; output reg Q{i};\n always @(posedge CLK) Q{i} <= D{i};\n" for i in range(4))
                 + "endmodule\n")
    models.write_text(text)
    (tmp_path / "tile.v").write_text(t.verilog)
    v = {"tile": t, "cells": base + extra}
    r = B.simulate(v, tmp_path / "tile.v", out=tmp_path, extra=[models])
    assert r["checks"] > 0 and r["errors"] == 0, r
    # a wrong function for lut2_1 is caught
    t.observed[0]["function"] = "!(" + t.observed[0]["function"] + ")"
    r = B.simulate(v, tmp_path / "tile.v", out=tmp_path, tag="wrong", extra=[models])
    assert r["errors"] > 0


def test_storage_and_route_cells_with_wrong_pins_are_refused():
    base = T.load_all()
    timed = T.liberty_cells(paths.ROOT / "lib" / B.CORNERS["tt"][1])
    lat, drv, sw = cells.load("cfglat_1"), cells.load("rtbuf_2"), cells.load("sbpass_1")
    with pytest.raises(T.BlockError, match="D<i>/Q<i>"):
        T.build(base + [_variant(lat, name="badlat", pins={"GATE": "input", "D0": "input", "Q1": "output"})], timed)
    with pytest.raises(T.BlockError, match="pass cell"):
        T.build(base + [_variant(sw, name="badsw", extra={**sw.extra, "switch": {"a": "T0", "b": "C", "on": "T1"}})], timed)
    lib = {"outputs": {"Z": "A"}, "three_state": {"Z": "!EN"}}
    with pytest.raises(T.BlockError, match="track driver"):
        T.build(base + [_variant(drv, name="baddrv", extra={**drv.extra, "liberty": lib})], timed)


# ------------------------------------------------------------------ power
def test_power_grid_and_rails(block):
    assert block["pnr"]["pgcheck"] == {"VPWR": True, "VGND": True}
    assert block["rails"] == []


def test_pdngen_double_row_problem_is_caught_and_worked_around(block):
    v = B.views()
    naive = B.pdn_only(v, B.OUT / "pdn_naive", workaround=False)
    fixed = B.pdn_only(v, B.OUT / "pdn_fixed", workaround=True)
    # without the workaround: VPWR rails where hd rows need VGND
    assert naive["pgcheck"].get("VGND") is False
    assert any("want VGND, drawn ['VPWR']" in f for f in naive["rails"]), naive["rails"]
    assert fixed["pgcheck"] == {"VPWR": True, "VGND": True}
    assert fixed["rails"] == []
    # the double rows are back after pdngen
    assert re.search(r"^ROW \S+ iris_weave_dbl ", fixed["def"].read_text(), re.M)


def test_rail_check_catches_a_renamed_rail(block):
    text = block["pnr"]["def"].read_text()
    B.DOUBLE_MASTERS.update(c.name for c in block["cells"] if c.height > 3.0)
    assert B.check_rails(text) == []
    body = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", text, re.M | re.S).group(0)
    # move VGND's first follow-pin rail one row up (onto a VPWR rail's place)
    m = re.search(r"- VGND.*?met1 480 \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", body, re.S)
    x0, y, x1, _ = m.groups()
    y2 = int(y) + 2720
    bad_body = body.replace(m.group(0), m.group(0).replace(f"( {x0} {y} ) ( {x1} {y} )", f"( {x0} {y2} ) ( {x1} {y2} )"), 1)
    faults = B.check_rails(text.replace(body, bad_body))
    assert faults, "a rail moved onto the other net's place was not caught"


def test_double_height_cell_on_a_double_row(block):
    text = block["pnr"]["def"].read_text()
    dbl = {int(y) for y in re.findall(r"^ROW \S+ iris_weave_dbl \S+ (-?\d+)", text, re.M)}
    placed = re.findall(r"^\s*- (\S+) sdynff_1 \+ PLACED \( (-?\d+) (-?\d+) \)", text, re.M)
    assert placed, "sdynff_1 not placed"
    for inst, _x, y in placed:
        assert int(y) in dbl, f"{inst} at y={y} is not on a double row"


def test_tapped_cells_replace_the_kit_taps_under_them(block):
    """A cell with its own well taps sits fixed (FIRM, written FIXED in the DEF) on a double row, no kit tap
    overlaps it (the taps it covered were removed), and the block's Magic DRC
    (latch-up rules included, test_drc_clean) passes with it."""
    from iris_weave import cells as cellsrc
    text = block["pnr"]["def"].read_text()
    dbl = {int(y) for y in re.findall(r"^ROW \S+ iris_weave_dbl \S+ (-?\d+)", text, re.M)}
    tapped = [c for c in T.load_all() if c.power_pins != cellsrc.POWER_PINS]
    assert tapped, "no cell with its own taps in the tile"
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    taps = [(int(x), int(y)) for x, y in re.findall(
        r"^\s*- \S+ sky130_fd_sc_hd__tapvpwrvgnd_1 .*?\+ (?:PLACED|FIXED|FIRM) \( (-?\d+) (-?\d+) \)", text, re.M)]
    assert taps
    tap_w, row_h = round(0.46 * units), round(2.72 * units)
    for c in tapped:
        found = re.findall(rf"^\s*- (\S+) {c.name} .*?\+ FIXED \( (-?\d+) (-?\d+) \)", text, re.M)
        assert found, f"{c.name}: not placed fixed"
        macro = lefview.parse((paths.CELLS / c.name / f"{c.name}.lef").read_text())[c.name]
        cw = round(macro.width / 1000 * units)
        for inst, x, y in found:
            x, y = int(x), int(y)
            assert y in dbl, f"{inst} at y={y} is not on a double row"
            for tx, ty in taps:
                overlap = tx < x + cw and tx + tap_w > x and y <= ty < y + 2 * row_h
                assert not overlap, f"kit tap at ({tx}, {ty}) under {inst}"


# ------------------------------------------------------------------ route, timing
def test_routed_without_violations(block):
    assert block["pnr"]["route_drc"] == 0
    assert block["pnr"]["antenna"] == 0
    assert 0 < block["pnr"]["util"] < 100


def test_sta_both_corners(block):
    sl = block["sta"]["slack"]
    for c in ("tt", "ss"):
        for kind in ("setup", "hold"):
            for clock in ("clk", "cfg_we"):
                s = sl.get((c, kind, clock))
                assert s is not None and B.slack_met(s[0]), (c, kind, clock, s)
    # ss is slower than tt on the flop paths
    assert sl[("ss", "setup", "clk")][0] < sl[("tt", "setup", "clk")][0]


def test_rc_corners_and_limits(block):
    """Each corner timed with its RC extraction (ss: the kit's maximum RC,
    which costs the slow corner slack against the nominal one), no
    transition, capacitance or fanout limit broken; a limit below what the
    tile drives is reported."""
    import copy
    assert all(block["pnr"]["spef"][rc].is_file() for rc in ("nom", "max"))
    s = block["sta"]
    assert s["env"]["SPEF_SS"].endswith("tile.max.spef") and s["env"]["SPEF_TT"].endswith("tile.nom.spef")
    assert s["limit_violations"] == 0
    nominal = copy.deepcopy(B.timing_spec())
    nominal["corners"]["ss"]["rc"] = "nom"
    s_nom = B.sta(block["pnr"], out=B.OUT / "sta_ss_nom", spec=nominal)
    assert s["slack"][("ss", "setup", "clk")][0] < s_nom["slack"][("ss", "setup", "clk")][0]
    tight = copy.deepcopy(B.timing_spec())
    tight["limits"]["max_transition_ns"] = 0.05
    assert B.sta(block["pnr"], out=B.OUT / "sta_limits", spec=tight)["limit_violations"] > 0


def test_sta_fails_at_a_clock_too_fast(block):
    s = B.sta(block["pnr"], out=B.OUT / "sta_fast", period=0.4)
    assert s["slack"][("ss", "setup", "clk")][0] < 0


# ------------------------------------------------------------------ DRC, LVS
def test_drc_clean(block):
    assert block["magic"]["count"] == 0, block["magic"]["why"]
    assert block["klayout"]["count"] == 0, block["klayout"]["per"]


def test_drc_catches_planted_slivers_at_top_and_inside_a_cell(block):
    """A met1 sliver in the tile itself and a met2 sliver inside the library
    cell cfglat_1 (all its instances): both must be found by both decks, so
    the checks reach into the placed cells, not only the routing."""
    lib = gdstk.read_gds(str(block["gds"]))
    by = {c.name: c for c in lib.cells}
    m1, m2 = tech.LAYERS["met1"], tech.LAYERS["met2"]
    by["tile"].add(gdstk.rectangle((3.0, 1.0), (3.10, 3.0), layer=m1[0], datatype=m1[1]))
    by["cfglat_1"].add(gdstk.rectangle((0.5, 0.9), (0.60, 1.9), layer=m2[0], datatype=m2[1]))
    bad = B.OUT / "fault" / "tile.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(bad))
    m = B.magic(bad, out=B.OUT / "fault" / "magic")
    k = B.klayout_drc(bad, out=B.OUT / "fault" / "klayout")
    assert any("met1.1" in w for w in m["why"]), m["why"]
    assert any("met2.1" in w for w in m["why"]), m["why"]
    assert any(r.startswith("m1.1") for r in k["per"]), k["per"]
    assert any(r.startswith("m2.1") for r in k["per"]), k["per"]


def test_lvs_matches(block):
    assert block["lvs"]["match"], block["lvs"]["final"]


def test_lvs_catches_swapped_inputs(block):
    v = B.views()
    src = block["pnr"]["verilog_pg"].read_text()
    # the first two configuration data connections (a bank's D0/D1 or two latches' D) swap nets
    m = list(re.finditer(r"\.(D\d*)\((cfg_d\[\d+\])\)", src))
    assert len(m) >= 2 and m[0].group(2) != m[1].group(2)
    (a, b) = m[0], m[1]
    bad_text = (src[:a.start()] + f".{a.group(1)}({b.group(2)})" + src[a.end():b.start()]
                + f".{b.group(1)}({a.group(2)})" + src[b.end():])
    assert bad_text != src
    bad = B.OUT / "fault" / "tile_swapped.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(bad_text)
    r = B.lvs(v, block["magic"]["spice"], bad, out=B.OUT / "fault" / "lvs")
    assert not r["match"], r["final"]


# ------------------------------------------------------------------ simulation
def test_gate_level_simulation(block):
    assert block["sim"]["checks"] >= 3 * 30
    assert block["sim"]["errors"] == 0


def test_simulation_catches_a_switch_that_never_opens(block):
    """The pass gate's control tied on in the routed netlist: the off-route
    program must see q driven where it should float."""
    v = B.views()
    src = block["pnr"]["verilog"].read_text()
    sw = re.search(r"sbpass_1 \S+ \((.*?)\);", src, re.S).group(0)
    bad_sw = re.sub(r"\.C\([^)]*\)", ".C(1'b1)", sw)
    assert bad_sw != sw
    bad = B.OUT / "fault" / "tile_switch_on.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(src.replace(sw, bad_sw))
    r = B.simulate(v, bad, tag="switch_on")
    assert r["errors"] > 0


def test_simulation_catches_a_wrong_function(block):
    v = B.views()
    wrong = [(n, (tt ^ 0b0001), inv) for n, tt, inv in B.PROGRAMS]
    r = B.simulate(v, block["pnr"]["verilog"], check=wrong, tag="wrong")
    assert r["errors"] > 0
