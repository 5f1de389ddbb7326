"""reports/area.md: each fabric cell's area beside the kit cells a designer
would otherwise use, with the ratio.

Our sizes come from the cells' LEF (cells/<cell>/<cell>.lef, written by
``make views`` from the generated layout); kit sizes from the kit's LEF
(tech.HD_LEF), read where it lies.  A kit alternative made of several kit
cells (a tree of mux2_1) counts the sum of their areas.

    python -m iris_weave.views.area
"""
from __future__ import annotations

import sys

from .. import paths, tech
from . import datasheet as ds
from . import lef as lefview

# cell -> [(label, [(kit cell, count), ...]), ...]
ALTERNATIVES = {
    "rmux4_1": [("mux4_1", [("sky130_fd_sc_hd__mux4_1", 1)]),
                ("three mux2_1 (tree)", [("sky130_fd_sc_hd__mux2_1", 3)]),
                ("three mux2i_1 + inv_1 (tree)", [("sky130_fd_sc_hd__mux2i_1", 3),
                                                  ("sky130_fd_sc_hd__inv_1", 1)])],
    "lut2_1": [("mux4_1 with the configuration bits on its data inputs",
                [("sky130_fd_sc_hd__mux4_1", 1)]),
               ("three mux2_1 (tree)", [("sky130_fd_sc_hd__mux2_1", 3)])],
    "rtbuf_2": [("ebufn_2 (active-low enable: needs an inverter or an inverted bit)",
                 [("sky130_fd_sc_hd__ebufn_2", 1)]),
                ("ebufn_2 + inv_1 (same active-high enable)",
                 [("sky130_fd_sc_hd__ebufn_2", 1), ("sky130_fd_sc_hd__inv_1", 1)]),
                ("ebufn_1 (drive 1)", [("sky130_fd_sc_hd__ebufn_1", 1)])],
    "rmux8_2": [("two mux4_2 + mux2_2 (tree)", [("sky130_fd_sc_hd__mux4_2", 2),
                                                 ("sky130_fd_sc_hd__mux2_2", 1)]),
                ("two mux4_1 + mux2_2 (tree)", [("sky130_fd_sc_hd__mux4_1", 2),
                                                 ("sky130_fd_sc_hd__mux2_2", 1)])],
    "sbpass_1": [("ebufn_1 (a buffered, one-directional switch)",
                  [("sky130_fd_sc_hd__ebufn_1", 1)]),
                 ("two ebufn_1 (both directions)", [("sky130_fd_sc_hd__ebufn_1", 2)])],
}


def our_size(cell: str) -> tuple[float, float] | None:
    p = paths.CELLS / cell / f"{cell}.lef"
    if not p.exists():
        return None
    m = lefview.parse(p.read_text())[cell]
    return m.width / 1000, m.height / 1000


def render() -> str:
    L = ["# Area of the fabric cells beside the kit", "",
         "Written by `python -m iris_weave.views.area` from the cells' LEF "
         "(`cells/<cell>/<cell>.lef`) and the kit's LEF "
         "(`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`). "
         "Ratio = our area / kit alternative's area (below 1: smaller).", "",
         "| cell | sites x height (um) | area um2 | kit alternative | kit area um2 | ratio |",
         "|---|---|---|---|---|---|"]
    missing = []
    for cell, alts in ALTERNATIVES.items():
        ours = our_size(cell) if cell in paths.all_cells() else None
        if ours is None:
            missing.append(cell)
            continue
        w, h = ours
        a = w * h
        sites = round(w / tech.HD_ROW.site)
        for label, parts in alts:
            ka = 0.0
            for kc, n in parts:
                kw, kh = ds.kit_size(kc)
                ka += n * kw * kh
            L.append(f"| {cell} | {sites} x {h:.2f} | {a:.3f} | {label} | {ka:.3f} | "
                     f"{a / ka:.2f} |")
    if missing:
        L += ["", "Not in the library yet (no layout to measure): "
              + ", ".join(f"`{c}`" for c in missing) + " -- see `drafts/README.md`."]
    return "\n".join(L) + "\n"


def write() -> None:
    out = paths.ROOT / "reports" / "area.md"
    out.write_text(render())
    print(out)


if __name__ == "__main__":
    write()
    sys.exit(0)
