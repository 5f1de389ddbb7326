"""Placement for the dense path: the column order of a cell from its CDL.

    python -m iris_weave.layout.dense_place <cell> [--sites N] [--tries K] [--write]

Every transistor pair (an nfet and a pfet on one gate net) or lone
transistor becomes a gate column; a search over the order of the columns
and the orientation of every transistor keeps the orders whose diffusion is
shared wherever neighbours meet on one net, at most ``--sites`` wide, and
ranks them by wire length (the span of every net's terminals).  The best
``--tries`` are handed to the router of :mod:`.dense`; the first that routes
without conflict is printed (and with ``--write`` stored as the columns of
the cell's layout.json).  The hand-written CDL is the only input: the
placement never reads a layout.
"""
from __future__ import annotations

import argparse
import itertools
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import cells as cellsrc
from .. import tech
from ..tech import HD_ROW as T
from . import dense
from .procedural import LayoutSourceError

POWER = ("VGND", "VPWR")


@dataclass(frozen=True)
class Fet:
    name: str
    kind: str          # "n" | "p"
    d: str
    g: str
    s: str


def read_fets(cdl: Path, cell: str) -> list[Fet]:
    text = Path(cdl).read_text()
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\b.*?^\.ENDS", text, re.M | re.S | re.I)
    if not m:
        raise LayoutSourceError(f"{cdl}: no .SUBCKT {cell}")
    out = []
    for ln in m.group(0).splitlines():
        t = ln.split()
        if not t or not t[0][0] in "XxMm":
            continue
        model = t[5]
        if model not in tech.DEVICES:
            raise LayoutSourceError(f"{cdl}: {t[0]}: unknown device {model}")
        out.append(Fet(t[0], tech.DEVICES[model], t[1], t[2], t[3]))
    return out


def columns_of(fets: list[Fet]) -> list[list[tuple[Fet | None, Fet | None]]]:
    """Every pairing of nfets with pfets of the same gate net (the rest alone)."""
    by_gate: dict[str, tuple[list[Fet], list[Fet]]] = {}
    for f in fets:
        by_gate.setdefault(f.g, ([], []))[0 if f.kind == "n" else 1].append(f)
    per_gate = []
    for g, (ns, ps) in sorted(by_gate.items()):
        opts = []
        k = min(len(ns), len(ps))
        for perm in itertools.permutations(ps, k):
            cols = [(n, p) for n, p in zip(ns[:k], perm)]
            cols += [(n, None) for n in ns[k:]] + [(None, p) for p in ps if p not in perm]
            opts.append(cols)
        per_gate.append(opts[:2])       # two pairings per gate are plenty
    return [sum(c, []) for c in itertools.product(*per_gate)]


def _ends(f: Fet | None, flip: bool):
    if f is None:
        return None, None
    return (f.s, f.d) if not flip else (f.d, f.s)


def orders(cols, max_width: float):
    """Column orders and orientations within max_width: yields the layout
    source's column list and its width."""
    n = len(cols)

    def rec(used, x_end, seq):
        if len(used) == n:
            yield list(seq), x_end
            return
        for i in range(n):
            if i in used:
                continue
            ncol, pcol = cols[i]
            for fn in ((False, True) if ncol else (False,)):
                for fp in ((False, True) if pcol else (False,)):
                    nl, nr = _ends(ncol, fn)
                    pl, pr = _ends(pcol, fp)
                    if not seq:
                        c0 = [nl, pl]
                        s2 = [c0, [ncol.g if ncol else None, pcol.g if pcol else None], [nr, pr]]
                    else:
                        last = seq[-1]
                        merged = []
                        ok = True
                        for prev, new in ((last[0], nl), (last[1], pl)):
                            if prev is None or new is None:
                                merged.append(prev if new is None else new if prev is None else None)
                            elif prev == new:
                                merged.append(prev)
                            else:
                                ok = False
                        if ok:
                            s2 = seq[:-1] + [merged, [ncol.g if ncol else None,
                                                       pcol.g if pcol else None], [nr, pr]]
                        else:   # a break: a column with nothing between the two diffusions
                            s2 = seq + [[None, None], [nl, pl],
                                        [ncol.g if ncol else None, pcol.g if pcol else None], [nr, pr]]
                    w = _width(s2)
                    if w > max_width + 1e-9:
                        continue
                    yield from rec(used | {i}, w, s2)

    yield from rec(frozenset(), 0.0, [])


