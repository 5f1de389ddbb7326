"""Critical charge (Qcrit) of every storage node: the soft-error strike bench.

    python -m iris_weave.charz.ser [-j N] [--cells ...] [--corners ...]

Strike model (eq. (2) of the soft-error study in shared/references):
``I(t) = I_peak [exp(-t/TAU_A) - exp(-t/TAU_B)]``, ngspice's
``EXP(0 I_peak td TAU_B td TAU_A)`` current source between the struck node
and ground, pulling a node that holds 1 down and pushing a node that holds 0
up (the stored value is read from the unstruck run at the strike time).

Bench (flopbench conditions: 2 ns clock, 100 ps slew, 9 fF on Q), on the
Magic C-extracted netlist, flattened so the sources reach internal nets:

* Clock: low for PERIOD/2 = 1 ns from t=0, then high for ``Dut.high`` and low
  for 1 ns again (50 % points, ``fb.RAMP`` ramps).  ``Dut.high`` is the flop
  bench's PERIOD/2 = 1 ns, unless the cell's definition.json states
  ``liberty.clock_hold_ns`` (its clocked output stage needs the clock active
  that long after an edge, as sdynff_1's 1.0 ns) and clock_hold +
  STRIKE_DELAY is longer: then the clock stays high that long (sdynff_1:
  1.25 ns high, a 2.25 ns period).  Clock rule: high = max(PERIOD/2,
  clock_hold + STRIKE_DELAY), low = PERIOD/2.  The cell's output has its
  clock_hold to settle after the edge and the bench's usual STRIKE_DELAY of
  margin before the falling edge, as before any strike.  The low phase (the
  CLK=0 strike-to-sample window) is the same for every cell; cells without
  clock_hold and the kit cells keep exactly the 2 ns flop bench.
* D is held at the stored value ``data`` from t=0; clock edges 0 and 1 store
  it (Q must sit at the data rail when the strike starts).
* Strike points (``td``): ``STRIKE_DELAY`` after the clock's rising edge 1
  (phase CLK=1) and after its falling edge (phase CLK=0).  Flops are struck in
  both phases, latches (transparent while GATE=1) only while GATE=0.
* Criterion: Q is wrong (on the other side of vdd/2) at the 50 % point of the
  next rising clock edge, i.e. when a downstream flop next samples it.
  ``data`` = 1 gives the 1-to-0 flip of Q, ``data`` = 0 the 0-to-1 flip.
* I_peak is bisected geometrically between the charges Q_MIN and Q_MAX until
  hi/lo <= 1 + resolution (1 %); hi (the smallest flipping pulse) is reported.
  Qcrit is eq. (3): the charge delivered from the strike to the flipping time
  t_f (Q's 50 % crossing); the whole pulse I_peak (TAU_A - TAU_B) is kept too.

Every case of one cell at one corner runs as one ngspice deck per bisection
round (a point per case: ``alterparam``, ``reset``, ``tran``, ``wrdata``).

Kit cells (dfxtp_1, dlxtp_1) carry no storage labels: their storage nodes are
found by topology (``storage_by_topology``) in the kit's SPICE netlist, and
the same net names are looked up in the Magic extraction of the kit GDS.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iris_weave import cells as cellsrc
from iris_weave import paths, tech
from iris_weave.jobs import cpus
from iris_weave.charz import flopbench as fb
from iris_weave.charz import ngspice

TAU_A = 200e-12          # collection time constant (eq. 2)
TAU_B = 10e-12           # ion-track establishment time constant (eq. 2)
Q_MIN, Q_MAX = 0.01e-15, 100e-15   # search range of the whole pulse charge
RESOLUTION = 0.01        # bisection stops at hi/lo <= 1 + RESOLUTION
STRIKE_DELAY = 0.25e-9   # strike this long after the clock's 50 % crossing
LOW = fb.PERIOD / 2      # clock-low time of every bench (the high time: bench_high)
KIT_FLOP = fb.KIT_FLOP
KIT_LATCH = "sky130_fd_sc_hd__dlxtp_1"
KIT_OF = {"flop": KIT_FLOP, "latch": KIT_LATCH}
DRAFTS = paths.DRAFTS
REPORT_JSON = paths.ROOT / "reports" / "qcrit.json"
REPORT_MD = paths.ROOT / "reports" / "qcrit.md"
SUPPLIES = {"VPWR", "VPB", "VGND", "VNB"}
CLOCK_PINS = ("CLK", "GATE")


class SerError(fb.BenchError):
    pass


def pulse_charge(ipeak: float, t: float = math.inf) -> float:
    """Charge of the eq. (2) pulse from its start to t (inf: the whole pulse)."""
    ea = 0.0 if math.isinf(t) else math.exp(-t / TAU_A)
    eb = 0.0 if math.isinf(t) else math.exp(-t / TAU_B)
    return ipeak * (TAU_A * (1 - ea) - TAU_B * (1 - eb))


def ipeak_of(q: float) -> float:
    return q / (TAU_A - TAU_B)


# --------------------------------------------------------------------------
# Netlists and storage nodes
# --------------------------------------------------------------------------
def devices(text: str, cell: str | None = None) -> list[list[str]]:
    """[name, d, g, s, b, model, params...] of every X card (of ``.subckt cell``)."""
    text = re.sub(r"\n\+", " ", text)
    if cell:
        m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise SerError(f"no .subckt {cell}")
        text = m.group(0)
    return [ln.split() for ln in text.splitlines() if ln[:1].upper() == "X"]


def storage_by_topology(devs: list[list[str]]) -> list[str]:
    """Nets of the inverter loops: N drives a static inverter N -> NB, and a
    device gated by NB sits on a channel path (at most 3 devices, no supply
    crossed) that reaches N.  Both N and NB are storage nodes."""
    chan: dict[str, list[list[str]]] = {}
    for d in devs:
        for n in (d[1], d[3]):
            chan.setdefault(n, []).append(d)
    invs = set()
    for d in devs:
        g, ends = d[2], {d[1], d[3]}
        for e in devs:
            if e is d or e[2] != g or "nfet" not in d[5] or "pfet" not in e[5]:
                continue
            out = (ends - {"VGND"}) & ({e[1], e[3]} - {"VPWR"})
            if "VGND" in ends and "VPWR" in {e[1], e[3]} and len(out) == 1:
                invs.add((g, out.pop()))
    found = set()
    for n, nb in invs:
        frontier, seen = {n}, {n}
        for _ in range(3):
            nxt = set()
            for net in frontier:
                for d in chan.get(net, []):
                    if d[2] == nb:
                        found.update((n, nb))
                    other = d[3] if d[1] == net else d[1]
                    if other not in SUPPLIES and other not in seen:
                        seen.add(other)
                        nxt.add(other)
            frontier = nxt
    return sorted(found)


def keeper_devices(devs: list[list[str]], storage: list[str]) -> list[str]:
    """Two-device stacks from a storage node to a supply with one device gated
    by another storage node (the clocked feedback of a latch)."""
    st = set(storage)
    chan: dict[str, list[list[str]]] = {}
    for d in devs:
        for n in (d[1], d[3]):
            chan.setdefault(n, []).append(d)
    out = []
    for n in storage:
        for a in chan.get(n, []):
            mid = a[3] if a[1] == n else a[1]
            if mid in SUPPLIES or mid in st or len(chan.get(mid, [])) != 2:
                continue
            b = next(d for d in chan[mid] if d is not a)
            if {b[1], b[3]} - {mid} <= SUPPLIES and (a[2] in st or b[2] in st):
                out += [a[0], b[0]]
    return sorted(set(out))


def weaken(text: str, names: list[str], factor: float = 0.5) -> str:
    """Planted fault: the named devices get the multiplier ``m=factor``."""
    names = set(names)
    lines = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0] in names:
            ln = f"{ln} m={factor:g}"
        lines.append(ln)
    return "\n".join(lines) + "\n"


@dataclass
class Dut:
    name: str
    function: str            # flop | latch
    clock: str               # CLK | GATE
    pex: Path
    nodes: list[str]
    how: str                 # where the storage nodes come from
    bits: list[tuple[str, str]] = field(default_factory=lambda: [("D", "Q")])
    # a multi-bit cell (bank): every data pin takes the same value; a node
    # belongs to the bit of its trailing number (L3 -> Q3)
    clock_hold: float = 0.0  # s: definition.json liberty.clock_hold_ns (kit cells: 0)

    # clock of this cell's bench (module text: the clock rule)
    @property
    def high(self) -> float:
        """Clock active (high) time, 50 % to 50 %."""
        return bench_high(self.clock_hold)

    @property
    def period(self) -> float:
        return self.high + LOW

    def edge(self, k: int) -> float:
        """50 % crossing of the k-th rising clock edge."""
        return LOW + k * self.period + fb.RAMP / 2

    def strike_time(self, phase: int) -> float:
        """Strike start: STRIKE_DELAY after rising edge 1 (phase 1) or after the
        falling edge that follows it (phase 0)."""
        return self.edge(1) + (0 if phase else self.high) + STRIKE_DELAY

    @property
    def sample(self) -> float:
        """When Q is judged: the 50 % point of the next rising edge (edge 2)."""
        return self.edge(2)

    @property
    def tstop(self) -> float:
        return self.sample + 0.05e-9

    def clock_source(self, vdd: float) -> str:
        r = fb.RAMP
        return (f"Vclk {self.clock} 0 PULSE(0 {vdd} {LOW:.6g} {r:.6g} {r:.6g} "
                f"{self.high - r:.6g} {self.period:.6g})")

    def output(self, node: str) -> str:
        """The output pin a strike at ``node`` can flip."""
        if len(self.bits) == 1:
            return self.bits[0][1]
        m = re.search(r"(\d+)$", node)
        if not m or int(m.group(1)) >= len(self.bits):
            raise SerError(f"{self.name}: storage node {node} names no bit (a bank's storage "
                           f"nodes end with their bit number, 0..{len(self.bits) - 1})")
        return self.bits[int(m.group(1))][1]


def bench_high(clock_hold: float) -> float:
    """The clock rule: the bench's clock-high time for a cell that states
    ``clock_hold`` (0: none) -- PERIOD/2, or clock_hold + STRIKE_DELAY when longer."""
    return max(fb.PERIOD / 2, clock_hold + STRIKE_DELAY)


def clock_hold_of(name: str) -> float:
    """The cell's stated clock_hold in seconds, as the characteriser reads it
    (spec.from_cell: liberty.clock_hold_ns; 0 when absent; the kit cells state none)."""
    if name.startswith("sky130_fd_sc_hd__"):
        return 0.0
    from iris_weave.charz.spec import SpecError, from_cell
    try:
        return from_cell(cellsrc.load_any(name)).clock_hold
    except (cellsrc.CellSourceError, SpecError) as e:
        raise SerError(str(e)) from None


def storage_cells() -> list[str]:
    """Every cell of cells/ and drafts/ whose definition.json lists storage_nodes."""
    out = {}
    for root in (DRAFTS, paths.CELLS):        # cells/ wins over drafts/
        for p in sorted(root.glob("*/definition.json")):
            d = json.loads(p.read_text())
            if d.get("storage_nodes"):
                out[p.parent.name] = root.name
    return sorted(out)


def _own_extraction(cell: cellsrc.Cell) -> Path:
    """Layout and Magic C extraction into build/signoff/ser_<cell>/ (no sign-off),
    done afresh on every call: a netlist left from an earlier version of the
    cell's sources must never be struck (it was: sdynff_1's ss rows once came
    from its pre-change layout)."""
    from iris_weave import flow
    from iris_weave.signoff import extract
    with paths.lock(f"ser_{cell.name}"):
        gds = flow.build_layout(cell, paths.BUILD / "ser" / f"{cell.name}.gds")
        ext = extract.extract(gds, cell.name, ports=list(cell.pins) + list(cell.power_pins),
                              workname=f"ser_{cell.name}")
        # this process's own copy: another process may extract the cell again
        snap = paths.BUILD / "ser" / "netlists" / f"{cell.name}.{os.getpid()}.pex.spice"
        snap.parent.mkdir(parents=True, exist_ok=True)
        snap.write_text(Path(ext.pex).read_text())
    return snap


def kit_storage(cell: str) -> list[str]:
    return storage_by_topology(devices(tech.HD_SPICE.read_text(), cell))


def dut(name: str) -> Dut:
    if name.startswith("sky130_fd_sc_hd__"):
        d = fb.pex_dut(name)          # the kit GDS through the same Magic flow
        nodes = kit_storage(name)
        have = {n for dv in devices(d.netlist.read_text()) for n in dv[1:5]}
        missing = [n for n in nodes if n not in have]
        if not nodes or missing:
            raise SerError(f"{name}: storage nets {nodes} by topology; not in {d.netlist}: {missing}")
        fn = "latch" if "GATE" in d.ports else "flop"
        return Dut(name, fn, "GATE" if fn == "latch" else "CLK", d.netlist, nodes,
                   "topology of the kit SPICE netlist")
    try:
        cell = cellsrc.load_any(name)
    except cellsrc.CellSourceError as e:
        raise SerError(str(e)) from None
    clock = next(p for p in CLOCK_PINS if p in cell.pins)
    d = Dut(name, cell.function, clock, _own_extraction(cell), list(cell.storage),
            "definition.json (labelled in the layout)", clock_hold=clock_hold_of(name))
    if cell.bits:
        d.bits = [tuple(b) for b in cell.bits]
        for n in d.nodes:
            d.output(n)                 # every node names its bit
    return d


# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------
def _net(n: str) -> str:
    return n.replace("#", "_h")


def flat_text(pex: Path, cell: str, keeper_m: float | None = None) -> str:
    """The cell's devices and capacitors at top level (nets keep their names,
    '#' -> '_h'); ``keeper_m`` weakens the feedback stacks."""
    text = re.sub(r"\n\+", " ", pex.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise SerError(f"{pex}: no .subckt {cell}")
    body = m.group(1)
    if keeper_m is not None:
        devs = devices(body)
        st = storage_by_topology(devs)
        body = weaken(body, keeper_devices(devs, st), keeper_m)
    return _net(body)


@dataclass
class Case:
    node: str
    phase: int               # clock level during the strike
    data: int                # stored value (Q before the strike)
    sign: float = 1.0        # +1 pulls the node down (it holds 1), -1 pushes it up
    lo: float = Q_MIN        # largest charge seen not to flip
    hi: float = Q_MAX        # smallest charge seen to flip
    tf: float | None = None  # flipping time at hi
    status: str = "open"     # open | done | none (no flip up to Q_MAX) | below (flips at Q_MIN)
    why: str = ""            # status error: the unstruck bench did not hold the data

    @property
    def key(self) -> str:
        return f"{self.node}/CLK={self.phase}/{'1-to-0' if self.data else '0-to-1'}"


def deck(dut: Dut, corner: tech.Corner, keeper_m: float | None = None) -> str:
    """The circuit (no .control): sources take their values from .param."""
    nodes = [_net(n) for n in dut.nodes]
    vdd = corner.vdd
    L = [f"* ser bench {dut.name} {corner.name}", f".lib {tech.SPICE_LIB} {corner.process}",
         flat_text(dut.pex, dut.name, keeper_m),
         ".param dv=0 td=1n " + " ".join(f"ip{k}=0" for k in range(len(nodes))),
         f".temp {corner.temp}", ".option method=gear",
         f"Vpwr VPWR 0 {vdd}", f"Vpb VPB 0 {vdd}", "Vgnd VGND 0 0", "Vnb VNB 0 0",
         dut.clock_source(vdd),
         ]
    for d, q in dut.bits:
        L += [f"V{d} {d} 0 {{dv}}", f"Cload{q} {q} 0 {fb.LOAD:.6g}"]
    L += [f"Istrike{k} {n} 0 EXP(0 {{ip{k}}} {{td}} {TAU_B:g} {{td}} {TAU_A:g})"
          for k, n in enumerate(nodes)]
    return "\n".join(L + [".end", ""])


class Session:
    """One ngspice process in pipe mode (``ngspice.Session``): the models
    load once, then every transient is a few commands (alterparam, reset,
    tran, wrdata)."""

    def __init__(self, dut: Dut, corner: tech.Corner, workdir: Path,
                 keeper_m: float | None = None):
        self.dut, self.corner, self.wd = dut, corner, Path(workdir).resolve()
        try:
            self.s = ngspice.Session(deck(dut, corner, keeper_m), self.wd, name="bench")
        except ngspice.NgspiceError as e:
            raise SerError(str(e)) from None
        self.vecs = " ".join([f"v({q})" for _, q in dut.bits] + [f"v({_net(n)})" for n in dut.nodes])
        self.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=9")

    def cmd(self, text: str) -> list[str]:
        try:
            out = self.s.cmd(text).splitlines(keepends=True)
        except ngspice.NgspiceError as e:
            raise SerError(str(e)) from None
        bad = [l for l in out if re.search(r"\b(error|singular|timestep too small|aborted)\b", l, re.I)]
        if bad:
            raise SerError(f"ngspice: {bad[0].strip()}; log {self.s.logpath}")
        return out

    def run(self, c: "Case", q: float) -> fb.Wave:
        """One transient: case c struck with the whole-pulse charge q."""
        L = [f"alterparam dv={c.data * self.corner.vdd:g}",
             f"alterparam td={self.dut.strike_time(c.phase):.9g}"]
        for k, n in enumerate(self.dut.nodes):
            L.append(f"alterparam ip{k}={(c.sign * ipeak_of(q) if n == c.node else 0):.9g}")
        out = self.wd / "p.dat"
        if out.exists():
            out.unlink()
        L += ["reset", f"tran 1p {self.dut.tstop:.9g} 0 {fb.TMAX:.3g}", f"wrdata {out} {self.vecs}",
              "destroy all"]
        self.cmd("\n".join(L))
        return fb.read_wave(out)

    def close(self):
        self.s.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _flipped(w: fb.Wave, c: Case, dut: Dut, vdd: float,
             out: str | None = None) -> tuple[bool, float | None]:
    """Is ``out`` (default: the output of the struck node's bit) wrong at the
    sample of ``dut``'s bench, and when did it cross vdd/2 after the strike?"""
    vq = w[f"v({(out or dut.output(c.node)).lower()})"]
    q = fb.value_at(w.t, vq, dut.sample)
    wrong = (q < vdd / 2) if c.data else (q > vdd / 2)
    td = dut.strike_time(c.phase)
    tc = fb.crossing(w.t, vq, vdd / 2, not c.data, td, dut.sample)
    return wrong, (tc - td if tc is not None else None)


def bisect(s: Session, c: Case, resolution: float = RESOLUTION) -> Case:
    """Geometric bisection of the pulse charge of one case (sign already set)."""
    vdd = s.corner.vdd
    out = s.dut.output(c.node)
    fh, tfh = _flipped(s.run(c, c.hi), c, s.dut, vdd, out)
    if not fh:
        c.status = "none"
        return c
    fl, tfl = _flipped(s.run(c, c.lo), c, s.dut, vdd, out)
    if fl:
        c.status, c.hi, c.tf = "below", c.lo, tfl
        return c
    c.tf = tfh
    while c.hi / c.lo > 1 + resolution:
        q = math.sqrt(c.hi * c.lo)
        f, tf = _flipped(s.run(c, q), c, s.dut, vdd, out)
        if f:
            c.hi, c.tf = q, tf
        else:
            c.lo = q
    c.status = "done"
    return c


def qcrit(dut: Dut, corner: tech.Corner, workdir: Path, *, nodes: list[str] | None = None,
          phases: tuple[int, ...] | None = None, datas=(1, 0), resolution: float = RESOLUTION,
          keeper_m: float | None = None) -> list[Case]:
    """Every (node, phase, data) case of ``dut`` bisected in one ngspice session."""
    phases = phases or ((0,) if dut.function == "latch" else (1, 0))
    cases = [Case(n, p, d) for n in (nodes or dut.nodes) for p in phases for d in datas]
    vdd = corner.vdd
    with Session(dut, corner, workdir, keeper_m) as s:
        # no strike: every Q must hold the data; the node's value gives the direction
        for st in sorted({(c.phase, c.data) for c in cases}):
            ref = Case(cases[0].node, *st)
            w = s.run(ref, 0.0)
            bad, q0 = False, st[1]
            for _, out in dut.bits:
                q = fb.logic(fb.value_at(w.t, w[f"v({out.lower()})"], dut.strike_time(st[0])),
                             vdd)
                if _flipped(w, ref, dut, vdd, out)[0] or q != st[1]:
                    bad, q0 = True, q
            for c in [c for c in cases if (c.phase, c.data) == st]:
                if bad:     # this state cannot be struck: say so, keep the others
                    c.status = "error"
                    c.why = (f"without a strike Q is not {st[1]} at the strike "
                             f"(Q={q0 if q0 is not None else 'mid-rail'}) or at the sample")
                    continue
                v = fb.value_at(w.t, w[f"v({_net(c.node).lower()})"], dut.strike_time(c.phase))
                c.sign = 1.0 if v > vdd / 2 else -1.0
        for c in cases:
            if c.status == "open":
                bisect(s, c, resolution)
    return cases


def case_record(c: Case) -> dict:
    ip = ipeak_of(c.hi)
    if c.status == "error":
        return {"node": c.node, "phase": c.phase, "flip": "1-to-0" if c.data else "0-to-1",
                "status": "error", "why": c.why, "qcrit_fC": None, "tf_ps": None}
    tf = c.tf if c.tf is not None and c.status in ("done", "below") else None
    return {"node": c.node, "phase": c.phase, "flip": "1-to-0" if c.data else "0-to-1",
            "status": c.status, "ipeak_uA": ip * 1e6 if c.status != "none" else None,
            "q_pulse_fC": c.hi * 1e15 if c.status != "none" else None,
            "qcrit_fC": pulse_charge(ip, tf) * 1e15 if tf is not None else None,
            "tf_ps": tf * 1e12 if tf is not None else None,
            "lo_fC": c.lo * 1e15}


# --------------------------------------------------------------------------
# The whole table
# --------------------------------------------------------------------------
def all_duts() -> list[str]:
    return storage_cells() + [KIT_FLOP, KIT_LATCH]


def weakest(records: list[dict], flip: str | None = None) -> dict | None:
    """The record with the smallest Qcrit (of one flip direction, or of both)."""
    rs = [r for r in records if r["qcrit_fC"] is not None and flip in (None, r["flip"])]
    return min(rs, key=lambda r: r["qcrit_fC"]) if rs else None


def run(names: list[str] | None = None, corners=tuple(tech.CORNERS), workers: int = 3,
        out_json: Path = REPORT_JSON, keep: bool = False) -> dict:
    """The Qcrit table of ``names`` (every storage cell and the two kit cells
    by default).  With ``keep``, the cells of an existing ``out_json`` that
    this run does not measure are carried over (same bench settings only)."""
    names = all_duts() if names is None else names
    t0 = time.time()
    duts = {n: dut(n) for n in names}            # extractions (serially: Magic, locks)
    jobs = [(n, cn, node) for n in names for cn in corners for node in duts[n].nodes]
    print(f"[ser] {len(names)} cells, {len(jobs)} jobs (cell, corner, node), "
          f"{workers} ngspice at once", file=sys.stderr, flush=True)

    def one(job):
        n, cn, node = job
        wd = paths.BUILD / "ser" / n / cn / _net(node)
        key = json.dumps([TAU_A, TAU_B, Q_MIN, Q_MAX, RESOLUTION, STRIKE_DELAY, fb.RAMP,
                          duts[n].high, duts[n].period, duts[n].pex.read_text()])
        cache = wd / "result.json"
        if cache.is_file() and json.loads(cache.read_text())["key"] == key:
            return job, json.loads(cache.read_text())["records"]
        recs = [case_record(c) for c in qcrit(duts[n], tech.CORNERS[cn], wd, nodes=[node])]
        cache.write_text(json.dumps({"key": key, "records": recs}))
        return job, recs

    res: dict = {"tau_a_ps": TAU_A * 1e12, "tau_b_ps": TAU_B * 1e12, "resolution": RESOLUTION,
                 "strike_delay_ps": STRIKE_DELAY * 1e12, "q_range_fC": [Q_MIN * 1e15, Q_MAX * 1e15],
                 "cells": {}}
    for n, d in duts.items():
        res["cells"][n] = {"function": d.function, "nodes": d.nodes, "nodes_from": d.how,
                           **clock_record(d.clock_hold), "corners": {cn: [] for cn in corners}}
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(one, j) for j in jobs]
        for i, f in enumerate(as_completed(futs), 1):
            (n, cn, node), recs = f.result()
            res["cells"][n]["corners"][cn] += recs
            print(f"[ser] {i}/{len(jobs)} {n} {cn} {node}: " + ", ".join(
                f"CLK={r['phase']} {r['flip']} " + (r["status"] if r["qcrit_fC"] is None
                                                     else f"{r['qcrit_fC']:.3g} fC") for r in recs)
                + f"  {time.time() - t0:.0f}s", file=sys.stderr, flush=True)
    order = {n: k for k, n in enumerate(all_duts())}
    for c in res["cells"].values():
        for cn in c["corners"]:
            c["corners"][cn].sort(key=lambda r: (order.get(r["node"], 0), r["node"], -r["phase"],
                                                 r["flip"]))
    res["seconds"] = round(time.time() - t0)
    res["cpus"] = cpus()
    res["jobs"] = workers
    if keep and out_json.is_file():
        # cells measured by an earlier run and not by this one stay as they were
        old = json.loads(out_json.read_text())
        same = {k: old.get(k) for k in ("tau_a_ps", "tau_b_ps", "resolution", "strike_delay_ps",
                                         "q_range_fC")}
        if same != {k: res[k] for k in same}:
            raise SerError(f"{out_json}: made with other bench settings {same}; run every cell")
        for n, c in old["cells"].items():
            if n not in res["cells"]:
                # its clock must still be the one the rule gives it (runs before
                # the rule recorded none: every cell had the 2 ns bench)
                was = {k: c.get(k, v) for k, v in clock_record(0.0).items()}
                now = clock_record(clock_hold_of(n))
                if was != now:
                    raise SerError(f"{out_json}: {n} was measured with the clock {was}, the "
                                   f"clock rule now gives {now}: measure it again (--cells {n})")
                res["cells"][n] = c
        res["seconds"] = {"this run": res["seconds"], "earlier": run_seconds(old.get("seconds"))}
    out_json.parent.mkdir(parents=True, exist_ok=True)
    out_json.write_text(json.dumps(res, indent=1) + "\n")
    return res


