"""A small ngspice bench for rising-edge D flip-flops (CLK, D -> Q).

Written for the flop comparison (``compare``), the Monte Carlo setup margin
(``montecarlo``) and the sizing optimiser (``sizing``); independent of the
characterisation bench in ``bench.py``.

Bench conditions (the same for every flop and every measurement):

* CLK: ideal periodic source, ``PERIOD`` = 2 ns (500 MHz), 50 % duty, low at
  t=0, first rising ramp starting at PERIOD/2.  Every input ramp is linear
  0-100 % over ``RAMP`` = SLEW/0.6 (``SLEW`` = 100 ps between 20 % and 80 %).
* D: ideal PWL source, same ramp; times given are the 50 % crossings.
* Q: ``LOAD`` = 9 fF to ground.  VPWR/VPB = vdd, VGND/VNB = 0.
* Models: tech.SPICE_LIB at the corner's process section (``<proc>_mm`` for
  mismatch Monte Carlo), ``.temp`` = corner temperature, gear integration,
  max time step ``TMAX``.
* Edge k of the clock has its 50 % crossing at ``edge(k) = PERIOD/2 + k*PERIOD
  + RAMP/2``.

Many points (transient runs) go into one ngspice process: the D waveform is
written with ``.param`` times, and each point is ``alterparam``..., ``reset``,
``tran``, ``wrdata``.  Waveforms come back as numpy arrays and every number
is computed here in Python (crossings by linear interpolation, charge by the
trapezoidal rule).  Anything that does not look like a working flop (no
output file, Q not reaching a rail, no capture) raises ``BenchError``; no
measurement returns a number from a broken bench.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from iris_weave import paths, tech
from iris_weave.charz import ngspice
from iris_weave.signoff.extract import subckt_ports

KIT_FLOP = "sky130_fd_sc_hd__dfxtp_1"
PERIOD = 2e-9
SLEW = 100e-12                 # 20-80 %
RAMP = SLEW / 0.6              # 0-100 % linear ramp
LOAD = 9e-15
TMAX = 5e-12
PUSHOUT = 0.10                 # setup/hold criterion: CLK->Q pushed out by 10 %
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
SIGNAL = {"CLK": "clkpin", "D": "d", "Q": "q"}


class BenchError(Exception):
    """A bench that cannot give a number: the message says why (and names the log)."""


def edge(k: int) -> float:
    """50 % crossing of the k-th rising clock edge."""
    return PERIOD / 2 + k * PERIOD + RAMP / 2


# --------------------------------------------------------------------------
# Devices under test
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Dut:
    name: str
    netlist: Path
    subckt: str
    ports: tuple[str, ...]
    area: float          # um^2
    width: float         # um
    height: float        # um
    source: str          # 'pex' (Magic extraction) or 'schematic'


def library_flops() -> list[str]:
    """Every single-bit flop of cells/ ("function": "flop", no "bits"): the
    four flops of the study; the multi-bit banks are measured bit by bit by
    the characteriser, not in this bench."""
    from iris_weave import cells as cellsrc
    return [c.name for c in map(cellsrc.load, paths.all_cells())
            if c.function == "flop" and not c.bits]


def lef_size(lef: Path, macro: str) -> tuple[float, float]:
    text = Path(lef).read_text()
    m = re.search(rf"^MACRO\s+{re.escape(macro)}\s*$(.*?)^END\s+{re.escape(macro)}\b",
                  text, re.M | re.S)
    if not m:
        raise BenchError(f"{lef}: no MACRO {macro}")
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    if not s:
        raise BenchError(f"{lef}: MACRO {macro} has no SIZE")
    return float(s.group(1)), float(s.group(2))


def _gds_size(cell: str) -> tuple[float, float]:
    """Cell size from the prBoundary of the generated GDS (if the LEF is missing)."""
    import gdstk
    lib = gdstk.read_gds(str(paths.gds(cell)))
    want = {tech.LAYERS["prBoundary"], tech.LAYERS["prBoundary.boundary"]}
    for c in lib.cells:
        if c.name == cell:
            pts = [p.points for p in c.polygons if (p.layer, p.datatype) in want]
            if pts:
                a = np.concatenate(pts)
                return float(np.ptp(a[:, 0])), float(np.ptp(a[:, 1]))
    raise BenchError(f"{paths.gds(cell)}: no prBoundary in {cell}")


def pex_dut(cell: str, build: bool = True) -> Dut:
    """Extracted (parasitic C) netlist of a library flop or of the kit flop."""
    if cell.startswith("sky130_fd_sc_hd__"):
        pex = paths.BUILD / "signoff" / cell / f"{cell}.pex.spice"
        with paths.lock(f"cell_{cell}"):      # xdist workers share this extraction
            if not pex.is_file():
                if not build:
                    raise BenchError(f"{pex}: no extraction")
                from iris_weave.signoff.extract import extract_kit
                pex = extract_kit(cell).pex
        w, h = lef_size(tech.HD_LEF, cell)
    else:
        # the layout and extraction of the cell's current sources (once per
        # process): an extraction left in build/ by an earlier run of other
        # sources is never measured (a deleted keeper went unseen that way)
        from iris_weave.charz.characterise import extracted
        pex = extracted(cell)
        lef = paths.CELLS / cell / f"{cell}.lef"
        w, h = lef_size(lef, cell) if lef.is_file() else _gds_size(cell)
    # a private copy, taken under the cell's lock: another worker may rebuild
    # the cell (and rewrite its extraction) while this bench runs
    own = paths.BUILD / "flopbench" / f"{cell}.{os.getpid()}.pex.spice"
    own.parent.mkdir(parents=True, exist_ok=True)
    with paths.lock(f"cell_{cell}"):
        text = pex.read_text()
    own.write_text(text)
    ports = subckt_ports(text, cell)
    if ports is None:
        raise BenchError(f"{pex}: no .subckt {cell}")
    return Dut(cell, own, cell, tuple(ports), round(w * h, 4), w, h, "pex")


def _check_ports(dut: Dut) -> None:
    missing = [p for p in list(SIGNAL) + list(POWER) if p not in dut.ports]
    extra = [p for p in dut.ports if p not in SIGNAL and p not in POWER]
    if missing or extra:
        raise BenchError(f"{dut.netlist}: {dut.subckt} ports {list(dut.ports)}: "
                         f"missing {missing}, unknown {extra} (bench wants CLK D Q + power)")


# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------
@dataclass
class Point:
    """One transient: D parameters (see ``d_source``) and a stop time."""
    name: str
    params: dict[str, float]
    tstop: float
    seed: int | None = None       # Monte Carlo: setseed before reset


D_PARAMS = ("dv0", "dv1", "td1", "td2", "td3", "td4")


def d_source(vdd: float) -> str:
    """D: dv0 until td1, dv1 until td2, dv0 until td3, dv1 until td4, then dv0
    (td* are 50 % crossings; put unused ones beyond the stop time, in order)."""
    h = RAMP / 2
    pts = ["0 {dv0}"]
    vals = ["dv0", "dv1", "dv0", "dv1", "dv0"]
    for i in range(4):
        pts.append(f"{{td{i+1}-{h:.6g}}} {{{vals[i]}}}")
        pts.append(f"{{td{i+1}+{h:.6g}}} {{{vals[i+1]}}}")
    return "Vd d 0 PWL(" + " ".join(pts) + ")"


def clock_source(vdd: float) -> str:
    return (f"Vclk clk 0 PULSE(0 {vdd} {PERIOD/2:.6g} {RAMP:.6g} {RAMP:.6g} "
            f"{PERIOD/2 - RAMP:.6g} {PERIOD:.6g})")


def default_params(vdd: float, tstop: float) -> dict[str, float]:
    return {"dv0": 0.0, "dv1": vdd, "td1": tstop + 1e-9, "td2": tstop + 2e-9,
            "td3": tstop + 3e-9, "td4": tstop + 4e-9}


def deck(dut: Dut | None, corner: tech.Corner, points: list[Point], outdir: Path, *,
         mc: bool = False, clock_to_pin: bool = True, d_text: str | None = None,
         vectors: tuple[str, ...] = ("v(clk)", "v(d)", "v(q)", "i(vvdd)", "i(vclk)", "i(vd)"),
         meas: list[str] | None = None) -> str:
    """The ngspice deck.  ``dut=None`` is the empty bench (sources and load only).
    ``clock_to_pin=False`` leaves the CLK pin unconnected from the clock source
    (a planted fault: any measurement on it must fail).  ``meas``: ``.control``
    meas lines per point instead of wrdata (``{i}`` is the point index)."""
    outdir = Path(outdir).resolve()        # absolute: the session may run elsewhere
    section = corner.process + ("_mm" if mc else "")
    vdd = corner.vdd
    lines = [f"* flopbench {dut.name if dut else 'empty'} {corner.name}",
             f".lib {tech.SPICE_LIB} {section}"]
    if dut:
        _check_ports(dut)
        lines.append(f".include {dut.netlist}")
    p0 = default_params(vdd, points[0].tstop if points else 1e-9)
    lines.append(".param " + " ".join(f"{k}={v:.6g}" for k, v in p0.items()))
    lines += [f".temp {corner.temp}", ".option method=gear",
              f"Vvdd vdd 0 {vdd}", clock_source(vdd),
              # the clock pin node is joined to the source through a 0 V meter
              f"Vclkm clk {'clkpin' if clock_to_pin else 'clkopen'} 0" ,
              d_text or d_source(vdd), f"Cload q 0 {LOAD:.6g}"]
    if not clock_to_pin:
        lines.append("Rclkopen clkopen 0 1e12")
    if dut:
        nets = [SIGNAL.get(p) or POWER[p] for p in dut.ports]
        lines.append(f"Xdut {' '.join(nets)} {dut.subckt}")
    else:
        lines += ["Rempty clkpin 0 1e15", "Remptyq q 0 1e15"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for i, pt in enumerate(points):
        if pt.seed is not None:
            lines.append(f"setseed {pt.seed}")
        for k, v in pt.params.items():
            lines.append(f"alterparam {k}={v:.9g}")
        lines.append("reset")
        lines.append(f"tran 1p {pt.tstop:.9g} 0 {TMAX:.3g}")
        if meas is None:
            lines.append(f"wrdata {outdir / f'p{i}.dat'} " + " ".join(vectors))
        else:
            lines += [m.format(i=i) for m in meas]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _bad_lines(out: str) -> list[str]:
    return [ln for ln in out.splitlines()
            if re.search(r"\b(error|singular|timestep too small|aborted)\b", ln, re.I)
            and "no such vector" not in ln.lower()]


def run_deck(text: str, workdir: Path, name: str = "bench") -> str:
    """Run a deck written by ``deck``: its circuit in a pooled ngspice session
    (the models load once for every deck on the same circuit), its .control
    commands in it; the output is kept in ``<workdir>/<name>.log``."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    sp = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    sp.write_text(text)
    circuit, commands = ngspice.split_control(text)
    try:
        out = ngspice.control(circuit, commands, workdir, failed=_bad_lines)
    except ngspice.NgspiceError as e:
        raise BenchError(f"ngspice failed on {sp}: {e}") from None
    log.write_text(out)
    bad = _bad_lines(out)
    if bad:
        raise BenchError(f"ngspice failed on {sp}: {'; '.join(bad[:3])}; log {log}")
    return out


