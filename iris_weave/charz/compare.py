"""Flop comparison: every library flop beside the kit's sky130_fd_sc_hd__dfxtp_1.

    python -m iris_weave.charz.compare [-j N] [--cells a,b] [--out reports/flops.md]

Every flop (the library's from their Magic C extraction, dfxtp_1 extracted
from the kit GDS by the same flow) runs in the same bench (``flopbench``:
clock period, ramps, load, models) at tt (25 C, 1.80 V) and ss (100 C,
1.60 V).  Measured:

* area: LEF cell size.
* CLK capacitance: charge delivered by the clock source into the CLK pin over
  the rising ramp window (half a period) and taken back over the falling one,
  divided by vdd, minus the same bench without the cell; mean of 4 cycles,
  for D static at 0 and at 1; reported: mean of rise, fall and both D values.
* clock energy per cycle with D static (0 and 1): supply energy plus the
  clock driver's energy (vdd x charge drawn from the clock source), 4 cycles.
* total energy per cycle at 50 % activity: D from a 7-bit LFSR (x^7+x^6+1,
  one full period, 127 cycles, 64 D transitions and 64 Q transitions), D
  changing at the clock's falling edge; supply + clock driver + data driver
  energy (vdd x charge drawn from each source), minus the empty bench.
* CLK->Q (rise, fall) with D settled 0.4 period before the edge.
* setup and hold: bisection (to 1 ps) on the D arrival time, criterion:
  CLK->Q pushed out by no more than 10 % of the settled CLK->Q and Q at the
  new value at the end of the cycle (hold: D moves back ``hold`` after the
  edge and Q must still reach and keep the captured value).
* D->Q at the setup time found: D 50 % to Q 50 %, mean of rise and fall.
* PDP = D->Q x total power (LFSR energy per cycle / period).
"""
from __future__ import annotations

import argparse
import json
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iris_weave import paths, tech
from iris_weave.jobs import slots
from iris_weave.charz import flopbench as fb
from iris_weave.charz.flopbench import BenchError, Dut, Point

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
N_CLOCK_CYCLES = 4
LFSR_BITS = 127
RESOLUTION = 1e-12
SU_LO = 0.45     # setup bracket: D 0.45 period after the edge must fail (pulsed flops have long windows)
H_HI = 0.45      # hold bracket: D held 0.45 period after the edge must pass


def _work(dut: str, corner: str, what: str) -> Path:
    return paths.BUILD / "flops" / dut / corner / what


def _corner(c) -> tech.Corner:
    return tech.CORNERS[c] if isinstance(c, str) else c


# --------------------------------------------------------------------------
# Clock pin capacitance and clock energy (D static)
# --------------------------------------------------------------------------
def _clock_points(vdd: float) -> tuple[list[Point], float, float]:
    t0 = fb.edge(2) - fb.RAMP / 2
    tstop = t0 + N_CLOCK_CYCLES * fb.PERIOD
    pts = []
    for v in (0, 1):
        p = fb.default_params(vdd, tstop)
        p["dv0"], p["dv1"] = (0.0, vdd) if v else (vdd, 0.0)
        p["td1"] = fb.edge(0) + fb.PERIOD / 2          # D -> v at the falling clock edge
        pts.append(Point(f"clk_d{v}", p, tstop))
    return pts, t0, tstop


def _clock_numbers(w: fb.Wave, vdd: float, t0: float) -> dict:
    t, ic, iv, idd = w.t, -w["i(vclk)"], -w["i(vvdd)"], -w["i(vd)"]
    qr, qf = [], []
    for k in range(N_CLOCK_CYCLES):
        a = t0 + k * fb.PERIOD
        qr.append(fb.integral(t, ic, a, a + fb.PERIOD / 2))
        qf.append(fb.integral(t, ic, a + fb.PERIOD / 2, a + fb.PERIOD))
    a, b = t0, t0 + N_CLOCK_CYCLES * fb.PERIOD
    e_sup = vdd * fb.integral(t, iv, a, b)
    e_clk = vdd * fb.integral(t, np.maximum(ic, 0), a, b)
    e_d = vdd * fb.integral(t, np.maximum(idd, 0), a, b)
    return {"q_rise": float(np.mean(qr)), "q_fall": float(np.mean(qf)),
            "e_cycle": (e_sup + e_clk + e_d) / N_CLOCK_CYCLES}


