"""Write margin under device mismatch (SPEC.md section 3).

    python -m iris_weave.charz.writemargin [-j N] [--samples 3000]
                                           [--corners a,b ...] [--cells a,b ...]

Every cell whose ``definition.json`` states ``"write_margin": true`` (a
storage cell whose write fights a keeper) is written in ngspice under device
mismatch at every corner of ``tech.WRITE_MARGIN_CORNERS``.  Nothing here
names a cell: pins, enable and outputs come from the cell's sources and the
characteriser's Spec (``iris_weave/charz/spec.py``).

Bench of one sample (one transient):

* models ``tech.SPICE_LIB`` at the corner's ``<process>_mm`` section (every
  device draws its own mismatch), ``.temp`` and supply of the corner;
* the cell's extracted netlist (``characterise.extracted``: Magic, parasitic
  C, a copy per process); every output carries ``LOAD`` (SPEC.md section 2);
* every data pin driven through the kit's ``tech.WEAK_DRIVER``
  (``sky130_fd_sc_hd__buf_1``; its subcircuit is read from ``tech.HD_SPICE``
  when the deck is written), whose input is an ideal source with
  ``DATA_RAMP`` 0-100 % ramps that moves ``SETTLE`` before the enable pulse;
* the enable pin an ideal source with ``EDGE`` 0-100 % edges, active at the
  level the Spec gives; a pulse is ``min_pulse_width_high`` (active-high
  enable; ``_low`` for an active-low one) of the enable pin in
  ``lib/iris_weave__<c>.lib``, c = ``tech.nearest_characterised(corner)``,
  wide between its 50 % points, read from that file on every run (a missing
  file, cell, pin or attribute is an error naming the file);
* sequence: every data pin 0 and a long write (the enable active
  ``LONG_WRITE``) stores 0; the data goes to 1 and one pulse writes 1 over
  the 0; the data goes to 0 and one pulse writes 0 over the 1.  Every output
  is read ``CHECK`` after the enable's falling 50 % point (the long write's
  too): a write fails when an output is not within ``RAIL`` of vdd of the
  rail its function gives for the written value (every bit of a multi-bit
  cell is written the same value at once, every output checked).
  Before each pulse every data pin must be within ``RAIL`` of its new
  rail (the data settled), or the bench is broken: an error, not a count.

A failed long write counts as a failure writing 0 (it is one).  A write is
counted only over the value it must overwrite: a sample that failed its
long write or its write of 1 has failed, and its later writes are not
counted (the report gives how many writes of 0 ran over a stored 1).  The
write yield is the samples with no failed write over all, its one-sided 95 % Clopper-Pearson lower bound as
``montecarlo.cp_lower``.  A corner passes SPEC.md section 3 with no failing
sample and a bound above ``TARGET``; a cell passes with every corner passing.

Sample i runs ``setseed SEED0 + i`` before its ``reset``.  Samples go in
batches of ``BATCH`` to pooled ngspice sessions (``iris_weave/charz/ngspice.py``:
one thread each, one process per circuit, the models loaded once), at most
``-j`` (default ``jobs.slots()``) at once.  A sample's fingerprint is the
supply charge of its write of 1 and the supply current after its long write
and after its write of 0 (ngspice prints 6 to 7 digits): two samples with
the same fingerprint drew the same circuit, so the mismatch was not drawn,
an error.  Every measurement is read from ngspice's output;
a missing or unreadable one is an error, never a pass.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from iris_weave import cells as cellsrc
from iris_weave import netlist as nlmod
from iris_weave import paths, tech
from iris_weave.jobs import HANG_S, slots
from iris_weave.charz import flopbench as fb
from iris_weave.charz import montecarlo as mc
from iris_weave.charz import spec as specmod
from iris_weave.charz.flopbench import BenchError
from iris_weave.signoff.extract import subckt_ports

SEED0 = 22000             # sample i: setseed SEED0 + i
TARGET = mc.TARGET        # 99.9 % write yield ...
CONFIDENCE = mc.CONFIDENCE  # ... at one-sided 95 % confidence
RAIL = 0.10               # an output within 10 % of vdd of its rail
EDGE = 40e-12             # enable edges, 0-100 %
DATA_RAMP = 50e-12        # ramp of the ideal source at the buf_1 input (SPEC.md section 2)
LOAD = 5e-15              # on every output (SPEC.md section 2)
LONG_WRITE = 2e-9         # the write that establishes the stored 0
T_FIRST = 0.5e-9          # 50 % point of the long write's rising edge
SETTLE = 1e-9             # data (50 % of the buf_1 input ramp) this long before a pulse
CHECK = 2.7e-9            # outputs read this long after the enable's falling 50 % point
GAP = 0.1e-9              # data moves this long after a check
TMAX = 5e-12              # ngspice's largest time step
BATCH = 25                # samples per batch of commands to one session
SAMPLES = 3000            # SPEC.md section 3
CI_CORNER = "fs_100C_1v60"    # SPEC.md section 3: where this kit's nfet writers are weakest
CI_SAMPLES = 300
POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
REPORT = paths.ROOT / "reports" / "writemargin.md"


class WriteMarginError(BenchError):
    """A bench or input that cannot give a count; the message names the file."""


# --------------------------------------------------------------------------
# What is written: cells, pins, expected outputs
# --------------------------------------------------------------------------
def states_write_margin(cell: cellsrc.Cell) -> bool:
    v = cell.extra.get("write_margin", False)
    if not isinstance(v, bool):
        raise WriteMarginError(f"{cell.folder / 'definition.json'}: 'write_margin' must be "
                               f"true or false, not {v!r}")
    return v


def write_margin_cells() -> list[str]:
    """Every cell of cells/ whose definition states ``"write_margin": true``."""
    return [c.name for c in map(cellsrc.load, paths.all_cells()) if states_write_margin(c)]


@dataclass(frozen=True)
class Target:
    cell: str
    definition: Path
    netlist: Path                     # the extracted netlist the deck includes
    ports: tuple[str, ...]            # its subcircuit's ports, in order
    enable: str
    active: int                       # 1: the enable is active high
    data: tuple[str, ...]             # every data pin (one per bit)
    outputs: tuple[str, ...]
    expect: tuple[tuple[int, ...], tuple[int, ...]]   # output rails for written 0 / 1

    @property
    def pulse_attr(self) -> str:
        return "min_pulse_width_high" if self.active else "min_pulse_width_low"


def target(cell: str, netlist: Path | None = None, root: Path | None = None) -> Target:
    """The write of ``cell`` (cells/, or ``root``/<cell> for a copy): its
    extraction (``characterise.extracted`` unless ``netlist`` is given)."""
    c = cellsrc.load(cell, root=root)
    where = c.folder / "definition.json"
    if not states_write_margin(c):
        raise WriteMarginError(f"{where}: the cell does not state \"write_margin\": true")
    sp = specmod.from_cell(c)
    if sp.kind != "latch":
        raise WriteMarginError(f"{where}: the write-margin bench writes a level-sensitive "
                               f"enable (a latch); this cell's kind is {sp.kind}")
    data = tuple(d for d, _ in sp.bits) if sp.bits else (sp.data,)
    expect = []
    for v in (0, 1):
        vals = {"IQ": v, "IQN": 1 - v, "IQ_N": 1 - v}
        for i in range(len(sp.bits)):
            vals.update({f"IQ{i}": v, f"IQN{i}": 1 - v, f"IQ_N{i}": 1 - v})
        expect.append(tuple(specmod.evaluate(sp.functions[o], vals) for o in sp.outputs))
    if netlist is None:
        from iris_weave.charz.characterise import extracted
        netlist = extracted(cell)
    netlist = Path(netlist).resolve()
    ports = subckt_ports(netlist.read_text(), cell)
    if ports is None:
        raise WriteMarginError(f"{netlist}: no .subckt {cell}")
    unknown = [p for p in ports if p not in c.pins and p not in POWER]
    missing = [p for p in list(c.pins) + list(c.power_pins) if p not in ports]
    if unknown or missing:
        raise WriteMarginError(f"{netlist}: .subckt {cell} ports {ports}: unknown {unknown}, "
                               f"missing {missing} (against {where})")
    return Target(cell, where, netlist, tuple(ports), sp.clock, sp.clock_active, data,
                  tuple(sp.outputs), (expect[0], expect[1]))


# --------------------------------------------------------------------------
# The enable pulse width from the Liberty
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Pulse:
    width: float          # s, 50 % to 50 %
    source: str           # "lib/<file>.lib:<line>"
    liberty_corner: str
    attr: str


_LIB_TOK = re.compile(r'(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|(\\\n)|([{}();:,])|([^\s{}();:,"\\]+)|(\s+)',
                      re.S)


def _lib_tokens(text: str, path: Path):
    pos, line = 0, 1
    while pos < len(text):
        m = _LIB_TOK.match(text, pos)
        if not m:
            raise WriteMarginError(f"{path}:{line}: cannot read the Liberty text "
                                   f"{text[pos:pos + 30]!r}")
        tok = m.group(0)
        if m.group(2) or m.group(4) or m.group(5):
            yield (tok[1:-1] if m.group(2) else tok), line
        line += tok.count("\n")
        pos = m.end()


@dataclass
class _Group:
    kind: str
    args: list
    line: int
    attrs: dict           # name -> (value text, line)
    groups: list


def read_liberty(path: Path) -> _Group:
    """The Liberty file as groups and simple attributes (lines kept)."""
    path = Path(path)
    if not path.is_file():
        raise WriteMarginError(f"{path}: no Liberty file")
    toks = list(_lib_tokens(path.read_text(), path))
    root = _Group("file", [], 1, {}, [])
    stack = [root]
    i = 0
    try:
        while i < len(toks):
            t, ln = toks[i]
            if t == "}":
                if len(stack) == 1:
                    raise WriteMarginError(f"{path}:{ln}: unbalanced '}}'")
                stack.pop()
                i += 1
                continue
            if t == ";":
                i += 1
                continue
            nxt = toks[i + 1][0]
            if nxt == ":":
                j = i + 2
                val = []
                while toks[j][0] != ";":
                    val.append(toks[j][0])
                    j += 1
                stack[-1].attrs[t] = (" ".join(val), ln)
                i = j + 1
            elif nxt == "(":
                j = i + 2
                args = []
                while toks[j][0] != ")":
                    if toks[j][0] != ",":
                        args.append(toks[j][0])
                    j += 1
                j += 1
                if j < len(toks) and toks[j][0] == "{":
                    g = _Group(t, args, ln, {}, [])
                    stack[-1].groups.append(g)
                    stack.append(g)
                    j += 1
                i = j
            else:
                raise WriteMarginError(f"{path}:{ln}: unexpected {t!r} {nxt!r}")
    except IndexError:
        raise WriteMarginError(f"{path}: the Liberty text ends inside a statement") from None
    if len(stack) != 1:
        raise WriteMarginError(f"{path}:{stack[-1].line}: group {stack[-1].kind} is not closed")
    return root


def _unit_seconds(text: str, where: str) -> float:
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", text)
    if not m:
        raise WriteMarginError(f"{where}: time_unit {text!r} is not a time")
    return float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]


def liberty_pulse(cell: str, pin: str, attr: str, corner: str,
                  lib: Path | None = None) -> Pulse:
    """``attr`` of ``pin`` of ``cell`` in the Liberty of the characterised
    corner that serves ``corner`` (SPEC.md section 1), in seconds."""
    ch = tech.nearest_characterised(corner).name
    path = Path(lib) if lib is not None else paths.ROOT / "lib" / f"iris_weave__{ch}.lib"
    root = read_liberty(path)
    libs = [g for g in root.groups if g.kind == "library"]
    if len(libs) != 1:
        raise WriteMarginError(f"{path}: expected one library group, found {len(libs)}")
    lg = libs[0]
    if "time_unit" not in lg.attrs:
        raise WriteMarginError(f"{path}:{lg.line}: the library states no time_unit")
    unit_text, unit_line = lg.attrs["time_unit"]
    unit = _unit_seconds(unit_text, f"{path}:{unit_line}")
    cg = [g for g in lg.groups if g.kind == "cell" and g.args == [cell]]
    if len(cg) != 1:
        raise WriteMarginError(f"{path}: {'no' if not cg else len(cg)} cell {cell}"
                               f"{'' if not cg else ' groups'}")
    pg = [g for g in cg[0].groups if g.kind == "pin" and g.args == [pin]]
    if len(pg) != 1:
        raise WriteMarginError(f"{path}:{cg[0].line}: cell {cell} has "
                               f"{'no' if not pg else len(pg)} pin {pin}")
    if attr not in pg[0].attrs:
        raise WriteMarginError(f"{path}:{pg[0].line}: pin {pin} of cell {cell} has no {attr}")
    text, line = pg[0].attrs[attr]
    try:
        v = float(text)
    except ValueError:
        raise WriteMarginError(f"{path}:{line}: {attr} {text!r} is not a number") from None
    if not math.isfinite(v) or v <= 0:
        raise WriteMarginError(f"{path}:{line}: {attr} {text} is not a positive time")
    try:
        shown = path.resolve().relative_to(paths.ROOT)
    except ValueError:
        shown = path
    return Pulse(v * unit, f"{shown}:{line}", ch, attr)


# --------------------------------------------------------------------------
# The deck
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Timeline:
    """50 % points (s) of one sample's events for pulse width ``w``."""
    w: float

    @property
    def long_rise(self): return T_FIRST
    @property
    def long_fall(self): return T_FIRST + LONG_WRITE
    @property
    def check0(self): return self.long_fall + CHECK
    @property
    def data1(self): return self.check0 + GAP
    @property
    def rise1(self): return self.data1 + SETTLE
    @property
    def fall1(self): return self.rise1 + self.w
    @property
    def check1(self): return self.fall1 + CHECK
    @property
    def data0(self): return self.check1 + GAP
    @property
    def rise0(self): return self.data0 + SETTLE
    @property
    def fall0(self): return self.rise0 + self.w
    @property
    def check2(self): return self.fall0 + CHECK
    @property
    def tstop(self): return self.check2 + GAP


