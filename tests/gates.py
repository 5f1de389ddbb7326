"""Gate rules the checks share, written once so that each can be tested just
past its limit (tests/test_gates.py)."""
from __future__ import annotations


def within(measured: float, reference: float, tol: float) -> bool:
    """|measured - reference| <= tol x |reference| (a re-check against the
    committed figure: 9 % off passes a 10 % check, 11 % fails)."""
    return abs(measured - reference) <= tol * abs(reference)


def within_abs(measured: float, reference: float, rel: float, abs_: float) -> bool:
    """|measured - reference| <= rel x |reference| + abs_ (a constraint near
    zero: the searches' own resolution is the absolute part)."""
    return abs(measured - reference) <= rel * abs(reference) + abs_
