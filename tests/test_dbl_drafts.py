"""Double-height drafts (drafts/rmux8_2, drafts/lut4_1, and the multi-bit
storage banks drafts/cfgbank8_1, drafts/sdynbank4_1): layout
from their layout.json, Magic and KLayout DRC between taps and in the
abutment array, extraction, netgen LVS against the hand-written CDL, XOR
against the kit.  The library flow reads only cells/, so these run here
until the cells are integrated.

    build/venv/bin/python -m pytest tests/test_dbl_drafts.py -k rmux8_2
    build/venv/bin/python tests/test_dbl_drafts.py rmux8_2     # prints the figures
"""
from __future__ import annotations

import sys

import pytest

from iris_weave import cells, flow, paths, tech
from iris_weave.signoff import arrays, extract, lvs, xor

DRAFTS = paths.ROOT / "drafts"
NAMES = ["rmux8_2", "lut4_1", "cfgbank8_1", "sdynbank4_1"]


def signoff(name: str) -> dict:
    c = cells.load(name, root=DRAFTS)
    work = f"draft_{name}"
    gds = flow.build_layout(c, paths.work("drafts", name) / f"{name}.gds")
    w, h = arrays.cell_size(gds, name)
    mag, kl, mrules, krules = flow.gds_checks(gds, name, work)
    ext = extract.extract(gds, name, ports=list(c.pins) + list(c.power_pins), workname=work)
    lv = lvs.lvs(ext.lvs, c.cdl, name, workname=work)
    return {"cell": name, "width": w, "height": h, "sites": int(round(w / tech.HD_ROW.site)),
            "magic": mag, "klayout": kl, "magic_rules": mrules, "klayout_rules": krules,
            "lvs_match": lv.match, "lvs": lv.reason, "xor_equal": xor.xor_kit(gds, name),
            "lvs_netlist": str(ext.lvs), "pex": str(ext.pex)}


@pytest.mark.parametrize("name", [n for n in NAMES if (DRAFTS / n / "layout.json").exists()])
def test_draft_signoff(name):
    r = signoff(name)
    assert r["height"] == pytest.approx(tech.DOUBLE_HEIGHT)
    assert r["magic"] == {"taps": 0, "abut": 0}, r["magic_rules"]
    assert r["klayout"] == {"taps": 0, "abut": 0}, r["klayout_rules"]
    assert r["lvs_match"], r["lvs"]
    assert r["xor_equal"] == []


if __name__ == "__main__":
    import json
    for n in sys.argv[1:] or NAMES:
        print(json.dumps(signoff(n), indent=1), flush=True)
