"""Datasheets: committed = regenerated, the Liberty reader on known values,
the numbers shown are the Liberty's, the picture renders."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from iris_weave import cells as cellsrc
from iris_weave import flow, paths, tech
from iris_weave.views import datasheet as ds
from iris_weave.views import lef

CELLS = paths.all_cells()
KIT_TT = Path(str(ds.KIT_LIB).format(corner="tt_025C_1v80"))


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("gds")
    for n in CELLS:
        flow.build_layout(cellsrc.load(n), d / f"{n}.gds")
    return d


def _sheet(cell: str, gds_dir: Path, lib_dir: Path | None = None) -> str:
    c = cellsrc.load(cell)
    return ds.datasheet(c, lef.macro_from_gds(c, gds_dir / f"{cell}.gds"), lib_dir)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_datasheet_is_regenerated(cell, gds_dir):
    committed = paths.CELLS / cell / f"{cell}.md"
    assert committed.exists(), f"{committed} missing: run make views"
    assert committed.read_text() == _sheet(cell, gds_dir)


@pytest.mark.parametrize("cell", CELLS)
def test_datasheet_content(cell, gds_dir):
    c = cellsrc.load(cell)
    text = (paths.CELLS / cell / f"{cell}.md").read_text()
    assert c.description in text
    assert f"![{cell} layout](../../build/datasheet/{cell}.png)" in text and "make views" in text
    assert f"| generator | {c.generator} " in text
    m = lef.parse((paths.CELLS / cell / f"{cell}.lef").read_text())[cell]
    sites = m.width // 460
    assert f"| width | {m.width / 1000:.3f} um = {sites} sites of 0.46 um |" in text
    assert f"| height | {m.height / 1000:.3f} um" in text
    for p in list(c.pins) + list(c.power_pins):
        assert re.search(rf"^\| {p} \| ", text, re.M), p


# ---------------------------------------------------------------- the numbers
@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("cell", CELLS)
def test_numbers_equal_project_liberty(cell, corner, gds_dir):
    """With lib/iris_weave__<corner>.lib present, every value of the corner's
    column is the Liberty's; without it, the column says "not characterised"."""
    c = cellsrc.load(cell)
    text = (paths.CELLS / cell / f"{cell}.md").read_text()
    col = 2 + list(tech.CORNERS).index(corner)
    rows = _timing_table(text)
    clk = ds.clock_pin(c)
    assert len(rows) >= (9 if clk else 1 if c.function == "pass" else 2 * len(c.inputs) + 3)
    nums = ds.project_numbers(c, corner)
    if nums is None:
        assert all(r[col] == ds.NOT_CHAR for r in rows)
        return
    q = c.outputs[0] if c.outputs else None
    if c.function == "pass":
        want = {"leakage (cell_leakage_power)": ds.fmt(nums.leakage, 1, 1000)}
    elif clk is None:       # combinational: every input's arc, the first arc's energy
        want = {f"{r} to {q} delay, {q} {k}": ds.fmt(nums.delay[r][k], 1, 1000)
                for r in c.inputs for k in ("rise", "fall")}
        want[f"internal energy of {q} switching ({c.inputs[0]} input), {q} rise"] = \
            ds.fmt(nums.out_energy["rise"], 2)
        want["leakage (cell_leakage_power)"] = ds.fmt(nums.leakage, 1, 1000)
    else:
        want = {f"{clk} to {q} delay, {q} rise": ds.fmt(nums.delay[clk]["rise"], 1, 1000),
                f"{clk} to {q} delay, {q} fall": ds.fmt(nums.delay[clk]["fall"], 1, 1000),
                f"internal energy at {clk}, rise": ds.fmt(nums.clock_energy["rise"], 2),
                "leakage (cell_leakage_power)": ds.fmt(nums.leakage, 1, 1000)}
    got = {r[0]: r[col] for r in rows}
    for k, v in want.items():
        assert got[k] == v, (k, got[k], v)
        assert v != "-"
    for p in list(c.inputs) + list(c.inouts):
        assert re.search(rf"^\| {p} \| {c.pins[p]} \|.*\| {nums.caps[p]:.3f} \|", text, re.M)


