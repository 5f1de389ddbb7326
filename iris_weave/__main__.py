"""python -m iris_weave <command>: the library's stages from the command line."""
from __future__ import annotations

import argparse
import sys

from . import paths


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="iris_weave")
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("layout", help="generate build/gds/<cell>.gds")
    p.add_argument("cells", nargs="*")
    p = sub.add_parser("library", help="layout, sign-off and function check of every cell")
    p.add_argument("cells", nargs="*")
    p.add_argument("-j", "--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    from . import cells, flow
    names = a.cells or paths.all_cells()
    if a.cmd == "layout":
        for n in names:
            print(flow.build_layout(cells.load(n)))
        return 0
    results = flow.run_library(names, a.jobs)
    bad = [r.cell for r in results if not r.clean]
    if bad:
        print(f"[library] not clean: {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
