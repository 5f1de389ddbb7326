"""Datasheets: cells/<cell>/<cell>.md, generated (``make views``), committed.

Each datasheet is written from

* ``cells/<cell>/definition.json`` -- description, pins, generator, function
  kind (the state table comes from the kind: ``STATE_TABLES``);
* the generated GDS through its LEF abstract (``views.lef``) -- size, sites,
  pin layers, pin-access spots;
* the project's Liberty files ``lib/iris_weave__<corner>.lib`` when they exist
  (pin capacitance, delays, constraints, energies, leakage); rows whose file
  or cell is missing read "not characterised";
* the kit's LEF and Liberty files, read where they lie, for the nearest kit
  cell (``KIT_EQUIVALENT`` until definition.json carries "kit_equivalent").

The layout picture build/datasheet/<cell>.png is rendered with the klayout
Python module (kit layer colours from libs.tech/klayout/tech/sky130A.lyp) and
is not committed; the Markdown only links to it.

Table values are read at one reference point, bilinear inside the table
(never extrapolated): input transition ``REF_SLEW`` and output load
``REF_LOAD``, constraints at ``REF_SLEW`` on both pins.
"""
from __future__ import annotations

import json

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import cells as cellsrc
from .. import paths, tech
from . import lef as lefview

LIB_DIR = paths.ROOT / "lib"
LIB_NAME = "iris_weave__{corner}.lib"
KIT_LIB = tech.HD / "lib" / "sky130_fd_sc_hd__{corner}.lib"
KIT_LYP = tech.PDK / "libs.tech/klayout/tech/sky130A.lyp"
PNG_DIR = paths.BUILD / "datasheet"

REF_SLEW = 0.1225      # ns, input transition (a kit table index, 0.1224745)
REF_LOAD = 0.0090      # pF, output load (a kit table index, 0.0090016)
NOT_CHAR = "not characterised"

# Nearest kit cell.  definition.json's optional "kit_equivalent" wins; until
# the cells carry it, the mapping lives here.
KIT_EQUIVALENT = {
    "cfglat_1": "sky130_fd_sc_hd__dlxtp_1",
    "tgff_1": "sky130_fd_sc_hd__dfxtp_1",
    "c2mff_1": "sky130_fd_sc_hd__dfxtp_1",
}
COMB = "comb"
PASS = "pass"


# --------------------------------------------------------------------------
# A small Liberty reader
# --------------------------------------------------------------------------
class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, kind: str, name: str | None = None) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]

    def first(self, kind: str, name: str | None = None) -> "Group | None":
        s = self.sub(kind, name)
        return s[0] if s else None


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text: str) -> list[str]:
    out = []
    for m in _TOKEN.finditer(text):
        t = m.group(0)
        if t[0].isspace() or t.startswith("/*") or t.startswith("//") or t == "\\\n":
            continue
        out.append(t)
    return out


def _unq(t: str) -> str:
    return t[1:-1] if len(t) >= 2 and t[0] == t[-1] == '"' else t


def parse_group(text: str) -> Group:
    """Parse one Liberty group (``kind (args) { ... }``) from its text."""
    toks = _tokens(text)
    pos = 0

    def group() -> Group:
        nonlocal pos
        kind = toks[pos]
        args, pos = _args(pos + 1)
        if toks[pos] != "{":
            raise LibertyError(f"expected '{{' after {kind}({args}), got {toks[pos]!r}")
        pos += 1
        g = Group(kind, args)
        while toks[pos] != "}":
            name = toks[pos]
            nxt = toks[pos + 1]
            if nxt == ":":
                val = []
                pos += 2
                while toks[pos] not in (";", "}"):
                    val.append(toks[pos])
                    pos += 1
                if toks[pos] == ";":
                    pos += 1
                g.attrs[name] = _unq(" ".join(val))
            elif nxt == "(":
                a, p2 = _args(pos + 1)
                if toks[p2] == "{":
                    g.groups.append(group())
                else:
                    pos = p2 + (1 if toks[p2] == ";" else 0)
                    g.complex.setdefault(name, []).append(a)
            else:
                raise LibertyError(f"cannot read Liberty near {' '.join(toks[pos:pos + 6])!r}")
        pos += 1
        return g

    def _args(p: int) -> tuple[list[str], int]:
        if toks[p] != "(":
            raise LibertyError(f"expected '(' near {' '.join(toks[p:p + 6])!r}")
        p += 1
        args = []
        while toks[p] != ")":
            if toks[p] != ",":
                args.append(_unq(toks[p]))
            p += 1
        return args, p + 1

    return group()


