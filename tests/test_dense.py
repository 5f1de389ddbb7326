"""The dense drawing path (iris_weave.layout.dense, .dense_place).

Test cells written as source in tests/cases/dense (an inverter, a NAND2 with
stacked nfets on uncontacted diffusion, a two-inverter buffer whose inner
node crosses the cell) are routed afresh, drawn in three sites and signed
off: Magic drc(full) and the kit's KLayout deck between taps, in the
abutment array and under and over kit rows; LVS against their CDL.

Gates and their cases, each just past its limit:
* the spacing model: li1 corner to corner 0.184 um apart (Euclidean, legal)
  and 0.158 um (illegal), side by side 0.170 (legal) and 0.165 (illegal):
  the model and Magic agree on all four;
* stored wiring (the layout source's "wiring"): a point moved beside another
  net's shape, a point off the routing grid, a hole in a net's run, a net
  left out: each refused with the file named, nothing written;
* routing is repeatable (fixed seeds, counted passes): the same wiring twice.
"""
from __future__ import annotations

import copy
import json
import shutil
import uuid
from pathlib import Path

import gdstk
import pytest

from iris_weave import cells, paths, tech
from iris_weave.layout import dense, dense_place
from iris_weave.layout.procedural import LayoutSourceError
from iris_weave.layout.template import CellLayout
from iris_weave.signoff import arrays, extract, klayout_drc, lvs, magic_drc

CASES = paths.TESTS / "cases" / "dense"
NAMES = ["inv", "nand2", "buf2"]


def _routed(name: str, tmp: Path) -> tuple[cells.Cell, Path, dict]:
    shutil.copytree(CASES / name, tmp / name)
    c = cells.load(name, root=tmp)
    w = dense.route(c.layout_source, list(c.pins), log=lambda *_: None)
    gds = dense.generate(c.layout_source, tmp / f"{name}.gds", list(c.pins), [])
    return c, gds, w


@pytest.fixture(scope="module", params=NAMES)
def routed(request, tmp_path_factory):
    return _routed(request.param, tmp_path_factory.mktemp(request.param))


def test_case_is_drawn_in_three_sites(routed):
    c, gds, _ = routed
    w, h = arrays.cell_size(gds, c.name)
    assert (round(w / tech.HD_ROW.site), h) == (3, tech.HD_ROW.height)


def test_case_is_drc_clean_in_every_signoff_layout(routed):
    c, gds, _ = routed
    tag = uuid.uuid4().hex[:6]
    for kind, make in arrays.LAYOUTS:
        t = make(gds, c.name, gds.parent / f"{c.name}__{kind}.gds")
        n, errs = magic_drc.drc(t.gds, t.top, workname=f"dense_{c.name}_{tag}")
        assert n == 0, (kind, errs[:5])
        n, rules = klayout_drc.drc(t.gds, t.top, workname=f"dense_{c.name}_{tag}")
        assert n == 0, (kind, rules)


def test_case_matches_its_cdl(routed):
    c, gds, _ = routed
    tag = uuid.uuid4().hex[:6]
    ext = extract.extract(gds, c.name, ports=list(c.pins) + list(cells.POWER_PINS),
                          workname=f"dense_{c.name}_{tag}")
    assert lvs.lvs(ext.lvs, c.cdl, c.name, workname=f"dense_{c.name}_{tag}").match


def test_routing_is_repeatable(routed, tmp_path):
    c, _, w = routed
    again = _routed(c.name, tmp_path)[2]
    assert again == w


# ---------------------------------------------------------------- spacing
@pytest.mark.parametrize("dx,dy,illegal", [(0.13, 0.13, False), (0.13, 0.09, True),
                                           (0.17, -0.05, False), (0.165, -0.05, True)])
def test_spacing_model_agrees_with_magic(dx, dy, illegal, tmp_path):
    """Two li1 squares (0.3 um) with gaps dx, dy: the model's verdict and
    Magic's li.3 count agree."""
    assert bool(dense.breaks_spacing(dx, dy, tech.RULES["li.3"])) == illegal
    c = CellLayout("sp", 2.0)
    c.rect("li1", 0.5, 0.5, 0.8, 0.8)
    c.rect("li1", 0.8 + dx, 0.8 + dy, 1.1 + dx, 1.1 + dy)
    g = c.to_gds(tmp_path / "sp.gds")
    n, errs = magic_drc.drc(g, "sp", workname=f"dense_sp_{uuid.uuid4().hex[:6]}")
    assert (n > 0) == illegal and all("li.3" in e.rule for e in errs)


# ---------------------------------------------------------- stored wiring
@pytest.fixture()
def cfg_copy(tmp_path):
    c = cells.load("cfglat_1")
    assert c.generator == "dense"
    src = tmp_path / "layout.json"
    shutil.copy(c.layout_source, src)
    return c, src, json.loads(src.read_text())


