"""Functional check: the (extracted) transistor netlist against the Verilog model.

For one cell at one corner of ``tech.FUNCTION_CORNERS`` (SPEC.md section 1,
Corners; section 2, Function check):

1. ngspice bench.  Every input pin is driven through the kit's weakest
   buffer ``tech.WEAK_DRIVER`` (sky130_fd_sc_hd__buf_1, its subcircuit read
   from the kit's hd spice netlist ``tech.HD_SPICE`` at run time and written
   to the run folder), on the corner's supplies; the buffer's input is an
   ideal PWL source that moves linearly between rails in ``slew`` (0-100 %)
   starting at the step boundary.  No ideal source touches a pin: every
   deck is checked card by card (``check_drivers``) before ngspice starts,
   and a deck that fails is refused.  Each output carries ``load`` to
   ground; VPWR/VPB = corner vdd, VGND/VNB = 0, ``.temp`` = corner
   temperature, models from ``tech.SPICE_LIB`` at the corner's process
   section.  Every output is sampled ``sample_before``
   ahead of the next step boundary and read as 0 if below 10 % of vdd, 1 if
   above 90 % of vdd, else X (a fail: not a clean logic level).
2. The Verilog model runs under iverilog on the same steps (same period;
   sampled at the same instants).
3. Every checked (step, output) pair must agree and the model's value must
   be 0 or 1.  Any difference, any X from the circuit and any x/z from the
   model is a mismatch.

All files go to ``workdir`` (under build/).
"""
from __future__ import annotations

import functools
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iris_weave import tech
from iris_weave.jobs import slots
from iris_weave.charz import ngspice
from iris_weave import netlist as nlmod
from iris_weave.charz import vectors as vecmod
from iris_weave.netlist import NetlistError
from iris_weave.charz.vectors import VectorError

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
RAIL_FRACTION = 0.10     # output must be within 10 % of a rail


class FunctionalError(Exception):
    """A bench that cannot be built or run; the message names the file."""


@dataclass(frozen=True)
class Bench:
    period: float = 2e-9          # s per step
    slew: float = 50e-12          # s, 0-100 % linear input ramp
    load: float = 5e-15           # F on every output
    sample_before: float = 10e-12  # sample this long before the next step
    tmax: float = 10e-12          # ngspice max time step
    z_resistor: float = 100e3     # ohm from a tri-state output to vdd/2 (see run())


@dataclass
class Sample:
    step: int
    signal: str
    volts: float
    spice: str    # '0', '1' or 'X'
    model: str    # '0', '1', 'x', 'z'
    checked: bool


@dataclass
class Mismatch:
    step: int
    signal: str
    spice: str
    model: str
    volts: float
    note: str
    where: str

    def __str__(self) -> str:
        return (f"step {self.step} ({self.where}{': ' + self.note if self.note else ''}): "
                f"{self.signal} circuit={self.spice} ({self.volts:.3f} V) model={self.model}")


@dataclass
class Result:
    cell: str
    corner: str
    bench: Bench
    inputs: list[str]
    outputs: list[str]
    samples: list[Sample]
    mismatches: list[Mismatch]
    workdir: Path
    n_checked: int = 0
    notes: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return self.n_checked > 0 and not self.mismatches

    def summary(self) -> str:
        s = (f"{self.cell} @ {self.corner}: {'PASS' if self.passed else 'FAIL'} "
             f"({self.n_checked} checked samples, {len(self.mismatches)} mismatches)")
        for m in self.mismatches:
            s += "\n  " + str(m)
        return s


