"""Measure CI: `.ci/run` on a clean clone of HEAD, pinned to N CPUs.

    python tests/ci_time.py --cpus 2        (make ci-time CPUS=2)

Clones the committed HEAD into build/ci-time/clone-<N>, runs `bash .ci/run`
there as CI does (CI=true, an empty HOME), pinned with taskset to the last N
CPUs this process may use, with the per-test CPU plugin (tests/cputime.py)
on; then writes the section for N CPUs of reports/ci-time.md: the wall time,
the CPU time of the whole run, pytest's closing line and the wall and CPU
time summed per test file.  A benchmark, not a test: nothing passes or fails
by its seconds.
"""
from __future__ import annotations

import argparse
import datetime
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "ci-time.md"
HEAD = "# CI time\n\nWritten by `make ci-time CPUS=N` (tests/ci_time.py): `.ci/run` on a clean " \
       "clone of the commit named, CI=true, an empty HOME, pinned to N CPUs with taskset. " \
       "CPU time per file is the test workers' own time plus every child they waited " \
       "for (tests/cputime.py), summed over the file's tests; a cell's shared build is " \
       "charged to the first test that asks for it.\n"


def per_file(folder: Path) -> dict[str, dict[str, float]]:
    files: dict[str, dict[str, float]] = defaultdict(lambda: {"tests": 0, "wall": 0.0, "cpu": 0.0})
    for f in sorted(folder.glob("*.jsonl")):
        for ln in f.read_text().splitlines():
            r = json.loads(ln)
            s = files[r["test"].split("::")[0]]
            s["tests"] += 1
            s["wall"] += r["wall"]
            s["cpu"] += r["cpu"]
    return dict(files)


def section(n: int, commit: str, wall: float, cpu: float, summary: str, rc: int,
            files: dict[str, dict[str, float]]) -> str:
    day = datetime.date.today().isoformat()
    L = [f"## {n} CPUs", "",
         f"Commit {commit}, {day}: exit {rc}, `{summary}`; **{wall / 60:.1f} min wall, "
         f"{cpu / 60:.1f} CPU-min**.", "",
         "| test file | tests | wall (summed, s) | CPU (s) | CPU share |",
         "|---|---|---|---|---|"]
    tot = sum(v["cpu"] for v in files.values()) or 1.0
    for name, v in sorted(files.items(), key=lambda kv: -kv[1]["cpu"]):
        L.append(f"| {name} | {v['tests']} | {v['wall']:.0f} | {v['cpu']:.0f} | "
                 f"{100 * v['cpu'] / tot:.1f} % |")
    return "\n".join(L) + "\n"


def write(n: int, text: str) -> None:
    old = REPORT.read_text() if REPORT.is_file() else HEAD
    parts = re.split(r"(?m)^(?=## \d+ CPUs$)", old)
    keep = {int(re.match(r"## (\d+)", p).group(1)): p for p in parts[1:]}
    keep[n] = text
    out = parts[0].rstrip("\n") + "\n\n" + "\n".join(
        keep[k].rstrip("\n") + "\n" for k in sorted(keep))
    tmp = REPORT.with_suffix(".tmp")
    tmp.write_text(out)
    tmp.replace(REPORT)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cpus", type=int, default=2)
    a = ap.parse_args(argv)
    mask = sorted(os.sched_getaffinity(0))
    if not 1 <= a.cpus <= len(mask):
        ap.error(f"--cpus {a.cpus}: this process may use {len(mask)} CPUs")
    use = mask[-a.cpus:]
    work = ROOT / "build" / "ci-time"
    clone, home, times = work / f"clone-{a.cpus}", work / f"home-{a.cpus}", work / f"tests-{a.cpus}"
    for d in (clone, home, times):
        shutil.rmtree(d, ignore_errors=True)
    home.mkdir(parents=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                            capture_output=True, check=True).stdout.strip()
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
    env = {k: v for k, v in os.environ.items() if not k.startswith(("VIRTUAL_ENV", "PYTEST"))}
    env.update(CI="true", HOME=str(home), IRIS_WEAVE_CPUTIME=str(times))
    cmd = ["taskset", "-c", ",".join(map(str, use)), "bash", ".ci/run"]
    print(f"[ci-time] {commit} on CPUs {use}: {' '.join(cmd)} in {clone}", flush=True)
    log = work / f"run-{a.cpus}.log"
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    summary = ""
    done = threading.Event()

    def progress():
        while not done.wait(30):
            n = sum(len(f.read_text().splitlines()) for f in times.glob("*.jsonl"))
            print(f"[ci-time] {time.monotonic() - t0:6.0f} s: {n} tests done", flush=True)

    threading.Thread(target=progress, daemon=True).start()
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=clone, env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
        for ln in p.stdout:
            f.write(ln)
            if re.match(r"^=+ .*(passed|failed|error).* in [\d.]+s", ln):
                summary = ln.strip("= \n")
        rc = p.wait()
    done.set()
    wall = time.monotonic() - t0
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (c1.ru_utime - c0.ru_utime) + (c1.ru_stime - c0.ru_stime)
    print(f"\n[ci-time] exit {rc}, {summary or 'no pytest summary'}; {wall / 60:.1f} min wall, "
          f"{cpu / 60:.1f} CPU-min; log {log}", flush=True)
    write(a.cpus, section(a.cpus, commit, wall, cpu, summary or "no pytest summary", rc,
                          per_file(times)))
    print(f"[ci-time] wrote {REPORT.relative_to(ROOT)}", flush=True)
    return rc


if __name__ == "__main__":
    sys.exit(main())