def _block(text: str, start: int) -> str:
    """The text of the group starting at ``start`` up to its closing brace."""
    i = text.index("{", start)
    depth = 0
    n = len(text)
    while i < n:
        c = text[i]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                return text[start:i + 1]
        elif c == '"':
            i = text.index('"', i + 1)
        elif text.startswith("/*", i):
            i = text.index("*/", i) + 1
        i += 1
    raise LibertyError("unbalanced braces")


@dataclass
class Units:
    time_ns: float = 1.0        # one Liberty time unit in ns
    cap_pf: float = 1.0         # one capacitance unit in pF
    leak_nw: float = 1.0        # one leakage unit in nW
    energy_fj: float = 1000.0   # one internal-power (energy) unit in fJ


class Liberty:
    """The header (units, templates) and, on demand, single cells of a Liberty file."""

    def __init__(self, path: Path):
        self.path = Path(path)
        self.text = self.path.read_text()
        m = re.search(r'\bcell\s*\(', self.text)
        head_end = m.start() if m else len(self.text)
        head = self.text[:head_end]
        self.units = self._units(head)
        self.templates: dict[str, list[str]] = {}
        for tm in re.finditer(r'(?:lu_table_template|power_lut_template)\s*\(\s*"?([\w.]+)"?\s*\)',
                              head):
            g = parse_group(_block(head, tm.start()))
            self.templates[g.name] = [g.attrs[k] for k in ("variable_1", "variable_2")
                                      if k in g.attrs]
        self._cells: dict[str, Group | None] = {}

    @staticmethod
    def _units(head: str) -> Units:
        u = Units()
        scale = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}
        m = re.search(r'time_unit\s*:\s*"?(\d+(?:\.\d+)?)\s*(\w+)"?', head)
        if m:
            u.time_ns = float(m.group(1)) * scale[m.group(2).lower()]
        m = re.search(r'capacitive_load_unit\s*\(\s*([\d.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', head)
        cap_scale = {"pf": 1.0, "ff": 1e-3, "nf": 1e3}
        if m:
            u.cap_pf = float(m.group(1)) * cap_scale[m.group(2).lower()]
        pscale = {"w": 1e9, "mw": 1e6, "uw": 1e3, "nw": 1.0, "pw": 1e-3}
        m = re.search(r'leakage_power_unit\s*:\s*"?(\d+(?:\.\d+)?)\s*(\w+)"?', head)
        if m:
            u.leak_nw = float(m.group(1)) * pscale[m.group(2).lower()]
        m = re.search(r'voltage_unit\s*:\s*"?(\d+(?:\.\d+)?)\s*(\w+)"?', head)
        vscale = {"v": 1.0, "mv": 1e-3}
        v = float(m.group(1)) * vscale[m.group(2).lower()] if m else 1.0
        u.energy_fj = v * u.cap_pf * 1000.0       # V x pF = pJ = 1000 fJ
        return u

    def cell(self, name: str) -> Group | None:
        if name not in self._cells:
            m = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)', self.text)
            self._cells[name] = parse_group(_block(self.text, m.start())) if m else None
        return self._cells[name]


@lru_cache(maxsize=None)
def liberty(path: str) -> Liberty:
    return Liberty(Path(path))


def _floats(s: str) -> list[float]:
    return [float(v) for v in re.split(r"[,\s]+", s.strip()) if v]


def _interp1(xs: list[float], ys: list[float], x: float) -> float:
    if len(xs) == 1:
        if abs(xs[0] - x) > 1e-12:
            raise LibertyError(f"reference {x} outside the one-point table {xs}")
        return ys[0]
    if x < xs[0] - 1e-12 or x > xs[-1] + 1e-12:
        raise LibertyError(f"reference {x} outside the table {xs[0]}..{xs[-1]}")
    for i in range(len(xs) - 1):
        if xs[i] - 1e-12 <= x <= xs[i + 1] + 1e-12:
            t = (x - xs[i]) / (xs[i + 1] - xs[i])
            return ys[i] + t * (ys[i + 1] - ys[i])
    raise LibertyError("interpolation failed")