def clock_pin(dut: Dut, corner, workdir: Path | None = None, *, clock_to_pin: bool = True) -> dict:
    """CLK capacitance (F) and clock energy per cycle (J) with D static at 0 and 1."""
    corner = _corner(corner)
    vdd = corner.vdd
    wd = Path(workdir or _work(dut.name, corner.name, "clock"))
    pts, t0, _ = _clock_points(vdd)
    waves = fb.simulate(dut, corner, pts, wd / "dut", clock_to_pin=clock_to_pin)
    empty = fb.simulate(None, corner, pts, wd / "empty")
    out = {}
    for v, w, we in zip((0, 1), waves, empty):
        # the flop must have taken D at edge 1 (proof that the clock reaches it)
        q = w["v(q)"]
        q0 = fb.logic(fb.value_at(w.t, q, fb.edge(0) + 0.9 * fb.PERIOD), vdd)
        q1 = fb.logic(fb.value_at(w.t, q, fb.edge(1) + 0.9 * fb.PERIOD), vdd)
        qe = fb.logic(float(q[-1]), vdd)
        if (q0, q1, qe) != (1 - v, v, v):
            raise BenchError(f"{dut.name} {corner.name}: flop did not capture D={v} at "
                             f"edge 1 (Q = {q0}, {q1}, {qe}); clock not reaching the cell? "
                             f"see {wd / 'dut'}")
        n, e = _clock_numbers(w, vdd, t0), _clock_numbers(we, vdd, t0)
        c_r = (n["q_rise"] - e["q_rise"]) / vdd
        c_f = -(n["q_fall"] - e["q_fall"]) / vdd
        if not (c_r > 0 and c_f > 0):
            raise BenchError(f"{dut.name} {corner.name}: CLK charge not positive "
                             f"(rise {c_r:.3g} F, fall {c_f:.3g} F); see {wd}")
        out[f"d{v}"] = {"c_rise": c_r, "c_fall": c_f, "e_clock": n["e_cycle"] - e["e_cycle"]}
    out["c_clk"] = float(np.mean([out[f"d{v}"][k] for v in (0, 1) for k in ("c_rise", "c_fall")]))
    return out


