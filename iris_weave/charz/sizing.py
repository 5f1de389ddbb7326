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
  direction; CLK->Q over a grid of setup times (``TSU_GRID``); the setup time
  bracket of the 1.1 x settled crossing is narrowed by bisection to 1 ps and
  the setup time interpolated linearly inside it, and
  D->Q = that setup time + 1.1 x settled CLK->Q; mean of D rise and D fall.
  (``compare`` finds the same point by bisection on the extracted netlist.)

Netlist: the cell's CDL (``cells/<cell>/<cell>.cdl``), widths replaced, every
device given estimated diffusion parasitics AD = AS = W x ``DIFF_LEN`` and
PD = PS = 2 (W + ``DIFF_LEN``), and every net other than the supplies a
fixed wire capacitance ``C_WIRE`` to ground.  The cell's files are never
written; the result goes to reports/sizing.md and build/sizing/.

Variables: one width per device group; devices whose names differ only by a
letter suffix (series stacks such as XMN5A/XMN5B) share a width.  nfet
widths in [tech.NFET_MIN_W, procedural.WN_MAX], pfet in [tech.PFET_MIN_W,
procedural.WP_MAX] (what the procedural template draws), on the
tech.SIZING_GRID (0.01 um) grid.  The optimiser (scipy.optimize.minimize,
L-BFGS-B, bounds, forward-difference gradient of ``FD_STEP`` evaluated in
parallel) works on continuous widths; the result is rounded to the grid and
evaluated again, and the better of rounded optimum and start is reported.
"""
from __future__ import annotations

import argparse
import json
import os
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
from iris_weave.charz import flopbench as fb
from iris_weave.charz.flopbench import BenchError, Dut, Point
from iris_weave.layout.procedural import WN_MAX, WP_MAX

CORNER = "tt_025C_1v80"
DIFF_LEN = 0.29          # um of contacted diffusion beside a gate (licon 0.17 + 2 x 0.06)
C_WIRE = 0.3e-15         # F per signal / internal net
TSU_GRID = np.arange(-120e-12, 601e-12, 40e-12)   # c2mff_1 sets up D=0 in ~320 ps (Liberty, tt)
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
    brackets = {}
    wdr = Path(workdir).resolve()
    for v in (0, 1):
        nom = fb.judge_capture(ws[k], vdd, v, settled, None)
        if not nom.ok:
            raise BenchError(f"{dut.name}: no capture of D={v} with settled data ({nom.why}); {workdir}")
        lim = (1 + fb.PUSHOUT) * nom.clkq
        cq = np.array([fb.judge_capture(ws[k + 1 + j], vdd, v, float(t), None).clkq
                       for j, t in enumerate(TSU_GRID)])
        k += 1 + len(TSU_GRID)
        ok = cq <= lim
        if not ok[-1] or ok[0]:
            raise BenchError(f"{dut.name}: setup grid {TSU_GRID[0]*1e12:.0f}..{TSU_GRID[-1]*1e12:.0f} ps "
                             f"does not bracket the 10 % push-out point (D={v}); {workdir}")
        j = int(np.nonzero(~ok)[0].max())          # last failing grid point
        brackets[v] = [float(TSU_GRID[j]), float(TSU_GRID[j + 1]), float(cq[j]), float(cq[j + 1]), lim]
        out[f"clkq{v}"] = nom.clkq
    # bisection inside the grid bracket (both directions per ngspice run)
    rnd = 0
    while any(b[1] - b[0] > RESOLUTION for b in brackets.values()):
        rnd += 1
        bp = [fb.capture_point(f"b{v}", vdd, v, 0.5 * (brackets[v][0] + brackets[v][1])) for v in (0, 1)]
        for p in bp:
            p.params["lf"] = 0.0
        wdb = wdr / f"b{rnd:02d}"
        wdb.mkdir(parents=True, exist_ok=True)
        t2 = fb.deck(dut, corner, bp, wdb, d_text=d_text, clock_to_pin=clock_to_pin)
        t2 = t2.replace(".param ", ".param lf=0 ", 1)
        fb.run_deck(t2, wdb, "bisect")
        for v, p in zip((0, 1), bp):
            b = brackets[v]
            mid = p.params["td1"]
            mid = fb.edge(1) - mid
            c = fb.judge_capture(fb.read_wave(wdb / f"p{v}.dat"), vdd, v, mid, None).clkq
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


class Objective:
    """PDP (fJ) of a schematic at given widths; every evaluation recorded."""

    def __init__(self, s: Schematic, workdir: Path, lfsr: dict = LFSR, log=None):
        self.s, self.wd, self.lfsr, self.log = s, Path(workdir), lfsr, log
        self.history: list[dict] = []
        self.lock = threading.Lock()
        self.count = 0

    def evaluate(self, x) -> dict:
        x = np.asarray(x, float)
        with self.lock:
            self.count += 1
            k = self.count
        wd = self.wd / f"e{k:04d}"
        dut = write_netlist(self.s, x, wd / f"{self.s.cell}.sized.spice")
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


def optimise(cell: str, *, workers: int = 4, maxiter: int = 6, log=print,
             lfsr: dict = LFSR, workdir: Path | None = None) -> dict:
    s = read_cdl(cell)
    wd = Path(workdir or paths.BUILD / "sizing" / cell)
    obj = Objective(s, wd, lfsr, log)
    x0 = s.start()
    lo = np.array([b[0] for b in s.bounds()])
    hi = np.array([b[1] for b in s.bounds()])
    if np.any(x0 < lo - 1e-9) or np.any(x0 > hi + 1e-9):
        raise BenchError(f"{cell}: current widths outside the template bounds")
    ex = ThreadPoolExecutor(max_workers=workers)
    cache: dict[tuple, float] = {}

    def f(x):
        key = tuple(np.round(x, 6))
        if key not in cache:
            cache[key] = obj(x)
        return cache[key]

    def fg(x):
        x = np.clip(np.asarray(x, float), lo, hi)
        pts = [x]
        for i in range(len(x)):
            y = x.copy()
            # forward step, backward where the upper bound is reached
            y[i] = x[i] + FD_STEP if x[i] + FD_STEP <= hi[i] + 1e-12 else x[i] - FD_STEP
            pts.append(y)
        vals = list(ex.map(f, pts))
        g = np.array([(vals[i + 1] - vals[0]) / (pts[i + 1][i] - x[i]) for i in range(len(x))])
        return vals[0], g

    t0 = time.time()
    res = minimize(fg, x0, jac=True, method="L-BFGS-B", bounds=list(zip(lo, hi)),
                   options={"maxiter": maxiter, "maxfun": maxiter * 2 + 2})
    ex.shutdown()
    xr = np.clip(np.round(res.x / tech.SIZING_GRID) * tech.SIZING_GRID, lo, hi)
    start = obj.evaluate(x0)
    final = obj.evaluate(xr)
    best = (xr, final) if final["pdp"] <= start["pdp"] else (x0, start)
    return {"cell": cell, "groups": s.groups, "kind": [s.kind[g] for g in s.groups],
            "devices": {g: [d.name for d in s.devices if s.group_of[d.name] == g] for g in s.groups},
            "start": {"widths": [float(v) for v in x0], **start},
            "optimum_continuous": [float(v) for v in res.x],
            "rounded": {"widths": [float(v) for v in xr], **final},
            "best": {"widths": [float(v) for v in best[0]], **best[1]},
            "scipy": {"message": str(res.message), "nit": int(res.nit), "nfev": int(res.nfev)},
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
         f"{(TSU_GRID[1]-TSU_GRID[0])*1e12:.0f} ps, then bisection to {RESOLUTION*1e12:.0f} ps and "
         "linear interpolation); mean of D rise and fall",
         f"- netlist: the hand-written CDL with estimated parasitics: AD = AS = W x {DIFF_LEN} um, "
         f"PD = PS = 2 (W + {DIFF_LEN} um) on every device, {C_WIRE*1e15:.1f} fF wire capacitance "
         "to ground on every non-supply net (no extraction: the numbers differ from "
         "reports/flops.md, which uses the extracted layouts)",
         f"- variables: one width per device group (series stacks, names differing by a letter "
         f"suffix, share one); nfet {tech.NFET_MIN_W}..{WN_MAX} um, pfet {tech.PFET_MIN_W}.."
         f"{WP_MAX} um (the procedural template), result rounded to {tech.SIZING_GRID} um",
         f"- optimiser: scipy.optimize.minimize L-BFGS-B with bounds, forward differences of "
         f"{FD_STEP} um evaluated in parallel; history in build/sizing/<cell>.json", ""]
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
    jobs = a.jobs or os.cpu_count() or 1
    t0 = time.time()
    lock = threading.Lock()

    def log(m):
        with lock:
            print(f"[{time.time() - t0:7.1f} s] {m}", flush=True)

    per = max(1, jobs // len(cells))
    results, errors = [], []

    def one(c):
        try:
            r = optimise(c, workers=per, maxiter=a.maxiter, log=log)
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
