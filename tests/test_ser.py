"""Soft-error strike bench (iris_weave/charz/ser.py): storage nodes by topology,
the injected charge equals the model's, one node bisected coarsely, a halved
keeper lowers Qcrit, the datasheets carry reports/qcrit.json."""
from __future__ import annotations

import json
import math
import re

import pytest

from iris_weave import paths, tech
from iris_weave.charz import flopbench as fb
from iris_weave.charz import ser

TT = tech.CORNERS["tt_025C_1v80"]
SS = tech.CORNERS["ss_100C_1v60"]
CI_CELL, CI_NODE, CI_PHASE = "tgff_1", "M", 1     # master node while the master holds
COARSE = 0.10                                      # CI bisection resolution (10 %)

pytestmark = pytest.mark.xdist_group("ser")


@pytest.fixture(scope="module")
def tgff():
    return ser.dut(CI_CELL)


@pytest.mark.parametrize("cell", ["tgff_1", "c2mff_1", "cfglat_1"])
def test_topology_finds_the_labelled_storage_nodes(cell):
    """The finder used on the kit cells gives the labelled nodes on ours."""
    d = ser.dut(cell)
    found = ser.storage_by_topology(ser.devices(d.pex.read_text()))
    assert found == sorted(d.nodes)


@pytest.mark.parametrize("kit,n", [(ser.KIT_FLOP, 4), (ser.KIT_LATCH, 2)])
def test_kit_storage_nodes_exist_in_the_extraction(kit, n):
    d = ser.dut(kit)                      # raises when a net is missing in the extraction
    assert len(d.nodes) == n and all(x.startswith("a_") for x in d.nodes)


def test_keeper_devices_are_the_feedback_stacks(tgff):
    devs = ser.devices(tgff.pex.read_text())
    keep = ser.keeper_devices(devs, tgff.nodes)
    # two latches x (nfet stack + pfet stack) x 2 devices
    assert len(keep) == 8
    by = {d[0]: d for d in devs}
    gates = {by[k][2] for k in keep}
    assert {"M", "MB", "S", "SB"} & gates == {"MB", "SB"}     # fed back from the inverter outputs


def test_injected_charge_matches_the_model(tgff, tmp_path):
    """INTEG of the source current over [td, td + 3 ns] = I_peak (tau_a - tau_b)
    within 1 %; the tail after 3 ns is exp(-15) of the pulse, accounted exactly too."""
    window = 3e-9
    q_model = 20e-15
    ip = ser.ipeak_of(q_model)
    td = tgff.strike_time(1)
    with ser.Session(tgff, TT, tmp_path) as s:
        k = tgff.nodes.index(CI_NODE)
        s.cmd("\n".join([f"alterparam dv={TT.vdd:g}", f"alterparam td={td:.9g}"]
                        + [f"alterparam ip{j}={(ip if j == k else 0):.9g}"
                           for j in range(len(tgff.nodes))]
                        + ["reset", f"save all @istrike{k}[current]",
                           f"tran 1p {td + window + 0.1e-9:.9g} 0 {5e-12:g}"]))
        out = s.cmd(f"meas tran q integ @istrike{k}[current] from={td:.9g} to={td + window:.9g}"
                    "\nprint q")
    m = [re.match(r"\s*q\s*=\s*(\S+)", ln) for ln in out]
    q = float(next(x.group(1) for x in m if x))
    truncated = ser.pulse_charge(ip, window)
    assert truncated / q_model == pytest.approx(1 - 200 / 190 * math.exp(-15), abs=1e-9)
    assert q == pytest.approx(q_model, rel=0.01, abs=0)
    assert q == pytest.approx(truncated, rel=0.01, abs=0)


@pytest.fixture(scope="module")
def ci_case(tgff, tmp_path_factory):
    [c] = ser.qcrit(tgff, TT, tmp_path_factory.mktemp("ser_ci"), nodes=[CI_NODE],
                    phases=(CI_PHASE,), datas=(1,), resolution=COARSE)
    return c