def table_value(lib: Liberty, tbl: Group, point: dict[str, float]) -> float:
    """A table read at a reference point given per variable name (in ns / pF)."""
    variables = lib.templates.get(tbl.name, [])
    idx = [_floats(tbl.complex[k][0][0]) for k in ("index_1", "index_2", "index_3")
           if k in tbl.complex]
    rows = [_floats(r) for r in tbl.complex["values"][0]]
    if len(variables) < len(idx):
        raise LibertyError(f"{lib.path.name}: template {tbl.name} does not name its variables")
    conv = []
    for v in variables[:len(idx)]:
        if v not in point:
            raise LibertyError(f"{lib.path.name}: no reference value for variable {v}")
        scale = lib.units.cap_pf if "capacitance" in v else lib.units.time_ns
        conv.append(point[v] / scale)
    if not idx:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{lib.path.name}: table {tbl.kind}({tbl.name}) has no index")
        return rows[0][0]
    if len(idx) == 1:
        return _interp1(idx[0], rows[0] if len(rows) == 1 else [r[0] for r in rows], conv[0])
    if len(idx) == 2:
        col = [_interp1(idx[1], r, conv[1]) for r in rows]
        return _interp1(idx[0], col, conv[0])
    raise LibertyError(f"{lib.path.name}: {len(idx)}-D tables are not read")


_SLEW_VARS = ("input_net_transition", "input_transition_time", "related_pin_transition",
              "constrained_pin_transition")


def ref_point() -> dict[str, float]:
    p = {v: REF_SLEW for v in _SLEW_VARS}
    p["total_output_net_capacitance"] = REF_LOAD
    return p


# --------------------------------------------------------------------------
# The numbers a datasheet shows, read from one Liberty cell
# --------------------------------------------------------------------------
CONSTRAINT_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


@dataclass
class CellNumbers:
    """Values in ns, fF, fJ, nW; None where the Liberty has no such entry."""
    caps: dict[str, float | None]
    delay: dict[str, dict[str, float | None]]      # related pin -> {"rise","fall"} -> ns
    setup: dict[str, float | None]                 # rise/fall constraint of data pins
    hold: dict[str, float | None]
    clock_energy: dict[str, float | None]
    out_energy: dict[str, float | None]
    leakage: float | None
    area: float | None


def cell_numbers(lib: Liberty, cell_name: str, clock: str, inputs: list[str],
                 output: str) -> CellNumbers | None:
    c = lib.cell(cell_name)
    if c is None:
        return None
    u = lib.units
    pt = ref_point()

    def cap(pin):
        g = c.first("pin", pin)
        return float(g.attrs["capacitance"]) * u.cap_pf * 1000 if g and "capacitance" in g.attrs else None

    caps = {p: cap(p) for p in inputs}
    outp = c.first("pin", output)
    delay = {}
    out_energy = {"rise": None, "fall": None}
    if outp is not None:
        for rel in inputs:
            arcs = [t for t in outp.sub("timing") if t.attrs.get("related_pin") == rel
                    and t.attrs.get("timing_type", "combinational") not in CONSTRAINT_TYPES]
            if not arcs:
                continue
            t = arcs[0]
            delay[rel] = {k: (table_value(lib, t.first(f"cell_{k}"), pt) * u.time_ns
                              if t.first(f"cell_{k}") else None) for k in ("rise", "fall")}
        energy_pin = clock if clock is not None else (inputs[0] if inputs else None)
        for ip in outp.sub("internal_power"):
            if ip.attrs.get("related_pin") == energy_pin:
                for k in ("rise", "fall"):
                    g = ip.first(f"{k}_power")
                    if g is not None:
                        out_energy[k] = table_value(lib, g, pt) * u.energy_fj
    setup = {"rise": None, "fall": None}
    hold = {"rise": None, "fall": None}
    for d in inputs:
        if d == clock:
            continue
        dp = c.first("pin", d)
        for t in (dp.sub("timing") if dp else []):
            if t.attrs.get("related_pin") != clock:
                continue
            tt = t.attrs.get("timing_type", "")
            target = setup if tt.startswith("setup") else hold if tt.startswith("hold") else None
            if target is None:
                continue
            for k in ("rise", "fall"):
                g = t.first(f"{k}_constraint")
                if g is not None:
                    target[k] = table_value(lib, g, pt) * u.time_ns
    clock_energy = {"rise": None, "fall": None}
    cp = c.first("pin", clock) if clock is not None else None
    for ip in (cp.sub("internal_power") if cp else []):
        if ip.attrs.get("related_pin", clock) in (clock, ""):
            for k in ("rise", "fall"):
                g = ip.first(f"{k}_power")
                if g is not None:
                    clock_energy[k] = table_value(lib, g, pt) * u.energy_fj
    leak = float(c.attrs["cell_leakage_power"]) * u.leak_nw if "cell_leakage_power" in c.attrs else None
    area = float(c.attrs["area"]) if "area" in c.attrs else None
    return CellNumbers(caps, delay, setup, hold, clock_energy, out_energy, leak, area)


