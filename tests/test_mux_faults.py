"""Planted faults for the multiplexer covering set (vectors.mux_vectors), on
rmux8_2 extracted with parasitics from its generated layout (drafts/ while a
draft, cells/ once in the library).

The fault-free netlist passes the covering set at tt and ss; each planted
fault (applied to the device lines of the extracted netlist, ports unchanged)
must fail at tt:

* S0 and S1 swapped, S1 and S2 swapped (selects reach the wrong tree level);
* A2 and A5 swapped (data inputs to the wrong leaves);
* A3 stuck at 0, A6 stuck at 1 (its leaf tied to a rail, the pin left open);
* the output inverted (an inverter added between the cell's driver and X).
"""
from __future__ import annotations

import re
import uuid

import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.charz import functional, vectors
from iris_weave.signoff import extract

pytestmark = pytest.mark.xdist_group("mux_faults")

CELL = "rmux8_2"
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
N_STEPS = 8 * 6 + 8 * 3 * 4      # vectors.mux_vectors for 8 inputs, 3 selects


@pytest.fixture(scope="module")
def cell():
    return flow.load_cell(CELL)


@pytest.fixture(scope="module")
def extracted(cell):
    work = "faults_" + CELL
    with paths.lock(f"cell_{work}"):
        gds = flow.build_layout(cell, paths.work("faults", work) / f"{CELL}.gds")
        ext = extract.extract(gds, CELL, ports=list(cell.pins) + list(cells.POWER_PINS),
                              workname=work)
    return ext.pex


def _run(cell, netlist, corner):
    vs = flow.vector_set(cell)
    assert len(vs["steps"]) == N_STEPS        # the covering set, not the 4096-step table
    wd = paths.work("faults", f"mux_{uuid.uuid4().hex[:6]}") / corner
    return functional.run(netlist, CELL, cell.verilog, vs, corner, wd)


def _on_devices(text: str, fn) -> str:
    out = [fn(ln) if ln.upper().startswith("X") else ln for ln in text.splitlines()]
    return "\n".join(out) + "\n"


def _swap(a: str, b: str):
    return lambda ln: re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, ln)


def _tie(pin: str, rail: str):
    return lambda ln: re.sub(rf"\b{pin}\b", rail, ln)


def _invert(text: str) -> str:
    """X's driver now drives XI; an inverter XI -> X inside the subckt."""
    body = _on_devices(text, lambda ln: re.sub(r"\bX\b", "XI", ln))
    inv = ("XFAULTN X XI VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15\n"
           "XFAULTP X XI VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15\n")
    head, sep, tail = body.rpartition(".ends")
    assert sep
    return head + inv + sep + tail


FAULTS = {
    "swap_S0_S1": lambda t: _on_devices(t, _swap("S0", "S1")),
    "swap_S1_S2": lambda t: _on_devices(t, _swap("S1", "S2")),
    "swap_A2_A5": lambda t: _on_devices(t, _swap("A2", "A5")),
    "A3_stuck_0": lambda t: _on_devices(t, _tie("A3", "VGND")),
    "A6_stuck_1": lambda t: _on_devices(t, _tie("A6", "VPWR")),
    "inverted_X": _invert,
}


def _code_of(r, step, cell):
    vs = vectors.normalise(flow.vector_set(cell), r.inputs)
    return vectors.mux_code(vs.steps[step].values, cell.extra["mux"]["select"])


@pytest.mark.parametrize("corner", [TT, SS])
def test_extracted_passes(cell, extracted, corner):
    r = _run(cell, extracted, corner)
    assert r.n_checked == N_STEPS
    assert r.passed, r.summary()
    assert {s.spice for s in r.samples} == {"0", "1"}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_planted_fault_fails(cell, extracted, fault, tmp_path):
    text = extracted.read_text()
    bad_text = FAULTS[fault](text)
    assert bad_text != text
    ports = lambda t: next(l for l in t.splitlines() if l.lower().startswith(".subckt"))
    assert ports(bad_text) == ports(text)          # the cell's pins are unchanged
    bad = tmp_path / f"{CELL}_{fault}.spice"
    bad.write_text(bad_text)
    r = _run(cell, bad, TT)
    assert r.n_checked == N_STEPS
    assert not r.passed and r.mismatches, r.summary()
    if fault == "inverted_X":
        assert len(r.mismatches) == N_STEPS       # every sample disagrees
    elif fault.startswith("A3_stuck"):            # only where A3 is selected and high
        assert {_code_of(r, m.step, cell) for m in r.mismatches} <= {3}
        assert all(m.model == "1" for m in r.mismatches)
    elif fault.startswith("A6_stuck"):
        assert {_code_of(r, m.step, cell) for m in r.mismatches} <= {6}
        assert all(m.model == "0" for m in r.mismatches)
    elif fault == "swap_A2_A5":
        assert {_code_of(r, m.step, cell) for m in r.mismatches} <= {2, 5}
