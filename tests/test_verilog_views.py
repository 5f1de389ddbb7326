"""Every cell's Verilog model reads in iverilog and yosys, and its specify
block carries the Liberty's arcs and timing checks (tt values)."""
from __future__ import annotations

import re
import subprocess

import pytest

from iris_weave import paths
from libparse import parse

CELLS = paths.all_cells()
LIB = paths.ROOT / "lib" / "iris_weave__tt_025C_1v80.lib"


@pytest.mark.parametrize("cell", CELLS)
def test_iverilog_reads(cell, tmp_path):
    v = paths.CELLS / cell / f"{cell}.v"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "a.vvp"), str(v)],
                       capture_output=True, text=True)
    assert r.returncode == 0 and not r.stderr.strip(), r.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_yosys_reads(cell):
    v = paths.CELLS / cell / f"{cell}.v"
    # plain read_verilog (specify blocks parsed and skipped).  yosys's
    # -specify mode has no $width and turns real delays into strings.
    r = subprocess.run(["yosys", "-p", f"read_verilog {v}; hierarchy -top {cell}"],
                       capture_output=True,
                       text=True)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not [l for l in out.splitlines() if "warning" in l.lower()], out


def _num(s):
    return float(s)


@pytest.mark.parametrize("cell", CELLS)
def test_specify_matches_liberty(cell):
    text = (paths.CELLS / cell / f"{cell}.v").read_text()
    m = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    assert m, f"{cell}.v has no specify block"
    spec = m.group(1)
    cg = parse(LIB.read_text()).one("cell", cell)
    arcs, checks, widths = set(), set(), {}
    for pin in cg.sub("pin"):
        for t in pin.sub("timing"):
            tt = t.attrs["timing_type"]
            if t.sub("cell_rise"):
                arcs.add((t.attrs["related_pin"], pin.args[0],
                          {"rising_edge": "posedge", "falling_edge": "negedge"}.get(tt, "")))
            if tt.startswith("setup"):
                checks.add(("posedge" if tt.endswith("rising") else "negedge",
                            t.attrs["related_pin"], pin.args[0]))
        for lvl, e in (("high", "posedge"), ("low", "negedge")):
            k = f"min_pulse_width_{lvl}"
            if k in pin.attrs:
                widths[(e, pin.args[0])] = float(pin.attrs[k])
    got_arcs = set()
    for e, a, o in re.findall(r"\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*[+-]?=>\s*\(?\s*(\w+)", spec):
        got_arcs.add((a, o, e))
    assert got_arcs == arcs
    got_checks = set()
    for ref, rp, de, dp, s, h in re.findall(
            r"\$setuphold\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,"
            r"\s*([-0-9.]+)\s*,\s*([-0-9.]+)", spec):
        got_checks.add((ref, rp, dp))
    assert got_checks == checks
    assert len(re.findall(r"\$setuphold", spec)) == 2 * len(checks)
    got_w = {(e, p): float(w) for e, p, w in
             re.findall(r"\$width\(\s*(posedge|negedge)\s+(\w+)\s*,\s*([0-9.]+)", spec)}
    assert got_w.keys() == widths.keys()
    for k, w in widths.items():
        assert got_w[k] == pytest.approx(w, abs=0.0006), k