def project_lib(corner: str, lib_dir: Path | None = None) -> Path:
    return Path(lib_dir or LIB_DIR) / LIB_NAME.format(corner=corner)


def project_numbers(cell: cellsrc.Cell, corner: str, lib_dir: Path | None = None) -> CellNumbers | None:
    p = project_lib(corner, lib_dir)
    if not p.exists():
        return None
    pins = list(cell.inputs) + list(cell.inouts)
    out = cell.outputs[0] if cell.outputs else ""
    return cell_numbers(liberty(str(p)), cell.name, clock_pin(cell), pins, out)


def kit_numbers(cell: cellsrc.Cell, kit_cell: str, corner: str) -> CellNumbers | None:
    p = Path(str(KIT_LIB).format(corner=corner))
    if cell.function == PASS:     # the kit cell's own pins (no pin of a switch matches)
        return cell_numbers(liberty(str(p)), kit_cell, None, list(cell.inputs) + list(cell.inouts),
                            "")
    out = cell.outputs[0] if cell.function == COMB else "Q"
    return cell_numbers(liberty(str(p)), kit_cell, clock_pin(cell), cell.inputs, out)


# --------------------------------------------------------------------------
# Function: state tables per function kind (extend STATE_TABLES for new kinds)
# --------------------------------------------------------------------------
def clock_pin(cell: cellsrc.Cell) -> str | None:
    """The clock (latch enable) pin; None for a combinational or pass cell."""
    if cell.function in (COMB, PASS):
        return None
    pin = lefview.CLOCK_PIN.get(cell.function)
    if pin is None or pin not in cell.pins:
        raise cellsrc.CellSourceError(f"{cell.folder}: function {cell.function} needs a clock "
                                      f"pin {pin} in definition.json")
    return pin


def _latch_table(cell: cellsrc.Cell) -> list[str]:
    g = clock_pin(cell)
    data = [p for p in cell.inputs if p != g]
    q = cell.outputs[0]
    head = [g] + data + [f"{q} (next)"]
    rows = []
    for bits in range(2 ** len(data)):
        vals = [(bits >> (len(data) - 1 - i)) & 1 for i in range(len(data))]
        rows.append(["1"] + [str(v) for v in vals] + [str(vals[0])])
    rows.append(["0"] + ["x"] * len(data) + [f"{q} (holds)"])
    return _md_table(head, rows) + ["", f"Transparent while {g} = 1; {q} keeps its value while {g} = 0."]


def _flop_table(cell: cellsrc.Cell) -> list[str]:
    c = clock_pin(cell)
    data = [p for p in cell.inputs if p != c]
    q = cell.outputs[0]
    head = [c] + data + [f"{q} (next)"]
    rows = []
    for bits in range(2 ** len(data)):
        vals = [(bits >> (len(data) - 1 - i)) & 1 for i in range(len(data))]
        rows.append(["rising"] + [str(v) for v in vals] + [str(vals[0])])
    rows.append(["0, 1 or falling"] + ["x"] * len(data) + [f"{q} (holds)"])
    return _md_table(head, rows) + ["", f"{q} takes {data[0]} at the rising edge of {c}."]