@dataclass
class Wave:
    t: np.ndarray
    v: dict[str, np.ndarray]

    def __getitem__(self, k: str) -> np.ndarray:
        return self.v[k]


def read_wave(path: Path) -> Wave:
    if not path.is_file():
        raise BenchError(f"ngspice wrote no waveform {path}")
    with open(path) as f:
        names = f.readline().split()
    a = np.loadtxt(path, skiprows=1, ndmin=2)
    if a.shape[0] < 10 or a.shape[1] != len(names):
        raise BenchError(f"{path}: malformed waveform ({a.shape}, header {names})")
    t = a[:, 0]
    return Wave(t, {n.lower(): a[:, i] for i, n in enumerate(names) if i > 0})


def simulate(dut: Dut | None, corner: tech.Corner, points: list[Point], workdir: Path,
             name: str = "bench", **kw) -> list[Wave]:
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for f in workdir.glob("p*.dat"):
        f.unlink()
    run_deck(deck(dut, corner, points, workdir, **kw), workdir, name)
    return [read_wave(workdir / f"p{i}.dat") for i in range(len(points))]


# --------------------------------------------------------------------------
# Waveform arithmetic
# --------------------------------------------------------------------------
def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float,
             before: float = np.inf) -> float | None:
    """First time in (after, before) where y crosses level in the given direction."""
    s = (y - level) if rising else (level - y)
    i0 = np.searchsorted(t, after)
    for i in np.nonzero((s[i0:-1] < 0) & (s[i0 + 1:] >= 0))[0] + i0:
        tc = t[i] + (t[i + 1] - t[i]) * (-s[i]) / (s[i + 1] - s[i])
        if tc > after and tc < before:
            return float(tc)
        if tc >= before:
            return None
    return None


