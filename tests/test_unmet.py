"""UNMET.md: the one list of what the library does not meet yet, both ways.

Each row of UNMET.md has an id; ``CHECKS`` below measures each id's figure
from the committed files (LEF, Liberty, reports, cell folders) and says
whether it is met.  The test fails:

- when a row is met (it must leave the list), or a row has no check;
- when a draft cell (drafts/<cell>/) has no ``draft-<cell>`` row;
- when a test was skipped and UNMET.md has no ``skip:<test id>`` row
  (conftest.py fails the run; ``unlisted_skips`` is its rule, tested here).

Cases just past each side: a planted draft without a row, a row whose
figure is met (a temporary cells/ folder for a listed draft, a ratio one
step under its goal), a skipped test without a row, and a listed skip.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from iris_weave import paths, tech
from libparse import parse
from unmet import rows, unlisted_skips

ROOT = paths.ROOT
UNMET = ROOT / "UNMET.md"
TT = "tt_025C_1v80"


# ---------------------------------------------------------------- figures
def _macro_size(cell: str) -> tuple[float, float]:
    text = (ROOT / "cells" / cell / f"{cell}.lef").read_text()
    macro = text[text.index(f"MACRO {cell}"):]
    w, h = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro).groups())
    return w, h


def _lef_area(cell: str) -> float:
    w, h = _macro_size(cell)
    return w * h


def _sites(cell: str) -> int:
    return round(_macro_size(cell)[0] / tech.HD_ROW.site)


DFXTP_AREA = 7.36 * 2.72


def _lib(corner: str = TT):
    return parse((ROOT / "lib" / f"iris_weave__{corner}.lib").read_text())


def _kit_pin_cap(cell: str, pin: str) -> float:
    text = (tech.HD / "lib" / f"sky130_fd_sc_hd__{TT}.lib").read_text()
    i = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    j = text.index(f'pin ("{pin}")', i)
    return float(re.search(r"\bcapacitance\s*:\s*([\d.eE+-]+)", text[j:]).group(1))


def _flops_ratio(quantity: str, cell: str) -> float:
    """Ratio to dfxtp_1 of a row of reports/flops.md's tt table."""
    text = (ROOT / "reports" / "flops.md").read_text()
    sec = text[text.index("## tt_025C_1v80"):text.index("## ss_100C_1v60")]
    head = next(ln for ln in sec.splitlines() if ln.startswith("| quantity"))
    cols = [c.strip() for c in head.strip("|").split("|")]
    row = next(ln for ln in sec.splitlines() if ln.startswith(f"| {quantity}"))
    val = [c.strip() for c in row.strip("|").split("|")][cols.index(cell)]
    return float(re.search(r"\(([-\d.]+)x\)", val).group(1))


def _area_ratio(cell: str, alternative: str) -> float:
    for ln in (ROOT / "reports" / "area.md").read_text().splitlines():
        c = [x.strip() for x in ln.strip("|").split("|")]
        if len(c) >= 6 and c[0] == cell and c[3].startswith(alternative):
            return float(c[-1])
    raise KeyError((cell, alternative))


def _in_library(cell: str) -> bool:
    return (ROOT / "cells" / cell / "definition.json").is_file()


def _cell_group(cell: str):
    return _lib().one("cell", cell)


def _has_timing_type(cell: str, kind: str) -> bool:
    return any(t.attrs.get("timing_type") == kind
               for p in _cell_group(cell).sub("pin") for t in p.sub("timing"))


def _bank_constraints_per_bit(cell: str) -> bool:
    tables = []
    for p in _cell_group(cell).sub("pin"):
        for t in p.sub("timing"):
            if t.attrs.get("timing_type", "").startswith(("setup", "hold")):
                tables.append(tuple(tuple(v) for g in t.groups for v in g.complex.get("values", [])))
    return len(set(tables)) > 2          # more than one rising/falling pair of tables


def _flops_in_montecarlo() -> set[str]:
    text = (ROOT / "reports" / "montecarlo.md").read_text()
    return {m.group(1) for m in re.finditer(r"^## (\S+)\n(?:.*\n)*?- \*\*chosen setup time", text, re.M)}


def _rhythm(cell: str) -> bool:
    for ln in (ROOT / "reports" / "density.md").read_text().splitlines():
        c = [x.strip() for x in ln.strip("|").split("|")]
        if c and c[0] == cell:
            return c[-1] == "yes"
    return False


