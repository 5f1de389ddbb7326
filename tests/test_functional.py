"""Functional check (netlist vs Verilog model) on kit cells.

The project's own cells are not extracted yet, so the bench is exercised on
sky130_fd_sc_hd__dlxtp_1 / dfxtp_1 read from the kit's spice file where it
lies, with small models written as source in tests/cases/functional/.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from iris_weave import paths, tech
from iris_weave.jobs import HANG_S
from iris_weave.charz import functional as F
from iris_weave import netlist as N
from iris_weave.charz import vectors as V

CASES = Path(__file__).parent / "cases" / "functional"
# one folder per test process: xdist workers must not share benches
WORK = paths.BUILD / "functional" / "tests" / f"pid{os.getpid()}"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LATCH_VEC = CASES / "latch_d_gate.json"
FLOP_VEC = CASES / "dff_pos_edge.json"
CORNERS = list(tech.CORNERS)

needs_tools = pytest.mark.skipif(bool(F.tools_available()) or not tech.HD_SPICE.is_file(),
                                 reason=f"missing {F.tools_available()} or kit spice")


# ---------------------------------------------------------------- pass cases
@pytest.fixture(scope="module")
def good_results():
    jobs = [F.Job(tech.HD_SPICE, cell, CASES / f"{cell}.v", vec, c)
            for cell, vec in ((LATCH, LATCH_VEC), (FLOP, FLOP_VEC)) for c in CORNERS]
    res = F.run_many(jobs, WORK / "good")
    return {(j.cell, j.corner): r for j, r in zip(jobs, res)}


@needs_tools
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [LATCH, FLOP])
def test_kit_cell_matches_model(good_results, cell, corner):
    r = good_results[(cell, corner)]
    assert not isinstance(r, Exception), r
    assert r.passed, r.summary()
    vs = V.load(LATCH_VEC if cell == LATCH else FLOP_VEC)
    n_checked = sum(s.get("check", True) for s in vs["steps"])
    assert r.n_checked == n_checked * len(r.outputs) and r.n_checked >= 13
    vdd = tech.CORNERS[corner].vdd
    for s in r.samples:
        if s.checked:   # circuit levels are clean: within 10 % of a rail
            assert min(s.volts, vdd - s.volts) < 0.1 * vdd
            assert s.spice == s.model
    # both output values are exercised
    assert {s.spice for s in r.samples if s.checked} == {"0", "1"}


# ---------------------------------------------------------------- damaged models
@needs_tools
@pytest.mark.parametrize("corner", CORNERS)
def test_latch_transparent_low_model_fails(corner):
    r = F.run(tech.HD_SPICE, LATCH, CASES / "damaged" / f"{LATCH}.v", LATCH_VEC, corner,
              WORK / "damaged_latch" / corner)
    assert not r.passed
    steps = {m.step for m in r.mismatches}
    # step 1: GATE high, D 0->1: the circuit writes through, the damaged model holds
    assert 1 in steps and 5 in steps
    assert all(m.signal == "Q" for m in r.mismatches)


@needs_tools
def test_latch_inverted_model_fails():
    r = F.run(tech.HD_SPICE, LATCH, CASES / "damaged" / f"inverted_{LATCH}.v", LATCH_VEC,
              "tt_025C_1v80", WORK / "inverted_latch")
    assert not r.passed
    assert len(r.mismatches) == r.n_checked   # every sample disagrees


@needs_tools
@pytest.mark.parametrize("corner", CORNERS)
def test_flop_transparent_model_fails(corner):
    """A model that lets D through while CLK is high must be caught by the
    data changes inside the clock-high phase (steps 5 and 8)."""
    r = F.run(tech.HD_SPICE, FLOP, CASES / "damaged" / f"{FLOP}.v", FLOP_VEC, corner,
              WORK / "damaged_flop" / corner)
    assert not r.passed
    steps = {m.step for m in r.mismatches}
    assert {5, 8} <= steps
    assert 0 not in steps        # unchecked init step never reported
    assert "must not pass" in str(next(m for m in r.mismatches if m.step == 5))


# ---------------------------------------------------------------- damaged circuit
@needs_tools
def test_damaged_netlist_fails(tmp_path):
    """Remove the output pull-up of the kit latch: Q cannot rise -> mismatches."""
    text, _ = N.subckt_text(N.read(tech.HD_SPICE), LATCH)
    lines = [l for l in text.splitlines()
             if not (l.startswith("X17 ") and " Q " in l and "pfet" in l)]
    assert len(lines) == len(text.splitlines()) - 1
    bad = WORK / "damaged_netlist"
    bad.mkdir(parents=True, exist_ok=True)
    (bad / "dut_in.spice").write_text("\n".join(lines) + "\n")
    r = F.run(bad / "dut_in.spice", LATCH, CASES / f"{LATCH}.v", LATCH_VEC, "tt_025C_1v80",
              bad / "run")
    assert not r.passed
    assert r.mismatches and all(m.model == "1" and m.spice != "1" for m in r.mismatches)


# ---------------------------------------------------------------- Magic format
@needs_tools
@pytest.mark.skipif(shutil.which("magic") is None, reason="magic not on PATH")
def test_magic_extracted_netlist(tmp_path):
    """Real ext2spice output (um dimensions, parasitic C, '**FLOATING' tags,
    its own port order) of the kit latch layout passes at ss."""
    wd = WORK / "magic_ext"
    wd.mkdir(parents=True, exist_ok=True)
    (wd / "x.tcl").write_text(
        f"gds read {tech.HD_GDS}\nload {LATCH}\nextract all\next2spice cthresh 0\n"
        "ext2spice subcircuit top on\next2spice\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(tech.MAGICRC), "x.tcl"],
                   cwd=wd, capture_output=True, timeout=HANG_S)
    spice = wd / f"{LATCH}.spice"
    assert spice.is_file()
    nl = N.read(spice)
    assert sorted(nl.subckts[LATCH].ports) == sorted(["D", "GATE", "Q", "VGND", "VNB", "VPB", "VPWR"])
    assert any(l.text.startswith("C") for l in nl.subckts[LATCH].body)
    r = F.run(spice, LATCH, CASES / f"{LATCH}.v", LATCH_VEC, "ss_100C_1v60", wd / "run")
    assert r.passed, r.summary()


# ---------------------------------------------------------------- netlist reading
def test_scale_option_rewritten(tmp_path):
    p = tmp_path / "c.spice"
    p.write_text(".option scale=1e-9\n.subckt inv A Y VPWR VGND\n"
                 "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=650 l=150 ad=100000\n"
                 "+ as=2e5\n.ends\n")
    text, sub = N.subckt_text(N.read(p), "inv")
    assert sub.ports == ["A", "Y", "VPWR", "VGND"]
    assert "w=0.65 " in text and "l=0.15 " in text
    assert "ad=0.1 " in text and text.rstrip().split("\n")[2].endswith("as=0.2")
    assert "scale" not in text.split("\n", 1)[1]


def test_kit_subckt_found_and_units():
    text, sub = N.subckt_text(N.read(tech.HD_SPICE), FLOP)
    assert sub.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert text.count(".subckt") == 1 and "w=420000u" in text   # the models scale by 1u
    assert N.spice_number("420000u") * 1e-6 == pytest.approx(0.42e-6, rel=1e-12, abs=0)


def test_netlist_errors_name_file_and_line(tmp_path):
    p = tmp_path / "bad.spice"
    p.write_text("* x\n.subckt foo A Y\nX0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(N.NetlistError, match=rf"{p}:2: .subckt foo has no .ends"):
        N.read(p)
    p.write_text("* x\n+ w=1\n")
    with pytest.raises(N.NetlistError, match=rf"{p}:2: continuation"):
        N.read(p)
    p.write_text(".subckt foo A Y\n.ends\n")
    with pytest.raises(N.NetlistError, match=rf"{p}:1: no '.subckt bar'"):
        N.subckt_text(N.read(p), "bar")


@needs_tools
def test_missing_port_reported(tmp_path):
    p = tmp_path / "noq.spice"
    p.write_text(f".subckt {LATCH} D GATE VGND VNB VPB VPWR QQ\n.ends\n")
    with pytest.raises(N.NetlistError, match=rf"{p}:1: .*no port 'Q'"):
        F.run(p, LATCH, CASES / f"{LATCH}.v", LATCH_VEC, "tt_025C_1v80", WORK / "err1")
    p.write_text(f".subckt {LATCH} D GATE VGND VNB VPB VPWR Q EXTRA\n.ends\n")
    with pytest.raises(N.NetlistError, match=rf"{p}:1: port 'EXTRA'"):
        F.run(p, LATCH, CASES / f"{LATCH}.v", LATCH_VEC, "tt_025C_1v80", WORK / "err2")


# ---------------------------------------------------------------- vectors
def test_vector_files_match_generators():
    for f, gen in ((LATCH_VEC, V.latch_vectors()), (FLOP_VEC, V.flop_vectors())):
        data = json.loads(f.read_text())
        assert data["steps"] == gen["steps"] and data["clocks"] == gen["clocks"]


def test_flop_vectors_cover_required_situations():
    vs = V.normalise(V.load(FLOP_VEC), ["CLK", "D"])
    prev = None
    kinds = set()
    for st in vs.steps:
        v = st.values
        if prev:
            if prev["CLK"] == 0 and v["CLK"] == 1:
                kinds.add(("edge", v["D"]))
            elif v["D"] != prev["D"]:
                kinds.add(("d_change_clk", v["CLK"]))
        prev = v
    assert {("edge", 0), ("edge", 1), ("d_change_clk", 0), ("d_change_clk", 1)} <= kinds


def test_latch_vectors_cover_required_situations():
    vs = V.normalise(V.load(LATCH_VEC), ["D", "GATE"])
    through = {(s.values["D"]) for s, p in zip(vs.steps[1:], vs.steps)
               if s.values["GATE"] == 1 and p.values["GATE"] == 1 and s.values["D"] != p.values["D"]}
    # hold: D toggles while GATE low, for both stored values (value stored = D at closing)
    held = set()
    stored = None
    for s, p in zip(vs.steps[1:], vs.steps):
        if p.values["GATE"] == 1 and s.values["GATE"] == 0:
            stored = p.values["D"]
        if s.values["GATE"] == 0 and p.values["GATE"] == 0 and s.values["D"] != p.values["D"]:
            held.add(stored)
    assert through == {0, 1} and held == {0, 1}


def test_vector_errors_name_file_and_line(tmp_path):
    p = tmp_path / "v.json"
    p.write_text('{"steps": [\n {"set": {"D": 0, "GATE": 1}},\n {"set": {"DD": 1}}\n]}\n')
    with pytest.raises(V.VectorError, match=rf"{p}:3 \(step 1\): unknown pin 'DD'"):
        V.normalise(V.load(p), ["D", "GATE"])
    p.write_text('{"steps": [\n {"set": {"D": 0}}\n]}\n')
    with pytest.raises(V.VectorError, match=r"must set every input; missing \['GATE'\]"):
        V.normalise(V.load(p), ["D", "GATE"])
    p.write_text('{"clocks": ["CLK"], "steps": [\n {"set": {"D": 0, "CLK": 0}},\n'
                 ' {"set": {"D": 1, "CLK": 1}}\n]}\n')
    with pytest.raises(V.VectorError, match=rf"{p}:3 .*clock \['CLK'\] changes together"):
        V.normalise(V.load(p), ["CLK", "D"])
    p.write_text('{"steps": [\n {"set": {"D": 2, "GATE": 1}}\n]}\n')
    with pytest.raises(V.VectorError, match=r"must be 0 or 1"):
        V.normalise(V.load(p), ["D", "GATE"])


@needs_tools
def test_unknown_pin_via_run(tmp_path):
    with pytest.raises(V.VectorError, match=rf"{LATCH_VEC}: clock 'GATE' is not an input"):
        F.run(tech.HD_SPICE, FLOP, CASES / f"{FLOP}.v", LATCH_VEC, "tt_025C_1v80",
              WORK / "err3")
    with pytest.raises(V.VectorError, match=r"\(step 1\): unknown pin 'GATE'"):
        F.run(tech.HD_SPICE, FLOP, CASES / f"{FLOP}.v",
              [{"CLK": 0, "D": 0}, {"GATE": 1}], "tt_025C_1v80", WORK / "err4")


def test_verilog_ports(tmp_path):
    assert F.verilog_ports(CASES / f"{FLOP}.v", FLOP) == (
        ["CLK", "D"], ["Q"], ["VPWR", "VGND", "VPB", "VNB"])
    assert F.verilog_ports(CASES / f"{LATCH}.v", LATCH) == (["D", "GATE"], ["Q"], [])
    with pytest.raises(F.FunctionalError, match="no module named 'nope'"):
        F.verilog_ports(CASES / f"{LATCH}.v", "nope")


def test_logic_levels():
    vdd = 1.6
    assert F.logic(0.15, vdd) == "0" and F.logic(1.45, vdd) == "1"
    assert F.logic(0.17, vdd) == "X" and F.logic(0.8, vdd) == "X" and F.logic(1.43, vdd) == "X"


# ---------------------------------------------------------------- the weak driver
DRIVER_LINE = re.compile(r"^XDRV_(\w+) .*$", re.M)


def _own_deck_reading(deck: str, ports: list[str], inputs: list[str]) -> dict[str, list[str]]:
    """The test's own reading of a deck, apart from F.check_drivers: for every
    input, the cards (first token) whose nodes include the input's node."""
    dut = next(l.split() for l in deck.splitlines() if l.startswith("Xdut "))
    node = dict(zip(ports, dut[1:-1]))
    return {p: [l.split()[0] for l in deck.splitlines()
                if l[:1].isalpha() and node[p] in l.split()[1:]] for p in inputs}


