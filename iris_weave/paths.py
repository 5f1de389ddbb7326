"""Where sources are read from and where generated files go (all under build/)."""
from __future__ import annotations

import fcntl
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
DRAFTS = ROOT / "drafts"
BUILD = ROOT / "build"
TESTS = ROOT / "tests"


def cell_dir(cell: str) -> Path:
    return CELLS / cell


def gds(cell: str) -> Path:
    """Generated layout of one cell: build/gds/<cell>.gds (top cell named <cell>)."""
    return BUILD / "gds" / f"{cell}.gds"


def work(stage: str, cell: str) -> Path:
    """A scratch folder for one stage of one cell, e.g. build/signoff/tgff_1."""
    p = BUILD / stage / cell
    p.mkdir(parents=True, exist_ok=True)
    return p


def all_cells() -> list[str]:
    return sorted(p.name for p in CELLS.iterdir() if p.is_dir() and not p.name.startswith("."))


@contextmanager
def lock(name: str):
    """An exclusive lock across processes (pytest-xdist workers building the
    same cell into the same build folder wait for each other)."""
    d = BUILD / "locks"
    d.mkdir(parents=True, exist_ok=True)
    with open(d / f"{name}.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)
