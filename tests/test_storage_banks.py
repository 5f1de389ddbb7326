"""Multi-bit storage cells (several D/Q pairs behind one clock or enable):
the bank vector sets check every bit with both values, put different data on
neighbouring bits, and tell any two bits apart; the function check catches a
model whose bits are swapped; a cell's 'bits' are validated."""
from __future__ import annotations

import itertools
import json
import shutil

import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.jobs import HANG_S
from iris_weave.charz import functional, vectors

DS = [f"D{i}" for i in range(8)]


def _model_q(vs: dict, kind: str, ds: list[str], clk: str):
    """Expected Q per bit at the end of each checked step (a plain model)."""
    v = vectors.normalise(vs, ds + [clk])
    q = {d: None for d in ds}
    prev = None
    out = []
    for st in v.steps:
        val = st.values
        if kind == "latch" and val[clk]:
            q = {d: val[d] for d in ds}
        if kind == "flop" and prev is not None and val[clk] and not prev[clk]:
            q = {d: prev[d] for d in ds}      # D never changes with the edge
        prev = val
        if st.check:
            out.append(dict(q))
    return out


@pytest.mark.parametrize("kind", ["latch", "flop"])
def test_bank_vectors_tell_every_bit_apart(kind):
    ds = DS if kind == "latch" else DS[:4]
    vs = vectors.latch_bank_vectors(ds) if kind == "latch" else vectors.flop_bank_vectors("CLK", ds)
    qs = _model_q(vs, kind, ds, "GATE" if kind == "latch" else "CLK")
    assert qs and all(None not in q.values() for q in qs)
    for d in ds:                            # each bit checked at 0 and at 1
        assert {q[d] for q in qs} == {0, 1}
    for a, b in itertools.combinations(ds, 2):   # any swap or short shows somewhere
        assert any(q[a] != q[b] for q in qs), (a, b)
    for a, b in zip(ds, ds[1:]):            # neighbours differ in both directions
        assert any(q[a] == 0 and q[b] == 1 for q in qs) and any(q[a] == 1 and q[b] == 0 for q in qs)


def test_bank_vectors_need_two_bits():
    with pytest.raises(vectors.VectorError):
        vectors.latch_bank_vectors(["D0"])


def test_bits_must_pair_inputs_with_outputs(tmp_path):
    src = paths.ROOT / "cells" / "cfgbank8_1"
    if not src.exists():
        src = paths.ROOT / "drafts" / "cfgbank8_1"
    dst = tmp_path / "cfgbank8_1"
    shutil.copytree(src, dst)
    d = json.loads((dst / "definition.json").read_text())
    d["bits"][0], d["bits"][1] = ["Q0", "D0"], d["bits"][1]
    (dst / "definition.json").write_text(json.dumps(d))
    with pytest.raises(cells.CellSourceError, match="must be an input"):
        cells.load("cfgbank8_1", root=tmp_path)
    d["bits"] = d["bits"][1:]
    d["bits"][0] = ["D1", "Q1"]
    (dst / "definition.json").write_text(json.dumps(d))
    with pytest.raises(cells.CellSourceError, match="clock"):
        cells.load("cfgbank8_1", root=tmp_path)