@needs_tools
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", [LATCH, FLOP])
def test_deck_drives_every_input_through_weak_driver(good_results, cell, corner):
    """The deck that ran: every input pin's node carries the cell and the
    output of one sky130_fd_sc_hd__buf_1 (read from the kit where it lies)
    and no ideal source; the buffer's input is the ideal PWL source."""
    r = good_results[(cell, corner)]
    assert not isinstance(r, Exception), r
    deck = (r.workdir / "bench.cir").read_text()
    ports = N.read(r.workdir / "dut.spice").subckts[cell].ports
    assert F.check_drivers(deck, ports, r.inputs, tech.CORNERS[corner].vdd) == []
    dtext, dports = F.driver_subckt()
    assert dports[-1] == F.DRIVER_OUT == "X" and dports[0] == F.DRIVER_IN == "A"
    for p, on in _own_deck_reading(deck, ports, r.inputs).items():
        assert on == ["Xdut", f"XDRV_{p}"], (p, on)
        drv = next(l.split() for l in deck.splitlines() if l.startswith(f"XDRV_{p} "))
        assert drv[-1] == tech.WEAK_DRIVER and drv[1:-1] == [f"s_{p}", "0", "0", "vdd", "vdd",
                                                             f"n_{p}"]
        assert re.search(rf"^V_{p} s_{p} 0 PWL\(", deck, re.M)
    assert sorted(DRIVER_LINE.findall(deck)) == sorted(r.inputs)
    assert (r.workdir / "driver.spice").read_text() == dtext
    assert f".subckt {tech.WEAK_DRIVER} " in dtext and str(tech.HD_SPICE) in dtext