def _refused(c, src: Path, data: dict, match: str, tmp: Path):
    src.write_text(json.dumps(data))
    out = tmp / "out" / "cfglat_1.gds"
    with pytest.raises(LayoutSourceError, match=match) as e:
        dense.generate(src, out, list(c.pins), c.labels)
    assert str(src) in str(e.value)
    assert not out.exists()


def test_stored_wiring_of_the_library_cell_is_accepted(cfg_copy, tmp_path):
    c, src, data = cfg_copy
    out = dense.generate(src, tmp_path / "ok.gds", list(c.pins), c.labels)
    assert out.exists()


def test_wiring_beside_another_net_is_refused(cfg_copy, tmp_path):
    c, src, data = cfg_copy
    d = copy.deepcopy(data)
    q = next(col for col in dense.load_source(src).cols if col.n == "Q")
    d["wiring"]["D"]["li1"].append([q.x, 1.19, q.x, 1.19])          # on Q's strip
    _refused(c, src, d, "breaks a spacing rule", tmp_path)


def test_wiring_off_the_grid_is_refused(cfg_copy, tmp_path):
    c, src, data = cfg_copy
    d = copy.deepcopy(data)
    d["wiring"]["D"]["li1"].append([1.2345, 1.19, 1.2345, 1.19])
    _refused(c, src, d, "does not start and end on the routing grid", tmp_path)


def test_wiring_path_not_straight_is_refused(cfg_copy, tmp_path):
    c, src, data = cfg_copy
    d = copy.deepcopy(data)
    x0, y0, x1, y1 = d["wiring"]["Q"]["li1"][0]
    d["wiring"]["Q"]["li1"][0] = [x0, y0, x0 + 0.035, y0 + 0.085]
    _refused(c, src, d, "neither horizontal nor vertical", tmp_path)


def test_wiring_paths_round_trip():
    """paths_of and points_of give back the same grid points, on unequal
    runs in both directions (a vertical run, a horizontal run, a point)."""
    gx, gy = [0.0, 0.035, 0.07, 0.105], [0.34, 0.425, 0.51]
    pts = {(0.0, 0.34), (0.0, 0.425), (0.0, 0.51), (0.035, 0.51), (0.07, 0.51), (0.105, 0.34)}
    paths = dense.paths_of(pts, gx, gy)
    assert [0.0, 0.34, 0.0, 0.51] in paths and [0.0, 0.51, 0.07, 0.51] in paths
    assert [0.105, 0.34, 0.105, 0.34] in paths
    g = type("G", (), {"xs": gx, "ys": gy, "pys": gy, "m1ys": gy})()
    assert set(dense.points_of(g, "L", paths, "case")) == pts


def test_wiring_with_a_hole_is_refused(cfg_copy, tmp_path):
    c, src, data = cfg_copy
    d = copy.deepcopy(data)
    # DB: one strip from its n- to its p-contact; cut out the part around y = 1.19
    paths = d["wiring"]["DB"]["li1"]
    x, ya, _, yb = max((p for p in paths if p[0] == p[2]), key=lambda p: abs(p[3] - p[1]))
    lo, hi = sorted((ya, yb))
    assert lo < 1.0 and hi > 1.4
    paths.remove([x, ya, x, yb])
    paths += [[x, lo, x, 1.02], [x, 1.36, x, hi]]
    _refused(c, src, d, "does not join all its terminals", tmp_path)


def test_a_net_without_wiring_is_refused(cfg_copy, tmp_path):
    c, src, data = cfg_copy
    d = copy.deepcopy(data)
    del d["wiring"]["Q"]
    _refused(c, src, d, "no wiring for Q", tmp_path)


# --------------------------------------------------------------- placement
def test_placement_search_finds_a_routable_nand2():
    c = cells.load("nand2", root=CASES)
    best = dense_place.search(c, sites=3, tries=4, jobs=1, restarts=2, log=lambda *_: None)
    assert best is not None
    seq, m1 = best
    assert m1 == 0                                   # li1 and poly only
    assert dense_place._width(seq) <= 3 * tech.HD_ROW.site + 1e-9


# ------------------------------------------------------ the library's cells
def test_cfglat_1_meets_the_figures_it_has_reached():
    """The rhythm figures cfglat_1 meets on the dense path, measured from its
    GDS by the density report's code: no met1 between the rails (SPEC.md
    section 5) and a contacted gate pitch of at most one site.  (Its 12
    sites, against at most 8, and its sites per device pair are on UNMET.md.)"""
    from iris_weave import flow
    from iris_weave.signoff import density
    c = cells.load("cfglat_1")
    gds = flow.build_layout(c, paths.work("dense", "cfglat_1") / "cfglat_1.gds")
    d = density.measure(gds, "cfglat_1")
    assert d.met1_tracks == 0 and d.met1_fraction == 0.0
    faults = density.rhythm_faults(d)
    assert all(f.endswith("sites per device pair > 1.45") for f in faults), faults
