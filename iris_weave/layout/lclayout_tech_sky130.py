"""lclayout (librecell 0.0.18) technology file for SKY130 on the hd row template.

lclayout loads this file as a plain module (``--tech FILE``).  Every number is
taken from :mod:`iris_weave.tech` (rules named as the kit names them) and
converted to 1 nm database units.  lclayout's layer stack is fixed, so:

    lclayout layer        SKY130 layer          GDS
    ndiffusion/pdiffusion diff                  65/20 (implants redrawn by the legaliser)
    ndiff/pdiff_contact   licon1                66/44
    poly                  poly                  66/20
    poly_contact          licon1                66/44 (npc added by the legaliser)
    metal1                li1                   67/20, labels 67/5, pins 67/16
    via1                  mcon                  67/44
    metal2                met1                  68/20, labels 68/5, pins 68/16

nwell, pwell, nplus, pplus and the abutment box are *not* written: lclayout
draws them symmetrically around the row middle (1.36 um), while the hd
template wants nwell from 1.305, nsdm up to 1.015, psdm from 1.355 and hvtp
from 1.25.  The legaliser (lclayout_flow.legalise) draws them from
``tech.HD_ROW`` instead.  lclayout's own well taps are disabled (an enclosure
no well can meet): hd rows are tapped by tap cells.

Routing is on li1 only (as in the kit's hd cells); met1 carries the rails,
drawn by the legaliser (0.48 um) over lclayout's 0.17 um li1 rails.
"""
from __future__ import annotations

import sys
from pathlib import Path

# lclayout loads this file with SourceFileLoader: make the package importable.
# (it sets no __file__; the code object still knows the file name.)
_ROOT = Path(sys._getframe().f_code.co_filename).resolve().parents[2]
if str(_ROOT) not in sys.path:
    sys.path.insert(0, str(_ROOT))

from lclayout.layout.layers import *  # noqa: F401,F403  (l_* layer names)
from lclayout.writer.gds_writer import GdsWriter

from iris_weave import tech as T

R = T.RULES
ROW = T.HD_ROW


def _nm(v: float) -> int:
    return T.nm(v)


# Physical size of one database unit in metres.
db_unit = 1e-9

# Netlist widths are already the drawn widths.
transistor_channel_width_sizing = 1.0

# ---------------------------------------------------------------------------
# Output layers (from tech.LAYERS)
# ---------------------------------------------------------------------------
output_map = {
    l_ndiffusion: T.LAYERS["diff"],
    l_pdiffusion: T.LAYERS["diff"],
    l_poly: T.LAYERS["poly"],
    l_poly_label: T.LAYERS["poly.label"],
    l_ndiff_contact: T.LAYERS["licon1"],
    l_pdiff_contact: T.LAYERS["licon1"],
    l_poly_contact: T.LAYERS["licon1"],
    l_metal1: T.LAYERS["li1"],
    l_metal1_label: T.LAYERS["li1.label"],
    l_metal1_pin: T.LAYERS["li1.pin"],
    l_via1: T.LAYERS["mcon"],
    l_metal2: T.LAYERS["met1"],
    l_metal2_label: T.LAYERS["met1.label"],
    l_metal2_pin: T.LAYERS["met1.pin"],
}

output_writers = [GdsWriter(db_unit=db_unit, output_map=output_map)]

# ---------------------------------------------------------------------------
# Cell template
# ---------------------------------------------------------------------------
unit_cell_width = _nm(ROW.site)            # 460: also the gate pitch
unit_cell_height = _nm(ROW.height)         # 2720
gate_length = _nm(T.L_MIN)                 # 150
gate_extension = _nm(R["poly.8"])          # 130 poly endcap
# Distance of the diffusion from the rail line: ndiff from 0.235, pdiff up to
# 2.485 (= 2.72 - 0.235).  lclayout asserts it is >= endcap + poly.2 / 2.
transistor_offset_y = _nm(ROW.ndiff_bottom)
assert _nm(ROW.height) - _nm(ROW.pdiff_top) == transistor_offset_y

