"""What keeps CI within its budget on two CPUs: one thread per ngspice
process, pools sized from the CPU affinity, and time limits that guard a
hang only.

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
  be a positive whole number (0 and "two" refused);
- no outcome by seconds: every ``timeout`` in the package and the tests is
  the one hang guard ``jobs.HANG_S`` (or passes a caller's value on); a
  planted ``timeout=900`` is found.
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


TIMEOUT = re.compile(r"\btimeout\s*(?::\s*\w+\s*)?=\s*([^,)\n]+)")
ALLOWED = {"HANG_S", "timeout"}


def seconds_limits(root: Path) -> list[str]:
    """``file:line value`` of every time limit under ``root`` that is not the hang guard."""
    bad = []
    for p in sorted(root.rglob("*.py")):
        if p.name == Path(__file__).name:
            continue
        for k, ln in enumerate(p.read_text().splitlines(), 1):
            for m in TIMEOUT.finditer(ln):
                if m.group(1).strip() not in ALLOWED:
                    bad.append(f"{p.relative_to(root)}:{k} {m.group(1).strip()}")
    return bad


def test_every_time_limit_is_the_hang_guard():
    assert jobs.HANG_S >= 3600
    assert seconds_limits(paths.ROOT / "iris_weave") == []
    assert seconds_limits(paths.TESTS) == []


def test_a_planted_time_limit_is_found(tmp_path):
    (tmp_path / "a.py").write_text("run(cmd, timeout=900)\ndef f(timeout: float = 60): pass\n"
                                   "run(cmd, timeout=HANG_S)\n")
    assert seconds_limits(tmp_path) == ["a.py:1 900", "a.py:2 60"]


# -------------------------------------------------------------- sessions
RC = f"""* session probe
.lib "{tech.SPICE_LIB}" tt
.param rl=1k
Vdd a 0 PWL(0 0 1n 1.8)
Xn b a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
R1 a b {{rl}}
.end
"""


def _tran(out: Path, rl: str) -> list[str]:
    return [f"alterparam rl={rl}", "reset", "tran 10p 3n", f"wrdata {out} v(b)", "destroy all"]


def test_pooled_session_equals_a_batch_run(tmp_path):
    """The same commands give the same numbers in a batch deck and in a
    reused session (a characterisation's digits must not depend on it)."""
    deck = RC.replace(".end\n", ".control\nset wr_singlescale\n" +
                      "\n".join(_tran(tmp_path / "batch.txt", "2k")) + "\n.endc\n.end\n")
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "deck.cir").write_text(deck)
    r = ngspice.run("deck.cir", tmp_path / "b")
    assert r.returncode == 0, r.stdout + r.stderr
    ngspice.control(RC, ["set wr_singlescale"] + _tran(tmp_path / "first.txt", "5k"), tmp_path / "s")
    ngspice.control(RC, ["set wr_singlescale"] + _tran(tmp_path / "again.txt", "2k"), tmp_path / "s2")
    assert (tmp_path / "again.txt").read_text() == (tmp_path / "batch.txt").read_text()
    assert (tmp_path / "first.txt").read_text() != (tmp_path / "batch.txt").read_text()


def test_long_batch_does_not_block(tmp_path):
    """A batch far larger than a pipe's buffer, printing as much: the
    commands are written while the output is read."""
    line = "x" * 200
    with ngspice.Session(RC, tmp_path) as s:
        out = s.cmd("\n".join(f"echo {k} {line}" for k in range(2000)))
    printed = {ln.strip() for ln in out.splitlines()}
    assert all(f"{k} {line}" in printed for k in range(2000))


def test_a_session_that_dies_is_an_error(tmp_path):
    with ngspice.Session(RC, tmp_path) as s:
        with pytest.raises(ngspice.NgspiceError, match="ended"):
            s.cmd("quit")
