"""Cell sources: each cell's folder ``cells/<cell>/`` holds

* ``definition.json`` -- name, description, pins (name, direction), storage
  nodes, which layout path draws it, its function kind for the checks;
* ``<cell>.cdl``     -- the hand-written schematic, the LVS reference;
* ``layout.json``    -- the layout source (procedural path) or ``<cell>.sp``
  half-row netlists (lclayout path);
* ``<cell>.v``       -- the Verilog model.

``load(cell)`` reads and cross-checks them; every problem is reported with
the file (and line) it comes from.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from . import paths, tech
from .netlist import NetlistError, read as read_netlist

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
GENERATORS = ("procedural", "dense", "lclayout")
FUNCTIONS = ("latch", "flop", "comb", "pass")
DIRECTIONS = ("input", "output", "inout")


class CellSourceError(ValueError):
    """A cell source that cannot be used; the message names the file and line."""


@dataclass
class Cell:
    name: str
    folder: Path
    description: str
    pins: dict[str, str]                    # name -> input/output/inout (signal pins only)
    storage: list[str]
    generator: str
    function: str
    height: float = tech.HD_ROW.height
    extra: dict = field(default_factory=dict)

    @property
    def probes(self) -> list[str]:
        """Internal nodes labelled in the layout for test benches (not storage),
        ``"probe_nodes"`` in definition.json."""
        return list(self.extra.get("probe_nodes", []))

    @property
    def labels(self) -> list[str]:
        """Every internal net the layout labels: storage nodes, then probes."""
        return self.storage + [p for p in self.probes if p not in self.storage]

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return self.folder / f"{self.name}.v"

    @property
    def layout_source(self) -> Path:
        return self.folder / "layout.json"

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]

    @property
    def inouts(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "inout"]

    @property
    def power_pins(self) -> tuple[str, ...]:
        """A cell with its own well taps (definition.json ``"well_taps": true``)
        ties its wells to the rails inside, so, like the kit's tapvpwrvgnd_1,
        it has only VGND and VPWR; every other cell also has VNB and VPB."""
        return ("VGND", "VPWR") if self.extra.get("well_taps") else POWER_PINS

    @property
    def bits(self) -> list[tuple[str, str]]:
        """(D, Q) pins of each bit of a multi-bit storage cell (definition.json
        ``bits``); empty for a single-bit cell."""
        return [tuple(b) for b in self.extra.get("bits", [])]

    @property
    def clock(self) -> str:
        """The clock (flop) or enable (latch) pin."""
        return self.extra.get("clock", "CLK" if self.function == "flop" else "GATE")


def load_any(name: str) -> Cell:
    """A library cell (cells/), or else a draft (drafts/) of that name: drafts
    are signed off by the same stages; the library's views cover cells/ only."""
    if (paths.CELLS / name).is_dir() or not (paths.DRAFTS / name).is_dir():
        return load(name)
    return load(name, root=paths.DRAFTS)


def load(name: str, root: Path | None = None) -> Cell:
    folder = (root or paths.CELLS) / name
    if not folder.is_dir():
        raise CellSourceError(f"{folder}: no such cell folder")
    dpath = folder / "definition.json"
    if not dpath.exists():
        raise CellSourceError(f"{dpath}: cell folder has no definition.json")
    try:
        d = json.loads(dpath.read_text())
    except json.JSONDecodeError as e:
        raise CellSourceError(f"{dpath}:{e.lineno}: malformed definition: {e.msg}") from None
    for key in ("name", "pins", "generator", "function"):
        if key not in d:
            raise CellSourceError(f"{dpath}: missing key '{key}'")
    if d["name"] != name:
        raise CellSourceError(f"{dpath}: name '{d['name']}' differs from its folder '{name}'")
    if d["generator"] not in GENERATORS:
        raise CellSourceError(f"{dpath}: generator '{d['generator']}' is not one of {GENERATORS}")
    if d["function"] not in FUNCTIONS:
        raise CellSourceError(f"{dpath}: function '{d['function']}' is not one of {FUNCTIONS}")
    pins = {}
    for p in d["pins"]:
        if p.get("direction") not in DIRECTIONS:
            raise CellSourceError(f"{dpath}: pin {p.get('name')!r} needs direction "
                                  f"{', '.join(DIRECTIONS)}")
        if p["direction"] == "inout" and d["function"] != "pass":
            raise CellSourceError(f"{dpath}: pin {p['name']!r}: inout pins only on pass cells")
        pins[p["name"]] = p["direction"]
    cell = Cell(name, folder, d.get("description", ""), pins, list(d.get("storage_nodes", [])),
                d["generator"], d["function"], float(d.get("height", tech.HD_ROW.height)), d)
    _check_bits(cell, dpath)
    check_cdl(cell)
    return cell