def clock_record(clock_hold: float) -> dict:
    """The bench clock of a cell as reports/qcrit.json records it."""
    h = bench_high(clock_hold)
    return {"clock_hold_ps": round(clock_hold * 1e12, 3), "clock_high_ps": round(h * 1e12, 3),
            "clock_period_ps": round((h + LOW) * 1e12, 3)}


def summary(res: dict, cell: str, corner: str) -> dict:
    """Weakest node per direction and overall, and the ratio to the kit cell."""
    c = res["cells"][cell]
    recs = c["corners"].get(corner, [])
    out = {f: weakest(recs, f) for f in ("1-to-0", "0-to-1")}
    out["all"] = weakest(recs)
    kit = KIT_OF[c["function"]]
    kw = weakest(res["cells"].get(kit, {}).get("corners", {}).get(corner, []))
    out["kit"], out["ratio"] = kit, None
    if out["all"] and kw:
        out["ratio"] = out["all"]["qcrit_fC"] / kw["qcrit_fC"]
    return out


def _q(r: dict | None) -> str:
    if r is None:
        return f"none <= {Q_MAX * 1e15:g}"
    if r["status"] == "error":
        return "not measured"
    if r["status"] == "below":
        return f"< {Q_MIN * 1e15:g}"
    return f"{r['qcrit_fC']:.2f}" if r["qcrit_fC"] is not None else "no t_f"


