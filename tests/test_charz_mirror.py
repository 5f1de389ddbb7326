"""Banks are characterised with every bit in the same simulations
(characterise._Mirror): a bit's points map onto one mirrored point (every
data pin follows the exercised bit, every output gets its load), each
mirrored point is simulated once for all bits, and a bit's view carries its
share of the supply current.  Checked here on a recording stand-in for the
ngspice runner (no simulation)."""
from __future__ import annotations

import numpy as np
import pytest

from iris_weave import tech
from iris_weave.charz import bench, characterise as ch, stimuli
from iris_weave.charz.spec import Spec

BITS = [("D0", "Q0"), ("D1", "Q1"), ("D2", "Q2")]


def _spec() -> Spec:
    sp = Spec("bank3", ["D0", "D1", "D2", "GATE"], ["Q0", "Q1", "Q2"],
              {"Q0": "IQ0", "Q1": "IQ1", "Q2": "IQ2"}, "latch", "GATE", 1,
              bits=list(BITS))
    return sp


class Recorder:
    """Runs nothing: returns a Run whose supply current is 3 A and whose
    waveforms are the point's own waves, and records every point it got."""
    corner = tech.CORNERS["tt_025C_1v80"]

    def __init__(self):
        self.got: list[bench.Point] = []

    def __call__(self, pts, label="", dut=True):
        self.got += pts
        t = np.array([0.0, 1e-9])
        out = []
        for p in pts:
            v = {k: np.full(2, float(w.v0)) for k, w in p.waves.items()}
            v.update({q: np.zeros(2) for q in p.loads})
            i = {k: np.zeros(2) for k in p.waves}
            i["vdd"] = np.full(2, 3.0)
            out.append(bench.Run(p, t, v, i, 1.8))
        return out


def _bit_point(sp: Spec, i: int) -> bench.Point:
    bs = sp.bit_spec(i)
    s = stimuli.Seq(bs.all_inputs, {"GATE": 0})
    s.set(bs.data, 1)
    return bench.Point(s.w, {bs.outputs[0]: 2e-15}, s.t, 5e-12)


def test_every_bit_maps_onto_one_simulation():
    sp, rec = _spec(), Recorder()
    m = ch._Mirror(rec, sp)
    runs = [m.bit(i)([_bit_point(sp, i)])[0] for i in range(3)]
    assert len(rec.got) == 1                       # simulated once for all three bits
    p = rec.got[0]
    ramps = {d: p.waves[d].ramps for d, _ in BITS}
    assert ramps["D0"] == ramps["D1"] == ramps["D2"] and ramps["D0"]   # every bit moves
    assert p.loads == {"Q0": 2e-15, "Q1": 2e-15, "Q2": 2e-15}
    for r in runs:                                  # each bit: a third of the supply current
        assert r.i["vdd"][0] == pytest.approx(1.0)
        assert set(r.point.waves) == set(p.waves)
    # the whole view: the mirrored run as it is
    w = m.whole([_bit_point(sp, 0)])[0]
    assert w.i["vdd"][0] == pytest.approx(3.0) and len(rec.got) == 1


def test_a_bit_may_not_move_another_bits_data():
    sp = _spec()
    m = ch._Mirror(Recorder(), sp)
    pt = _bit_point(sp, 1)
    pt.waves["D0"].at(1e-9, 1e-10, 1)             # bit 1's point moves D0 as well
    with pytest.raises(RuntimeError, match="moves data pin D0"):
        m.bit(1)([pt])


def test_different_points_are_simulated_separately():
    sp, rec = _spec(), Recorder()
    m = ch._Mirror(rec, sp)
    a, b = _bit_point(sp, 0), _bit_point(sp, 0)
    b.loads["Q0"] = 4e-15
    m.bit(0)([a, b])
    assert len(rec.got) == 2