@lru_cache(maxsize=None)
def driver_text() -> tuple[str, tuple[str, ...]]:
    """The kit's ``tech.WEAK_DRIVER`` subcircuit, read from ``tech.HD_SPICE``."""
    try:
        text, sub = nlmod.subckt_text(nlmod.read(tech.HD_SPICE), tech.WEAK_DRIVER)
    except (nlmod.NetlistError, OSError) as e:
        raise WriteMarginError(f"{tech.HD_SPICE}: {e}") from None
    want = {"A", "X", *POWER}
    if set(sub.ports) != want:
        raise WriteMarginError(f"{tech.HD_SPICE}:{sub.lineno}: {tech.WEAK_DRIVER} ports "
                               f"{sub.ports}, the bench wants {sorted(want)}")
    return text, tuple(sub.ports)


def _pwl(points: list[tuple[float, float]]) -> str:
    ts = [t for t, _ in points]
    if any(b <= a for a, b in zip(ts, ts[1:])):
        raise WriteMarginError(f"source times not increasing: {ts}")
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def enable_source(tl: Timeline, vdd: float, active: int) -> list[tuple[float, float]]:
    on, off = (vdd, 0.0) if active else (0.0, vdd)
    h = EDGE / 2
    if tl.w < EDGE:
        raise WriteMarginError(f"enable pulse {tl.w * 1e12:.1f} ps is narrower than its "
                               f"{EDGE * 1e12:.0f} ps edges")
    pts = [(0.0, off)]
    for r, f in ((tl.long_rise, tl.long_fall), (tl.rise1, tl.fall1), (tl.rise0, tl.fall0)):
        pts += [(r - h, off), (r + h, on), (f - h, on), (f + h, off)]
    return pts