def test_weak_driver_not_copied_into_the_repository():
    """The driver's subcircuit is read from the kit at run time: no file the
    repository tracks defines it."""
    files = subprocess.run(["git", "ls-files"], cwd=paths.ROOT, capture_output=True, text=True,
                           check=True).stdout.split()
    assert files
    hits = [f for f in files if (paths.ROOT / f).is_file()
            and re.search(rf"^\s*\.subckt\s+{tech.WEAK_DRIVER}\b",
                          (paths.ROOT / f).read_text(errors="replace"), re.M | re.I)]
    assert hits == []


def _plant_ideal_source(deck: str, pin: str) -> str:
    """The pin's driver replaced by its ideal source moved onto the pin."""
    src = re.search(rf"^V_{pin} s_{pin} 0 (PWL\(.*\))$", deck, re.M).group(1)
    out = re.sub(rf"^XDRV_{pin} .*\n", "", deck, flags=re.M)
    return re.sub(rf"^V_{pin} s_{pin} 0 .*$", f"V_{pin} n_{pin} 0 {src}", out, flags=re.M)


PLANTS = {
    # one pin on an ideal source, its driver gone
    "ideal_source_on_pin": (lambda d: _plant_ideal_source(d, "D"), "input D: V_D"),
    # the driver kept, an ideal source added beside it on the pin
    "source_beside_driver": (lambda d: d.replace("C_Q ", "Vx n_GATE 0 0\nC_Q "),
                             "input GATE: Vx (an ideal source"),
    # a behavioural source on the pin
    "behavioural_on_pin": (lambda d: d.replace("C_Q ", "Bx n_D 0 V=1.8\nC_Q "),
                           "input D: Bx (an ideal source"),
    # the driver on its own supply, not the cell's
    "driver_own_supply": (lambda d: re.sub(r"^(XDRV_GATE s_GATE 0 0) vdd vdd", r"\1 vx vx", d,
                                           flags=re.M), "has VPWR on vx"),
    # the driver's input left without its source
    "driver_unfed": (lambda d: re.sub(r"^V_D s_D 0", "V_D s_Dx 0", d, flags=re.M),
                     "input D: driver XDRV_D's input s_D must be fed"),
    # a driver that is not the kit's buf_1
    "other_driver": (lambda d: re.sub(r"^(XDRV_D .*) sky130_fd_sc_hd__buf_1$",
                                      r"\1 sky130_fd_sc_hd__buf_8", d, flags=re.M),
                     "input D: XDRV_D (an element"),
}


