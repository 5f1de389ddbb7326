"""The console script pyproject.toml declares is installed and runs."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from iris_weave.jobs import HANG_S


def test_iris_weave_console_script_runs():
    exe = Path(sys.executable).parent / "iris-weave"
    assert exe.is_file(), f"{exe}: the console script is not installed (make venv)"
    r = subprocess.run([str(exe), "--help"], capture_output=True, text=True, timeout=HANG_S)
    assert r.returncode == 0 and "library" in r.stdout, r.stdout + r.stderr


def test_iris_weave_console_script_refuses_an_unknown_command():
    exe = Path(sys.executable).parent / "iris-weave"
    r = subprocess.run([str(exe), "nokit"], capture_output=True, text=True, timeout=HANG_S)
    assert r.returncode == 2 and "invalid choice" in r.stderr
