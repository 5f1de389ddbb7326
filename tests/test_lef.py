"""LEF views: committed files equal the regenerated ones, pins lie on their
labelled layout shapes, OpenROAD reads the LEF with the kit's, every pin keeps
a met1 access spot (by geometry and by OpenROAD's pin access)."""
from __future__ import annotations

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from iris_weave import cells as cellsrc
from iris_weave import flow, paths, tech
from iris_weave.jobs import HANG_S
from iris_weave.views import lef

CELLS = paths.all_cells()
OPENROAD = shutil.which("openroad")


@pytest.fixture(scope="module")
def gds_dir(tmp_path_factory) -> Path:
    d = tmp_path_factory.mktemp("gds")
    for n in CELLS:
        flow.build_layout(cellsrc.load(n), d / f"{n}.gds")
    return d


@pytest.fixture(scope="module")
def macros(gds_dir) -> dict[str, lef.Macro]:
    return {m.name: m for m in lef.build_macros(CELLS, gds_dir)}


# ---------------------------------------------------------------- committed = regenerated
@pytest.mark.parametrize("cell", CELLS)
def test_committed_cell_lef_is_regenerated(cell, macros):
    committed = paths.CELLS / cell / f"{cell}.lef"
    assert committed.exists(), f"{committed} missing: run make views"
    assert committed.read_text() == lef.cell_lef(macros[cell])


def test_committed_library_lef_is_regenerated(macros):
    assert lef.LIB_LEF.read_text() == lef.library_lef(list(macros.values()))
    assert sorted(lef.parse(lef.LIB_LEF.read_text())) == sorted(CELLS)


def test_lef_is_deterministic(gds_dir):
    a = [lef.cell_lef(m) for m in lef.build_macros(CELLS, gds_dir)]
    b = [lef.cell_lef(m) for m in lef.build_macros(CELLS, gds_dir)]
    assert a == b


# ---------------------------------------------------------------- content
@pytest.mark.parametrize("cell", CELLS)
def test_pins_lie_on_labelled_layout_shapes(cell, gds_dir):
    m = lef.parse((paths.CELLS / cell / f"{cell}.lef").read_text())[cell]
    assert lef.check_against_gds(m, gds_dir / f"{cell}.gds", cellsrc.load(cell)) == []


@pytest.mark.parametrize("cell", CELLS)
def test_macro_header_and_pins(cell, gds_dir):
    c = cellsrc.load(cell)
    text = (paths.CELLS / cell / f"{cell}.lef").read_text()
    m = lef.parse(text)[cell]
    g = lef.GdsCell(gds_dir / f"{cell}.gds", cell)
    x0, y0, x1, y1 = g.boundary()
    assert (m.width, m.height) == (x1 - x0, y1 - y0)
    assert m.site == (tech.SITE_NAME if m.height == 2720 else tech.DOUBLE_SITE_NAME)
    for key in ("CLASS CORE ;", f"FOREIGN {cell} ;", "ORIGIN 0.000 0.000 ;", "SYMMETRY X Y ;"):
        assert key in text
    for name, direction in c.pins.items():
        p = m.pin(name)
        assert p.direction == direction.upper() and list(p.layers) == ["li1"]
    clock = lef.CLOCK_PIN.get(c.function)          # none for a combinational or pass cell
    assert c.function in lef.CLOCK_PIN or c.function in ("comb", "pass")
    for name in c.pins:
        assert m.pin(name).use == ("CLOCK" if name == clock else "SIGNAL"), name
    assert (m.pin("VPWR").use, m.pin("VGND").use) == ("POWER", "GROUND")
    assert list(m.pin("VPWR").layers) == list(m.pin("VGND").layers) == ["met1"]
    assert m.pin("VPWR").shape == m.pin("VGND").shape == "ABUTMENT"
    if "VPB" in c.power_pins:
        assert (m.pin("VPB").use, list(m.pin("VPB").layers)) == ("POWER", ["nwell"])
        assert (m.pin("VNB").use, list(m.pin("VNB").layers)) == ("GROUND", ["pwell"])
    else:       # a cell with its own well taps: the wells are tied inside, like tapvpwrvgnd_1
        assert c.extra.get("well_taps") and c.power_pins == ("VGND", "VPWR")
    assert {p.name for p in m.pins} == set(c.pins) | set(c.power_pins)
    assert "li1" in m.obs and set(m.obs) <= {"li1", "met1"}     # a cell may use no met1 inside (SPEC.md section 5)
    # every coordinate on the 0.005 um grid
    for v in re.findall(r"-?\d+\.\d+", text):
        assert round(float(v) * 1000) % 5 == 0, v


