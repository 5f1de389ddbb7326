"""pytest plugin: wall and CPU time of every test (setup, call, teardown).

Loaded by conftest.py when IRIS_WEAVE_CPUTIME names a folder; each worker
appends one JSON line per test to ``<folder>/<worker>.jsonl``.  CPU time is
the worker's own user+system time plus that of every child it ran in the
test (ngspice, magic, netgen, klayout, openroad ...), waited for or still
running (a pooled ngspice session), so a test that starts simulations in a
thread pool is charged for all of them.
``tests/ci_time.py`` sums the lines per file into reports/ci-time.md.
"""
from __future__ import annotations

import json
import os
import resource
import time
from pathlib import Path

import pytest


_TICK = os.sysconf("SC_CLK_TCK")


def _live_children() -> float:
    """CPU seconds of this process's children that are still running (pooled
    ngspice sessions outlive the test that started them; a child's time
    enters RUSAGE_CHILDREN only once it is waited for)."""
    total = 0.0
    for task in Path("/proc/self/task").iterdir():
        try:
            kids = (task / "children").read_text().split()
        except OSError:
            continue
        for pid in kids:
            try:
                f = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
            except OSError:
                continue
            total += (int(f[11]) + int(f[12])) / _TICK     # utime, stime
    return total


def _cpu() -> float:
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime + _live_children()


class CpuTime:
    def __init__(self, folder: str):
        self.out = Path(folder)
        self.out.mkdir(parents=True, exist_ok=True)
        worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
        self.file = self.out / f"{worker}.jsonl"

    @pytest.hookimpl(hookwrapper=True)
    def pytest_runtest_protocol(self, item, nextitem):
        w0, c0 = time.monotonic(), _cpu()
        yield
        rec = {"test": item.nodeid, "wall": round(time.monotonic() - w0, 3),
               "cpu": round(_cpu() - c0, 3)}
        with open(self.file, "a") as f:
            f.write(json.dumps(rec) + "\n")