minimum_gate_width_nfet = _nm(T.NFET_MIN_W)
minimum_gate_width_pfet = _nm(T.PFET_MIN_W)
minimum_pin_width = _nm(R["li.1"])

# li1 rails (power_layer); the 0.48 um met1 rails come from the legaliser.
power_layer = [l_metal1]
power_rail_width = _nm(ROW.rail_li_width)
pin_layer = l_metal1

# ---------------------------------------------------------------------------
# Routing grid: li1 columns on the hd li tracks (0.23 + k*0.23 covers the
# gate columns and the diffusion-contact columns), rows on the hd horizontal
# track pitch 0.34 offset 0.17, plus the rail lines.
# ---------------------------------------------------------------------------
# Columns every half site from 0.23: the outermost column stays 0.23 from the
# cell edge, so li1 (0.17 wide) keeps >= 0.145 to the edge.  (A 0.115 grid
# put li1 0.03 from the edge; lclayout's border-spacing layers also push
# nodes off the rails, so they cannot be used to keep li1 off the edges.)
routing_grid_pitch_x = unit_cell_width // 2          # 230
routing_grid_pitch_y = _nm(ROW.m1_track_pitch)       # 340
grid_offset_x = routing_grid_pitch_x
grid_offset_y = routing_grid_pitch_y // 2            # 170
# The tracks that fall within a contact half-width of a diffusion edge (0.85
# near ndiff top 0.885, 1.53 near pdiff bottom 1.485) are left out: lclayout
# offers every node inside a diffusion as a contact site without checking the
# enclosure, and those nodes also reserve the poly-contact row for their net.
# lclayout adds one row per diffusion edge itself (edge -/+ contact/2 + enclosure).
_polycon_row = _nm(ROW.polycon_y)                    # 1160
grid_ys = sorted({0, unit_cell_height, _polycon_row} | {
    y for y in range(grid_offset_y, unit_cell_height, routing_grid_pitch_y)
    if not (_nm(ROW.ndiff_top) - 85 - _nm(R["licon.5c"]) < y < _nm(ROW.pdiff_bottom) + 85 + _nm(R["licon.5c"]))
})

# Layers usable for routing ('' = contactable only).
routing_layers = {
    l_ndiffusion: "",
    l_pdiffusion: "",
    l_poly: "hv",
    l_metal1: "hv",
    # met1 may carry an internal connection over a li1 pin pad (a 2-site
    # inverter needs it: Y cannot pass the A contact on li1).
    l_metal2: "hv",
}

# Layers that may be merged without changing the circuit.
connectable_layers = {l_nwell, l_pwell}

# ---------------------------------------------------------------------------
# Rules
# ---------------------------------------------------------------------------
min_spacing = {
    # lclayout's router turns a layer's self-spacing into a contact-to-contact
    # conflict distance (spacing + 2 * (contact/2 + enclosure)); with
    # difftap.3 (0.27) two contacts in one diffusion 0.46 apart would conflict
    # and nothing routes.  Diffusion-to-diffusion spacing is set by the
    # placer's unit-cell gaps instead and checked by Magic afterwards.
    (l_ndiffusion, l_ndiffusion): 0,
    (l_pdiffusion, l_pdiffusion): 0,
    (l_nwell, l_nwell): _nm(R["nwell.2a"]),
    (l_nwell, l_pwell): 0,
    (l_nwell, l_ndiffusion): _nm(R["difftap.9"]),
    # poly.4 (0.075) here would block every diffusion contact beside a gate:
    # the router widens it by the contact's half size + enclosure and
    # compares in a square box, so a contact 0.23 from a gate conflicts
    # with the gate's poly node.  A token 5 nm keeps poly routes off the
    # diffusion (no stray gates); poly.4 itself is checked by Magic.
    (l_poly, l_ndiffusion): 5,
    (l_poly, l_pdiffusion): 5,
    (l_poly, l_poly): _nm(R["poly.2"]),
    (l_poly, l_ndiff_contact): _nm(R["licon.11"]),
    (l_poly, l_pdiff_contact): _nm(R["licon.11"]),
    (l_poly_contact, l_ndiffusion): _nm(R["licon.14"]),
    (l_poly_contact, l_pdiffusion): _nm(R["licon.14"]),
    (l_ndiff_contact, l_ndiff_contact): _nm(R["licon.2"]),
    (l_pdiff_contact, l_pdiff_contact): _nm(R["licon.2"]),
    (l_poly_contact, l_poly_contact): _nm(R["licon.2"]),
    (l_poly_contact, l_ndiff_contact): _nm(R["licon.2"]),
    (l_poly_contact, l_pdiff_contact): _nm(R["licon.2"]),
    (l_metal1, l_metal1): _nm(R["li.3"]),
    (l_via1, l_via1): _nm(R["ct.2"]),
    (l_metal2, l_metal2): _nm(R["m1.2"]),
}

