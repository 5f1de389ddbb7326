"""Spot check of the committed views against a fresh characterisation.

``make characterise`` simulates every table position of every cell at every
corner (about 4 CPU-minutes per cell and corner).  CI cannot afford that for
the whole library, so it re-characterises a fixed SAMPLE of the positions
with the same code and requires the committed Liberty text to be equal, digit
for digit, at every sampled number:

* delay, transition and internal-power tables: input slews SLEWS[2] and
  SLEWS[5], loads 2 and 6 (the largest);
* input pin capacitance (measured at CAP_SLEW = SLEWS[2]), input pin power at
  the sampled slews, leakage per state, area, minimum pulse widths (all of
  them);
* setup and hold at the constraint tables' [0][0] entry;
* of a cell with more than four input pins, four of them
  (``characterise.sample_pins``: evenly spaced, first and last included):
  their toggles and the arcs they are related to; the other pins' numbers
  are not compared (lut4_1 has 20 inputs);
* the whole Liberty structure of the cell (groups, attributes, arcs, index
  axes): the sampled data is written by the same writer, so every line that
  holds no unsampled number must be equal as text;
* at tt, the cell's specify block, whose values are read at exactly those
  sampled positions (views.verilog SPEC_SLEW, SPEC_LOAD, SPEC_CSLEW).

    python -m iris_weave.charz.spotcheck [cells...] [--corner C]
"""
from __future__ import annotations

import argparse
import copy
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iris_weave import cells as cellsrc
from iris_weave import paths, tech
from iris_weave.views import liberty, verilog

from . import characterise as ch
from .spec import from_cell

SAMPLE = ch.Sample(slew=(verilog.SPEC_SLEW, 5), load=(verilog.SPEC_LOAD, 6),
                   constraint=(verilog.SPEC_CSLEW,), pins=4)
TT = "tt_025C_1v80"
_NUM = re.compile(r"nan(?:\.0)?|-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?")


@dataclass
class Result:
    cell: str
    corner: str
    compared: int = 0                       # sampled numbers compared
    lines: int = 0                          # Liberty lines compared
    differences: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return self.compared > 0 and not self.differences


def _widen(m, rows: tuple[int, ...], cols: tuple[int, ...] | None, n: int, k: int):
    out = np.full((n, k) if cols is not None else (n,), np.nan)
    m = np.array(m, dtype=float)
    for a, i in enumerate(rows):
        if cols is None:
            out[i] = m[a]
        else:
            for b, j in enumerate(cols):
                out[i, j] = m[a, b]
    return out.tolist()


def expand(d: dict, sample: ch.Sample = SAMPLE) -> dict:
    """Sampled characterisation data -> data on the full index, NaN where
    nothing was simulated."""
    spec = from_cell(cellsrc.load_any(d["cell"]))
    loads = ch.loads_for(spec)
    ns, nl, nc = len(ch.SLEWS), len(loads), len(ch.CONSTRAINT_SLEWS)
    if ([ch.SLEWS[i] for i in sample.slew] != d["index"]["slew"]
            or [loads[i] for i in sample.load] != d["index"]["load"]):
        raise ValueError(f"{d['cell']}: data was not characterised on {sample}")
    f = copy.deepcopy(d)
    f["index"] = {"slew": ch.SLEWS, "load": loads, "constraint": ch.CONSTRAINT_SLEWS}
    for a in f["arcs"]:
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                    "rise_power", "fall_power"):
            a[key] = _widen(a[key], sample.slew, sample.load, ns, nl)
    for info in f["pins"].values():
        if info.get("power"):
            info["power"] = {k: _widen(v, sample.slew, None, ns, 0) for k, v in info["power"].items()}
    for c in f["constraints"]:
        for k in ("rise", "fall"):
            c[k] = _widen(c[k], sample.constraint, sample.constraint, nc, nc)
    _fill_unsampled_pins(f, spec, ns, nl)
    return f


