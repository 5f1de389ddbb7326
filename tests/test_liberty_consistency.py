"""Every entry of the committed Liberty files, not only the spot check's
sample: checks that need no simulation.

- every delay and transition table grows (or stays) along the load axis, in
  every row, of every arc, at both corners;
- every delay of every cell's specify block is the tt Liberty's entry at
  the specify position (views.verilog SPEC_SLEW, SPEC_LOAD), rise and fall.

Just past: tgff_1's CLK->Q cell_rise at slew 0, load 0 doubled (outside the
spot check's sample) breaks the first; lut2_1's A->X cell_rise and
cell_fall swapped (a pin the spot check does not sample) breaks the second.
"""
from __future__ import annotations

import re

import pytest

from iris_weave import paths, tech
from iris_weave.views import verilog
from libparse import parse

LIBS = {c: paths.ROOT / "lib" / f"iris_weave__{c}.lib" for c in tech.CORNERS}
TT = "tt_025C_1v80"
GROWING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def load_faults(lib_text: str) -> list[str]:
    out = []
    for c in parse(lib_text).sub("cell"):
        for p in c.sub("pin"):
            for t in p.sub("timing"):
                for g in t.groups:
                    if g.kind in GROWING:
                        for i, row in enumerate(g.floats("values")):
                            if any(b < a for a, b in zip(row, row[1:])):
                                out.append(f"{c.args[0]} {t.attrs.get('related_pin')}->{p.args[0]} "
                                           f"{g.kind} row {i}: {row}")
    return out


ROUND_NS = 0.0015     # the specify block's 3 decimals and the Liberty's 4 digits, each rounded


def specify_faults(lib_text: str, cell: str, v_text: str) -> list[str]:
    """Delay arcs of the tt Liberty against the specify block: each present,
    rise and fall within the two files' rounding of each other."""
    cg = parse(lib_text).one("cell", cell)
    got = {(a, o): (float(r), float(f)) for a, o, r, f in re.findall(
        r"\((?:posedge |negedge )?(\w+) =>\s*\(?(\w+)[^)]*\)?\)\s*=\s*\(([-\d.]+),\s*([-\d.]+)\);",
        v_text)}
    out = []
    for p in cg.sub("pin"):
        for t in p.sub("timing"):
            if not t.sub("cell_rise") or t.attrs["timing_type"] not in (
                    "combinational", "rising_edge", "falling_edge", "three_state_enable"):
                continue
            key = (t.attrs["related_pin"], p.args[0])
            want = tuple(t.one(k).floats("values")[verilog.SPEC_SLEW][verilog.SPEC_LOAD]
                         for k in ("cell_rise", "cell_fall"))
            if key not in got:
                out.append(f"{cell} {key[0]}->{key[1]}: no specify delay")
            elif any(abs(x - y) > ROUND_NS for x, y in zip(got[key], want)):
                out.append(f"{cell} {key[0]}->{key[1]}: specify {got[key]}, Liberty {want}")
    return out


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_tables_grow_with_load(corner):
    assert load_faults(LIBS[corner].read_text()) == []


@pytest.mark.parametrize("cell", paths.all_cells())
def test_specify_delays_are_the_libertys(cell):
    v = (paths.CELLS / cell / f"{cell}.v").read_text()
    assert specify_faults(LIBS[TT].read_text(), cell, v) == []


def _arc_span(text: str, cell: str, pin: str, related: str) -> tuple[int, int]:
    """Start and end of the timing group of ``related`` -> ``pin`` in ``cell``."""
    p = text.index(f'pin ("{pin}")', text.index(f'cell ("{cell}")'))
    t = text.index("timing () {", p)
    while not re.match(rf'timing \(\) \{{\s*related_pin : "{related}";', text[t:]):
        t = text.index("timing () {", t + 1)
    nxt = text.find("timing () {", t + 1)
    return t, (nxt if nxt > 0 else len(text))


def test_a_doubled_entry_outside_the_sample_is_caught():
    text = LIBS[TT].read_text()
    t, end = _arc_span(text, "tgff_1", "Q", "CLK")
    cr = text.index("cell_rise", t)
    vs = text.index('values("', cr) + len('values("')
    num = re.match(r"[-\d.e]+", text[vs:]).group(0)
    bad = text[:vs] + repr(2 * float(num)) + text[vs + len(num):]
    faults = load_faults(bad)
    assert len(faults) == 1 and "tgff_1 CLK->Q cell_rise row 0" in faults[0]


def test_rise_and_fall_swapped_on_an_unsampled_pin_is_caught():
    text = LIBS[TT].read_text()
    t, end = _arc_span(text, "lut2_1", "X", "A")
    arc = text[t:end].replace("cell_rise", "CELL_TMP").replace("cell_fall", "cell_rise") \
        .replace("CELL_TMP", "cell_fall")
    bad = text[:t] + arc + text[end:]
    v = (paths.CELLS / "lut2_1" / "lut2_1.v").read_text()
    faults = specify_faults(bad, "lut2_1", v)
    assert len(faults) == 1 and "A->X" in faults[0]