def value_at(t: np.ndarray, y: np.ndarray, at: float) -> float:
    if at < t[0] or at > t[-1]:
        raise BenchError(f"sample time {at:.4g} outside the simulated {t[0]:.4g}..{t[-1]:.4g}")
    return float(np.interp(at, t, y))


def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    if a < t[0] - 1e-15 or b > t[-1] + 1e-15:
        raise BenchError(f"integration window {a:.4g}..{b:.4g} outside {t[0]:.4g}..{t[-1]:.4g}")
    tt = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
    return float(np.trapezoid(np.interp(tt, t, y), tt))


def logic(v: float, vdd: float) -> int | None:
    if v <= 0.1 * vdd:
        return 0
    if v >= 0.9 * vdd:
        return 1
    return None


# --------------------------------------------------------------------------
# Capture points: D goes to v at edge(1) - tsu (setup) and back at edge(1) + th
# --------------------------------------------------------------------------
def capture_point(name: str, vdd: float, v: int, tsu: float, th: float | None = None,
                  seed: int | None = None) -> Point:
    """Edge 0 stores !v (D = !v from t=0); D moves to v so that its 50 % crossing
    is ``tsu`` before edge 1, and (if ``th`` is given) back to !v ``th`` after
    edge 1.  Stop at edge(1) + 0.9 PERIOD."""
    tstop = edge(1) + 0.9 * PERIOD
    p = default_params(vdd, tstop)
    p["dv0"], p["dv1"] = (0.0, vdd) if v else (vdd, 0.0)
    p["td1"] = edge(1) - tsu
    if th is not None:
        p["td2"] = max(edge(1) + th, p["td1"] + RAMP + 1e-12)
    return Point(name, p, tstop, seed)


