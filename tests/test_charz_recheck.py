"""Re-measure the committed tt Liberty in benches written apart from the
characteriser (iris_weave.charz): own decks, ngspice .meas, the storage
roles read from the Liberty's ff/latch group.

* one delay arc per cell at a point between table indices, against the
  table's bilinear interpolation (10 %);
* the clock pin's capacitance by an RC time-constant bench: the pin is
  driven through a resistor R by a step; C = integral of the voltage
  shortfall / (R * vdd) (10 %);
* a damaged copy (a delay halved) fails the delay re-check.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from iris_weave import paths, tech
from iris_weave.charz import characterise as ch, ngspice
from gates import within, within_abs
from libparse import bilinear, parse

pytestmark = pytest.mark.xdist_group("charz_recheck")

CORNER = tech.CORNERS["tt_025C_1v80"]
LIB = paths.ROOT / "lib" / "iris_weave__tt_025C_1v80.lib"
TOL = 0.10
WORK = paths.BUILD / "charz" / "recheck"


def lib_cells():
    if not LIB.exists():
        return []
    return [g.args[0] for g in parse(LIB.read_text()).sub("cell")]


CELLS = lib_cells()


def _kind(cell: str) -> str:
    cg = parse(LIB.read_text()).one("cell", cell)
    if cg.sub("ff") or cg.sub("latch"):
        return "seq"
    outs = [p for p in cg.sub("pin") if p.attrs.get("direction") == "output"]
    return "comb" if outs else "pass"


SEQ_CELLS = [c for c in CELLS if _kind(c) == "seq"]
COMB_CELLS = [c for c in CELLS if _kind(c) == "comb"]
PASS_CELLS = [c for c in CELLS if _kind(c) == "pass"]


def test_every_cell_in_the_liberty():
    assert set(CELLS) == set(paths.all_cells())


_NETLISTS: dict[str, Path] = {}


def netlist(cell: str) -> Path:
    if cell not in _NETLISTS:
        _NETLISTS[cell] = ch.extracted(cell)
    return _NETLISTS[cell]


def ports(path: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", text, re.M | re.I)
    return m.group(1).split()


def spice(deck: str, name: str) -> dict[str, float]:
    WORK.mkdir(parents=True, exist_ok=True)
    cir = WORK / f"{name}.cir"
    cir.write_text(deck)
    r = ngspice.run(cir, WORK)
    out = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    (WORK / f"{name}.log").write_text(r.stdout + r.stderr)
    return out


def header(cell: str, alias: dict[str, str] | None = None) -> list[str]:
    """The deck's head; ``alias`` joins pins to another pin's net (a bank's
    data pins all on the first one's source)."""
    pex = netlist(cell)
    node = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    node.update({p: q.lower() for p, q in (alias or {}).items()})
    pins = ports(pex, cell)
    return [f"* recheck {cell}", f'.lib "{tech.SPICE_LIB}" {CORNER.process}',
            f'.include "{pex}"', f".temp {CORNER.temp:g}", f"VDD vdd 0 {CORNER.vdd:g}",
            f"X1 {' '.join(node.get(p, p.lower()) for p in pins)} {cell}"]


def roles(cellg):
    """(storage kind, clock pin, data pin) from the Liberty's ff/latch group
    (a bank: the first bit's)."""
    ff = cellg.sub("ff")
    if ff:
        return "ff", ff[0].attrs["clocked_on"], ff[0].attrs["next_state"]
    la = cellg.sub("latch")
    assert la, "no ff or latch group"
    return "latch", la[0].attrs["enable"], la[0].attrs["data_in"]


def bank(cellg) -> tuple[dict[str, str], list[str]]:
    """A multi-bit cell (several ff/latch groups): every other data pin
    joined to the first one's net (its Liberty was measured with every bit
    written at once), and every output pin (all get the load)."""
    groups = cellg.sub("ff") + cellg.sub("latch")
    key = "next_state" if cellg.sub("ff") else "data_in"
    datas = [g.attrs[key] for g in groups]
    outs = [p.args[0] for p in cellg.sub("pin") if p.attrs.get("direction") == "output"]
    return {d: datas[0] for d in datas[1:]}, outs


# --------------------------------------------------------------------------
# delay re-check
# --------------------------------------------------------------------------
def edge_arc(cellg):
    for pin in cellg.sub("pin"):
        for t in pin.sub("timing"):
            if t.attrs.get("timing_type") in ("rising_edge", "falling_edge"):
                return pin.args[0], t
    raise AssertionError("no edge arc")


def point_of(t):
    """A point between indices: 30 % of the way in slew index 2..3, load 3..4."""
    g = t.one("cell_rise")
    xs, ys = g.floats("index_1")[0], g.floats("index_2")[0]
    x = xs[2] + 0.3 * (xs[3] - xs[2])
    y = ys[3] + 0.3 * (ys[4] - ys[3])
    return x, y


def simulate_edge(cell, kind, clk, data, out, slew_ns, load_pf) -> tuple[float, float]:
    """Clock-to-output and the output's 20-80 % rise time (output rising),
    in ns, measured with .meas."""
    vdd = CORNER.vdd
    tr = slew_ns / 0.6                       # 20-80 % slew -> full ramp
    alias, outs = bank(parse(LIB.read_text()).one("cell", cell))
    lines = header(cell, alias)
    lines += [f"CL{o} {o.lower()} 0 {load_pf}p" for o in outs if o != out and alias]
    c, d = clk.lower(), data.lower()
    # clk: pulse at 1 ns (stores 0), then the measured edge at 5 ns
    lines.append(f"VC {c} 0 PWL(0 0 1n 0 {1 + tr}n {vdd} 2n {vdd} {2 + tr}n 0 "
                 f"5n 0 {5 + tr}n {vdd} 9n {vdd} {9 + tr}n 0)")
    lines.append(f"VD {d} 0 PWL(0 0 3n 0 3.05n {vdd})")
    lines.append(f"CL {out.lower()} 0 {load_pf}p")
    lines += [".tran 1p 9n 0 2p",
              f".meas tran tcq trig v({c}) val={vdd / 2} rise=1 td=4.5n "
              f"targ v({out.lower()}) val={vdd / 2} rise=1 td=4.5n",
              f".meas tran trise trig v({out.lower()}) val={0.2 * vdd} rise=1 td=4.5n "
              f"targ v({out.lower()}) val={0.8 * vdd} rise=1 td=4.5n", ".end"]
    res = spice("\n".join(lines) + "\n", f"{cell}_edge")
    assert "tcq" in res and "trise" in res, f"{cell}: no output rise measured; see {WORK}/{cell}_edge.log"
    assert res["tcq"] > 0, f"{cell}: output rose before the clock; see {WORK}/{cell}_edge.log"
    return res["tcq"] * 1e9, res["trise"] * 1e9


def edge_error(libtext: str, cell: str, group: str = "cell_rise") -> tuple[float, float, float]:
    """(relative error, simulated, table) of the cell's edge arc, output
    rising: its delay (``cell_rise``) or its transition (``rise_transition``),
    both from one simulation."""
    cg = parse(libtext).one("cell", cell)
    kind, clk, data = roles(cg)
    out, t = edge_arc(cg)
    x, y = point_of(t)
    g = t.one(group)
    table = bilinear(g.floats("index_1")[0], g.floats("index_2")[0], g.floats("values"), x, y)
    sim = _SIM.get(cell)
    if sim is None:
        sim = _SIM[cell] = simulate_edge(cell, kind, clk, data, out, x, y)
    v = sim[0] if group == "cell_rise" else sim[1]
    return abs(table - v) / abs(v), v, table


def delay_error(libtext: str, cell: str) -> tuple[float, float, float]:
    return edge_error(libtext, cell, "cell_rise")


_SIM: dict[str, tuple[float, float]] = {}


@pytest.mark.parametrize("cell", SEQ_CELLS)
def test_delay_between_indices(cell):
    err, sim, table = delay_error(LIB.read_text(), cell)
    print(f"{cell}: edge arc re-simulated {sim:.4f} ns, table {table:.4f} ns ({err:.1%})")
    assert within(table, sim, TOL), f"{cell}: simulated {sim:.4f} ns, table {table:.4f} ns ({err:.1%})"


def damaged(text: str, cell: str, whole: bool, group: str = "cell_rise") -> str:
    """Halve the edge arc's ``group`` table: the whole table, or only the
    entry with the largest weight at the re-check point."""
    lib = parse(text)
    cg = lib.one("cell", cell)
    out, t = edge_arc(cg)
    x, y = point_of(t)
    g = t.one(group)
    xs, ys = g.floats("index_1")[0], g.floats("index_2")[0]
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x)
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y)
    i += (x - xs[i]) / (xs[i + 1] - xs[i]) > 0.5
    j += (y - ys[j]) / (ys[j + 1] - ys[j]) > 0.5
    start = text.index(f'cell ("{cell}")')
    tstart = text.index(f'related_pin : "{t.attrs["related_pin"]}";\n', text.index(f'pin ("{out}")', start))
    cr = text.index(f"{group} (", tstart)
    vs = text.index("values(", cr)
    ve = text.index(");", vs)
    rows = re.findall(r'"([^"]*)"', text[vs:ve])
    new = []
    for r, row in enumerate(rows):
        vals = [float(v) for v in row.split(",")]
        for k in range(len(vals)):
            if whole or (r, k) == (i, j):
                vals[k] /= 2
        new.append('"' + ", ".join(repr(v) for v in vals) + '"')
    return text[:vs] + "values(" + ", ".join(new) + text[ve:]


