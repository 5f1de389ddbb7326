"""Leakage of the committed Liberty files re-measured by a bench of its own.

Every leakage_power state of every cell at both corners: the state set by
the inputs (a flop's stored value written by one clock edge, a latch's by
its enable, then every input at the state's value), then held for 1 s with
gmin 1e-15 (ngspice's default 1e-12 across every junction exceeds a cell's
leakage, and a floating stack node decays over microseconds to
milliseconds), and the supply power averaged over the last tenth.  The deck
is written here from the Liberty's own words (when, ff/latch groups), not by
the characteriser.

Gate: each state's Liberty value within a factor 1.5 of the re-measured one
(1.4x passes, 1.6x fails); cell_leakage_power the mean of the states.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from iris_weave import paths, tech
from iris_weave.charz import ngspice
from libparse import parse
from test_charz_recheck import bank, header, ports, netlist

pytestmark = pytest.mark.xdist_group("charz_recheck")

FACTOR = 1.5
SETTLE = 1.0            # s
PHASE = 2e-9            # s between the steps that write the state
RAMP = 50e-12
WORK = paths.BUILD / "charz" / "recheck_leakage"
LIBS = {c: paths.ROOT / "lib" / f"iris_weave__{c}.lib" for c in tech.CORNERS}


def within_factor(value: float, reference: float, factor: float = FACTOR) -> bool:
    return reference / factor <= value <= reference * factor


def parse_when(when: str) -> dict[str, int]:
    return {t.lstrip("!"): int(not t.startswith("!")) for t in when.split("&")}


def phases(cg, state: dict[str, int], inputs: list[str]) -> dict[str, list[int]]:
    """Each input's value in four phases that leave the cell in ``state``."""
    out = {p: [state[p]] * 4 for p in inputs}
    ff, la = cg.sub("ff"), cg.sub("latch")
    if not ff and not la:
        return out
    g = (ff or la)[0]
    ctrl = g.attrs["clocked_on" if ff else "enable"]
    clk, active = ctrl.lstrip("!"), int(not ctrl.startswith("!"))
    funcs = {p.args[0]: p.attrs.get("function", "") for p in cg.sub("pin")
             if p.attrs.get("direction") == "output"}
    q = next(o for o in funcs if o in state and funcs[o].strip('"') in (g.args[0], g.args[1]))
    iq = state[q] if funcs[q].strip('"') == g.args[0] else 1 - state[q]
    datas = [x.attrs["next_state" if ff else "data_in"] for x in (ff or la)]
    for d in datas:
        if d in out:
            out[d] = [iq, iq, state[d], state[d]]
    if ff:       # edge to the active level writes iq; D moves; the clock ends as the state says
        out[clk] = [1 - active, active, active, state[clk]]
    else:        # transparent writes iq, closes, D moves, the enable ends as the state says
        out[clk] = [active, 1 - active, 1 - active, state[clk]]
    return out


def measure(cell: str, corner: str) -> list[tuple[str, float, float]]:
    """(when, Liberty nW, re-measured nW) for every leakage state."""
    lib = parse(LIBS[corner].read_text())
    cg = lib.one("cell", cell)
    cor = tech.CORNERS[corner]
    vdd = cor.vdd
    alias, _ = bank(cg) if len(cg.sub("ff") + cg.sub("latch")) > 1 else ({}, [])
    inputs = [p.args[0] for p in cg.sub("pin") if p.attrs.get("direction") in ("input", "inout")
              and p.args[0] not in alias]
    head = header(cell, alias)
    head[1] = f'.lib "{tech.SPICE_LIB}" {cor.process}'
    head[3] = f".temp {cor.temp:g}"
    head[4] = f"VDD vdd 0 {vdd:g}"
    params, lines = [], []
    for p in inputs:
        n = p.lower()
        params += [f"v_{n}_{k}=0" for k in range(4)]
        pts = ["0 {v_%s_0}" % n]
        for k in range(1, 4):
            t = k * PHASE
            pts += [f"{t:g} {{v_{n}_{k - 1}}}", f"{t + RAMP:g} {{v_{n}_{k}}}"]
        lines.append(f"V{n} {n} 0 PWL({' '.join(pts)})")
    deck = head + [".param " + " ".join(params)] + lines + [".control"]
    states = []
    for lp in cg.sub("leakage_power"):
        when = lp.attrs["when"]
        st = parse_when(when)
        ph = phases(cg, st, inputs)
        k = len(states)
        deck += [f"alterparam v_{p.lower()}_{j}={ph[p][j] * vdd:g}" for p in inputs for j in range(4)]
        # gmin after reset: reset takes the deck's options back
        deck += ["reset", "option gmin=1e-15", f"tran 10p {SETTLE:g} 0 {SETTLE / 100:g}",
                 f"meas tran ileak{k} avg i(vdd) from={0.9 * SETTLE:g} to={SETTLE:g}", "destroy all"]
        states.append((when, float(lp.attrs["value"])))
    deck += ["quit", ".endc", ".end"]
    WORK.mkdir(parents=True, exist_ok=True)
    cir = WORK / f"{cell}_{corner}.cir"
    cir.write_text("\n".join(deck) + "\n")
    r = ngspice.run(cir, WORK)
    (WORK / f"{cell}_{corner}.log").write_text(r.stdout + r.stderr)
    got = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^ileak(\d+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    assert len(got) == len(states), f"see {WORK}/{cell}_{corner}.log"
    return [(w, v, -got[str(k)] * vdd * 1e9) for k, (w, v) in enumerate(states)]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("cell", paths.all_cells())
def test_leakage_of_every_state(cell, corner):
    rows = measure(cell, corner)
    bad = [(w, lib, sim) for w, lib, sim in rows if not within_factor(lib, sim)]
    assert rows and not bad, f"{cell}@{corner}: Liberty vs re-measured (nW): {bad}"
    cg = parse(LIBS[corner].read_text()).one("cell", cell)
    mean = np.mean([lib for _, lib, _ in rows])
    assert abs(float(cg.attrs["cell_leakage_power"]) - mean) <= 1e-3 * mean


def test_leakage_factor_just_past():
    assert within_factor(1.4, 1.0) and within_factor(1 / 1.4, 1.0)
    assert not within_factor(1.6, 1.0) and not within_factor(1 / 1.6, 1.0)