def _timing_table(text: str) -> list[list[str]]:
    sec = text.split("## Timing and energy", 1)[1].split("##", 1)[0]
    rows = [[x.strip() for x in ln.strip().strip("|").split("|")]
            for ln in sec.splitlines() if ln.startswith("| ") and not ln.startswith("| quantity")]
    return rows


def _kit_cell_as_project_lib(tmp: Path, kit_cell: str, name: str) -> Path:
    """A Liberty file in tmp holding the kit cell renamed (never written into the repo)."""
    lib = ds.liberty(str(KIT_TT))
    text = lib.text
    start = re.search(r'\bcell\s*\(\s*"' + re.escape(kit_cell) + r'"\s*\)', text).start()
    body = ds._block(text, start).replace(kit_cell, name, 1)
    head = text[:re.search(r"\bcell\s*\(", text).start()]
    for corner in tech.CORNERS:
        (tmp / ds.LIB_NAME.format(corner=corner)).write_text(head + body + "\n}\n")
    return tmp


def test_numbers_reach_the_datasheet(tmp_path, gds_dir):
    """A project Liberty made of the kit's dfxtp_1 renamed: the datasheet shows the
    kit's numbers and a ratio of 1.00 against the kit."""
    cell = next(n for n in CELLS if cellsrc.load(n).function == "flop")
    lib_dir = _kit_cell_as_project_lib(tmp_path, "sky130_fd_sc_hd__dfxtp_1", cell)
    text = _sheet(cell, gds_dir, lib_dir)
    rows = {r[0]: r for r in _timing_table(text)}
    kit = ds.kit_numbers(cellsrc.load(cell), "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80")
    assert rows["CLK to Q delay, Q rise"][2] == f"{kit.delay['CLK']['rise'] * 1000:.1f}" == "369.7"
    assert rows["leakage (cell_leakage_power)"][2] == "8.4"
    assert "| CLK | input | clock | li1 | 1.794 | 1.794 |" in text
    assert "| CLK capacitance | tt_025C_1v80 | fF | 1.794 | 1.794 | 1.00 |" in text
    assert ds.NOT_CHAR not in text.split("## Timing and energy")[1]


# ---------------------------------------------------------------- the reader
SMALL_LIB = r'''
library (small) {
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, ff) ;
  lu_table_template (d2) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("1, 2") ; index_2 ("1, 2") ;
  }
  /* comment { with a brace */
  cell (ff1) {
    area : 12.5 ;
    cell_leakage_power : 250 ;
    pin (CLK) { direction : input ; capacitance : 2.0 ; clock : true ; }
    pin (D) { direction : input ; capacitance : 1.5 ;
      timing () { related_pin : "CLK" ; timing_type : setup_rising ;
        rise_constraint (scalar) { values ("40") ; } } }
    pin (Q) { direction : output ;
      timing () { related_pin : "CLK" ; timing_type : rising_edge ;
        cell_rise (d2) { index_1 ("5, 15") ; index_2 ("100, 200") ;
                         values ("100, 200", \
                                 "300, 400") ; } } }
  }
}
'''


def test_liberty_reader_on_known_values(tmp_path, monkeypatch):
    p = tmp_path / "small.lib"
    p.write_text(SMALL_LIB)
    lib = ds.Liberty(p)
    assert (lib.units.time_ns, lib.units.cap_pf, lib.units.leak_nw) == (1e-3, 1e-3, 1e-3)
    assert lib.templates["d2"] == ["total_output_net_capacitance", "input_net_transition"]
    # variable order from the template: load first (fF), then slew (ps)
    monkeypatch.setattr(ds, "REF_LOAD", 0.010)     # 10 fF: half way between 5 and 15
    monkeypatch.setattr(ds, "REF_SLEW", 0.150)     # 150 ps: half way between 100 and 200
    n = ds.cell_numbers(lib, "ff1", "CLK", ["CLK", "D"], "Q")
    assert n.delay["CLK"]["rise"] == pytest.approx(0.250)            # 250 ps
    assert n.delay["CLK"]["fall"] is None
    assert n.caps == {"CLK": pytest.approx(2.0), "D": pytest.approx(1.5)}
    assert n.setup["rise"] == pytest.approx(0.040)
    assert n.leakage == pytest.approx(0.25)                          # nW
    assert n.area == 12.5
    assert ds.cell_numbers(lib, "nosuch", "CLK", ["CLK"], "Q") is None
    monkeypatch.setattr(ds, "REF_LOAD", 0.020)                       # outside 5..15 fF
    with pytest.raises(ds.LibertyError, match="outside the table"):
        ds.cell_numbers(lib, "ff1", "CLK", ["CLK", "D"], "Q")


