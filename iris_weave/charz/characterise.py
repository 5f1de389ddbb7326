"""Characterise a cell at a corner: NLDM delay/transition tables, input
capacitance, internal power, leakage, setup/hold and minimum pulse width.

    data = characterise("tgff_1", "tt_025C_1v80")      # dict, Liberty units
    datas = characterise_library()                     # every cell x corner

Units of the returned data (the kit's Liberty units): time ns, capacitance
pF, energy pJ (internal power), power nW (leakage).  Intermediate files go
to build/charz/<corner>/<cell>/; the data to build/charz/<corner>/<cell>.json.

Indices (the kit's sky130_fd_sc_hd 7x7 style):
  input slew  SLEWS (20-80 %, ns): the kit's own seven values;
  load        7 points geometric from 0.0005 pF to the cell's max_capacitance;
  constraints CONSTRAINT_SLEWS (ns) for related (clock) x constrained (data),
              the kit's 3x3 values.
Measurement thresholds: delay 50 %, slew 20-80 % (the kit's header).
"""
from __future__ import annotations

import hashlib
import json
import os
import sys
import threading
import time
from dataclasses import dataclass, replace
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from iris_weave import cells as cellsrc
from iris_weave import paths, tech

from . import bench, constraints, stimuli
from .bench import SLEW_HIGH, SLEW_LOW
from .spec import Spec, from_cell

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]   # ns
CONSTRAINT_SLEWS = [0.01, 0.5, 1.5]                                           # ns
MIN_LOAD = 0.0005                                                             # pF
CAP_SLEW = SLEWS[2]          # ns: input slew of the capacitance measurement
CAP_SETTLE = 1e-9            # s: charge is integrated over the ramp and this long after
MIN_POINTS_PER_JOB = 12   # a job loads the models once (~3.5 s): keep it busy


@dataclass(frozen=True)
class Sample:
    """Which index positions a characterisation simulates (the full tables by
    default).  A sample keeps the Liberty's index axes and leaves the entries
    it does not simulate as NaN (see ``spotcheck``)."""
    slew: tuple[int, ...] = tuple(range(len(SLEWS)))
    load: tuple[int, ...] = tuple(range(7))
    constraint: tuple[int, ...] = tuple(range(len(CONSTRAINT_SLEWS)))
    pins: int | None = None     # at most this many input pins (sample_pins), None: all

    def __post_init__(self):
        if SLEWS.index(CAP_SLEW) not in self.slew:
            raise ValueError("a sample must hold CAP_SLEW (the capacitance is measured there)")


FULL = Sample()


def sample_pins(spec: Spec, n: int | None) -> list[str]:
    """The input pins whose toggles and arcs a sample simulates: all, or ``n``
    evenly spaced in definition order (the first and the last among them).
    Banks are never cut (their bits share every simulation)."""
    ins = list(spec.inputs)
    if n is None or len(ins) <= n or spec.bits:
        return ins
    return [ins[i] for i in sorted({int(round(x)) for x in np.linspace(0, len(ins) - 1, n)})]


def loads_for(spec: Spec) -> list[float]:
    r = np.geomspace(MIN_LOAD, spec.max_capacitance, 7)
    return [float(f"{x:.4g}") for x in r]


def extracted(cell: str) -> Path:
    """Layout and Magic extraction (with parasitic C) of the cell, done afresh
    in build/signoff/charz_<cell>/ (the same stages as flow.run_cell).

    Processes (test workers) that extract the same cell wait for each other,
    and each gets its own copy of the netlist (build/charz/netlists/), so a
    later extraction by another process never rewrites a netlist that this
    one's ngspice runs are reading."""
    from iris_weave import flow
    from iris_weave.signoff import extract
    c = cellsrc.load_any(cell)
    key = _sources_key(c)
    snap = paths.BUILD / "charz" / "netlists" / f"{cell}.{os.getpid()}.pex.spice"
    if _EXTRACTED.get(cell) == key and snap.is_file():
        return snap          # this process extracted these very sources already
    ports = list(c.pins) + list(c.power_pins)
    snap.parent.mkdir(parents=True, exist_ok=True)
    with paths.lock(f"charz_{cell}"):
        gds = flow.build_layout(c, paths.BUILD / "charz" / "gds" / f"{cell}.gds")
        pex = Path(extract.extract(gds, cell, ports=ports, workname=f"charz_{cell}").pex)
        tmp = snap.with_suffix(".tmp")
        tmp.write_text(pex.read_text())
        tmp.replace(snap)
    _EXTRACTED[cell] = key
    return snap


