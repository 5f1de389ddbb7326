"""Every gate of the suite, and its cases just past the limit on each side.

A gate is a rule that passes or fails a measured figure.  Each is listed
with where it is applied and where its just-past cases are:

| gate | applied in | just past (fails) / at the limit (passes) |
|---|---|---|
| DRC count 0 (Magic, KLayout; taps, abut, rows) | test_library, flow.CellResult.clean | here: one error in one layout; test_planted_faults, test_signoff_drc: a planted 0.10 um strip / li1 spacing cut fails both decks |
| LVS unique match | test_library | here: no match; test_planted_faults: a removed poly contact, swapped inputs |
| function mismatches 0 (and something checked) | test_library | here: 1 mismatch, -1 (nothing checked) |
| re-check within 10 % (delays, transitions, capacitances) | test_charz_recheck (gates.within) | here: 11 % off fails and 9 % passes, above and below; test_charz_recheck: a halved delay |
| clock pin capacitance within 10 % | test_charz_recheck (gates.within) | here: 11 % off in pF |
| Monte Carlo: 95 % lower bound above 99.9 % | montecarlo.meets_target | here: 2995/2995 passes, 2994/2994 and 2999/3000 (one failure) fail |
| block slack >= 0 | test_block, block.flow.slack_met | here: 0 ps passes, -1 ps fails; test_block: a clock too fast |
| block limits (transition, capacitance, fanout) | test_block | test_block: a 0.05 ns transition limit reports violations |
| block timing spec equal to README | test_block_spec | test_block_spec: period 20 ns, delays 5 %, load 1 fF, ss on nominal RC |
| Liberty spot check digit for digit | test_liberty | test_liberty: one sampled number changed |
| Liberty header is its corner | test_liberty | test_liberty: ss at 25 C or 1.8 V |
| density rhythm (1.45, 12 %, 3 tracks, 0.46 um) | test_density | test_density: 1.46, 12.1 %, 4, 0.465 |
| committed Qcrit re-struck | test_ser (bracket_agrees) | test_ser: a halved bracket, one 2 % above the slack |
| one ngspice thread | test_ci_budget | test_ci_budget: the bare run's 2 threads |
| UNMET.md both ways | test_unmet | test_unmet: an unlisted draft, a met row, an unlisted skip |
| pytest.approx bites on SI values | test_tolerances | test_tolerances: 1.011x at rel 0.01 |
"""
from __future__ import annotations

import pytest

from gates import within
from iris_weave import flow, tech
from iris_weave.block import flow as B
from iris_weave.charz import montecarlo as mc

CORNERS = tuple(tech.FUNCTION_CORNERS)     # the function check's corners (SPEC.md section 1)


def _clean_result(**kw) -> flow.CellResult:
    r = flow.CellResult("x", "procedural", magic_drc={"taps": 0, "abut": 0, "rows": 0},
                        klayout_drc={"taps": 0, "abut": 0, "rows": 0}, lvs_match=True,
                        function={c: 0 for c in CORNERS})
    for k, v in kw.items():
        setattr(r, k, v)
    return r


def test_cell_result_clean_at_zero():
    assert _clean_result().clean


@pytest.mark.parametrize("field, value", [
    ("magic_drc", {"taps": 0, "abut": 0, "rows": 1}),
    ("klayout_drc", {"taps": 1, "abut": 0, "rows": 0}),
    ("lvs_match", False),
    ("xor_equal", ["sky130_fd_sc_hd__dlxtp_1"]),
    ("function", {**{c: 0 for c in tech.FUNCTION_CORNERS}, "tt_025C_1v80": 1}),
    ("function", {**{c: 0 for c in tech.FUNCTION_CORNERS}, "ss_100C_1v60": -1}),
    ("function", {c: 0 for c in tech.CORNERS}),      # five corners of SPEC.md section 1 missing
    ("function", {}),
])
def test_cell_result_one_step_from_clean_fails(field, value):
    assert not _clean_result(**{field: value}).clean


@pytest.mark.parametrize("ratio, ok", [(1.09, True), (0.91, True), (1.0999, True),
                                       (1.11, False), (0.89, False)])
def test_recheck_tolerance_just_past(ratio, ok):
    assert within(0.250 * ratio, 0.250, 0.10) is ok                 # a delay in ns
    assert within(1.794e-3 * ratio, 1.794e-3, 0.10) is ok           # a clock pin in pF


@pytest.mark.parametrize("k, n, ok", [(2995, 2995, True), (2994, 2994, False),
                                      (2999, 3000, False), (3000, 3000, True)])
def test_monte_carlo_bound_just_past(k, n, ok):
    assert mc.meets_target(k, n) is ok


@pytest.mark.parametrize("slack, ok", [(0.0, True), (0.001, True), (-0.001, False), (None, False)])
def test_slack_just_past(slack, ok):
    assert B.slack_met(slack) is ok


@pytest.mark.parametrize("measured,ok", [(0.2 * 1.1 + 0.004 - 1e-6, True), (0.2 * 1.1 + 0.004 + 1e-4, False),
                                         (0.2 * 0.9 - 0.004 + 1e-6, True), (0.2 * 0.9 - 0.004 - 1e-4, False),
                                         (0.0039, True), (0.0041, False)])
def test_constraint_tolerance_just_past(measured, ok):
    """The setup re-check's gate: 10 % of the table value plus 4 ps, each side
    (and around a table value of zero)."""
    from gates import within_abs
    ref = 0.2 if measured > 0.01 else 0.0
    assert within_abs(measured, ref, 0.10, 0.004) is ok