@needs_tools
@pytest.mark.parametrize("plant", list(PLANTS))
def test_planted_deck_fails_the_driver_check(good_results, plant):
    """A real deck with one planted fault fails F.check_drivers, naming the
    pin; the deck as it ran passes."""
    r = good_results[(LATCH, "tt_025C_1v80")]
    deck = (r.workdir / "bench.cir").read_text()
    ports = N.read(r.workdir / "dut.spice").subckts[LATCH].ports
    make, what = PLANTS[plant]
    bad = make(deck)
    assert bad != deck
    assert F.check_drivers(deck, ports, ["D", "GATE"], 1.8) == []
    probs = F.check_drivers(bad, ports, ["D", "GATE"], 1.8)
    assert probs and any(what in p for p in probs), probs


def test_supply_of_the_wrong_corner_fails_the_driver_check():
    deck = "\n".join([".include x", "Vvdd vdd 0 1.8", "Xdut n_A vdd 0 cellx",
                      "V_A s_A 0 PWL(0 0 1e-9 1.8)",
                      "XDRV_A s_A 0 0 vdd vdd n_A sky130_fd_sc_hd__buf_1", ".end"])
    assert F.check_drivers(deck, ["A", "VPWR", "VGND"], ["A"], 1.8) == []
    assert any("1.6 V" in p for p in F.check_drivers(deck, ["A", "VPWR", "VGND"], ["A"], 1.6))


