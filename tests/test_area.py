"""reports/area.md: every fabric cell beside its kit alternatives, and the
banks' clock pin beside the kit pins it replaces; the committed report is
what the views write from the committed LEF and Liberty."""
from __future__ import annotations

import re

import pytest

from iris_weave import paths
from iris_weave.views import area, datasheet as ds


def test_committed_report_is_current():
    assert (paths.ROOT / "reports" / "area.md").read_text() == area.render(), \
        "run python -m iris_weave.views.area"


def test_every_listed_library_cell_has_rows():
    text = area.render()
    for cell in area.ALTERNATIVES:
        if cell in paths.all_cells():
            rows = [l for l in text.splitlines() if l.startswith(f"| {cell} |")]
            assert len(rows) >= len(area.ALTERNATIVES[cell]), cell


@pytest.mark.parametrize("cell", [c for c in area.CLOCK_PINS if c in paths.all_cells()])
def test_bank_clock_pin_beside_the_kit_pins(cell):
    kit, n = area.CLOCK_PINS[cell]
    rows = [l for l in area.render().splitlines()
            if l.startswith(f"| {cell} |") and f"{n} x {kit}" in l]
    assert len(rows) == 1, rows
    ours, kit_total, ratio = [float(x) for x in re.findall(r"\| ([\d.]+) (?=\|)", rows[0])[-3:]]
    lib = ds.liberty(str(ds.KIT_LIB).format(corner=area.CLOCK_CORNER))
    clk = "GATE" if "dlx" in kit else "CLK"
    one = ds.cell_numbers(lib, kit, clk, [clk], "Q").caps[clk]
    assert kit_total == pytest.approx(n * one, abs=1e-3)
    assert ratio == pytest.approx(ours / kit_total, abs=0.01)
    assert 0 < ours < kit_total * 10
