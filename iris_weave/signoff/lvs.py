"""netgen LVS of an extracted layout netlist against a hand-written CDL.

    result = lvs(layout_spice, cdl, cell)
    bool(result)  -> True only on "Circuits match uniquely." without property errors

The schematic uses X-cards with full sky130_fd_pr__ model names (Magic writes
those; the kit CDL's M-cards with short names do not match directly).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..jobs import HANG_S
from ._common import SignoffError, require_file, run, workdir


@dataclass(frozen=True)
class LvsResult:
    match: bool
    report: Path
    log: Path
    reason: str

    def __bool__(self) -> bool:
        return self.match


def _has_subckt(path: Path, cell: str) -> bool:
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}(\s|$)", path.read_text(),
                     re.M | re.I) is not None


def lvs(layout: os.PathLike | str, schematic: os.PathLike | str, cell: str,
        schematic_cell: str | None = None, workname: str | None = None,
        timeout: float = HANG_S) -> LvsResult:
    lay = require_file(layout, "layout netlist")
    sch = require_file(schematic, "schematic CDL")
    setup = require_file(tech.NETGEN_SETUP, "netgen setup")
    scell = schematic_cell or cell
    if not _has_subckt(lay, cell):
        raise SignoffError(f"layout netlist {lay} has no .subckt {cell}")
    if not _has_subckt(sch, scell):
        raise SignoffError(f"schematic {sch} has no .subckt {scell}")
    wd = workdir(workname or cell, "lvs")
    report = wd / f"{cell}.lvs.report"
    if report.exists():
        report.unlink()
    log = wd / f"{cell}.netgen.log"
    cmd = ["netgen", "-batch", "lvs", f"{lay} {cell}", f"{sch} {scell}", str(setup),
           str(report)]
    r = run(cmd, cwd=wd, log=log, timeout=timeout, what=f"{lay} vs {sch}")
    if not report.is_file():
        raise SignoffError(f"netgen wrote no report {report}; log {log}")
    return judge(report.read_text() + "\n" + r.stdout, report, log)


def judge(text: str, report: Path, log: Path) -> LvsResult:
    final = re.findall(r"Final result:\s*\n?\s*(.*)", text)
    if not final:
        return LvsResult(False, report, log, "no final result in the netgen output")
    if any("match uniquely" not in f for f in final) or \
            not any("Circuits match uniquely." in f for f in final):
        return LvsResult(False, report, log, f"final result: {final[-1].strip()}")
    if re.search(r"property error", text, re.I):
        return LvsResult(False, report, log, "property errors")
    if re.search(r"do not match", text, re.I):
        return LvsResult(False, report, log, "mismatch reported")
    return LvsResult(True, report, log, "Circuits match uniquely.")