# --------------------------------------------------------------------------
# Timing: CLK->Q, setup and hold by bisection, D->Q at the setup time
# --------------------------------------------------------------------------
def timing(dut: Dut, corner, workdir: Path | None = None, *, resolution: float = RESOLUTION,
           log=None) -> dict:
    corner = _corner(corner)
    vdd, P = corner.vdd, fb.PERIOD
    wd = Path(workdir or _work(dut.name, corner.name, "timing"))
    settled = 0.4 * P
    # round 0: settled CLK->Q and the bracket ends
    pts = [fb.capture_point(f"nom{v}", vdd, v, settled) for v in (0, 1)]
    pts += [fb.capture_point(f"su_lo{v}", vdd, v, -SU_LO * P) for v in (0, 1)]
    pts += [fb.capture_point(f"h_lo{v}", vdd, v, settled, -0.35 * P) for v in (0, 1)]
    pts += [fb.capture_point(f"h_hi{v}", vdd, v, settled, H_HI * P) for v in (0, 1)]
    ws = fb.simulate(dut, corner, pts, wd / "r00")
    nom = [fb.judge_capture(ws[v], vdd, v, settled, None) for v in (0, 1)]
    for v in (0, 1):
        if not nom[v].ok:
            raise BenchError(f"{dut.name} {corner.name}: no capture of D={v} with "
                             f"{settled*1e12:.0f} ps setup ({nom[v].why}); see {wd/'r00'}")
    cmax = [(1 + fb.PUSHOUT) * nom[v].clkq for v in (0, 1)]
    chk = {("su", v): fb.judge_capture(ws[2 + v], vdd, v, -SU_LO * P, cmax[v]) for v in (0, 1)}
    chk.update({("h_lo", v): fb.judge_capture(ws[4 + v], vdd, v, settled, cmax[v]) for v in (0, 1)})
    chk.update({("h_hi", v): fb.judge_capture(ws[6 + v], vdd, v, settled, cmax[v]) for v in (0, 1)})
    for (k, v), c in chk.items():
        if c.ok == (k != "h_hi"):
            raise BenchError(f"{dut.name} {corner.name}: bracket end {k} D={v} "
                             f"{'passes' if c.ok else 'fails'} ({c.why}); see {wd/'r00'}")
    # bisection state: (kind, v) -> [lo (fail), hi (pass), capture at hi]
    st = {("setup", v): [-SU_LO * P, settled, nom[v]] for v in (0, 1)}
    st.update({("hold", v): [-0.35 * P, H_HI * P, chk[("h_hi", v)]] for v in (0, 1)})
    rnd = 0
    while any(s[1] - s[0] > resolution for s in st.values()):
        rnd += 1
        keys = [k for k, s in st.items() if s[1] - s[0] > resolution]
        pts = []
        for kind, v in keys:
            mid = 0.5 * (st[(kind, v)][0] + st[(kind, v)][1])
            pts.append(fb.capture_point(f"{kind}{v}", vdd, v, mid) if kind == "setup" else
                       fb.capture_point(f"{kind}{v}", vdd, v, settled, mid))
        ws = fb.simulate(dut, corner, pts, wd / f"r{rnd:02d}")
        for (kind, v), pt, w in zip(keys, pts, ws):
            s = st[(kind, v)]
            mid = 0.5 * (s[0] + s[1])
            c = fb.judge_capture(w, vdd, v, mid if kind == "setup" else settled, cmax[v])
            if c.ok:
                s[1], s[2] = mid, c
            else:
                s[0] = mid
        if log:
            log(f"{dut.name} {corner.name} timing round {rnd}")
    out = {"clkq_fall": nom[0].clkq, "clkq_rise": nom[1].clkq,
           "setup_fall": st[("setup", 0)][1], "setup_rise": st[("setup", 1)][1],
           "hold_fall": st[("hold", 0)][1], "hold_rise": st[("hold", 1)][1],
           "dq_fall": st[("setup", 0)][2].dq, "dq_rise": st[("setup", 1)][2].dq,
           "clkq_at_setup_fall": st[("setup", 0)][2].clkq,
           "clkq_at_setup_rise": st[("setup", 1)][2].clkq, "rounds": rnd}
    out["clkq"] = 0.5 * (out["clkq_rise"] + out["clkq_fall"])
    out["setup"] = max(out["setup_rise"], out["setup_fall"])
    out["hold"] = max(out["hold_rise"], out["hold_fall"])
    out["dq"] = 0.5 * (out["dq_rise"] + out["dq_fall"])
    return out


# --------------------------------------------------------------------------
# Total energy at 50 % activity (LFSR data)
# --------------------------------------------------------------------------
def lfsr_bits(n: int = LFSR_BITS) -> list[int]:
    b = fb.lfsr(n)
    return b + b[:3]


