"""The combinational vector set and the tri-state reading of the function check.

* comb_vectors visits every input assignment in binary order and again in
  Gray order (one input changes per step);
* rtbuf_2's schematic passes with Z read as high impedance where TE = 0, and
  fails when its output stage is wired to drive regardless of TE (the enable
  gates tied to the rails: a planted fault).
"""
from __future__ import annotations

import itertools
import re
import uuid

import pytest

from iris_weave import cells, paths, tech
from iris_weave.charz import functional, vectors


@pytest.mark.parametrize("n", [1, 2, 3, 6])
def test_comb_vectors_exhaustive(n):
    pins = [f"P{i}" for i in range(n)]
    vs = vectors.normalise(vectors.comb_vectors(pins), pins)
    assert len(vs.steps) == 2 * 2 ** n and all(s.check for s in vs.steps)
    want = set(itertools.product((0, 1), repeat=n))
    half = [tuple(s.values[p] for p in pins) for s in vs.steps[:2 ** n]]
    gray = [tuple(s.values[p] for p in pins) for s in vs.steps[2 ** n:]]
    assert set(half) == want and set(gray) == want
    assert all(sum(a != b for a, b in zip(x, y)) == 1 for x, y in zip(gray, gray[1:]))


TRI = [c for c in paths.all_cells() if (cells.load(c).extra.get("liberty") or {}).get("three_state")]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("cell", TRI)
def test_tristate_schematic_passes(cell, corner):
    c = cells.load(cell)
    outs = sorted(c.extra["liberty"]["three_state"])
    r = functional.run(c.cdl, cell, c.verilog, vectors.comb_vectors(c.inputs), corner,
                       paths.work("faults", f"tri_{uuid.uuid4().hex[:6]}") / corner, tristate=outs)
    assert r.passed, r.summary()
    assert any(s.spice == "Z" for s in r.samples) and any(s.spice in "01" for s in r.samples)


def test_always_driving_output_fails(tmp_path):
    """rtbuf_2's output-stage enable devices (gate TE or TEB, drain not TEB)
    get their gates tied on: the output never floats, which must be reported."""
    cell = "rtbuf_2"
    c = cells.load(cell)
    lines, changed = [], 0
    for ln in c.cdl.read_text().splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("X") and t[2] in ("TE", "TEB") and t[1] != "TEB":
            t[2] = "VPWR" if "nfet" in ln else "VGND"
            ln = " ".join(t)
            changed += 1
        lines.append(ln)
    assert changed == 4
    bad = tmp_path / f"{cell}.cdl"
    bad.write_text("\n".join(lines) + "\n")
    r = functional.run(bad, cell, c.verilog, vectors.comb_vectors(c.inputs), "tt_025C_1v80",
                       tmp_path / "run", tristate=["Z"])
    assert not r.passed and r.mismatches, r.summary()
    assert all(m.model == "z" for m in r.mismatches)


def test_split_transient_matches_one_run(monkeypatch):
    """A combinational set longer than MAX_RUN_STEPS runs as several
    transients (each later part led in by the previous step); the samples
    equal those of the single transient within 2 % of vdd, and a sequential
    run (combinational=False) is never cut."""
    cell = "rmux4_1"
    c = cells.load(cell)
    vs = vectors.comb_vectors(c.inputs)
    wd = paths.work("faults", f"split_{uuid.uuid4().hex[:6]}")
    one = functional.run(c.cdl, cell, c.verilog, vs, "tt_025C_1v80", wd / "one",
                         combinational=True)
    assert not (wd / "one" / "part00").exists()        # 128 steps: one transient
    monkeypatch.setattr(functional, "MAX_RUN_STEPS", 50)
    cut = functional.run(c.cdl, cell, c.verilog, vs, "tt_025C_1v80", wd / "cut",
                         combinational=True)
    assert sorted(p.name for p in (wd / "cut").glob("part*")) == ["part00", "part01", "part02"]
    # part01 starts from step 49's inputs and runs 1 + 50 steps
    deck = (wd / "cut" / "part01" / "bench.cir").read_text()
    lead = vectors.normalise(vs, c.inputs).steps[49].values
    for pin in c.inputs:
        m = re.search(rf"^V_{pin} s_{pin} 0 PWL\(0 (\S+)", deck, re.M)
        assert m and float(m.group(1)) == pytest.approx(1.8 * lead[pin])
    assert re.search(r"^\.tran \S+ 1\.02e-07 ", deck, re.M)     # 51 steps of 2 ns
    assert one.passed and cut.passed, (one.summary(), cut.summary())
    assert len(cut.samples) == len(one.samples) == 2 * 2 ** len(c.inputs)
    for a, b in zip(one.samples, cut.samples):
        assert (a.step, a.spice) == (b.step, b.spice)
        assert abs(a.volts - b.volts) < 0.02 * 1.8
    seq = functional.run(c.cdl, cell, c.verilog, vs, "tt_025C_1v80", wd / "seq")
    assert seq.passed and not list((wd / "seq").glob("part*"))