def test_unreadable_card_fails_the_driver_check():
    """A card the check cannot read is an error naming the line, never a pass."""
    deck = "* x\nVvdd vdd 0 1.8\nXdut n_A vdd 0 cellx\nZbad n_A 0 1\n"
    with pytest.raises(F.FunctionalError, match=r"deck.cir:4: card of unknown kind 'Zbad'"):
        F.check_drivers(deck, ["A", "VPWR", "VGND"], ["A"], 1.8, "deck.cir")


@needs_tools
def test_run_refuses_a_deck_with_an_ideal_source_on_a_pin(monkeypatch):
    """The check is wired into every run: a bench whose deck puts one pin on
    an ideal source stops before ngspice starts, naming the deck and pin."""
    real = F.bench_deck
    monkeypatch.setattr(F, "bench_deck", lambda *a, **k: _plant_ideal_source(real(*a, **k), "GATE"))
    wd = WORK / "planted_deck"
    shutil.rmtree(wd, ignore_errors=True)
    with pytest.raises(F.FunctionalError, match=r"bench.cir: an input is not driven through "
                       r"sky130_fd_sc_hd__buf_1 .*\n.*input GATE: V_GATE \(an ideal source"):
        F.run(tech.HD_SPICE, LATCH, CASES / f"{LATCH}.v", LATCH_VEC, "tt_025C_1v80", wd)
    assert not (wd / "ngspice.log").exists() and not (wd / "spice_out.txt").exists()