@pytest.mark.parametrize("whole", [False, True], ids=["one_entry", "whole_table"])
@pytest.mark.parametrize("cell", SEQ_CELLS)
def test_damaged_delay_is_caught(cell, whole):
    text = LIB.read_text()
    bad = damaged(text, cell, whole)
    assert bad != text
    err, sim, table = delay_error(bad, cell)
    assert not within(table, sim, TOL), f"{cell}: halved delay not caught (sim {sim:.4f}, table {table:.4f})"


@pytest.mark.parametrize("cell", SEQ_CELLS)
def test_transition_between_indices(cell):
    """The edge arc's rise_transition at the same interior point, from the
    same simulation (output 20 % to 80 %)."""
    err, sim, table = edge_error(LIB.read_text(), cell, "rise_transition")
    print(f"{cell}: output rise time re-simulated {sim:.4f} ns, table {table:.4f} ns ({err:.1%})")
    assert within(table, sim, TOL), f"{cell}: simulated {sim:.4f} ns, table {table:.4f} ns ({err:.1%})"


@pytest.mark.parametrize("whole", [False, True], ids=["one_entry", "whole_table"])
@pytest.mark.parametrize("cell", SEQ_CELLS)
def test_damaged_transition_is_caught(cell, whole):
    text = LIB.read_text()
    bad = damaged(text, cell, whole, "rise_transition")
    assert bad != text
    err, sim, table = edge_error(bad, cell, "rise_transition")
    assert not within(table, sim, TOL), f"{cell}: halved transition not caught (sim {sim:.4f}, table {table:.4f})"


