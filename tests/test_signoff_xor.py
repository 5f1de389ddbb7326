"""XOR against the kit: a kit cell finds itself; a changed copy does not."""
import uuid

import pytest

from iris_weave import paths, tech
from iris_weave.signoff import SignoffError, damage, kit_cell_gds, xor

INV = "sky130_fd_sc_hd__inv_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def wd():
    return paths.work("signoff", f"test_xor_{uuid.uuid4().hex[:8]}")


@pytest.mark.parametrize("cell", [INV, DFF])
def test_kit_cell_finds_itself(cell, wd):
    g = kit_cell_gds(cell, wd / "k.gds")
    assert xor.xor_kit(g, cell, workname=wd.name) == [cell]


def test_changed_copy_is_unique(wd):
    g = kit_cell_gds(INV, wd / "k.gds")
    bad = damage.remove_shapes(g, INV, "li1", (0.485, 1.2), out=wd / "bad.gds")
    assert xor.xor_kit(bad, INV, workname=wd.name) == []
    rep = (wd / "xor" / f"{INV}.xor.txt").read_text()
    assert f"{INV} differs" in rep and "li1=0" not in rep.split(f"{INV} differs")[1].splitlines()[0]


def test_moved_copy_still_matches(wd):
    # comparison is made after moving the placement box to the origin
    import gdstk
    g = kit_cell_gds(INV, wd / "k.gds")
    lib = gdstk.read_gds(str(g))
    c = lib.cells[0]
    c.name = "inner"
    top = lib.new_cell(INV)
    top.add(gdstk.Reference(c, (3.0, -1.0)))
    lib.write_gds(str(wd / "moved.gds"))
    assert xor.xor_kit(wd / "moved.gds", INV, workname=wd.name) == [INV]


def test_xor_missing_cell(wd):
    g = kit_cell_gds(INV, wd / "k.gds")
    with pytest.raises(SignoffError, match="k.gds"):
        xor.xor_kit(g, "nope", workname=wd.name)