def _finish(seq: list, fets: list[Fet]) -> list:
    """Uncontacted shared diffusion where the net is a stack node (two
    transistors and nothing else on it)."""
    deg: dict[str, int] = {}
    for f in fets:
        for v in (f.d, f.s):
            deg[v] = deg.get(v, 0) + 1
        deg[f.g] = deg.get(f.g, 0) + 10
    out = []
    for i, c in enumerate(seq):
        if i % 2 == 0:
            c = [("-" if v not in POWER and v is not None and deg.get(v) == 2
                  and 0 < i < len(seq) - 1 and seq[i - 1][k] is not None and seq[i + 1][k] is not None
                  else v) for k, v in enumerate(c)]
        out.append(list(c))
    return out


def _width(seq) -> float:
    cols = dense.columns_of(seq)
    dense._place(cols)
    return cols[-1].x + 2 * dense.EDGE


def hpwl(seq) -> float:
    cols = dense.columns_of(seq)
    dense._place(cols)
    span: dict[str, list[float]] = {}
    for c in cols:
        for v in (c.n, c.p):
            if v and v not in POWER and v != "-":
                span.setdefault(v, []).append(c.x)
    return sum(max(v) - min(v) for v in span.values())


def _try(args):
    cell_name, pins, wn, wp, sites, k, wl, seq, restarts = args
    cols = dense.columns_of(seq)
    src = dense.Source(cell_name, wn, wp, cols, dense.fit(cols, sites, cell_name))
    try:
        g = dense.Grid(src, pins)
        rt = dense.Router(g)
        rt.run(passes=60, restarts=restarts)
    except LayoutSourceError as e:
        return k, wl, seq, None, str(e)
    m1 = sum(1 for used in rt.route.values() for r in used if g.res[r].layer == "met1")
    return k, wl, seq, m1, f"routed (try {rt.passes[0]}, {rt.passes[1]} passes), {m1} met1 shapes"


def search(cell: cellsrc.Cell, sites: int, tries: int, jobs: int = 1, restarts: int = 4,
           log=print) -> tuple[list, int] | None:
    """The placements within ``sites``, best wire length first; returns the
    routable one with the fewest met1 shapes among the first ``tries``."""
    from concurrent.futures import ProcessPoolExecutor
    fets = read_fets(cell.cdl, cell.name)
    src0 = json.loads(cell.layout_source.read_text()) if cell.layout_source.exists() else {}
    wn, wp = src0.get("wn", dense.WN_MAX), src0.get("wp", dense.WP_MAX)
    maxw = sites * T.site
    found = {}
    for cols in columns_of(fets):
        for seq, w in orders(cols, maxw):
            seq = _finish(seq, fets)
            key = json.dumps(seq)
            rev = json.dumps([list(c) for c in reversed(seq)])
            if key in found or rev in found:
                continue
            found[key] = (hpwl(seq), seq)
    ranked = sorted(found.values(), key=lambda t: (t[0], json.dumps(t[1])))
    log(f"{cell.name}: {len(ranked)} orders fit {sites} sites; routing the best {tries}")
    args = [(cell.name, list(cell.pins), wn, wp, sites, k, wl, seq, restarts)
            for k, (wl, seq) in enumerate(ranked[:tries])]
    best = None
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        for k, wl, seq, m1, msg in ex.map(_try, args):
            log(f"  order {k}: wire length {wl:.2f}: {msg}")
            if m1 is not None and (best is None or m1 < best[1]):
                best = (seq, m1)
    return best


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--sites", type=int, required=True)
    ap.add_argument("--tries", type=int, default=20)
    ap.add_argument("--write", action="store_true")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--restarts", type=int, default=4)
    a = ap.parse_args(argv)
    cell = cellsrc.load_any(a.cell)
    r = search(cell, a.sites, a.tries, a.jobs, a.restarts)
    if r is None:
        print(f"{a.cell}: no order routed in {a.sites} sites")
        return 1
    seq, m1 = r
    print(json.dumps(seq))
    if a.write:
        src = json.loads(cell.layout_source.read_text())
        src["columns"] = seq
        src["sites"] = a.sites
        tmp = cell.layout_source.with_suffix(".tmp")
        tmp.write_text(json.dumps(src, indent=2) + "\n")
        tmp.replace(cell.layout_source)
    return 0


if __name__ == "__main__":
    sys.exit(main())
