"""Bad input gets a clear error naming the file and line, and nothing half-written."""
from __future__ import annotations

from pathlib import Path

import pytest

from iris_weave import cells, paths
from iris_weave.layout import procedural

CASES = Path(__file__).parent / "cases" / "bad_sources"


def test_library_cells_load():
    names = [c.name for c in cells.all_cells()]
    assert {"cfglat_1", "tgff_1"} <= set(names)


def test_unknown_device_named_with_file_and_line():
    with pytest.raises(cells.CellSourceError) as e:
        cells.load("cfglat_1", root=CASES / "unknown_device")
    msg = str(e.value)
    src = CASES / "unknown_device/cfglat_1/cfglat_1.cdl"
    line = next(i for i, l in enumerate(src.read_text().splitlines(), 1) if "nfet_03v3_nvt" in l)
    assert f"cfglat_1.cdl:{line}:" in msg and "unknown device" in msg and "nfet_03v3_nvt" in msg


def test_missing_pin_named_with_file_and_line():
    with pytest.raises(cells.CellSourceError) as e:
        cells.load("cfglat_1", root=CASES / "missing_pin")
    msg = str(e.value)
    src = CASES / "missing_pin/cfglat_1/cfglat_1.cdl"
    line = next(i for i, l in enumerate(src.read_text().splitlines(), 1) if l.startswith(".SUBCKT"))
    assert f"cfglat_1.cdl:{line}:" in msg and "lacks pin(s) GATE" in msg


def test_cell_folder_without_schematic():
    with pytest.raises(cells.CellSourceError, match=r"no_schematic/cfglat_1/cfglat_1.cdl: .*no schematic"):
        cells.load("cfglat_1", root=CASES / "no_schematic")


def test_malformed_layout_source_leaves_nothing(tmp_path):
    out = tmp_path / "cfglat_1.gds"
    with pytest.raises(procedural.LayoutSourceError, match=r"malformed_layout/layout.json:5:"):
        procedural.generate(CASES / "malformed_layout/layout.json", out, ["D", "GATE", "Q"], [])
    assert not out.exists() and not list(tmp_path.iterdir())


def test_unroutable_pin_is_reported(tmp_path):
    """A pin that the layout source never places is an error, not a silent GDS."""
    out = tmp_path / "x.gds"
    with pytest.raises(procedural.LayoutSourceError, match="pin RST has no li1 shape"):
        procedural.generate(paths.cell_dir("tgff_1") / "layout.json", out, ["CLK", "D", "Q", "RST"], [])
    assert not out.exists()
