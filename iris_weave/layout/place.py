"""Placement search for the procedural path.

A cell's diffusion runs are written by hand as blocks (each C G C ... C, one
``[n, p]`` per column).  ``search`` tries block orders and orientations,
abuts blocks whose touching contact columns agree (or breaks the diffusion
between them), and keeps the narrowest order that the router connects.
The chosen ``columns`` are written back into ``layout.json`` beside the
blocks, so the build itself never searches.

    python -m iris_weave.layout.place cells/<cell>/layout.json [--tries N]
"""
from __future__ import annotations

import argparse
import itertools
import json
import random
from pathlib import Path

from . import procedural as P

BREAK = [None, None]


def _merge(a: list, b: list):
    """Merged contact column of two abutting blocks, or None if they cannot share it."""
    out = []
    for x, y in zip(a, b):
        if x is None or y is None or x == y:
            out.append(x if x is not None else y)
        else:
            return None
    return out


def join(blocks: list[list]) -> list:
    cols = [list(c) for c in blocks[0]]
    for blk in blocks[1:]:
        m = _merge(cols[-1], blk[0])
        # merging is only safe where a row that continues has the same net on both sides
        if m is not None and all(x == y for x, y in zip(cols[-1], blk[0]) if x is not None and y is not None):
            cols[-1] = m
            cols += [list(c) for c in blk[1:]]
        else:
            cols += [list(BREAK)] + [list(c) for c in blk]
    return cols


def routable(src: dict, cols: list, pins, storage, rows: list | None = None) -> bool:
    tmp = dict(src, columns=cols) if rows is None else dict(src, rows=rows)
    try:
        pl = P.placement_from_dict(tmp, "search", pins, storage)
        P.route(pl)
        return True
    except P.LayoutSourceError:
        return False


def search(path: Path, pins: list[str], storage: list[str], tries: int = 400, seed: int = 1):
    src = json.loads(Path(path).read_text())
    blocks = src["blocks"]
    rng = random.Random(seed)
    best = None
    cands = []
    n = len(blocks)
    if n <= 4:
        for perm in itertools.permutations(range(n)):
            for flips in itertools.product((False, True), repeat=n):
                cands.append((perm, flips))
    else:
        for _ in range(tries):
            perm = list(range(n))
            rng.shuffle(perm)
            cands.append((tuple(perm), tuple(rng.random() < 0.5 for _ in range(n))))
    seen = set()
    for perm, flips in cands:
        order = [blocks[i][::-1] if f else blocks[i] for i, f in zip(perm, flips)]
        cols = join(order)
        key = json.dumps(cols)
        if key in seen or (best is not None and len(cols) >= len(best)):
            continue
        seen.add(key)
        if routable(src, cols, pins, storage):
            best = cols
    return src, best


def _orders(blocks: list, rng: random.Random, tries: int):
    n = len(blocks)
    if n <= 4:
        for perm in itertools.permutations(range(n)):
            for flips in itertools.product((False, True), repeat=n):
                yield perm, flips
    else:
        for _ in range(tries):
            perm = list(range(n))
            rng.shuffle(perm)
            yield tuple(perm), tuple(rng.random() < 0.5 for _ in range(n))


def search_rows(path: Path, pins: list[str], storage: list[str], tries: int = 400, seed: int = 1):
    """Double height: ``row_blocks`` = [bottom blocks, top blocks]; each row's
    order and orientations are drawn at random (the rows together, so that
    nets that cross the middle rail find columns that line up); the pair with
    the narrowest longer row that the router completes is kept."""
    src = json.loads(Path(path).read_text())
    rb = src["row_blocks"]
    rng = random.Random(seed)
    cands = [list(_orders(b, rng, tries)) for b in rb]
    best, best_len, seen = None, None, set()
    for _ in range(tries):
        rows = []
        for blocks, cs in zip(rb, cands):
            perm, flips = rng.choice(cs)
            rows.append(join([blocks[i][::-1] if f else blocks[i] for i, f in zip(perm, flips)]))
        key = json.dumps(rows)
        width = max(len(r) for r in rows)
        if key in seen or (best is not None and width >= best_len):
            continue
        seen.add(key)
        if routable(src, None, pins, storage, rows=rows):
            best, best_len = rows, width
    return src, best


def main(argv=None) -> int:
    from .. import cells
    ap = argparse.ArgumentParser()
    ap.add_argument("layout_json")
    ap.add_argument("--tries", type=int, default=400)
    a = ap.parse_args(argv)
    path = Path(a.layout_json)
    cell = cells.load(path.parent.name, root=path.resolve().parent.parent)
    if "row_blocks" in json.loads(path.read_text()):
        src, best = search_rows(path, list(cell.pins), cell.storage, a.tries)
        key = "rows"
    else:
        src, best = search(path, list(cell.pins), cell.storage, a.tries)
        key = "columns"
    if best is None:
        print(f"{path}: no routable order found")
        return 1
    src[key] = best
    text = json.dumps(src, indent=2)
    import re
    text = re.sub(r'\[\s+("?[\w]+"?|null),\s+("?[\w]+"?|null)\s+\]', r'[\1, \2]', text)
    path.write_text(text + "\n")
    print(f"{path}: {max(len(r) for r in best) if key == 'rows' else len(best)} columns")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
