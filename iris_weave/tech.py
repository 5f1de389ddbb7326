"""SKY130 process numbers used by iris-weave.

Every number of the process lives here, named as the kit's design rules name
them (periphery rules as coded in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
and libs.tech/klayout/drc/sky130A_mr.drc).  Dimensions are in micrometres;
``DBU`` converts to the 1 nm database grid.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from pathlib import Path

# --------------------------------------------------------------------------
# Kit locations
# --------------------------------------------------------------------------
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = PDK_ROOT / "sky130A"
MAGICRC = PDK / "libs.tech/magic/sky130A.magicrc"
MAGIC_TECH = PDK / "libs.tech/magic/sky130A.tech"
KLAYOUT_DRC_DECK = PDK / "libs.tech/klayout/drc/sky130A_mr.drc"
NETGEN_SETUP = PDK / "libs.tech/netgen/sky130A_setup.tcl"
SPICE_LIB = PDK / "libs.tech/combined/sky130.lib.spice"
HD = PDK / "libs.ref/sky130_fd_sc_hd"
HD_GDS = HD / "gds/sky130_fd_sc_hd.gds"
HD_CDL = HD / "cdl/sky130_fd_sc_hd.cdl"
HD_SPICE = HD / "spice/sky130_fd_sc_hd.spice"
HD_LEF = HD / "lef/sky130_fd_sc_hd.lef"
HD_TECHLEF = HD / "techlef/sky130_fd_sc_hd__nom.tlef"
HD_TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
# OpenROAD-flow-scripts' sky130hd platform places taps every 14 um
# ($FLOW_HOME/platforms/sky130hd/tapcell.tcl: tapcell -distance 14); a cell
# must fit between two taps, and every diffusion must stay within the
# latch-up distance (LU.2, LU.3: 15 um) of one.
TAP_DISTANCE = 14.0

# --------------------------------------------------------------------------
# Grid and layers (GDS layer, datatype) as the kit names them
# --------------------------------------------------------------------------
DBU = 1e-3          # um per database unit
GRID = 0.005        # manufacturing grid (offgrid rule)
SIZING_GRID = 0.01  # device widths are chosen on this grid

LAYERS: dict[str, tuple[int, int]] = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "pwell.pin": (122, 16),
    "pwell.label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly.label": (66, 5),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via1": (68, 44),            # the kit's "via" (met1-met2 cut)
    "met2": (69, 20),            # routing above the cells; a few in-cell segments (procedural router)
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvtp": (78, 44),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
    "prBoundary.boundary": (236, 0),
}

# --------------------------------------------------------------------------
# Design rules (um).  Names follow the kit's rule names.
# --------------------------------------------------------------------------
RULES: dict[str, float] = {
    # diffusion / tap
    "difftap.1": 0.15,     # min width
    "difftap.3": 0.27,     # diff to diff spacing
    "difftap.8": 0.18,     # nwell enclosure of p+ diff
    "difftap.9": 0.34,     # n+ diff to nwell spacing
    # nwell
    "nwell.1": 0.84,       # min width
    "nwell.2a": 1.27,      # min spacing
    # poly
    "poly.1a": 0.15,       # min width (gate length of the 01v8 devices)
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly (non-gate) to diff spacing
    "poly.7": 0.25,        # diff extension beyond gate
    "poly.8": 0.13,        # poly endcap beyond diff
    # licon
    "licon.1": 0.17,       # exact size
    "licon.2": 0.17,       # spacing
    "licon.5a": 0.04,      # diff enclosure of licon
    "licon.5c": 0.06,      # diff enclosure of licon, one of two opposite sides
    "licon.7": 0.12,       # tap enclosure of licon, one of two adjacent sides
    "licon.8": 0.05,       # poly enclosure of licon
    "licon.8a": 0.08,      # poly enclosure of licon, one of two opposite sides
    "licon.11": 0.055,     # licon on diff to gate spacing
    "licon.14": 0.19,      # poly licon to diff spacing
    "licon.15": 0.1,       # npc enclosure of poly licon
    "npc.1": 0.27,         # npc width
    "npc.2": 0.27,         # npc spacing
    # local interconnect
    "li.1": 0.17,          # width
    "li.3": 0.17,          # spacing
    "li.5": 0.08,          # li1 enclosure of licon, one of two opposite sides
    "li.6": 0.0561,        # min area (um^2)
    # mcon / met1
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "ct.4": 0.0,           # li1 enclosure of mcon
    "m1.1": 0.14,          # width
    "m1.2": 0.14,          # spacing
    "m1.4": 0.03,          # enclosure of mcon
    "m1.5": 0.06,          # enclosure of mcon, one of two opposite sides
    "m1.6": 0.083,         # min area (um^2)
    # via1 / met2 (periphery rules via.*, m2.*)
    "via.1a": 0.15,        # via1 exact size
    "via.2": 0.17,         # via1 spacing
    "via.4a": 0.055,       # met1 enclosure of via1
    "via.5a": 0.085,       # met1 enclosure of via1, one of two adjacent sides
    "m2.1": 0.14,          # width
    "m2.2": 0.14,          # spacing
    "m2.4": 0.055,         # enclosure of via1
    "m2.5": 0.085,         # enclosure of via1, one of two adjacent sides
    "m2.6": 0.0676,        # min area (um^2)
    # implants
    "nsd.1": 0.38,         # width
    "nsd.5a": 0.125,       # enclosure of diff
    "hvtp.1": 0.38,
}

# --------------------------------------------------------------------------
# The hd row template (values that the kit's hd rows share, so abutment works)
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class RowTemplate:
    height: float = 2.72          # unithd row height
    site: float = 0.46            # unithd site width
    rail_m1_width: float = 0.48   # met1 VPWR/VGND rail
    rail_li_width: float = 0.17   # li1 rail under the met1 rail
    nwell_bottom: float = 1.305   # nwell lower edge (from the VGND rail)
    nwell_overhang: float = 0.19  # nwell beyond the cell top and sides
    nsdm_top: float = 1.015       # n+ implant covers the lower half up to here
    psdm_bottom: float = 1.355    # p+ implant covers the upper half from here
    hvtp_bottom: float = 1.25     # hvtp covers the p half from here
    implant_overhang: float = 0.19
    ndiff_bottom: float = 0.235   # lowest n-diffusion edge
    ndiff_top: float = 0.885      # highest n-diffusion edge (0.65 um nfet)
    pdiff_bottom: float = 1.485   # lowest p-diffusion edge
    pdiff_top: float = 2.485      # highest p-diffusion edge (1.00 um pfet)
    polycon_y: float = 1.16       # centre of the poly-contact band
    m1_track_pitch: float = 0.34  # horizontal met1 track pitch (hd tracks)
    gate_pitch: float = 0.46      # one gate + one diffusion contact column


HD_ROW = RowTemplate()
DOUBLE_HEIGHT = 2 * HD_ROW.height
SITE_NAME = "unithd"
DOUBLE_SITE_NAME = "iris_weave_dbl"

# --------------------------------------------------------------------------
# Devices
# --------------------------------------------------------------------------
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
DEVICES = {NFET: "n", PFET: "p"}
# sky130_fd_pr__nfet_01v8's model bins start at W=0.42: a narrower nfet
# (down to 0.36 under areaid.standardc) is extracted by Magic as
# sky130_fd_pr__special_nfet_01v8, another device (and one the Monte Carlo
# section lacks), so the library's nfets stay at 0.42 or wider.
NFET_MIN_W = 0.42
PFET_MIN_W = 0.42
L_MIN = 0.15

# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
}


def snap(v: float, grid: float = GRID) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(v / grid) * grid, 6)


def nm(v: float) -> int:
    """Micrometres to database units."""
    return int(round(v / DBU))
