"""Every ngspice process of the project starts here.

ngspice is built with OpenMP and its spinit sets two threads per process,
whatever OMP_NUM_THREADS says; with several benches side by side the two
threads of each spin waiting for each other (one flop bench, four copies on
two CPUs: 149 s with two threads each, 7.3 s with one).  So every deck runs
in a folder of its own whose ``.spiceinit`` says ``set num_threads=1`` (read
from the working folder, never from HOME, which CI leaves empty).

``run`` is a batch run (``ngspice -b``), ``popen`` a pipe-mode session.
The time limits here only guard a hang; what bounds a simulation is its step
count, never seconds.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

SPICEINIT = "* iris-weave: one thread per ngspice process (see iris_weave/charz/ngspice.py)\n" \
            "set num_threads=1\n"
HANG_GUARD_S = 7200       # a run longer than this is hung, not slow


def prepare(workdir: Path | str) -> Path:
    """Create the run folder and its ``.spiceinit``; return the folder."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    init = wd / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    return wd


def run(deck: Path | str, workdir: Path | str, args: tuple[str, ...] = ("-b",),
        timeout: float = HANG_GUARD_S) -> subprocess.CompletedProcess:
    """``ngspice -b deck`` in ``workdir`` (prepared), output captured as text."""
    wd = prepare(workdir)
    return subprocess.run(["ngspice", *args, str(deck)], capture_output=True, text=True,
                          cwd=wd, timeout=timeout, stdin=subprocess.DEVNULL)


def popen(deck: Path | str, workdir: Path | str, **kw) -> subprocess.Popen:
    """ngspice in pipe mode (``-p deck``) in ``workdir`` (prepared; no ``-n``, which
    would skip the run folder's .spiceinit)."""
    wd = prepare(workdir)
    return subprocess.Popen(["ngspice", "-p", str(deck)], cwd=wd, **kw)
