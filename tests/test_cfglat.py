"""The configuration latch against SPEC.md section 5, beside the kit's
sky130_fd_sc_hd__dlxtp_1, from the committed views (Liberty, LEF, Qcrit
report); the GATE pin on the RC bench is tests/test_charz_recheck.py's, the
write margin tests/test_writemargin.py's, the function at every corner
tests/test_library.py's.  The area (at most 8 sites) is on UNMET.md.

* Q transition: every table of Q's (related pin GATE and D, rise and fall,
  every input slew) read at 10 fF and 50 fF, linear in load between the
  table's points, at most the kit's dlxtp_1 table at the same slew and load;
* no met1 inside the cell but its rails: the LEF has no met1 obstruction and
  no signal pin on met1;
* the weakest storage node's critical charge at least dlxtp_1's weakest.

Each limit is checked just past both sides on unequal inputs in both orders.
"""
from __future__ import annotations

import json
import re

import pytest

from iris_weave import paths, tech
from libparse import parse

CELL = "cfglat_1"
KIT = "sky130_fd_sc_hd__dlxtp_1"
LOADS_PF = (0.010, 0.050)                 # SPEC.md section 5
CORNERS = list(tech.CORNERS)


def _cell(lib_text: str, name: str):
    for g in parse(lib_text).sub("cell"):
        if g.args and g.args[0].strip('"') == name:
            return g
    raise AssertionError(f"no cell {name} in the Liberty")


def _interp(xs: list[float], ys: list[float], x: float) -> float:
    """Linear in x between the table's points (x inside the index)."""
    if not xs[0] - 1e-12 <= x <= xs[-1] + 1e-12:
        raise ValueError(f"{x} outside the index {xs[0]}..{xs[-1]}")
    for a, b, ya, yb in zip(xs, xs[1:], ys, ys[1:]):
        if a - 1e-12 <= x <= b + 1e-12:
            return ya + (yb - ya) * (x - a) / (b - a)
    raise ValueError(x)


def q_transitions(cell_group, load: float) -> dict[tuple, float]:
    """{(related pin, rise|fall, input slew): Q transition (ns) at ``load`` pF}."""
    out = {}
    q = cell_group.one("pin", '"Q"') if cell_group.sub("pin", '"Q"') else cell_group.one("pin", "Q")
    for t in q.sub("timing"):
        rel = t.attrs["related_pin"].strip('"')
        for edge in ("rise", "fall"):
            tabs = t.sub(f"{edge}_transition")
            if not tabs:
                continue
            tab = tabs[0]
            slews = tab.floats("index_1")[0]
            loads = tab.floats("index_2")[0]
            vals = tab.floats("values")
            for s, row in zip(slews, vals):
                out[(rel, edge, round(s, 6))] = _interp(loads, row, load)
    if not out:
        raise AssertionError("Q has no transition table")
    return out


def worst_ratio(ours: dict, kit: dict) -> tuple[float, tuple]:
    """The greatest ours/kit over the keys both have (and the key)."""
    common = sorted(set(ours) & set(kit))
    if not common:
        raise AssertionError("no common (pin, edge, slew) between the two tables")
    return max((ours[k] / kit[k], k) for k in common)


def _libs(corner: str) -> tuple:
    ours = (paths.ROOT / "lib" / f"iris_weave__{corner}.lib").read_text()
    kit = (tech.HD / "lib" / f"sky130_fd_sc_hd__{corner}.lib").read_text()
    i = kit.index(f'cell ("{KIT}")')
    j = kit.index("\n    cell (", i + 10)
    kit_cell = parse("library (k) {\n" + kit[i:j] + "\n}\n").sub("cell")[0]
    return _cell(ours, CELL), kit_cell


@pytest.mark.parametrize("load", LOADS_PF)
@pytest.mark.parametrize("corner", CORNERS)
def test_q_transition_at_most_the_kit_latch(corner, load):
    ours, kit = _libs(corner)
    r, k = worst_ratio(q_transitions(ours, load), q_transitions(kit, load))
    print(f"{corner} {load * 1e3:g} fF: worst Q transition cfglat_1/dlxtp_1 {r:.3f} at {k}")
    assert r <= 1.0, f"{k}: {r:.3f} x dlxtp_1"


