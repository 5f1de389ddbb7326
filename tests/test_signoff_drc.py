"""Magic and KLayout DRC on kit cells between taps (clean) and on damaged copies."""
import uuid

import pytest

from iris_weave import paths, tech
from iris_weave.signoff import SignoffError, arrays, damage, kit_cell_gds
from iris_weave.signoff import klayout_drc, magic_drc

INV = "sky130_fd_sc_hd__inv_1"
DFF = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture
def wname():
    return f"test_drc_{uuid.uuid4().hex[:8]}"


def _rules(errors):
    return {e.rule for e in errors}


@pytest.mark.parametrize("cell", [INV, DFF])
def test_kit_cell_between_taps_and_in_abut_array_is_clean(cell, wname):
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(cell, wd / f"{cell}.gds")
    for t in (make(g, cell, out=wd / f"{kind}.gds") for kind, make in arrays.LAYOUTS):
        n, errs = magic_drc.drc(t.gds, t.top, workname=wname)
        assert (n, errs) == (0, []), errs[:5]
        n, per = klayout_drc.drc(t.gds, t.top, workname=wname)
        assert (n, per) == (0, {})


def test_lone_kit_cell_shows_tap_faults(wname):
    # without taps Magic must report the well-tap and latch-up rules
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(DFF, wd / "dff.gds")
    n, errs = magic_drc.drc(g, DFF, workname=wname)
    assert n > 0
    text = " ".join(_rules(errs))
    assert "nwell.4" in text and "LU.2" in text and "LU.3" in text
    # coordinates are in um, inside the drawn cell
    for e in errs:
        assert -0.3 < e.box[0] <= e.box[2] < 7.7 and -0.3 < e.box[1] <= e.box[3] < 3.1


@pytest.mark.parametrize("layer,rule_magic,rule_klayout,width,gap", [
    ("li1", "(li.3)", "li.3", tech.RULES["li.1"], tech.RULES["li.3"] - 0.07),
    ("met1", "(met1.2)", "m1.2", tech.RULES["m1.1"], tech.RULES["m1.2"] - 0.04),
])
def test_spacing_below_rule_fails_both_drcs(layer, rule_magic, rule_klayout, width, gap, wname):
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(INV, wd / "inv.gds")
    bad = damage.spacing_pair(g, INV, layer, width=width, gap=gap, out=wd / "bad.gds")
    t = arrays.taps_layout(bad, INV, out=wd / "bad_taps.gds")
    n, errs = magic_drc.drc(t.gds, t.top, workname=wname)
    assert n > 0
    assert any(rule_magic in r for r in _rules(errs)), _rules(errs)
    n, per = klayout_drc.drc(t.gds, t.top, workname=wname)
    assert n > 0 and per.get(rule_klayout, 0) > 0, per


def test_same_strips_at_rule_spacing_are_clean(wname):
    # the damage helper itself does not create errors when the gap is legal
    wd = paths.work("signoff", wname)
    g = kit_cell_gds(INV, wd / "inv.gds")
    ok = damage.spacing_pair(g, INV, "li1", width=tech.RULES["li.1"], gap=tech.RULES["li.3"],
                             out=wd / "ok.gds")
    t = arrays.taps_layout(ok, INV, out=wd / "ok_taps.gds")
    assert magic_drc.drc(t.gds, t.top, workname=wname)[0] == 0
    assert klayout_drc.drc(t.gds, t.top, workname=wname)[0] == 0


def test_drc_errors_name_the_file(wname):
    wd = paths.work("signoff", wname)
    with pytest.raises(SignoffError, match="missing.gds"):
        magic_drc.drc(wd / "missing.gds", INV, workname=wname)
    with pytest.raises(SignoffError, match="missing.gds"):
        klayout_drc.drc(wd / "missing.gds", INV, workname=wname)
    g = kit_cell_gds(INV, wd / "inv.gds")
    with pytest.raises(SignoffError, match=r"not_there.*inv.gds"):
        magic_drc.drc(g, "not_there", workname=wname)
