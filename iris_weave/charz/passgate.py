"""DC test of a switch cell (``function: "pass"``): a cell with no logic gets
measured numbers against limits stated in its definition.json instead of the
truth-table check.

definition.json::

    "switch":  {"a": "T0", "b": "T1", "on": "C"},   # the two tracks, the control (on while 1)
    "dc_test": {"r_on_max_ohm": 25000, "i_off_max_na": 1.0,
                "common_mode": [0.1, 0.5, 0.9],      # fractions of vdd
                "delta_v": 0.05}                      # V across the closed switch

On the (extracted) netlist, at one corner of ``tech.FUNCTION_CORNERS``
(SPEC.md section 1), with ngspice operating points.  The control and every
other input pin are driven through the kit's weak driver
``tech.WEAK_DRIVER`` (sky130_fd_sc_hd__buf_1, read from the kit at run time,
on the corner's supplies) whose input is the ideal source, as in the
function check (SPEC.md section 2); the two tracks keep the test's own ideal
sources, which measure the switch (their currents are the reading).  The
deck is checked by ``functional.check_drivers`` before ngspice starts.

* on-resistance: control at vdd, a = cm*vdd + delta_v/2, b = cm*vdd - delta_v/2,
  R_on = delta_v / |I(a)|, for every common-mode point;
* off-leakage: control at 0, (a, b) = (vdd, 0) and (0, vdd); the largest of
  |I(a)|, |I(b)| over both;
* every other input pin of the cell (if any) is held at 0, through its driver;
  any other non-supply port is held at 0 by an ideal source.

A limit is failed when max R_on > r_on_max_ohm or max I_off > i_off_max_na;
``Result.fails`` counts failed limits (0: the test passes).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from iris_weave import netlist as nlmod
from iris_weave import tech
from iris_weave.charz import functional, ngspice

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


class PassTestError(Exception):
    pass


@dataclass
class Result:
    cell: str
    corner: str
    r_on: dict[float, float] = field(default_factory=dict)      # cm fraction -> ohm
    i_off: dict[str, float] = field(default_factory=dict)       # case -> A
    r_on_max: float = 0.0
    i_off_max: float = 0.0
    fails: int = 0

    def summary(self) -> str:
        ron = ", ".join(f"{k:g}vdd {v / 1e3:.2f} kohm" for k, v in self.r_on.items())
        ioff = ", ".join(f"{k} {v * 1e12:.1f} pA" for k, v in self.i_off.items())
        return (f"{self.cell} @ {self.corner}: {'PASS' if not self.fails else 'FAIL'} "
                f"R_on [{ron}] (limit {self.r_on_max / 1e3:g} kohm); "
                f"I_off [{ioff}] (limit {self.i_off_max * 1e9:g} nA)")


def spec(cell) -> tuple[dict, dict]:
    sw, dc = cell.extra.get("switch"), cell.extra.get("dc_test")
    where = cell.folder / "definition.json"
    if not sw or not dc:
        raise PassTestError(f"{where}: a pass cell needs 'switch' and 'dc_test'")
    for k in ("a", "b", "on"):
        if sw.get(k) not in cell.pins:
            raise PassTestError(f"{where}: switch.{k} = {sw.get(k)!r} is not a pin")
    for k in ("r_on_max_ohm", "i_off_max_na", "common_mode", "delta_v"):
        if k not in dc:
            raise PassTestError(f"{where}: dc_test lacks '{k}'")
    return sw, dc


def resolve_corner(corner: str) -> tech.Corner:
    """A corner of ``tech.FUNCTION_CORNERS`` by name (PassTestError naming it
    and the known ones)."""
    try:
        return tech.corner(corner)
    except ValueError as e:
        raise PassTestError(f"DC test: {e}") from None


def dc_deck(cell, ports: list[str], cor: tech.Corner, dut: Path, driver: Path,
            cases: list[tuple[str, float, float, float]]) -> tuple[str, list[str]]:
    """The operating-point deck of ``cell`` (its subckt ports ``ports``, text
    in ``dut``) and the pins behind the weak driver (the control and every
    other input pin)."""
    sw = cell.extra["switch"]
    a, b, on = sw["a"], sw["b"], sw["on"]
    node = lambda p: POWER.get(p, f"n_{p}")
    others = [p for p in ports if p not in POWER and p not in (a, b, on)]
    driven = [on] + [p for p in others if cell.pins.get(p) == "input"]
    dports = functional.driver_subckt()[1]
    deck = [f"* DC test {cell.name} @ {cor.name}",
            f"* control and input pins through {tech.WEAK_DRIVER} (SPEC.md section 2, "
            "Function check); tracks on the test's own sources",
            f'.lib "{tech.SPICE_LIB}" {cor.process}',
            f'.include "{driver}"',
            f'.include "{dut}"',
            f".temp {cor.temp:g}",
            f"Vvdd vdd 0 {cor.vdd:g}",
            f"{functional.DUT_CARD} {' '.join(node(p) for p in ports)} {cell.name}",
            f"Va n_{a} 0 0", f"Vb n_{b} 0 0",
            f"Von s_{on} 0 0", functional.driver_card(on, f"s_{on}", f"n_{on}", dports)]
    for p in driven[1:]:
        deck += [f"Vx_{p} s_{p} 0 0", functional.driver_card(p, f"s_{p}", f"n_{p}", dports)]
    deck += [f"Vx_{p} n_{p} 0 0" for p in others if p not in driven]
    ctl = [".control", "option numdgt=9"]
    for name, von, va, vb in cases:
        ctl += [f"alter von = {von:.9g}", f"alter va = {va:.9g}", f"alter vb = {vb:.9g}", "op",
                f"echo CASE {name}", "print i(va) i(vb)"]
    ctl += ["quit", ".endc", ".end", ""]
    return "\n".join(deck + ctl), driven


def run(netlist: Path, cell, corner: str, workdir: Path) -> Result:
    sw, dc = spec(cell)
    cor = resolve_corner(corner)
    vdd = cor.vdd
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    nl = nlmod.read(Path(netlist))
    text, sub = nlmod.subckt_text(nl, cell.name)
    (workdir / "dut.spice").write_text(text)
    try:
        (workdir / "driver.spice").write_text(functional.driver_subckt()[0])
    except functional.FunctionalError as e:
        raise PassTestError(str(e)) from None
    cases = []
    dv = float(dc["delta_v"])
    for cm in dc["common_mode"]:
        v = float(cm) * vdd
        cases.append((f"on_{cm}", vdd, v + dv / 2, v - dv / 2))
    cases += [("off_a_high", 0.0, vdd, 0.0), ("off_b_high", 0.0, 0.0, vdd)]
    deck, driven = dc_deck(cell, sub.ports, cor, workdir / "dut.spice", workdir / "driver.spice",
                           cases)
    cir = workdir / "dc.cir"
    cir.write_text(deck)
    probs = functional.check_drivers(deck, sub.ports, driven, vdd, str(cir))
    if probs:
        raise PassTestError(f"{cir}: an input is not driven through {tech.WEAK_DRIVER} "
                            "(SPEC.md section 2, Function check):\n  " + "\n  ".join(probs))
    r = ngspice.run(cir, workdir)
    out = r.stdout + r.stderr
    (workdir / "ngspice.log").write_text(out)
    cur: dict[str, dict[str, float]] = {}
    name = None
    for ln in out.splitlines():
        m = re.match(r"^CASE (\S+)", ln.strip())
        if m:
            name = m.group(1)
            continue
        m = re.match(r"^i\((va|vb)\)\s*=\s*([-+0-9.eE]+)", ln.strip())
        if m and name:
            cur.setdefault(name, {})[m.group(1)] = float(m.group(2))
    if r.returncode or any(len(cur.get(c[0], {})) != 2 for c in cases):
        raise PassTestError(f"{cir}: ngspice failed or printed no currents; see "
                            f"{workdir / 'ngspice.log'}")
    res = Result(cell.name, corner, r_on_max=float(dc["r_on_max_ohm"]),
                 i_off_max=float(dc["i_off_max_na"]) * 1e-9)
    for cm in dc["common_mode"]:
        i = abs(cur[f"on_{cm}"]["va"])
        res.r_on[float(cm)] = dv / i if i > 0 else float("inf")
    for k in ("off_a_high", "off_b_high"):
        res.i_off[k] = max(abs(cur[k]["va"]), abs(cur[k]["vb"]))
    res.fails = int(max(res.r_on.values()) > res.r_on_max) + \
        int(max(res.i_off.values()) > res.i_off_max)
    (workdir / "result.txt").write_text(res.summary() + "\n")
    return res
