"""The tile: a small configurable logic element written structurally from the
library's cells (every cell in ``cells/`` plus the drafts in ``BLOCK_DRAFTS``)
and kit glue cells.

    cfg_d[NCFG-1:0] --(latch cells, GATE = cfg_we)--> cfg[NCFG-1:0]
    a --> flop F0 --> qa \
                          mux4 (truth table cfg[3:0], S0 = qa, S1 = qb) -- xor cfg[4] --> F2 --> ... --> buf --> q
    b --> flop F1 --> qb /

Each cell takes a role from its ``function`` (definition.json):

* ``latch`` -- configuration bit: the latch cells share the NCFG bits round
  robin (there are at least as many bits as latch cells, so each is used);
* ``flop``  -- user-data register: the flops are cycled over the two input
  registers and the output chain, so each flop cell appears at least once.
  Flops without Liberty timing (drafts) go to the input registers, so that
  the output register -- a path with logic in front -- is a timed endpoint.

A cell whose function has no role here stops the build with a message that
says where to add one (``ROLES``).
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as cellsrc
from .. import paths

DRAFTS = paths.ROOT / "drafts"
# drafts placed in the tile too (double-height rows): extend here
BLOCK_DRAFTS = ("sdynff_1",)
ROLES = {"latch": "config", "flop": "register"}
NCFG_MIN = 5                  # 4 truth-table bits + 1 invert bit
KIT = "sky130_fd_sc_hd__"


class BlockError(RuntimeError):
    pass


def load_all() -> list[cellsrc.Cell]:
    out = [cellsrc.load(n) for n in paths.all_cells()]
    have = {c.name for c in out}
    for n in BLOCK_DRAFTS:
        if n not in have and (DRAFTS / n).is_dir():
            out.append(cellsrc.load(n, root=DRAFTS))
    return out


def is_draft(cell: cellsrc.Cell) -> bool:
    return cell.folder.parent.resolve() == DRAFTS.resolve()


def liberty_cells(lib: Path) -> set[str]:
    import re
    return set(re.findall(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', lib.read_text(), re.M))


@dataclass
class Tile:
    verilog: str
    ncfg: int
    latency: int                       # clock edges from a/b to q
    instances: dict[str, str] = field(default_factory=dict)   # instance -> master
    cells: list[str] = field(default_factory=list)            # library/draft cells used
    untimed: list[str] = field(default_factory=list)          # cells with no Liberty

    def meta(self) -> dict:
        return {"ncfg": self.ncfg, "latency": self.latency, "cells": self.cells,
                "untimed": self.untimed, "instances": self.instances}


def build(cells: list[cellsrc.Cell], timed: set[str], top: str = "tile") -> Tile:
    by_role: dict[str, list[cellsrc.Cell]] = {"config": [], "register": []}
    for c in cells:
        role = ROLES.get(c.function)
        if role is None:
            raise BlockError(f"{c.folder / 'definition.json'}: function {c.function!r} has no role "
                             f"in the tile; add one to ROLES in {__file__}")
        by_role[role].append(c)
    if not by_role["config"] or not by_role["register"]:
        raise BlockError("the tile needs at least one latch cell and one flop cell")
    for c in by_role["config"]:
        if set(c.pins) != {"D", "GATE", "Q"}:
            raise BlockError(f"{c.name}: a config latch needs pins D GATE Q, has {sorted(c.pins)}")
    for c in by_role["register"]:
        if set(c.pins) != {"D", "CLK", "Q"}:
            raise BlockError(f"{c.name}: a register needs pins D CLK Q, has {sorted(c.pins)}")

    latches = sorted(by_role["config"], key=lambda c: c.name)
    flops = sorted(by_role["register"], key=lambda c: (c.name in timed, c.name))
    ncfg = max(NCFG_MIN, len(latches))
    nreg = max(3, len(flops))
    regs = [flops[i % len(flops)] for i in range(nreg)]
    inst: dict[str, str] = {}
    L = [f"// {top}: written by iris_weave.block.tile (do not edit; edit the generator)",
         f"module {top} (clk, cfg_we, cfg_d, a, b, q);",
         "    input clk, cfg_we, a, b;",
         f"    input [{ncfg - 1}:0] cfg_d;",
         "    output q;",
         f"    wire [{ncfg - 1}:0] cfg;",
         f"    wire [{nreg - 1}:0] r;",
         "    wire gate, y, yx;"]

    def add(master, name, conns):
        inst[name] = master
        pins = ", ".join(f".{p}({n})" for p, n in conns.items())
        L.append(f"    {master} {name} ({pins});")

    add(KIT + "buf_2", "u_gate", {"A": "cfg_we", "X": "gate"})
    for i in range(ncfg):
        add(latches[i % len(latches)].name, f"u_cfg{i}", {"D": f"cfg_d[{i}]", "GATE": "gate", "Q": f"cfg[{i}]"})
    add(regs[0].name, "u_ra", {"CLK": "clk", "D": "a", "Q": "r[0]"})
    add(regs[1].name, "u_rb", {"CLK": "clk", "D": "b", "Q": "r[1]"})
    add(KIT + "mux4_1", "u_lut", {"A0": "cfg[0]", "A1": "cfg[1]", "A2": "cfg[2]", "A3": "cfg[3]",
                                  "S0": "r[0]", "S1": "r[1]", "X": "y"})
    add(KIT + "xor2_1", "u_inv", {"A": "y", "B": "cfg[4]", "X": "yx"})
    prev = "yx"
    for i in range(2, nreg):
        add(regs[i].name, f"u_r{i}", {"CLK": "clk", "D": prev, "Q": f"r[{i}]"})
        prev = f"r[{i}]"
    add(KIT + "buf_2", "u_q", {"A": prev, "X": "q"})
    L.append("endmodule")
    used = sorted({c.name for c in latches + flops})
    return Tile("\n".join(L) + "\n", ncfg, latency=nreg - 1, instances=inst, cells=used,
                untimed=sorted(n for n in used if n not in timed))


def write(out_dir: Path, lib: Path) -> tuple[Path, Tile]:
    t = build(load_all(), liberty_cells(lib))
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "tile.v").write_text(t.verilog)
    (out_dir / "tile.json").write_text(json.dumps(t.meta(), indent=1))
    return out_dir / "tile.v", t
