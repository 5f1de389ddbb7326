"""Sizing objective (iris_weave.charz.sizing) on tgff_1's schematic."""
from __future__ import annotations

import numpy as np
import pytest

from iris_weave import paths, tech
from iris_weave.charz import ngspice, sizing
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


REPORT = paths.ROOT / "reports" / "sizing.md"


def report_row(text: str, cell: str) -> dict:
    """PDP now and at the optimum (fJ, as written) and the optimum widths of
    one cell in reports/sizing.md."""
    row = next(ln for ln in text.splitlines() if ln.startswith(f"| {cell} |"))
    c = [x.strip() for x in row.strip("|").split("|")]
    sec = text.split(f"### {cell}\n", 1)[1].split("\n### ", 1)[0]
    opt = {}
    for ln in sec.splitlines():
        f = [x.strip() for x in ln.strip("|").split("|")]
        if len(f) == 5 and f[2] in ("nfet", "pfet"):
            opt[f[0]] = float(f[4])
    return {"now": c[1], "opt": c[2], "change": c[3], "widths": opt}


def row_faults(row: dict, now_fj: float, opt_fj: float) -> list[str]:
    out = []
    for k, v in (("now", now_fj), ("opt", opt_fj)):
        if row[k] != f"{v:.4f}":
            out.append(f"PDP {k}: report {row[k]}, re-measured {v:.4f}")
    change = f"{100 * (opt_fj / now_fj - 1):+.1f} %".replace("+", "+") if now_fj else ""
    if row["change"].replace("+", "") != change.replace("+", ""):
        out.append(f"change: report {row['change']}, re-measured {change}")
    return out


def test_report_row_of_tgff_1_re_measured(sch, tmp_path):
    """reports/sizing.md (make size, hours of simulation) sampled in CI: the
    tgff_1 row's PDP at the current widths and at the reported optimum,
    simulated again by the same objective, equal the report to its 4
    digits, and the change follows; a PDP 0.1 % off in a copy is caught.
    The other flops' rows are written by the same code and not re-simulated."""
    row = report_row(REPORT.read_text(), "tgff_1")
    o = sizing.Objective(sch, tmp_path)
    now = o(sch.start())
    opt = o(np.array([row["widths"][g] for g in sch.groups]))
    assert row_faults(row, now, opt) == []
    bad = dict(row, now=f"{float(row['now']) * 1.001:.4f}")
    assert len(row_faults(bad, now, opt)) >= 1


def test_objective_repeatable_and_bad_sizing_worse(sch, tmp_path):
    x0 = sch.start()
    o = sizing.Objective(sch, tmp_path)
    a, b = o(x0), o(x0)
    assert a == b and a > 0
    # deliberately bad: strong feedback/keeper devices, weak forward path and output
    bad = x0.copy()
    allowed = sch.allowed()
    for i, g in enumerate(sch.groups):
        lo, hi = allowed[i][0], allowed[i][-1]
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


# --------------------------------------------------------------------------
# Modelled widths (tech.modelled_widths, read from the kit) and snapping
# --------------------------------------------------------------------------
def _op_deck(tmp_path, devices: list[tuple[str, float]]) -> tuple[int, str]:
    """ngspice operating point of one device per (model, W) at L = 0.15."""
    lines = ["* widths", f'.lib "{tech.SPICE_LIB}" tt', "Vd d 0 1.8", "Vg g 0 0.9"]
    for i, (m, w) in enumerate(devices):
        b = "0" if tech.DEVICES[m] == "n" else "d"
        lines.append(f"X{i} d g 0 {b} {m} W={w:.4f} L={tech.L_MIN}")
    lines += [".control", "op", ".endc", ".end"]
    sp = tmp_path / "w.sp"
    sp.write_text("\n".join(lines))
    r = ngspice.run(sp, tmp_path)
    return r.returncode, r.stdout + r.stderr


def test_model_bins_read_from_kit():
    for m in tech.DEVICES:
        bins = tech.model_bins(m)
        at = sorted((b for b in bins if b.lmin <= tech.L_MIN <= b.lmax), key=lambda b: b.wmin)
        assert at, m
        # the lowest bin at L = 0.15 starts at the library's minimum width
        assert at[0].wmin == pytest.approx(tech.NFET_MIN_W if tech.DEVICES[m] == "n" else tech.PFET_MIN_W)
        ws = tech.modelled_widths(m, tech.L_MIN, 0.30, 1.0)
        assert 0.40 not in ws and 0.41 not in ws and ws[0] == 0.42 and 1.0 in ws
        assert all(any(b.covers(tech.L_MIN, w) for b in at) for w in ws)


def test_snap_moves_gap_width_to_modelled_width():
    assert tech.snap_width(0.40, (0.42, 0.43, 0.50)) == 0.42
    assert tech.snap_width(0.47, (0.42, 0.43, 0.50)) == 0.50          # inside a gap
    assert tech.snap_width(0.46, (0.42, 0.43, 0.50)) == 0.43          # nearest, either side
    ws = tech.modelled_widths(tech.NFET, tech.L_MIN, 0.30, WN_MAX)
    assert tech.snap_width(0.40, ws) == 0.42                           # below the lowest bin


