"""Sizing optimiser: device widths of a flop's hand-written CDL that minimise PDP.

    python -m iris_weave.charz.sizing [-j N] [--cells a,b] [--maxiter K]

Objective (the same for every flop): PDP = D->Q x total power, at tt, 25 C,
1.80 V in the ``flopbench`` bench (500 MHz clock, 100 ps 20-80 % ramps,
9 fF load on Q):

* total power: supply + clock driver + data driver energy (vdd x charge drawn
  from each source) per cycle over one full period of a 5-bit LFSR
  (x^5+x^3+1, 31 cycles, 16 D transitions), divided by the clock period;
  Q is checked against the data at every edge;
* D->Q at the setup time: settled CLK->Q (D 0.4 period ahead) per
  direction; CLK->Q over a grid of setup times (``TSU_GRID``), extended in
  ``TSU_STEP`` steps below (the earliest point already passes: negative
  setup) or above (the latest still fails) until it brackets the 1.1 x
  settled crossing, within ``TSU_LIMITS`` (``extend_bracket``; an error
  names the limit otherwise); the bracket is narrowed by bisection to 1 ps and
  the setup time interpolated linearly inside it, and
  D->Q = that setup time + 1.1 x settled CLK->Q; mean of D rise and D fall.
  (``compare`` finds the same point by bisection on the extracted netlist.)

Netlist: the cell's CDL (``cells/<cell>/<cell>.cdl``), widths replaced, every
device given estimated diffusion parasitics AD = AS = W x ``DIFF_LEN`` and
PD = PS = 2 (W + ``DIFF_LEN``), and every net other than the supplies a
fixed wire capacitance ``C_WIRE`` to ground.  The cell's files are never
written; the result goes to reports/sizing.md and build/sizing/.

Variables: one width per device group; devices whose names differ only by a
letter suffix (series stacks such as XMN5A/XMN5B) share a width.  A group may
take the widths (``Schematic.allowed``) on the tech.SIZING_GRID (0.01 um)
grid that lie within the procedural template's bounds (nfet
[tech.NFET_MIN_W, procedural.WN_MAX], pfet [tech.PFET_MIN_W,
procedural.WP_MAX]) and inside a model bin of the kit's SPICE models at the
device's length (tech.modelled_widths, read from the model files); a width
outside them is refused by ``Objective``.  Groups with a single allowed
width (the nfets: the template draws them 0.42 um only) stay fixed.  The
optimiser (scipy.optimize.minimize, L-BFGS-B, bounds) works on continuous
widths, every evaluation snaps each to the nearest allowed width; the
forward-difference gradient steps from the snapped point to the allowed width
nearest ``FD_STEP`` above it (below at the upper end), divides by the step
actually taken and is evaluated in parallel.  The snapped optimum is
evaluated, and the better of it and the start is reported.
"""
from __future__ import annotations

import argparse
import contextlib
import json
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from iris_weave import paths, tech
from iris_weave import jobs as _jobs
from iris_weave.charz import flopbench as fb
from iris_weave.charz.flopbench import BenchError, Dut, Point
from iris_weave.layout.procedural import WN_MAX, WP_MAX

CORNER = "tt_025C_1v80"
DIFF_LEN = 0.29          # um of contacted diffusion beside a gate (licon 0.17 + 2 x 0.06)
C_WIRE = 0.3e-15         # F per signal / internal net
TSU_STEP = 40e-12
TSU_GRID = np.arange(-120e-12, 601e-12, TSU_STEP)  # first grid; c2mff_1 sets up D=0 in ~320 ps
# the grid is extended in TSU_STEP steps (EXTEND_BATCH per ngspice run) while it
# does not bracket the push-out point, within these setup times: at 0.4 period
# the data is the settled reference itself; at -0.4 period D moves 0.4 period
# after the capturing edge.
TSU_LIMITS = (-0.4 * fb.PERIOD, 0.4 * fb.PERIOD)
EXTEND_BATCH = 4
FD_STEP = 0.02           # um
RESOLUTION = 1e-12       # setup bisection inside the grid bracket
LFSR = {"n": 31, "taps": (5, 3)}


@dataclass
class Device:
    name: str
    nets: list[str]
    model: str
    w: float
    l: float

    @property
    def kind(self) -> str:
        return tech.DEVICES[self.model]