# id -> () -> True when the figure is met
CHECKS = {
    "draft-lut4_1": lambda: _in_library("lut4_1"),
    "draft-rmux8_2": lambda: _in_library("rmux8_2"),
    "draft-sdynbank4_1": lambda: _in_library("sdynbank4_1"),
    "density-tgff_1": lambda: _sites("tgff_1") <= 15,
    "cfglat-area": lambda: _sites("cfglat_1") <= 8,
    "cfglat-writemargin": lambda: "**cfglat_1: passes SPEC.md section 3**"
                                  in (ROOT / "reports" / "writemargin.md").read_text(),
    "density-rhythm": lambda: _rhythm("cfglat_1") and _rhythm("tgff_1"),
    "flop-area": lambda: all(_lef_area(c) <= DFXTP_AREA + 1e-6 for c in ("tgff_1", "c2mff_1", "saff_1"))
                         and _lef_area("sdynff_1") <= 1.6 * DFXTP_AREA + 1e-6,
    "flop-clock-energy": lambda: min(_flops_ratio(q, c) for c in ("tgff_1", "c2mff_1", "saff_1", "sdynff_1")
                                     for q in ("clock energy / cycle, D=0", "clock energy / cycle, D=1")) <= 0.8,
    "flop-tgff-clk": lambda: _flops_ratio("CLK capacitance", "tgff_1") <= 0.9
                             and max(_flops_ratio("clock energy / cycle, D=0", "tgff_1"),
                                     _flops_ratio("clock energy / cycle, D=1", "tgff_1")) <= 1.1,
    "flop-sdynff-dq": lambda: _flops_ratio("D->Q at setup", "sdynff_1") <= 0.6,
    "flop-pdp": lambda: min(_flops_ratio("PDP", c) for c in ("tgff_1", "c2mff_1", "saff_1", "sdynff_1")) <= 0.8,
    "flop-sizing": lambda: "TOTAL NO. OF ITERATIONS REACHED LIMIT" not in (ROOT / "reports" / "sizing.md").read_text()
                           and "not changed" not in (ROOT / "reports" / "sizing.md").read_text(),
    "flop-montecarlo": lambda: {"tgff_1", "c2mff_1", "saff_1", "sdynff_1"} <= _flops_in_montecarlo(),
    "lib-rtbuf-disable": lambda: _has_timing_type("rtbuf_2", "three_state_disable"),
    "lib-sbpass-arcs": lambda: any(p.sub("timing") for p in _cell_group("sbpass_1").sub("pin")),
    "lib-bank-constraints": lambda: _bank_constraints_per_bit("cfgbank8_1"),
    "lib-recheck": lambda: all(k in (ROOT / "tests" / "test_charz_recheck.py").read_text()
                               for k in ("three_state", "min_pulse_width", "rise_power",
                                         "hold_rising", "rise_transition")),
    "fabric-area": lambda: (_area_ratio("rmux4_1", "mux4_1") <= 0.9
                            and _area_ratio("lut2_1", "mux4_1") <= 0.9
                            and _area_ratio("rtbuf_2", "ebufn_2 + inv_1") <= 1.0
                            and _area_ratio("sbpass_1", "two ebufn_1") <= 1.0),
    "bank-area": lambda: _lef_area("cfgbank8_1") / 8 <= 0.45 * 15.0144 + 1e-6,
    "bank-strobe": lambda: float(_cell_group("cfgbank8_1").one("pin", "GATE").attrs["capacitance"]) / 8
                           <= 0.3 * _kit_pin_cap("dlxtp_1", "GATE"),
    "bank-qn": lambda: "QN0" in (ROOT / "cells" / "cfgbank8_1" / "definition.json").read_text()
                       or "Q_N0" in (ROOT / "cells" / "cfgbank8_1" / "definition.json").read_text(),
    "next-ser-yield": lambda: "ser-yield" in (ROOT / "Makefile").read_text(),
    "next-hardened-latch": lambda: any("hardened" in p.read_text().lower()
                                       for p in (ROOT / "cells").glob("*/definition.json")),
    "next-lut6": lambda: _in_library("lut6_1"),
}


def test_every_row_has_a_check_and_is_unmet():
    listed = rows()
    assert listed, "UNMET.md has no rows"
    missing = sorted(k for k in listed if k not in CHECKS
                     and not k.startswith(("skip:", "miss:")))
    assert not missing, f"rows without a check in tests/test_unmet.py: {missing}"
    met = sorted(k for k in listed if k in CHECKS and CHECKS[k]())
    assert not met, f"met, so off UNMET.md: {met}"


def test_every_check_has_a_row():
    assert sorted(set(CHECKS) - set(rows())) == [], "a check whose row left UNMET.md: drop it"


