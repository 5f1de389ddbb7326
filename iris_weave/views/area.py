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

from .. import cells as cellsrc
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
    "lut4_1": [("five mux4_1 (tree) with the configuration bits on the data inputs",
                [("sky130_fd_sc_hd__mux4_1", 5)]),
               ("fifteen mux2_1 (tree)", [("sky130_fd_sc_hd__mux2_1", 15)])],
    "cfglat_1": [("dlxtp_1", [("sky130_fd_sc_hd__dlxtp_1", 1)])],
    "cfgbank8_1": [("eight dlxtp_1", [("sky130_fd_sc_hd__dlxtp_1", 8)]),
                   ("eight dlxtp_1 + the taps they need (two tapvpwrvgnd_1 per row pair)",
                    [("sky130_fd_sc_hd__dlxtp_1", 8), ("sky130_fd_sc_hd__tapvpwrvgnd_1", 2)])],
    "sdynbank4_1": [("four dfxtp_1", [("sky130_fd_sc_hd__dfxtp_1", 4)])],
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
    L += _clock_pins()
    if missing:
        L += ["", "Not in the library yet (no layout to measure): "
              + ", ".join(f"`{c}`" for c in missing) + " -- see `drafts/README.md`."]
    return "\n".join(L) + "\n"


# multi-bit cell -> (kit cell per bit, bits): the clock tree sees one pin instead of several
CLOCK_PINS = {"cfgbank8_1": ("sky130_fd_sc_hd__dlxtp_1", 8),
              "sdynbank4_1": ("sky130_fd_sc_hd__dfxtp_1", 4)}
CLOCK_CORNER = "tt_025C_1v80"


def _clock_pins() -> list[str]:
    """The banks' clock (enable) pin capacitance beside the kit cells' pins it replaces."""
    rows = []
    for cell, (kit, n) in CLOCK_PINS.items():
        if cell not in paths.all_cells():
            continue
        c = cellsrc.load(cell)
        ours = ds.project_numbers(c, CLOCK_CORNER)
        clk = ds.clock_pin(c)
        if ours is None or ours.caps.get(clk) is None:
            raise ValueError(f"{ds.project_lib(CLOCK_CORNER)}: no {clk} capacitance of {cell} "
                             f"(run make characterise)")
        kn = ds.cell_numbers(ds.liberty(str(ds.KIT_LIB).format(corner=CLOCK_CORNER)), kit,
                             clk, [clk], "Q")
        kc = kn.caps[clk]
        rows.append(f"| {cell} | {clk} | {ours.caps[clk]:.3f} | {n} x {kit} {clk} | "
                    f"{n * kc:.3f} | {ours.caps[clk] / (n * kc):.2f} |")
    if not rows:
        return []
    return ["", f"## Clock pin of the banks ({CLOCK_CORNER} Liberty)", "",
            "| cell | pin | capacitance fF | kit alternative | kit capacitance fF | ratio |",
            "|---|---|---|---|---|---|"] + rows


def write() -> None:
    out = paths.ROOT / "reports" / "area.md"
    out.write_text(render())
    print(out)


if __name__ == "__main__":
    write()
    sys.exit(0)
