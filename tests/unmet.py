"""UNMET.md read for the tests and for conftest.py's rule on skipped tests."""
from __future__ import annotations

from pathlib import Path

from iris_weave import paths

UNMET = paths.ROOT / "UNMET.md"


def unmet_file():
    """UNMET.md, or the file IRIS_WEAVE_UNMET names (the planted cases of
    tests/test_unmet.py run a pytest of their own against a list of theirs)."""
    import os
    return Path(os.environ["IRIS_WEAVE_UNMET"]) if os.environ.get("IRIS_WEAVE_UNMET") else UNMET


def rows(text: str | None = None) -> dict[str, list[str]]:
    """id -> the row's cells (id, issue, what, goal, measured now, where)."""
    text = unmet_file().read_text() if text is None else text
    out = {}
    for ln in text.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) >= 6 and cells[0] not in ("id", "") and not set(cells[0]) <= set("-"):
            if cells[0] in out:
                raise ValueError(f"UNMET.md: row {cells[0]} twice")
            out[cells[0]] = cells
    return out


def unlisted_skips(skipped: list[str], listed: dict[str, list[str]]) -> list[str]:
    """Skipped test ids that have no ``skip:<id>`` row."""
    return [t for t in skipped if f"skip:{t}" not in listed]




def misses(listed: dict[str, list[str]]) -> set[str]:
    """Test ids listed as a known miss (a row ``miss:<test id>``): the test
    runs; failing, it is reported as expected (xfail) and the run goes on;
    passing, it fails the run, as its row must leave the list."""
    return {k[len("miss:"):] for k in listed if k.startswith("miss:")}
