"""Monte Carlo setup margin of the library flops (device mismatch, tt_mm).

    python -m iris_weave.charz.montecarlo [-j N] [--samples 3000] [--cells a,b]

The extracted (Magic C) netlist of each flop runs in the ``flopbench`` bench
(500 MHz clock, 100 ps 20-80 % ramps, 9 fF load) at 25 C, 1.80 V with the
kit's ``tt_mm`` model section: every device gets its own mismatch draw.
Sample i uses ``setseed SEED0 + i`` before every ``reset`` of its runs, so a
sample is the same circuit at every setup time and the run is reproducible.
A per-run fingerprint (supply current at t = 0.1 ns, before any input moves)
is compared across all runs of one sample; a difference is an error.

One run of a sample at setup time tsu (D 50 % to CLK 50 %):
edge 0 stores 0; D rises tsu before edge 1 and falls tsu before edge 2
(D high for one period).  The sample *passes* at tsu when Q, read 0.9
period after each edge, is at the right rail (within 10 % of vdd) after all
three edges: 0, 1, 0 -- both data directions captured.

Setup times form a grid (``STEP``, centred on the mismatch-free critical
setup time).  Pass/fail is assumed monotonic in tsu for one sample.

* Pilot: the first ``PILOT`` samples run at the top of the grid (a sample
  that fails there fails at every grid point), then each one's critical
  grid point (smallest passing tsu) is found by bisection.
* Screen: every other sample runs once at the screen level, the grid point
  at or above the pilot's mean + ``SCREEN_SIGMA`` sigma of the critical
  points.  A sample that passes there has its critical point at or below
  it; one that fails is bisected between the screen level and the top.
  So the yield is exact over all samples from the screen level up (where
  the chosen setup time lies: 99.9 % needs no failure in 3000), and from
  the pilot alone below it; a run costs about pilot x 8 + samples runs
  instead of samples x 8.

Yield at tsu = samples whose critical point <= tsu / samples; its one-sided
95 % lower bound is Clopper-Pearson.  The chosen setup time is the smallest
grid point, counted over every sample, whose lower bound exceeds 99.9 %
(needs >= 2995 samples without a failure).  If no sample fails at the
screen level, the chosen point is the screen level: the minimum may lie
lower (the report says so).
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.stats import beta

from iris_weave import paths, tech
from iris_weave.jobs import slots
from iris_weave.charz import flopbench as fb
from iris_weave.charz.flopbench import BenchError, Dut, Point

CORNER = "tt_025C_1v80"
SEED0 = 1000
STEP = 2e-12
HALF_SPAN = 64           # grid points either side of the nominal critical setup
TARGET = 0.999
CONFIDENCE = 0.95
BATCH = 60               # samples per ngspice process
PILOT = 100              # samples bisected in full before the others are screened
SCREEN_SIGMA = 2.5       # screen level: pilot mean + this many pilot sigmas


def point(vdd: float, tsu: float, seed: int | None) -> Point:
    tstop = fb.edge(2) + 0.9 * fb.PERIOD + 20e-12
    p = fb.default_params(vdd, tstop)
    p["td1"] = fb.edge(1) - tsu
    p["td2"] = fb.edge(2) - tsu
    return Point(f"su{tsu:.3g}", p, tstop, seed)


MEAS = [f"meas tran q{k}_{{i}} find v(q) at={fb.edge(k) + 0.9 * fb.PERIOD:.6g}" for k in range(3)]
MEAS.append("meas tran fp_{i} find i(vvdd) at=0.1n")
WANT = (0, 1, 0)


def run_batch(dut: Dut, corner: tech.Corner, jobs: list[tuple[int | None, float]], workdir: Path,
              mc: bool = True, clock_to_pin: bool = True) -> list[tuple[bool, float]]:
    """(seed, tsu) runs in one ngspice process -> (pass, fingerprint) each."""
    vdd = corner.vdd
    pts = [point(vdd, tsu, seed) for seed, tsu in jobs]
    text = fb.deck(dut, corner, pts, Path(workdir), mc=mc, meas=MEAS, clock_to_pin=clock_to_pin)
    out = fb.run_deck(text, Path(workdir), "mc")
    vals = {}
    for m in re.finditer(r"^(q\d|fp)_(\d+)\s*=\s*(\S+)", out, re.M):
        vals[(m.group(1), int(m.group(2)))] = float(m.group(3))
    res = []
    for i in range(len(jobs)):
        try:
            qs = [vals[(f"q{k}", i)] for k in range(len(WANT))]
            fp = vals[("fp", i)]
        except KeyError:
            raise BenchError(f"{workdir}: run {i} has no measurement; log {workdir}/mc.log") from None
        got = tuple(fb.logic(q, vdd) for q in qs)
        res.append((got == WANT, fp))
    return res


def meets_target(k: int, n: int) -> bool:
    """The yield bound: k passing of n samples give a one-sided 95 % lower
    bound above 99.9 % (2995 of 2995 do, 2994 of 2994 and 2999 of 3000 not)."""
    return cp_lower(k, n) > TARGET


def cp_lower(k: int, n: int, conf: float = CONFIDENCE) -> float:
    """One-sided Clopper-Pearson lower bound of a proportion (k successes of n)."""
    if n == 0 or k == 0:
        return 0.0
    return float(beta.ppf(1 - conf, k, n - k + 1))


def nominal_setup(dut: Dut, corner: tech.Corner, workdir: Path, lo=-0.3e-9, hi=0.6e-9,
                  resolution=STEP / 2) -> float:
    """Critical setup time without mismatch (bisection, the same pass rule)."""
    (ok_hi, _), (ok_lo, _) = run_batch(dut, corner, [(None, hi), (None, lo)], workdir / "nom0",
                                       mc=False)
    if not ok_hi or ok_lo:
        raise BenchError(f"{dut.name}: nominal setup bracket {lo}..{hi} not valid "
                         f"(hi {'passes' if ok_hi else 'fails'}, lo {'passes' if ok_lo else 'fails'})")
    r = 0
    while hi - lo > resolution:
        r += 1
        mid = 0.5 * (lo + hi)
        ((ok, _),) = run_batch(dut, corner, [(None, mid)], workdir / f"nom{r}", mc=False)
        lo, hi = (lo, mid) if ok else (mid, hi)
    return hi


def run_cell(dut: Dut, n: int, *, workers: int | None = None, seed0: int = SEED0,
             corner=CORNER, workdir: Path | None = None, log=print,
             grid_centre: float | None = None, batch: int = BATCH,
             clock_to_pin: bool = True, pilot: int = PILOT) -> dict:
    """Critical grid point of every sample.  With ``n`` > ``pilot`` the
    samples past the pilot are *screened* (see the module text): the curve is
    exact from the screen level up, the pilot's curve is reported below it."""
    corner = tech.CORNERS[corner] if isinstance(corner, str) else corner
    wd = Path(workdir or paths.BUILD / "montecarlo" / dut.name)
    workers = workers or slots()
    t0 = time.time()
    centre = grid_centre if grid_centre is not None else nominal_setup(dut, corner, wd)
    grid = np.round((centre + STEP * np.arange(-HALF_SPAN, HALF_SPAN + 1)) / 1e-13) * 1e-13
    top = len(grid) - 1
    seeds = [seed0 + i for i in range(n)]
    lo = np.full(n, -1)          # index known failing (-1: below the grid)
    hi = np.full(n, top)         # index known passing
    fps: list[list[float]] = [[] for _ in range(n)]
    dead = np.zeros(n, bool)     # fails at the top of the grid
    rounds = [0]

    def do_round(which: list[int], idx: np.ndarray) -> list[bool]:
        rnd = rounds[0]
        rounds[0] += 1
        size = max(1, min(batch, math.ceil(len(which) / workers)))
        chunks = [which[i:i + size] for i in range(0, len(which), size)]
        out: dict[int, bool] = {}
        lock = threading.Lock()

        def one(ci_c):
            ci, c = ci_c
            r = run_batch(dut, corner, [(seeds[s], float(grid[idx[s]])) for s in c],
                          wd / f"r{rnd:02d}" / f"b{ci:03d}", clock_to_pin=clock_to_pin)
            with lock:
                for s, (ok, fp) in zip(c, r):
                    out[s] = ok
                    fps[s].append(fp)

        with ThreadPoolExecutor(max_workers=workers) as ex:
            list(ex.map(one, enumerate(chunks)))
        return [out[s] for s in which]

    def at(which: list[int], j: int, what: str) -> list[bool]:
        """Run ``which`` at grid index j; record pass (hi) / fail (lo)."""
        res = do_round(which, np.full(n, j))
        for s, ok in zip(which, res):
            if ok:
                hi[s] = min(hi[s], j)
            else:
                lo[s] = max(lo[s], j)
        log(f"{dut.name}: {what} at {grid[j]*1e12:.1f} ps: {len(which) - sum(res)} of "
            f"{len(which)} fail ({time.time() - t0:.0f} s)")
        return res

    def bisect(which: list[int], what: str) -> None:
        while True:
            act = [s for s in which if not dead[s] and hi[s] - lo[s] > 1]
            if not act:
                return
            mid = np.zeros(n, int)
            for s in act:
                mid[s] = max((lo[s] + hi[s]) // 2, 0)
            res = do_round(act, mid)
            for s, ok in zip(act, res):
                if ok:
                    hi[s] = mid[s]
                else:
                    lo[s] = mid[s]
            log(f"{dut.name}: {what} round: {len(act)} samples ({time.time() - t0:.0f} s)")

    first = list(range(min(n, pilot)))
    rest = list(range(len(first), n))
    # the pilot (every sample when n <= pilot): top of the grid, then bisection
    for s, ok in zip(first, at(first, top, "pilot, top of the grid")):
        dead[s] = not ok
    if dead[first].all():
        raise BenchError(f"{dut.name}: every sample fails at the top of the setup grid "
                         f"({grid[top]*1e12:.1f} ps): the bench does not work; see {wd}")
    bisect(first, "pilot")
    screen = None
    if rest:
        pc = grid[hi[first][~dead[first]]]
        level = pc.mean() + SCREEN_SIGMA * pc.std(ddof=1)
        screen = int(min(top, np.searchsorted(grid, level - 1e-15)))
        failed = [s for s, ok in zip(rest, at(rest, screen, "screen")) if not ok]
        if failed:
            for s, ok in zip(failed, at(failed, top, "screen failures, top of the grid")):
                dead[s] = not ok
            bisect(failed, "screen failures")
    for s in range(n):
        if len(set(fps[s])) != 1:
            raise BenchError(f"{dut.name}: sample seed {seeds[s]} is not the same circuit in all "
                             f"its runs (fingerprints {fps[s]}); mismatch draws not reproducible")
    crit = np.where(dead, np.inf, grid[np.minimum(hi, top)])
    pcrit = crit[first]
    curve = []
    for j, t in enumerate(grid):
        exact = screen is None or j >= screen
        k = int(np.sum(crit <= t + 1e-15)) if exact else int(np.sum(pcrit <= t + 1e-15))
        m = n if exact else len(first)
        curve.append({"tsu": float(t), "pass": k, "n": m, "yield": k / m,
                      "lower95": cp_lower(k, m)})
    chosen = next((c for c in curve if c["n"] == n and meets_target(c["pass"], c["n"])), None)
    return {"cell": dut.name, "corner": corner.name, "samples": n, "seed0": seed0,
            "seeds": [seeds[0], seeds[-1]], "nominal_setup": centre, "grid_step": STEP,
            "pilot": len(first), "screen": None if screen is None else float(grid[screen]),
            "screen_failures": int(np.sum(crit[rest] > grid[screen] + 1e-15)) if rest else 0,
            "critical": [float(x) for x in crit], "curve": curve, "chosen": chosen,
            "failing_at_top": int(dead.sum()), "below_grid": int(np.sum(hi == 0)),
            "seconds": time.time() - t0, "rounds": rounds[0]}


def report(results: list[dict], full_n: int, missing: list[str] = ()) -> str:
    L = ["# Monte Carlo setup margin", "",
         "Written by `make montecarlo` (`python -m iris_weave.charz.montecarlo`). Method "
         "(see the module docstring): extracted netlist (Magic, parasitic C), kit `tt_mm` "
         "section (per-device mismatch), 25 C, 1.80 V, 500 MHz clock, 100 ps 20-80 % ramps, "
         "9 fF load. Sample i = `setseed " f"{SEED0} + i` before each run; a sample passes at a "
         "setup time when both D directions are captured (Q at the right rail 0.9 period after "
         f"each of 3 edges). Setup grid step {STEP*1e12:.0f} ps around the mismatch-free "
         "critical setup; per-sample critical point by bisection (pass/fail assumed monotonic "
         "in the setup time for one sample). Lower bound: one-sided 95 % Clopper-Pearson. "
         f"Target: yield > {TARGET*100:.1f} % at 95 % confidence, which needs at least "
         f"{math.ceil(math.log(1 - CONFIDENCE) / math.log(TARGET))} passing samples and no failure.",
         ""]
    for r in results:
        n = r["samples"]
        L += [f"## {r['cell']}", "",
              f"- samples: {n} (seeds {r['seeds'][0]}..{r['seeds'][1]}), "
              f"{r['seconds']:.0f} s wall, {r['rounds']} rounds",
              f"- mismatch-free critical setup: {r['nominal_setup']*1e12:.1f} ps",
              f"- samples failing even at the top of the grid: {r['failing_at_top']}; "
              f"passing at the bottom of the grid: {r['below_grid']}"]
        crit = np.array(r["critical"])
        pc = crit[:r.get("pilot", n)]
        fin = pc[np.isfinite(pc)]
        if len(fin):
            L.append(f"- per-sample critical setup ({len(pc)} fully bisected samples): mean "
                     f"{fin.mean()*1e12:.1f} ps, sigma "
                     f"{fin.std(ddof=1)*1e12 if len(fin) > 1 else 0:.1f} ps; max over all "
                     f"{n}: {crit[np.isfinite(crit)].max()*1e12:.1f} ps")
        if r.get("screen") is not None:
            L.append(f"- pilot: first {r['pilot']} samples bisected in full; the other "
                     f"{n - r['pilot']} screened at {r['screen']*1e12:.0f} ps (pilot mean + "
                     f"{SCREEN_SIGMA} sigma): {r['screen_failures']} failed there and were "
                     f"bisected; rows below {r['screen']*1e12:.0f} ps count the pilot only")
        c = r["chosen"]
        if c and r.get("screen") is not None and c["tsu"] <= r["screen"] + 1e-15:
            L.append(f"- no sample fails at the screen level: the chosen point is the screen "
                     f"level, an upper bound of the smallest passing one")
        if c:
            L.append(f"- **chosen setup time: {c['tsu']*1e12:.0f} ps** (yield {c['pass']}/{c['n']}, "
                     f"95 % lower bound {c['lower95']*100:.3f} %)")
        else:
            allpass = next((x for x in r["curve"] if x["pass"] == x["n"]), None)
            bound = (1 - CONFIDENCE) ** (1 / n)
            L.append(f"- **no setup time reaches a 95 % lower bound above {TARGET*100:.1f} % with "
                     f"{n} samples** (the best possible bound with {n} samples is "
                     f"{bound*100:.2f} %)" + (
                         f"; all {n} samples pass from {allpass['tsu']*1e12:.0f} ps "
                         f"(95 % lower bound {allpass['lower95']*100:.2f} %)" if allpass else ""))
        L += ["", "| setup (ps) | passing | samples | yield | 95 % lower bound |",
              "|---|---|---|---|---|"]
        first_all = next((j for j, x in enumerate(r["curve"]) if x["pass"] == x["n"]), len(r["curve"]) - 1)
        first_any = next((j for j, x in enumerate(r["curve"]) if x["pass"] > 0), 0)
        for x in r["curve"][max(first_any - 1, 0):min(first_all + 3, len(r["curve"]))]:
            L.append(f"| {x['tsu']*1e12:.0f} | {x['pass']} | {x['n']} | {x['yield']*100:.2f} % | "
                     f"{x['lower95']*100:.3f} % |")
        L.append("")
    if missing:
        L += [f"Not in this report (no finished run in build/montecarlo/): {', '.join(missing)}.", ""]
    L += [f"Full run (the target sample count): `make montecarlo MC_SAMPLES={full_n}` "
          f"(= `python -m iris_weave.charz.montecarlo --samples {full_n}`).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--samples", type=int, default=3000)
    ap.add_argument("--cells", default=None)
    ap.add_argument("--out", default=str(paths.ROOT / "reports" / "montecarlo.md"))
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from build/montecarlo/<cell>.json")
    a = ap.parse_args(argv)
    cells = a.cells.split(",") if a.cells else fb.library_flops()
    if a.report_only:
        rs = [json.loads((paths.BUILD / "montecarlo" / f"{c}.json").read_text()) for c in cells
              if (paths.BUILD / "montecarlo" / f"{c}.json").is_file()]
        done = {r["cell"] for r in rs}
        Path(a.out).write_text(report(rs, 3000, [c for c in fb.library_flops() if c not in done]))
        return 0
    results = []
    t0 = time.time()
    for c in cells:
        dut = fb.pex_dut(c)
        r = run_cell(dut, a.samples, workers=a.jobs,
                     log=lambda m: print(f"[{time.time() - t0:7.1f} s] {m}", flush=True))
        results.append(r)
        out = paths.BUILD / "montecarlo" / f"{c}.json"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(r, indent=1))
    Path(a.out).write_text(report(results, 3000))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