def test_worst_ratio_takes_the_greatest_in_both_orders():
    a = {("GATE", "rise", 0.01): 0.11, ("D", "fall", 0.01): 0.05}
    b = {("GATE", "rise", 0.01): 0.10, ("D", "fall", 0.01): 0.05}
    assert worst_ratio(a, b) == (pytest.approx(1.1), ("GATE", "rise", 0.01))
    a2 = dict(reversed(list(a.items())))
    assert worst_ratio(a2, b)[1] == ("GATE", "rise", 0.01)
    # min for max would pass a table 10 % slower
    assert min(a[k] / b[k] for k in a) <= 1.0 < worst_ratio(a, b)[0]


def test_q_transition_limit_just_past_each_side():
    ours, kit = _libs(CORNERS[0])
    k = q_transitions(kit, LOADS_PF[0])
    assert worst_ratio({key: v * 1.01 for key, v in k.items()}, k)[0] > 1.0
    assert worst_ratio({key: v * 0.99 for key, v in k.items()}, k)[0] <= 1.0


def test_interpolation_refuses_a_load_outside_the_table():
    with pytest.raises(ValueError, match="outside"):
        _interp([0.0005, 0.1], [1.0, 2.0], 0.2)
    assert _interp([0.0, 0.1], [1.0, 2.0], 0.05) == pytest.approx(1.5)


# ------------------------------------------------------------------ met1
def lef_met1(lef_text: str, macro: str) -> tuple[list[str], bool]:
    """(signal pins with a met1 shape, whether OBS has met1) of ``macro``."""
    m = re.search(rf"MACRO {macro}\b(.*?)END {macro}\b", lef_text, re.S)
    if not m:
        raise AssertionError(f"no MACRO {macro}")
    body = m.group(1)
    pins = []
    for pm in re.finditer(r"PIN (\S+)(.*?)END \1\b", body, re.S):
        if pm.group(1) not in ("VGND", "VPWR", "VNB", "VPB") and re.search(r"LAYER met1\b", pm.group(2)):
            pins.append(pm.group(1))
    obs = re.search(r"\bOBS\b(.*?)\bEND\b", body, re.S)
    return pins, bool(obs and re.search(r"LAYER met1\b", obs.group(1)))


def test_no_met1_inside_the_cell_but_its_rails():
    lef = (paths.CELLS / CELL / f"{CELL}.lef").read_text()
    pins, obs = lef_met1(lef, CELL)
    assert pins == [] and obs is False, (pins, obs)


def test_met1_check_sees_a_planted_obstruction_and_pin():
    lef = (paths.CELLS / CELL / f"{CELL}.lef").read_text()
    planted = lef.replace("  OBS\n", "  OBS\n    LAYER met1 ;\n      RECT 1.0 1.0 1.2 1.2 ;\n", 1)
    assert "LAYER met1 ;\n      RECT 1.0 1.0" in planted
    assert lef_met1(planted, CELL)[1] is True
    pin = re.sub(r"(PIN Q\b.*?LAYER li1 ;)", r"\1\n      LAYER met1 ;\n      RECT 0.1 0.5 0.3 0.7 ;",
                 lef, count=1, flags=re.S)
    assert lef_met1(pin, CELL)[0] == ["Q"]


# ------------------------------------------------------------------ Qcrit
def weakest(rows: list[dict]) -> tuple[float, str]:
    """(least qcrit_fC, its node and flip) over a cell's done cases."""
    done = [r for r in rows if r.get("status") == "done" and r.get("qcrit_fC") is not None]
    if not done:
        raise AssertionError("no measured case")
    return min((r["qcrit_fC"], f"{r['node']} {r['flip']}") for r in done)


@pytest.mark.parametrize("corner", CORNERS)
def test_weakest_node_at_least_the_kit_latch(corner):
    q = json.loads((paths.ROOT / "reports" / "qcrit.json").read_text())["cells"]
    ours, kit = weakest(q[CELL]["corners"][corner]), weakest(q[KIT]["corners"][corner])
    print(f"{corner}: weakest cfglat_1 {ours}, dlxtp_1 {kit}")
    assert ours[0] >= kit[0], (ours, kit)


def test_weakest_takes_the_least_in_both_orders():
    rows = [{"status": "done", "qcrit_fC": 20.0, "node": "L", "flip": "0-to-1"},
            {"status": "done", "qcrit_fC": 12.0, "node": "LB", "flip": "1-to-0"},
            {"status": "none", "qcrit_fC": None, "node": "X", "flip": "0-to-1"}]
    assert weakest(rows) == (12.0, "LB 1-to-0")
    assert weakest(list(reversed(rows))) == (12.0, "LB 1-to-0")
    with pytest.raises(AssertionError, match="no measured case"):
        weakest([rows[2]])
