"""Every cell of the library: DRC (Magic, KLayout) between taps and in the
abutment array, LVS against its CDL written as source, no equal kit cell, and the
extracted netlist matching the Verilog model at every corner a tile meets
(SPEC.md section 1), every input through the kit's weak driver (section 2)."""
from __future__ import annotations

import inspect
import re

import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.signoff import arrays
from conftest import CELLS, cell_result


@pytest.mark.parametrize("layout", [k for k, _ in arrays.LAYOUTS])
@pytest.mark.parametrize("cell", CELLS)
def test_magic_drc(cell, layout):
    r = cell_result(cell)
    assert r.magic_drc[layout] == 0, r.magic_rules


@pytest.mark.parametrize("layout", [k for k, _ in arrays.LAYOUTS])
@pytest.mark.parametrize("cell", CELLS)
def test_klayout_drc(cell, layout):
    r = cell_result(cell)
    assert r.klayout_drc[layout] == 0, r.klayout_rules


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_unique_match(cell):
    r = cell_result(cell)
    assert r.lvs_match, r.lvs


@pytest.mark.parametrize("cell", CELLS)
def test_no_equal_kit_cell(cell):
    assert cell_result(cell).xor_equal == []


@pytest.mark.parametrize("corner", list(tech.FUNCTION_CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_function(cell, corner):
    r = cell_result(cell)
    assert r.function[corner] == 0, f"{r.function[corner]} mismatches (-1: nothing checked)"


def test_function_check_runs_at_every_corner_by_default():
    """run_cell (make library, and every test of this file) checks the
    function at every corner of tech.FUNCTION_CORNERS; characterisation keeps
    tech.CORNERS."""
    default = inspect.signature(flow.run_cell).parameters["corners"].default
    assert default == tuple(tech.FUNCTION_CORNERS)
    assert list(tech.CORNERS) == ["tt_025C_1v80", "ss_100C_1v60"]


def test_bad_corner_name_stops_the_cell_before_any_stage():
    with pytest.raises(ValueError, match=r"unknown corner 'tt_25C_1v8' \(known: "
                       + ", ".join(tech.FUNCTION_CORNERS) + r"\)"):
        flow.run_cell(CELLS[0], corners=("tt_025C_1v80", "tt_25C_1v8"))


def _seven(bad: int | None, value: int = 1) -> flow.CellResult:
    """A result clean in every other respect, with ``value`` at the corner of
    index ``bad`` of tech.FUNCTION_CORNERS and 0 at the rest."""
    fn = {c: (value if i == bad else 0) for i, c in enumerate(tech.FUNCTION_CORNERS)}
    return flow.CellResult("x", "procedural", sites=8, width=3.68, height=2.72,
                           magic_drc={k: 0 for k, _ in arrays.LAYOUTS},
                           klayout_drc={k: 0 for k, _ in arrays.LAYOUTS},
                           lvs_match=True, function=fn)


@pytest.mark.parametrize("bad", [0, 3, 6], ids=["first", "middle", "last"])
@pytest.mark.parametrize("value", [1, -1], ids=["mismatch", "nothing_checked"])
def test_one_corner_of_seven_fails_the_cell(bad, value):
    """Six corners pass, one does not: the cell is not clean, and its report
    row shows the figure in that corner's column."""
    assert _seven(None).clean
    r = _seven(bad, value)
    assert len(r.function) == 7 and not r.clean
    cols = [c.strip() for c in flow.report_row(r).split("|")[1:-1]]
    fn = cols[-len(tech.FUNCTION_CORNERS):]
    assert fn == [str(value if i == bad else 0) for i in range(len(tech.FUNCTION_CORNERS))]


def test_signoff_report_has_a_function_column_per_corner():
    head = next(ln for ln in SIGNOFF.read_text().splitlines() if ln.startswith("| cell |"))
    cols = [c.strip() for c in head.split("|")[1:-1]]
    assert cols[-len(tech.FUNCTION_CORNERS):] == [f"function {c}" for c in tech.FUNCTION_CORNERS]
    for ln in SIGNOFF.read_text().splitlines():
        if ln.startswith("| ") and not ln.startswith("|---"):
            assert len(ln.split("|")) == len(head.split("|")), ln


@pytest.mark.parametrize("cell", CELLS)
def test_on_template(cell):
    """Whole sites wide, one or two hd rows high as its definition says."""
    r = cell_result(cell)
    c = cells.load(cell)
    assert c.height in (tech.HD_ROW.height, tech.DOUBLE_HEIGHT)
    assert r.height == pytest.approx(c.height)
    assert r.width == pytest.approx(r.sites * tech.HD_ROW.site)


@pytest.mark.parametrize("cell", CELLS)
def test_fits_between_taps(cell):
    """A placed block has a tap every TAP_DISTANCE um: the cell must fit between
    two.  A cell with its own well taps (the banks: the block removes the kit
    taps under it) must instead keep the same spacing itself: no point of it
    farther than TAP_DISTANCE from one of its tap columns or from a neighbour's
    tap beyond its edge (half a site)."""
    r = cell_result(cell)
    c = cells.load(cell)
    if not c.extra.get("well_taps"):
        assert c.power_pins == cells.POWER_PINS
        assert r.width <= tech.TAP_DISTANCE - tech.HD_ROW.site
        return
    from iris_weave.layout import procedural
    pl = procedural.load_source(c.folder / "layout.json", list(c.pins), list(c.storage))
    xs = procedural.tap_xs(pl.rows)
    assert xs, f"{cell}: well_taps but no tap column"
    marks = [-tech.HD_ROW.site / 2] + sorted(xs) + [r.width + tech.HD_ROW.site / 2]
    gaps = [b - a for a, b in zip(marks, marks[1:])]
    assert max(gaps) <= tech.TAP_DISTANCE, (cell, marks)


SEQUENTIAL = [c for c in CELLS if cells.load(c).function not in ("comb", "pass")]


@pytest.mark.parametrize("cell", CELLS)
def test_storage_nodes_only_in_sequential_cells(cell):
    """A sequential cell names its storage nodes; a combinational or pass cell has none."""
    c = cells.load(cell)
    assert bool(c.storage) == (c.function not in ("comb", "pass")), (c.function, c.storage)


@pytest.mark.parametrize("cell", SEQUENTIAL)
def test_storage_nodes_named_after_extraction(cell):
    """Labelled storage nodes keep their names in the parasitic netlist."""
    c = cells.load(cell)
    text = open(cell_result(cell).pex).read()
    nets = set(re.findall(r"[\w\[\]#/.]+", text))
    missing = [n for n in c.storage if n not in nets]
    assert c.storage and not missing, f"storage nodes lost in extraction: {missing}"


@pytest.mark.parametrize("cell", CELLS)
def test_parasitic_caps_present(cell):
    text = open(cell_result(cell).pex).read()
    caps = [l for l in text.splitlines() if l.startswith("C")]
    assert len(caps) > 10


SIGNOFF = paths.ROOT / "reports" / "signoff.md"


@pytest.mark.parametrize("cell", CELLS)
def test_signoff_report_states_this_build(cell):
    """reports/signoff.md (make library) carries this cell's row, and a pass
    cell's measured DC lines, exactly as this build measures them."""
    lines = SIGNOFF.read_text().splitlines()
    r = cell_result(cell)
    assert flow.report_row(r) in lines
    for ln in flow.dc_lines(r):
        assert ln in lines


def test_signoff_report_lists_the_library():
    rows = [ln.split("|")[1].strip() for ln in SIGNOFF.read_text().splitlines()
            if ln.startswith("| ") and not ln.startswith("| cell") and not ln.startswith("|---")]
    assert rows == sorted(CELLS)
