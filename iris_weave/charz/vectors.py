"""Vector sets for the functional check, as plain data.

A vector set is a dict (stored as JSON)::

    {
      "name": "latch_d_gate",
      "description": "...",
      "clocks": ["GATE"],                 # optional; see below
      "steps": [
        {"set": {"D": 0, "GATE": 1}},                 # first step sets every input
        {"set": {"D": 1}, "note": "write-through"},   # later steps: only changes
        {"set": {"D": 0}, "check": false},            # not compared (e.g. init)
        ...
      ]
    }

Each step holds for one bench period; outputs are sampled at its end.
Inputs not named in a step keep their value.  ``check`` (default true) says
whether the outputs are compared at the end of the step.  A pin listed in
``clocks`` may not change in the same step as any other input (that would be
a setup race whose outcome neither the model nor the circuit defines).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path


class VectorError(Exception):
    """A vector set that cannot be used; the message names file and line."""


@dataclass
class Step:
    values: dict[str, int]   # full input assignment during the step
    check: bool
    note: str
    where: str               # "file:line" or "step N" for messages


@dataclass
class VectorSet:
    name: str
    steps: list[Step]
    clocks: list[str]
    source: str


def _step_lines(text: str) -> list[int]:
    """1-based line of each element of the top-level "steps" array."""
    dec = json.JSONDecoder()
    obj_start = text.find("{")
    # find the "steps" key at top level by decoding the object piecewise
    i = text.find('"steps"', obj_start)
    if i < 0:
        return []
    i = text.find("[", i)
    if i < 0:
        return []
    i += 1
    lines = []
    while True:
        while i < len(text) and text[i] in " \t\r\n,":
            i += 1
        if i >= len(text) or text[i] == "]":
            break
        lines.append(text.count("\n", 0, i) + 1)
        try:
            _, i = dec.raw_decode(text, i)
        except json.JSONDecodeError:
            break
    return lines


def load(path: str | Path) -> dict:
    """Read a vector-set JSON file; keeps step line numbers for messages."""
    path = Path(path)
    text = path.read_text()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise VectorError(f"{path}:{e.lineno}: invalid JSON: {e.msg}") from None
    data["_source"] = str(path)
    data["_lines"] = _step_lines(text)
    return data


def normalise(vs: dict | list, inputs: list[str]) -> VectorSet:
    """Check a vector set against the cell's input pins and expand it."""
    if isinstance(vs, list):
        vs = {"name": "inline", "steps": vs}
    src = vs.get("_source", "<vectors>")
    lines = vs.get("_lines", [])

    def where(k: int) -> str:
        if k < len(lines):
            return f"{src}:{lines[k]} (step {k})"
        return f"{src} (step {k})"

    steps_in = vs.get("steps")
    if not isinstance(steps_in, list) or not steps_in:
        raise VectorError(f"{src}: vector set has no 'steps' list")
    clocks = list(vs.get("clocks", []))
    for c in clocks:
        if c not in inputs:
            raise VectorError(f"{src}: clock '{c}' is not an input pin of the cell "
                              f"(inputs: {', '.join(inputs)})")
    cur: dict[str, int] = {}
    out: list[Step] = []
    for k, st in enumerate(steps_in):
        if not isinstance(st, dict):
            raise VectorError(f"{where(k)}: a step must be an object")
        assign = st.get("set", None)
        if assign is None:   # allow the bare form {"D": 0, "GATE": 1}
            assign = {p: v for p, v in st.items() if p not in ("check", "note")}
        bad_keys = set(st) - {"set", "check", "note"} if "set" in st else set()
        if bad_keys:
            raise VectorError(f"{where(k)}: unknown key(s) {sorted(bad_keys)}")
        for pin, v in assign.items():
            if pin not in inputs:
                raise VectorError(f"{where(k)}: unknown pin '{pin}' (cell inputs: "
                                  f"{', '.join(inputs)})")
            if v not in (0, 1) or isinstance(v, bool):
                raise VectorError(f"{where(k)}: value of {pin} must be 0 or 1, got {v!r}")
        changed = {p for p, v in assign.items() if cur.get(p) != v} if k else set()
        if k and changed & set(clocks) and len(changed) > 1:
            raise VectorError(f"{where(k)}: clock {sorted(changed & set(clocks))} changes "
                              f"together with {sorted(changed - set(clocks))}")
        cur = {**cur, **assign}
        if k == 0:
            missing = [p for p in inputs if p not in cur]
            if missing:
                raise VectorError(f"{where(0)}: first step must set every input; "
                                  f"missing {missing}")
        out.append(Step(dict(cur), bool(st.get("check", True)), str(st.get("note", "")),
                        where(k)))
    return VectorSet(str(vs.get("name", "vectors")), out, clocks, src)