def test_one_node_bisected(ci_case, tgff, tmp_path):
    c = ci_case
    assert c.status == "done" and c.hi / c.lo <= 1 + COARSE
    assert 1e-15 < c.hi < ser.Q_MAX and c.tf is not None and 0 < c.tf < 2e-9
    # the two ends, simulated again: hi flips Q at the next sample, lo does not
    with ser.Session(tgff, TT, tmp_path) as s:
        assert ser._flipped(s.run(c, c.hi), c, tgff, TT.vdd)[0]
        assert not ser._flipped(s.run(c, c.lo), c, tgff, TT.vdd)[0]
    r = ser.case_record(c)
    assert r["flip"] == "1-to-0" and r["qcrit_fC"] <= r["q_pulse_fC"]


def test_halved_keeper_lowers_qcrit(ci_case, tgff, tmp_path):
    [w] = ser.qcrit(tgff, TT, tmp_path, nodes=[CI_NODE], phases=(CI_PHASE,), datas=(1,),
                    resolution=COARSE, keeper_m=0.5)
    assert w.status == "done"
    assert w.hi < ci_case.lo, (w.hi, ci_case.lo)


def test_weaken_touches_only_the_named_devices():
    text = "X1 a b c d nfet w=1\nX2 a b c d nfet w=1\nC1 a b 1f\n"
    assert ser.weaken(text, ["X2"]) == "X1 a b c d nfet w=1\nX2 a b c d nfet w=1 m=0.5\nC1 a b 1f\n"


def test_pulse_charge_formula():
    ip = 1e-4
    assert ser.pulse_charge(ip) == pytest.approx(ip * 190e-12, rel=1e-9, abs=0)
    assert ser.pulse_charge(ip, 10e-12) < ser.pulse_charge(ip, 200e-12) < ser.pulse_charge(ip)


def test_storage_cells_include_drafts():
    names = ser.storage_cells()
    for d in (paths.ROOT / "drafts").glob("*/definition.json"):
        if json.loads(d.read_text()).get("storage_nodes"):
            assert d.parent.name in names


def test_datasheets_show_the_committed_qcrit():
    """Each storage cell's datasheet row holds the weakest record of reports/qcrit.json."""
    data = json.loads(ser.REPORT_JSON.read_text())
    storage = [c for c in paths.all_cells()
               if json.loads((paths.CELLS / c / "definition.json").read_text()).get("storage_nodes")]
    assert storage
    for cell in storage:
        assert cell in data["cells"], f"{cell} missing in {ser.REPORT_JSON}: run make ser"
        text = (paths.CELLS / cell / f"{cell}.md").read_text()
        clk = "CLK" if data["cells"][cell]["function"] == "flop" else "GATE"
        want = []
        for cn in tech.CORNERS:
            recs = [r for r in data["cells"][cell]["corners"][cn] if r["qcrit_fC"] is not None]
            w = min(recs, key=lambda r: r["qcrit_fC"])
            want.append(f"{w['qcrit_fC']:.2f} ({w['node']}, {clk}={w['phase']}, {w['flip']})")
        assert f"| Qcrit, weakest storage node | fC | {' | '.join(want)} |" in text, cell


def test_keep_carries_other_cells_over(tmp_path):
    """--keep: a run of some cells keeps the other cells of the existing
    table, and refuses a table made with other bench settings."""
    old = json.loads(ser.REPORT_JSON.read_text())
    out = tmp_path / "q.json"
    out.write_text(json.dumps(old))
    res = ser.run([], out_json=out, keep=True)          # no cell measured: all carried over
    assert set(res["cells"]) == set(old["cells"])
    assert json.loads(out.read_text())["cells"] == old["cells"]
    bad = dict(old, tau_a_ps=old["tau_a_ps"] * 2)
    out.write_text(json.dumps(bad))
    with pytest.raises(ser.SerError, match="other bench settings"):
        ser.run([], out_json=out, keep=True)


