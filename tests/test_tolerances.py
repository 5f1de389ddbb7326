"""pytest.approx on quantities in SI units bites only with abs= set.

pytest's default absolute tolerance is 1e-12: on a charge of 2e-14 C or a
capacitance of 2e-15 F it accepts anything within a picocoulomb or a
picofarad, so ``9.48e-15 == pytest.approx(20e-15, rel=0.01)`` holds.  Every
such comparison in the suite gives ``abs=`` (0 where the relative tolerance
is the one meant).

Gates and their cases: the trap itself (the damaged strike charge passes
without abs= and fails with abs=0; 1.009x passes and 1.011x fails at rel
0.01); the scan of the test sources finds no approx of a literal below
1e-10 without abs=, and finds a planted one.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from iris_weave import paths


def test_default_absolute_tolerance_is_the_trap():
    assert 9.48e-15 == pytest.approx(20e-15, rel=0.01)            # what abs= prevents
    assert 9.48e-15 != pytest.approx(20e-15, rel=0.01, abs=0)
    assert 20e-15 * 1.009 == pytest.approx(20e-15, rel=0.01, abs=0)
    assert 20e-15 * 1.011 != pytest.approx(20e-15, rel=0.01, abs=0)


SMALL = re.compile(r"\d(?:\.\d*)?e-(1\d|[2-9]\d)\b")


def loose_approx(root: Path) -> list[str]:
    """``file:line`` of every pytest.approx call on one line whose arguments
    hold a literal below 1e-10 and give no abs=."""
    out = []
    for p in sorted(root.glob("*.py")):
        if p.name == Path(__file__).name:
            continue
        for k, ln in enumerate(p.read_text().splitlines(), 1):
            for m in re.finditer(r"approx\((.*)", ln):
                args = m.group(1)
                if SMALL.search(args) and "abs=" not in args:
                    out.append(f"{p.name}:{k}")
    return out


def test_no_loose_approx_in_the_suite():
    assert loose_approx(paths.TESTS) == []


def test_a_loose_approx_is_found(tmp_path):
    (tmp_path / "t.py").write_text("assert c == pytest.approx(2e-15, rel=0.01)\n"
                                   "assert c == pytest.approx(2e-15, rel=0.01, abs=0)\n"
                                   "assert t == pytest.approx(2.5, rel=0.01)\n")
    assert loose_approx(tmp_path) == ["t.py:1"]