# --------------------------------------------------------------------------
# Generators
# --------------------------------------------------------------------------
def _s(note: str, check: bool = True, **pins) -> dict:
    d: dict = {"set": dict(pins)}
    if not check:
        d["check"] = False
    if note:
        d["note"] = note
    return d


def latch_vectors(d: str = "D", gate: str = "GATE") -> dict:
    """Active-high transparent latch: write-through of both values, then hold
    of both values with D toggling while GATE is low."""
    S = lambda note, **kw: _s(note, **{({"D": d, "G": gate})[k]: v for k, v in kw.items()})
    steps = [
        S("open, D=0 passes", D=0, G=1),
        S("write-through 0->1", D=1),
        S("write-through 1->0", D=0),
        S("write-through 0->1", D=1),
        S("close with Q=1", G=0),
        S("hold 1, D falls", D=0),
        S("hold 1, D rises", D=1),
        S("hold 1, D falls", D=0),
        S("open, D=0 passes", G=1),
        S("close with Q=0", G=0),
        S("hold 0, D rises", D=1),
        S("hold 0, D falls", D=0),
        S("hold 0, D rises", D=1),
        S("open, D=1 passes", G=1),
    ]
    return {"name": "latch_d_gate",
            "description": f"transparent-high latch {d},{gate}->Q: write-through and hold, "
                           "both values",
            "clocks": [gate], "steps": steps}


def flop_vectors(clk: str = "CLK", d: str = "D") -> dict:
    """Positive-edge D flop: capture of both values, hold with D toggling while
    CLK is low, and D changes inside the clock-high phase that must not pass."""
    S = lambda note, check=True, **kw: _s(note, check, **{({"C": clk, "D": d})[k]: v
                                                          for k, v in kw.items()})
    steps = [
        S("initial, state unknown", check=False, C=0, D=0),
        S("rising edge captures 0", C=1),
        S("clock low, Q=0", C=0),
        S("hold 0: D rises with CLK low", D=1),
        S("rising edge captures 1", C=1),
        S("D falls while CLK high: must not pass", D=0),
        S("clock low, Q stays 1", C=0),
        S("rising edge captures 0", C=1),
        S("D rises while CLK high: must not pass", D=1),
        S("clock low, Q stays 0", C=0),
        S("hold 0: D falls with CLK low", D=0),
        S("hold 0: D rises with CLK low", D=1),
        S("rising edge captures 1", C=1),
        S("clock low, Q stays 1", C=0),
    ]
    return {"name": "dff_pos_edge",
            "description": f"positive-edge flop {clk},{d}->Q: capture both values, hold, "
                           "D change in clock-high phase",
            "clocks": [clk], "steps": steps}