def test_bank_node_flips_only_its_own_bit(tmp_path):
    """A bank's storage node belongs to the bit of its number: struck above
    its Qcrit, L3 of cfgbank8_1 flips Q3 and no other output."""
    d = ser.dut("cfgbank8_1")
    assert d.output("L3") == "Q3" and d.output("LB7") == "Q7"
    [c] = ser.qcrit(d, TT, tmp_path / "q", nodes=["L3"], phases=(0,), datas=(1,),
                    resolution=0.5)
    assert c.status == "done", c
    with ser.Session(d, TT, tmp_path / "s") as s:
        w = s.run(c, c.hi)
    assert ser._flipped(w, c, d, TT.vdd, "Q3")[0]
    assert ser._flipped(w, c, d, TT.vdd)[0]                 # the default output: its bit's
    assert not any(ser._flipped(w, c, d, TT.vdd, q)[0] for _, q in d.bits if q != "Q3")


def test_bank_node_without_a_bit_number_is_an_error():
    d = ser.Dut("bank", "latch", "GATE", paths.ROOT, ["L3"], "test",
                bits=[("D0", "Q0"), ("D1", "Q1")])
    with pytest.raises(ser.SerError, match="L3 names no bit"):
        d.output("L3")
    with pytest.raises(ser.SerError, match="LX names no bit"):
        d.output("LX")


# --------------------------------------------------------------------------
# The clock rule: a cell's stated clock_hold is honoured
# --------------------------------------------------------------------------
def _clock_of_deck(text: str, pin: str) -> tuple[float, float, float, float]:
    """(first rising 50 % point, high time, low time, period) of the deck's
    clock source, read back from its PULSE card."""
    m = re.search(rf"^Vclk {pin} 0 PULSE\(([^)]*)\)", text, re.M)
    assert m, f"no clock source on {pin}"
    v0, v1, td, tr, tf, pw, per = (float(x) for x in m.group(1).split())
    assert v0 == 0 and v1 > 0
    assert (tr, tf) == pytest.approx((fb.RAMP, fb.RAMP), rel=1e-5, abs=0)    # printed to 6 digits
    high = pw + (tr + tf) / 2
    return td + tr / 2, high, per - high, per


# a deck card carries its times to 6 significant digits (1 fs at 1 ns): times
# read back from it, and times computed from them, agree to this relative part
DIGITS = 1e-5


def _stated_clock_hold(cell: str) -> float:
    d = json.loads((paths.CELLS / cell / "definition.json").read_text())
    return d.get("liberty", {}).get("clock_hold_ns", 0.0) * 1e-9


def test_clock_hold_is_honoured_and_other_cells_keep_the_2ns_bench():
    """sdynff_1 states clock_hold_ns = 1.0: its bench keeps the clock high at
    least clock_hold + STRIKE_DELAY (strikes and sample follow that clock);
    dfxtp_1 and tgff_1 state none and keep the flop bench's 2 ns clock exactly."""
    hold = _stated_clock_hold("sdynff_1")
    assert hold == pytest.approx(1.0e-9, rel=DIGITS, abs=0)
    d = ser.dut("sdynff_1")
    assert d.clock_hold == pytest.approx(hold, rel=DIGITS, abs=0)
    rise, high, low, per = _clock_of_deck(ser.deck(d, SS), "CLK")
    assert high >= hold + ser.STRIKE_DELAY - 0.01e-12       # the card's 6 digits: 0.003 ps
    assert high > fb.PERIOD / 2 and low == pytest.approx(fb.PERIOD / 2, rel=DIGITS, abs=0)
    assert per == pytest.approx(d.period, rel=DIGITS, abs=0) and high == pytest.approx(d.high, rel=DIGITS, abs=0)
    # the bench's times are those of this clock: CLK=1 strike inside the high
    # phase, CLK=0 strike after the falling edge, sample at the next rising edge
    e1 = rise + per
    assert d.edge(1) == pytest.approx(e1, rel=DIGITS, abs=0)
    assert d.strike_time(1) == pytest.approx(e1 + ser.STRIKE_DELAY, rel=DIGITS, abs=0)
    assert d.strike_time(1) < e1 + high
    assert d.strike_time(0) == pytest.approx(e1 + high + ser.STRIKE_DELAY, rel=DIGITS, abs=0)
    assert d.sample == pytest.approx(e1 + per, rel=DIGITS, abs=0) and d.tstop > d.sample
    for cell in (ser.KIT_FLOP, "tgff_1"):
        k = ser.dut(cell)
        assert k.clock_hold == 0
        text = ser.deck(k, SS)
        assert fb.clock_source(SS.vdd).replace("Vclk clk 0", "Vclk CLK 0") in text, cell
        rise, high, low, per = _clock_of_deck(text, "CLK")
        assert (high, low, per) == pytest.approx((1e-9, 1e-9, 2e-9), rel=DIGITS, abs=0)
        assert (k.edge(1), k.sample) == pytest.approx((fb.edge(1), fb.edge(2)), rel=DIGITS, abs=0)


