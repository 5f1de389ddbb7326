"""What a cell does, as data, for characterisation and the timing views.

Read from ``cells/<cell>/definition.json``.  The optional key ``"liberty"``
describes the cell in Liberty's own terms::

    "liberty": {
      "outputs": {"Q": "IQ"},                         # Liberty function per output
      "ff":    {"clocked_on": "CLK", "next_state": "D"},   # edge-triggered storage
      "latch": {"enable": "GATE", "data_in": "D"},         # level-sensitive storage
      "max_capacitance": 0.1,                         # pF, top of the load index
      "three_state": {"Z": "!TE"}                     # combinational: output floats while true
    }

Exactly one of ``ff``/``latch`` for a sequential cell, none for a
combinational one (then every output has a Boolean ``function`` over the
input pins, e.g. ``"!(A&B)"``; ``&``/``*``, ``|``/``+``, ``^``, ``!``/postfix
``'`` and parentheses as in Liberty).  A combinational output may carry a
``three_state`` condition (Liberty's attribute: the output floats while it
is true); its delay arcs are then measured with the output driven, and every
input of the condition gets a ``three_state_enable`` arc (output from
floating to driven).  ``clocked_on`` / ``enable`` may be
prefixed ``!`` for a falling edge / active-low enable.

A multi-bit storage cell (definition.json ``"bits": [["D0", "Q0"], ...]``,
one clock/enable) takes the default of its function kind for every bit:
``from_cell`` gives the whole cell (``bits``), and ``bit_spec`` one bit as a
single-bit cell (data D_i, output Q_i = IQ) whose other data pins stay at 0
(``held``), which is what the benches characterise bit by bit.

When ``"liberty"`` is absent, the cell's ``"function"`` kind supplies the
default the flow already uses for its vector sets (``flop``: ``ff`` on
CLK/D, ``latch``: ``latch`` on GATE/D; every output ``IQ``).  Nothing here
or in the measurement code names a particular cell.
"""
from __future__ import annotations

import itertools
from functools import lru_cache
import re
from dataclasses import dataclass, field

import numpy as np

from iris_weave import cells as cellsrc


class SpecError(ValueError):
    pass


DEFAULTS = {
    "flop": {"ff": {"clocked_on": "CLK", "next_state": "D"}},
    "latch": {"latch": {"enable": "GATE", "data_in": "D"}},
}
DEFAULT_MAX_CAP = 0.1   # pF
DEFAULT_SETTLE = 0.6e-9  # s: fixed wait after an input event (liberty.settle_ns overrides)


# --------------------------------------------------------------------------
# Boolean functions in Liberty syntax
# --------------------------------------------------------------------------
_TOK = re.compile(r"\s*(?:(\w+)|(.))")


@lru_cache(maxsize=None)
def _parse(expr: str):
    toks = [(a or b) for a, b in _TOK.findall(expr) if (a or b).strip()]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t in ("!",):
            return ("not", primary())
        if t == "(":
            e = orx()
            if take() != ")":
                raise SpecError(f"unbalanced parentheses in {expr!r}")
            node = e
        elif t in ("0", "1"):
            node = ("const", int(t))
        elif re.fullmatch(r"\w+", t or ""):
            node = ("var", t)
        else:
            raise SpecError(f"unexpected {t!r} in {expr!r}")
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def andx():
        n = primary()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(")
                                                              or re.fullmatch(r"\w+", peek()))):
            if peek() in ("&", "*"):
                take()
            n = ("and", n, primary())
        return n

    def xorx():
        n = andx()
        while peek() == "^":
            take()
            n = ("xor", n, andx())
        return n

    def orx():
        n = xorx()
        while peek() in ("|", "+"):
            take()
            n = ("or", n, xorx())
        return n

    tree = orx()
    if pos != len(toks):
        raise SpecError(f"trailing text in {expr!r}")
    return tree