def datasheet_value(res: dict, cell: str, corner: str) -> str:
    """Weakest Qcrit of a cell at a corner, as the datasheet shows it."""
    w = summary(res, cell, corner)["all"]
    if w is None:
        return "-"
    clk = "CLK" if res["cells"][cell]["function"] == "flop" else "GATE"
    return f"{_q(w)} ({w['node']}, {clk}={w['phase']}, {w['flip']})"


def _tf(r: dict | None) -> str:
    return f"{r['tf_ps']:.0f}" if r and r["tf_ps"] is not None else "-"


PAPER = ("The study's 65 nm numbers (Table 1, most susceptible node, fC, 1-to-0 / 0-to-1): "
         "TG-MSFF X 2.91 / 3.94, M-C2MOS-MSFF X 3.51 / 3.15, SD-FF X 6.70 / 4.35, "
         "SA-FF S 0.72 / 0.71 and R 0.22 / 1.85. Context only: another process, supply and "
         "bench.")


def clock_rule_text(res: dict) -> str:
    """The clock rule, and the clock of every cell of ``res`` that states clock_hold."""
    held = [(n, c) for n, c in res["cells"].items() if c.get("clock_hold_ps")]
    t = ("Clock rule: a cell whose definition.json states `liberty.clock_hold_ns` (its clocked "
         "output stage needs the clock active that long after an edge) gets a clock that stays "
         "high for clock_hold plus the strike delay "
         f"({STRIKE_DELAY * 1e12:g} ps, the bench's settling margin before any strike) when that "
         f"is longer than {LOW * 1e9:g} ns; the low phase stays {LOW * 1e9:g} ns, so the CLK=0 "
         "strike-to-sample window is the same for every cell. ")
    if held:
        t += "Stated clock_hold: " + "; ".join(
            f"{n} {c['clock_hold_ps'] / 1e3:g} ns, clock {c['clock_high_ps'] / 1e3:g} ns high, "
            f"{c['clock_period_ps'] / 1e3:g} ns period" for n, c in held) + ". "
    t += "Every other cell and the kit cells: the " if held else "Every cell: the "
    return t + f"{fb.PERIOD * 1e9:g} ns clock. "


