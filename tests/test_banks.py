"""The multi-bit storage cells cfgbank8_1 (eight latches, one enable buffer)
and sdynbank4_1 (four semi-dynamic flops, one pulse generator) after
extraction (Magic, with parasitic C), at tt and ss.  Their layout sign-off
(DRC between taps and in the abutment array, LVS, XOR) is the library's
(tests/test_library.py).

* the function check against the Verilog model with the bank vector set
  (flow.vector_set: alternating, all-0/all-1, walking-one and walking-zero
  words, hold with D moving);
* a read-back that does not use the model: the word the circuit shows on
  Q0..Qn at every checked step must be the word last written (latch: D while
  GATE is high; flop: D at the last rising CLK edge), and every bit must read
  back 0 and 1 with each neighbour both equal and opposite to it;
* sdynbank4_1: every rising edge changes all four bits that the new word
  changes, on that one edge (one shared pulse), and nothing changes on the
  step before it (D already moved, CLK low);
* the read-back can fail: with two data pins swapped it reports mismatches;
* why the banks carry their own well-tap columns: the same rows with the tap
  columns taken out fail Magic's latch-up rules (LU.2/LU.3) in the sign-off
  arrays.

    IRIS_WEAVE_JOBS=1 build/venv/bin/python -m pytest -n 2 tests/test_banks.py
"""
from __future__ import annotations

import json
import shutil

import pytest

from iris_weave import cells, flow, paths
from iris_weave.charz import characterise, functional, vectors
from latchup import abutment_drc

BANKS = ["cfgbank8_1", "sdynbank4_1"]
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
_PEX: dict[str, str] = {}
_RUNS: dict[tuple[str, str], tuple[functional.Result, vectors.VectorSet]] = {}


def _cell(name: str) -> cells.Cell:
    return cells.load_any(name)


def _pex(name: str) -> str:
    """The cell's extraction, this worker's own copy (another worker may
    extract the same cell again while this one's ngspice reads the netlist)."""
    if name not in _PEX:
        _PEX[name] = str(characterise.extracted(name))
    return _PEX[name]


def _run(name: str, corner: str):
    key = (name, corner)
    if key not in _RUNS:
        c = _cell(name)
        vs = flow.vector_set(c)
        r = functional.run(_pex(name), name, c.verilog, vs, corner,
                           paths.work("functional", f"bankfn_{name}") / corner)
        _RUNS[key] = (r, vectors.normalise(vs, list(c.inputs)))
    return _RUNS[key]


def _words(r: functional.Result, qs: list[str]) -> list[str]:
    """The circuit's Q word ('0'/'1'/'X' per bit, in bit order) at every step."""
    by = {(s.step, s.signal): s.spice for s in r.samples}
    n = 1 + max(s.step for s in r.samples)
    return ["".join(by[(k, q)] for q in qs) for k in range(n)]


def _expected(c: cells.Cell, vs: vectors.VectorSet, ds: list[str]) -> list[str | None]:
    """The word last written at every step, from the vectors alone (no model):
    latch: D while the enable is high; flop: D at the last rising clock edge
    (the bank vectors never move D on an edge step).  None before the first write."""
    clk = c.clock
    want, prev, out = None, None, []
    for st in vs.steps:
        v = st.values
        if c.function == "latch" and v[clk]:
            want = "".join(str(v[d]) for d in ds)
        if c.function == "flop" and prev is not None and v[clk] and not prev[clk]:
            want = "".join(str(v[d]) for d in ds)
        prev = v
        out.append(want)
    return out


def _readback_errors(c, vs, r, ds, qs) -> list[str]:
    got = _words(r, qs)
    exp = _expected(c, vs, ds)
    return [f"step {k} ({st.note}): read {g}, written {e}"
            for k, (st, g, e) in enumerate(zip(vs.steps, got, exp))
            if st.check and e is not None and g != e]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", BANKS)
