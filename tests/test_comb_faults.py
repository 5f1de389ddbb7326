"""Planted faults for the combinational function check (exhaustive truth table
of the Verilog model against a transistor netlist, tt and ss).

rmux4_1's netlist extracted from its generated layout (cells/rmux4_1, or drafts/ while a draft) (and its hand-written
schematic) passes; the same netlist with S0 and S1 swapped on every device
line (each select drives the other's level of the tree; ports unchanged)
must fail: the truth table is asymmetric in S0/S1 (X = A1 for S1 S0 = 01,
A2 for 10).
"""
from __future__ import annotations

import re
import uuid

import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.charz import functional, vectors
from iris_weave.signoff import extract

pytestmark = pytest.mark.xdist_group("comb_faults")

CELL = "rmux4_1"
# the library cell, or the draft while it is one
SRC = paths.CELLS / CELL if (paths.CELLS / CELL).is_dir() else paths.ROOT / "drafts" / CELL
INPUTS = ["A0", "A1", "A2", "A3", "S0", "S1"]


def _swapped(text: str) -> str:
    """S0 <-> S1 (and their complements) on every device line; ports unchanged."""
    out = []
    for ln in text.splitlines():
        if ln.upper().startswith("X"):
            ln = re.sub(r"\bS([01])(B?)\b", lambda m: f"S{1 - int(m.group(1))}{m.group(2)}", ln)
        out.append(ln)
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def extracted():
    """rmux4_1 laid out and extracted (with parasitics) in a folder of its own."""
    cell = cells.load(CELL, root=SRC.parent)
    work = "faults_" + CELL
    with paths.lock(f"cell_{work}"):
        gds = flow.build_layout(cell, paths.work("faults", work) / f"{CELL}.gds")
        ext = extract.extract(gds, CELL, ports=list(cell.pins) + list(cells.POWER_PINS),
                              workname=work)
    return ext.pex


def _run(netlist, corner):
    vs = vectors.comb_vectors(INPUTS)
    wd = paths.work("faults", f"comb_{uuid.uuid4().hex[:6]}") / corner
    return functional.run(netlist, CELL, SRC / f"{CELL}.v", vs, corner, wd)


def test_truth_table_is_asymmetric_in_the_selects():
    """Swapping S0 and S1 changes the model's output for some input (else the
    planted fault could not be seen)."""
    def model(v):
        return [v["A0"], v["A1"], v["A2"], v["A3"]][v["S1"] * 2 + v["S0"]]
    steps = vectors.comb_vectors(INPUTS)["steps"]
    diff = [s for s in steps if model(s["set"]) != model({**s["set"], "S0": s["set"]["S1"],
                                                         "S1": s["set"]["S0"]})]
    assert diff


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_schematic_passes(corner):
    r = _run(SRC / f"{CELL}.cdl", corner)
    assert r.n_checked == 2 * 2 ** len(INPUTS)
    assert r.passed, r.summary()


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_extracted_passes(corner, extracted):
    r = _run(extracted, corner)
    assert r.n_checked == 2 * 2 ** len(INPUTS)
    assert r.passed, r.summary()


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_swapped_selects_fail(corner, tmp_path, extracted):
    """The planted fault on the extracted netlist: both selects drive gates
    there (the complements are unnamed internal nets, driven by inverters
    whose gates are swapped too)."""
    bad = tmp_path / f"{CELL}_swapped.spice"
    text = extracted.read_text()
    gates = [ln.split()[2] for ln in text.splitlines() if ln.upper().startswith("X")]
    assert "S0" in gates and "S1" in gates
    bad.write_text(_swapped(text))
    assert bad.read_text() != text
    r = _run(bad, corner)
    assert r.n_checked == 2 * 2 ** len(INPUTS)
    assert not r.passed and len(r.mismatches) > 0, r.summary()