# --------------------------------------------------------------------------
# setup of every flop by a search of its own (bisection inside one ngspice
# run): data arrives soff before the clock edge's 50 % point; a candidate
# passes if Q crosses 50 % no later than 1.1 x its time with a generous
# 1.5 ns setup and ends at the new value; 12 halvings of -1..1.5 ns (0.6 ps)
# --------------------------------------------------------------------------
C_REL, C_ABS = 0.10, 0.004           # ns: the two searches' resolutions and more
CONSTRAINT_POINTS = [("fall_constraint", 1, 1), ("rise_constraint", 2, 2)]


def constraint_search(cell: str, clk: str, data: str, out: str, kind_: str, d_rising: bool,
                      slew_c: float, slew_d: float, lo: float = -1.0, hi: float = 1.5,
                      steps: int = 12) -> float:
    """The smallest offset (ns) that passes, found by bisection inside one
    ngspice run.  Setup: D makes its move (rising: 0 -> 1) ``off`` before the
    clock edge's 50 % point and Q must take the new value.  Hold: D at v well
    before the edge (Q goes from !v to v), then back to !v ``off`` after the
    edge (D rising back: v = 0), and Q must keep v.  Pass: Q crosses 50 %
    after the edge no later than 1.1 x its time at a 1.5 ns offset and ends
    at the value it must hold."""
    vdd = CORNER.vdd
    rc, rd = slew_c / 0.6, slew_d / 0.6
    tc, t50 = 5.0, 5.0 + rc / 2
    c, d, q = clk.lower(), data.lower(), out.lower()
    if kind_ == "setup_rising":
        v = int(d_rising)
        a, b = (1 - v) * vdd, v * vdd
        vd = f"0 {a} {{({t50}-off-{rd / 2})*1e-9}} {a} {{({t50}-off+{rd / 2})*1e-9}} {b}"
    else:
        v = 0 if d_rising else 1
        a, b = (1 - v) * vdd, v * vdd
        vd = (f"0 {a} 3n {a} 3.05n {b} {{({t50}+off-{rd / 2})*1e-9}} {b} "
              f"{{({t50}+off+{rd / 2})*1e-9}} {a}")
    edge = "rise" if v else "fall"
    meas = f"trig v({c}) val={vdd / 2} rise=2 targ v({q}) val={vdd / 2} {edge}=1 td=4.5n"
    lines = header(cell) + [
        ".param off=1",
        f"VC {c} 0 PWL(0 0 1n 0 {1 + rc}n {vdd} 2.5n {vdd} {2.5 + rc}n 0 {tc}n 0 {tc + rc}n {vdd} "
        f"9n {vdd} {9 + rc}n 0)",
        f"VD {d} 0 PWL({vd})", f"CL {q} 0 5f", ".control",
        "alterparam off=1.5", "reset", "tran 1p 9n 0 5p", f"meas tran tref {meas}",
        "set trefv = $&tref", f"set lo = {lo}", f"set hi = {hi}",
        f"repeat {steps}",
        "  let mid = ($lo + $hi) / 2", "  set midv = $&mid", "  alterparam off = $midv",
        "  reset", "  tran 1p 9n 0 5p", "  let tq = 1", f"  meas tran tq {meas}",
        f"  meas tran qend find v({q}) at=8.8n",
        f"  if tq <= 1.1 * $trefv & qend {'>' if v else '<'} {vdd / 2}",
        "    set hi = $midv", "  else", "    set lo = $midv", "  end",
        "end", "echo SEARCH_RESULT $hi", "quit", ".endc", ".end"]
    WORK.mkdir(parents=True, exist_ok=True)
    name = f"{cell}_{kind_}_{'rise' if d_rising else 'fall'}_{slew_c:g}_{slew_d:g}"
    cir = WORK / f"{name}.cir"
    cir.write_text("\n".join(lines) + "\n")
    r = ngspice.run(cir, WORK)
    (WORK / f"{name}.log").write_text(r.stdout + r.stderr)
    m = re.search(r"^SEARCH_RESULT\s+([-+0-9.eE]+)\s*$", r.stdout, re.M)
    assert m, f"{cell}: no {kind_} found; see {WORK}/{name}.log"
    x = float(m.group(1))
    assert lo < x < hi, f"{cell}: {kind_} search hit its bracket ({x} ns)"
    return x