def activity(dut: Dut | None, corner, workdir: Path | None = None, *, n: int = LFSR_BITS, **kw) -> dict:
    """Energy per cycle (J) over cycles 2..n+1 of the LFSR run; checks that Q
    follows D every cycle."""
    corner = _corner(corner)
    vdd, P = corner.vdd, fb.PERIOD
    bits = lfsr_bits(n)
    wd = Path(workdir or _work(dut.name if dut else "empty", corner.name, "activity"))
    t_first = fb.edge(0) + P / 2 - P      # bit k crosses 50 % at edge(k-1) + P/2 (edge k stores it)
    tstop = fb.edge(n + 2) - fb.RAMP / 2
    d_text = fb.pwl_bits(bits, vdd, t_first)
    pt = Point("lfsr", fb.default_params(vdd, tstop), tstop)

    def energy(w: fb.Wave) -> tuple[float, dict]:
        t = w.t
        a, b = fb.edge(2) - fb.RAMP / 2, tstop
        e_sup = vdd * fb.integral(t, -w["i(vvdd)"], a, b)
        e_clk = vdd * fb.integral(t, np.maximum(-w["i(vclk)"], 0), a, b)
        e_d = vdd * fb.integral(t, np.maximum(-w["i(vd)"], 0), a, b)
        return (e_sup + e_clk + e_d) / n, {"supply": e_sup / n, "clock_driver": e_clk / n,
                                            "data_driver": e_d / n}

    (w,) = fb.simulate(dut, corner, [pt], wd / "dut", d_text=d_text, **kw)
    (we,) = fb.simulate(None, corner, [pt], wd / "empty", d_text=d_text)
    # functional check: edge k stores bits[k]
    q = w["v(q)"]
    wrong = []
    for k in range(n + 2):
        want = bits[k]
        got = fb.logic(fb.value_at(w.t, q, fb.edge(k) + 0.9 * P), vdd)
        if got != want:
            wrong.append((k, want, got))
    if wrong:
        raise BenchError(f"{dut.name if dut else 'empty'} {corner.name}: Q does not follow the "
                         f"LFSR data at {len(wrong)} edges (first {wrong[:3]}); see {wd}")
    e, parts = energy(w)
    e0, parts0 = energy(we)
    # windows k = 2..n+1: Q moves at edge k (bits[k-1] -> bits[k]), D at edge k + P/2
    d_tr = sum(bits[k] != bits[k + 1] for k in range(2, n + 2))
    q_tr = sum(bits[k] != bits[k - 1] for k in range(2, n + 2))
    return {"e_cycle": e - e0, "parts": {k: parts[k] - parts0[k] for k in parts},
            "cycles": n, "d_transitions": d_tr, "q_transitions": q_tr}


# --------------------------------------------------------------------------
# The whole comparison
# --------------------------------------------------------------------------
MEASUREMENTS = ("clock", "timing", "activity")


def run(cells: list[str] | None = None, corners=CORNERS, workers: int | None = None,
        out_json: Path | None = None, what=MEASUREMENTS) -> dict:
    cells = list(cells or fb.library_flops())
    names = [fb.KIT_FLOP] + [c for c in cells if c != fb.KIT_FLOP]
    workers = workers or slots()
    t_start = time.time()
    lock = threading.Lock()

    def log(msg):
        with lock:
            print(f"[{time.time() - t_start:7.1f} s] {msguard(msg)}", flush=True)

    def msguard(m):
        return m

    duts = {}
    errors = []
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(fb.pex_dut, n): n for n in names}
        for f in as_completed(futs):
            try:
                duts[futs[f]] = f.result()
                log(f"netlist {futs[f]}: {duts[futs[f]].netlist}")
            except Exception as e:          # reported, never dropped silently
                errors.append(f"{futs[f]}: no netlist: {e}")
                log(f"ERROR {futs[f]}: {e}")
    if fb.KIT_FLOP not in duts:
        raise BenchError(f"no netlist for the reference {fb.KIT_FLOP}: {errors}")
    tasks = [(n, c, k) for n in names if n in duts for c in corners
             for k in what]
    res: dict = {n: {c: {} for c in corners} for n in names}

    def one(task):
        n, c, k = task
        t0 = time.time()
        fn = {"clock": clock_pin, "timing": lambda d, cc: timing(d, cc, log=None),
              "activity": activity}[k]
        r = fn(duts[n], c)
        log(f"done {n} {c} {k} ({time.time() - t0:.1f} s)")
        return r

    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(one, t): t for t in tasks}
        log(f"{len(tasks)} tasks on {workers} workers")
        for f in as_completed(futs):
            n, c, k = futs[f]
            try:
                res[n][c][k] = f.result()
            except BenchError as e:
                errors.append(f"{n} {c} {k}: {e}")
                log(f"ERROR {n} {c} {k}: {e}")
    for n in names:
        for c in corners:
            r = res[n][c]
            if all(k in r for k in ("clock", "timing", "activity")):
                _derive(r)
    result = {"cells": names, "corners": list(corners), "results": res, "errors": errors,
              "area": {n: duts[n].area for n in duts}, "size": {n: [duts[n].width, duts[n].height]
                                                            for n in duts},
              "netlist": {n: str(duts[n].netlist.relative_to(paths.ROOT)) for n in duts},
              "seconds": time.time() - t_start, "workers": workers}
    out_json = Path(out_json or paths.BUILD / "flops" / "results.json")
    out_json.parent.mkdir(parents=True, exist_ok=True)
    out_json.write_text(json.dumps(result, indent=1))
    return result


