"""Shared fixtures: each library cell is rebuilt and signed off once per test worker."""
from __future__ import annotations

import os

# ngspice processes per test worker: the workers share the CPUs this run may
# use (its affinity, not the machine's count), set before
# iris_weave.charz.bench sizes its process pool on import
if os.environ.get("PYTEST_XDIST_WORKER_COUNT") and not os.environ.get("IRIS_WEAVE_JOBS"):
    from iris_weave.jobs import cpus
    _workers = int(os.environ["PYTEST_XDIST_WORKER_COUNT"])
    os.environ["IRIS_WEAVE_JOBS"] = str(max(1, -(-cpus() // _workers)))

import pytest

from iris_weave import flow, paths

_RESULTS: dict[str, flow.CellResult] = {}
CELLS = paths.all_cells()


def cell_result(name: str) -> flow.CellResult:
    """Layout, DRC, LVS, extraction, XOR and function check of one cell (cached per worker)."""
    if name not in _RESULTS:
        _RESULTS[name] = flow.run_cell(name)
    return _RESULTS[name]


def pytest_configure(config):
    # per-test wall and CPU time for tests/ci_time.py (make ci-time)
    if os.environ.get("IRIS_WEAVE_CPUTIME"):
        from cputime import CpuTime
        config.pluginmanager.register(CpuTime(os.environ["IRIS_WEAVE_CPUTIME"]), "iris_weave_cputime")


def pytest_collection_modifyitems(items):
    # keep every test of one cell on one xdist worker, so the cell is built once
    for item in items:
        cs = getattr(item, "callspec", None)
        if cs and "cell" in cs.params and item.module.__name__.endswith("test_library"):
            item.add_marker(pytest.mark.xdist_group(cs.params["cell"]))


# A test UNMET.md lists as a known miss (a row "miss:<test id>") runs as any
# other: a failure is reported as expected (xfail), a pass fails the run.
_MISSES: set | None = None


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    global _MISSES
    outcome = yield
    rep = outcome.get_result()
    if rep.when != "call":
        return
    if _MISSES is None:
        from unmet import misses, rows
        _MISSES = misses(rows())
    if item.nodeid not in _MISSES:
        return
    if rep.failed:
        rep.outcome = "skipped"
        rep.wasxfail = "a known miss, listed in UNMET.md"
    elif rep.passed:
        rep.outcome = "failed"
        rep.longrepr = (f"{item.nodeid} passed but UNMET.md lists it as a miss "
                        f"(row miss:{item.nodeid}): take the row off")


# Nothing may be skipped unless UNMET.md lists it (a row "skip:<test id>"):
# the run fails on any other skip.
_SKIPPED: list[str] = []


def pytest_runtest_logreport(report):
    if report.skipped and not hasattr(report, "wasxfail"):
        _SKIPPED.append(report.nodeid)


def pytest_sessionfinish(session, exitstatus):
    if os.environ.get("PYTEST_XDIST_WORKER"):
        return                       # the controller sees every worker's reports
    from unmet import rows, unlisted_skips
    bad = unlisted_skips(sorted(set(_SKIPPED)), rows())
    if bad:
        print("\nskipped without a row in UNMET.md:\n  " + "\n  ".join(bad))
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