FLOP_CELLS = [c for c in SEQ_CELLS if parse(LIB.read_text()).one("cell", c).sub("ff")
              and len(parse(LIB.read_text()).one("cell", c).sub("ff")) == 1]


def constraint_table(libtext: str, cell: str, group: str, i: int, j: int,
                kind_: str = "setup_rising") -> tuple[float, float, float]:
    """(table value, CLK slew, D slew) of the D pin's ``kind_`` ``group`` at [i][j]."""
    cg = parse(libtext).one("cell", cell)
    kind, clk, data = roles(cg)
    t = next(t for t in cg.one("pin", data).sub("timing")
             if t.attrs.get("timing_type") == kind_)
    g = t.one(group)
    return g.floats("values")[i][j], g.floats("index_1")[0][i], g.floats("index_2")[0][j]


_CONSTRAINT: dict[tuple, float] = {}


def constraint_errors(libtext: str, cell: str, kind_: str = "setup_rising") -> list[str]:
    cg = parse(libtext).one("cell", cell)
    kind, clk, data = roles(cg)
    out = next(p.args[0] for p in cg.sub("pin") if p.attrs.get("direction") == "output")
    bad = []
    for group, i, j in CONSTRAINT_POINTS:
        table, sc, sd = constraint_table(libtext, cell, group, i, j, kind_)
        key = (cell, kind_, group, i, j)
        if key not in _CONSTRAINT:
            _CONSTRAINT[key] = constraint_search(cell, clk, data, out, kind_,
                                            group == "rise_constraint", sc, sd)
        sim = _CONSTRAINT[key]
        print(f"{cell} {kind_} {group}[{i}][{j}]: searched {sim:.4f} ns, table {table:.4f} ns")
        if not within_abs(sim, table, C_REL, C_ABS):
            bad.append(f"{group}[{i}][{j}]: searched {sim:.4f} ns, table {table:.4f} ns")
    return bad