wire_width = {
    l_poly: gate_length,
    l_metal1: _nm(R["li.1"]),
    l_metal2: _nm(R["m1.1"]),
}
wire_width_horizontal = dict(wire_width)

via_size = {
    l_ndiff_contact: _nm(R["licon.1"]),
    l_pdiff_contact: _nm(R["licon.1"]),
    l_poly_contact: _nm(R["licon.1"]),
    l_via1: _nm(R["ct.1"]),
}

minimum_width = {
    l_poly: gate_length,
    l_metal1: _nm(R["li.1"]),
    l_metal2: _nm(R["m1.1"]),
}

# lclayout's enclosures are the same on all sides.  The diffusion enclosure
# uses the one-direction value licon.5c (0.06) on all sides; the one-sided li.5
# and licon.8a are added by the legaliser.
minimum_enclosure = {
    (l_ndiffusion, l_ndiff_contact): _nm(R["licon.5c"]),
    (l_pdiffusion, l_pdiff_contact): _nm(R["licon.5c"]),
    (l_poly, l_poly_contact): _nm(R["licon.8"]),
    (l_metal1, l_ndiff_contact): 0,
    (l_metal1, l_pdiff_contact): 0,
    (l_metal1, l_poly_contact): 0,
    (l_metal1, l_via1): _nm(R["ct.4"]),
    (l_metal2, l_via1): _nm(R["m1.4"]),
    (l_nwell, l_pdiffusion): _nm(R["difftap.8"]),
    # Well taps are left to tap cells: an enclosure no well meets disables
    # lclayout's in-cell taps.
    (l_nwell, l_nplus): 100 * unit_cell_height,
    (l_pwell, l_pplus): 100 * unit_cell_height,
    (l_nplus, l_ndiff_contact): _nm(R["licon.5a"]),
    (l_pplus, l_pdiff_contact): _nm(R["licon.5a"]),
}

minimum_notch = {
    l_ndiffusion: _nm(R["difftap.3"]),
    l_pdiffusion: _nm(R["difftap.3"]),
    l_poly: _nm(R["poly.2"]),
    l_metal1: _nm(R["li.3"]),
    l_metal2: _nm(R["m1.2"]),
    l_nwell: _nm(R["nwell.2a"]),
}

# Min-area fixing in lclayout is an SMT problem that was unsatisfiable on this
# stack: li.6 / m1.6 are fixed by the legaliser instead.
min_area = {}

# ---------------------------------------------------------------------------
# Router weights
# ---------------------------------------------------------------------------
orientation_change_penalty = 100
weights_horizontal = {l_poly: 3, l_metal1: 1, l_metal2: 1}
weights_vertical = {l_poly: 3, l_metal1: 1, l_metal2: 1}
via_weights = {
    (l_metal1, l_ndiffusion): 500,
    (l_metal1, l_pdiffusion): 500,
    (l_metal1, l_poly): 500,
    (l_metal1, l_metal2): 400,
}
multi_via = {}
