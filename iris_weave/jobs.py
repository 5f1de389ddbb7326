"""How many processes a run may start: the CPUs this process may use.

``os.cpu_count()`` is the machine's count; under an affinity mask (a CI
runner pinned to two CPUs of eight, ``taskset``) it would start four times
too many.  Every pool of the project is sized from here.
"""
from __future__ import annotations

import os

# A subprocess that runs longer than this is hung, not slow: every tool run's
# time limit is this one guard, far above any honest run on a loaded two-CPU
# machine.  No outcome is decided by seconds: simulations are bounded by
# their step, iteration and sample counts.
HANG_S = 7200


def cpus() -> int:
    """CPUs in this process's affinity mask (at least 1)."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:          # no affinity call on this platform
        return max(1, os.cpu_count() or 1)


def slots() -> int:
    """Simulator processes at once: $IRIS_WEAVE_JOBS (a positive integer) or cpus()."""
    v = os.environ.get("IRIS_WEAVE_JOBS", "").strip()
    if not v:
        return cpus()
    if not v.isdigit() or int(v) < 1:
        raise ValueError(f"IRIS_WEAVE_JOBS={v!r}: a positive whole number of processes")
    return int(v)