def evaluate(expr: str, values: dict[str, int]) -> int:
    def ev(n):
        k = n[0]
        if k == "const":
            return n[1]
        if k == "var":
            if n[1] not in values:
                raise SpecError(f"{expr!r}: unknown name {n[1]}")
            return int(values[n[1]])
        if k == "not":
            return 1 - ev(n[1])
        a, b = ev(n[1]), ev(n[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
    return ev(_parse(expr))


@lru_cache(maxsize=16)
def truth_table(expr: str, order: tuple[str, ...]) -> np.ndarray:
    """``expr`` at every assignment of ``order`` (bool array of 2^n), in
    itertools.product order: the first name is the most significant bit."""
    n = len(order)
    idx = np.arange(1 << n, dtype=np.int64)
    pos = {p: n - 1 - i for i, p in enumerate(order)}
    var: dict[str, np.ndarray] = {}

    def ev(t):
        k = t[0]
        if k == "const":
            return np.full(1 << n, bool(t[1]))
        if k == "var":
            if t[1] not in pos:
                raise SpecError(f"{expr!r}: unknown name {t[1]}")
            if t[1] not in var:
                var[t[1]] = ((idx >> pos[t[1]]) & 1).astype(bool)
            return var[t[1]]
        if k == "not":
            return ~ev(t[1])
        a, b = ev(t[1]), ev(t[2])
        return {"and": a & b, "or": a | b, "xor": a ^ b}[k]
    out = ev(_parse(expr))
    out.flags.writeable = False
    return out


def names(expr: str) -> set[str]:
    out = set()

    def walk(n):
        if n[0] == "var":
            out.add(n[1])
        for c in n[1:]:
            if isinstance(c, tuple):
                walk(c)
    walk(_parse(expr))
    return out


# --------------------------------------------------------------------------
# The cell's description
# --------------------------------------------------------------------------
@dataclass
class Arc:
    """A delay arc ``related`` -> ``output``.

    timing_type: combinational | rising_edge | falling_edge | three_state_enable
    sense:       positive_unate | negative_unate | non_unate
    side:        fixed values of the other inputs while ``related`` toggles
                 (combinational arcs; for a latch's data arc the enable)
    """
    related: str
    output: str
    timing_type: str
    sense: str
    side: dict[str, int] = field(default_factory=dict)


@dataclass
class Spec:
    cell: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]          # output -> Liberty function
    kind: str                          # comb | ff | latch
    clock: str | None = None           # ff clocked_on / latch enable pin
    clock_active: int = 1              # 1: rising edge / active-high enable
    data: str | None = None            # ff next_state / latch data_in pin
    max_capacitance: float = DEFAULT_MAX_CAP
    arcs: list[Arc] = field(default_factory=list)
    three_state: dict[str, str] = field(default_factory=dict)   # output -> floats-while expr
    inouts: list[str] = field(default_factory=list)              # pass cells: track pins
    switch: tuple = ()                                           # pass cells: (a, b, on)
    clock_hold: float = 0.0     # s: the benches hold the clock active at least this long
    settle: float = DEFAULT_SETTLE   # s: the benches' fixed wait after an input event
    write_margin: bool = False  # the write fights a keeper (SPEC.md section 3): pulse widths
                                # carry constraints.MPW_MARGIN (SPEC.md section 4)

    def driven(self, out: str, vals: dict[str, int]) -> bool:
        """Is ``out`` driven (not floating) for these input values?"""
        ts = self.three_state.get(out)
        return ts is None or evaluate(ts, vals) == 0
    bits: list[tuple[str, str]] = field(default_factory=list)   # multi-bit: (D, Q) per bit
    held: list[str] = field(default_factory=list)   # inputs held at 0 (other bits' data)

    @property
    def sequential(self) -> bool:
        return self.kind in ("ff", "latch")

    @property
    def all_inputs(self) -> list[str]:
        """Every input pin the bench drives (a bit's own and the held ones)."""
        return self.inputs + self.held

    def bit_spec(self, i: int) -> "Spec":
        """Bit i of a multi-bit cell as a single-bit cell (see the module text)."""
        d, q = self.bits[i]
        sp = Spec(self.cell, [self.clock, d], [q], {q: "IQ"}, self.kind, self.clock,
                  self.clock_active, d, self.max_capacitance,
                  held=[p for p in self.inputs if p not in (self.clock, d)],
                  clock_hold=self.clock_hold, settle=self.settle,
                  write_margin=self.write_margin)
        sp.arcs = [a for a in self.arcs if a.output == q]
        return sp

    def output_value(self, out: str, iq: int) -> int:
        """Value of ``out`` for storage state IQ (sequential cells)."""
        return evaluate(self.functions[out], {"IQ": iq, "IQN": 1 - iq, "IQ_N": 1 - iq})


def _pin_ref(s: str, where: str, inputs: list[str]) -> tuple[str, int]:
    s = s.strip()
    active = 1
    if s.startswith("!"):
        active, s = 0, s[1:].strip()
    if s not in inputs:
        raise SpecError(f"{where}: '{s}' is not an input pin ({inputs})")
    return s, active


def _clock_hold(lib: dict, where: str) -> float:
    """liberty.clock_hold_ns in seconds (0 when absent): a number >= 0."""
    v = lib.get("clock_hold_ns", 0.0)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v < 0:
        raise SpecError(f"{where}: liberty.clock_hold_ns must be a number >= 0, not {v!r}")
    return float(v) * 1e-9


def _write_margin(cell, where: str) -> bool:
    """definition.json's ``write_margin``: true for a storage cell whose write
    fights a keeper (SPEC.md section 3); absent means false."""
    v = cell.extra.get("write_margin", False)
    if not isinstance(v, bool):
        raise SpecError(f"{where}: write_margin must be true or false, not {v!r}")
    if v and cell.function not in ("latch", "flop"):
        raise SpecError(f"{where}: write_margin is for storage cells (latch, flop)")
    return v


def _settle(lib: dict, where: str) -> float:
    """liberty.settle_ns: the benches' fixed wait after an input event, for a
    cell whose own delay at the slow corner exceeds DEFAULT_SETTLE (rmux8_2:
    0.8 ns at ss_100C_1v60).  Never shorter than the default."""
    v = lib.get("settle_ns")
    if v is None:
        return DEFAULT_SETTLE
    if not isinstance(v, (int, float)) or v * 1e-9 < DEFAULT_SETTLE:
        raise SpecError(f"{where}: liberty.settle_ns must be a number >= {DEFAULT_SETTLE * 1e9:g}")
    return float(v) * 1e-9


def from_cell(cell: cellsrc.Cell) -> Spec:
    d = cell.extra
    where = str(cell.folder / "definition.json")
    if cell.bits:
        return _bank(cell, where)
    if cell.function == "pass":
        # a switch: no output, no arcs; its track pins are driven like inputs
        # by the bench (capacitance, leakage), the DC test checks the switch
        lib = d.get("liberty") or {}
        sp = Spec(cell.name, list(cell.inputs) + list(cell.inouts), [], {}, "pass",
                  max_capacitance=float(lib.get("max_capacitance", DEFAULT_MAX_CAP)))
        sp.inouts = list(cell.inouts)
        sw = d.get("switch") or {}
        sp.switch = (sw.get("a"), sw.get("b"), sw.get("on"))
        if set(sp.switch) - set(sp.inputs) or len(set(sp.switch)) != 3:
            raise SpecError(f"{where}: 'switch' must name a, b (tracks) and on (control) pins")
        return sp
    lib = d.get("liberty") or DEFAULTS.get(cell.function)
    if lib is None:
        raise SpecError(f"{where}: no 'liberty' key and no default for function "
                        f"'{cell.function}'")
    inputs, outputs = cell.inputs, cell.outputs
    if not outputs:
        raise SpecError(f"{where}: the cell has no output")
    if "ff" in lib and "latch" in lib:
        raise SpecError(f"{where}: liberty has both 'ff' and 'latch'")
    kind = "ff" if "ff" in lib else "latch" if "latch" in lib else "comb"
    funcs = dict(lib.get("outputs") or {})
    for o in outputs:
        if o not in funcs:
            if kind == "comb":
                raise SpecError(f"{where}: liberty.outputs lacks a function for {o}")
            funcs[o] = "IQ"
    for o, f in funcs.items():
        if o not in outputs:
            raise SpecError(f"{where}: liberty.outputs names {o}, not an output pin")
        allowed = set(inputs) if kind == "comb" else {"IQ", "IQN", "IQ_N"}
        bad = names(f) - allowed
        if bad:
            raise SpecError(f"{where}: function of {o} uses {sorted(bad)} (allowed {sorted(allowed)})")
    sp = Spec(cell.name, inputs, outputs, funcs, kind,
              max_capacitance=float(lib.get("max_capacitance", DEFAULT_MAX_CAP)),
              three_state=dict(lib.get("three_state") or {}))
    for o, f in sp.three_state.items():
        if kind != "comb":
            raise SpecError(f"{where}: three_state is supported on combinational cells only")
        if o not in outputs:
            raise SpecError(f"{where}: three_state names {o}, not an output pin")
        bad = names(f) - set(inputs)
        if bad:
            raise SpecError(f"{where}: three_state of {o} uses {sorted(bad)} (allowed {inputs})")
    sp.clock_hold = _clock_hold(lib, where)
    if sp.clock_hold and kind == "comb":
        raise SpecError(f"{where}: clock_hold_ns must be >= 0 and on a sequential cell")
    sp.settle = _settle(lib, where)
    sp.write_margin = _write_margin(cell, where)
    if kind == "ff":
        g = lib["ff"]
        sp.clock, sp.clock_active = _pin_ref(g["clocked_on"], where + ": ff.clocked_on", inputs)
        sp.data, _ = _pin_ref(g["next_state"], where + ": ff.next_state", inputs)
        extra = set(inputs) - {sp.clock, sp.data}
        if extra:
            raise SpecError(f"{where}: inputs {sorted(extra)} have no role in the ff "
                            f"(set/reset/enable not supported yet)")
        tt = "rising_edge" if sp.clock_active else "falling_edge"
        sp.arcs = [Arc(sp.clock, o, tt, "non_unate") for o in outputs]
    elif kind == "latch":
        g = lib["latch"]
        sp.clock, sp.clock_active = _pin_ref(g["enable"], where + ": latch.enable", inputs)
        sp.data, _ = _pin_ref(g["data_in"], where + ": latch.data_in", inputs)
        extra = set(inputs) - {sp.clock, sp.data}
        if extra:
            raise SpecError(f"{where}: inputs {sorted(extra)} have no role in the latch")
        tt = "rising_edge" if sp.clock_active else "falling_edge"
        for o in outputs:
            inv = sp.output_value(o, 1) == 0
            sp.arcs.append(Arc(sp.clock, o, tt, "non_unate"))
            sp.arcs.append(Arc(sp.data, o, "combinational",
                               "negative_unate" if inv else "positive_unate",
                               {sp.clock: sp.clock_active}))
    else:
        for o in outputs:
            ts = sp.three_state.get(o)
            for a in inputs:
                sp.arcs.extend(_comb_arcs(funcs[o], a, o, inputs, ts))
            if ts:
                for a in inputs:
                    sp.arcs.extend(_enable_arcs(ts, a, o, inputs))
    return sp


def _bank(cell: cellsrc.Cell, where: str) -> Spec:
    """A multi-bit storage cell: one ff/latch of the default kind per bit."""
    lib = cell.extra.get("liberty", {})
    if lib.keys() - {"max_capacitance", "clock_hold_ns"}:
        raise SpecError(f"{where}: a multi-bit cell takes only liberty.max_capacitance "
                        f"and liberty.clock_hold_ns")
    kind = {"flop": "ff", "latch": "latch"}.get(cell.function)
    if kind is None:
        raise SpecError(f"{where}: 'bits' needs function flop or latch")
    outs = [q for _, q in cell.bits]
    sp = Spec(cell.name, cell.inputs, cell.outputs,
              {q: f"IQ{i}" for i, q in enumerate(outs)}, kind,
              max_capacitance=float(lib.get("max_capacitance", DEFAULT_MAX_CAP)),
              bits=list(cell.bits))
    sp.clock_hold = _clock_hold(lib, where)
    sp.write_margin = _write_margin(cell, where)
    sp.clock, sp.clock_active = _pin_ref(cell.clock, where + ": clock", cell.inputs)
    tt = "rising_edge" if sp.clock_active else "falling_edge"
    for d, q in cell.bits:
        sp.arcs.append(Arc(sp.clock, q, tt, "non_unate"))
        if kind == "latch":
            sp.arcs.append(Arc(d, q, "combinational", "positive_unate",
                               {sp.clock: sp.clock_active}))
    return sp


def _enable_arcs(ts: str, a: str, o: str, inputs: list[str]) -> list[Arc]:
    """A three_state_enable arc a -> o if ``a`` switches the output from
    floating to driven; side: the first (binary order) assignment of the other
    inputs where it does; sense from the enabling direction of ``a``."""
    if a not in names(ts):
        return []
    others = [p for p in inputs if p != a]
    sens, first = set(), None
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        f0, f1 = evaluate(ts, {**side, a: 0}), evaluate(ts, {**side, a: 1})
        if f0 != f1:
            sens.add("positive_unate" if f0 else "negative_unate")   # enabled by a rising
            first = first or side
    if not sens:
        return []
    sense = sens.pop() if len(sens) == 1 else "non_unate"
    return [Arc(a, o, "three_state_enable", sense, first)]


def _comb_arcs(f: str, a: str, o: str, inputs: list[str], ts: str | None = None) -> list[Arc]:
    """One arc per input: the first side-input assignment (in binary order)
    that makes ``o`` depend on ``a`` while ``o`` is driven (``ts``, its
    three_state condition, false for both values of ``a``); sense from all
    such assignments."""
    others = [p for p in inputs if p != a]
    n, bit = len(inputs), len(inputs) - 1 - inputs.index(a)
    idx = np.arange(1 << n, dtype=np.int64)
    i0 = idx[(idx >> bit) & 1 == 0]      # a = 0; the others in binary order
    i1 = i0 | (1 << bit)
    t = truth_table(f, tuple(inputs))
    y0, y1 = t[i0], t[i1]
    dep = y0 != y1
    if ts:
        z = truth_table(ts, tuple(inputs))
        dep &= ~(z[i0] | z[i1])
    if not dep.any():
        return []
    sens = set()
    if (dep & y1).any():
        sens.add("positive_unate")
    if (dep & ~y1).any():
        sens.add("negative_unate")
    k = int(np.argmax(dep))
    m = len(others)
    first = {p: (k >> (m - 1 - i)) & 1 for i, p in enumerate(others)}
    sense = sens.pop() if len(sens) == 1 else "non_unate"
    return [Arc(a, o, "combinational", sense, first)]


def load(name: str) -> Spec:
    return from_cell(cellsrc.load_any(name))