def test_clock_rule():
    assert ser.bench_high(0.0) == fb.PERIOD / 2
    assert ser.bench_high(0.5e-9) == fb.PERIOD / 2          # short enough: 2 ns bench
    assert ser.bench_high(1.0e-9) == pytest.approx(1.0e-9 + ser.STRIKE_DELAY, rel=DIGITS, abs=0)
    assert ser.bench_high(2.0e-9) == pytest.approx(2.0e-9 + ser.STRIKE_DELAY, rel=DIGITS, abs=0)
    assert ser.clock_hold_of(ser.KIT_FLOP) == 0 and ser.clock_hold_of("cfgbank8_1") == 0
    assert ser.clock_record(1e-9) == {"clock_hold_ps": 1000.0, "clock_high_ps": 1250.0,
                                      "clock_period_ps": 2250.0}


def test_sdynff_output_settles_while_the_clock_is_held(tmp_path):
    """What clock_hold means, simulated at ss_100C_1v60 (where Q rises about
    1 ns after the edge): without a strike, a 1 written at edge 0 has Q at the
    rail (>= 0.9 vdd) before the clock falls, and Q holds it at the CLK=0
    strike time and at the sample (the state the CLK=0 1-to-0 rows strike).
    With the 2 ns bench (falling edge 1 ns after the rising one) Q was still
    near mid-rail at the falling edge."""
    d = ser.dut("sdynff_1")
    c = ser.Case("QI", 0, 1)
    with ser.Session(d, SS, tmp_path) as s:
        w = s.run(c, 0.0)
    q = w["v(q)"]
    fall0 = d.edge(0) + d.high
    assert fb.value_at(w.t, q, fall0) >= 0.9 * SS.vdd
    assert fb.logic(fb.value_at(w.t, q, d.strike_time(0)), SS.vdd) == 1
    assert not ser._flipped(w, c, d, SS.vdd)[0]


def test_keep_refuses_a_cell_measured_with_another_clock(tmp_path):
    """--keep carries a cell over only when its recorded clock is the one the
    rule gives it now (a record without one was made on the 2 ns bench)."""
    old = json.loads(ser.REPORT_JSON.read_text())
    assert old["cells"]["sdynff_1"]["clock_high_ps"] == 1250.0
    bad = json.loads(json.dumps(old))
    for k in ("clock_hold_ps", "clock_high_ps", "clock_period_ps"):
        del bad["cells"]["sdynff_1"][k]                # as before the rule: 2 ns bench
    out = tmp_path / "q.json"
    out.write_text(json.dumps(bad))
    with pytest.raises(ser.SerError, match="sdynff_1 was measured with the clock"):
        ser.run([], out_json=out, keep=True)
    del bad["cells"]["sdynff_1"]
    for k in ("clock_hold_ps", "clock_high_ps", "clock_period_ps"):
        bad["cells"]["tgff_1"].pop(k, None)            # 2 ns bench: still right for tgff_1
    out.write_text(json.dumps(bad))
    assert "tgff_1" in ser.run([], out_json=out, keep=True)["cells"]
    bad["cells"]["tgff_1"].update(ser.clock_record(1e-9))   # a clock tgff_1 does not get
    out.write_text(json.dumps(bad))
    with pytest.raises(ser.SerError, match="tgff_1 was measured with the clock"):
        ser.run([], out_json=out, keep=True)


