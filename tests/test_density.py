"""Layout density beside the kit (iris_weave.signoff.density, reports/density.md).

Gates and their cases:
- the measurement itself: the kit's dfxtp_1, dlxtp_1 and mux4_1 as an
  independent measurement gave them (issue 13's table), and every library
  cell's device count equal to its hand-written CDL's;
- the rhythm limits (``RHYTHM``), each at its limit (passes) and just past
  it (fails): 1.45 / 1.46 sites per device pair, 12.0 / 12.1 % met1, 3 / 4
  tracks, 0.46 / 0.465 um contacted gate pitch; the kit's flops pass, the
  procedural generator's tgff_1 (0.72 um pitch) fails;
- the committed report equals the one the code writes now.
"""
from __future__ import annotations

import dataclasses
import re

import pytest

from iris_weave import cells, flow, paths
from iris_weave.signoff import density as D


@pytest.mark.parametrize("cell, sites, devices, per_pair, met1_pct, tracks", [
    ("sky130_fd_sc_hd__dfxtp_1", 16, 24, 1.33, 8, 2),
    ("sky130_fd_sc_hd__dlxtp_1", 12, 18, 1.33, 6, 2),
    ("sky130_fd_sc_hd__mux4_1", 21, 26, 1.62, 11, 3),
])
def test_kit_cells_as_measured_independently(cell, sites, devices, per_pair, met1_pct, tracks):
    d = D.measure_kit(cell)
    assert (d.sites, d.devices, d.met1_tracks) == (sites, devices, tracks)
    assert abs(d.sites_per_pair - per_pair) <= 0.01
    assert abs(100 * d.met1_fraction - met1_pct) <= 0.6
    assert d.gate_pitch == 0.42


def _library_gds(name: str):
    with paths.lock(f"cell_{name}"):          # another worker may be building it
        g = paths.gds(name)
        return g if g.is_file() else flow.build_layout(cells.load(name))


@pytest.mark.parametrize("cell", paths.all_cells())
def test_devices_match_the_cdl(cell):
    c = cells.load(cell)
    n_cdl = sum(1 for ln in c.cdl.read_text().splitlines() if re.match(r"^X", ln, re.I))
    assert D.measure(_library_gds(cell), cell).devices == n_cdl


BASE = D.Density("x", sites=8, rows=1, devices=12, sites_per_pair=1.33, met1_fraction=0.05,
                 met1_tracks=2, gate_pitch=0.42, gate_pitch_max=0.46)


@pytest.mark.parametrize("field, at_limit, past", [
    ("sites_per_pair", 1.45, 1.46),
    ("met1_fraction", 0.12, 0.121),
    ("met1_tracks", 3, 4),
    ("gate_pitch", 0.46, 0.465),
])
def test_rhythm_limits_bite_just_past(field, at_limit, past):
    assert D.rhythm_faults(dataclasses.replace(BASE, **{field: at_limit})) == []
    faults = D.rhythm_faults(dataclasses.replace(BASE, **{field: past}))
    assert len(faults) == 1, faults


def test_kit_flops_at_the_rhythm_and_the_procedural_tgff_1_not():
    assert D.rhythm_faults(D.measure_kit("sky130_fd_sc_hd__dfxtp_1")) == []
    assert D.rhythm_faults(D.measure_kit("sky130_fd_sc_hd__dlxtp_1")) == []
    d = D.measure(_library_gds("tgff_1"), "tgff_1")
    faults = D.rhythm_faults(d)
    assert d.gate_pitch == 0.72 and any("gate pitch" in f for f in faults), faults


def test_committed_report_is_regenerated():
    ours = [D.measure(_library_gds(n), n) for n in paths.all_cells()]
    text = D.report(ours, [D.measure_kit(k) for k in D.KIT_CELLS])
    assert (paths.ROOT / "reports" / "density.md").read_text() == text, \
        "reports/density.md is stale: run `make density`"