def data_source(tl: Timeline, vdd: float) -> list[tuple[float, float]]:
    h = DATA_RAMP / 2
    return [(0.0, 0.0), (tl.data1 - h, 0.0), (tl.data1 + h, vdd),
            (tl.data0 - h, vdd), (tl.data0 + h, 0.0)]


def node(pin: str) -> str:
    return POWER.get(pin, pin)


def circuit(t: Target, corner: tech.Corner, pulse: Pulse) -> str:
    """The bench without its .control block (the session's circuit)."""
    tl = Timeline(pulse.width)
    vdd = corner.vdd
    drv, dports = driver_text()
    L = [f"* writemargin {t.cell} {corner.name}: enable {t.enable} "
         f"{pulse.width * 1e12:.2f} ps ({pulse.attr}, {pulse.source})",
         f".lib {tech.SPICE_LIB} {corner.process}_mm",
         f".include {t.netlist}",
         f"* the kit's {tech.WEAK_DRIVER}, read from {tech.HD_SPICE}",
         drv.rstrip("\n"),
         f".temp {corner.temp:g}",
         ".option method=gear",
         f"Vvdd vdd 0 {vdd:g}",
         f"Ven {node(t.enable)} 0 {_pwl(enable_source(tl, vdd, t.active))}"]
    for d in t.data:
        conn = {"A": f"in_{d}", "X": node(d), **POWER}
        L += [f"Vin_{d} in_{d} 0 {_pwl(data_source(tl, vdd))}",
              f"Xdrv_{d} {' '.join(conn[p] for p in dports)} {tech.WEAK_DRIVER}"]
    for o in t.outputs:
        L.append(f"Cload_{o} {node(o)} 0 {LOAD:.6g}")
    L.append(f"Xdut {' '.join(node(p) for p in t.ports)} {t.cell}")
    L.append(".end")
    return "\n".join(L) + "\n"