# --------------------------------------------------------------------------
# Verilog model
# --------------------------------------------------------------------------
def _strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def verilog_ports(path: Path, module: str) -> tuple[list[str], list[str], list[str]]:
    """(inputs, outputs, power pins) of ``module`` in ``path``, in port order."""
    try:
        text = _strip_comments(Path(path).read_text())
    except OSError as e:
        raise FunctionalError(f"{path}: cannot read Verilog model: {e}") from None
    m = re.search(r"\bmodule\s+" + re.escape(module) + r"\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;",
                  text, re.S)
    if not m:
        found = re.findall(r"\bmodule\s+(\w+)", text)
        raise FunctionalError(f"{path}: no module named '{module}' (found: {found or 'none'})")
    line = text.count("\n", 0, m.start()) + 1
    header = m.group(2)
    body = text[m.end():]
    endm = re.search(r"\bendmodule\b", body)
    body = body[:endm.start()] if endm else body
    dirs: dict[str, str] = {}
    order: list[str] = []
    # ANSI style in the header
    cur_dir = None
    for item in header.split(","):
        toks = re.sub(r"\[[^\]]*\]", " ", item).split()
        if not toks:
            continue
        if toks[0] in ("input", "output", "inout"):
            cur_dir = toks[0]
        name = toks[-1]
        order.append(name)
        if cur_dir:
            dirs[name] = cur_dir
    # non-ANSI declarations in the body
    for d, names in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for n in re.sub(r"\[[^\]]*\]|\b(wire|reg|logic|signed)\b", " ", names).split(","):
            n = n.strip()
            if n:
                dirs[n] = d
    for n in order:
        if n not in dirs:
            raise FunctionalError(f"{path}:{line}: port '{n}' of {module} has no direction")
        if "[" in header and re.search(r"\[[^\]]*\]\s*" + re.escape(n) + r"\b", header):
            raise FunctionalError(f"{path}:{line}: bus port '{n}' not supported")
    power = [n for n in order if n in POWER_PINS]
    ins = [n for n in order if dirs[n] == "input" and n not in POWER_PINS]
    outs = [n for n in order if dirs[n] == "output"]
    inouts = [n for n in order if dirs[n] == "inout" and n not in POWER_PINS]
    if inouts:
        raise FunctionalError(f"{path}:{line}: inout signal ports {inouts} not supported")
    if not outs:
        raise FunctionalError(f"{path}:{line}: module {module} has no output")
    return ins, outs, power


