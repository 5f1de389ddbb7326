"""CLI: python -m iris_weave.signoff <check> <cell> [--gds PATH] [--cdl PATH]

checks:
  arrays       write the taps and abutment test layouts
  magic-drc    Magic drc(full) on the cell between taps and on the abutment array
  klayout-drc  kit KLayout deck on the same two layouts
  extract      LVS and C netlists (build/signoff/<cell>/<cell>.{lvs,pex}.spice)
  lvs          extract + netgen against --cdl
  xor          XOR against kit cells of the same size
  all          everything above
Exit status 0 only if every check run passed.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .. import paths
from . import arrays, klayout_drc, magic_drc, xor
from . import extract as ex
from . import lvs as lv
from ._common import SignoffError, kit_cell_gds

CHECKS = ("arrays", "magic-drc", "klayout-drc", "extract", "lvs", "xor", "all")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iris_weave.signoff", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("check", choices=CHECKS)
    ap.add_argument("cell")
    ap.add_argument("--gds", type=Path, help="cell GDS (default build/gds/<cell>.gds)")
    ap.add_argument("--cdl", type=Path, help="hand-written X-card CDL (for lvs)")
    ap.add_argument("--kit", action="store_true",
                    help="take the cell from the kit GDS (reference measurements)")
    ap.add_argument("--work", help="work folder name under build/signoff (default: the cell)")
    ap.add_argument("--ports", help="port order for extraction, space separated")
    a = ap.parse_args(argv)
    cell = a.cell
    wn = a.work or cell
    try:
        wd = paths.work("signoff", wn)
        gds = kit_cell_gds(cell, wd / f"{cell}.kit.gds") if a.kit else (a.gds or paths.gds(cell))
        todo = CHECKS[:-1] if a.check == "all" else (a.check,)
        ok = True
        layouts = None
        if any(c in todo for c in ("arrays", "magic-drc", "klayout-drc")):
            layouts = [make(gds, cell, out=wd / "arrays" / f"{cell}__{kind}.gds")
                       for kind, make in arrays.LAYOUTS]
            for t in layouts:
                print(f"layout {t.top}: {t.gds}")
        if "magic-drc" in todo:
            for t in layouts:
                n, errs = magic_drc.drc(t.gds, t.top, workname=wn)
                print(f"magic-drc {t.top}: {n} errors")
                for e in errs:
                    print(f"  {e}")
                ok &= n == 0
        if "klayout-drc" in todo:
            for t in layouts:
                n, per = klayout_drc.drc(t.gds, t.top, workname=wn)
                print(f"klayout-drc {t.top}: {n} errors {per or ''}")
                ok &= n == 0
        if "extract" in todo or "lvs" in todo:
            r = ex.extract(gds, cell, ports=a.ports.split() if a.ports else None,
                           workname=wn)
            print(f"extract: {r.lvs}\n         {r.pex}\n  ports {' '.join(r.ports)}")
        if "lvs" in todo:
            if not a.cdl:
                if a.check == "lvs":
                    raise SignoffError("lvs needs --cdl PATH")
                print("lvs: NOT RUN (no --cdl): counts as a failure")
                ok = False
            else:
                res = lv.lvs(r.lvs, a.cdl, cell, workname=wn)
                print(f"lvs: {'MATCH' if res else 'FAIL'} ({res.reason}) report {res.report}")
                ok &= bool(res)
        if "xor" in todo:
            eq = xor.xor_kit(gds, cell, workname=wn)
            print(f"xor: equal kit cells: {eq or 'none'}")
            ok &= not eq
    except SignoffError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
