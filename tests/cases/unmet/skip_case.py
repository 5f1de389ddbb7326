"""A test that skips, run by tests/test_unmet.py in a pytest of its own: the
run must fail, as UNMET.md has no row for it."""
import pytest


def test_that_skips():
    pytest.skip("planted skip")
