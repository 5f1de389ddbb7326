"""Every ngspice process of the project starts here.

ngspice is built with OpenMP and its spinit sets two threads per process,
whatever OMP_NUM_THREADS says; with several benches side by side the two
threads of each spin waiting for each other (one flop bench, four copies on
two CPUs: 149 s with two threads each, 7.3 s with one).  So every deck runs
in a folder of its own whose ``.spiceinit`` says ``set num_threads=1`` (read
from the working folder, never from HOME, which CI leaves empty).

``run`` is a batch run (``ngspice -b``), ``popen`` a pipe-mode process,
``Session`` one process fed batches of control commands, and ``control``
the same through a pool of sessions by circuit, so that many batches on one
circuit load the models once (a characterisation's constraint rounds were
mostly model loading: 16 processes of about 2.5 s each for one flop).
The time limits here only guard a hang; what bounds a simulation is its step
count, never seconds.
"""
from __future__ import annotations

import atexit
import subprocess
import threading
from pathlib import Path
from typing import Callable

from iris_weave.jobs import HANG_S, slots

SPICEINIT = "* iris-weave: one thread per ngspice process (see iris_weave/charz/ngspice.py)\n" \
            "set num_threads=1\n"


def prepare(workdir: Path | str) -> Path:
    """Create the run folder and its ``.spiceinit``; return the folder."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    init = wd / ".spiceinit"
    if not init.is_file() or init.read_text() != SPICEINIT:
        init.write_text(SPICEINIT)
    return wd


def run(deck: Path | str, workdir: Path | str, args: tuple[str, ...] = ("-b",),
        timeout: float = HANG_S) -> subprocess.CompletedProcess:
    """``ngspice -b deck`` in ``workdir`` (prepared), output captured as text."""
    wd = prepare(workdir)
    return subprocess.run(["ngspice", *args, str(deck)], capture_output=True, text=True,
                          cwd=wd, timeout=timeout, stdin=subprocess.DEVNULL)


def popen(deck: Path | str, workdir: Path | str, **kw) -> subprocess.Popen:
    """ngspice in pipe mode (``-p deck``) in ``workdir`` (prepared; no ``-n``, which
    would skip the run folder's .spiceinit)."""
    wd = prepare(workdir)
    return subprocess.Popen(["ngspice", "-p", str(deck)], cwd=wd, **kw)


# --------------------------------------------------------------------------
# Sessions: one ngspice process per circuit, fed control commands
# --------------------------------------------------------------------------
class NgspiceError(RuntimeError):
    """ngspice ended or could not start; the message names its log."""


class Session:
    """One ngspice process in pipe mode on one circuit: the models (about
    2.5 s of parsing for the kit) load once, then every batch of control
    commands (``alterparam``, ``setseed``, ``reset``, ``tran``, ``wrdata``,
    ``meas``) runs in the same process.  A batch's output is returned as
    text, and appended to ``<workdir>/ngspice.log``."""

    def __init__(self, circuit: str, workdir: Path | str, name: str = "circuit"):
        self.wd = prepare(workdir)
        self.cir = self.wd / f"{name}.cir"
        self.cir.write_text(circuit)
        self.logpath = self.wd / "ngspice.log"
        self._log = open(self.logpath, "w")
        self._n = 0
        self.p = popen(self.cir.name, self.wd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.startup = self.cmd("")          # what loading the circuit printed

    def cmd(self, text: str) -> str:
        """Run ``text`` (commands, one per line); the output up to its end."""
        if self.p.poll() is not None:
            raise NgspiceError(f"ngspice on {self.cir} is not running; log {self.logpath}")
        self._n += 1
        mark = f"IW_END_{self._n}"
        # written from a thread of its own while this one reads: a batch
        # longer than the pipe's buffer would otherwise block on stdin while
        # ngspice blocks on a full stdout
        broken: list[BaseException] = []

        def write():
            try:
                self.p.stdin.write(f"{text}\necho {mark}\n")
                self.p.stdin.flush()
            except (BrokenPipeError, ValueError) as e:
                broken.append(e)

        writer = threading.Thread(target=write, daemon=True)
        writer.start()
        out = []
        for ln in self.p.stdout:
            if ln.strip() == mark:
                break
            out.append(ln)
        else:
            writer.join()
            self._log.writelines(out)
            self._log.flush()
            raise NgspiceError(f"ngspice on {self.cir} ended early; log {self.logpath}")
        writer.join()
        if broken:
            raise NgspiceError(f"ngspice on {self.cir} ended; log {self.logpath}")
        self._log.writelines(out)
        self._log.flush()
        return "".join(out)

    def close(self) -> None:
        if self.p.poll() is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.close()
                self.p.wait(timeout=HANG_S)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.p.kill()
                self.p.wait()
        if self.p.stdout:
            self.p.stdout.close()
        self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class _Pool:
    """Idle sessions by circuit text, so that batches of points on the same
    circuit (a characterisation's rounds, a Monte Carlo's bisection rounds)
    reuse a process whose models are loaded.  At most ``MAX_IDLE`` sessions
    wait, or as many as the run may start at once if more; the one idle
    longest is closed first."""
    MAX_IDLE = 4

    def __init__(self):
        self.lock = threading.Lock()
        self.idle: list[tuple[str, Session]] = []

    def take(self, circuit: str) -> Session | None:
        with self.lock:
            for k, (c, s) in enumerate(self.idle):
                if c == circuit:
                    del self.idle[k]
                    return s
        return None

    def give(self, circuit: str, s: Session) -> None:
        with self.lock:
            self.idle.append((circuit, s))
            cap = max(self.MAX_IDLE, slots())
            old = self.idle[:-cap] if len(self.idle) > cap else []
            del self.idle[:len(old)]
        for _, o in old:
            o.close()

    def close_all(self) -> None:
        with self.lock:
            old, self.idle = self.idle, []
        for _, s in old:
            s.close()


POOL = _Pool()
atexit.register(POOL.close_all)


def split_control(deck: str) -> tuple[str, list[str]]:
    """A batch deck -> (its circuit, the commands of its .control block
    without ``quit``), for ``control``."""
    lines = deck.splitlines()
    try:
        i = next(k for k, ln in enumerate(lines) if ln.strip().lower() == ".control")
        j = next(k for k in range(i + 1, len(lines)) if lines[k].strip().lower() == ".endc")
    except StopIteration:
        raise NgspiceError("deck has no .control ... .endc block") from None
    commands = [ln for ln in lines[i + 1:j] if ln.strip().lower() != "quit"]
    return "\n".join(lines[:i] + lines[j + 1:]) + "\n", commands


def control(circuit: str, commands: list[str], workdir: Path | str,
            failed: Callable[[str], object] | None = None) -> str:
    """Run ``commands`` on ``circuit`` (a deck without a .control block) in a
    pooled session; return what loading printed (on a new session) and what
    the commands printed.  A session whose commands raised, or whose output
    ``failed`` (the caller's test of it) finds wrong, is closed, not pooled.
    Every path in the commands must be absolute: a pooled session's working
    folder is the one it was started in."""
    s = POOL.take(circuit)
    fresh = s is None
    if fresh:
        s = Session(circuit, workdir)
    try:
        out = (s.startup if fresh else "") + s.cmd("\n".join(commands))
    except BaseException:
        s.close()
        raise
    if failed is not None and failed(out):
        s.close()
    else:
        POOL.give(circuit, s)
    return out