def test_library_lef_defines_double_site_only():
    text = lef.LIB_LEF.read_text()
    assert re.search(rf"SITE {tech.DOUBLE_SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY X Y ;\n"
                     rf"  SIZE 0.460 BY 5.440 ;\nEND {tech.DOUBLE_SITE_NAME}", text)
    assert not re.search(r"^SITE unithd", text, re.M)      # the kit's tech LEF defines it


# ---------------------------------------------------------------- damaged copies
def _moved(m: lef.Macro, pin: str, dx: int) -> lef.Macro:
    m = dataclasses.replace(m, pins=[dataclasses.replace(p) for p in m.pins])
    p = m.pin(pin)
    p.layers = {"li1": [(x0 + dx, y0, x1 + dx, y1) for x0, y0, x1, y1 in p.layers["li1"]]}
    return m


@pytest.mark.parametrize("cell", CELLS)
def test_pin_moved_off_its_shape_is_caught(cell, macros, gds_dir):
    c = cellsrc.load(cell)
    pin = c.inputs[0]
    damaged = lef.parse(lef.cell_lef(_moved(macros[cell], pin, 460)))[cell]
    bad = lef.check_against_gds(damaged, gds_dir / f"{cell}.gds", c)
    assert any(f"pin {pin} li1 RECT" in b for b in bad), bad
    assert any(f"{pin} li1.pin shape is missing" in b for b in bad), bad
    # a shift by one grid step is caught as well
    damaged = lef.parse(lef.cell_lef(_moved(macros[cell], pin, 5)))[cell]
    assert lef.check_against_gds(damaged, gds_dir / f"{cell}.gds", c)


def test_wrong_size_and_missing_pin_are_caught(macros, gds_dir):
    cell = CELLS[0]
    c = cellsrc.load(cell)
    m = macros[cell]
    bad = lef.check_against_gds(dataclasses.replace(m, width=m.width + 460), gds_dir / f"{cell}.gds", c)
    assert any("SIZE" in b for b in bad)
    bad = lef.check_against_gds(dataclasses.replace(m, pins=m.pins[1:]), gds_dir / f"{cell}.gds", c)
    assert any("differ from the cell's" in b for b in bad)


def test_unlabelled_or_off_grid_layout_is_refused(tmp_path, gds_dir):
    import gdstk
    cell = CELLS[0]
    lib = gdstk.read_gds(gds_dir / f"{cell}.gds")
    top = lib.top_level()[0]
    for lb in list(top.labels):
        if (lb.layer, lb.texttype) == tech.LAYERS["li1.label"] and lb.text == cellsrc.load(cell).inputs[0]:
            top.remove(lb)
    lib.write_gds(tmp_path / f"{cell}.gds")
    with pytest.raises(lef.LefError, match="no li1.label text|has no labelled"):
        lef.macro_from_gds(cellsrc.load(cell), tmp_path / f"{cell}.gds")
    lib = gdstk.read_gds(gds_dir / f"{cell}.gds")
    top = lib.top_level()[0]
    top.add(gdstk.rectangle((1.0, 1.0), (1.2013, 1.3), *tech.LAYERS["li1"]))
    lib.write_gds(tmp_path / f"{cell}.gds")
    with pytest.raises(lef.LefError, match="off the 0.005 um grid"):
        lef.macro_from_gds(cellsrc.load(cell), tmp_path / f"{cell}.gds")