@dataclass(frozen=True)
class Meas:
    what: str             # data | long | write | fp
    value: int | None     # the rail expected (data, long, write)
    pin: str | None       # the pin read; fp: "q" (supply charge) or "i" (supply current)
    at: float


def plan(t: Target, tl: Timeline) -> list[Meas]:
    """The measurements of one sample."""
    out = []
    for v, r in ((1, tl.rise1), (0, tl.rise0)):
        out += [Meas("data", v, d, r - EDGE / 2) for d in t.data]
    out += [Meas("long", 0, o, tl.check0) for o in t.outputs]
    out += [Meas("write", 1, o, tl.check1) for o in t.outputs]
    out += [Meas("write", 0, o, tl.check2) for o in t.outputs]
    out += [Meas("fp", None, "q", tl.check1), Meas("fp", None, "i", tl.check0),
            Meas("fp", None, "i", tl.check2)]
    return out


def commands(t: Target, tl: Timeline, seeds: list[int]) -> list[str]:
    """One batch: per sample ``setseed``, ``reset``, ``tran``, its ``meas``."""
    ms = plan(t, tl)
    L = ["option numdgt=9"]
    for i, seed in enumerate(seeds):
        L += [f"setseed {seed}", "reset", f"tran 1p {tl.tstop:.9g} 0 {TMAX:.3g}"]
        for k, m in enumerate(ms):
            name = f"wm{i}_{k}"
            if m.what == "fp" and m.pin == "q":
                L.append(f"meas tran {name} integ i(vvdd) from={tl.rise1 - EDGE / 2:.9g} "
                         f"to={m.at:.9g}")
            elif m.what == "fp":
                L.append(f"meas tran {name} find i(vvdd) at={m.at:.9g}")
            else:
                L.append(f"meas tran {name} find v({node(m.pin)}) at={m.at:.9g}")
        L.append("destroy all")
    return L


