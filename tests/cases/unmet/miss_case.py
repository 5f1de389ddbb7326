"""Two tests run by tests/test_unmet.py in a pytest of its own, against an
UNMET.md of its own: one fails, one passes (the listed-miss rule of conftest.py)."""


def test_that_fails():
    assert 1 == 2


def test_that_passes():
    assert 1 == 1