def _f(x, scale, nd=1):
    return f"{x * scale:.{nd}f}"


# The measured rows of the report: (label, value from one cell's results at
# one corner, scale, decimals)
ROWS = [
    ("CLK capacitance (fF)", lambda r: r["clock"]["c_clk"], 1e15, 3),
    ("clock energy / cycle, D=0 (fJ)", lambda r: r["clock"]["d0"]["e_clock"], 1e15, 2),
    ("clock energy / cycle, D=1 (fJ)", lambda r: r["clock"]["d1"]["e_clock"], 1e15, 2),
    ("total energy / cycle, 50 % LFSR (fJ)", lambda r: r["activity"]["e_cycle"], 1e15, 2),
    ("total power at 500 MHz (uW)", lambda r: r["power"], 1e6, 2),
    ("CLK->Q rise (ps)", lambda r: r["timing"]["clkq_rise"], 1e12, 1),
    ("CLK->Q fall (ps)", lambda r: r["timing"]["clkq_fall"], 1e12, 1),
    ("setup, D rise (ps)", lambda r: r["timing"]["setup_rise"], 1e12, 0),
    ("setup, D fall (ps)", lambda r: r["timing"]["setup_fall"], 1e12, 0),
    ("hold, D rise (ps)", lambda r: r["timing"]["hold_rise"], 1e12, 0),
    ("hold, D fall (ps)", lambda r: r["timing"]["hold_fall"], 1e12, 0),
    ("D->Q at setup (ps)", lambda r: r["timing"]["dq"], 1e12, 1),
    ("PDP (fJ)", lambda r: r["pdp"], 1e15, 3),
]


def measure(dut: Dut, corner: str) -> dict:
    """Every measurement of one flop at one corner (what a ROWS getter reads)."""
    r = {"clock": clock_pin(dut, corner), "timing": timing(dut, corner, log=None),
         "activity": activity(dut, corner)}
    return _derive(r)


def _derive(r: dict) -> dict:
    """Power and PDP from the measurements of one cell at one corner."""
    r["power"] = r["activity"]["e_cycle"] / fb.PERIOD
    r["pdp"] = r["timing"]["dq"] * r["power"]
    return r