def _bank_table(cell: cellsrc.Cell) -> list[str]:
    """A multi-bit storage cell: the table of one bit, for every bit i."""
    c = clock_pin(cell)
    pairs = ", ".join(f"{d}->{q}" for d, q in cell.bits)
    if cell.function == "latch":
        rows = [["1", "0", "0"], ["1", "1", "1"], ["0", "x", "Qi (holds)"]]
        note = f"Every bit ({pairs}) is transparent while {c} = 1 and holds while {c} = 0."
    else:
        rows = [["rising", "0", "0"], ["rising", "1", "1"], ["0, 1 or falling", "x", "Qi (holds)"]]
        note = f"Every bit ({pairs}) takes its D at the rising edge of {c}."
    return _md_table([c, "Di", "Qi (next)"], rows) + ["", note]


def _comb_table(cell: cellsrc.Cell) -> list[str]:
    """Truth table from the Liberty functions (and three_state conditions) in
    definition.json: every input assignment, Z where the output floats."""
    from ..charz import spec as specmod
    sp = specmod.from_cell(cell)
    head = list(sp.inputs) + list(sp.outputs)
    rows = []
    n = len(sp.inputs)
    for k in range(2 ** n):
        vals = {p: (k >> (n - 1 - i)) & 1 for i, p in enumerate(sp.inputs)}
        outs = [str(specmod.evaluate(sp.functions[o], vals)) if sp.driven(o, vals) else "Z"
                for o in sp.outputs]
        rows.append([str(vals[p]) for p in sp.inputs] + outs)
    notes = [f"{o} = {sp.functions[o]}" + (f", high impedance while {sp.three_state[o]}"
                                           if o in sp.three_state else "") for o in sp.outputs]
    return _md_table(head, rows) + ["", "; ".join(notes) + " (Liberty syntax)."]


def _pass_table(cell: cellsrc.Cell) -> list[str]:
    """A switch: the control pin joins or separates the two tracks; the DC
    test's stated limits (checked at tt and ss on the extracted netlist)."""
    sw, dc = cell.extra["switch"], cell.extra["dc_test"]
    a, b, on = sw["a"], sw["b"], sw["on"]
    L = _md_table([on, f"{a} - {b}"], [["1", "connected (transmission gate closed)"],
                                        ["0", "separated (open)"]])
    L += ["", f"No logic: instead of the truth-table check the flow runs a DC test on the "
              f"extracted netlist at every corner (`iris_weave/charz/passgate.py`): on-resistance "
              f"{dc['delta_v'] * 1000:g} mV across the closed switch at common mode "
              f"{', '.join(f'{x:g}' for x in dc['common_mode'])} x vdd must stay at or below "
              f"{dc['r_on_max_ohm'] / 1000:g} kohm; the open switch's leakage with one track at "
              f"vdd and the other at 0 at or below {dc['i_off_max_na']:g} nA. Both devices "
              f"(nfet and pfet) pass, so a track swings rail to rail through the switch."]
    return L


STATE_TABLES = {"latch": _latch_table, "flop": _flop_table, COMB: _comb_table,
                PASS: _pass_table}


# --------------------------------------------------------------------------
# Kit cell geometry
# --------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _kit_lef_text() -> str:
    return Path(tech.HD_LEF).read_text()


def kit_size(kit_cell: str) -> tuple[float, float] | None:
    m = re.search(r"^MACRO " + re.escape(kit_cell) + r"\s*$(.*?)^END " + re.escape(kit_cell),
                  _kit_lef_text(), re.S | re.M)
    if not m:
        return None
    s = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", m.group(1))
    return float(s.group(1)), float(s.group(2))


def kit_equivalent(cell: cellsrc.Cell) -> str | None:
    return cell.extra.get("kit_equivalent") or KIT_EQUIVALENT.get(cell.name)


# --------------------------------------------------------------------------
# Picture
# --------------------------------------------------------------------------
def render_png(gds: Path, name: str, out: Path | None = None, width: int = 1200) -> Path:
    """Render the layout headless with the kit's layer colours."""
    import klayout.lay as lay
    out = Path(out or PNG_DIR / f"{name}.png")
    out.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if KIT_LYP.exists():
        view.load_layer_props(str(KIT_LYP))
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    bb = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * bb.height() / max(bb.width(), 1e-9)))
    view.save_image(str(out), width, height)
    return out