def deck(t: Target, corner: tech.Corner, pulse: Pulse, seeds: list[int]) -> str:
    """The whole deck of one batch (circuit and .control block)."""
    body = circuit(t, corner, pulse).rstrip("\n")
    assert body.endswith(".end")
    return "\n".join([body[:-len(".end")].rstrip("\n"), ".control",
                      *commands(t, Timeline(pulse.width), seeds), "quit", ".endc", ".end", ""])


# --------------------------------------------------------------------------
# Reading and judging
# --------------------------------------------------------------------------
_MEAS_LINE = re.compile(r"^\s*(wm\d+_\d+)\s*=\s*(\S+)", re.M)


def read_measurements(out: str, n: int, m: int, where: str) -> list[list[float]]:
    """``n`` samples x ``m`` measurements from ngspice's output; a missing,
    repeated or unreadable value is an error."""
    vals: dict[str, float] = {}
    for name, text in _MEAS_LINE.findall(out):
        try:
            v = float(text)
        except ValueError:
            raise WriteMarginError(f"{where}: measurement {name} = {text!r} is not a number") from None
        if not math.isfinite(v):
            raise WriteMarginError(f"{where}: measurement {name} = {text}")
        if name in vals:
            raise WriteMarginError(f"{where}: measurement {name} printed twice")
        vals[name] = v
    rows = []
    for i in range(n):
        row = []
        for k in range(m):
            if f"wm{i}_{k}" not in vals:
                raise WriteMarginError(f"{where}: sample {i} has no measurement wm{i}_{k}")
            row.append(vals[f"wm{i}_{k}"])
        rows.append(row)
    extra = set(vals) - {f"wm{i}_{k}" for i in range(n) for k in range(m)}
    if extra:
        raise WriteMarginError(f"{where}: unexpected measurements {sorted(extra)[:4]}")
    return rows


def at_rail(v: float, rail: int, vdd: float) -> bool:
    """Within ``RAIL`` of vdd of the rail (0 or 1)."""
    if not math.isfinite(v):
        raise WriteMarginError(f"voltage {v} is not a number")
    return v <= RAIL * vdd if rail == 0 else v >= (1 - RAIL) * vdd


@dataclass(frozen=True)
class Outcome:
    """One sample.  A write counts only over the value it must overwrite: the
    pulse writing 1 after a long write that stored 0, the pulse writing 0
    after a pulse that wrote 1 (a sample that failed an earlier write has
    failed; its later writes are not counted)."""
    seed: int
    long0: bool           # the long write of 0 failed
    fail1: bool           # the pulse writing 1 over the stored 0 failed
    over1: bool           # the pulse writing 0 ran over a stored 1
    fail0: bool           # ... and failed
    fingerprint: tuple[float, ...]

    @property
    def fails0(self) -> bool:
        return self.long0 or self.fail0

    @property
    def failed(self) -> bool:
        return self.fails0 or self.fail1


def judge(t: Target, ms: list[Meas], row: list[float], vdd: float, seed: int,
          where: str) -> Outcome:
    if len(row) != len(ms):
        raise WriteMarginError(f"{where}: seed {seed}: {len(row)} values for {len(ms)} measurements")
    bad = {"long": False, 1: False, 0: False}
    fp = []
    for m, v in zip(ms, row):
        if m.what == "fp":
            fp.append(v)
        elif m.what == "data":
            if not at_rail(v, m.value, vdd):
                raise WriteMarginError(
                    f"{where}: seed {seed}: data pin {m.pin} at {v:.4f} V, not settled to "
                    f"{m.value} before the enable pulse at {m.at * 1e9:.3f} ns")
        else:
            want = t.expect[m.value][t.outputs.index(m.pin)]
            if not at_rail(v, want, vdd):
                bad["long" if m.what == "long" else m.value] = True
    if not fp:
        raise WriteMarginError(f"{where}: seed {seed}: no fingerprint measurement")
    long0 = bad["long"]
    fail1 = not long0 and bad[1]
    over1 = not long0 and not fail1
    return Outcome(seed, long0, fail1, over1, over1 and bad[0], tuple(fp))