def report(result: dict) -> str:
    names, ref = result["cells"], fb.KIT_FLOP
    L = ["# Flops beside sky130_fd_sc_hd__dfxtp_1", "",
         "Written by `make flops` (`python -m iris_weave.charz.compare`). Every number "
         "below was measured in one ngspice bench (`iris_weave/charz/flopbench.py`) on the "
         "Magic C-extracted netlist of each cell (dfxtp_1 extracted from the kit GDS by the "
         "same flow); each cell's ratio to dfxtp_1 is in brackets.", "",
         "## Bench conditions", "",
         f"- clock: 500 MHz ({fb.PERIOD*1e9:.1f} ns), 50 % duty, ideal source; every input "
         f"ramp linear, {fb.SLEW*1e12:.0f} ps 20-80 % ({fb.RAMP*1e12:.1f} ps 0-100 %)",
         f"- output load: {fb.LOAD*1e15:.1f} fF on Q; VPWR=VPB=vdd, VGND=VNB=0",
         "- corners: tt 25 C 1.80 V and ss 100 C 1.60 V (kit combined models, gear, "
         f"max step {fb.TMAX*1e12:.0f} ps)",
         "- CLK capacitance: charge from the clock source over the rising half period and "
         "back over the falling half, / vdd, minus the empty bench; mean of rise and fall, "
         f"{N_CLOCK_CYCLES} cycles each, D static 0 and 1",
         "- clock energy / cycle (D static): supply energy + clock driver energy "
         "(vdd x charge drawn from the clock source), over "
         f"{N_CLOCK_CYCLES} cycles, minus the empty bench",
         f"- total energy / cycle at 50 % activity: D = 7-bit LFSR (x^7+x^6+1, seed 0x7F), "
         f"one full period of {LFSR_BITS} cycles: 64 D and 64 Q transitions (activity "
         f"{64/LFSR_BITS:.3f}); D changes at the falling clock edge; supply + clock driver "
         "+ data driver energy (vdd x charge drawn from each source), minus the empty bench; "
         "Q is checked against the data at every edge",
         "- CLK->Q: D settled 0.4 period before the edge; mean of Q rise and Q fall",
         f"- setup / hold: bisection to {RESOLUTION*1e12:.0f} ps on the D arrival time "
         f"(50 % points); pass = CLK->Q at most {fb.PUSHOUT*100:.0f} % above the settled "
         "CLK->Q and Q at the captured value at the end of the cycle; worst of both data "
         "directions",
         "- D->Q: D 50 % to Q 50 % with D arriving at the setup time found (each direction "
         "at its own setup time), mean of rise and fall",
         "- PDP = D->Q x total power (energy per cycle at 50 % activity / period)", ""]
    rows = [("area (um^2)", lambda n, c: result["area"][n], 1, 2)] + [
        (label, (lambda g: lambda n, c: g(result["results"][n][c]))(get), sc, nd)
        for label, get, sc, nd in ROWS]
    for c in result["corners"]:
        L += [f"## {c}", "", "| quantity | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
        for label, get, sc, nd in rows:
            cells_txt = []
            try:
                r0 = get(ref, c)
            except (KeyError, TypeError):
                r0 = None
            for n in names:
                try:
                    x = get(n, c)
                except (KeyError, TypeError):
                    cells_txt.append("not measured")
                    continue
                txt = _f(x, sc, nd)
                if n != ref and r0:
                    txt += f" ({x / r0:.2f}x)" if r0 > 0 else f" (ref {_f(r0, sc, nd)})"
                cells_txt.append(txt)
            L.append(f"| {label} | " + " | ".join(cells_txt) + " |")
        L.append("")
    L += ["Hold ratios are not meaningful where dfxtp_1's hold is negative, nor setup ratios "
          "where a setup time is negative; read the values.", ""]
    try:
        c = result["results"][ref]["tt_025C_1v80"]["clock"]["c_clk"]
        L += [f"Check against the kit: dfxtp_1's Liberty CLK capacitance (tt_025C_1v80) is "
              f"1.794 fF (rise 1.877, fall 1.712); this bench measures {c*1e15:.3f} fF on the Magic "
              f"extraction ({(c/1.794e-15-1)*100:+.1f} %). Magic puts 0.27 fF of grounded and "
              "0.22 fF of coupling capacitance (to the cell's own inverted clock, so counted twice "
              "by the Miller effect) on CLK; the same bench on the kit's schematic netlist "
              "without parasitics gave 1.33 fF (one trial). The comparison between cells is made "
              "on one extraction flow throughout.", ""]
    except KeyError:
        pass
    if result["errors"]:
        L += ["## Errors", ""] + [f"- {e}" for e in result["errors"]] + [""]
    L += [f"Run: {result['seconds']:.0f} s wall on {result['workers']} workers. Netlists: "
          + ", ".join(f"`{v}`" for v in result["netlist"].values()) + " (build/, not committed).", ""]
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--cells", default=None, help="comma-separated library flops (default: all)")
    ap.add_argument("--out", default=str(paths.ROOT / "reports" / "flops.md"))
    ap.add_argument("--what", default=",".join(MEASUREMENTS),
                    help="comma-separated subset of clock,timing,activity (the rest "
                         "reads 'not measured' in the report)")
    ap.add_argument("--report-only", action="store_true",
                    help="rewrite the report from build/flops/results.json")
    a = ap.parse_args(argv)
    if a.report_only:
        res = json.loads((paths.BUILD / "flops" / "results.json").read_text())
        Path(a.out).write_text(report(res))
        return 0
    what = tuple(w for w in a.what.split(",") if w)
    bad = set(what) - set(MEASUREMENTS)
    if bad:
        ap.error(f"--what: unknown {sorted(bad)}")
    res = run(a.cells.split(",") if a.cells else None, workers=a.jobs, what=what)
    Path(a.out).write_text(report(res))
    print(f"wrote {a.out}")
    return 1 if res["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