# --------------------------------------------------------------------------
# The Markdown
# --------------------------------------------------------------------------
def _md_table(head: list[str], rows: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(r) + " |" for r in rows])


def fmt(v: float | None, digits: int, scale: float = 1.0) -> str:
    return "-" if v is None else f"{v * scale:.{digits}f}"


def _val(nums: CellNumbers | None, get, digits: int, scale: float = 1.0) -> str:
    if nums is None:
        return NOT_CHAR
    try:
        v = get(nums)
    except (KeyError, TypeError):
        v = None
    return "not in Liberty" if v is None else fmt(v, digits, scale)


def delay_pins(cell: cellsrc.Cell) -> list[str]:
    """Pins with a delay arc to the output: the clock, and the data pins of a latch;
    every input of a combinational cell."""
    c = clock_pin(cell)
    if cell.bits:
        return [c] + ([cell.bits[0][0]] if cell.function == "latch" else [])
    if cell.function == PASS:
        return []
    if c is None:
        return list(cell.inputs)
    return [c] + ([p for p in cell.inputs if p != c] if cell.function == "latch" else [])


def timing_rows(cell: cellsrc.Cell, nums: dict[str, CellNumbers | None]) -> list[list[str]]:
    """(quantity, unit, value per corner) rows of the timing and energy table."""
    c = clock_pin(cell)
    q = cell.outputs[0] if cell.outputs else None
    data = [p for p in cell.inputs if p != c]
    if cell.bits:        # a multi-bit cell: the numbers of bit 0 (the Liberty has every bit)
        data = [cell.bits[0][0]]
    spec = []
    for rel in delay_pins(cell):
        for k in ("rise", "fall"):
            spec.append((f"{rel} to {q} delay, {q} {k}", "ps", 1,
                         lambda n, rel=rel, k=k: n.delay[rel][k] if rel in n.delay else None, 1000))
    if cell.function == PASS:
        spec = [("leakage (cell_leakage_power)", "pW", 1, lambda n: n.leakage, 1000)]
        return [[label, unit] + [_val(nums[cn], get, d, sc) for cn in tech.CORNERS]
                for label, unit, d, get, sc in spec]
    if c is None:
        first = delay_pins(cell)[0]
        for k in ("rise", "fall"):
            spec.append((f"internal energy of {q} switching ({first} input), {q} {k}", "fJ", 2,
                         lambda n, k=k: n.out_energy[k], 1))
        spec.append(("leakage (cell_leakage_power)", "pW", 1, lambda n: n.leakage, 1000))
        return [[label, unit] + [_val(nums[cn], get, d, sc) for cn in tech.CORNERS]
                for label, unit, d, get, sc in spec]
    for what, attr in (("setup", "setup"), ("hold", "hold")):
        for k in ("rise", "fall"):
            spec.append((f"{what} of {', '.join(data)} to {c}, data {k}", "ps", 1,
                         lambda n, attr=attr, k=k: getattr(n, attr)[k], 1000))
    for k in ("rise", "fall"):
        spec.append((f"internal energy at {c}, {k}", "fJ", 2, lambda n, k=k: n.clock_energy[k], 1))
    for k in ("rise", "fall"):
        spec.append((f"internal energy of {q} switching ({c} edge), {q} {k}", "fJ", 2,
                     lambda n, k=k: n.out_energy[k], 1))
    spec.append(("leakage (cell_leakage_power)", "pW", 1, lambda n: n.leakage, 1000))
    return [[label, unit] + [_val(nums[cn], get, d, sc) for cn in tech.CORNERS]
            for label, unit, d, get, sc in spec]


def qcrit_section(cell: cellsrc.Cell, path: Path | None = None) -> list[str]:
    """Soft errors: the weakest node's critical charge from reports/qcrit.json."""
    from iris_weave.charz import ser
    path = Path(path or ser.REPORT_JSON)
    if not cell.storage:
        return []
    L = ["", "## Soft errors", ""]
    data = json.loads(path.read_text()) if path.is_file() else {"cells": {}}
    if cell.name not in data["cells"]:
        return L + ["Critical charge not measured (run `make ser`)."]
    L += ["Critical charge of the weakest storage node (eq. (3) of the soft-error study, "
          "charge delivered until Q flips; node, clock level at the strike, flip of Q) from "
          "`reports/qcrit.json` (`make ser`, method and every node in `reports/qcrit.md`).", ""]
    row = ["Qcrit, weakest storage node", "fC"] + [
        ser.datasheet_value(data, cell.name, cn) if cn in data["cells"][cell.name]["corners"]
        else NOT_CHAR for cn in tech.CORNERS]
    return L + _md_table(["quantity", "unit"] + list(tech.CORNERS), [row])