def report(res: dict) -> str:
    corners = [cn for cn in tech.CORNERS if any(cn in c["corners"] for c in res["cells"].values())]
    L = ["# Critical charge of the storage nodes", "",
         "Written by `make ser` (`python -m iris_weave.charz.ser`, iris_weave/charz/ser.py); "
         "data in `reports/qcrit.json`. Every number below was measured by that run.", "",
         "Bench: the Magic C-extracted netlist (kit cells: extracted from the kit GDS by the "
         f"same flow), {fb.PERIOD * 1e9:g} ns clock ({LOW * 1e9:g} ns high, {LOW * 1e9:g} ns "
         f"low, {fb.SLEW * 1e12:g} ps slew), 9 fF on Q, D held at the stored value. "
         + clock_rule_text(res) +
         f"Strike: eq. (2), tau_a = {TAU_A * 1e12:g} ps, tau_b = {TAU_B * 1e12:g} ps, a current "
         "source from the node to ground pulling a node at 1 down and pushing a node at 0 up, "
         f"starting {STRIKE_DELAY * 1e12:g} ps after the second rising clock edge (CLK=1 rows) or "
         "the falling edge after it (CLK=0 rows; latches: GATE=0, their only holding state). "
         "Criterion: Q on the wrong side of vdd/2 at the 50 % point of the next rising clock "
         "edge (when it is next sampled). I_peak bisected geometrically to 1 % between "
         f"{Q_MIN * 1e15:g} and {Q_MAX * 1e15:g} fC of pulse charge. Qcrit is eq. (3): the charge "
         "delivered from the strike to the flipping time t_f (Q's 50 % crossing, measured from "
         "the start of the strike) at the smallest flipping I_peak. `none` = no flip up to "
         f"{Q_MAX * 1e15:g} fC (the node is not holding data in that phase).", ""]
    L += ["## Weakest node per cell", "",
          "| cell | corner | weakest 1-to-0 (fC) | weakest 0-to-1 (fC) | weakest | kit cell | "
          "ratio to the kit's weakest |", "|---|---|---|---|---|---|---|"]
    for n, c in res["cells"].items():
        for cn in corners:
            s = summary(res, n, cn)
            f = lambda r: f"{r['node']} CLK={r['phase']}: {_q(r)}" if r else "-"
            L.append(f"| {n} | {cn} | {f(s['1-to-0'])} | {f(s['0-to-1'])} | "
                     f"{s['all']['node'] if s['all'] else '-'} | {s['kit']} | "
                     f"{'%.2f' % s['ratio'] if s['ratio'] else '-'} |")
    for n, c in res["cells"].items():
        L += ["", f"## {n}", "", f"{c['function']}; storage nodes from {c['nodes_from']}: "
              f"{', '.join(c['nodes'])}.", "",
              "| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | "
              "t_f (ps) |", "|---|---|---|---|---|---|---|"]
        for node in c["nodes"]:
            for ph in (1, 0):
                for cn in corners:
                    rs = {r["flip"]: r for r in c["corners"][cn]
                          if r["node"] == node and r["phase"] == ph}
                    if not rs:
                        continue
                    g = lambda k: rs.get(k) if rs.get(k, {}).get("status") != "none" else None
                    L.append(f"| {node} | {'CLK' if c['function'] == 'flop' else 'GATE'}={ph} "
                             f"| {cn} | {_q(g('1-to-0'))} | {_tf(g('1-to-0'))} "
                             f"| {_q(g('0-to-1'))} | {_tf(g('0-to-1'))} |")
        errs = sorted({f"{r['flip']} with the strike at CLK={r['phase']} ({cn}): {r['why']}"
                       for cn in corners for r in c["corners"][cn] if r["status"] == "error"})
        if errs:
            L += ["", "Not measured (the unstruck bench fails the criterion, so no strike can "
                  "be judged):", ""] + [f"- {e}" for e in errs]
    L += ["", "## Kit storage nodes", "",
          "The kit GDS carries no labels on internal nets. `storage_by_topology` reads the "
          "kit's SPICE netlist (libs.ref/sky130_fd_sc_hd/spice) and takes the nets N that drive "
          "a static inverter N -> NB whose output NB gates a device on a channel path (at most "
          "three devices, no supply crossed) back to N: the two nets of each latch loop. The "
          "same net names (Magic's a_x_y names from the lower-left corner of the net) are then "
          "required in the extracted netlist. Found: " + "; ".join(
              f"{n}: {', '.join(c['nodes'])}" for n, c in res["cells"].items()
              if n.startswith("sky130_fd_sc_hd__")) + ". The same function finds "
          "M, MB, S, SB in tgff_1 and c2mff_1 and L, LB in cfglat_1 (tests/test_ser.py).", "",
          "## Context", "", PAPER, "",
          "Run time of this table: " + run_time_text(res) + ".", ""]
    return "\n".join(L)


