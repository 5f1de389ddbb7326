"""One thread per ngspice process, and pools sized from the CPU affinity.

ngspice's spinit starts two OpenMP threads per process whatever
OMP_NUM_THREADS says; on a loaded two-CPU machine the spinning pairs cost
twenty times the work.  Every deck of the project runs through
``iris_weave.charz.ngspice``, whose run folder carries ``set num_threads=1``.

Gates and their cases:
- thread count of a deck run the project's way: 1 passes; the same deck run
  without the run folder's .spiceinit reads 2 and ``one_thread`` refuses it;
- nothing else starts ngspice: a module with its own ``subprocess`` call to
  ngspice is found (a planted one in a copy of the source must be reported);
- pools: ``jobs.cpus()`` follows the affinity mask, ``IRIS_WEAVE_JOBS`` must
  be a positive whole number (0 and "two" refused).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from iris_weave import jobs, paths, tech
from iris_weave.charz import ngspice

PROBE = paths.TESTS / "cases" / "ngspice" / "threads_probe.sh"
# a transient on one model card: device evaluation opens the OpenMP pool
DECK = f"""* thread probe
.lib "{tech.SPICE_LIB}" tt
Vdd a 0 1.8
Xn b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 a b 1k
.control
tran 1n 20n
shell sh threads_probe.sh
quit
.endc
.end
"""


def threads(out: str) -> int:
    m = re.search(r"Threads:\s*(\d+)", out)
    if not m:
        raise AssertionError(f"the probe printed no thread count:\n{out[-500:]}")
    return int(m.group(1))


def one_thread(out: str) -> None:
    n = threads(out)
    assert n == 1, f"ngspice ran {n} threads"


def _folder(tmp: Path) -> Path:
    tmp.mkdir(parents=True, exist_ok=True)
    shutil.copy(PROBE, tmp / PROBE.name)
    (tmp / "probe.cir").write_text(DECK)
    return tmp


def test_batch_run_uses_one_thread(tmp_path):
    wd = _folder(tmp_path / "run")
    r = ngspice.run("probe.cir", wd)
    assert r.returncode == 0, r.stdout + r.stderr
    one_thread(r.stdout + r.stderr)


def test_pipe_session_uses_one_thread(tmp_path):
    wd = _folder(tmp_path / "pipe")
    p = ngspice.popen("probe.cir", wd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                      stderr=subprocess.STDOUT, text=True)
    out, _ = p.communicate("tran 1n 20n\nshell sh threads_probe.sh\nquit\n", timeout=600)
    one_thread(out)


def test_without_spiceinit_two_threads_are_caught(tmp_path):
    """The just-past case: the same deck without the run folder's .spiceinit
    (and an empty HOME, as in CI) runs ngspice's default of two threads."""
    wd = _folder(tmp_path / "bare")
    home = tmp_path / "home"
    home.mkdir()
    r = subprocess.run(["ngspice", "-b", "probe.cir"], cwd=wd, capture_output=True, text=True,
                       env=dict(os.environ, HOME=str(home), OMP_NUM_THREADS="1"), timeout=600)
    assert threads(r.stdout + r.stderr) == 2
    with pytest.raises(AssertionError, match="2 threads"):
        one_thread(r.stdout + r.stderr)


STARTS_NGSPICE = re.compile(r"""\[\s*["']ngspice["']""")


def ngspice_starters(root: Path) -> list[str]:
    """Python files under ``root`` other than the runner that start ngspice themselves."""
    return sorted(str(p.relative_to(root)) for p in root.rglob("*.py")
                  if p.name != "ngspice.py" and p.name != Path(__file__).name
                  and STARTS_NGSPICE.search(p.read_text()))


def test_nothing_else_starts_ngspice():
    assert ngspice_starters(paths.ROOT / "iris_weave") == []
    assert ngspice_starters(paths.TESTS) == []


def test_a_planted_starter_is_found(tmp_path):
    tree = tmp_path / "iris_weave"
    shutil.copytree(paths.ROOT / "iris_weave", tree, ignore=shutil.ignore_patterns("__pycache__"))
    bad = tree / "charz" / "rogue.py"
    bad.write_text('import subprocess\nsubprocess.run(["ngspice", "-b", "x.cir"])\n')
    assert ngspice_starters(tree) == ["charz/rogue.py"]


def test_cpus_follow_the_affinity_mask():
    mask = os.sched_getaffinity(0)
    assert jobs.cpus() == len(mask)
    if len(mask) > 1:
        one = {min(mask)}
        os.sched_setaffinity(0, one)
        try:
            assert jobs.cpus() == 1
        finally:
            os.sched_setaffinity(0, mask)


@pytest.mark.parametrize("value, expect", [("3", 3), ("1", 1), ("0", None), ("two", None),
                                           ("-2", None)])
def test_jobs_variable(monkeypatch, value, expect):
    monkeypatch.setenv("IRIS_WEAVE_JOBS", value)
    if expect is None:
        with pytest.raises(ValueError, match="IRIS_WEAVE_JOBS"):
            jobs.slots()
    else:
        assert jobs.slots() == expect