def _fill_unsampled_pins(f: dict, spec, ns: int, nl: int) -> None:
    """Input pins (and their arcs) a pin sample left out: present, every
    number NaN, in the order a full characterisation writes them."""
    if spec.bits:
        return
    nan = float("nan")
    pins = {}
    for p in spec.inputs:
        pins[p] = f["pins"].get(p) or {
            "direction": "inout" if p in spec.inouts else "input", "clock": p == spec.clock,
            "rise_capacitance": nan, "fall_capacitance": nan, "capacitance": nan,
            "power": {"rise": [nan] * ns, "fall": [nan] * ns}}
    for p, v in f["pins"].items():
        pins.setdefault(p, v)
    f["pins"] = pins
    have = {(a["related"], a["output"], a["timing_type"]): a for a in f["arcs"]}
    arcs = []
    for a in spec.arcs:
        got = have.get((a.related, a.output, a.timing_type))
        if got is None:
            got = {"related": a.related, "output": a.output, "timing_type": a.timing_type,
                   "sense": a.sense, "side": a.side}
            got.update({k: [[nan] * nl for _ in range(ns)] for k in
                        ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                         "rise_power", "fall_power")})
        arcs.append(got)
    f["arcs"] = arcs


def cell_block(lib_text: str, cell: str, where: str = "") -> list[str]:
    """The lines of ``cell ("<cell>") { ... }`` in a Liberty written by views.liberty."""
    lines = lib_text.splitlines()
    head = f'    cell ("{cell}") {{'
    if head not in lines:
        raise KeyError(f"{where or 'Liberty'}: no cell {cell}")
    i = lines.index(head)
    j = lines.index("    }", i)
    return lines[i:j + 1]


def compare(committed: list[str], regen: list[str]) -> tuple[int, list[str]]:
    """Line-by-line comparison; numbers written as nan in ``regen`` were not
    simulated and are not compared.  Returns (numbers compared, differences)."""
    diffs: list[str] = []
    n = 0
    if len(committed) != len(regen):
        diffs.append(f"{len(committed)} committed lines, {len(regen)} regenerated")
    for k, (a, b) in enumerate(zip(committed, regen)):
        ta, tb = _NUM.split(a), _NUM.split(b)
        na, nb = _NUM.findall(a), _NUM.findall(b)
        if ta != tb or len(na) != len(nb):
            diffs.append(f"line {k + 1}: committed {a.strip()!r}, regenerated {b.strip()!r}")
            continue
        for x, y in zip(na, nb):
            if y.startswith("nan"):
                continue
            if x != y:
                diffs.append(f"line {k + 1}: committed {x}, regenerated {y} in {a.strip()[:60]!r}")
            n += 1
    return n, diffs




def check(cell: str, corner: str, lib: Path | None = None,
          model: Path | None = None) -> Result:
    """Re-characterise the SAMPLE of ``cell`` at ``corner`` and compare it
    with the committed Liberty (and at tt the committed Verilog model)."""
    lib = Path(lib or liberty.lib_path(corner))
    model = Path(model or paths.CELLS / cell / f"{cell}.v")
    d = ch.characterise(cell, corner, ch.extracted(cell), SAMPLE)
    (ch.workroot(corner, cell + "__sample") / "data.json").write_text(json.dumps(d, indent=1))
    return compare_data(d, lib, model)


def compare_data(d: dict, lib: Path, model: Path) -> Result:
    cell, corner = d["cell"], d["corner"]
    full = expand(d)
    res = Result(cell, corner)
    regen = "\n".join(liberty._cell(full, len(ch.CONSTRAINT_SLEWS))).splitlines()
    committed = cell_block(lib.read_text(), cell, str(lib))
    res.compared, res.differences = compare(committed, regen)
    res.lines = len(committed)
    if corner == TT:
        src = model.read_text()
        # numbers of pins the sample left out render as nan and are not compared
        n, diffs = compare(src.splitlines(), verilog.render(src, full).splitlines())
        res.compared += n
        res.differences += [f"{model}: specify block: {x}" for x in diffs]
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iris_weave.charz.spotcheck")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append")
    a = ap.parse_args(argv)
    bad = 0
    for corner in a.corner or list(tech.CORNERS):
        for cell in a.cells or paths.all_cells():
            r = check(cell, corner)
            print(f"[spotcheck] {cell}@{corner}: {r.compared} numbers in {r.lines} lines, "
                  f"{len(r.differences)} differences", flush=True)
            for line in r.differences[:20]:
                print("   ", line)
            bad += not r.ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