def run_seconds(sec) -> list[int]:
    """Wall-clock seconds of the runs behind a table, newest first: ``seconds``
    of reports/qcrit.json is a number, or {"this run": s, "earlier": ...} after
    --keep (earlier: a number, a list, or such a dict again)."""
    if sec is None:
        return []
    if isinstance(sec, dict):
        return run_seconds(sec.get("this run")) + run_seconds(sec.get("earlier"))
    if isinstance(sec, list):
        return [x for v in sec for x in run_seconds(v)]
    return [int(sec)]


def run_time_text(res: dict) -> str:
    runs = run_seconds(res.get("seconds", 0))
    where = f"on {res.get('cpus')} cores" + (
        f", {res['jobs']} ngspice processes at once" if res.get("jobs") else "")
    if not isinstance(res.get("seconds"), dict):
        return f"{runs[0] if runs else 0} s {where}"
    t = f"{runs[0]} s {where} for the cells of the last run"
    if len(runs) > 1:
        t += (", earlier cells carried over from " + ("a run" if len(runs) == 2 else "runs")
              + " of " + " and ".join(f"{x} s" for x in runs[1:]))
    return t


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--corners", nargs="*", default=list(tech.CORNERS))
    ap.add_argument("--keep", action="store_true",
                    help="with --cells: keep the other cells of reports/qcrit.json")
    a = ap.parse_args(argv)
    if a.keep and not a.cells:
        ap.error("--keep needs --cells")
    res = run(a.cells, tuple(a.corners), max(1, a.jobs), keep=a.keep)
    REPORT_MD.write_text(report(res))
    print(f"[ser] wrote {REPORT_JSON} and {REPORT_MD} ({res['seconds']} s)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
