"""Sizing objective (iris_weave.charz.sizing) on tgff_1's schematic."""
from __future__ import annotations

import numpy as np
import pytest

from iris_weave import tech
from iris_weave.charz import sizing
from iris_weave.charz.flopbench import BenchError
from iris_weave.layout.procedural import WN_MAX, WP_MAX


@pytest.fixture(scope="module")
def sch():
    return sizing.read_cdl("tgff_1")


def test_groups_and_bounds(sch):
    assert "XMN5" in sch.groups and "XMN5A" not in sch.groups        # stack shares one width
    assert len(sch.groups) == 18
    for (lo, hi), g in zip(sch.bounds(), sch.groups):
        assert (lo, hi) == ((tech.NFET_MIN_W, WN_MAX) if sch.kind[g] == "n"
                            else (tech.PFET_MIN_W, WP_MAX))


def test_objective_repeatable_and_bad_sizing_worse(sch, tmp_path):
    x0 = sch.start()
    o = sizing.Objective(sch, tmp_path)
    a, b = o(x0), o(x0)
    assert a == b and a > 0
    # deliberately bad: strong feedback/keeper devices, weak forward path and output
    bad = x0.copy()
    for i, g in enumerate(sch.groups):
        lo, hi = sch.bounds()[i]
        if g[-1] in "58":
            bad[i] = hi
        elif g[-1] in "4679":
            bad[i] = lo
    assert o(bad) > 1.05 * a
    assert len(o.history) == 3


def test_disconnected_clock_is_an_error(sch, tmp_path):
    dut = sizing.write_netlist(sch, sch.start(), tmp_path / "n.spice")
    with pytest.raises(BenchError):
        sizing.pdp(dut, tmp_path / "w", clock_to_pin=False)