def distinct_draws(outcomes: list[Outcome], where: str) -> None:
    """Two samples with the same fingerprint drew no mismatch: an error."""
    seen: dict[tuple, int] = {}
    for o in outcomes:
        if o.fingerprint in seen:
            raise WriteMarginError(f"{where}: seeds {seen[o.fingerprint]} and {o.seed} drew the "
                                   f"same circuit (supply charge and currents {o.fingerprint}): the "
                                   f"mismatch is not drawn")
        seen[o.fingerprint] = o.seed


# --------------------------------------------------------------------------
# Yield arithmetic and verdicts
# --------------------------------------------------------------------------
def lower_bound(passing: int, n: int) -> float:
    """One-sided 95 % Clopper-Pearson lower bound of the yield, as
    ``montecarlo.cp_lower``; counts that are not 0 <= passing <= n are refused."""
    if isinstance(passing, bool) or isinstance(n, bool) or not (
            isinstance(passing, int) and isinstance(n, int)):
        raise ValueError(f"counts must be whole numbers: {passing!r} of {n!r}")
    if n < 1 or not 0 <= passing <= n:
        raise ValueError(f"{passing} passing of {n} samples")
    return mc.cp_lower(passing, n)


def failing_samples(fail0: int, fail1: int, n: int) -> int:
    """Samples with a failed write: a sample fails at most one write (its
    later writes are not counted), so the two counts add."""
    if min(fail0, fail1) < 0 or fail0 + fail1 > n:
        raise ValueError(f"{fail0} + {fail1} failures in {n} samples")
    return fail0 + fail1


def row_passes(failing: int, n: int) -> bool:
    """A corner meets SPEC.md section 3: no failing sample, bound above TARGET."""
    return failing == 0 and lower_bound(n - failing, n) > TARGET


def worst_bound(bounds: list[float]) -> float:
    if not bounds:
        raise ValueError("no rows")
    return min(bounds)


def most_failing(failing: list[int]) -> int:
    if not failing:
        raise ValueError("no rows")
    return max(failing)


def cell_passes(rows: list[dict]) -> bool:
    """A cell meets SPEC.md section 3: a row at every corner, none failing,
    the worst bound above TARGET."""
    if {r["corner"] for r in rows} != set(tech.WRITE_MARGIN_CORNERS):
        return False
    return (most_failing([r["failing"] for r in rows]) == 0
            and worst_bound([r["bound"] for r in rows]) > TARGET)


# --------------------------------------------------------------------------
# Running
# --------------------------------------------------------------------------
def _close_sessions(text: str) -> None:
    from iris_weave.charz import ngspice
    while (s := ngspice.POOL.take(text)) is not None:
        s.close()


def run_corner(t: Target, corner: str, n: int, *, workers: int | None = None,
               seed0: int = SEED0, workdir: Path | None = None, log=print,
               batch: int = BATCH, lib: Path | None = None,
               stop_at_failure: bool = False) -> dict:
    """``n`` samples of ``t`` at ``corner`` -> counts and their bound.

    ``stop_at_failure``: once a batch holds a failed write, the batches not
    started are dropped (a test that needs no failure, or one, learns its
    outcome without the rest); the result then counts the samples run and
    says ``"stopped": true``, and no report takes it."""
    if n < 1:
        raise WriteMarginError(f"{n} samples")
    cn = tech.corner(corner)
    if corner not in tech.WRITE_MARGIN_CORNERS:
        raise WriteMarginError(f"corner {corner} is not a write-margin corner "
                               f"({', '.join(tech.WRITE_MARGIN_CORNERS)}; SPEC.md section 3)")
    pulse = liberty_pulse(t.cell, t.enable, t.pulse_attr, corner, lib)
    tl = Timeline(pulse.width)
    ms = plan(t, tl)
    wd = Path(workdir or paths.BUILD / "writemargin" / t.cell / corner).resolve()
    workers = workers or slots()
    chunks = [list(range(s, min(n, s + batch))) for s in range(0, n, batch)]
    outcomes: dict[int, Outcome] = {}
    lock = threading.Lock()
    t0 = time.time()
    where_c = f"{t.cell} {corner}"

    def one(k: int) -> list[Outcome]:
        idx = chunks[k]
        seeds = [seed0 + i for i in idx]
        bd = wd / f"b{k:04d}"
        out = fb.run_deck(deck(t, cn, pulse, seeds), bd, "wm")
        rows = read_measurements(out, len(idx), len(ms), f"{bd}/wm.log")
        return [judge(t, ms, r, cn.vdd, s, f"{bd}/wm.log") for r, s in zip(rows, seeds)]

    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(one, k): k for k in range(len(chunks))}
        try:
            for f in as_completed(futs):
                if f.cancelled():
                    continue
                res = f.result()
                with lock:
                    for i, o in zip(chunks[futs[f]], res):
                        outcomes[i] = o
                    got = list(outcomes.values())
                log(f"{where_c}: {len(got)}/{n} samples, failing writing 0: "
                    f"{sum(o.fails0 for o in got)}, writing 1: {sum(o.fail1 for o in got)} "
                    f"({time.time() - t0:.0f} s)")
                if stop_at_failure and any(o.failed for o in res):
                    for g in futs:
                        g.cancel()
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    _close_sessions(circuit(t, cn, pulse))
    stopped = len(outcomes) < n
    if stopped and not (stop_at_failure and any(o.failed for o in outcomes.values())):
        raise WriteMarginError(f"{where_c}: {len(outcomes)} of {n} samples ran; see {wd}")
    seq = [outcomes[i] for i in sorted(outcomes)]
    distinct_draws(seq, f"{where_c} ({wd})")
    n = len(seq)
    f0 = sum(o.fails0 for o in seq)
    f1 = sum(o.fail1 for o in seq)
    failing = failing_samples(f0, f1, n)
    if failing != sum(o.failed for o in seq):
        raise WriteMarginError(f"{where_c}: a sample failed more than one write")
    return {"cell": t.cell, "corner": corner, "samples": n, "stopped": stopped,
            "seeds": [seq[0].seed, seq[-1].seed],
            "seed0": seed0, "width_s": pulse.width, "liberty": pulse.source,
            "liberty_corner": pulse.liberty_corner, "attr": pulse.attr, "enable": t.enable,
            "fail0": f0, "fail1": f1, "long0": sum(o.long0 for o in seq),
            "over1": sum(o.over1 for o in seq),
            "failing": failing, "bound": lower_bound(n - failing, n),
            "passes": row_passes(failing, n), "seconds": round(time.time() - t0, 1),
            "failing_seeds": [o.seed for o in seq if o.failed]}


