"""The characterisation bench: many simulation points per ngspice process.

A *point* is one transient run: every input pin's piecewise-linear waveform
(an initial logic value and a list of ramps), a capacitive load on every
output, a stop time and a maximum time step.  A *job* is a list of points
for one netlist at one corner; it becomes one ngspice deck whose sources are
written with ``.param`` expressions, and one unrolled ``.control`` block
(``alterparam``..., ``reset``, ``tran``, ``wrdata``) per point, so the
models (about 3.5 s of parsing) load once per job.

Nothing here knows a cell: pins come from the netlist's subckt ports and
the point descriptions.  Power pins VPWR/VPB are tied to one supply source
``Vvdd`` (its current is the cell's supply current), VGND/VNB to 0.

Every input is an ideal voltage source ``V_<pin>``; its current is recorded
(``i(V_<pin>)``, positive into the + node, so the charge delivered to the
pin is minus its integral).  Waveforms come back as numpy arrays.
"""
from __future__ import annotations

import hashlib
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from iris_weave import netlist as nlmod
from iris_weave import jobs as _jobs
from iris_weave import tech
from iris_weave.charz import ngspice

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SLEW_LOW, SLEW_HIGH = 0.2, 0.8          # the kit's slew thresholds (fractions of vdd)
DELAY_TH = 0.5                          # the kit's delay thresholds
RAMP_PER_SLEW = 1.0 / (SLEW_HIGH - SLEW_LOW)   # full 0-100 % ramp per 20-80 % slew


OPTIONS = ".option method=gear"
GMIN = 1e-12                     # ngspice's default: set on every point, as sessions are reused
MIN_EVENTS = 8


class BenchError(Exception):
    pass


# what ngspice prints when a job cannot be trusted
FAILED = re.compile(r"\berror\b|no such|unknown subckt|could not find|singular|"
                    r"timestep too small", re.I)


@dataclass
class Wave:
    """Logic waveform of one input: start value, then ramps (t_start, ramp_time, value)."""
    v0: int
    ramps: list[tuple[float, float, int]] = field(default_factory=list)

    def at(self, t: float, ramp: float, v: int) -> "Wave":
        self.ramps.append((t, ramp, v))
        return self

    @property
    def last(self) -> int:
        return self.ramps[-1][2] if self.ramps else self.v0


@dataclass
class Point:
    waves: dict[str, Wave]
    loads: dict[str, float]      # F per output pin
    tstop: float
    tmax: float = 5e-12
    tag: object = None           # caller's key
    gmin: float = GMIN           # S across every junction (ngspice's default unless stated)


@dataclass
class Run:
    """The waveforms of one point."""
    point: Point
    t: np.ndarray
    v: dict[str, np.ndarray]     # pin -> volts
    i: dict[str, np.ndarray]     # input pin or 'vdd' -> source current (A, + into + node)
    vdd: float

    # ---- measurements -------------------------------------------------
    def cross(self, pin: str, frac: float, rising: bool, after: float = 0.0) -> float | None:
        """First time after ``after`` the pin crosses frac*vdd in the direction."""
        return crossing(self.t, self.v[pin], frac * self.vdd, rising, after)

    def energy(self, t0: float, t1: float) -> float:
        """Energy (J) delivered by the supply between t0 and t1."""
        return -self.vdd * integrate(self.t, self.i["vdd"], t0, t1)

    def charge(self, pin: str, t0: float, t1: float) -> float:
        """Charge (C) delivered into the pin by its source between t0 and t1."""
        return -integrate(self.t, self.i[pin], t0, t1)

    def value(self, pin: str, t: float) -> float:
        return float(np.interp(t, self.t, self.v[pin]))


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = 0.0):
    m = t >= after
    if m.sum() < 2:
        return None
    tt, vv = t[m], v[m]
    d = vv - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if not len(idx):
        return None
    k = idx[0]
    return float(tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k]))