def _check_bits(cell: Cell, dpath: Path) -> None:
    """A multi-bit cell: every bit a [D, Q] pair of an input and an output, no
    pin in two bits, and the clock the only other input."""
    bits = cell.extra.get("bits")
    if bits is None:
        return
    if not isinstance(bits, list) or len(bits) < 2:
        raise CellSourceError(f"{dpath}: 'bits' must list at least two [D, Q] pairs")
    seen = set()
    for b in bits:
        if not (isinstance(b, list) and len(b) == 2):
            raise CellSourceError(f"{dpath}: bit {b!r} is not a [D, Q] pair")
        d, q = b
        if cell.pins.get(d) != "input" or cell.pins.get(q) != "output":
            raise CellSourceError(f"{dpath}: bit {b!r}: {d} must be an input and {q} an output")
        if d in seen or q in seen:
            raise CellSourceError(f"{dpath}: bit {b!r} shares a pin with another bit")
        seen |= {d, q}
    rest = [p for p in cell.pins if p not in seen]
    if rest != [cell.clock]:
        raise CellSourceError(f"{dpath}: pins outside 'bits' must be the clock {cell.clock} "
                              f"alone, found {rest}")


def check_cdl(cell: Cell) -> None:
    """The schematic exists, defines the cell with exactly its pins, and uses kit devices."""
    path = cell.cdl
    if not path.exists():
        raise CellSourceError(f"{path}: cell {cell.name} has no schematic (<cell>.cdl)")
    try:
        nl = read_netlist(path)
    except NetlistError as e:
        raise CellSourceError(str(e)) from None
    sub = nl.subckts.get(cell.name)
    if sub is None:
        raise CellSourceError(f"{path}: no .SUBCKT {cell.name}")
    want = set(cell.pins) | set(cell.power_pins)
    have = set(sub.ports)
    if want - have:
        raise CellSourceError(f"{path}:{sub.lineno}: .SUBCKT {cell.name} lacks pin(s) "
                              f"{', '.join(sorted(want - have))}")
    if have - want:
        raise CellSourceError(f"{path}:{sub.lineno}: .SUBCKT {cell.name} has pin(s) "
                              f"{', '.join(sorted(have - want))} not in definition.json")
    nets = set()
    for ln in sub.body:
        toks = ln.text.split()
        if toks[0][0].upper() != "X":
            raise CellSourceError(f"{path}:{ln.lineno}: expected an X-card device, got '{toks[0]}'")
        pos = [t for t in toks[1:] if "=" not in t]
        if len(pos) != 5:
            raise CellSourceError(f"{path}:{ln.lineno}: a transistor needs 4 terminals and a model")
        model = pos[-1]
        if model not in tech.DEVICES:
            raise CellSourceError(f"{path}:{ln.lineno}: unknown device '{model}' "
                                  f"(allowed: {', '.join(tech.DEVICES)})")
        params = dict(t.lower().split("=", 1) for t in toks[1:] if "=" in t)
        try:
            w, l = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise CellSourceError(f"{path}:{ln.lineno}: device needs numeric W= and L=") from None
        wmin = tech.NFET_MIN_W if model == tech.NFET else tech.PFET_MIN_W
        if w < wmin - 1e-9 or l < tech.L_MIN - 1e-9:
            raise CellSourceError(f"{path}:{ln.lineno}: W={w} L={l} below the minimum "
                                  f"({wmin}, {tech.L_MIN}) for {model}")
        nets.update(pos[:4])
    for s in cell.storage:
        if s not in nets:
            raise CellSourceError(f"{path}: storage node {s} named in definition.json "
                                  f"is not a net of the schematic")
    for s in cell.probes:
        if s not in nets:
            raise CellSourceError(f"{path}: probe node {s} named in definition.json "
                                  f"is not a net of the schematic")


def all_cells() -> list[Cell]:
    return [load(n) for n in paths.all_cells()]