# --------------------------------------------------------------------------
# The report
# --------------------------------------------------------------------------
HEADER = ("| cell | corner | enable pulse (ps) | Liberty | samples | seeds | fail writing 1 "
          "| 0 written over a 1 | fail writing 0 | yield | 95 % lower bound "
          "| SPEC.md section 3 |")


def fmt_row(r: dict) -> str:
    if r.get("stopped", True) or r["seeds"][1] - r["seeds"][0] + 1 != r["samples"]:
        raise WriteMarginError(f"{r['cell']} {r['corner']}: a run stopped at its first failure "
                               f"is no report row")
    n, k = r["samples"], r["samples"] - r["failing"]
    return (f"| {r['cell']} | {r['corner']} | {r['width_s'] * 1e12:.2f} | "
            f"`{r['liberty']}` {r['attr']} | {n} | {r['seeds'][0]}..{r['seeds'][1]} | "
            f"{r['fail1']} | {r['over1']} | {r['fail0']} | {100 * k / n:.2f} % | "
            f"{100 * r['bound']:.3f} % | {'pass' if r['passes'] else 'fail'} |")


def git_state() -> tuple[str, list[str]]:
    """(HEAD, the files under cells/, iris_weave/, lib/ and the Makefile that
    differ from it)."""
    def git(*a):
        r = subprocess.run(["git", *a], cwd=paths.ROOT, capture_output=True, text=True,
                           timeout=HANG_S)
        if r.returncode:
            raise WriteMarginError(f"git {' '.join(a)} in {paths.ROOT}: {r.stderr.strip()}")
        return r.stdout
    head = git("rev-parse", "--short=12", "HEAD").strip()
    dirty = git("status", "--porcelain", "--", "cells", "iris_weave", "lib", "Makefile")
    return head, [ln[3:] for ln in dirty.splitlines() if ln.strip()]


