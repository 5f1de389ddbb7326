"""The DC test of pass cells (function "pass"): measured on the extracted
netlist at tt and ss against the limits stated in definition.json (the
library's sign-off runs it at every corner of tech.FUNCTION_CORNERS, see
test_library), a planted fault (the transmission gate's controls swapped:
on when C = 0) that must fail it, and its deck: the control behind the
kit's weak driver, the tracks on the test's own sources."""
from __future__ import annotations

import re
import uuid

import pytest

from iris_weave import cells, paths, tech
from iris_weave import netlist as N
from iris_weave.charz import functional, passgate
from conftest import CELLS, cell_result

PASS_CELLS = [c for c in CELLS if cells.load(c).function == "pass"]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("cell", PASS_CELLS)
def test_dc_test_within_stated_limits(cell, corner):
    c = cells.load(cell)
    r = passgate.run(cell_result(cell).pex, c, corner,
                     paths.work("passgate", f"{cell}_{uuid.uuid4().hex[:6]}") / corner)
    print(r.summary())
    assert len(r.r_on) == len(c.extra["dc_test"]["common_mode"]) and len(r.i_off) == 2
    assert all(0 < v < float("inf") for v in r.r_on.values())
    assert max(r.r_on.values()) <= r.r_on_max, r.summary()
    assert max(r.i_off.values()) <= r.i_off_max, r.summary()
    assert r.fails == 0


@pytest.mark.parametrize("cell", PASS_CELLS)
def test_swapped_controls_fail(cell, tmp_path):
    """The schematic with the gate's control nets exchanged (closed while the
    bit is 0) fails the DC test at tt."""
    c = cells.load(cell)
    sw = c.extra["switch"]
    text = c.cdl.read_text()
    lines = []
    for ln in text.splitlines():
        toks = ln.split()
        # a device between the two tracks: swap its gate between the control and its complement
        if toks and toks[0].upper().startswith("X") and {toks[1], toks[3]} == {sw["a"], sw["b"]}:
            gates = {t.split()[2] for t in text.splitlines() if t.split()[:1] and
                     t.split()[0].upper().startswith("X") and
                     {t.split()[1], t.split()[3]} == {sw["a"], sw["b"]}}
            assert len(gates) == 2, gates
            g = toks[2]
            toks[2] = next(x for x in gates if x != g)
            ln = " ".join(toks)
        lines.append(ln)
    bad = tmp_path / f"{cell}_swapped.cdl"
    bad.write_text("\n".join(lines) + "\n")
    assert bad.read_text() != text
    r = passgate.run(bad, c, "tt_025C_1v80", tmp_path / "run")
    print(r.summary())
    assert r.fails > 0
    good = passgate.run(c.cdl, c, "tt_025C_1v80", tmp_path / "good")
    assert good.fails == 0, good.summary()


def _deck(c, tmp_path):
    """The DC deck of pass cell ``c`` on its schematic at tt (no simulation)."""
    sub = N.read(c.cdl).subckts[c.name]
    cases = [("on_0.5", 1.8, 0.925, 0.875), ("off_a_high", 0.0, 1.8, 0.0)]
    deck, driven = passgate.dc_deck(c, sub.ports, tech.corner("tt_025C_1v80"),
                                    tmp_path / "dut.spice", tmp_path / "driver.spice", cases)
    return deck, driven, sub.ports


@pytest.mark.parametrize("cell", PASS_CELLS)
def test_dc_deck_control_through_weak_driver_tracks_on_own_sources(cell, tmp_path):
    """The control (and any other input pin) goes through the kit's buf_1; the
    two tracks keep the DC test's own ideal sources, whose currents are the
    measurement (SPEC.md section 2)."""
    c = cells.load(cell)
    sw = c.extra["switch"]
    deck, driven, ports = _deck(c, tmp_path)
    assert driven == [sw["on"]] + [p for p in c.inputs if p != sw["on"]]
    assert functional.check_drivers(deck, ports, driven, 1.8) == []
    assert re.search(rf"^Von s_{sw['on']} 0 0$", deck, re.M)
    assert re.search(rf"^XDRV_{sw['on']} s_{sw['on']} 0 0 vdd vdd n_{sw['on']} "
                     rf"{tech.WEAK_DRIVER}$", deck, re.M)
    assert re.search(rf"^Va n_{sw['a']} 0 0$", deck, re.M)
    assert re.search(rf"^Vb n_{sw['b']} 0 0$", deck, re.M)
    # the control's own source never touches the pin; alter still moves it
    assert not re.search(rf"^V\S* n_{sw['on']} ", deck, re.M)
    assert "alter von = 1.8" in deck


@pytest.mark.parametrize("cell", PASS_CELLS)
def test_dc_deck_with_control_on_ideal_source_fails_the_check(cell, tmp_path):
    """Planted: the control's driver removed and its source moved onto the pin."""
    c = cells.load(cell)
    on = c.extra["switch"]["on"]
    deck, driven, ports = _deck(c, tmp_path)
    bad = re.sub(rf"^XDRV_{on} .*\n", "", deck, flags=re.M).replace(f"Von s_{on} 0 0",
                                                                    f"Von n_{on} 0 0")
    assert bad != deck
    probs = functional.check_drivers(bad, ports, driven, 1.8)
    assert any(f"input {on}: Von (an ideal source" in p for p in probs), probs


@pytest.mark.parametrize("cell", PASS_CELLS)
def test_dc_test_bad_corner_name(cell, tmp_path):
    c = cells.load(cell)
    with pytest.raises(passgate.PassTestError,
                       match=r"unknown corner 'tt_25C_1v8' \(known: "
                       + ", ".join(tech.FUNCTION_CORNERS) + r"\)"):
        passgate.run(c.cdl, c, "tt_25C_1v8", tmp_path / "run")