# ---------------------------------------------------------------- sampled states of wide cells
def _quiet_states(name):
    from iris_weave import cells
    from iris_weave.charz import stimuli
    from iris_weave.charz.spec import from_cell
    s = from_cell(cells.load_any(name))
    return {p: [st for _, _, st in stimuli.quiet_toggle(s, p, 0.1e-9)] for p in s.inputs}, s


def test_quiet_states_complete_up_to_six_inputs():
    """rmux4_1 (6 inputs): every quiet state of each pin, none dropped by the cap."""
    from iris_weave.charz import stimuli
    got, s = _quiet_states("rmux4_1")
    for p, sts in got.items():
        assert 0 < len(sts) <= stimuli.MAX_QUIET_STATES
        others = [q for q in s.inputs if q != p]
        # a data pin is quiet exactly when another input is selected: 3/4 of the states
        if p.startswith("A"):
            assert len(sts) == 3 * 2 ** (len(others) - 2), p


def test_quiet_states_of_a_wide_mux_are_a_fixed_sample():
    """rmux8_2 (11 inputs): each pin gets MAX_QUIET_STATES distinct quiet states,
    the same on every call, and each one really is quiet (the pin unselected)."""
    from iris_weave.charz import stimuli
    a, s = _quiet_states("rmux8_2")
    b, _ = _quiet_states("rmux8_2")
    assert a == b
    for p, sts in a.items():
        assert len(sts) == stimuli.MAX_QUIET_STATES
        assert len({tuple(sorted(st.items())) for st in sts}) == len(sts)
        if p.startswith("A"):
            k = int(p[1:])
            for st in sts:
                code = st["S0"] + 2 * st["S1"] + 4 * st["S2"]
                assert code != k, (p, st)


# ---------------------------------------------------------------- the bench's settle time
def test_settle_ns_lengthens_the_arc_window(tmp_path):
    """liberty.settle_ns (rmux8_2: its 0.8 ns delay at ss exceeds the default
    0.6 ns wait) widens every measured event's window by the difference; a
    value below the default, or not a number, is refused with the file named."""
    import json
    import shutil
    from iris_weave.charz import stimuli
    from iris_weave.charz.spec import DEFAULT_SETTLE, SpecError, from_cell
    src = cells.load_any("rmux8_2")
    stated = src.extra["liberty"].get("settle_ns")
    assert stated is not None and stated * 1e-9 > DEFAULT_SETTLE
    spec = from_cell(src)
    arc = spec.arcs[0]
    _, ev = stimuli.arc_point(spec, arc, 0.01, 0.0005)
    spec.settle = DEFAULT_SETTLE
    _, ev0 = stimuli.arc_point(spec, arc, 0.01, 0.0005)
    for e, e0 in zip(ev, ev0):
        assert abs((e.window - e0.window) - (stated * 1e-9 - DEFAULT_SETTLE)) < 1e-13   # s: float rounding of the summed times
    for bad in (0.1, "1.5"):
        d = tmp_path / f"rmux8_2_{str(bad).replace('.', '_')}"
        shutil.copytree(src.folder, d / "rmux8_2")
        f = d / "rmux8_2" / "definition.json"
        js = json.loads(f.read_text())
        js["liberty"]["settle_ns"] = bad
        f.write_text(json.dumps(js))
        with pytest.raises(SpecError, match="definition.json.*settle_ns"):
            from_cell(cells.load("rmux8_2", root=d))