def test_committed_report_is_the_writers():
    """reports/qcrit.md is what report() writes from reports/qcrit.json, and its
    bench paragraph states the clock rule and sdynff_1's clock."""
    data = json.loads(ser.REPORT_JSON.read_text())
    text = ser.REPORT_MD.read_text()
    assert ser.report(data) == text
    assert "Clock rule:" in text
    assert "sdynff_1 1 ns, clock 1.25 ns high, 2.25 ns period" in text


def test_run_time_of_carried_over_tables():
    """--keep nests the earlier runs' seconds; the report lists every run."""
    res = {"seconds": {"this run": 873, "earlier": {"this run": 635, "earlier": 3770}},
           "cpus": 8, "jobs": 3}
    assert ser.run_seconds(res["seconds"]) == [873, 635, 3770]
    assert ser.run_time_text(res) == ("873 s on 8 cores, 3 ngspice processes at once for the "
                                      "cells of the last run, earlier cells carried over from "
                                      "runs of 635 s and 3770 s")
    assert ser.run_time_text({"seconds": 40, "cpus": 2}) == "40 s on 2 cores"


# ---------------------------------------------------- the committed figures
def test_strike_source_is_eq2_with_the_stated_time_constants(tgff):
    """tau_a 200 ps and tau_b 10 ps (eq. (2) of the study, as the mission
    states them), in the constants and in every strike source of the deck
    (a deck written with another tau_a injects another charge)."""
    assert (ser.TAU_A, ser.TAU_B) == (200e-12, 10e-12)
    srcs = re.findall(r"^Istrike\d+ \S+ 0 EXP\(0 \{ip\d+\} \{td\} (\S+) \{td\} (\S+)\)",
                      ser.deck(tgff, TT), re.M)
    assert len(srcs) == len(tgff.nodes)
    assert all((float(b), float(a)) == (10e-12, 200e-12) for b, a in srcs), srcs


def _weakest(cell: str, corner: str) -> dict:
    recs = json.loads(ser.REPORT_JSON.read_text())["cells"][cell]["corners"][corner]
    return min((r for r in recs if r["status"] == "done" and r["qcrit_fC"] is not None),
               key=lambda r: r["qcrit_fC"])


def bracket_agrees(committed: dict, lo: float, hi: float, slack: float = 0.02) -> bool:
    """The committed bracket [lo_fC, q_pulse_fC] meets the re-measured one
    [lo, hi] (C), allowing ``slack`` for the coarser bisection's ends."""
    return (committed["lo_fC"] * 1e-15 <= hi * (1 + slack)
            and committed["q_pulse_fC"] * 1e-15 >= lo * (1 - slack))


def test_bracket_rule_just_past():
    rec = {"lo_fC": 10.0, "q_pulse_fC": 10.1}
    assert bracket_agrees(rec, 9.5e-15, 10.4e-15)
    assert bracket_agrees(rec, 10.25e-15, 11.0e-15)          # within the 2 % slack
    assert not bracket_agrees(rec, 10.4e-15, 11.4e-15)        # above it
    assert not bracket_agrees({"lo_fC": 5.0, "q_pulse_fC": 5.05}, 9.5e-15, 10.4e-15)  # halved


_COMMITTED = json.loads(ser.REPORT_JSON.read_text())["cells"]


@pytest.mark.parametrize("corner", [TT.name, SS.name])
@pytest.mark.parametrize("cell", sorted(_COMMITTED))
def test_committed_weakest_node_re_measured(cell, corner, tmp_path):
    """The weakest node of every cell in reports/qcrit.json (and so in
    qcrit.md and the datasheets, which the tests above tie to it), struck
    again at 10 % resolution: its bracket meets the committed one."""
    rec = _weakest(cell, corner)
    [c] = ser.qcrit(ser.dut(cell), tech.CORNERS[corner], tmp_path, nodes=[rec["node"]],
                    phases=(rec["phase"],), datas=(1 if rec["flip"] == "1-to-0" else 0,),
                    resolution=COARSE)
    assert c.status == "done" and ser.case_record(c)["flip"] == rec["flip"]
    assert bracket_agrees(rec, c.lo, c.hi), (rec, c.lo, c.hi)
