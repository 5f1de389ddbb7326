"""Monte Carlo setup margin (iris_weave.charz.montecarlo) on a small sample."""
from __future__ import annotations

import re

import numpy as np
import pytest

from iris_weave import paths
from iris_weave.charz import flopbench as fb, montecarlo as mc
from iris_weave.charz.flopbench import BenchError


@pytest.fixture(scope="module")
def dut():
    return fb.pex_dut("tgff_1")


def test_clopper_pearson():
    assert mc.cp_lower(2995, 2995) > 0.999 > mc.cp_lower(2994, 2994)
    assert mc.cp_lower(0, 10) == 0.0
    assert mc.cp_lower(5, 10) == pytest.approx(0.2224, abs=1e-3)


N_SMALL = 10     # CI sample; `make montecarlo` runs MC_SAMPLES (3000)


def test_small_sample_reproducible(dut, tmp_path):
    kw = dict(batch=5, grid_centre=40e-12, log=lambda m: None)
    a = mc.run_cell(dut, N_SMALL, workdir=tmp_path / "a", **kw)
    b = mc.run_cell(dut, N_SMALL, workdir=tmp_path / "b", **kw)
    assert a["critical"] == b["critical"]
    crit = np.array(a["critical"])
    assert np.all(np.isfinite(crit))
    assert len(set(a["critical"])) > 3              # the samples differ (mismatch is on)
    c = mc.run_cell(dut, N_SMALL, workdir=tmp_path / "c", seed0=5000, **kw)
    assert c["critical"] != a["critical"]
    # the yield curve is monotonic and ends at N_SMALL/N_SMALL
    ks = [x["pass"] for x in a["curve"]]
    assert ks == sorted(ks) and ks[-1] == N_SMALL and ks[0] < N_SMALL


def test_disconnected_clock_is_an_error(dut, tmp_path):
    with pytest.raises(BenchError):
        mc.run_cell(dut, 4, batch=2, grid_centre=40e-12, workdir=tmp_path,
                    log=lambda m: None, clock_to_pin=False)


def test_screened_samples_match_full_bisection(dut, tmp_path):
    """Past the pilot, a screened sample's critical point is exact from the
    screen level up: it equals what full bisection gives for that sample."""
    kw = dict(batch=4, grid_centre=40e-12, log=lambda m: None)
    full = mc.run_cell(dut, 8, workdir=tmp_path / "full", **kw)
    scr = mc.run_cell(dut, 8, workdir=tmp_path / "scr", pilot=4, **kw)
    assert scr["pilot"] == 4 and scr["screen"] is not None
    assert scr["critical"][:4] == full["critical"][:4]
    for f, s in zip(full["critical"][4:], scr["critical"][4:]):
        if f > scr["screen"] + 1e-15:
            assert s == f                      # failed the screen: bisected above it
        else:
            assert s == pytest.approx(scr["screen"], rel=1e-9, abs=0)   # passed: known only to be <= screen
    # rows at and above the screen count every sample and agree with the full run
    for a, b in zip(full["curve"], scr["curve"]):
        if b["tsu"] >= scr["screen"] - 1e-15:
            assert b["n"] == 8 and a["pass"] == b["pass"]
        else:
            assert b["n"] == 4


def report_seeds(text: str) -> list[tuple[str, int, int, int]]:
    """(cell, stated seed base, first seed, last seed) of each run in a report."""
    base = int(re.search(r"Sample i = `setseed (\d+) \+ i`", text).group(1))
    return [(m.group(1), base, int(m.group(3)), int(m.group(4))) for m in re.finditer(
        r"^## (\S+)\n\n- samples: (\d+) \(seeds (\d+)\.\.(\d+)\)", text, re.M)]


def seed_faults(text: str, seed0: int) -> list[str]:
    out = []
    for cell, base, first, last in report_seeds(text):
        if base != seed0 or first != seed0:
            out.append(f"{cell}: report states seeds from {base}/{first}, the code's base is {seed0}")
    return out


def test_report_states_the_codes_seed_base():
    """reports/montecarlo.md was run with the seeds montecarlo.SEED0 gives:
    a changed seed base no longer reproduces the committed runs."""
    text = (paths.ROOT / "reports" / "montecarlo.md").read_text()
    assert report_seeds(text), "no run in reports/montecarlo.md"
    assert seed_faults(text, mc.SEED0) == []
    assert len(seed_faults(text, mc.SEED0 + 1)) == len(report_seeds(text))   # just past


def report_tables(text: str) -> dict[str, tuple[float, list[tuple[float, int, int, float, float]]]]:
    """cell -> (chosen setup ps, rows (setup ps, passing, samples, yield %, bound %))."""
    out = {}
    for sec in re.split(r"^## ", text, flags=re.M)[1:]:
        cell = sec.split("\n", 1)[0].strip()
        m = re.search(r"\*\*chosen setup time: ([\d.]+) ps\*\*", sec)
        rows = [(float(a), int(b), int(c), float(d), float(e)) for a, b, c, d, e in re.findall(
            r"^\| ([\d.]+) \| (\d+) \| (\d+) \| ([\d.]+) % \| ([\d.]+) % \|$", sec, re.M)]
        if m and rows:
            out[cell] = (float(m.group(1)), rows)
    return out


def table_faults(chosen: float, rows) -> list[str]:
    """Every row's yield and 95 % bound recomputed from its counts, and the
    chosen setup the first row that meets the target over every sample."""
    out = []
    n_all = max(r[2] for r in rows)
    for tsu, k, n, y, lb in rows:
        if abs(100 * k / n - y) > 0.005 or abs(100 * mc.cp_lower(k, n) - lb) > 0.0005:
            out.append(f"{tsu} ps: {k}/{n} gives {100 * k / n:.2f} % / "
                       f"{100 * mc.cp_lower(k, n):.3f} %, report {y} % / {lb} %")
    first = next((r[0] for r in rows if r[2] == n_all and mc.meets_target(r[1], r[2])), None)
    if first != chosen:
        out.append(f"chosen {chosen} ps, the first row meeting the target is {first}")
    return out


def test_report_tables_recomputed():
    """reports/montecarlo.md: each row's yield and Clopper-Pearson bound follow
    from its counts, the chosen setup time is the first row meeting the
    target; a row one failure short, or a halved bound, is caught."""
    tables = report_tables((paths.ROOT / "reports" / "montecarlo.md").read_text())
    assert tables
    for cell, (chosen, rows) in tables.items():
        assert table_faults(chosen, rows) == [], cell
        i = next(k for k, r in enumerate(rows) if r[0] == chosen)
        tsu, k, n, y, lb = rows[i]
        short = rows[:i] + [(tsu, k - 1, n, 100 * (k - 1) / n, 100 * mc.cp_lower(k - 1, n))] + rows[i + 1:]
        assert any("chosen" in f for f in table_faults(chosen, short))
        halved = rows[:i] + [(tsu, k, n, y, lb / 2)] + rows[i + 1:]
        assert len(table_faults(chosen, halved)) == 1