_EXTRACTED: dict[str, str] = {}     # cell -> sources key of this process's snapshot


def _sources_key(c: cellsrc.Cell) -> str:
    """A digest of every source file of the cell (its folder): an extraction
    is reused only while the sources it was made from are unchanged."""
    h = hashlib.sha1()
    for f in sorted(c.folder.iterdir()):
        if f.is_file():
            h.update(f.name.encode() + b"\0" + f.read_bytes())
    return h.hexdigest()


def area(cell: str) -> float:
    """Cell area in um^2 from its layout's boundary (layout built if missing)."""
    from iris_weave import flow
    from iris_weave.signoff import arrays
    gds = paths.BUILD / "charz" / "gds" / f"{cell}.gds"
    if not gds.exists():
        flow.build_layout(cellsrc.load_any(cell), gds)
    w, h = arrays.cell_size(gds, cell)
    return round(w * h, 6)


def workroot(corner: str, cell: str) -> Path:
    p = paths.BUILD / "charz" / corner / cell
    p.mkdir(parents=True, exist_ok=True)
    return p


class _Runner:
    """Runs lists of points for one cell/corner, split into parallel jobs."""

    def __init__(self, netlist: Path, cell: str, corner: tech.Corner, root: Path, tag: str):
        self.netlist, self.cell, self.corner, self.root, self.tag = netlist, cell, corner, root, tag
        self.n = 0

    def __call__(self, pts: list[bench.Point], label: str = "", dut: bool = True) -> list[bench.Run]:
        if not pts:
            return []
        nj = max(1, min(bench.slots(), -(-len(pts) // MIN_POINTS_PER_JOB)))
        per = -(-len(pts) // nj)
        jobs = []
        for j in range(nj):
            self.n += 1
            jobs.append(bench.Job(self.netlist, self.cell, self.corner, pts[j * per:(j + 1) * per],
                                  self.root / f"job{self.n:03d}", f"{label} {j + 1}/{nj}", dut))
        out = []
        for r in bench.run_jobs(jobs, progress=f"{self.tag} {label}"):
            out.extend(r)
        return out


def characterise(cell: str, corner: str, netlist: Path | None = None,
                  sample: Sample = FULL) -> dict:
    """The cell's characterisation data at ``corner``.  With a ``sample``
    only those index positions are simulated; the tables then have the
    sample's size (``spotcheck.expand`` widens them to the full index)."""
    t0 = time.time()
    c = cellsrc.load_any(cell)
    spec = from_cell(c)
    cor = tech.CORNERS[corner]
    if netlist is None:
        netlist = extracted(cell)
    root = workroot(corner, cell) if sample == FULL else \
        workroot(corner, cell + "__sample")
    run = _Runner(Path(netlist).resolve(), cell, cor, root, f"{cell}@{corner}")
    vdd = cor.vdd
    slews = [SLEWS[i] for i in sample.slew]
    cslews = [CONSTRAINT_SLEWS[i] for i in sample.constraint]
    all_loads = loads_for(spec)
    loads = [all_loads[i] for i in sample.load]
    data: dict = {"cell": cell, "corner": corner, "vdd": vdd, "temp": cor.temp,
                  "process": cor.process,
                  "spec": {"kind": spec.kind, "clock": spec.clock, "data": spec.data,
                           "clock_active": spec.clock_active, "functions": spec.functions,
                           "inputs": spec.inputs, "outputs": spec.outputs,
                           "max_capacitance": spec.max_capacitance,
                           "three_state": spec.three_state},
                  "index": {"slew": slews, "load": loads, "constraint": cslews}}

    if c.power_pins != cellsrc.POWER_PINS:     # a cell with its own well taps
        data["power_pins"] = list(c.power_pins)
    if spec.bits:
        data["spec"]["bits"] = [list(b) for b in spec.bits]
        pins, arcs = _bank(spec, run, slews, cslews, loads, vdd, data)
    else:
        pins, arcs = _one(spec, run, slews, cslews, loads, vdd, data,
                          pins=sample_pins(spec, sample.pins))
    return _finish(cell, corner, data, pins, arcs, t0, sample)


class _Mirror:
    """All bits of a bank in the same simulations: every data pin gets the
    waveform of the bit being exercised and every output the same load (the
    way a configuration bank is written: all bits at once).  ``bit(i)`` is a
    runner for ``Spec.bit_spec(i)``: its points (other data pins held at 0)
    are mapped onto the mirrored point, simulated once for all bits (cached
    by the mirrored point) and handed back with the supply current divided
    by the number of bits, so an energy read from it is one bit's share.
    ``whole`` runs mirrored points unscaled (constraints: every output judged)."""

    def __init__(self, run: "_Runner", spec: Spec):
        self.base, self.spec = run, spec
        self.n = len(spec.bits)
        self.cache: dict = {}
        self.lock = threading.Lock()
        self.corner = run.corner
        self.whole = _View(self, None, 1.0)

    def bit(self, i: int) -> "_View":
        return _View(self, i, 1.0 / self.n)

    def _mirrored(self, pt: bench.Point, i: int | None) -> bench.Point:
        datas = [d for d, _ in self.spec.bits]
        outs = [q for _, q in self.spec.bits]
        src_d = datas[i] if i is not None else datas[0]
        src_q = outs[i] if i is not None else outs[0]
        for d in datas:
            if d == src_d:
                continue
            w = pt.waves.get(d)
            if i is not None and w is not None and (w.ramps or w.v0 != 0):
                raise RuntimeError(f"{self.spec.cell}: bit {i} moves data pin {d} "
                                   f"(bits are mirrored; only the exercised bit's data may move)")
        waves = {p: w for p, w in pt.waves.items() if p not in datas}
        for d in datas:
            waves[d] = bench.Wave(pt.waves[src_d].v0, list(pt.waves[src_d].ramps))
        loads = {q: pt.loads[src_q] for q in outs}
        return replace(pt, waves=waves, loads=loads)

    @staticmethod
    def _key(pt: bench.Point, dut: bool):
        return (dut, pt.tstop, pt.tmax, pt.gmin,
                tuple(sorted((p, w.v0, tuple(w.ramps)) for p, w in pt.waves.items())),
                tuple(sorted(pt.loads.items())))

    def _run(self, pts, label, dut, i, scale):
        mp = [self._mirrored(p, i) for p in pts]
        keys = [self._key(p, dut) for p in mp]
        with self.lock:
            todo = {k: p for k, p in zip(keys, mp) if k not in self.cache}
        if todo:
            runs = self.base(list(todo.values()), label, dut=dut)
            with self.lock:
                self.cache.update(zip(todo.keys(), runs))
        out = []
        for k, p in zip(keys, pts):
            r = self.cache[k]
            i_sc = dict(r.i)
            i_sc["vdd"] = r.i["vdd"] * scale
            out.append(replace(r, point=p, i=i_sc))
        return out


@dataclass
class _View:
    """A runner for one bit of a ``_Mirror`` (``i`` None: the mirrored points as they are)."""
    mirror: _Mirror
    i: int | None
    scale: float

    @property
    def corner(self) -> tech.Corner:
        return self.mirror.corner

    def __call__(self, pts, label: str = "", dut: bool = True):
        return self.mirror._run(pts, label, dut, self.i, self.scale)


def _bank(spec: Spec, run: _Runner, slews: list[float], cslews: list[float],
          loads: list[float], vdd: float, data: dict):
    """A multi-bit cell, all bits in the same simulations (``_Mirror``).
    Each bit gives its own D and Q pins and arcs (read at its own pins); an
    arc's internal energy is the bit's share of the supply energy (their sum
    over the bits is the energy when every bit switches).  The clock pin's
    capacitance and power are the whole cell's (the clock toggles with every
    bit's data equal to its stored value).  Setup, hold and minimum pulse
    widths come from one search in which every bit is written at once and a
    candidate passes only if every output passes; every bit gets them.
    Leakage states are bit 0's with every bit written alike (mirrored, as
    the bank is written and its other tables measured)."""
    m = _Mirror(run, spec)
    cs = spec.bit_spec(0)
    cs.outputs = [q for _, q in spec.bits]
    cs.functions = {q: "IQ" for q in cs.outputs}
    cs.held = []
    cons0, mpw = _constraints(cs, m.whole, cslews)
    pins, arcs, cons = {}, [], []
    for i, (d, q) in enumerate(spec.bits):
        bc = [dict(c, pin=d) for c in cons0]
        bp, ba = _one(spec.bit_spec(i), m.bit(i), slews, cslews, loads, vdd, data,
                      leakage=(i == 0), leak_run=m.whole, cons=(bc, mpw))
        cons += data.pop("constraints")
        for a in ba:
            a["data"] = d
        arcs += ba
        pins[d], pins[q] = bp[d], bp[q]
        pins[q]["function"] = spec.functions[q]
        if i == 0:
            ck = dict(bp[spec.clock])
            ck["power"] = {k: [e * m.n for e in v] for k, v in ck["power"].items()}
            pins[spec.clock] = ck
    data["constraints"] = cons
    return pins, arcs


def _one(spec: Spec, run: _Runner, slews: list[float], cslews: list[float],
         loads: list[float], vdd: float, data: dict, leakage: bool = True,
         leak_run: _Runner | None = None, cons: tuple | None = None,
         pins: list[str] | None = None):
    """A single-bit cell (or one bit of a bank: ``leak_run`` runs its leakage
    points, ``cons`` gives its constraints and minimum pulse widths).
    ``pins``: only these input pins' toggles and arcs (a sample)."""
    pins_in = list(spec.inputs) if pins is None else pins
    arcs_in = [a for a in spec.arcs if a.related in pins_in]
    # the batches do not depend on each other: run them side by side
    with ThreadPoolExecutor(max_workers=4) as ex:
        f_pins = ex.submit(_input_pins, spec, run, slews, pins_in)
        f_leak = ex.submit(_leakage, spec, leak_run or run) if leakage else None
        f_arcs = ex.submit(_arcs, spec, run, slews, loads, vdd, arcs_in)
        f_cons = ex.submit(_constraints, spec, run, cslews) \
            if spec.sequential and cons is None else None
        pins = f_pins.result()
        if f_leak:
            data["leakage"], data["cell_leakage"] = f_leak.result()
        arcs = f_arcs.result()
        if f_cons:
            data["constraints"], mpw = f_cons.result()
            for lvl, v in mpw.items():
                pins[spec.clock][f"min_pulse_width_{lvl}"] = v
        elif cons is not None:
            data["constraints"], mpw = cons
            for lvl, v in mpw.items():
                pins[spec.clock][f"min_pulse_width_{lvl}"] = v
        else:
            data["constraints"] = []
    # arc internal energy: less the related pin's own (quiet) energy at the same slew
    for a in arcs:
        pw = pins[a["related"]].get("power")
        for d in ("rise", "fall"):
            e = np.array(a.pop(f"_{d}_energy"))
            if pw is not None:
                e = e - np.array(pw[a.pop(f"_{d}_in")])[:, None]
            else:
                a.pop(f"_{d}_in")
            a[f"{d}_power"] = e.tolist()
    return pins, arcs


def _finish(cell: str, corner: str, data: dict, pins: dict, arcs: list, t0: float,
            sample: Sample) -> dict:
    data["area"] = area(cell)
    data["pins"] = pins
    data["arcs"] = arcs
    data["seconds"] = round(time.time() - t0, 1)
    if sample != FULL:
        return data
    out = paths.BUILD / "charz" / corner / f"{cell}.json"
    out.write_text(json.dumps(data, indent=1))
    print(f"[charz] {cell}@{corner}: done in {data['seconds']} s", file=sys.stderr, flush=True)
    return data


def _arcs(spec: Spec, run: _Runner, slews: list[float], loads: list[float],
          vdd: float, arcs: list | None = None) -> list[dict]:
    arcs = spec.arcs if arcs is None else arcs
    pts, keys = [], []
    for ai, arc in enumerate(arcs):
        for i, s in enumerate(slews):
            for j, l in enumerate(loads):
                p, ev = stimuli.arc_point(spec, arc, s * 1e-9, l * 1e-12)
                pts.append(p)
                keys.append((ai, i, j, ev))
    runs = run(pts, "delay")
    res = []
    n = len(slews)
    for ai, arc in enumerate(arcs):
        t = {k: np.zeros((n, len(loads))) for k in
             ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
              "_rise_energy", "_fall_energy")}
        ins = {}
        for (aj, i, j, evs), r in zip(keys, runs):
            if aj != ai:
                continue
            cl = loads[j] * 1e-12
            for ev in evs:
                d = "rise" if ev.out_rising else "fall"
                v0 = r.value(arc.output, ev.t) / vdd
                if (v0 > SLEW_LOW) if ev.out_rising else (v0 < SLEW_HIGH):
                    raise RuntimeError(f"{spec.cell}: arc {arc.related}->{arc.output} "
                                       f"slew {slews[i]} load {loads[j]}: output at "
                                       f"{v0:.2f} vdd before the edge, not the opposite "
                                       f"value (the state was not set up)")
                tin = r.cross(arc.related, 0.5, ev.rising_in, ev.t - 1e-12)
                tout = r.cross(arc.output, 0.5, ev.out_rising, ev.t)
                lo, hi = (0.2, 0.8) if ev.out_rising else (0.8, 0.2)
                t1 = r.cross(arc.output, lo, ev.out_rising, ev.t)
                t2 = r.cross(arc.output, hi, ev.out_rising, ev.t)
                if None in (tin, tout, t1, t2):
                    raise RuntimeError(f"{spec.cell}: arc {arc.related}->{arc.output} "
                                       f"slew {slews[i]} load {loads[j]}: no output {d}")
                t[f"cell_{d}"][i, j] = (tout - tin) * 1e9
                t[f"{d}_transition"][i, j] = (t2 - t1) * 1e9
                e = r.energy(ev.t, ev.t + ev.window) - 0.5 * cl * vdd ** 2
                t[f"_{d}_energy"][i, j] = e * 1e12
                ins[d] = "rise" if ev.rising_in else "fall"
        a = {"related": arc.related, "output": arc.output, "timing_type": arc.timing_type,
             "sense": arc.sense, "side": arc.side}
        a.update({k: v.tolist() for k, v in t.items()})
        a["_rise_in"], a["_fall_in"] = ins["rise"], ins["fall"]
        res.append(a)
    return res


def _input_pins(spec: Spec, run: _Runner, slews: list[float],
                pins: list[str] | None = None) -> dict:
    pins_in = list(spec.inputs) if pins is None else pins
    pts, keys = [], []
    for p in pins_in:
        for i, s in enumerate(slews):
            for pt, evs, state in stimuli.quiet_toggle(spec, p, s * 1e-9,
                                                       power_only=(s != CAP_SLEW)):
                pts.append(pt)
                keys.append((p, i, evs))
    runs = run(pts, "pins")
    # the same stimuli with no cell: the fixture's own charge (subtracted)
    cap_pts = [(pt, k) for pt, k in zip(pts, keys) if k[1] == slews.index(CAP_SLEW)]
    fixture = run([pt for pt, _ in cap_pts], "fixture", dut=False)
    fix_q = {}
    for (pt, (p, i, evs)), r in zip(cap_pts, fixture):
        for ev in evs:
            q = r.charge(p, ev.t, ev.t + ev.ramp + CAP_SETTLE)
            fix_q.setdefault((p, ev.rising_in), []).append(q)
    pins = {}
    for p in pins_in:
        e = {"rise": [[] for _ in slews], "fall": [[] for _ in slews]}
        q = {"rise": [], "fall": []}
        for (pp, i, evs), r in zip(keys, runs):
            if pp != p:
                continue
            for ev in evs:
                d = "rise" if ev.rising_in else "fall"
                e[d][i].append(r.energy(ev.t, ev.t + ev.window) * 1e12)
                if slews[i] == CAP_SLEW:
                    qq = r.charge(p, ev.t, ev.t + ev.ramp + CAP_SETTLE)
                    q[d].append(abs(qq))
        info: dict = {"direction": "inout" if p in spec.inouts else "input",
                      "clock": p == spec.clock}
        if not q["rise"]:
            raise RuntimeError(f"{spec.cell}: pin {p} has no state in which it toggles quietly")
        for d in ("rise", "fall"):
            fq = np.mean(np.abs(fix_q[(p, d == "rise")]))
            info[f"{d}_capacitance"] = (float(np.mean(q[d])) - fq) / spec_vdd(run) * 1e12
        info["capacitance"] = 0.5 * (info["rise_capacitance"] + info["fall_capacitance"])
        info["power"] = {d: [float(np.mean(v)) for v in e[d]] for d in e}
        pins[p] = info
    for o in spec.outputs:
        pins[o] = {"direction": "output", "function": spec.functions[o],
                   "max_capacitance": spec.max_capacitance}
        if o in spec.three_state:
            pins[o]["three_state"] = spec.three_state[o]
    return pins


def spec_vdd(run: _Runner) -> float:
    return run.corner.vdd


def _leakage(spec: Spec, run: _Runner) -> tuple[list[dict], float]:
    states = stimuli.leakage_states(spec)
    pts, starts = [], []
    for st in states:
        p, t = stimuli.leakage_point(spec, st)
        pts.append(p)
        starts.append(t)
    runs = run(pts, "leakage")
    out = []
    for st, t, r in zip(states, starts, runs):
        pw = r.energy(t, r.point.tstop) / (r.point.tstop - t)
        # settled: the same window a decade earlier reads the same power
        early = r.energy(t / 10, r.point.tstop / 10) / ((r.point.tstop - t) / 10)
        if abs(early - pw) > LEAKAGE_SETTLED * abs(pw) + 1e-15:
            raise bench.BenchError(f"{spec.cell}: leakage in state {stimuli.when(spec, st)} not "
                                   f"settled: {early * 1e9:.4g} nW a decade before "
                                   f"{pw * 1e9:.4g} nW")
        out.append({"when": stimuli.when(spec, st), "value": pw * 1e9})
    return out, float(np.mean([o["value"] for o in out]))


LEAKAGE_SETTLED = 0.02     # the last tenth of the wait and the tenth a decade before agree


def leakage_only(cell: str, corner: str, netlist: Path | None = None) -> tuple[list[dict], float]:
    """The leakage states of ``cell`` at ``corner`` and their mean, as a full
    characterisation measures them (a bank: its first bit's states, all bits
    written at once), without the other tables."""
    c = cellsrc.load_any(cell)
    spec = from_cell(c)
    cor = tech.CORNERS[corner]
    if netlist is None:
        netlist = extracted(cell)
    run = _Runner(Path(netlist).resolve(), cell, cor, workroot(corner, cell + "__leakage"),
                  f"{cell}@{corner}")
    if spec.bits:
        return _leakage(spec.bit_spec(0), _Mirror(run, spec).whole)
    return _leakage(spec, run)


def _constraints(spec: Spec, run: _Runner, cslews: list[float]) -> tuple[list[dict], dict]:
    ns = [s * 1e-9 for s in cslews]
    sh = constraints.setup_hold_searches(spec, ns, ns)
    pw = constraints.pulse_searches(spec)
    rounds = [0]

    def rp(pts):
        rounds[0] += 1
        return run(pts, f"constraints round {rounds[0]}")
    constraints.solve(sh + pw, rp)
    samp = (1 - spec.clock_active) if spec.kind == "latch" else spec.clock_active
    edge = "rising" if samp == 1 else "falling"
    out = []
    n = len(cslews)
    for kind in ("setup", "hold"):
        g = {"pin": spec.data, "related": spec.clock, "timing_type": f"{kind}_{edge}"}
        for d in ("rise", "fall"):
            m = np.zeros((n, n))
            for s in sh:
                k, dd, sr, sc = s.key
                if k == kind and dd == d:
                    m[ns.index(sr), ns.index(sc)] = s.result * 1e9
            g[d] = m.tolist()
        out.append(g)
    mpw = {lvl: v * 1e9 for lvl, v in constraints.min_pulse_widths(spec, pw).items()}
    return out, mpw


def characterise_library(cells: list[str] | None = None, corners: list[str] | None = None,
                         netlists: dict[str, Path] | None = None) -> list[dict]:
    """Every cell x corner; cells/corners run side by side, ngspice processes
    limited to jobs.slots() by the bench."""
    cells = cells or paths.all_cells()
    corners = corners or list(tech.CORNERS)
    if netlists is None:
        with ThreadPoolExecutor(max_workers=len(cells)) as ex:
            netlists = dict(zip(cells, ex.map(extracted, cells)))
    todo = [(c, k) for k in corners for c in cells]
    with ThreadPoolExecutor(max_workers=len(todo)) as ex:
        futs = [ex.submit(characterise, c, k, netlists[c]) for c, k in todo]
        return [f.result() for f in futs]
