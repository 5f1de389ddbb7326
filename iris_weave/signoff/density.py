"""Layout density beside the kit: how close a cell comes to the hd rhythm.

    python -m iris_weave.signoff.density        (make density: reports/density.md)

Measured from the GDS alone, the same code for our cells and the kit's:

* sites: the placement width over the unithd site (0.46 um);
* devices: regions of poly over diffusion (a finger is a device);
* sites per device pair: site-rows (sites x hd rows) / (devices / 2) (the
  kit: about 1.33);
* met1 between the rails: met1 area inside the band between the rails (each
  rail's 0.48 um met1 left out; a double-height cell's middle rail too) over
  the band's area: what the cell takes from the router;
* met1 tracks in use: the hd horizontal met1 tracks (pitch 0.34, offset
  0.17, as the kit's technology LEF gives them) between the rails that
  cross any met1 of the cell;
* contacted gate pitch: the distance between neighbouring gates on one
  diffusion with a diffusion contact between them; the rhythm is the most
  common one (the kit's cells: 0.42 um, with a few wider where they
  stagger), the largest is reported beside it.

``RHYTHM`` holds the limits a cell drawn at the kit's rhythm must meet;
``rhythm_faults`` lists the limits a measurement breaks.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import gdstk

from .. import paths, tech
from ._common import cell_box, hd_rows, require_cell

T = tech.HD_ROW
TRACK_OFFSET = T.m1_track_pitch / 2          # hd met1 tracks: y = 0.17 + 0.34 k
KIT_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__mux4_1")

# The kit's rhythm, as issue 13 states it for a cell of the dense path.
RHYTHM = {"sites_per_pair": 1.45, "met1_fraction": 0.12, "met1_tracks": 3,
          "gate_pitch": T.site}


@dataclass
class Density:
    cell: str
    sites: int
    rows: int
    devices: int
    sites_per_pair: float
    met1_fraction: float          # of the band between the rails
    met1_tracks: int
    gate_pitch: float | None          # the most common contacted gate pitch (smallest on a tie)
    gate_pitch_max: float | None


def _polys(c: gdstk.Cell, layer: str) -> list[gdstk.Polygon]:
    ly, dt = tech.LAYERS[layer]
    return c.get_polygons(layer=ly, datatype=dt)


def _xc(p: gdstk.Polygon) -> float:
    (x0, _), (x1, _) = p.bounding_box()
    return (x0 + x1) / 2


def measure_cell(c: gdstk.Cell, name: str | None = None) -> Density:
    x0, y0, x1, y1 = cell_box(c)
    w, h = x1 - x0, y1 - y0
    rows = hd_rows(h)
    sites = int(round(w / T.site))
    poly, diff = _polys(c, "poly"), _polys(c, "diff")
    gates = gdstk.boolean(poly, diff, "and")
    devices = len(gates)
    # met1 between the rails (each rail's half width left out at every rail)
    rw = T.rail_m1_width / 2
    bands = [gdstk.rectangle((x0, y0 + k * T.height + rw), (x1, y0 + (k + 1) * T.height - rw))
             for k in range(rows)]
    m1 = gdstk.boolean(_polys(c, "met1"), bands, "and")
    band_area = sum(b.area() for b in bands)
    frac = sum(p.area() for p in m1) / band_area if band_area else 0.0
    tracks = 0
    for k in range(rows):
        lo, hi = y0 + k * T.height + rw, y0 + (k + 1) * T.height - rw
        ys = [y0 + k * T.height + TRACK_OFFSET + j * T.m1_track_pitch
              for j in range(int(T.height / T.m1_track_pitch) + 1)]
        for y in ys:
            if lo < y < hi and any(p.bounding_box()[0][1] < y < p.bounding_box()[1][1] for p in m1):
                tracks += 1
    # contacted gate pitch on each diffusion region
    lic = _polys(c, "licon1")
    pitches = []
    for d in gdstk.boolean(diff, [], "or"):
        gx = sorted(_xc(g) for g in gdstk.boolean(poly, [d], "and"))
        cx = [_xc(p) for p in gdstk.boolean(lic, [d], "and")]
        pitches += [round(b - a, 4) for a, b in zip(gx, gx[1:]) if any(a < x < b for x in cx)]
    return Density(name or c.name, sites, rows, devices,
                   round(sites * rows / (devices / 2), 3) if devices else float("inf"),
                   round(frac, 4), tracks, _mode(pitches), max(pitches) if pitches else None)


def _mode(xs: list[float]) -> float | None:
    if not xs:
        return None
    counts = {x: xs.count(x) for x in xs}
    return min(counts, key=lambda x: (-counts[x], x))


def measure(gds: Path | str, cell: str) -> Density:
    g = require_cell(gds, cell)
    lib = gdstk.read_gds(str(g))
    return measure_cell({c.name: c for c in lib.cells}[cell], cell)


def measure_kit(cell: str) -> Density:
    lib = gdstk.read_gds(str(tech.HD_GDS))
    return measure_cell({c.name: c for c in lib.cells}[cell], cell)


def rhythm_faults(d: Density, limits: dict = RHYTHM) -> list[str]:
    """The rhythm limits ``d`` breaks (empty: at the kit's rhythm)."""
    out = []
    if d.sites_per_pair > limits["sites_per_pair"] + 1e-9:
        out.append(f"{d.sites_per_pair:.2f} sites per device pair > {limits['sites_per_pair']}")
    if d.met1_fraction > limits["met1_fraction"] + 1e-9:
        out.append(f"met1 {100 * d.met1_fraction:.1f} % of the area between the rails > "
                   f"{100 * limits['met1_fraction']:.0f} %")
    if d.met1_tracks > limits["met1_tracks"]:
        out.append(f"met1 on {d.met1_tracks} tracks > {limits['met1_tracks']}")
    if d.gate_pitch is not None and d.gate_pitch > limits["gate_pitch"] + 1e-9:
        out.append(f"contacted gate pitch {d.gate_pitch:.3f} um > {limits['gate_pitch']}")
    return out


def report(ours: list[Density], kit: list[Density]) -> str:
    L = ["# Layout density beside the kit", "",
         "Written by `make density` (`python -m iris_weave.signoff.density`) from the GDS of "
         "`make library` and the kit's GDS, by the same code (see the module text). "
         "Devices are poly-over-diffusion regions; met1 is counted between the rails, over "
         "the band's area; tracks are the hd met1 tracks (pitch 0.34 um) it crosses; the "
         "contacted gate pitch is the distance between neighbouring gates with a diffusion "
         "contact between them. The kit's rhythm (issue 13): at most "
         f"{RHYTHM['sites_per_pair']} sites per device pair, {100 * RHYTHM['met1_fraction']:.0f} % "
         f"met1 on at most {RHYTHM['met1_tracks']} tracks, contacted gate pitch at most "
         f"{RHYTHM['gate_pitch']} um.", "",
         "| cell | rows | sites | devices | sites per device pair | met1 between the rails | "
         "met1 tracks in use | contacted gate pitch, most common / largest (um) | at the rhythm |",
         "|---|---|---|---|---|---|---|---|---|"]
    for d in kit + ours:
        faults = rhythm_faults(d)
        gp = "-" if d.gate_pitch is None else f"{d.gate_pitch:.3f} / {d.gate_pitch_max:.3f}"
        L.append(f"| {d.cell} | {d.rows} | {d.sites} | {d.devices} | {d.sites_per_pair:.2f} | "
                 f"{100 * d.met1_fraction:.1f} % | {d.met1_tracks} | {gp} | "
                 f"{'yes' if not faults else 'no: ' + '; '.join(faults)} |")
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iris_weave.signoff.density")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", type=Path, default=paths.ROOT / "reports" / "density.md")
    a = ap.parse_args(argv)
    from .. import cells as cellsrc, flow
    names = a.cells or paths.all_cells()
    ours = []
    for n in names:
        gds = paths.gds(n)
        if not gds.is_file():
            gds = flow.build_layout(cellsrc.load(n))
        ours.append(measure(gds, n))
    text = report(ours, [measure_kit(k) for k in KIT_CELLS])
    tmp = a.out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(a.out)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
