"""Magic extraction: an LVS netlist and a parasitic-capacitance (C) netlist.

    res = extract(gds, cell)            # build/signoff/<cell>/<cell>.lvs.spice, .pex.spice
    res = extract_kit("sky130_fd_sc_hd__dfxtp_1")   # same flow on a kit cell

LVS netlist: ``extract all; ext2spice lvs``.
C netlist:   ``ext2spice lvs; ext2spice cthresh 0`` (coupling and grounded C,
             no resistance), top written as a .subckt.
Ports are given indices in a defined order before extraction (``ports`` or,
by default, sorted by name), so both netlists' .subckt lines list them in that
order.  Text labels that are not ports name their nets (e.g. storage nodes).
ext2spice runs inside the extraction folder; each Tcl result is checked.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from ..jobs import HANG_S
from ._common import (SignoffError, kit_cell_gds, magic_cmd, require_cell, run, tcl_quote,
                      workdir)


@dataclass(frozen=True)
class Extraction:
    cell: str
    lvs: Path
    pex: Path
    ports: tuple[str, ...]


_SCRIPT = r"""
proc iw_fail {{msg}} {{ puts "IW_FAIL $msg"; quit -noprompt }}
if {{[catch {{gds read {gds}}} m]}} {{ iw_fail "gds read: $m" }}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{ iw_fail "cell {cell} not in layout" }}
load {cell}
select top cell
# ports present in the layout
set names {{}}
set p [port first]
while {{$p != -1}} {{
    lappend names [port $p name]
    set p [port $p next]
}}
puts "IW_PORTS $names"
set want {{{ports}}}
if {{[llength $want] == 0}} {{ set want [lsort $names] }}
foreach n $names {{
    if {{[lsearch -exact $want $n] < 0}} {{ iw_fail "layout port $n not in the port order $want" }}
}}
foreach n $want {{
    if {{[lsearch -exact $names $n] < 0}} {{ iw_fail "port $n missing in the layout (has: $names)" }}
}}
set i 0
foreach n $want {{ incr i; if {{[catch {{port $n index [expr {{1000 + $i}}]}} m]}} {{ iw_fail "port $n index: $m" }} }}
set i 0
foreach n $want {{ incr i; if {{[catch {{port $n index $i}} m]}} {{ iw_fail "port $n index: $m" }} }}
puts "IW_ORDER $want"
if {{[catch {{extract all}} m]}} {{ iw_fail "extract all: $m" }}
if {{![file exists {cell}.ext]}} {{ iw_fail "extract wrote no {cell}.ext in [pwd]" }}
foreach cmd {{
    {{ext2spice lvs}}
    {{ext2spice subcircuit top on}}
    {{ext2spice -o {lvs}}}
    {{ext2spice lvs}}
    {{ext2spice cthresh 0}}
    {{ext2spice subcircuit top on}}
    {{ext2spice -o {pex}}}
}} {{
    if {{[catch {{eval $cmd}} m]}} {{ iw_fail "$cmd: $m" }}
    puts "IW_RESULT {{$cmd}} {{$m}}"
}}
puts "IW_DONE"
quit -noprompt
"""


def extract(gds: os.PathLike | str, cell: str, ports: Sequence[str] | None = None,
            workname: str | None = None, timeout: float = HANG_S) -> Extraction:
    """Extract ``cell`` from ``gds`` into build/signoff/<workname or cell>/."""
    g = require_cell(gds, cell)
    base = workdir(workname or cell)
    wd = base / "extract"
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    lvs = base / f"{cell}.lvs.spice"
    pex = base / f"{cell}.pex.spice"
    for f in (lvs, pex):
        if f.exists():
            f.unlink()
    for n in ports or ():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", n):
            raise SignoffError(f"port name not supported: {n!r}")
    script = wd / "extract.tcl"
    script.write_text(_SCRIPT.format(gds=tcl_quote(g), cell=cell, ports=" ".join(ports or ()),
                                     lvs=tcl_quote(lvs), pex=tcl_quote(pex)))
    log = wd / "extract.log"
    r = run(magic_cmd(script), cwd=wd, log=log, timeout=timeout, what=str(g))
    m = re.search(r"IW_FAIL (.*)", r.stdout)
    if m:
        raise SignoffError(f"extraction of {cell} from {g}: {m.group(1)} (log {log})")
    if "IW_DONE" not in r.stdout:
        raise SignoffError(f"extraction of {cell} from {g} did not finish; log {log}")
    order = re.search(r"IW_ORDER (.*)", r.stdout).group(1).split()
    for f in (lvs, pex):
        _check_netlist(f, cell, order, log)
    return Extraction(cell, lvs, pex, tuple(order))


def _check_netlist(f: Path, cell: str, order: list[str], log: Path) -> None:
    if not f.is_file() or f.stat().st_size == 0:
        raise SignoffError(f"ext2spice wrote no netlist {f}; log {log}")
    text = f.read_text()
    head = subckt_ports(text, cell)
    if head is None:
        raise SignoffError(f"netlist {f} has no .subckt {cell}; log {log}")
    if head != order:
        raise SignoffError(f"netlist {f}: ports {head} not in the order {order}; log {log}")
    if not re.search(r"^X\S*\s", text, re.M):
        raise SignoffError(f"netlist {f} has no devices; log {log}")


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """Port list of ``.subckt cell`` in a SPICE text (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)", text, re.M | re.I)
    if not m:
        return None
    return [t for t in m.group(1).split() if "=" not in t]


def extract_kit(cell: str, ports: Sequence[str] | None = None,
                workname: str | None = None) -> Extraction:
    """Same flow on a kit cell read from tech.HD_GDS (copy written under build/)."""
    g = kit_cell_gds(cell, workdir(workname or cell) / f"{cell}.kit.gds")
    return extract(g, cell, ports=ports, workname=workname)