def test_allowed_widths_within_template_and_bins(sch):
    allowed = sch.allowed()
    for g, a, (lo, hi) in zip(sch.groups, allowed, sch.bounds()):
        assert a == tuple(sorted(a)) and lo - 1e-9 <= a[0] and a[-1] <= hi + 1e-9
        assert all(abs(w / tech.SIZING_GRID - round(w / tech.SIZING_GRID)) < 1e-6 for w in a)
    x = sch.snap(np.full(len(sch.groups), 0.40), allowed)
    assert np.all(x == 0.42)
    # a width the template cannot draw or no bin models is refused before any simulation
    o = sizing.Objective(sch, "/nonexistent")
    bad = sch.start()
    bad[sch.groups.index("XMN1")] = 0.40
    with pytest.raises(BenchError, match="XMN1=0.4000"):
        o.evaluate(bad)


def test_fd_point_lands_on_allowed_width():
    a = (0.42, 0.43, 0.44, 0.50, 0.51)
    assert sizing.fd_point(0.42, a, 0.02) == 0.44
    assert sizing.fd_point(0.44, a, 0.02) == 0.50                    # across the gap, forward
    assert sizing.fd_point(0.51, a, 0.02) == 0.50                    # backward at the top
    with pytest.raises(ValueError):
        sizing.fd_point(0.42, (0.42,))


def test_every_evaluable_width_simulates(tmp_path):
    """Every width the optimiser may evaluate, for every flop's groups, in one
    ngspice run; and the planted 0.40 um nfet does not simulate."""
    want = set()
    for cell in ("tgff_1", "c2mff_1", "sdynff_1", "saff_1"):
        s = sizing.read_cdl(cell)
        for g, a in zip(s.groups, s.allowed()):
            m = next(d.model for d in s.devices if s.group_of[d.name] == g)
            assert {d.l for d in s.devices} == {tech.L_MIN}
            want.update((m, w) for w in a)
            for w in a:
                if w != a[-1]:
                    assert (m, sizing.fd_point(w, a)) in {(m, v) for v in a}
    assert {m for m, _ in want} == set(tech.DEVICES)
    rc, out = _op_deck(tmp_path, sorted(want))
    assert rc == 0 and "could not find a valid modelname" not in out, out[-2000:]
    rc, out = _op_deck(tmp_path, [(tech.NFET, 0.40)])
    assert rc != 0 and "could not find a valid modelname" in out


# --------------------------------------------------------------------------
# Setup bracket: the grid grows where it does not bracket the push-out point
# --------------------------------------------------------------------------
def _fake_flop(tsu_true: float, clkq: float = 300e-12):
    """CLK->Q as a function of setup time: settled above tsu_true + 100 ps,
    pushed out towards tsu_true, no capture below it."""
    def cq(t):
        if t <= tsu_true:
            return np.inf
        return clkq * (1 + 0.5 * np.exp(-(t - tsu_true) / 20e-12))
    return cq


def _run_bracket(tsu: dict, grid, limits=sizing.TSU_LIMITS):
    flops = {v: _fake_flop(t) for v, t in tsu.items()}
    samples = {v: {float(t): flops[v](float(t)) for t in grid} for v in tsu}
    lims = {v: 1.1 * 300e-12 for v in tsu}
    calls = []

    def measure(need):
        calls.append({v: list(ts) for v, ts in need.items()})
        return {v: [flops[v](t) for t in ts] for v, ts in need.items()}

    b = sizing.extend_bracket(samples, lims, measure, step=sizing.TSU_STEP, limits=limits)
    return b, calls, lims


def test_bracket_inside_grid_needs_no_extension():
    b, calls, lims = _run_bracket({0: 100e-12, 1: 50e-12}, sizing.TSU_GRID)
    assert calls == []
    for v in b:
        t0, t1, c0, c1, lim = b[v]
        assert t1 - t0 == pytest.approx(sizing.TSU_STEP, rel=1e-9, abs=0) and c0 > lim >= c1


def test_bracket_extends_down_for_negative_setup():
    # setup far below the first grid point (the first point already passes)
    b, calls, _ = _run_bracket({0: -400e-12, 1: 50e-12}, sizing.TSU_GRID)
    assert calls and all(set(c) == {0} for c in calls)               # only D=0 extended
    assert all(t < sizing.TSU_GRID[0] for c in calls for t in c[0])
    t0, t1, c0, c1, lim = b[0]
    assert t0 < t1 and c0 > lim >= c1
    # the true 10 % point of the fake flop
    t_true = -400e-12 + 20e-12 * np.log(0.5 / 0.1)
    assert t0 <= t_true <= t1


def test_bracket_extends_up_for_long_setup():
    b, calls, _ = _run_bracket({0: 650e-12, 1: 650e-12}, sizing.TSU_GRID)
    assert calls and all(set(c) == {0, 1} for c in calls)            # one run for both
    assert all(t > sizing.TSU_GRID[-1] for c in calls for t in c[0])
    for v in (0, 1):
        t0, t1, c0, c1, lim = b[v]
        assert t0 <= 650e-12 + 20e-12 * np.log(5) <= t1 and t1 <= sizing.TSU_LIMITS[1] + 1e-15


def test_bracket_not_found_within_limits_is_an_error():
    with pytest.raises(sizing.BracketError, match="lower limit"):
        _run_bracket({0: -2e-9, 1: 50e-12}, sizing.TSU_GRID)
    with pytest.raises(sizing.BracketError, match="upper limit"):
        _run_bracket({0: 50e-12, 1: 900e-12}, sizing.TSU_GRID)