def integrate(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(_trapz(np.interp(grid, t, y), grid))


_trapz = getattr(np, "trapezoid", None) or np.trapz


@dataclass
class Job:
    netlist: Path
    cell: str
    corner: tech.Corner
    points: list[Point]
    workdir: Path
    label: str = ""
    dut: bool = True       # False: the same sources and loads with no cell (fixture only)


def _dut(job: Job) -> tuple[str, list[str]]:
    nl = nlmod.read(job.netlist)
    text, sub = nlmod.subckt_text(nl, job.cell)
    return text, list(sub.ports)


def _deck(job: Job, ports: list[str], dut_file: Path) -> tuple[str, list[str], list[str]]:
    """(circuit, control commands, vectors written per point).  The circuit
    depends only on the netlist, the corner and which pins move or carry a
    load, so jobs that share them share a pooled ngspice session."""
    vdd = job.corner.vdd
    inputs = sorted({p for pt in job.points for p in pt.waves})
    outputs = sorted({p for pt in job.points for p in pt.loads})
    for p in inputs + outputs:
        if p not in ports:
            raise BenchError(f"{job.netlist}: subckt {job.cell} has no port {p} ({ports})")
    # every input gets at least MIN_EVENTS ramp slots (unused ones lie beyond
    # the stop time), so that the stages of one characterisation write the
    # same circuit and share one session
    nev = {p: max(MIN_EVENTS, *(len(pt.waves[p].ramps) for pt in job.points)) for p in inputs}
    params, src = [], []
    for p in inputs:
        params.append(f"v_{p}_0=0")
        pwl = [f"0 {{v_{p}_0}}"]
        prev = f"v_{p}_0"
        for k in range(1, nev[p] + 1):
            params += [f"t_{p}_{k}={k}", f"r_{p}_{k}=1e-12", f"v_{p}_{k}=0"]
            pwl.append(f"{{t_{p}_{k}}} {{{prev}}} {{t_{p}_{k}+r_{p}_{k}}} {{v_{p}_{k}}}")
            prev = f"v_{p}_{k}"
        src.append(f"V_{p} n_{p} 0 PWL({' '.join(pwl)})")
    for o in outputs:
        params.append(f"cl_{o}=1e-15")
        src.append(f"C_{o} n_{o} 0 {{cl_{o}}}")
    node = lambda p: POWER[p] if p in POWER else f"n_{p}"
    lines = [f"* characterisation bench {job.cell} @ {job.corner.name}",
             f'.lib "{tech.SPICE_LIB}" {job.corner.process}',
             f'.include "{dut_file}"',
             f".temp {job.corner.temp:g}",
             OPTIONS,
             ".param " + " ".join(params) if params else "",
             f"Vvdd vdd 0 {vdd:g}",
             f"Xdut {' '.join(node(p) for p in ports)} {job.cell}" if job.dut else ""]
    lines += src
    if not job.dut:
        lines += [f"R_{o} n_{o} 0 1e12" for o in outputs]
        # ports no point drives or loads (the other bits' outputs of a multi-bit
        # cell): give them a node, as their vectors are written too
        lines += [f"R_{p} n_{p} 0 1e12" for p in ports
                  if p not in POWER and p not in inputs and p not in outputs]
    vecs = ["v(n_%s)" % p for p in ports if p not in POWER] + ["i(Vvdd)"] + \
           [f"i(V_{p})" for p in inputs]
    # commands typed into a session are not lower-cased as a deck's are:
    # parameter names are written in lower case (as the circuit's parse keeps them)
    ctl = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for k, pt in enumerate(job.points):
        horizon = pt.tstop
        for p in inputs:
            w = pt.waves.get(p, Wave(0))
            ctl.append(f"alterparam v_{p.lower()}_0={w.v0 * vdd:.9g}")
            cur, last_t = w.v0, 0.0
            for j in range(1, nev[p] + 1):
                if j <= len(w.ramps):
                    t, r, v = w.ramps[j - 1]
                    if t < last_t - 1e-15:
                        raise BenchError(f"point {k}: ramps of {p} not in time order")
                    last_t, cur = t + r, v
                else:   # padding: no-op ramps beyond the stop time
                    t, r, v = horizon * 2 + j * 1e-9, 1e-12, cur
                ctl.append(f"alterparam t_{p.lower()}_{j}={t:.9g}")
                ctl.append(f"alterparam r_{p.lower()}_{j}={max(r, 1e-13):.9g}")
                ctl.append(f"alterparam v_{p.lower()}_{j}={v * vdd:.9g}")
        for o in outputs:
            ctl.append(f"alterparam cl_{o.lower()}={pt.loads.get(o, 0.0):.9g}")
        ctl += ["reset", f"option gmin={pt.gmin:.3g}",
                f"tran {pt.tmax / 5:.6g} {pt.tstop:.9g} 0 {pt.tmax:.6g}",
                f"wrdata {job.workdir.resolve() / f'pt_{k}.txt'} " + " ".join(vecs),
                "destroy all"]
    return "\n".join(lines + [".end", ""]), ctl, vecs


def run_job(job: Job) -> list[Run]:
    wd = Path(job.workdir)
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("pt_*.txt"):
        f.unlink()
    text, ports = _dut(job)
    # the subckt in a file named by its content, so that every job on it
    # writes the same circuit text (one pooled session serves them all)
    dut_file = wd.parent / f"dut_{hashlib.sha1(text.encode()).hexdigest()[:16]}.spice"
    if not dut_file.is_file() or dut_file.read_text() != text:
        tmp = dut_file.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(text)
        tmp.replace(dut_file)
    circuit, commands, vecs = _deck(job, ports, dut_file)
    (wd / "job.cir").write_text(circuit)
    (wd / "job.control").write_text("\n".join(commands) + "\n")
    log = wd / "ngspice.log"
    try:
        out = ngspice.control(circuit, commands, wd, failed=FAILED.search)
    except ngspice.NgspiceError as e:
        raise BenchError(f"{wd / 'job.cir'}: {e}") from None
    log.write_text(out)
    errs = [l for l in out.splitlines() if FAILED.search(l)]
    if errs:
        raise BenchError(f"{wd / 'job.cir'}: ngspice failed; see {log}\n" + "\n".join(errs[:10]))
    runs = []
    for k, pt in enumerate(job.points):
        f = wd / f"pt_{k}.txt"
        if not f.exists():
            raise BenchError(f"{wd / 'job.cir'}: point {k} wrote no data; see {log}")
        data = np.loadtxt(f, skiprows=1, ndmin=2)
        t = data[:, 0]
        if t[-1] < pt.tstop * 0.999:
            raise BenchError(f"{wd / 'job.cir'}: point {k} stopped at {t[-1]:.3g} s; see {log}")
        cols = dict(zip(vecs, data[:, 1:].T))
        v = {p: cols[f"v(n_{p})"] for p in ports if p not in POWER}
        i = {"vdd": cols["i(Vvdd)"]}
        i.update({p: cols[f"i(V_{p})"] for p in {q for q in pt.waves}})
        runs.append(Run(pt, t, v, i, job.corner.vdd))
        f.unlink()          # the waveforms are not kept
    return runs


_print_lock = threading.Lock()
def slots() -> int:
    """ngspice processes at once: $IRIS_WEAVE_JOBS or the CPUs this process may use."""
    return _jobs.slots()


_slots = threading.BoundedSemaphore(slots())


def run_jobs(jobs: list[Job], workers: int | None = None, progress: str = "") -> list[list[Run]]:
    """Run jobs in parallel (slots() ngspice processes), results in job order."""
    workers = max(1, min(workers or slots(), len(jobs) or 1))
    done = [0]
    t0 = time.time()

    def one(job):
        with _slots:
            res = run_job(job)
        with _print_lock:
            done[0] += 1
            if progress:
                print(f"[charz] {progress}: {done[0]}/{len(jobs)} jobs "
                      f"({job.label}, {len(job.points)} points) {time.time() - t0:.0f}s",
                      file=sys.stderr, flush=True)
        return res

    if workers == 1:
        return [one(j) for j in jobs]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(one, jobs))
