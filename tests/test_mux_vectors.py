"""The covering vector set for wide multiplexers (vectors.mux_vectors) and the
choice between it and the exhaustive truth table (flow.vector_set).

Pure Python and iverilog; no ngspice (the planted faults on the extracted
rmux8_2 are in tests/test_mux_faults.py).
"""
from __future__ import annotations

import re
import shutil
import uuid

import pytest

from iris_weave import cells, flow, paths
from iris_weave.charz import functional, vectors

DATA = [f"A{i}" for i in range(8)]
SEL = ["S0", "S1", "S2"]


def _x(v: dict) -> int:
    return v[DATA[vectors.mux_code(v, SEL)]]


def _steps():
    return vectors.normalise(vectors.mux_vectors(DATA, SEL), DATA + SEL).steps


def test_size_and_every_step_checked():
    st = _steps()
    assert len(st) == 8 * 6 + 8 * 3 * 4 == 144
    assert all(s.check for s in st)
    assert len(st) < 2 * 2 ** (len(DATA) + len(SEL)) // 10


def test_notes_state_the_mux_function():
    for s in _steps():
        want = re.search(r"X=([01])$", s.note)
        assert want and int(want.group(1)) == _x(s.values), s.note


def test_selected_input_toggles_with_others_opposite():
    """For every code: the selected input makes 0->1->0 with every other data
    input at 1, and 1->0->1 with every other at 0."""
    st = _steps()
    seen = set()
    for a, b, c in zip(st, st[1:], st[2:]):
        code = vectors.mux_code(a.values, SEL)
        if {vectors.mux_code(b.values, SEL), vectors.mux_code(c.values, SEL)} != {code}:
            continue
        d = DATA[code]
        others = {a.values[o] for o in DATA if o != d} | {b.values[o] for o in DATA if o != d} \
            | {c.values[o] for o in DATA if o != d}
        seq = (a.values[d], b.values[d], c.values[d])
        if len(others) == 1 and seq in ((0, 1, 0), (1, 0, 1)) and others == {1 - seq[0]}:
            seen.add((code, seq))
    assert seen == {(c, s) for c in range(8) for s in ((0, 1, 0), (1, 0, 1))}


def test_every_select_transition_changes_the_output():
    """Every code, every select bit flipped from it, both output directions,
    with only that select moving; the new output differs from what any third
    code gives."""
    st = _steps()
    seen = set()
    for p, s in zip(st, st[1:]):
        c0, c1 = vectors.mux_code(p.values, SEL), vectors.mux_code(s.values, SEL)
        if c0 == c1 or any(p.values[d] != s.values[d] for d in DATA):
            continue
        x0, x1 = _x(p.values), _x(s.values)
        assert x0 != x1, (p.note, s.note)
        assert all(s.values[DATA[k]] == x0 for k in range(8) if k != c1)
        seen.add((c0, c1, x1))
    assert seen == {(a, a ^ (1 << b), v) for a in range(8) for b in range(3) for v in (0, 1)}


def test_bad_descriptions_refused():
    with pytest.raises(vectors.VectorError, match="power of two"):
        vectors.mux_vectors(DATA[:6], SEL)
    with pytest.raises(vectors.VectorError, match="repeat"):
        vectors.mux_vectors(["A0", "A1"], ["A0"])


def test_small_comb_cells_stay_exhaustive():
    comb = [c for c in cells.all_cells() if c.function == "comb"
            and len(c.inputs) <= vectors.EXHAUSTIVE_MAX_INPUTS]
    assert {"rmux4_1", "lut2_1"} <= {c.name for c in comb}
    for c in comb:
        assert len(c.inputs) <= vectors.EXHAUSTIVE_MAX_INPUTS
        vs = flow.vector_set(c)
        assert vs == vectors.comb_vectors(c.inputs)
        assert len(vs["steps"]) == 2 * 2 ** len(c.inputs)


def test_rmux8_2_gets_the_covering_set():
    c = flow.load_cell("rmux8_2")
    assert len(c.inputs) > vectors.EXHAUSTIVE_MAX_INPUTS
    assert flow.vector_set(c) == vectors.mux_vectors(DATA, SEL)


def test_wide_cell_without_mux_description_refused():
    c = flow.load_cell("rmux8_2")
    extra = {k: v for k, v in c.extra.items() if k != "mux"}
    bare = cells.Cell(c.name, c.folder, c.description, c.pins, c.storage, c.generator,
                      c.function, c.height, extra)
    with pytest.raises(cells.CellSourceError, match="exceed the exhaustive limit"):
        flow.vector_set(bare)
    wrong = cells.Cell(c.name, c.folder, c.description, c.pins, c.storage, c.generator,
                       c.function, c.height, {**extra, "mux": {"data": DATA, "select": SEL[:2]}})
    with pytest.raises(cells.CellSourceError, match="must name every input"):
        flow.vector_set(wrong)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not on PATH")
def test_verilog_model_agrees_with_the_description():
    """The select order in definition.json is the model's: iverilog on the
    covering set gives the value each step's note states."""
    c = flow.load_cell("rmux8_2")
    ins, outs, power = functional.verilog_ports(c.verilog, c.name)
    vs = vectors.normalise(flow.vector_set(c), ins)
    wd = paths.work("faults", f"muxmodel_{uuid.uuid4().hex[:6]}")
    got = functional.run_model(c.verilog, c.name, vs, ins, outs, power, functional.Bench(), wd)
    assert [g["X"] for g in got] == [re.search(r"X=([01])$", s.note).group(1) for s in vs.steps]