def run_model(verilog: Path, cell: str, vs: vecmod.VectorSet, inputs: list[str],
              outputs: list[str], power: list[str], bench: Bench, workdir: Path,
              extra_verilog: list[Path] = ()) -> list[dict[str, str]]:
    """Simulate the model with iverilog; value of every output at each sample."""
    ps = lambda t: int(round(t * 1e12))
    period, before = ps(bench.period), ps(bench.sample_before)
    if before < 1 or before >= period:
        raise FunctionalError("sample_before must be >= 1 ps and below the period")
    conns = [f".{p}({p})" for p in inputs + outputs]
    conns += [f".{p}(1'b{1 if POWER_PINS[p] == 'vdd' else 0})" for p in power]
    tb = ["`timescale 1ps/1ps", "module tb_functional;"]
    tb += [f"  reg {p};" for p in inputs] + [f"  wire {p};" for p in outputs]
    tb.append(f"  {cell} dut ({', '.join(conns)});")
    tb.append("  initial begin")
    for k, st in enumerate(vs.steps):
        tb.append("    " + " ".join(f"{p} = 1'b{st.values[p]};" for p in inputs))
        tb.append(f"    #{period - before};")
        tb.append(f'    $display("S {k} ' + " ".join("%b" for _ in outputs) + '", '
                  + ", ".join(outputs) + ");")
        tb.append(f"    #{before};")
    tb += ["    $finish;", "  end", "endmodule", ""]
    tbf = workdir / "tb_functional.v"
    tbf.write_text("\n".join(tb))
    vvp = workdir / "model.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_functional", str(tbf),
           str(verilog), *map(str, extra_verilog)]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode:
        raise FunctionalError(f"{verilog}: iverilog failed:\n{r.stdout}{r.stderr}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=workdir)
    (workdir / "model.log").write_text(r.stdout + r.stderr)
    got: dict[int, dict[str, str]] = {}
    for line in r.stdout.splitlines():
        t = line.split()
        if t and t[0] == "S":
            got[int(t[1])] = dict(zip(outputs, t[2:]))
    if r.returncode or len(got) != len(vs.steps):
        raise FunctionalError(f"{verilog}: vvp run incomplete (rc {r.returncode}, "
                              f"{len(got)}/{len(vs.steps)} samples); see {workdir/'model.log'}")
    return [got[k] for k in range(len(vs.steps))]


# --------------------------------------------------------------------------
# The weak driver on every input, and the deck check that proves it is there
# --------------------------------------------------------------------------
DRIVER_IN, DRIVER_OUT = "A", "X"      # sky130_fd_sc_hd__buf_1's input and output pins
DUT_CARD = "Xdut"                     # the cell's instance in every bench deck
IDEAL = "vieghfb"                     # card letters of ideal sources (independent,
                                      # controlled, behavioural)
_NODES = {"v": 2, "i": 2, "r": 2, "c": 2, "l": 2, "b": 2, "f": 2, "h": 2, "e": 4,
          "g": 4, "d": 2, "m": 4, "q": 3, "j": 3}


@functools.lru_cache(maxsize=None)
def _driver(path: str, name: str) -> tuple[str, tuple[str, ...]]:
    p = Path(path)
    if not p.is_file():
        raise FunctionalError(f"{p}: the kit's hd spice netlist is missing; the weak "
                              f"driver {name} (SPEC.md section 2, Function check) is read from it")
    try:
        text, sub = nlmod.subckt_text(nlmod.read(p), name)
    except NetlistError as e:
        raise FunctionalError(f"weak driver {name}: {e}") from None
    want = {DRIVER_IN, DRIVER_OUT, *POWER_PINS}
    if set(sub.ports) != want or len(sub.ports) != len(want):
        raise FunctionalError(f"{p}:{sub.lineno}: {name} has ports {sub.ports}; the bench "
                              f"connects {sorted(want)}")
    return text, tuple(sub.ports)


def driver_subckt() -> tuple[str, list[str]]:
    """Text and port order of ``tech.WEAK_DRIVER``, read from the kit's hd spice
    netlist (``tech.HD_SPICE``) where it lies; a missing file or subcircuit
    is a FunctionalError naming the file."""
    text, ports = _driver(str(tech.HD_SPICE), tech.WEAK_DRIVER)
    return text, list(ports)


def driver_card(pin: str, src: str, dst: str, ports: list[str]) -> str:
    """The instance of the weak driver from node ``src`` (the ideal source) to
    node ``dst`` (the cell's pin), on the bench supplies vdd and 0."""
    conn = {DRIVER_IN: src, DRIVER_OUT: dst, **{p: POWER_PINS[p] for p in POWER_PINS}}
    return f"XDRV_{pin} {' '.join(conn[p] for p in ports)} {tech.WEAK_DRIVER}"


@dataclass
class Card:
    line: int              # line of the deck (1-based)
    name: str
    kind: str              # first letter, lower case
    nodes: list[str]
    subckt: str | None     # X cards: the subcircuit instantiated
    value: str             # what follows the nodes (sources: the value)


def deck_cards(deck: str, where: str = "deck") -> list[Card]:
    """Every element card at the top level of ``deck`` (outside .subckt and
    .control blocks; '+' continuations joined).  A card of a kind the check
    does not know is an error naming the line (a check that cannot read a
    card cannot vouch for it)."""
    cards: list[Card] = []
    logical: list[tuple[int, str]] = []
    for i, raw in enumerate(deck.splitlines(), 1):
        st = raw.strip()
        if not st or st.startswith("*"):
            continue
        if st.startswith("+"):
            if not logical:
                raise FunctionalError(f"{where}:{i}: continuation with nothing to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + st[1:].strip())
        else:
            logical.append((i, st))
    block = None
    for i, st in logical:
        toks = st.split()
        key = toks[0].lower()
        if block:
            if key == block:
                block = None
            continue
        if key in (".subckt", ".control"):
            block = ".ends" if key == ".subckt" else ".endc"
            continue
        if key.startswith("."):
            continue
        kind = key[0]
        if kind == "x":
            pos = [t for t in toks[1:] if "=" not in t]
            if len(pos) < 2:
                raise FunctionalError(f"{where}:{i}: instance card without nodes: {st}")
            cards.append(Card(i, toks[0], kind, pos[:-1], pos[-1], ""))
        elif kind in _NODES:
            n = _NODES[kind]
            if len(toks) < n + 1:
                raise FunctionalError(f"{where}:{i}: card with fewer than {n} nodes: {st}")
            cards.append(Card(i, toks[0], kind, toks[1:1 + n], None, " ".join(toks[1 + n:])))
        else:
            raise FunctionalError(f"{where}:{i}: card of unknown kind '{toks[0]}'")
    return cards


def check_drivers(deck: str, dut_ports: list[str], inputs: list[str], vdd: float | None = None,
                  where: str = "deck") -> list[str]:
    """What is wrong with how ``deck`` drives the cell's ``inputs`` (empty: nothing).

    Every input pin's node (its place on the ``Xdut`` card, by ``dut_ports``)
    must carry the cell and exactly one ``tech.WEAK_DRIVER`` output and
    nothing else: no ideal source (V, I, E, G, F, H, B), no other element.
    The driver's supply pins sit on the cell's supply nodes (VPWR/VPB on the
    node of the cell's VPWR, VGND/VNB on 0), that supply node is an ideal
    source of ``vdd`` volts to 0 when ``vdd`` is given, and the driver's input
    is a node of its own fed by one ideal voltage source to 0."""
    cards = deck_cards(deck, where)
    probs: list[str] = []
    duts = [c for c in cards if c.name == DUT_CARD]
    if len(duts) != 1:
        return [f"{len(duts)} '{DUT_CARD}' cards (must be 1)"]
    dut = duts[0]
    if len(dut.nodes) != len(dut_ports):
        return [f"line {dut.line}: {DUT_CARD} has {len(dut.nodes)} nodes for "
                f"{len(dut_ports)} ports {dut_ports}"]
    node_of = dict(zip(dut_ports, dut.nodes))
    rail = {"vdd": node_of.get("VPWR", "vdd"), "0": "0"}
    for p in ("VPWR", "VPB", "VGND", "VNB"):
        if p in node_of and node_of[p] != rail[POWER_PINS[p]]:
            probs.append(f"cell supply {p} on node {node_of[p]}, not {rail[POWER_PINS[p]]}")
    if vdd is not None:
        sup = [c for c in cards if c.kind == "v" and c.nodes == [rail["vdd"], "0"]]
        vals = [nlmod.spice_number(c.value.split()[-1]) if c.value else None for c in sup]
        if len(sup) != 1 or vals[0] is None or abs(vals[0] - vdd) > 1e-9:
            probs.append(f"supply node {rail['vdd']}: needs one ideal source of {vdd:g} V to 0 "
                         f"(found {[c.name for c in sup]})")
    dports = driver_subckt()[1]
    dut_nodes = set(dut.nodes)
    for p in inputs:
        if p not in node_of:
            probs.append(f"input {p}: not a port of the cell ({' '.join(dut_ports)})")
            continue
        n = node_of[p]
        if n in rail.values():
            probs.append(f"input {p}: tied to the rail node {n}")
            continue
        on = [c for c in cards if c is not dut and n in c.nodes]
        drv = [c for c in on if c.kind == "x" and c.subckt == tech.WEAK_DRIVER
               and len(c.nodes) == len(dports) and dict(zip(dports, c.nodes))[DRIVER_OUT] == n]
        for c in on:
            if c in drv:
                continue
            what = "an ideal source" if c.kind in IDEAL else "an element"
            probs.append(f"input {p}: {c.name} ({what}, line {c.line}) on its node {n}")
        if len(drv) != 1:
            probs.append(f"input {p}: {len(drv)} {tech.WEAK_DRIVER} outputs on its node {n} "
                         "(must be 1)")
            continue
        conn = dict(zip(dports, drv[0].nodes))
        for q in POWER_PINS:
            if conn[q] != rail[POWER_PINS[q]]:
                probs.append(f"input {p}: driver {drv[0].name} has {q} on {conn[q]}, "
                             f"not the cell's {rail[POWER_PINS[q]]}")
        src = conn[DRIVER_IN]
        if src in dut_nodes or src in rail.values():
            probs.append(f"input {p}: driver {drv[0].name}'s input {src} is a cell or rail node")
            continue
        feed = [c for c in cards if src in c.nodes and c is not drv[0]]
        if len(feed) != 1 or feed[0].kind != "v" or sorted(feed[0].nodes) != sorted([src, "0"]):
            probs.append(f"input {p}: driver {drv[0].name}'s input {src} must be fed by one "
                         f"ideal voltage source to 0 (found {[c.name for c in feed]})")
    return probs


# --------------------------------------------------------------------------
# ngspice bench
# --------------------------------------------------------------------------
def _pwl(values: list[int], vdd: float, bench: Bench) -> str:
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * bench.period
            pts.append((t0, values[k - 1] * vdd))
            pts.append((t0 + bench.slew, values[k] * vdd))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


# A combinational bench is cut into transients of at most this many steps
# (2 ns each, about 1 us).  Cause: in one 8.2 us transient (rmux8_2's 4096-step
# exhaustive table) ngspice stopped at 3.832 us with "timestep too small"
# (1.25e-23 s, below the double-precision spacing of the absolute time there);
# the same 100 steps pass when started at t = 0 and stop at the same instant
# when preceded by 3.7 us of quiet inputs.  Each later part starts with the
# previous part's last step (not sampled), so every step keeps its transition.
# Sequential vector sets carry state from step to step and are never cut.
MAX_RUN_STEPS = 512


def _parts(n: int, max_steps: int | None) -> list[tuple[int, int]]:
    """[start, stop) step ranges of the transients for ``n`` steps."""
    if not max_steps or n <= max_steps:
        return [(0, n)]
    return [(i, min(i + max_steps, n)) for i in range(0, n, max_steps)]


def run_spice(netlist: Path, cell: str, subckt: str | None, vs: vecmod.VectorSet,
              inputs: list[str], outputs: list[str], corner: tech.Corner, bench: Bench,
              workdir: Path, tristate: tuple[str, ...] = (),
              max_steps: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Simulate; returns (times, volts[n_outputs, n_steps]) at the sample instants
    (times from the start of the whole set).  ``max_steps``: cut the set into
    transients of at most that many steps (combinational cells only, see
    MAX_RUN_STEPS); each part runs in workdir/partNN."""
    nl = nlmod.read(netlist)
    name = subckt or cell
    text, sub = nlmod.subckt_text(nl, name, ports_if_flat=inputs + outputs + list(POWER_PINS))
    where = f"{netlist}:{sub.lineno}"
    known = set(inputs) | set(outputs) | set(POWER_PINS)
    for p in inputs + outputs:
        if p not in sub.ports:
            raise NetlistError(f"{where}: subckt {name} has no port '{p}' "
                               f"(ports: {' '.join(sub.ports)})")
    for p in sub.ports:
        if p not in known:
            raise NetlistError(f"{where}: port '{p}' of subckt {name} is neither a model pin "
                               f"nor a power pin (pins: {' '.join(sorted(known))})")
    if re.search(rf"^\.subckt\s+{re.escape(tech.WEAK_DRIVER)}\s", text, re.M | re.I):
        raise FunctionalError(f"{where}: the netlist defines {tech.WEAK_DRIVER} itself; the "
                              f"bench's driver is the kit's ({tech.HD_SPICE})")
    (workdir / "dut.spice").write_text(text)
    (workdir / "driver.spice").write_text(driver_subckt()[0])
    n = len(vs.steps)
    parts = _parts(n, max_steps)
    volts = np.zeros((len(outputs), n))
    for k, (a, b) in enumerate(parts):
        lead = 1 if a else 0                       # the previous step, not sampled
        values = [s.values for s in vs.steps[a - lead:b]]
        wd = workdir if len(parts) == 1 else workdir / f"part{k:02d}"
        wd.mkdir(parents=True, exist_ok=True)
        v = _transient(workdir / "dut.spice", name, sub.ports, values, inputs, outputs,
                       corner, bench, wd, tristate, f"{cell} steps {a}-{b - 1}")
        volts[:, a:b] = v[:, lead:]
    ts = (np.arange(n) + 1) * bench.period - bench.sample_before
    return ts, volts


def bench_deck(dut: Path, driver: Path, name: str, ports: list[str],
               values: list[dict[str, int]], inputs: list[str], outputs: list[str],
               corner: tech.Corner, bench: Bench, tristate: tuple[str, ...], out: Path,
               what: str) -> str:
    """The transient deck: the cell ``name`` (from ``dut``) with every input
    behind the weak driver (from ``driver``) fed by its ideal PWL source
    (node s_<pin>; the pin's node is n_<pin>), every output loaded, the
    outputs written to ``out``."""
    vdd = corner.vdd
    tstop = len(values) * bench.period
    node = lambda p: POWER_PINS[p] if p in POWER_PINS else f"n_{p}"
    dports = driver_subckt()[1]
    deck = [f"* functional bench {what} @ {corner.name}",
            f"* every input through {tech.WEAK_DRIVER} (SPEC.md section 2, Function check)",
            f'.lib "{tech.SPICE_LIB}" {corner.process}',
            f'.include "{driver}"',
            f'.include "{dut}"',
            f".temp {corner.temp:g}",
            f"Vvdd vdd 0 {vdd:g}",
            f"{DUT_CARD} {' '.join(node(p) for p in ports)} {name}"]
    for p in inputs:
        deck.append(f"V_{p} s_{p} 0 PWL({_pwl([s[p] for s in values], vdd, bench)})")
        deck.append(driver_card(p, f"s_{p}", f"n_{p}", dports))
    for p in outputs:
        deck.append(f"C_{p} n_{p} 0 {bench.load:g}")
    if tristate:
        deck.append(f"Vhalf vhalf 0 {vdd / 2:g}")
    for p in tristate:
        deck.append(f"R_Z_{p} n_{p} vhalf {bench.z_resistor:g}")
    deck += [f".tran {bench.tmax:g} {tstop:g} 0 {bench.tmax:g}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", "run",
             f"wrdata {out} " + " ".join(f"v(n_{p})" for p in outputs),
             "quit", ".endc", ".end", ""]
    return "\n".join(deck)


def _transient(dut: Path, name: str, ports: list[str], values: list[dict[str, int]],
               inputs: list[str], outputs: list[str], corner: tech.Corner, bench: Bench,
               workdir: Path, tristate: tuple[str, ...], what: str) -> np.ndarray:
    """One ngspice transient over ``values`` (one dict per step); volts[n_outputs,
    n_steps] at each step's sample instant.  The deck is refused (FunctionalError
    naming it) unless ``check_drivers`` finds every input on its weak driver."""
    n = len(values)
    tstop = n * bench.period
    out = workdir / "spice_out.txt"
    cir = workdir / "bench.cir"
    deck = bench_deck(dut, dut.parent / "driver.spice", name, ports, values, inputs, outputs,
                      corner, bench, tristate, out, what)
    cir.write_text(deck)
    probs = check_drivers(deck, ports, inputs, corner.vdd, str(cir))
    if probs:
        raise FunctionalError(f"{cir}: an input is not driven through {tech.WEAK_DRIVER} "
                              "(SPEC.md section 2, Function check):\n  " + "\n  ".join(probs))
    if out.exists():
        out.unlink()
    r = ngspice.run(cir, workdir)
    log = workdir / "ngspice.log"
    log.write_text(r.stdout + r.stderr)
    errs = [l for l in (r.stdout + r.stderr).splitlines()
            if re.search(r"\berror\b|no such|unknown subckt|could not find", l, re.I)
            and "warning" not in l.lower()]
    if r.returncode or not out.exists() or errs:
        raise FunctionalError(f"{cir}: ngspice failed (rc {r.returncode}); see {log}\n"
                              + "\n".join(errs[:10]))
    data = np.loadtxt(out, skiprows=1)
    t = data[:, 0]
    if t[-1] < tstop * 0.999:
        raise FunctionalError(f"{cir}: transient stopped at {t[-1]:.3g} s of {tstop:.3g} s; "
                              f"see {log}")
    ts = (np.arange(n) + 1) * bench.period - bench.sample_before
    return np.array([np.interp(ts, t, data[:, 1 + j]) for j in range(len(outputs))])


def logic(v: float, vdd: float, tristate: bool = False) -> str:
    """0/1 if within RAIL_FRACTION of a rail (which implies the vdd/2 side), else X.
    A tri-state output (pulled to vdd/2 through ``Bench.z_resistor``) reads Z
    when within RAIL_FRACTION * vdd of vdd/2: neither side drives it."""
    if tristate and abs(v - vdd / 2) <= RAIL_FRACTION * vdd:
        return "Z"
    if v <= RAIL_FRACTION * vdd:
        return "0"
    if v >= (1 - RAIL_FRACTION) * vdd:
        return "1"
    return "X"


def resolve_corner(corner: str | tech.Corner) -> tech.Corner:
    """A corner of ``tech.FUNCTION_CORNERS`` (SPEC.md section 1) by name; an
    unknown name is a FunctionalError naming it and the known ones."""
    if isinstance(corner, tech.Corner):
        return corner
    try:
        return tech.corner(corner)
    except ValueError as e:
        raise FunctionalError(f"function check: {e}") from None


def run(netlist: str | Path, cell: str, verilog: str | Path, vectors: dict | list | str | Path,
        corner: str | tech.Corner, workdir: str | Path, *, bench: Bench = Bench(),
        subckt: str | None = None, tristate: tuple[str, ...] | list[str] = (),
        combinational: bool = False) -> Result:
    """Compare the netlist of ``cell`` with its Verilog model on ``vectors``.

    netlist  SPICE file holding ``.subckt <subckt or cell> ports...`` (or a flat
             Magic extraction); may hold other subckts (e.g. the kit library).
    verilog  file with ``module <cell>``; power ports, if present, are tied.
    vectors  a vector-set dict / list of steps, or a path to its JSON.
    corner   a corner of tech.FUNCTION_CORNERS (name or tech.Corner).
    subckt   subckt name in the netlist if it differs from the module name.
    tristate outputs that may float: each is tied to vdd/2 through
             ``bench.z_resistor``; the circuit reads Z near vdd/2 and must
             agree with the model's z (and drive 0/1 where the model does).
    combinational  the outputs depend on the present inputs only: a set longer
             than MAX_RUN_STEPS runs as several shorter transients.
    """
    netlist, verilog = Path(netlist).resolve(), Path(verilog).resolve()
    workdir = Path(workdir).resolve()
    corner = resolve_corner(corner)
    if not netlist.is_file():
        raise NetlistError(f"{netlist}: netlist not found")
    workdir.mkdir(parents=True, exist_ok=True)
    if isinstance(vectors, (str, Path)):
        vectors = vecmod.load(vectors)
    inputs, outputs, power = verilog_ports(verilog, cell)
    tristate = tuple(tristate)
    for o in tristate:
        if o not in outputs:
            raise FunctionalError(f"{verilog}: tri-state output {o} is not an output of {cell}")
    vs = vecmod.normalise(vectors, inputs)
    model = run_model(verilog, cell, vs, inputs, outputs, power, bench, workdir)
    _, volts = run_spice(netlist, cell, subckt, vs, inputs, outputs, corner, bench, workdir,
                         tristate, MAX_RUN_STEPS if combinational else None)
    samples, mism = [], []
    for k, st in enumerate(vs.steps):
        for j, o in enumerate(outputs):
            v = float(volts[j, k])
            sp, md = logic(v, corner.vdd, o in tristate), model[k][o]
            samples.append(Sample(k, o, v, sp, md, st.check))
            ok_model = md in ("0", "1") or (md == "z" and o in tristate)
            if st.check and (sp == "X" or not ok_model or sp != md.upper()):
                mism.append(Mismatch(k, o, sp, md, v, st.note, st.where))
    res = Result(cell, corner.name, bench, inputs, outputs, samples, mism, workdir,
                 n_checked=sum(s.checked for s in samples))
    (workdir / "result.txt").write_text(res.summary() + "\n")
    return res


# --------------------------------------------------------------------------
# Many cells x corners
# --------------------------------------------------------------------------
@dataclass
class Job:
    netlist: Path
    cell: str
    verilog: Path
    vectors: object
    corner: str
    subckt: str | None = None


def run_many(jobs: list[Job], workroot: str | Path, *, bench: Bench = Bench(),
             workers: int | None = None) -> list[Result | Exception]:
    """Run jobs in parallel (jobs.slots() workers by default; each ngspice
    runs single-threaded).  Results in job order; a job that raised gives
    its exception in its place."""
    workroot = Path(workroot)
    workers = max(1, min(workers or slots(), len(jobs) or 1))

    def one(job: Job):
        wd = workroot / job.cell / job.corner
        try:
            return run(job.netlist, job.cell, job.verilog, job.vectors, job.corner, wd,
                       bench=bench, subckt=job.subckt)
        except (FunctionalError, NetlistError, VectorError) as e:
            return e

    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(one, jobs))


def tools_available() -> list[str]:
    """Names of missing executables (empty if the bench can run)."""
    return [t for t in ("ngspice", "iverilog", "vvp") if shutil.which(t) is None]