@dataclass
class Schematic:
    cell: str
    ports: list[str]
    devices: list[Device]
    groups: list[str]          # variable names
    group_of: dict[str, str]   # device -> group
    kind: dict[str, str]       # group -> 'n' / 'p'

    def start(self) -> np.ndarray:
        """Current widths (group width = its devices' width; they must agree)."""
        out = []
        for g in self.groups:
            ws = {d.w for d in self.devices if self.group_of[d.name] == g}
            if len(ws) != 1:
                raise BenchError(f"{self.cell}: group {g} has differing widths {sorted(ws)}")
            out.append(ws.pop())
        return np.array(out)

    def bounds(self) -> list[tuple[float, float]]:
        return [(tech.NFET_MIN_W, WN_MAX) if self.kind[g] == "n" else (tech.PFET_MIN_W, WP_MAX)
                for g in self.groups]

    def allowed(self) -> list[tuple[float, ...]]:
        """Per group: the widths the optimiser may evaluate, ascending: on the
        tech.SIZING_GRID grid, within the template bounds (what the procedural
        generator draws) and covered by a model bin of every device of the
        group at its length (tech.modelled_widths, read from the kit)."""
        out = []
        for g, (lo, hi) in zip(self.groups, self.bounds()):
            ws = None
            for d in self.devices:
                if self.group_of[d.name] == g:
                    a = set(tech.modelled_widths(d.model, d.l, lo, hi))
                    ws = a if ws is None else ws & a
            if not ws:
                raise BenchError(f"{self.cell}: group {g}: no modelled width in [{lo}, {hi}] um")
            out.append(tuple(sorted(ws)))
        return out

    def snap(self, x, allowed: list[tuple[float, ...]] | None = None) -> np.ndarray:
        """Each width moved to its group's nearest allowed width."""
        allowed = allowed or self.allowed()
        return np.array([tech.snap_width(float(v), a) for v, a in zip(x, allowed)])


def group_name(dev: str) -> str:
    return re.sub(r"(\d+)[A-Z]+$", r"\1", dev.upper())


def read_cdl(cell: str, path: Path | None = None) -> Schematic:
    path = Path(path or paths.CELLS / cell / f"{cell}.cdl")
    text = re.sub(r"\n\+", " ", path.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.I | re.S)
    if not m:
        raise BenchError(f"{path}: no .SUBCKT {cell}")
    ports = m.group(1).split()
    devs = []
    for ln in m.group(2).splitlines():
        ln = ln.split("$")[0].strip()
        if not ln or ln.startswith("*"):
            continue
        if not ln[0] in "Xx":
            raise BenchError(f"{path}: unsupported card {ln!r}")
        toks = ln.split()
        params = {k.upper(): v for k, v in (t.split("=") for t in toks if "=" in t)}
        pos = [t for t in toks if "=" not in t]
        model = pos[-1]
        if model not in tech.DEVICES:
            raise BenchError(f"{path}: device {pos[0]} model {model} not one of {list(tech.DEVICES)}")
        devs.append(Device(pos[0], pos[1:5], model, float(params["W"]), float(params["L"])))
    groups, group_of, kind = [], {}, {}
    for d in devs:
        g = group_name(d.name)
        group_of[d.name] = g
        if g not in kind:
            groups.append(g)
            kind[g] = d.kind
        elif kind[g] != d.kind:
            raise BenchError(f"{path}: group {g} mixes nfet and pfet")
    return Schematic(cell, ports, devs, groups, group_of, kind)


