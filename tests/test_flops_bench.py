"""Flop comparison bench (iris_weave.charz.flopbench / compare) on small cases."""
from __future__ import annotations

import re

import numpy as np
import pytest

from iris_weave import paths, tech
from iris_weave.charz import compare, flopbench as fb
from iris_weave.charz.flopbench import BenchError, Dut

TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def kit():
    return fb.pex_dut(fb.KIT_FLOP)


def _with_cap(kit: Dut, cap: float, wd) -> Dut:
    """The kit flop wrapped with a known capacitor from CLK to VGND."""
    wd.mkdir(parents=True, exist_ok=True)
    p = wd / "wrapped.spice"
    ports = " ".join(kit.ports)
    p.write_text(f".include {kit.netlist}\n.subckt wrapped {ports}\n"
                 f"X0 {ports} {kit.subckt}\nCextra CLK VGND {cap}\n.ends wrapped\n")
    return Dut("wrapped", p, "wrapped", kit.ports, kit.area, kit.width, kit.height, "test")


def test_lfsr_is_maximal():
    b = fb.lfsr(127)
    assert sum(b) == 64
    assert sum(b[i] != b[(i + 1) % 127] for i in range(127)) == 64
    seen = {tuple(b[i:i + 7]) for i in range(120)}
    assert len(seen) == 120                        # no repeated 7-bit window within one period


def test_area_from_lef(kit):
    assert kit.width == pytest.approx(7.36) and kit.height == pytest.approx(2.72)
    assert kit.area == pytest.approx(20.0192)


def test_clock_pin_known_capacitor(kit, tmp_path):
    """Adding a 2 fF capacitor to CLK raises the measured CLK capacitance by 2 fF."""
    base = compare.clock_pin(kit, TT, tmp_path / "base")
    more = compare.clock_pin(_with_cap(kit, 2e-15, tmp_path / "w"), TT, tmp_path / "more")
    assert more["c_clk"] - base["c_clk"] == pytest.approx(2e-15, rel=0.01, abs=0)
    for v in ("d0", "d1"):
        assert base[v]["c_rise"] == pytest.approx(base[v]["c_fall"], rel=0.02, abs=0)
        assert base[v]["e_clock"] > 0


def test_clock_pin_disconnected_is_an_error(kit, tmp_path):
    with pytest.raises(BenchError):
        compare.clock_pin(kit, TT, tmp_path, clock_to_pin=False)


def test_timing_bisection_is_consistent(kit, tmp_path):
    r = compare.timing(kit, TT, tmp_path / "t")
    vdd = tech.CORNERS[TT].vdd
    assert 0.2e-9 < r["clkq"] < 0.8e-9
    # re-run the found setup point (passes) and 2 ps less (fails), independently
    for v, key in ((1, "setup_rise"), (0, "setup_fall")):
        lim = (1 + fb.PUSHOUT) * r["clkq_rise" if v else "clkq_fall"]
        su = r[key]
        ws = fb.simulate(kit, tech.CORNERS[TT], [fb.capture_point("a", vdd, v, su),
                                                  fb.capture_point("b", vdd, v, su - 2e-12)],
                         tmp_path / f"chk{v}")
        assert fb.judge_capture(ws[0], vdd, v, su, lim).ok
        assert not fb.judge_capture(ws[1], vdd, v, su - 2e-12, lim).ok
    assert r["setup"] + r["hold"] > 0               # a capture window has positive width


def test_activity_energy(kit, tmp_path):
    r = compare.activity(kit, TT, tmp_path)
    assert r["d_transitions"] == 64 and r["q_transitions"] == 64
    assert r["parts"]["supply"] > 0 and r["parts"]["clock_driver"] > 0
    # more energy than the clock alone with static data
    c = compare.clock_pin(kit, TT, tmp_path / "clk")
    assert r["e_cycle"] > max(c["d0"]["e_clock"], c["d1"]["e_clock"])


def test_activity_disconnected_clock_is_an_error(kit, tmp_path):
    with pytest.raises(BenchError):
        compare.activity(kit, TT, tmp_path, clock_to_pin=False)


def test_library_flops_found():
    flops = fb.library_flops()
    assert "tgff_1" in flops and "c2mff_1" in flops and "cfglat_1" not in flops


def test_library_flop_measured_from_its_current_sources(monkeypatch, tmp_path):
    """pex_dut extracts the cell's current sources (characterise.extracted),
    never an extraction an earlier run left in build/: a stale
    build/signoff/<cell>/<cell>.pex.spice is not read."""
    from iris_weave.charz import characterise as ch
    fresh = tmp_path / "fresh.pex.spice"
    real = ch.extracted("tgff_1")
    fresh.write_text(real.read_text())
    calls = []
    monkeypatch.setattr(ch, "extracted", lambda cell: calls.append(cell) or fresh)
    d = fb.pex_dut("tgff_1")
    assert calls == ["tgff_1"] and d.netlist.read_text() == fresh.read_text()


def test_extraction_is_redone_when_the_sources_change(monkeypatch):
    """The per-process reuse of an extraction is keyed on the sources: with
    another key on record the cell is laid out and extracted again."""
    from iris_weave.charz import characterise as ch
    snap = ch.extracted("tgff_1")
    t0 = snap.stat().st_mtime_ns
    assert ch.extracted("tgff_1").stat().st_mtime_ns == t0          # same sources: reused
    monkeypatch.setitem(ch._EXTRACTED, "tgff_1", "sources of another day")
    assert ch.extracted("tgff_1").stat().st_mtime_ns > t0