def test_reader_on_kit_cells():
    c = ds.cell_numbers(ds.liberty(str(KIT_TT)), "sky130_fd_sc_hd__dfxtp_1", "CLK", ["CLK", "D"], "Q")
    assert c.caps["CLK"] == pytest.approx(1.794) and c.caps["D"] == pytest.approx(1.678)
    assert c.area == pytest.approx(20.0192)
    w, h = ds.kit_size("sky130_fd_sc_hd__dfxtp_1")
    assert (w, h) == (7.36, 2.72) and w * h == pytest.approx(c.area, abs=1e-3)
    # at a table index point the value is the table's own (0.1224740 ns, 0.0090016 pF)
    assert 0.30 < c.delay["CLK"]["rise"] < 0.45
    lat = ds.cell_numbers(ds.liberty(str(KIT_TT)), "sky130_fd_sc_hd__dlxtp_1", "GATE", ["D", "GATE"], "Q")
    assert set(lat.delay) == {"D", "GATE"} and lat.setup["rise"] is not None


# ---------------------------------------------------------------- function tables
def test_state_tables():
    lat = cellsrc.load(next(n for n in CELLS if cellsrc.load(n).function == "latch"
                            and not cellsrc.load(n).bits))
    t = "\n".join(ds.STATE_TABLES["latch"](lat))
    assert "| GATE | D | Q (next) |" in t and "| 1 | 1 | 1 |" in t and "| 1 | 0 | 0 |" in t
    assert "| 0 | x | Q (holds) |" in t
    ff = cellsrc.load(next(n for n in CELLS if cellsrc.load(n).function == "flop"
                           and not cellsrc.load(n).bits))
    t = "\n".join(ds.STATE_TABLES["flop"](ff))
    assert "| rising | 1 | 1 |" in t and "| rising | 0 | 0 |" in t


def test_comb_truth_table():
    """The combinational table comes from definition.json's Liberty function,
    with Z where a three_state condition floats the output."""
    combs = [n for n in CELLS if cellsrc.load(n).function == "comb"]
    assert combs
    for n in combs:
        c = cellsrc.load(n)
        from iris_weave.charz import spec as specmod
        sp = specmod.from_cell(c)
        t = "\n".join(ds.STATE_TABLES["comb"](c))
        assert "| " + " | ".join(sp.inputs + sp.outputs) + " |" in t
        rows = [ln for ln in t.splitlines() if re.match(r"^\| [01] ", ln)]
        assert len(rows) == 2 ** len(sp.inputs)
        if sp.three_state:
            assert any(ln.rstrip().endswith("| Z |") for ln in rows)


def test_unknown_function_is_refused(gds_dir):
    c = cellsrc.load(CELLS[0])
    c.function = "mux"
    with pytest.raises(cellsrc.CellSourceError):
        ds.datasheet(c, lef.macro_from_gds(cellsrc.load(CELLS[0]), gds_dir / f"{CELLS[0]}.gds"))


# ---------------------------------------------------------------- picture
def test_picture_renders(tmp_path, gds_dir):
    import klayout.lay as lay
    cell = CELLS[0]
    out = ds.render_png(gds_dir / f"{cell}.gds", cell, tmp_path / f"{cell}.png", width=400)
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    img = lay.PixelBuffer.read_png(str(out))
    assert img.width() == 400 and img.height() > 100
    colours = {img.pixel(x, y) for x in range(0, img.width(), 7) for y in range(0, img.height(), 7)}
    assert len(colours) > 5, "the picture is blank"