def report(results: list[dict], command: str, commit: str, dirty: list[str] = ()) -> str:
    cells = list(dict.fromkeys(r["cell"] for r in results))
    L = ["# Write margin under device mismatch (SPEC.md section 3)", "",
         f"Made by `{command}` (`make writemargin`) at commit {commit}."
         + (f" Files under cells/, iris_weave/, lib/ that differed from that commit while it "
            f"ran: {', '.join(dirty)}." if dirty else ""), "",
         "Method (the module text of `iris_weave/charz/writemargin.py`): the extracted netlist "
         "(Magic, parasitic C) with the kit's `<process>_mm` model section (per-device "
         "mismatch) at each corner's temperature and supply; every data pin driven through the "
         f"kit's `{tech.WEAK_DRIVER}` (read from the kit at run time, its input an ideal source "
         f"with {DATA_RAMP * 1e12:.0f} ps ramps, the data moved {SETTLE * 1e9:g} ns before the "
         f"pulse and checked settled), {LOAD * 1e15:g} fF on every output; the enable an ideal "
         f"source with {EDGE * 1e12:.0f} ps 0-100 % edges. Each sample stores 0 with a "
         f"{LONG_WRITE * 1e9:g} ns write, writes 1 over it with one pulse, then 0 over the 1 "
         "with one pulse, the pulse as wide (50 % to 50 %) as the Liberty's minimum pulse "
         "width of the enable at the characterised corner serving the corner (SPEC.md "
         f"section 1). A write fails when an output is not within {RAIL * 100:.0f} % of vdd of "
         f"the written value's rail {CHECK * 1e9:g} ns after the enable falls (a failed long "
         "write counts as a failure writing 0). A write counts only over the value it must "
         "overwrite: a sample that failed writing 1 has failed, and its write of 0 (then over "
         "a 0) is not counted; *0 written over a 1* is how many writes of 0 were. "
         "Sample i = `setseed "
         f"{SEED0} + i` before its `reset`. Yield: samples with no failed write over all; "
         "its lower bound: one-sided 95 % Clopper-Pearson. A corner passes with no failing "
         f"sample and the bound above {TARGET * 100:.1f} % (at least "
         f"{math.ceil(math.log(1 - CONFIDENCE) / math.log(TARGET))} samples, none failing); "
         "a cell passes with every corner of SPEC.md section 3 passing.", "",
         HEADER, "|" + "---|" * (HEADER.count("|") - 1)]
    for r in results:
        L.append(fmt_row(r))
    L.append("")
    for c in cells:
        rows = [r for r in results if r["cell"] == c]
        missing = [k for k in tech.WRITE_MARGIN_CORNERS if k not in {r["corner"] for r in rows}]
        ok = cell_passes(rows)
        why = []
        if missing:
            why.append(f"no run at {', '.join(missing)}")
        nf = most_failing([r["failing"] for r in rows])
        if nf:
            why.append(f"up to {nf} failing samples at a corner")
        wb = worst_bound([r["bound"] for r in rows])
        if wb <= TARGET:
            why.append(f"worst bound {100 * wb:.3f} % not above {TARGET * 100:.1f} %")
        L.append(f"- **{c}: {'passes' if ok else 'fails'} SPEC.md section 3**"
                 + (f" ({'; '.join(why)})" if why else ""))
        for r in rows:
            if r["long0"]:
                L.append(f"  - {r['corner']}: {r['long0']} of the {r['fail0']} failures writing 0 "
                         f"are the {LONG_WRITE * 1e9:g} ns write that stores the first 0")
    L += ["", f"Full run: `make writemargin` ({SAMPLES} samples per corner, "
          f"`WM_SAMPLES`); CI runs {CI_SAMPLES} samples at {CI_CORNER}.", ""]
    return "\n".join(L)


def write_atomic(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    tmp.replace(path)


def _list(values: list[str] | None) -> list[str] | None:
    if not values:
        return None
    return [x for v in values for x in v.split(",") if x]


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=None)
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--corners", nargs="+", default=None)
    ap.add_argument("--cells", nargs="+", default=None)
    ap.add_argument("--out", default=str(REPORT))
    a = ap.parse_args(argv)
    if a.jobs is not None and a.jobs < 1:
        ap.error("-j must be at least 1")
    corners = _list(a.corners) or list(tech.WRITE_MARGIN_CORNERS)
    for c in corners:
        if c not in tech.WRITE_MARGIN_CORNERS:
            ap.error(f"corner {c} is not one of {', '.join(tech.WRITE_MARGIN_CORNERS)}")
    known = write_margin_cells()
    cells = _list(a.cells) or known
    for c in cells:
        if c not in known:
            ap.error(f"cell {c} does not state \"write_margin\": true "
                     f"(those that do: {', '.join(known) or 'none'})")
    if not cells:
        ap.error("no cell states \"write_margin\": true")
    commit, dirty = git_state()
    command = "python -m iris_weave.charz.writemargin " + " ".join(argv)
    t0 = time.time()

    def log(m):
        print(f"[{time.time() - t0:7.1f} s] {m}", flush=True)

    results = []
    for c in cells:
        t = target(c)
        for k in corners:
            r = run_corner(t, k, a.samples, workers=a.jobs, log=log)
            results.append(r)
            out = paths.BUILD / "writemargin" / f"{c}__{k}.json"
            write_atomic(out, json.dumps(r, indent=1))
            log(f"{c} {k}: {r['failing']} of {r['samples']} samples fail "
                f"(writing 0: {r['fail0']}, writing 1: {r['fail1']})")
    commit_end, dirty_end = git_state()
    if commit_end != commit:
        commit = f"{commit} (HEAD was {commit_end} when it ended)"
    write_atomic(Path(a.out), report(results, command.strip(), commit,
                                     sorted(set(dirty) | set(dirty_end))))
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
