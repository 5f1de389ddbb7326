"""The semi-dynamic flop sdynff_1 at ss (100 C, 1.60 V) on its Magic C extraction.

(a) Keeper margin.  The flop captures a value, the clock then stays high for
    HOLD (the longest time X is left to its keeper: while CK is high neither
    the precharge nor the evaluation window drives X).  D moves to the
    opposite value D_MOVES (2 ns) after the edge, which puts the worst leakage on X:
    X high sees the evaluation stack CK-D-S with only S off; X low sees the
    precharge pfet off and no pull-down but the keeper.  At NOISE_AT after
    the edge a double-exponential current (tau_a 200 ps, tau_b 10 ps, the
    strike shape of the soft-error study) removes (X high) or adds (X low)
    Q_NOISE at X.  Pass: X comes back within RECOVER_FRAC x vdd of its rail
    within RECOVER after the injection and stays there to the end of HOLD, and
    Q keeps the captured value throughout.
(b) Minimum pulse width of the internal pulse.  The window is CK rising to S
    falling (D = 0, X stays high, the NAND shuts the evaluation stack off).
    Measured at ss for every clock slew of the Liberty index; at the
    narrowest window the flop must capture both D values, and with D = 1 X
    must cross vdd/2 before the window closes (measured at the same slew).
(c) The same keeper test on the extraction with the keeper's two branches
    (every device gated by XB with X on its channel) deleted must fail.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from iris_weave import tech
from iris_weave.charz import characterise, flopbench as fb, ngspice

CELL = "sdynff_1"
SS = tech.CORNERS["ss_100C_1v60"]
HOLD = 100e-9            # s the clock stays high after the capturing edge
D_MOVES = 2e-9           # s after the edge: D to the opposite value (past the hold time at ss)
SETTLED = 3e-9           # s after the edge: X and Q have their values (past CLK->Q at ss)
NOISE_AT = 5e-9          # s after the edge
Q_NOISE = 10e-15         # C injected at X
TAU_A, TAU_B = 200e-12, 10e-12
RECOVER = 3e-9           # s
RECOVER_FRAC = 0.10
EDGE = 4e-9              # s: 50 % of the capturing clock edge (a first pulse at 0.5-2 ns stores the opposite)
RAMP = 0.1e-9 / 0.6      # 100 ps 20-80 %


@pytest.fixture(scope="module")
def pex() -> str:
    return fb.pex_dut(CELL).netlist.read_text()


def without_keeper(text: str) -> tuple[str, list[str]]:
    """The extraction with every transistor gated by XB that has X on its
    channel deleted (both keeper branches); returns the text and the lines."""
    out, gone = [], []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("X") and len(t) > 5 and t[2] == "XB" \
                and "X" in (t[1], t[3]):
            gone.append(ln)
            continue
        out.append(ln)
    return "\n".join(out) + "\n", gone


def _with_injection(text: str, frm: str, to: str, ipk: float, td: float) -> str:
    """The cell's subckt with a current source inside it (at an internal node)."""
    src = f"Iinj {frm} {to} EXP(0 {ipk:.6g} {td:.6g} {TAU_B:.6g} {td:.6g} {TAU_A:.6g})"
    m = re.search(rf"^\.ends\b.*$", text[text.lower().index(f".subckt {CELL.lower()}"):],
                  re.M | re.I)
    k = text.lower().index(f".subckt {CELL.lower()}") + m.start()
    return text[:k] + src + "\n" + text[k:]


def _ports(text: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    return m.group(1).split()


def _clk_pwl(vdd: float, ramp: float, t_hi: float) -> str:
    t0 = EDGE - ramp / 2
    t1 = t0 + t_hi
    return (f"PWL(0 0 0.5n 0 {0.5e-9 + RAMP:.6g} {vdd} 2n {vdd} {2e-9 + RAMP:.6g} 0 "
            f"{t0:.6g} 0 {t0 + ramp:.6g} {vdd} {t1:.6g} {vdd} {t1 + ramp:.6g} 0)")


def simulate(text: str, wd: Path, clk_ramp: float, d0: int, d1_at: float | None,
             tstop: float, probes: list[str], tmax: float = 5e-12) -> dict[str, np.ndarray]:
    """One transient at ss: a first clock pulse (0.5-2 ns) stores 1-d0; D
    moves to d0 at 2.5 ns; CLK rises at EDGE with clk_ramp (0-100 %), stays
    high until tstop; D moves back to 1-d0 at d1_at (if given)."""
    wd.mkdir(parents=True, exist_ok=True)
    vdd = SS.vdd
    (wd / "dut.spice").write_text(text)
    node = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0",
            "CLK": "clk", "D": "d", "Q": "q"}
    dv = [0.0, vdd][d0]
    dpwl = f"PWL(0 {vdd - dv} 2.5n {vdd - dv} {2.5e-9 + RAMP:.6g} {dv}"
    if d1_at is not None:
        dpwl += f" {d1_at:.6g} {dv} {d1_at + RAMP:.6g} {vdd - dv}"
    dpwl += ")"
    vecs = ["v(clk)", "v(d)", "v(q)"] + [f"v(xdut.{p})" for p in probes]
    deck = "\n".join([
        f"* {CELL} bench",
        f'.lib "{tech.SPICE_LIB}" {SS.process}',
        f'.include "{wd / "dut.spice"}"',
        f".temp {SS.temp:g}",
        ".option method=gear",
        f"Vvdd vdd 0 {vdd}",
        f"Vclk clk 0 {_clk_pwl(vdd, clk_ramp, tstop)}",
        f"Vd d 0 {dpwl}",
        "Cq q 0 9f",
        f"Xdut {' '.join(node[p] for p in _ports(text))} {CELL}",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"tran {tmax / 5:.4g} {tstop:.6g} 0 {tmax:.4g}",
        f"wrdata out.txt {' '.join(vecs)}", "quit", ".endc", ".end", ""])
    (wd / "bench.cir").write_text(deck)
    r = ngspice.run("bench.cir", wd)
    (wd / "ngspice.log").write_text(r.stdout + r.stderr)
    assert r.returncode == 0 and (wd / "out.txt").is_file(), f"ngspice failed, see {wd}"
    data = np.loadtxt(wd / "out.txt", skiprows=1, ndmin=2)
    assert data[-1, 0] >= tstop * 0.999, f"simulation stopped early, see {wd}"
    names = ["clk", "d", "q"] + probes
    return {"t": data[:, 0], **{n: data[:, 1 + k] for k, n in enumerate(names)}}