def comb_vectors(inputs: list[str], name: str = "comb_exhaustive") -> dict:
    """Exhaustive truth table of a combinational cell: every assignment of the
    inputs, visited twice -- once in binary order (several inputs change at
    once) and once in reflected Gray order (one input changes per step) --
    every step checked.  2 x 2^n steps."""
    if not inputs:
        raise VectorError("a combinational vector set needs at least one input")
    n = len(inputs)
    steps = []
    for k in range(2 ** n):
        vals = {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)}
        steps.append(_s(f"binary {k:0{n}b}", **vals))
    for k in range(2 ** n):
        g = k ^ (k >> 1)
        vals = {p: (g >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)}
        steps.append(_s(f"gray {g:0{n}b}", **vals))
    return {"name": name,
            "description": f"exhaustive truth table over {', '.join(inputs)}: binary then "
                           "Gray order, every step checked",
            "steps": steps}


# --------------------------------------------------------------------------
# Multi-bit storage cells: several D/Q pairs behind one clock or enable
# --------------------------------------------------------------------------
def _bank_patterns(n: int) -> list[tuple[str, list[int]]]:
    """Data words for an n-bit bank: alternating words (every bit differs from
    its neighbours), all-0/all-1, then a walking one and a walking zero (a
    swap or short between any two bits shows in one of these)."""
    alt0 = [i % 2 for i in range(n)]
    alt1 = [1 - v for v in alt0]
    words = [("alternating 0101", alt0), ("alternating 1010", alt1),
             ("all 1", [1] * n), ("all 0", [0] * n)]
    words += [(f"walking one at bit {i}", [int(j == i) for j in range(n)]) for i in range(n)]
    words += [(f"walking zero at bit {i}", [int(j != i) for j in range(n)]) for i in range(n)]
    return words


def latch_bank_vectors(ds: list[str], gate: str = "GATE") -> dict:
    """Several active-high transparent latches on one enable: every word of
    ``_bank_patterns`` written through, then each alternating word held
    while D moves to its complement, to all-0 and to all-1."""
    n = len(ds)
    if n < 2:
        raise VectorError("a bank needs at least two data pins")
    word = lambda w: {d: v for d, v in zip(ds, w)}
    alt0 = [i % 2 for i in range(n)]
    alt1 = [1 - v for v in alt0]
    steps = [_s("open, all D=0 pass", **word([0] * n), **{gate: 1})]
    for note, w in _bank_patterns(n):
        steps.append(_s("write-through " + note, **word(w)))
    for held, other in ((alt0, alt1), (alt1, alt0)):
        steps.append(_s("write-through, word to hold", **word(held)))
        steps.append(_s("close", **{gate: 0}))
        steps.append(_s("hold: D to the complement", **word(other)))
        steps.append(_s("hold: D all 1", **word([1] * n)))
        steps.append(_s("hold: D all 0", **word([0] * n)))
        steps.append(_s("hold: D back to the held word", **word(held)))
        steps.append(_s("open", **{gate: 1}))
    steps.append(_s("write-through alternating 1010 again", **word(alt1)))
    return {"name": f"latch_bank{n}",
            "description": f"{n} transparent-high latches on {gate}: write-through of "
                           "alternating, walking-one and walking-zero words, hold of both "
                           "alternating words with D moving",
            "clocks": [gate], "steps": steps}


def flop_bank_vectors(clk: str, ds: list[str]) -> dict:
    """Several positive-edge flops on one clock: every word of
    ``_bank_patterns`` captured on a rising edge after the previous word was
    held with D already moved to it (so each edge changes Q where the words
    differ), and D moved inside the clock-high phase, which must not pass."""
    n = len(ds)
    if n < 2:
        raise VectorError("a bank needs at least two data pins")
    word = lambda w: {d: v for d, v in zip(ds, w)}
    steps = [_s("initial, state unknown", False, **word([0] * n), **{clk: 0}),
             _s("rising edge captures all 0", **{clk: 1}),
             _s("clock low", **{clk: 0})]
    for note, w in _bank_patterns(n):
        steps.append(_s("hold: D moves to " + note + " with CLK low", **word(w)))
        steps.append(_s("rising edge captures " + note, **{clk: 1}))
        inv = [1 - v for v in w]
        steps.append(_s("D to the complement while CLK high: must not pass", **word(inv)))
        steps.append(_s("clock low, Q holds", **{clk: 0}))
    return {"name": f"dff_bank{n}",
            "description": f"{n} positive-edge flops on {clk}: capture of alternating, "
                           "walking-one and walking-zero words, hold with D moving in both "
                           "clock phases",
            "clocks": [clk], "steps": steps}