@dataclass
class Capture:
    ok: bool
    clkq: float          # s (inf if Q never moved)
    dq: float            # D 50 % -> Q 50 %
    final: int | None
    why: str = ""


def judge_capture(w: Wave, vdd: float, v: int, tsu: float, clkq_max: float | None) -> Capture:
    q = w["v(q)"]
    t = w.t
    e1 = edge(1)
    before = logic(value_at(t, q, edge(0) + 0.9 * PERIOD), vdd)
    if before != 1 - v:
        return Capture(False, np.inf, np.inf, before,
                       f"edge 0 did not store {1 - v} (Q={before})")
    tc = crossing(t, q, vdd / 2, bool(v), e1 - 0.5 * PERIOD)
    final = logic(q[-1], vdd)
    if tc is None or final != v:
        return Capture(False, np.inf, np.inf, final, "Q did not capture")
    clkq = tc - e1
    ok = clkq_max is None or clkq <= clkq_max
    return Capture(ok, clkq, tc - (e1 - tsu), final, "" if ok else "push-out")


# --------------------------------------------------------------------------
# LFSR data
# --------------------------------------------------------------------------
def lfsr(n: int, taps: tuple[int, int] = (7, 6), seed: int = 0x7F) -> list[int]:
    """Fibonacci LFSR x^7 + x^6 + 1 (maximal, period 127); output bit = LSB."""
    w = max(taps)
    s = seed & ((1 << w) - 1)
    if s == 0:
        raise ValueError("LFSR seed must be non-zero")
    out = []
    for _ in range(n):
        out.append(s & 1)
        fb = ((s >> (w - taps[0])) ^ (s >> (w - taps[1]))) & 1
        s = (s >> 1) | (fb << (w - 1))
    return out


def pwl_bits(bits: list[int], vdd: float, t_first: float) -> str:
    """D: bit k is applied with its 50 % crossing at t_first + k*PERIOD (before
    that, D = bits[0])."""
    h = RAMP / 2
    pts = [f"0 {bits[0] * vdd:.4g}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tk = t_first + k * PERIOD
            pts.append(f"{tk - h:.6g} {bits[k-1] * vdd:.4g}")
            pts.append(f"{tk + h:.6g} {bits[k] * vdd:.4g}")
    return "Vd d 0 PWL(" + " ".join(pts) + ")"
