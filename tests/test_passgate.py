"""The DC test of pass cells (function "pass"): measured on the extracted
netlist at tt and ss against the limits stated in definition.json, and a
planted fault (the transmission gate's controls swapped: on when C = 0)
that must fail it."""
from __future__ import annotations

import re
import uuid

import pytest

from iris_weave import cells, paths, tech
from iris_weave.charz import passgate
from conftest import CELLS, cell_result

PASS_CELLS = [c for c in CELLS if cells.load(c).function == "pass"]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("cell", PASS_CELLS)
def test_dc_test_within_stated_limits(cell, corner):
    c = cells.load(cell)
    r = passgate.run(cell_result(cell).pex, c, corner,
                     paths.work("passgate", f"{cell}_{uuid.uuid4().hex[:6]}") / corner)
    print(r.summary())
    assert len(r.r_on) == len(c.extra["dc_test"]["common_mode"]) and len(r.i_off) == 2
    assert all(0 < v < float("inf") for v in r.r_on.values())
    assert max(r.r_on.values()) <= r.r_on_max, r.summary()
    assert max(r.i_off.values()) <= r.i_off_max, r.summary()
    assert r.fails == 0


@pytest.mark.parametrize("cell", PASS_CELLS)
def test_swapped_controls_fail(cell, tmp_path):
    """The schematic with the gate's control nets exchanged (closed while the
    bit is 0) fails the DC test at tt."""
    c = cells.load(cell)
    sw = c.extra["switch"]
    text = c.cdl.read_text()
    lines = []
    for ln in text.splitlines():
        toks = ln.split()
        # a device between the two tracks: swap its gate between the control and its complement
        if toks and toks[0].upper().startswith("X") and {toks[1], toks[3]} == {sw["a"], sw["b"]}:
            gates = {t.split()[2] for t in text.splitlines() if t.split()[:1] and
                     t.split()[0].upper().startswith("X") and
                     {t.split()[1], t.split()[3]} == {sw["a"], sw["b"]}}
            assert len(gates) == 2, gates
            g = toks[2]
            toks[2] = next(x for x in gates if x != g)
            ln = " ".join(toks)
        lines.append(ln)
    bad = tmp_path / f"{cell}_swapped.cdl"
    bad.write_text("\n".join(lines) + "\n")
    assert bad.read_text() != text
    r = passgate.run(bad, c, "tt_025C_1v80", tmp_path / "run")
    print(r.summary())
    assert r.fails > 0
    good = passgate.run(c.cdl, c, "tt_025C_1v80", tmp_path / "good")
    assert good.fails == 0, good.summary()