# Above this many inputs the exhaustive set (2 x 2^n steps of Bench.period,
# 2 ns) is not run: 8 inputs give 512 steps (about 1 us of transient); 11
# inputs (rmux8_2) would give 4096 steps, 8.2 us in one transient, minutes per
# corner.  Wider cells need a covering set for their function (mux_vectors).
EXHAUSTIVE_MAX_INPUTS = 8


def mux_code(values: dict[str, int], selects: list[str]) -> int:
    """The select code of an assignment; ``selects`` lists the LSB first."""
    return sum(values[s] << i for i, s in enumerate(selects))


def mux_vectors(data: list[str], selects: list[str], name: str = "mux_cover") -> dict:
    """Covering set of a multiplexer X = data[code], code = sum(S_i << i) with
    ``selects`` LSB first.  Every step is checked.

    1. For every select code: the selected input toggled 0->1->0 while every
       other data input is held at 1, then 1->0->1 while every other data
       input is held at 0 (6 steps per code).  A stuck, disconnected or
       swapped data input, an inverted output or a select code that reaches
       another input shows as a wrong value.
    2. For every code c, every select bit b (c' = c with bit b flipped, so
       each select input switches in both directions under every setting of
       the others) and both values v: the data set to A_c = v, A_c' = not v,
       every other input v, with the selects at c (X = v), then only select b
       moves (X = not v; any code other than c' would give v).  So every
       select edge makes the output change (4 steps per code and select).
       Transitions that move several selects at once are not in the set:
       the select inputs are configuration bits, written one word at a time
       and then static, and all ordered pairs made the set of a 16:1 LUT
       1056 steps instead of 352.

    The note of each step holds the value the function gives ("X=0/1") so the
    set can be checked against the model without simulating.
    len(data) must be 2 ** len(selects)."""
    n = len(data)
    if not selects or n != 2 ** len(selects):
        raise VectorError(f"mux_vectors: {n} data inputs need {n.bit_length() - 1} selects "
                          f"and a power of two; got selects {selects}")
    if len(set(data) | set(selects)) != n + len(selects):
        raise VectorError(f"mux_vectors: pins repeat in data {data} / selects {selects}")
    sel = lambda c: {s: (c >> i) & 1 for i, s in enumerate(selects)}
    steps: list[dict] = []
    for c in range(n):
        for others in (1, 0):
            v0 = 1 - others
            for v in (v0, others, v0):
                vals = {**sel(c), **{d: others for d in data}, data[c]: v}
                steps.append(_s(f"code {c}: {data[c]}={v}, others {others}, X={v}", **vals))
    for c in range(n):
        for b in range(len(selects)):
            c2 = c ^ (1 << b)
            for v in (0, 1):
                vals = {**sel(c), **{d: v for d in data}, data[c2]: 1 - v}
                steps.append(_s(f"code {c}, {data[c]}={v} {data[c2]}={1 - v}, X={v}", **vals))
                steps.append(_s(f"select {c}->{c2}, X={1 - v}", **sel(c2)))
    return {"name": name,
            "description": f"multiplexer covering set, data {', '.join(data)}, selects "
                           f"{', '.join(selects)} (LSB first): every input under its code "
                           "with the others opposite, every single-select edge changing X",
            "steps": steps}


def dump(vs: dict, path: str | Path) -> None:
    """Write a vector set as JSON, one step per line."""
    head = {k: v for k, v in vs.items() if k != "steps" and not k.startswith("_")}
    body = ",\n".join("    " + json.dumps(s) for s in vs["steps"])
    text = json.dumps(head, indent=2)[:-2] + ',\n  "steps": [\n' + body + "\n  ]\n}\n"
    Path(path).write_text(text)