def test_every_draft_is_listed():
    drafts = sorted(p.name for p in paths.DRAFTS.iterdir() if p.is_dir())
    listed = rows()
    assert [d for d in drafts if f"draft-{d}" not in listed] == []


# ------------------------------------------------------------ just past
def test_a_planted_draft_without_a_row_is_found():
    listed = rows()
    drafts = sorted(p.name for p in paths.DRAFTS.iterdir() if p.is_dir()) + ["nokit_cell_1"]
    assert [d for d in drafts if f"draft-{d}" not in listed] == ["nokit_cell_1"]


def test_a_listed_draft_in_the_library_counts_as_met(monkeypatch, tmp_path):
    import test_unmet as me
    (tmp_path / "cells" / "rmux8_2").mkdir(parents=True)
    (tmp_path / "cells" / "rmux8_2" / "definition.json").write_text("{}")
    monkeypatch.setattr(me, "ROOT", tmp_path)
    assert CHECKS["draft-rmux8_2"]() is True
    assert CHECKS["draft-lut4_1"]() is False


def test_a_ratio_under_its_goal_counts_as_met(monkeypatch):
    import test_unmet as me
    monkeypatch.setattr(me, "_flops_ratio", lambda q, c: 0.6 if c == "sdynff_1" else 1.0)
    assert CHECKS["flop-sdynff-dq"]() is True
    monkeypatch.setattr(me, "_flops_ratio", lambda q, c: 0.61 if c == "sdynff_1" else 1.0)
    assert CHECKS["flop-sdynff-dq"]() is False


def test_rows_parse_and_refuse_a_duplicate():
    text = "| id | issue | what | goal | now | where |\n|---|---|---|---|---|---|\n" \
           "| a | 1 | x | y | z | w |\n"
    assert list(rows(text)) == ["a"]
    with pytest.raises(ValueError, match="twice"):
        rows(text + "| a | 1 | x | y | z | w |\n")


def test_skips_must_be_listed():
    listed = rows("| id | issue | what | goal | now | where |\n|---|---|---|---|---|---|\n"
                  "| skip:tests/t.py::a | 12 | x | y | z | w |\n")
    assert unlisted_skips(["tests/t.py::a"], listed) == []
    assert unlisted_skips(["tests/t.py::a", "tests/t.py::b"], listed) == ["tests/t.py::b"]


def test_a_skip_without_a_row_fails_the_run(tmp_path):
    import subprocess
    import sys
    from iris_weave.jobs import HANG_S
    case = ROOT / "tests" / "cases" / "unmet" / "skip_case.py"
    import os
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        "-p", "no:xdist", str(case)], capture_output=True, text=True,
                       cwd=ROOT, timeout=HANG_S, env=env)
    assert "1 skipped" in r.stdout, r.stdout
    assert r.returncode == 1 and "skipped without a row in UNMET.md" in r.stdout, r.stdout


def _run_case(case: Path, unmet_text: str, tmp_path) -> "subprocess.CompletedProcess":
    import os
    import subprocess
    import sys
    from iris_weave.jobs import HANG_S
    u = tmp_path / "UNMET.md"
    u.write_text("| id | issue | what | goal | now | where |\n|---|---|---|---|---|---|\n" + unmet_text)
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    env["IRIS_WEAVE_UNMET"] = str(u)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           "-p", "no:xdist", "-rA", str(case)], capture_output=True, text=True,
                          cwd=ROOT, timeout=HANG_S, env=env)


MISS_CASE = ROOT / "tests" / "cases" / "unmet" / "miss_case.py"
FAILING = "tests/cases/unmet/miss_case.py::test_that_fails"
PASSING = "tests/cases/unmet/miss_case.py::test_that_passes"


def test_a_listed_miss_that_fails_does_not_fail_the_run(tmp_path):
    r = _run_case(MISS_CASE, f"| miss:{FAILING} | 22 | x | y | z | w |\n", tmp_path)
    assert r.returncode == 0 and "1 xfailed" in r.stdout and "1 passed" in r.stdout, r.stdout


def test_a_failing_test_without_a_row_fails_the_run(tmp_path):
    r = _run_case(MISS_CASE, "", tmp_path)
    assert r.returncode == 1 and "1 failed" in r.stdout, r.stdout


def test_a_listed_miss_that_passes_fails_the_run(tmp_path):
    r = _run_case(MISS_CASE, f"| miss:{FAILING} | 22 | x | y | z | w |\n"
                             f"| miss:{PASSING} | 22 | x | y | z | w |\n", tmp_path)
    assert r.returncode == 1 and "take the row off" in r.stdout, r.stdout