def _bank_data(kind: str, corner: str) -> dict:
    """A characterisation record of the shape characterise() writes for a
    multi-bit cell (four bits, tapped).  The numbers are placeholders: this
    checks the Liberty writer's structure only, not any measurement."""
    from iris_weave.charz import characterise as ch
    cor = tech.CORNERS[corner]
    ns, nl, nc = len(ch.SLEWS), 7, len(ch.CONSTRAINT_SLEWS)
    tbl = lambda a, b, v: [[v] * b for _ in range(a)]
    clk = "CLK" if kind == "ff" else "GATE"
    bits = [[f"D{i}", f"Q{i}"] for i in range(4)]
    pins = {clk: {"direction": "input", "clock": True, "capacitance": 0.004,
                  "rise_capacitance": 0.004, "fall_capacitance": 0.004,
                  "min_pulse_width_high": 0.1,
                  "power": {"rise": [0.001] * ns, "fall": [0.001] * ns}}}
    arcs, cons = [], []
    for i, (d, q) in enumerate(bits):
        pins[d] = {"direction": "input", "clock": False, "capacitance": 0.002,
                   "rise_capacitance": 0.002, "fall_capacitance": 0.002,
                   "power": {"rise": [0.001] * ns, "fall": [0.001] * ns}}
        pins[q] = {"direction": "output", "function": f"IQ{i}", "max_capacitance": 0.1}
        rel = [(clk, "rising_edge", "non_unate", {})]
        if kind == "latch":
            rel.append((d, "combinational", "positive_unate", {clk: 1}))
        for r, tt, sense, side in rel:
            a = {"related": r, "output": q, "timing_type": tt, "sense": sense, "side": side,
                 "data": d}
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_power", "fall_power"):
                a[k] = tbl(ns, nl, 0.1)
            arcs.append(a)
        edge = "falling" if kind == "latch" else "rising"
        for k in ("setup", "hold"):
            cons.append({"pin": d, "related": clk, "timing_type": f"{k}_{edge}",
                         "rise": tbl(nc, nc, 0.05), "fall": tbl(nc, nc, 0.05)})
    return {"cell": f"bank4_{kind}", "corner": corner, "vdd": cor.vdd, "temp": cor.temp,
            "process": cor.process, "power_pins": ["VGND", "VPWR"],
            "spec": {"kind": kind, "clock": clk, "data": "D0", "clock_active": 1,
                     "functions": {q: f"IQ{i}" for i, (_, q) in enumerate(bits)},
                     "inputs": [clk] + [d for d, _ in bits], "outputs": [q for _, q in bits],
                     "max_capacitance": 0.1, "bits": bits},
            "index": {"slew": ch.SLEWS, "load": [0.0005 * 2 ** k for k in range(nl)],
                      "constraint": ch.CONSTRAINT_SLEWS},
            "leakage": [{"when": f"!{clk}&!D0&!Q0", "value": 0.01}], "cell_leakage": 0.01,
            "area": 50.0, "pins": pins, "arcs": arcs, "constraints": cons}


@pytest.mark.parametrize("kind", ["ff", "latch"])
def test_bank_liberty_is_read_by_opensta_and_yosys(kind, tmp_path):
    import subprocess
    from iris_weave.views import liberty
    corner = next(iter(tech.CORNERS))
    lib = liberty.write([_bank_data(kind, corner)], corner, tmp_path / "bank.lib")
    text = lib.read_text()
    for i in range(4):     # one storage group per bit, each on its own data pin
        assert f'{kind} ("IQ{i}","IQ{i}_N")' in text
        assert f'"D{i}";' in text and f'function : "IQ{i}";' in text
    assert 'pg_pin ("VNB")' not in text and 'related_bias_pin' not in text
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {lib}\nputs IW_OK\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=HANG_S)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "IW_OK" in out, out
    assert not [l for l in out.splitlines() if l.strip() and l.strip() != "IW_OK"], out
    r = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib}"],
                       capture_output=True, text=True, timeout=HANG_S)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert not [l for l in out.splitlines() if "warning" in l.lower() or "error" in l.lower()]


def test_liberty_keep_from_keeps_other_cells(tmp_path):
    """Characterising one multi-bit cell keeps the committed cells of lib/ as they are."""
    from iris_weave.views import liberty
    corner = next(iter(tech.CORNERS))
    old = liberty.lib_path(corner).read_text()
    out = liberty.write([_bank_data("latch", corner)], corner, tmp_path / "merged.lib",
                        keep_from=liberty.lib_path(corner))
    merged = liberty.cell_blocks(out.read_text())
    assert set(merged) == set(liberty.cell_blocks(old)) | {"bank4_latch"}
    for name, block in liberty.cell_blocks(old).items():
        assert merged[name] == block