@pytest.mark.parametrize("kind_", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("cell", FLOP_CELLS)
def test_constraint_re_searched(cell, kind_):
    """Setup and hold with D falling (both slews 0.5 ns) and D rising (both 1.5 ns)."""
    assert constraint_errors(LIB.read_text(), cell, kind_) == []


def _constraint_damaged(text: str, cell: str, how: str, kind_: str = "setup_rising") -> str:
    """The cell's ``kind_`` tables: halved, or rise and fall swapped."""
    a = text.index(f'cell ("{cell}")')
    t0 = text.index(f'timing_type : "{kind_}";', a)
    t1 = text.index("timing ()", t0)
    block = text[t0:t1]
    if how == "halved":
        parts = block.split("values(")
        out = [parts[0]]
        for p in parts[1:]:
            body, rest = p.split(");", 1)
            rows = re.findall(r'"([^"]*)"', body)
            rows = ['"' + ", ".join(repr(float(v) / 2) for v in r.split(",")) + '"' for r in rows]
            out.append(", ".join(rows) + ");" + rest)
        block = "values(".join(out)
    else:
        block = block.replace("fall_constraint", "@@").replace("rise_constraint", "fall_constraint") \
            .replace("@@", "rise_constraint")
    return text[:t0] + block + text[t1:]


@pytest.mark.parametrize("how", ["halved", "swapped"])
@pytest.mark.parametrize("kind_", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("cell", FLOP_CELLS)
def test_damaged_constraint_is_caught(cell, kind_, how):
    text = LIB.read_text()
    bad = _constraint_damaged(text, cell, how, kind_)
    assert bad != text
    assert constraint_errors(bad, cell, kind_), f"{cell}: {how} {kind_} table not caught"


@pytest.mark.parametrize("cell", FLOP_CELLS)
def test_setup_given_as_hold_is_caught(cell):
    """The setup tables written where the hold tables belong."""
    text = LIB.read_text()
    a = text.index(f'cell ("{cell}")')
    s0 = text.index('timing_type : "setup_rising";', a)
    s1 = text.index("timing ()", s0)
    h0 = text.index('timing_type : "hold_rising";', a)
    h1 = text.index("}\n        }", h0)
    setup_tabs = text[s0:s1].split(";", 1)[1]
    bad = text[:h0] + 'timing_type : "hold_rising";' + setup_tabs.rstrip().rstrip("}").rstrip() \
        + text[h1:]
    assert bad != text
    assert constraint_errors(bad, cell, "hold_rising"), f"{cell}: setup given as hold not caught"


# --------------------------------------------------------------------------
# clock pin capacitance by an RC time constant
# --------------------------------------------------------------------------
R_OHM = 20e3


def rc_capacitance(cell: str, clk: str, data: str, dval: int,
                   alias: dict[str, str] | None = None) -> tuple[float, float]:
    """(rise, fall) capacitance in pF of the clock pin, data held at dval.
    The clock pin is driven through R from ideal steps; before the measured
    steps the clock pulses once with data at dval so the stored value equals
    the data (nothing else switches).  A library cell's bank aliases come
    from its Liberty; a kit cell gives none."""
    vdd = CORNER.vdd
    c, d = clk.lower(), data.lower()
    if alias is None and cell in CELLS:
        alias = bank(parse(LIB.read_text()).one("cell", cell))[0]
    lines = header(cell, alias)
    lines.append(f"VS src 0 PWL(0 0 1n 0 1.001n {vdd} 2n {vdd} 2.001n 0 "
                 f"4n 0 4.001n {vdd} 8n {vdd} 8.001n 0)")
    lines.append(f"RS src {c} {R_OHM:g}")
    lines.append(f"VD {d} 0 {dval * vdd:g}")
    lines += [".tran 1p 12n 0 2p",
              f".meas tran arise INTEG par('{vdd}-v({c})') FROM=4n TO=8n",
              f".meas tran afall INTEG v({c}) FROM=8n TO=12n", ".end"]
    res = spice("\n".join(lines) + "\n", f"{cell}_rc_{dval}")
    assert "arise" in res and "afall" in res, f"see {WORK}/{cell}_rc_{dval}.log"
    return (res["arise"] / (R_OHM * vdd) * 1e12, res["afall"] / (R_OHM * vdd) * 1e12)


@pytest.mark.parametrize("cell", SEQ_CELLS)
def test_clock_pin_capacitance_rc(cell):
    cg = parse(LIB.read_text()).one("cell", cell)
    kind, clk, data = roles(cg)
    pin = cg.one("pin", clk)
    assert pin.attrs["clock"] == "true"
    meas = [rc_capacitance(cell, clk, data, v) for v in (0, 1)]
    rise = sum(m[0] for m in meas) / 2
    fall = sum(m[1] for m in meas) / 2
    got = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    bad = {k: (v, float(pin.attrs[k])) for k, v in got.items()
           if not within(v, float(pin.attrs[k]), TOL)}
    print(f"{cell} {clk}: RC bench {got}; Liberty "
          f"{ {k: pin.attrs[k] for k in got} }")
    assert not bad, f"{cell} {clk}: RC bench vs Liberty (pF): {bad}"


KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"


def gate_pin(cell: str) -> float:
    """GATE capacitance (pF) on the RC bench: mean of rise and fall, data 0 and 1."""
    meas = [rc_capacitance(cell, "GATE", "D", v, alias={}) for v in (0, 1)]
    return float(np.mean([x for m in meas for x in m]))


def at_most(ours: float, kit: float) -> bool:
    return ours <= kit


def test_latch_gate_pin_at_most_the_kit_latch_on_the_same_bench():
    """cfglat_1's GATE against dlxtp_1's, both extracted by the same Magic
    flow and measured by the same RC bench (SPEC.md section 5: at most dlxtp_1's);
    the comparison refuses a value 1 % above the kit's and takes 1 % below."""
    from iris_weave.signoff import extract
    ext = extract.extract_kit(KIT_LATCH, ports=["D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q"],
                              workname="recheck_dlxtp_1")
    _NETLISTS[KIT_LATCH] = ext.pex
    ours, kit = gate_pin("cfglat_1"), gate_pin(KIT_LATCH)
    print(f"GATE on the RC bench: cfglat_1 {ours * 1e3:.3f} fF, dlxtp_1 {kit * 1e3:.3f} fF")
    assert at_most(ours, kit), (ours, kit)
    assert not at_most(kit * 1.01, kit) and at_most(kit * 0.99, kit)


# --------------------------------------------------------------------------
# combinational cells: a combinational arc between indices, an input pin's
# capacitance by the RC bench; side values from the Liberty function alone
# --------------------------------------------------------------------------
def comb_roles(cg):
    """(output, its function, three_state or None, input pins, first combinational arc)."""
    from iris_weave.charz.spec import evaluate    # the Liberty-syntax evaluator
    for pin in cg.sub("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        for t in pin.sub("timing"):
            if t.attrs.get("timing_type", "combinational") == "combinational":
                ins = [p.args[0] for p in cg.sub("pin") if p.attrs.get("direction") == "input"]
                return pin.args[0], pin.attrs["function"], pin.attrs.get("three_state"), ins, t
    raise AssertionError("no combinational arc")


def comb_side(func, ts, ins, rel):
    """Side values (binary order) under which func depends on rel, output driven."""
    import itertools
    from iris_weave.charz.spec import evaluate
    others = [p for p in ins if p != rel]
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        if ts and (evaluate(ts, {**side, rel: 0}) or evaluate(ts, {**side, rel: 1})):
            continue
        if evaluate(func, {**side, rel: 0}) != evaluate(func, {**side, rel: 1}):
            return side, evaluate(func, {**side, rel: 1}) == 1
    raise AssertionError(f"{rel} never controls {func}")


def simulate_comb(cell, rel, side, positive, out, slew_ns, load_pf) -> float:
    """rel -> out delay (output rising) in ns, by .meas."""
    vdd = CORNER.vdd
    tr = slew_ns / 0.6
    lines = header(cell)
    for p, v in side.items():
        lines.append(f"V{p} {p.lower()} 0 {v * vdd:g}")
    r = rel.lower()
    if positive:      # rel rises at 2 ns, output rises
        lines.append(f"VR {r} 0 PWL(0 0 2n 0 {2 + tr}n {vdd})")
        edge = "rise"
    else:             # rel falls at 2 ns, output rises
        lines.append(f"VR {r} 0 PWL(0 {vdd} 2n {vdd} {2 + tr}n 0)")
        edge = "fall"
    lines.append(f"CL {out.lower()} 0 {load_pf}p")
    lines += [".tran 1p 6n 0 2p",
              f".meas tran td trig v({r}) val={vdd / 2} {edge}=1 td=1.5n "
              f"targ v({out.lower()}) val={vdd / 2} rise=1 td=1.5n", ".end"]
    res = spice("\n".join(lines) + "\n", f"{cell}_comb_{rel}")
    assert "td" in res, f"{cell}: no output rise measured; see {WORK}/{cell}_comb_{rel}.log"
    return res["td"] * 1e9


@pytest.mark.parametrize("cell", COMB_CELLS)
def test_comb_delay_between_indices(cell):
    cg = parse(LIB.read_text()).one("cell", cell)
    out, func, ts, ins, t = comb_roles(cg)
    rel = t.attrs["related_pin"]
    side, positive = comb_side(func, ts, ins, rel)
    x, y = point_of(t)
    g = t.one("cell_rise")
    table = bilinear(g.floats("index_1")[0], g.floats("index_2")[0], g.floats("values"), x, y)
    sim = simulate_comb(cell, rel, side, positive, out, x, y)
    err = abs(table - sim) / sim
    print(f"{cell}: {rel}->{out} re-simulated {sim:.4f} ns, table {table:.4f} ns ({err:.1%})")
    assert within(table, sim, TOL), f"{cell}: simulated {sim:.4f} ns, table {table:.4f} ns ({err:.1%})"


def rc_capacitance_comb(cell: str, pin: str, sides: list[dict[str, int]]) -> list[tuple[float, float]]:
    """(rise, fall) pin capacitance in pF under each side state, from the
    charge through a resistor, every state a transient of one deck."""
    vdd = CORNER.vdd
    c = pin.lower()
    lines = header(cell)
    lines.append(f"VS src 0 PWL(0 0 4n 0 4.001n {vdd} 8n {vdd} 8.001n 0)")
    lines.append(f"RS src {c} {R_OHM:g}")
    others = sorted({p for sd in sides for p in sd})
    lines += [f"V{p} {p.lower()} 0 0" for p in others]
    lines.append(".control")
    for k, side in enumerate(sides):
        lines += [f"alter v{p.lower()} = {side.get(p, 0) * vdd:g}" for p in others]
        lines += ["tran 1p 12n 0 2p", f"let drop = {vdd} - v({c})",
                  f"meas tran arise{k} INTEG drop FROM=4n TO=8n",
                  f"meas tran afall{k} INTEG v({c}) FROM=8n TO=12n", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    res = spice("\n".join(lines) + "\n", f"{cell}_rc_{pin}")
    out = []
    for k in range(len(sides)):
        assert f"arise{k}" in res and f"afall{k}" in res, f"see {WORK}/{cell}_rc_{pin}.log"
        out.append((res[f"arise{k}"] / (R_OHM * vdd) * 1e12,
                    res[f"afall{k}"] / (R_OHM * vdd) * 1e12))
    return out


@pytest.mark.parametrize("cell", COMB_CELLS)
def test_comb_input_capacitance_rc(cell):
    """The first input pin.  The Liberty value is the mean over the states in
    which the pin toggles without moving the output (a transmission-gate
    tree loads a data pin more while its gate is on); the RC bench measures
    the pin in each of those states (their list from stimuli.quiet_toggle,
    the measurement its own) and compares the mean."""
    from iris_weave import cells as cellsrc
    from iris_weave.charz import stimuli
    from iris_weave.charz.spec import from_cell
    cg = parse(LIB.read_text()).one("cell", cell)
    out, func, ts, ins, t = comb_roles(cg)
    pin = ins[0]
    spec = from_cell(cellsrc.load(cell))
    sides = [{k: v for k, v in st.items() if k != pin}
             for _, _, st in stimuli.quiet_toggle(spec, pin, 0.1e-9)]
    assert sides, f"{cell} {pin}: no quiet state"
    rf = rc_capacitance_comb(cell, pin, sides)
    rise, fall = (float(np.mean([x[k] for x in rf])) for k in (0, 1))
    side = f"mean of {len(sides)} states"
    p = cg.one("pin", pin)
    got = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
    bad = {k: (v, float(p.attrs[k])) for k, v in got.items()
           if not within(v, float(p.attrs[k]), TOL)}
    print(f"{cell} {pin} (side {side}): RC bench {got}; Liberty { {k: p.attrs[k] for k in got} }")
    assert not bad, f"{cell} {pin}: RC bench vs Liberty (pF): {bad}"


@pytest.mark.parametrize("cell", PASS_CELLS)
def test_pass_pin_capacitances_rc(cell):
    """Every pin of a switch cell: the control with both tracks at 0, a track
    with the control at 0 (switch open) and the other track at 0."""
    cg = parse(LIB.read_text()).one("cell", cell)
    pins = [p for p in cg.sub("pin") if p.attrs.get("direction") in ("input", "inout")]
    names = [p.args[0] for p in pins]
    control = [p.args[0] for p in pins if p.attrs["direction"] == "input"]
    assert len(control) == 1 and len(names) == 3
    bad = {}
    for p in pins:
        pin = p.args[0]
        side = {q: 0 for q in names if q != pin}
        ((rise, fall),) = rc_capacitance_comb(cell, pin, [side])
        got = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": (rise + fall) / 2}
        print(f"{cell} {pin} (side {side}): RC bench {got}; Liberty "
              f"{ {k: p.attrs[k] for k in got} }")
        bad.update({f"{pin}.{k}": (v, float(p.attrs[k])) for k, v in got.items()
                    if not within(v, float(p.attrs[k]), TOL)})
    assert not bad, f"{cell}: RC bench vs Liberty (pF): {bad}"