# ---------------------------------------------------------------- pin access by geometry
@pytest.mark.parametrize("cell", CELLS)
def test_no_met1_covers_a_pin(cell):
    m = lef.parse((paths.CELLS / cell / f"{cell}.lef").read_text())[cell]
    assert lef.covered_pins(m) == []


@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_has_an_access_spot(cell):
    m = lef.parse((paths.CELLS / cell / f"{cell}.lef").read_text())[cell]
    spots = lef.access_spots(m)
    assert set(spots) == set(cellsrc.load(cell).pins)
    none = {p: 0 for p, s in spots.items() if not s}
    assert not none, f"{cell}: pins without a met1 access spot: {sorted(none)}"


def test_access_check_fails_on_covered_pin(macros):
    cell = CELLS[0]
    m = macros[cell]
    pin = m.pin(cellsrc.load(cell).inputs[0])
    lids = [(x0 - 20, y0 - 20, x1 + 20, y1 + 20) for x0, y0, x1, y1 in pin.layers["li1"]]
    cover = dataclasses.replace(m, obs={**m.obs, "met1": m.obs.get("met1", []) + lids})
    assert pin.name in lef.covered_pins(cover)
    assert lef.access_spots(cover)[pin.name] == []
    # met1 0.135 um beside the narrowest via pair (0.26 um wide) removes a spot, 0.14 keeps it
    free = dataclasses.replace(m, obs={"li1": m.obs["li1"]}, pins=[p for p in m.pins if p.name not in ("VPWR", "VGND")])
    spots = lef.access_spots(free)[pin.name]
    assert spots
    cx, cy, _ = spots[len(spots) // 2]
    near = dataclasses.replace(free, obs={**free.obs, "met1": [(cx + 130 + 135, cy - 500, cx + 1000, cy + 500)]})
    assert (cx, cy) not in {(x, y) for x, y, _ in lef.access_spots(near)[pin.name]}
    ok = dataclasses.replace(free, obs={**free.obs, "met1": [(cx + 130 + 140, cy - 500, cx + 1000, cy + 500)]})
    assert (cx, cy) in {(x, y) for x, y, _ in lef.access_spots(ok)[pin.name]}


# ---------------------------------------------------------------- OpenROAD
def _openroad(tcl: str, cwd: Path) -> subprocess.CompletedProcess:
    (cwd / "run.tcl").write_text(tcl)
    return subprocess.run([OPENROAD, "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=cwd,
                          capture_output=True, text=True, timeout=HANG_S)


def _read_lefs(lib_lef: Path) -> str:
    return (f"read_lef {tech.HD_TECHLEF}\nread_lef {tech.HD_LEF}\nread_lef {lib_lef}\n")


@pytest.mark.skipif(OPENROAD is None, reason="openroad is not on PATH")
def test_openroad_reads_library_lef(tmp_path):
    tcl = _read_lefs(lef.LIB_LEF) + "\n".join(
        f'set m [[ord::get_db] findMaster {n}]\n'
        f'puts "MASTER {n} [$m getWidth] [$m getHeight] [[$m getSite] getName] [llength [$m getMTerms]]"'
        for n in CELLS) + f'\nputs "SITE [[[[ord::get_db] findLib iris_weave] findSite {tech.DOUBLE_SITE_NAME}] getName]"\n'
    r = _openroad(tcl, tmp_path)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert f"iris_weave.lef, created {len(CELLS)} library cells" in out
    ours = [ln for ln in out.splitlines() if ("ERROR" in ln or "WARNING" in ln) and "iris_weave" in ln]
    assert not ours, ours
    assert not re.search(r"\[ERROR", out), out
    for n in CELLS:
        m = lef.parse(lef.LIB_LEF.read_text())[n]
        want = f"MASTER {n} {m.width} {m.height} {m.site} {len(m.pins)}"
        assert want in out, out
    assert f"SITE {tech.DOUBLE_SITE_NAME}" in out


def _pin_access(lib_lef: Path, cell: str, pins: list[str], work: Path) -> str:
    """OpenROAD pin access on one placed instance with the given pins connected."""
    work.mkdir(parents=True, exist_ok=True)
    conns = ", ".join(f".{p}(n_{p})" for p in pins)
    (work / "top.v").write_text(f"module top ();\n  {cell} u ({conns});\nendmodule\n")
    tcl = _read_lefs(lib_lef) + (
        "read_verilog top.v\nlink_design top\n"
        "initialize_floorplan -die_area {0 0 40 12} -core_area {2.76 2.72 37 9} -site unithd\n"
        "make_tracks\nplace_inst -name u -origin {4.6 2.72} -status PLACED\n"
        "set_routing_layers -signal met1-met3\npin_access\nputs PIN_ACCESS_DONE\n")
    r = _openroad(tcl, work)
    return r.stdout + r.stderr


def _openroad_verdicts(cell: str, lib_lef: Path, work: Path) -> dict[str, bool]:
    out = {}
    for p in cellsrc.load(cell).pins:
        log = _pin_access(lib_lef, cell, [p], work / p)
        assert "DRT-0073" in log or "PIN_ACCESS_DONE" in log, log[-2000:]
        out[p] = "DRT-0073" not in log
    return out


_VERDICTS: dict[str, dict[str, bool]] = {}


def _committed_verdicts(cell: str, work: Path) -> dict[str, bool]:
    if cell not in _VERDICTS:
        _VERDICTS[cell] = _openroad_verdicts(cell, lef.LIB_LEF, work)
    return _VERDICTS[cell]


@pytest.mark.skipif(OPENROAD is None, reason="openroad is not on PATH")
@pytest.mark.parametrize("cell", CELLS)
def test_openroad_pin_access(cell, tmp_path):
    c = cellsrc.load(cell)
    log = _pin_access(lef.LIB_LEF, cell, list(c.pins), tmp_path / "all")
    assert "DRT-0073" in log or "PIN_ACCESS_DONE" in log, log[-2000:]
    # OpenROAD stops at the first cell master without access: ask per pin for the list
    failing = sorted(p for p, ok in _committed_verdicts(cell, tmp_path).items() if not ok)
    assert not failing, f"OpenROAD (DRT-0073) finds no access point for {cell} pins {failing}"
    assert "PIN_ACCESS_DONE" in log and "DRT-0073" not in log, log[-2000:]


@pytest.mark.skipif(OPENROAD is None, reason="openroad is not on PATH")
@pytest.mark.parametrize("cell", CELLS)
def test_geometric_access_agrees_with_openroad(cell, tmp_path):
    """Per pin, the geometric spot count is non-zero exactly when OpenROAD finds access."""
    m = lef.parse((paths.CELLS / cell / f"{cell}.lef").read_text())[cell]
    geo = {p: bool(s) for p, s in lef.access_spots(m).items()}
    assert geo == _committed_verdicts(cell, tmp_path)


@pytest.mark.skipif(OPENROAD is None, reason="openroad is not on PATH")
def test_openroad_catches_a_covered_pin(macros, tmp_path):
    """A damaged LEF with met1 over a whole pin: OpenROAD reports DRT-0073 for it."""
    cell = CELLS[0]
    m = macros[cell]
    pin = m.pin(cellsrc.load(cell).inputs[0])
    lids = [(x0 - 20, y0 - 20, x1 + 20, y1 + 20) for x0, y0, x1, y1 in pin.layers["li1"]]
    cover = dataclasses.replace(m, obs={**m.obs, "met1": m.obs.get("met1", []) + lids})
    damaged = tmp_path / "damaged.lef"
    damaged.write_text(lef.library_lef([cover]))
    log = _pin_access(damaged, cell, [pin.name], tmp_path / "run")
    assert f"No access point for u/{pin.name}" in log, log[-2000:]