def write_netlist(s: Schematic, widths: np.ndarray, path: Path) -> Dut:
    wmap = dict(zip(s.groups, widths))
    nets = set()
    lines = [f"* {s.cell} schematic, sized; estimated parasitics (sizing.py)",
             f".subckt {s.cell} {' '.join(s.ports)}"]
    for d in s.devices:
        w = float(wmap[s.group_of[d.name]])
        a, p = w * DIFF_LEN, 2 * (w + DIFF_LEN)
        lines.append(f"{d.name} {' '.join(d.nets)} {d.model} W={w:.4f} L={d.l} "
                     f"AD={a:.5f} AS={a:.5f} PD={p:.4f} PS={p:.4f}")
        nets.update(d.nets[:3])
    for i, n in enumerate(sorted(nets - set(fb.POWER))):
        lines.append(f"Cw{i} {n} VGND {C_WIRE:.4g}")
    lines += [f".ends {s.cell}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return Dut(s.cell, path.resolve(), s.cell, tuple(s.ports), 0.0, 0.0, 0.0, "schematic")


def _lfsr_pwl(bits: list[int], vdd: float, t_first: float) -> str:
    """Data source in series with the step source Vd: 0 unless param lf = 1."""
    h = fb.RAMP / 2
    pts = [f"0 {{lf*{bits[0] * vdd:.4g}}}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tk = t_first + k * fb.PERIOD
            pts.append(f"{tk - h:.6g} {{lf*{bits[k-1] * vdd:.4g}}}")
            pts.append(f"{tk + h:.6g} {{lf*{bits[k] * vdd:.4g}}}")
    return "Vd2 dm 0 PWL(" + " ".join(pts) + ")"


def pdp(dut: Dut, workdir: Path, corner=CORNER, lfsr: dict = LFSR, clock_to_pin: bool = True) -> dict:
    """The objective on one netlist: one ngspice process (timing grid + LFSR run)."""
    corner = tech.CORNERS[corner] if isinstance(corner, str) else corner
    vdd, P = corner.vdd, fb.PERIOD
    n = lfsr["n"]
    b = fb.lfsr(n, lfsr["taps"], (1 << max(lfsr["taps"])) - 1)
    bits = b + b[:3]
    t_first = fb.edge(0) + P / 2 - P
    pts: list[Point] = []
    settled = 0.4 * P
    for v in (0, 1):
        pts.append(fb.capture_point(f"nom{v}", vdd, v, settled))
        pts += [fb.capture_point(f"g{v}_{j}", vdd, v, float(t)) for j, t in enumerate(TSU_GRID)]
    for p in pts:
        p.params["lf"] = 0.0
    tstop = fb.edge(n + 2) - fb.RAMP / 2
    lp = fb.default_params(vdd, tstop)
    lp.update(dv0=0.0, dv1=0.0, lf=1.0)
    pts.append(Point("lfsr", lp, tstop))
    d_text = fb.d_source(vdd).replace("Vd d 0 ", "Vd d dm ") + "\n" + _lfsr_pwl(bits, vdd, t_first)
    text = fb.deck(dut, corner, pts, Path(workdir).resolve(), d_text=d_text, clock_to_pin=clock_to_pin)
    text = text.replace(".param ", ".param lf=0 ", 1)
    for f in Path(workdir).glob("p*.dat"):
        f.unlink()
    fb.run_deck(text, Path(workdir), "pdp")
    ws = [fb.read_wave(Path(workdir).resolve() / f"p{i}.dat") for i in range(len(pts))]
    out = {}
    k = 0
    dq = []
    samples: dict[int, dict[float, float]] = {}
    lims: dict[int, float] = {}
    wdr = Path(workdir).resolve()
    for v in (0, 1):
        nom = fb.judge_capture(ws[k], vdd, v, settled, None)
        if not nom.ok:
            raise BenchError(f"{dut.name}: no capture of D={v} with settled data ({nom.why}); {workdir}")
        lims[v] = (1 + fb.PUSHOUT) * nom.clkq
        samples[v] = {float(t): fb.judge_capture(ws[k + 1 + j], vdd, v, float(t), None).clkq
                      for j, t in enumerate(TSU_GRID)}
        k += 1 + len(TSU_GRID)
        out[f"clkq{v}"] = nom.clkq
    runs = [0]

    def measure(need: dict[int, list[float]], tag: str) -> dict[int, list[float]]:
        """CLK->Q at the given setup times per direction, one ngspice run."""
        runs[0] += 1
        spec = [(v, t) for v in sorted(need) for t in need[v]]
        bp = [fb.capture_point(f"s{i}", vdd, v, t) for i, (v, t) in enumerate(spec)]
        for p in bp:
            p.params["lf"] = 0.0
        wdb = wdr / f"{tag}{runs[0]:02d}"
        wdb.mkdir(parents=True, exist_ok=True)
        t2 = fb.deck(dut, corner, bp, wdb, d_text=d_text, clock_to_pin=clock_to_pin)
        t2 = t2.replace(".param ", ".param lf=0 ", 1)
        fb.run_deck(t2, wdb, tag)
        got: dict[int, list[float]] = {v: [] for v in need}
        for i, (v, t) in enumerate(spec):
            got[v].append(fb.judge_capture(fb.read_wave(wdb / f"p{i}.dat"), vdd, v, t, None).clkq)
        return got

    try:
        brackets = extend_bracket(samples, lims, lambda need: measure(need, "x"))
    except BracketError as e:
        raise BenchError(f"{dut.name}: {e}; {workdir}") from None
    out["tsu_range"] = {v: [min(samples[v]), max(samples[v])] for v in (0, 1)}
    # bisection inside the bracket (both directions per ngspice run)
    while any(b[1] - b[0] > RESOLUTION for b in brackets.values()):
        mids = {v: 0.5 * (brackets[v][0] + brackets[v][1]) for v in (0, 1)}
        got = measure({v: [mids[v]] for v in (0, 1)}, "b")
        for v in (0, 1):
            b, mid, c = brackets[v], mids[v], got[v][0]
            if c <= b[4]:
                b[1], b[3] = mid, c
            else:
                b[0], b[2] = mid, c
    for v in (0, 1):
        t0, t1, c0, c1, lim = brackets[v]
        # linear interpolation of CLK->Q = lim between the bracket ends when both captured
        tsu = t0 + (lim - c0) * (t1 - t0) / (c1 - c0) if np.isfinite(c0) else t1
        out[f"setup{v}"] = float(tsu)
        dq.append(tsu + lim)
    w = ws[-1]
    q = w["v(q)"]
    wrong = [kk for kk in range(n + 2)
             if fb.logic(fb.value_at(w.t, q, fb.edge(kk) + 0.9 * P), vdd) != bits[kk]]
    if wrong:
        raise BenchError(f"{dut.name}: Q does not follow the LFSR data at edges {wrong[:5]}; {workdir}")
    a, bnd = fb.edge(2) - fb.RAMP / 2, tstop
    e = (vdd * fb.integral(w.t, -w["i(vvdd)"], a, bnd)
         + vdd * fb.integral(w.t, np.maximum(-w["i(vclk)"], 0), a, bnd)
         + vdd * fb.integral(w.t, np.maximum(-w["i(vd)"], 0), a, bnd)) / n
    out["energy"] = e
    out["power"] = e / P
    out["dq"] = float(np.mean(dq))
    out["pdp"] = out["dq"] * out["power"]
    return out


class BracketError(ValueError):
    pass


def extend_bracket(samples: dict[int, dict[float, float]], lims: dict[int, float], measure,
                   step: float = TSU_STEP, limits: tuple[float, float] = TSU_LIMITS,
                   batch: int = EXTEND_BATCH) -> dict[int, list[float]]:
    """Bracket the setup time where CLK->Q = ``lims[v]`` for each direction v.

    ``samples[v]`` maps setup time -> CLK->Q (inf: no capture) and is extended
    in place: while the earliest sampled setup time already passes
    (CLK->Q <= lim: the setup time lies below the grid), up to ``batch`` points
    ``step`` apart are added below it, down to ``limits[0]``; while the latest
    fails, points are added above it, up to ``limits[1]``.  ``measure({v: [t,
    ...]})`` returns ``{v: [CLK->Q, ...]}`` (one simulation for all
    directions).  Returns ``{v: [t_fail, t_pass, clkq_fail, clkq_pass, lim]}``
    with t_pass the first point of the final passing run and t_fail the point
    before it.  BracketError when a limit is reached without a bracket."""
    eps = 1e-3 * step
    while True:
        need: dict[int, list[float]] = {}
        for v, smp in samples.items():
            ts = sorted(smp)
            if smp[ts[0]] <= lims[v]:
                new = [ts[0] - i * step for i in range(1, batch + 1) if ts[0] - i * step >= limits[0] - eps]
                if not new:
                    raise BracketError(
                        f"D={v}: CLK->Q is within {lims[v]*1e12:.1f} ps already at setup time "
                        f"{ts[0]*1e12:.0f} ps, the lower limit of the search "
                        f"({limits[0]*1e12:.0f}..{limits[1]*1e12:.0f} ps)")
            elif not smp[ts[-1]] <= lims[v]:
                new = [ts[-1] + i * step for i in range(1, batch + 1) if ts[-1] + i * step <= limits[1] + eps]
                if not new:
                    raise BracketError(
                        f"D={v}: CLK->Q {smp[ts[-1]]*1e12:.1f} ps exceeds {lims[v]*1e12:.1f} ps still at "
                        f"setup time {ts[-1]*1e12:.0f} ps, the upper limit of the search "
                        f"({limits[0]*1e12:.0f}..{limits[1]*1e12:.0f} ps)")
            else:
                continue
            need[v] = new
        if not need:
            break
        got = measure(need)
        for v, ts in need.items():
            if len(got[v]) != len(ts):
                raise BracketError(f"D={v}: measured {len(got[v])} of {len(ts)} points")
            samples[v].update(zip(ts, (float(c) for c in got[v])))
    out = {}
    for v, smp in samples.items():
        ts = sorted(smp)
        ok = np.array([smp[t] <= lims[v] for t in ts])
        j = int(np.nonzero(~ok)[0].max())          # last failing point
        out[v] = [ts[j], ts[j + 1], smp[ts[j]], smp[ts[j + 1]], lims[v]]
    return out


class Objective:
    """PDP (fJ) of a schematic at given widths; every evaluation recorded."""

    def __init__(self, s: Schematic, workdir: Path, lfsr: dict = LFSR, log=None, slots=None):
        """``slots``: a semaphore shared by all cells, bounding the ngspice
        processes running at once (each evaluation runs one at a time)."""
        self.s, self.wd, self.lfsr, self.log, self.slots = s, Path(workdir), lfsr, log, slots
        self.history: list[dict] = []
        self.lock = threading.Lock()
        self.count = 0
        self.allowed: list[tuple[float, ...]] | None = None

    def evaluate(self, x) -> dict:
        x = np.asarray(x, float)
        if self.allowed is None:
            self.allowed = self.s.allowed()
        bad = [f"{g}={v:.4f}" for g, v, a in zip(self.s.groups, x, self.allowed)
               if not any(abs(v - w) < 1e-9 for w in a)]
        if bad:
            raise BenchError(f"{self.s.cell}: widths not modelled / not drawable: {', '.join(bad)}")
        with self.lock:
            self.count += 1
            k = self.count
        wd = self.wd / f"e{k:04d}"
        dut = write_netlist(self.s, x, wd / f"{self.s.cell}.sized.spice")
        with (self.slots or contextlib.nullcontext()):
            r = pdp(dut, wd, lfsr=self.lfsr)
        rec = {"eval": k, "widths": [round(float(v), 4) for v in x], **r}
        with self.lock:
            self.history.append(rec)
        if self.log:
            self.log(f"{self.s.cell} eval {k}: PDP {r['pdp']*1e15:.4f} fJ "
                     f"(D->Q {r['dq']*1e12:.1f} ps, P {r['power']*1e6:.2f} uW)")
        return r

    def __call__(self, x) -> float:
        return self.evaluate(x)["pdp"] * 1e15


def fd_point(w: float, allowed: tuple[float, ...], step: float = FD_STEP) -> float:
    """The finite-difference neighbour of the allowed width ``w``: the allowed
    width nearest to w + step among those above w, or (at the top) nearest to
    w - step among those below."""
    up = [a for a in allowed if a > w + 1e-9]
    if up:
        return tech.snap_width(w + step, up)
    down = [a for a in allowed if a < w - 1e-9]
    if not down:
        raise ValueError(f"width {w}: no other allowed width")
    return tech.snap_width(w - step, down)


def optimise(cell: str, *, workers: int = 4, maxiter: int = 6, log=print,
             lfsr: dict = LFSR, workdir: Path | None = None, slots=None) -> dict:
    s = read_cdl(cell)
    wd = Path(workdir or paths.BUILD / "sizing" / cell)
    obj = Objective(s, wd, lfsr, log, slots)
    x0 = s.start()
    allowed = s.allowed()
    off = [f"{g}={w}" for g, w, a in zip(s.groups, x0, allowed) if not any(abs(w - v) < 1e-9 for v in a)]
    if off:
        raise BenchError(f"{cell}: current widths not modelled or outside the template bounds: {off}")
    # variables: the groups with more than one allowed width; the others stay
    free = [i for i, a in enumerate(allowed) if len(a) > 1]
    lo = np.array([allowed[i][0] for i in free])
    hi = np.array([allowed[i][-1] for i in free])
    ex = ThreadPoolExecutor(max_workers=workers)
    cache: dict[tuple, dict] = {}
    clock = threading.Lock()

    def full(xf) -> np.ndarray:
        """Free variables (continuous) -> all widths, each snapped to an allowed width."""
        x = x0.copy()
        for i, v in zip(free, xf):
            x[i] = tech.snap_width(float(v), allowed[i])
        return x

    def f(x) -> dict:
        key = tuple(np.round(x, 6))
        with clock:
            hit = cache.get(key)
        if hit is None:
            hit = obj.evaluate(x)
            with clock:
                cache[key] = hit
        return hit

    def fg(xf):
        x = full(xf)
        pts = [x]
        for i in free:
            y = x.copy()
            y[i] = fd_point(x[i], allowed[i])
            pts.append(y)
        vals = [r["pdp"] * 1e15 for r in ex.map(f, pts)]
        # gradient over the step actually taken (between two modelled widths)
        g = np.array([(vals[k + 1] - vals[0]) / (pts[k + 1][i] - x[i]) for k, i in enumerate(free)])
        return vals[0], g

    t0 = time.time()
    if free:
        res = minimize(fg, x0[free], jac=True, method="L-BFGS-B", bounds=list(zip(lo, hi)),
                       options={"maxiter": maxiter, "maxfun": maxiter * 2 + 2})
        xr = full(res.x)
        xc = [float(v) for v in res.x]
        sci = {"message": str(res.message), "nit": int(res.nit), "nfev": int(res.nfev)}
    else:
        xr, xc, sci = x0.copy(), [], {"message": "no free variable", "nit": 0, "nfev": 0}
    ex.shutdown()
    start = f(x0)
    final = f(xr)
    best = (xr, final) if final["pdp"] <= start["pdp"] else (x0, start)
    return {"cell": cell, "groups": s.groups, "kind": [s.kind[g] for g in s.groups],
            "devices": {g: [d.name for d in s.devices if s.group_of[d.name] == g] for g in s.groups},
            "free": [s.groups[i] for i in free],
            "allowed": {g: [a[0], a[-1], len(a)] for g, a in zip(s.groups, allowed)},
            "start": {"widths": [float(v) for v in x0], **start},
            "optimum_continuous": xc,
            "rounded": {"widths": [float(v) for v in xr], **final},
            "best": {"widths": [float(v) for v in best[0]], **best[1]},
            "scipy": sci,
            "history": sorted(obj.history, key=lambda h: h["eval"]),
            "evaluations": obj.count, "seconds": time.time() - t0, "maxiter": maxiter}


def report(results: list[dict], errors: list[str]) -> str:
    L = ["# Sizing for PDP", "",
         "Written by `make size` (`python -m iris_weave.charz.sizing`); the cells' files are not "
         "changed (the widths below are for the layout engineer to apply).", "",
         "## Objective and model", "",
         "- PDP = D->Q x total power, tt, 25 C, 1.80 V, 500 MHz clock, 100 ps 20-80 % ramps, "
         "9 fF on Q; D = 5-bit LFSR (x^5+x^3+1), one period of 31 cycles (16 D transitions, "
         "activity 0.516; shorter than the 127 cycles of reports/flops.md, to afford more evaluations); power = supply + clock driver + data driver (vdd x charge drawn "
         "from each source) / period",
         f"- D->Q at the setup time where CLK->Q is 1.1 x settled CLK->Q (setup grid "
         f"{TSU_GRID[0]*1e12:.0f}..{TSU_GRID[-1]*1e12:.0f} ps step "
         f"{TSU_STEP*1e12:.0f} ps, extended in that step where it does not bracket the point, "
         f"within {TSU_LIMITS[0]*1e12:.0f}..{TSU_LIMITS[1]*1e12:.0f} ps; then bisection to "
         f"{RESOLUTION*1e12:.0f} ps and linear interpolation); mean of D rise and fall",
         f"- netlist: the hand-written CDL with estimated parasitics: AD = AS = W x {DIFF_LEN} um, "
         f"PD = PS = 2 (W + {DIFF_LEN} um) on every device, {C_WIRE*1e15:.1f} fF wire capacitance "
         "to ground on every non-supply net (no extraction: the numbers differ from "
         "reports/flops.md, which uses the extracted layouts)",
         f"- variables: one width per device group (series stacks, names differing by a letter "
         f"suffix, share one); widths on the {tech.SIZING_GRID} um grid within the procedural "
         f"template (nfet {tech.NFET_MIN_W}..{WN_MAX} um, pfet {tech.PFET_MIN_W}..{WP_MAX} um) "
         "and inside a model bin of the kit's models at L = 0.15 um (read from "
         "tech.SPICE_LIB's model files); groups with one such width (the nfets) stay fixed",
         f"- optimiser: scipy.optimize.minimize L-BFGS-B with bounds on continuous widths, each "
         f"evaluation at the nearest allowed widths; forward differences of {FD_STEP} um from "
         "there to an allowed width, divided by the step taken, evaluated in parallel; history in build/sizing/<cell>.json", ""]
    if results:
        L += ["## Result", "",
              "| cell | PDP now (fJ) | PDP optimum (fJ) | change | D->Q now / opt (ps) | "
              "power now / opt (uW) | evaluations | iterations | wall |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in results:
            a, b = r["start"], r["best"]
            L.append(f"| {r['cell']} | {a['pdp']*1e15:.4f} | {b['pdp']*1e15:.4f} | "
                     f"{(b['pdp']/a['pdp']-1)*100:+.1f} % | {a['dq']*1e12:.1f} / {b['dq']*1e12:.1f} | "
                     f"{a['power']*1e6:.2f} / {b['power']*1e6:.2f} | {r['evaluations']} | "
                     f"{r['scipy']['nit']} (max {r['maxiter']}) | {r['seconds']:.0f} s |")
        L.append("")
        for r in results:
            L += [f"### {r['cell']}", "",
                  f"scipy: {r['scipy']['message']} ({r['scipy']['nit']} iterations, "
                  f"{r['scipy']['nfev']} gradient evaluations). Rounded optimum PDP "
                  f"{r['rounded']['pdp']*1e15:.4f} fJ"
                  + ("" if r["best"]["pdp"] < r["start"]["pdp"] else
                     " -- not better than the current sizing, which is kept") + ".", "",
                  "Setup time D=0 / D=1: now "
                  f"{r['start']['setup0']*1e12:.1f} / {r['start']['setup1']*1e12:.1f} ps, optimum "
                  f"{r['best']['setup0']*1e12:.1f} / {r['best']['setup1']*1e12:.1f} ps. "
                  f"Variables: {len(r['free'])} of {len(r['groups'])} groups "
                  f"({', '.join(r['free']) or 'none'}); the others have one allowed width.", "",
                  "| group | devices | type | now (um) | optimum (um) |", "|---|---|---|---|---|"]
            for g, k, w0, w1 in zip(r["groups"], r["kind"], r["start"]["widths"], r["best"]["widths"]):
                L.append(f"| {g} | {' '.join(r['devices'][g])} | {k}fet | {w0:.2f} | {w1:.2f} |")
            L += ["", "History (PDP fJ per evaluation, in order): "
                  + ", ".join(f"{h['pdp']*1e15:.3f}" for h in r["history"]), ""]
    if errors:
        L += ["## Errors", ""] + [f"- {e}" for e in errors] + [""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--cells", default=None)
    ap.add_argument("--maxiter", type=int, default=6)
    ap.add_argument("--out", default=str(paths.ROOT / "reports" / "sizing.md"))
    a = ap.parse_args(argv)
    cells = a.cells.split(",") if a.cells else fb.library_flops()
    jobs = a.jobs or _jobs.slots()
    t0 = time.time()
    lock = threading.Lock()

    def log(m):
        with lock:
            print(f"[{time.time() - t0:7.1f} s] {m}", flush=True)

    # every cell may start `jobs` evaluations; the shared semaphore keeps the
    # ngspice processes of all cells together at `jobs`
    slots = threading.BoundedSemaphore(jobs)
    results, errors = [], []

    def one(c):
        try:
            r = optimise(c, workers=jobs, maxiter=a.maxiter, log=log, slots=slots)
            out = paths.BUILD / "sizing" / f"{c}.json"
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(json.dumps(r, indent=1))
            return r
        except BenchError as e:
            log(f"ERROR {c}: {e}")
            return e

    with ThreadPoolExecutor(max_workers=len(cells)) as ex:
        for c, r in zip(cells, ex.map(one, cells)):
            (errors.append(f"{c}: {r}") if isinstance(r, Exception) else results.append(r))
    Path(a.out).write_text(report(results, errors))
    print(f"wrote {a.out}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