def test_bank_function_extracted(name, corner):
    r, _ = _run(name, corner)
    assert r.n_checked > 0
    assert r.passed, r.summary()


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", BANKS)
def test_bank_reads_back_every_word(name, corner):
    c = _cell(name)
    ds, qs = [d for d, _ in c.bits], [q for _, q in c.bits]
    r, vs = _run(name, corner)
    assert not _readback_errors(c, vs, r, ds, qs)
    got = [w for st, w in zip(vs.steps, _words(r, qs)) if st.check]
    n = len(qs)
    for i in range(n):               # every bit read back at 0 and at 1 ...
        assert {w[i] for w in got} == {"0", "1"}, qs[i]
    for i in range(n - 1):           # ... with its neighbour both opposite and equal
        pairs = {w[i] + w[i + 1] for w in got}
        assert {"01", "10"} <= pairs and ({"00", "11"} & pairs), (qs[i], qs[i + 1])
    for i in range(n):               # the walking one and zero of every bit were read back
        one = "".join("1" if j == i else "0" for j in range(n))
        zero = "".join("0" if j == i else "1" for j in range(n))
        assert one in got and zero in got, (i, one, zero)


@pytest.mark.parametrize("name", BANKS)
def test_readback_catches_swapped_bits(name):
    """The read-back is not vacuous: pairing D0 with Q1 and D1 with Q0 fails."""
    c = _cell(name)
    ds, qs = [d for d, _ in c.bits], [q for _, q in c.bits]
    r, vs = _run(name, CORNERS[0])
    swapped = [ds[1], ds[0]] + ds[2:]
    assert len(_readback_errors(c, vs, r, swapped, qs)) > 0


@pytest.mark.parametrize("corner", CORNERS)
def test_sdynbank4_one_pulse_captures_all_bits(corner):
    name = "sdynbank4_1"
    c = _cell(name)
    ds, qs = [d for d, _ in c.bits], [q for _, q in c.bits]
    r, vs = _run(name, corner)
    got = _words(r, qs)
    edges = [k for k in range(1, len(vs.steps))
             if vs.steps[k].values[c.clock] and not vs.steps[k - 1].values[c.clock]]
    assert len(edges) >= 2 * len(ds) + 4
    n_all = 0
    for k in edges[1:]:
        before, after = got[k - 1], got[k]
        new = "".join(str(vs.steps[k].values[d]) for d in ds)
        assert "X" not in before + after
        # D had already moved before the edge, CLK low: the old word still stands
        assert before == got[k - 2], (k, vs.steps[k - 1].note)
        # the one edge writes every bit of the new word
        assert after == new, (k, vs.steps[k].note, before, after)
        if all(a != b for a, b in zip(before, after)):
            n_all += 1           # all four bits changed on this one edge
    assert n_all >= 2            # e.g. 0101 -> 1010 and all 0 -> all 1


def _untapped(name: str, dst_root) -> cells.Cell:
    """A copy of the draft whose rows lose their tap columns (each tap column
    and one of the two broken gate columns beside it)."""
    dst = dst_root / name
    shutil.copytree(cells.load_any(name).folder, dst)
    lj = json.loads((dst / "layout.json").read_text())
    removed = 0
    for r, row in enumerate(lj["rows"]):
        out, i = [], 0
        while i < len(row):
            e = row[i]
            if isinstance(e, list) and len(e) == 3 and e[2] == {"tap": True}:
                assert out[-1] == [None, None] and row[i + 1] == [None, None]
                i += 2
                removed += 1
                continue
            out.append(e)
            i += 1
        lj["rows"][r] = out
    assert removed >= 2
    (dst / "layout.json").write_text(json.dumps(lj))
    return cells.load(name, root=dst_root)


@pytest.mark.parametrize("name", BANKS)
def test_banks_need_their_own_taps(name, tmp_path):
    """Without the in-cell tap columns the abutment array (cell | cell
    between kit taps, as a placer may put two banks) breaks the 15 um
    latch-up distance: Magic reports LU.2/LU.3."""
    n, rules = abutment_drc(_untapped(name, tmp_path), tmp_path, f"bank_untapped_{name}")
    assert n > 0
    assert any("LU.2" in k for k in rules) and any("LU.3" in k for k in rules), rules
    assert all("LU." in k for k in rules), rules     # nothing but latch-up
