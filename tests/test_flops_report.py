"""reports/flops.md re-measured: every figure of every flop column at both
corners, simulated again by the flop bench (iris_weave.charz.compare,
independent of the characteriser) and required to equal the committed
text as written (the bench reproduces its numbers to the last digit on the
same extraction).  The area row is checked against the LEF; the ratios in
brackets follow from the dfxtp_1 column, which is re-measured too.

Gates and their cases: the committed figure equal to the re-measured one;
a figure halved in a copy of the report is caught (``column_faults``).
"""
from __future__ import annotations

import re

import pytest

from iris_weave import paths
from iris_weave.charz import compare, flopbench as fb

REPORT = paths.ROOT / "reports" / "flops.md"
CELLS = [fb.KIT_FLOP] + sorted(fb.library_flops())


def committed_column(text: str, cell: str, corner: str) -> dict[str, str]:
    """label -> the value (without its ratio) of one cell's column."""
    sec = text.split(f"## {corner}\n", 1)[1].split("\n## ", 1)[0]
    head = next(ln for ln in sec.splitlines() if ln.startswith("| quantity"))
    col = [c.strip() for c in head.strip("|").split("|")].index(cell)
    out = {}
    for ln in sec.splitlines():
        c = [x.strip() for x in ln.strip("|").split("|")]
        if len(c) > col and c[0] not in ("quantity", "---"):
            out[c[0]] = re.sub(r" \(.*\)$", "", c[col])
    return out


def column_faults(committed: dict[str, str], measured: dict) -> list[str]:
    faults = []
    for label, get, sc, nd in compare.ROWS:
        want = compare._f(get(measured), sc, nd)
        if committed.get(label) != want:
            faults.append(f"{label}: report {committed.get(label)}, measured {want}")
    return faults


@pytest.mark.parametrize("corner", list(compare.CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_column_re_measured(cell, corner):
    text = REPORT.read_text()
    dut = fb.pex_dut(cell)
    measured = compare.measure(dut, corner)
    col = committed_column(text, cell, corner)
    assert col["area (um^2)"] == compare._f(dut.area, 1, 2)
    assert column_faults(col, measured) == []
    # just past: the same column with one figure halved
    label, get, sc, nd = compare.ROWS[0]
    bad = dict(col, **{label: compare._f(get(measured) / 2, sc, nd)})
    assert column_faults(bad, measured) == [f"{label}: report {bad[label]}, measured {col[label]}"]