@needs_tools
def test_bad_corner_name_is_a_clear_error():
    for bad in ("tt_25C_1v8", "ss", ""):
        with pytest.raises(F.FunctionalError, match=rf"unknown corner '{bad}' \(known: "
                           + ", ".join(tech.FUNCTION_CORNERS) + r"\)"):
            F.run(tech.HD_SPICE, LATCH, CASES / f"{LATCH}.v", LATCH_VEC, bad, WORK / "badcorner")
    [r] = F.run_many([F.Job(tech.HD_SPICE, LATCH, CASES / f"{LATCH}.v", LATCH_VEC, "ff_25C")],
                     WORK / "badcorner_many")
    assert isinstance(r, F.FunctionalError) and "unknown corner 'ff_25C'" in str(r)


def test_every_function_corner_is_known():
    """Each corner of tech.FUNCTION_CORNERS resolves to itself (names as the
    kit names its corners), the characterised ones among them."""
    for name, c in tech.FUNCTION_CORNERS.items():
        assert F.resolve_corner(name) is c and c.name == name
    assert set(tech.CORNERS) <= set(tech.FUNCTION_CORNERS) and len(tech.FUNCTION_CORNERS) == 7


def test_spec_section_2_states_the_bench():
    """SPEC.md section 2 (Function check) states the bench this module builds."""
    spec = (paths.ROOT / "SPEC.md").read_text()
    sec = spec[spec.index("## 2. Function check"):spec.index("## 3.")]
    text = " ".join(sec.split())
    b = F.Bench()
    assert f"`{tech.WEAK_DRIVER}`" in text
    assert f"{b.slew * 1e12:g} ps ramps" in text
    assert f"Every output carries {b.load * 1e15:g} fF" in text
    assert f"within {F.RAIL_FRACTION * 100:g} % of a rail" in text
    assert f"{b.z_resistor / 1e3:g} kohm" in text
    assert "every corner of section 1" in text
    assert "its two track pins keep the DC test's own ideal sources" in text


def test_missing_weak_driver_is_an_error(tmp_path, monkeypatch):
    """No kit file, or no buf_1 in it: the bench cannot run and says which file."""
    gone = tmp_path / "no_such_hd.spice"
    monkeypatch.setattr(tech, "HD_SPICE", gone)
    with pytest.raises(F.FunctionalError, match=rf"{gone}: the kit's hd spice netlist is missing"):
        F.driver_subckt()
    other = tmp_path / "other.spice"
    other.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(tech, "HD_SPICE", other)
    with pytest.raises(F.FunctionalError, match=rf"{other}:1: no '.subckt {tech.WEAK_DRIVER}'"):
        F.driver_subckt()
