"""python -m iris_weave.charz [cells...] [--corner C] [--check]

Extracts every cell afresh, characterises it at every corner (ngspice
processes: $IRIS_WEAVE_JOBS or the CPUs this process may use), writes
lib/iris_weave__<corner>.lib and the specify blocks of cells/<cell>/<cell>.v
(from the tt data).  With --out DIR the files go to DIR instead (the
committed ones are left alone; used by the tests to compare).
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from iris_weave import paths, tech
from iris_weave.views import liberty, verilog

from . import characterise as ch

TT = "tt_025C_1v80"


def run(cells: list[str] | None = None, corners: list[str] | None = None,
        out: Path | None = None, from_json: bool = False) -> dict:
    t0 = time.time()
    cells = cells or paths.all_cells()
    corners = corners or list(tech.CORNERS)
    if from_json:     # rewrite the views from the last characterisation's data
        datas = [json.loads((paths.BUILD / "charz" / k / f"{c}.json").read_text())
                 for k in corners for c in cells]
    else:
        datas = ch.characterise_library(cells, corners)
    files = {}
    for c in corners:
        dest = (Path(out) / liberty.lib_path(c).name) if out else None
        # cells not characterised in this run stay as the committed Liberty has them
        files[c] = liberty.write(datas, c, dest, keep_from=liberty.lib_path(c))
    for d in datas:
        if d["corner"] != TT:
            continue
        src = paths.CELLS / d["cell"] / f"{d['cell']}.v"
        if out:
            dst = Path(out) / f"{d['cell']}.v"
            dst.write_text(verilog.render(src.read_text(), d))
        else:
            verilog.write(src, d)
    times = {f"{d['cell']}@{d['corner']}": d["seconds"] for d in datas}
    summary = {"seconds": round(time.time() - t0, 1), "per_cell_corner": times,
               "libs": {c: str(f) for c, f in files.items()}}
    (paths.BUILD / "charz").mkdir(parents=True, exist_ok=True)
    (paths.BUILD / "charz" / "summary.json").write_text(json.dumps(summary, indent=1))
    return summary


def run_leakage(cells: list[str] | None = None, corners: list[str] | None = None) -> dict:
    """Only the leakage states (and the footprint line) of the committed
    Liberty files measured anew: cheap, and equal to what a full
    characterisation writes there; every other entry stays as committed."""
    from concurrent.futures import ThreadPoolExecutor
    cells = cells or paths.all_cells()
    corners = corners or list(tech.CORNERS)
    todo = [(c, k) for k in corners for c in cells]
    with ThreadPoolExecutor(max_workers=len(todo)) as ex:     # bench.slots() bounds ngspice
        res = dict(zip(todo, ex.map(lambda ck: ch.leakage_only(*ck), todo)))
    for k in corners:
        path = liberty.lib_path(k)
        text = path.read_text()
        for c in cells:
            lk, mean = res[(c, k)]
            text = liberty.replace_leakage(text, c, lk, mean)
        tmp = path.with_suffix(".tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return {f"{c}@{k}": {"states": len(v[0]), "mean_nW": v[1]} for (c, k), v in res.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iris_weave.charz")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corner", action="append")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--from-json", action="store_true",
                    help="write the views from build/charz/<corner>/<cell>.json, no simulation")
    ap.add_argument("--leakage", action="store_true",
                    help="measure only the leakage states into the committed Liberty files")
    a = ap.parse_args(argv)
    if a.leakage:
        print(json.dumps(run_leakage(a.cells or None, a.corner), indent=1))
        return 0
    s = run(a.cells or None, a.corner, a.out, a.from_json)
    print(json.dumps(s, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
