"""KLayout DRC with the kit deck (tech.KLAYOUT_DRC_DECK), feol+beol+offgrid on.

    count, per_rule = drc(gds, top)

The deck has no latch-up or tap rules: it complements Magic DRC.
"""
from __future__ import annotations

import os
import xml.etree.ElementTree as ET
from pathlib import Path

from .. import tech
from ..jobs import HANG_S, slots
from ._common import SignoffError, require_cell, require_file, run, workdir


def drc(gds: os.PathLike | str, top: str, workname: str | None = None,
        threads: int | None = None, timeout: float = HANG_S) -> tuple[int, dict[str, int]]:
    """Run the kit KLayout deck on ``top``; return (count, {rule: count}).
    ``threads``: the deck's thread count, by default two or the processes
    this run may start if fewer (``jobs.slots``)."""
    threads = threads or min(2, slots())
    g = require_cell(gds, top)
    deck = require_file(tech.KLAYOUT_DRC_DECK, "KLayout DRC deck")
    wd = workdir(workname or top, "klayout_drc")
    report = (wd / f"{top}.lyrdb").resolve()
    if report.exists():
        report.unlink()
    log = wd / f"{top}.klayout_drc.log"
    cmd = ["klayout", "-b", "-r", str(deck),
           "-rd", f"input={g}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
           "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", f"thr={threads}"]
    run(cmd, cwd=wd, log=log, timeout=timeout, what=str(g))
    if not report.exists():
        raise SignoffError(f"KLayout DRC on {g} wrote no report {report}; log {log}")
    return parse(report)


def parse(lyrdb: os.PathLike | str) -> tuple[int, dict[str, int]]:
    """Count the items of a KLayout report database per category."""
    p = Path(lyrdb)
    try:
        root = ET.parse(p).getroot()
    except ET.ParseError as e:
        raise SignoffError(f"KLayout report {p} unreadable: {e}") from e
    per: dict[str, int] = {}
    items = root.find("items")
    if items is None:
        raise SignoffError(f"KLayout report {p} has no <items> section")
    for it in items.findall("item"):
        cat = (it.findtext("category") or "?").strip().strip("'")
        per[cat] = per.get(cat, 0) + 1
    return sum(per.values()), per
