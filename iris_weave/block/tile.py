"""The tile: a small configurable logic element written structurally from the
library's cells (every cell in ``cells/`` plus the drafts in ``BLOCK_DRAFTS``)
and kit glue cells.

    cfg_d[NCFG-1:0] --(storage cells, GATE = cfg_we)--> cfg[NCFG-1:0]
    a --> flop --> r0 \
                       kit mux4 (truth table cfg[3:0]) -- xor cfg[4] --> flop --> ... --> r[last]
    b --> flop --> r1 /
    r[last] --> tri-state driver (TE = cfg) --> trk[0] --> pass gate (C = cfg) --> trk[1] --> buf --> q
    extra combinational cells: inputs from config bits and a/b, outputs on obs[]

Each cell takes a role from its ``function`` (definition.json), refined by
what the definition says about its pins:

* ``latch`` -- configuration storage (GATE = the write strobe). A cell may
  hold several bits: its data pins are ``D``/``Q`` or ``D<i>``/``Q<i>`` paired
  by suffix. The bits are handed out in order; every latch cell is used at
  least once, so ``ncfg`` is at least the sum of their widths.
* ``flop``  -- user-data registers (CLK), one or several bits likewise; the
  bits are cycled over the two input registers and the output chain, so each
  flop cell appears at least once. Flops without Liberty timing (drafts) go
  to the input registers, so that the output register is a timed endpoint.
* ``comb`` with a ``liberty.three_state`` output -- routing-track driver: its
  data input takes the previous track (the last register first), its enable
  a configuration bit, its output drives the next track segment;
* ``pass`` (``switch`` {a, b, on} in definition.json) -- switch-box pass
  gate joining the previous track segment (a) to a new one (b), ``on`` from a
  configuration bit;
* ``comb`` otherwise -- logic: its last two inputs (definition order) come from
  the tile inputs a, b (the selects of a LUT or mux), the others from
  configuration bits of their own; every output is a tile output ``obs[i]``
  and the gate-level bench checks it against ``liberty.outputs`` of the
  definition.

q is observed through every driver and pass gate, so a programmed function
passes through them. A cell whose function has no role here stops the build
with a message that says where to add one (``ROLES``).
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as cellsrc
from .. import paths

DRAFTS = paths.DRAFTS
# drafts placed in the tile too (double-height rows): extend here
BLOCK_DRAFTS: tuple[str, ...] = ()
# function -> role; "comb" is split by role_of() into "driver" and "logic"
ROLES = {"latch": "config", "flop": "register", "comb": "comb", "pass": "switch"}
KIT = "sky130_fd_sc_hd__"
CFG_LUT = (0, 1, 2, 3)        # truth-table bits of the kit mux4
CFG_INV = 4                   # invert bit


class BlockError(RuntimeError):
    pass


def load_all() -> list[cellsrc.Cell]:
    names = paths.all_cells()
    names += [n for n in BLOCK_DRAFTS if n not in names and (paths.DRAFTS / n).is_dir()]
    return [cellsrc.load_any(n) for n in names]


def is_draft(cell: cellsrc.Cell) -> bool:
    return cell.folder.parent.resolve() == DRAFTS.resolve()


def liberty_cells(lib: Path) -> set[str]:
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', lib.read_text(), re.M))


def role_of(c: cellsrc.Cell) -> str:
    role = ROLES.get(c.function)
    if role is None:
        raise BlockError(f"{c.folder / 'definition.json'}: function {c.function!r} has no role "
                         f"in the tile; add one to ROLES in {__file__}")
    if role == "comb":
        return "driver" if (c.extra.get("liberty") or {}).get("three_state") else "logic"
    return role


def storage_bits(c: cellsrc.Cell, enable: str) -> list[tuple[str, str]]:
    """(D pin, Q pin) of each bit of a latch/flop cell, in bit order; the pins
    must be ``enable`` plus D/Q or D<i>/Q<i> pairs, nothing else."""
    ins = [p for p in c.inputs if p != enable]
    outs = [p for p, d in c.pins.items() if d == "output"]
    ok = enable in c.pins and c.pins[enable] == "input" and len(ins) == len(outs) >= 1
    bits = []
    for d in ins:
        m = re.fullmatch(r"D(\d*)", d)
        if not m or f"Q{m.group(1)}" not in outs:
            ok = False
            break
        bits.append((int(m.group(1)) if m.group(1) else 0, d, f"Q{m.group(1)}"))
    if not ok or set(c.pins) != {enable, *ins, *outs}:
        raise BlockError(f"{c.name}: a {c.function} cell needs pins {enable} and D/Q or D<i>/Q<i> "
                         f"pairs, has {sorted(c.pins)}")
    return [(d, q) for _, d, q in sorted(bits)]


def driver_pins(c: cellsrc.Cell) -> tuple[str, str, str, int]:
    """(data input, enable, output, enable level) of a tri-state driver."""
    lib = c.extra["liberty"]
    (out, hiz), = lib["three_state"].items()
    m = re.fullmatch(r"\s*(!?)\s*(\w+)\s*", hiz)
    data = (lib.get("outputs") or {}).get(out, "").strip()
    if not m or m.group(2) not in c.inputs or data not in c.inputs or set(c.inputs) != {data, m.group(2)}:
        raise BlockError(f"{c.name}: a track driver needs output = one input, three_state = "
                         f"(!)enable, no other inputs; has {lib}")
    return data, m.group(2), out, 1 if m.group(1) else 0


def switch_pins(c: cellsrc.Cell) -> tuple[str, str, str]:
    sw = c.extra.get("switch") or {}
    a, b, on = sw.get("a"), sw.get("b"), sw.get("on")
    if not (c.pins.get(a) == "inout" and c.pins.get(b) == "inout" and c.pins.get(on) == "input"
            and set(c.pins) == {a, b, on}):
        raise BlockError(f"{c.name}: a pass cell needs switch {{a, b, on}} with inout a, b and input on")
    return a, b, on


@dataclass
class Tile:
    verilog: str
    ncfg: int
    latency: int                       # clock edges from a/b to q
    instances: dict[str, str] = field(default_factory=dict)   # instance -> master
    cells: list[str] = field(default_factory=list)            # library/draft cells used
    untimed: list[str] = field(default_factory=list)          # cells with no Liberty
    route: list[dict] = field(default_factory=list)           # drivers/switches from r[last] to q
    observed: list[dict] = field(default_factory=list)        # logic outputs obs[i]
    nobs: int = 0

    def meta(self) -> dict:
        return {"ncfg": self.ncfg, "latency": self.latency, "cells": self.cells,
                "untimed": self.untimed, "instances": self.instances,
                "route": self.route, "observed": self.observed}

    def route_on(self) -> int:
        """cfg bits that turn every driver and switch of the route on."""
        return sum(r["level"] << r["cfg"] for r in self.route)


def build(cells: list[cellsrc.Cell], timed: set[str], top: str = "tile") -> Tile:
    by_role: dict[str, list[cellsrc.Cell]] = {"config": [], "register": [], "driver": [],
                                              "switch": [], "logic": []}
    for c in cells:
        by_role[role_of(c)].append(c)
    if not by_role["config"] or not by_role["register"]:
        raise BlockError("the tile needs at least one latch cell and one flop cell")
    latches = sorted(by_role["config"], key=lambda c: c.name)
    flops = sorted(by_role["register"], key=lambda c: (c.name in timed, c.name))
    lbits = {c.name: storage_bits(c, "GATE") for c in latches}
    fbits = {c.name: storage_bits(c, "CLK") for c in flops}
    drivers = sorted(by_role["driver"], key=lambda c: c.name)
    switches = sorted(by_role["switch"], key=lambda c: c.name)
    logic = sorted(by_role["logic"], key=lambda c: c.name)

    inst: dict[str, str] = {}
    body: list[str] = []
    ncfg_used = [CFG_INV + 1]

    def cfg_bit() -> int:
        ncfg_used[0] += 1
        return ncfg_used[0] - 1

    def add(master, name, conns):
        inst[name] = master
        pins = ", ".join(f".{p}({n})" for p, n in conns.items())
        body.append(f"    {master} {name} ({pins});")

    # registers: slots 0 (a), 1 (b), 2.. (output chain); every flop cell at least once
    slots: list[tuple[str, int, str, str]] = []          # (cell, instance no, D pin, Q pin)
    k = 0
    while len(slots) < 3 or k < len(flops):
        f = flops[k % len(flops)]
        slots += [(f.name, k, d, q) for d, q in fbits[f.name]]
        k += 1
    nreg = len(slots)
    reg_conns: dict[int, dict[str, str]] = {}
    for i, (name, n, d, q) in enumerate(slots):
        src = "a" if i == 0 else "b" if i == 1 else "yx" if i == 2 else f"r[{i - 1}]"
        reg_conns.setdefault(n, {"CLK": "clk"}).update({d: src, q: f"r[{i}]"})

    # the route from the last register to q through every driver, then every switch
    route, track, ntrk = [], f"r[{nreg - 1}]", 0
    route_lines = []
    for c in drivers:
        data, en, out, level = driver_pins(c)
        b = cfg_bit()
        name = f"u_drv{len(route)}"
        route.append({"inst": name, "cell": c.name, "kind": "driver", "cfg": b, "level": level})
        route_lines.append((c.name, name, {data: track, en: f"cfg[{b}]", out: f"trk[{ntrk}]"}))
        track, ntrk = f"trk[{ntrk}]", ntrk + 1
    for c in switches:
        a, bb, on = switch_pins(c)
        b = cfg_bit()
        name = f"u_sw{len(route)}"
        route.append({"inst": name, "cell": c.name, "kind": "switch", "cfg": b, "level": 1})
        route_lines.append((c.name, name, {a: track, on: f"cfg[{b}]", bb: f"trk[{ntrk}]"}))
        track, ntrk = f"trk[{ntrk}]", ntrk + 1

    # other combinational cells: observed on obs[]
    observed, logic_lines, nobs = [], [], 0
    for j, c in enumerate(logic):
        ins = c.inputs
        outs = [p for p, d in c.pins.items() if d == "output"]
        if not outs or any(d == "inout" for d in c.pins.values()):
            raise BlockError(f"{c.name}: a logic cell needs outputs and no inout pins")
        conns, env = {}, {}
        for i, p in enumerate(ins):
            if i >= len(ins) - 2:
                conns[p] = env[p] = "a" if i == len(ins) - 2 or len(ins) == 1 else "b"
                if len(ins) == 1:
                    conns[p] = env[p] = "a"
            else:
                b = cfg_bit()
                conns[p] = env[p] = f"cfg[{b}]"
        exprs = (c.extra.get("liberty") or {}).get("outputs") or {}
        for o in outs:
            conns[o] = f"obs[{nobs}]"
            observed.append({"obs": nobs, "cell": c.name, "pin": o, "inputs": env,
                             "function": exprs.get(o)})
            nobs += 1
        logic_lines.append((c.name, f"u_logic{j}", conns))

    # configuration storage: every latch cell at least once, enough bits for ncfg_used
    cbits: list[tuple[str, int, str, str]] = []
    k = 0
    while len(cbits) < ncfg_used[0] or k < len(latches):
        l = latches[k % len(latches)]
        cbits += [(l.name, k, d, q) for d, q in lbits[l.name]]
        k += 1
    ncfg = len(cbits)
    cfg_conns: dict[int, dict[str, str]] = {}
    masters = {}
    for i, (name, n, d, q) in enumerate(cbits):
        masters[n] = name
        cfg_conns.setdefault(n, {"GATE": "gate"}).update({d: f"cfg_d[{i}]", q: f"cfg[{i}]"})

    ports = "clk, cfg_we, cfg_d, a, b, q" + (", obs" if nobs else "")
    L = [f"// {top}: written by iris_weave.block.tile (do not edit; edit the generator)",
         f"module {top} ({ports});",
         "    input clk, cfg_we, a, b;",
         f"    input [{ncfg - 1}:0] cfg_d;",
         "    output q;"]
    if nobs:
        L.append(f"    output [{nobs - 1}:0] obs;")
    L += [f"    wire [{ncfg - 1}:0] cfg;", f"    wire [{nreg - 1}:0] r;"]
    if ntrk:
        L.append(f"    wire [{ntrk - 1}:0] trk;")
    L.append("    wire gate, y, yx;")
    add(KIT + "buf_2", "u_gate", {"A": "cfg_we", "X": "gate"})
    for n, conns in cfg_conns.items():
        add(masters[n], f"u_cfg{n}", conns)
    for n, conns in reg_conns.items():
        master = next(s[0] for s in slots if s[1] == n)
        add(master, f"u_r{n}", conns)
    add(KIT + "mux4_1", "u_lut", {"A0": "cfg[0]", "A1": "cfg[1]", "A2": "cfg[2]", "A3": "cfg[3]",
                                  "S0": "r[0]", "S1": "r[1]", "X": "y"})
    add(KIT + "xor2_1", "u_inv", {"A": "y", "B": f"cfg[{CFG_INV}]", "X": "yx"})
    for master, name, conns in route_lines + logic_lines:
        add(master, name, conns)
    add(KIT + "buf_2", "u_q", {"A": track, "X": "q"})
    L += body
    L.append("endmodule")
    used = sorted({c.name for c in latches + flops + drivers + switches + logic})
    return Tile("\n".join(L) + "\n", ncfg, latency=nreg - 1, instances=inst, cells=used,
                untimed=sorted(n for n in used if n not in timed), route=route,
                observed=observed, nobs=nobs)


def write(out_dir: Path, lib: Path) -> tuple[Path, Tile]:
    t = build(load_all(), liberty_cells(lib))
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "tile.v").write_text(t.verilog)
    (out_dir / "tile.json").write_text(json.dumps(t.meta(), indent=1))
    return out_dir / "tile.v", t