def keeper_margin(text: str, wd: Path, stored: int) -> dict:
    """Keeper test for one stored value (X = !stored after the edge)."""
    vdd = SS.vdd
    ipk = Q_NOISE / (TAU_A - TAU_B)
    td = EDGE + NOISE_AT
    # X high: charge leaves X (to VGND); X low: charge arrives from VPWR
    frm, to = ("X", "VGND") if stored == 0 else ("VPWR", "X")
    w = simulate(_with_injection(text, frm, to, ipk, td), wd, RAMP, stored,
                 EDGE + D_MOVES, EDGE + HOLD, ["X"], tmax=20e-12)
    t, x, q = w["t"], w["X"], w["q"]
    rail = vdd if stored == 0 else 0.0
    dev = np.abs(x - rail)
    before = (t > EDGE + SETTLED) & (t < td)
    after = t >= td + RECOVER
    qwant = vdd * stored
    qok = (t > EDGE + SETTLED)
    return {
        "x_before_ok": bool(np.all(dev[before] <= RECOVER_FRAC * vdd)),
        "peak_disturbance": float(dev[(t >= td) & (t < td + RECOVER)].max()),
        "recovered": bool(np.all(dev[after] <= RECOVER_FRAC * vdd)),
        "x_end": float(x[-1]),
        "q_ok": bool(np.all(np.abs(q[qok] - qwant) <= 0.5 * vdd)),
        "q_end": float(q[-1]),
    }


def keeper_holds(m: dict) -> bool:
    return m["x_before_ok"] and m["recovered"] and m["q_ok"]


@pytest.mark.parametrize("stored", [0, 1])
def test_keeper_margin_ss(pex, tmp_path, stored):
    m = keeper_margin(pex, tmp_path / f"k{stored}", stored)
    # the injection is a real disturbance, not lost in the bench
    assert m["peak_disturbance"] > RECOVER_FRAC * SS.vdd, m
    assert keeper_holds(m), m


def test_keeper_fault_is_caught(pex, tmp_path):
    text, gone = without_keeper(pex)
    assert len(gone) == 2, gone            # the pull-up and the pull-down branch
    res = [keeper_margin(text, tmp_path / f"k{s}", s) for s in (0, 1)]
    assert not all(keeper_holds(m) for m in res), res
    # and the intact netlist passes the same bench (the fault is what fails it)
    assert keeper_holds(keeper_margin(pex, tmp_path / "ok0", 0))


def pulse_window(text: str, wd: Path, clk_ramp: float) -> float:
    """CK 50 % rise to S 50 % fall with D = 0 (X stays high)."""
    w = simulate(text, wd, clk_ramp, 0, None, EDGE + 3e-9, ["CK", "S", "X"])
    vdd = SS.vdd
    tck = fb.crossing(w["t"], w["CK"], vdd / 2, True, EDGE - clk_ramp)
    ts = fb.crossing(w["t"], w["S"], vdd / 2, False, EDGE - clk_ramp)
    assert tck is not None and ts is not None, f"no pulse, see {wd}"
    return ts - tck


def test_min_pulse_width_ss(pex, tmp_path):
    vdd = SS.vdd
    ramps = [s * 1e-9 / 0.6 for s in characterise.SLEWS]
    widths = [pulse_window(pex, tmp_path / f"w{k}", r) for k, r in enumerate(ramps)]
    k = int(np.argmin(widths))
    ramp, wmin = ramps[k], widths[k]
    print(f"windows at ss (ps) per clock slew {characterise.SLEWS}: "
          f"{[round(w * 1e12, 1) for w in widths]}")
    assert wmin > 0
    for d in (0, 1):
        w = simulate(pex, tmp_path / f"cap{d}", ramp, d, None, EDGE + 3e-9, ["CK", "S", "X"])
        t = w["t"]
        assert abs(w["q"][-1] - d * vdd) < 0.1 * vdd, (d, w["q"][-1], widths)
        if d == 1:
            tck = fb.crossing(t, w["CK"], vdd / 2, True, EDGE - ramp)
            tx = fb.crossing(t, w["X"], vdd / 2, False, EDGE - ramp)
            assert tx is not None and tx - tck < wmin, (tx - tck, wmin)
            print(f"narrowest window {wmin * 1e12:.1f} ps; X reaches vdd/2 "
                  f"{(tx - tck) * 1e12:.1f} ps after CK")