def datasheet(cell: cellsrc.Cell, macro: lefview.Macro, lib_dir: Path | None = None) -> str:
    n = cell.name
    c = clock_pin(cell)
    q = cell.outputs[0] if cell.outputs else None
    w, h = macro.width / 1000, macro.height / 1000
    sites = round(macro.width / tech.nm(tech.HD_ROW.site))
    rows = round(macro.height / tech.nm(tech.HD_ROW.height))
    nums = {cn: project_numbers(cell, cn, lib_dir) for cn in tech.CORNERS}
    L = [f"# {n}", "",
         f"{cell.description}", "",
         "Generated by `make views` (`python -m iris_weave.views`, "
         "iris_weave/views/datasheet.py) from `definition.json`, the generated layout "
         f"`build/gds/{n}.gds` (through `{n}.lef`) and the Liberty files in `lib/`. "
         "Do not edit by hand.", "",
         "## Function", "",
         (f"Kind: **{cell.function}**, clock pin {c}." if c else
          f"Kind: **{cell.function}** (switch, no logic)." if cell.function == PASS else
          f"Kind: **{cell.function}** (combinational, no clock)."), ""]
    if cell.function not in STATE_TABLES:
        raise cellsrc.CellSourceError(f"{cell.folder}: no state table for function {cell.function}")
    L += (_bank_table(cell) if cell.bits else STATE_TABLES[cell.function](cell))
    if cell.storage:
        L += ["", f"Storage nodes (labelled in the layout): {', '.join(cell.storage)}."]

    # pins
    L += ["", "## Pins", "",
          f"Capacitance from the Liberty files (`capacitance`, fF).", ""]
    prow = []
    for p in macro.pins:
        layers = ", ".join(p.layers)
        if p.name in cell.pins:
            caps = [_val(nums[cn], lambda x, p=p: x.caps[p.name], 3)
                    if cell.pins[p.name] in ("input", "inout") else "-" for cn in tech.CORNERS]
        else:
            caps = ["-"] * len(tech.CORNERS)
        prow.append([p.name, p.direction.lower(), p.use.lower(), layers] + caps)
    L += _md_table(["pin", "direction", "use", "LEF layer"]
                   + [f"C {cn} (fF)" for cn in tech.CORNERS], prow)

    # physical
    spots = lefview.access_spots(macro)
    L += ["", "## Physical", "",
          *_md_table(["quantity", "value"], [
              ["width", f"{w:.3f} um = {sites} sites of {tech.HD_ROW.site:.2f} um"],
              ["height", f"{h:.3f} um = {rows} {tech.SITE_NAME} row{'s' if rows > 1 else ''}"],
              ["area", f"{w * h:.3f} um2"],
              ["LEF site", macro.site],
              ["generator", f"{cell.generator} (`iris_weave/layout/"
                            f"{'procedural.py' if cell.generator == 'procedural' else 'lclayout_flow.py'}`)"],
          ]),
          "", "Pin access (from the LEF, `iris_weave.views.lef.access_spots`): positions on the "
              "0.005 um grid where the kit's li1-met1 via with a met1-met2 via on top fits inside "
              "the pin, its met1 at least 0.14 um from every met1 of the cell.", "",
          *_md_table(["pin", "access positions", "on a met1 track"],
                     [[p, str(len({(x, y) for x, y, _ in s})),
                       str(len({(x, y) for x, y, _ in lefview.on_track(s)}))]
                      for p, s in spots.items()])]

    # picture
    L += ["", "## Layout", "",
          f"![{n} layout](../../build/datasheet/{n}.png)", "",
          f"The picture `build/datasheet/{n}.png` is generated by `make views` (klayout, kit "
          "layer colours) and is not committed.", ""]

    # timing
    L += ["## Timing and energy", "",
          f"From `lib/{LIB_NAME.format(corner='<corner>')}`, read at input transition "
          f"{REF_SLEW * 1000:.1f} ps and load {REF_LOAD * 1000:.1f} fF (constraints: "
          f"{REF_SLEW * 1000:.1f} ps on both pins), bilinear inside the tables.", "",
          *_md_table(["quantity", "unit"] + list(tech.CORNERS), timing_rows(cell, nums))]

    L += qcrit_section(cell)

    # kit comparison
    kc = kit_equivalent(cell)
    L += ["", "## Compared with the kit", ""]
    if kc is None:
        L += ["No kit equivalent named (definition.json has no \"kit_equivalent\")."]
    else:
        src = ("definition.json \"kit_equivalent\"" if cell.extra.get("kit_equivalent")
               else "the mapping in `iris_weave/views/datasheet.py` (definition.json has no "
                    "\"kit_equivalent\" yet)")
        ks = kit_size(kc)
        L += [f"Nearest kit cell: `{kc}` (from {src}). Kit area from its LEF, kit numbers "
              "from its Liberty files at the same reference point.", ""]
        rows_ = []
        if ks:
            kw, kh = ks
            rows_.append(["area", "-", "um2", f"{w * h:.3f}", f"{kw * kh:.3f}",
                          f"{(w * h) / (kw * kh):.2f}"])
            rows_.append(["width", "-", "sites", str(sites), str(round(kw / tech.HD_ROW.site)),
                          f"{sites / round(kw / tech.HD_ROW.site):.2f}"])
        data = [p for p in cell.inputs if p != c]
        if cell.function == PASS:   # a switch: its pins' capacitance
            quantities = [(f"{d} capacitance", "fF", 3, lambda x, d=d: x.caps[d], 1)
                          for d in list(cell.inputs) + list(cell.inouts)]
        elif c is None:       # combinational: input caps and the first input's delay
            quantities = [(f"{d} capacitance", "fF", 3, lambda x, d=d: x.caps[d], 1) for d in data]
            r0 = data[0]
            for k in ("rise", "fall"):
                quantities.append((f"{r0} to {q} delay, {q} {k}", "ps", 1,
                                   lambda x, k=k: x.delay[r0][k], 1000))
        else:
            quantities = [(f"{c} capacitance", "fF", 3, lambda x: x.caps[c], 1)]
            quantities += [(f"{d} capacitance", "fF", 3, lambda x, d=d: x.caps[d], 1) for d in data]
            for k in ("rise", "fall"):
                quantities.append((f"{c} to {q} delay, {q} {k}", "ps", 1,
                                   lambda x, k=k: x.delay[c][k], 1000))
            quantities.append((f"internal energy at {c}, mean of rise and fall", "fJ", 2,
                               lambda x: (x.clock_energy["rise"] + x.clock_energy["fall"]) / 2, 1))
        quantities.append(("leakage", "pW", 1, lambda x: x.leakage, 1000))
        for cn in tech.CORNERS:
            kn = kit_numbers(cell, kc, cn)
            for label, unit, d, get, sc in quantities:
                ours = _val(nums[cn], get, d, sc)
                kit = _val(kn, get, d, sc)
                try:
                    ratio = f"{float(ours) / float(kit):.2f}"
                except (ValueError, ZeroDivisionError):
                    ratio = "-"
                rows_.append([label, cn, unit, ours, kit, ratio])
        L += _md_table(["quantity", "corner", "unit", n, kc, "ratio"], rows_)
    return "\n".join(L) + "\n"


def write(names: list[str] | None = None, gds_dir: Path | None = None, root: Path | None = None,
          lib_dir: Path | None = None, png: bool = True) -> list[Path]:
    """Write cells/<cell>/<cell>.md (and build/datasheet/<cell>.png when png)."""
    root = Path(root or paths.ROOT)
    names = names or paths.all_cells()
    out = []
    for n in names:
        cell = cellsrc.load(n)
        gds = (Path(gds_dir) / f"{n}.gds") if gds_dir else paths.gds(n)
        macro = lefview.macro_from_gds(cell, gds)
        p = root / "cells" / n / f"{n}.md"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(datasheet(cell, macro, lib_dir))
        out.append(p)
        if png:
            out.append(render_png(gds, n))
    return out
