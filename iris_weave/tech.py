"""SKY130 process numbers used by iris-weave.

Every number of the process lives here, named as the kit's design rules name
them (periphery rules as coded in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech
and libs.tech/klayout/drc/sky130A_mr.drc).  Dimensions are in micrometres;
``DBU`` converts to the 1 nm database grid.
"""
from __future__ import annotations

import functools
import math
import os
import re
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
    "licon.9": 0.11,       # poly licon to psdm spacing (to p-diffusion: licon.9 + psd.5a)
    "licon.11": 0.055,     # licon on diff to gate spacing
    "licon.11a": 0.05,     # licon on diff to gate spacing, standard-cell gates (areaid.standardc)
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
    "psd.5a": 0.125,       # psdm enclosure of diff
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
# Model bins: which device sizes the kit's SPICE models cover
# --------------------------------------------------------------------------
# The benches load tech.SPICE_LIB (libs.tech/combined/sky130.lib.spice) at a
# corner's process section.  Its transistors are binned BSIM4 models: a device
# whose (L, W) lies in no bin's [lmin, lmax] x [wmin, wmax] stops ngspice
# ("could not find a valid modelname").  The bins are read from the model
# files that the section includes, at run time.
@dataclass(frozen=True)
class ModelBin:
    name: str
    lmin: float     # um
    lmax: float
    wmin: float
    wmax: float

    def covers(self, l: float, w: float, tol: float = 1e-6) -> bool:
        return (self.lmin - tol <= l <= self.lmax + tol
                and self.wmin - tol <= w <= self.wmax + tol)


def _lib_section_files(lib: Path, section: str, _seen=None) -> list[Path]:
    """Files a ``.lib <lib> <section>`` loads, in order (includes followed)."""
    seen = _seen if _seen is not None else set()
    text = Path(lib).read_text(errors="replace")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", text, re.M | re.S | re.I)
    if not m:
        raise ValueError(f"{lib}: no .lib section {section!r}")
    return _follow(Path(lib).parent, m.group(1), seen)


def _follow(base: Path, text: str, seen: set) -> list[Path]:
    out = []
    for ln in text.splitlines():
        toks = ln.split()
        if not toks:
            continue
        kw = toks[0].lower()
        if kw == ".include" and len(toks) >= 2:
            f = (base / toks[1].strip("\"'")).resolve()
            if f in seen:
                continue
            seen.add(f)
            out.append(f)
            out += _follow(f.parent, f.read_text(errors="replace"), seen)
        elif kw == ".lib" and len(toks) >= 3:
            out += _lib_section_files(base / toks[1].strip("\"'"), toks[2], seen)
    return out


@functools.lru_cache(maxsize=None)
def _subckt_bins(path: Path, device: str) -> tuple[ModelBin, ...] | None:
    text = path.read_text(errors="replace")
    m = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not m:
        return None
    scale = 1e6          # the model cards give lengths in metres (.option scale=1.0u)
    bins = []
    for mm in re.finditer(r"^\.model\s+(\S+)\s+[np]mos\b(.*?)(?=^\.model\b|\Z)",
                          m.group(0), re.M | re.S | re.I):
        vals = {}
        for k in ("lmin", "lmax", "wmin", "wmax"):
            v = re.search(rf"\b{k}\s*=\s*([-+0-9.eE]+)", mm.group(2), re.I)
            if not v:
                raise ValueError(f"{path}: model {mm.group(1)} has no {k}")
            vals[k] = float(v.group(1)) * scale
        bins.append(ModelBin(mm.group(1), **vals))
    if not bins:
        raise ValueError(f"{path}: subcircuit {device} has no binned .model cards")
    return tuple(bins)


@functools.lru_cache(maxsize=None)
def model_bins(device: str, process: str = "tt") -> tuple[ModelBin, ...]:
    """The bins of ``device`` in tech.SPICE_LIB's ``process`` section (the
    subcircuit's first definition among the files the section loads)."""
    for f in _lib_section_files(SPICE_LIB, process):
        bins = _subckt_bins(f, device)
        if bins is not None:
            return bins
    raise ValueError(f"{SPICE_LIB} section {process}: no subcircuit {device}")


def modelled_widths(device: str, l: float = L_MIN, lo: float = 0.0, hi: float = 10.0,
                    grid: float = SIZING_GRID) -> tuple[float, ...]:
    """Widths on ``grid`` in [lo, hi] that a model bin covers at length ``l``
    in every process section of ``CORNERS``, ascending."""
    procs = sorted({c.process for c in CORNERS.values()})
    n0, n1 = math.ceil(lo / grid - 1e-6), math.floor(hi / grid + 1e-6)
    out = []
    for k in range(n0, n1 + 1):
        w = round(k * grid, 6)
        if lo - 1e-9 <= w <= hi + 1e-9 and all(
                any(b.covers(l, w) for b in model_bins(device, p)) for p in procs):
            out.append(w)
    return tuple(out)


def snap_width(w: float, allowed) -> float:
    """The modelled width nearest to ``w`` (the smaller one on a tie)."""
    a = sorted(allowed)
    if not a:
        raise ValueError("no modelled width")
    return min(a, key=lambda v: (abs(v - w), v))


# --------------------------------------------------------------------------
# Corners
# --------------------------------------------------------------------------
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


# The characterised corners (Liberty files, specify blocks, datasheets).
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 25.0, 1.80),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 100.0, 1.60),
}

# Every corner a tile meets (SPEC.md section 1): the function check runs at
# each of them with the kit's weakest buffer on every input (section 2).
# Names as the kit names its corners: process, temperature (n40 = -40 C),
# supply.
FUNCTION_CORNERS = {
    **CORNERS,
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", -40.0, 1.95),
    "sf_n40C_1v60": Corner("sf_n40C_1v60", "sf", -40.0, 1.60),
    "sf_100C_1v60": Corner("sf_100C_1v60", "sf", 100.0, 1.60),
    "fs_n40C_1v60": Corner("fs_n40C_1v60", "fs", -40.0, 1.60),
    "fs_100C_1v60": Corner("fs_100C_1v60", "fs", 100.0, 1.60),
}

# Corners of the write-margin Monte Carlo (SPEC.md section 3), run with the
# process section's mismatch twin (``<process>_mm``).
WRITE_MARGIN_CORNERS = ("sf_n40C_1v60", "sf_100C_1v60", "fs_n40C_1v60", "fs_100C_1v60",
                        "ss_100C_1v60", "tt_025C_1v80")

# The driver every input of a function or write-margin bench goes through
# (SPEC.md section 2): the weakest buffer a flow may place.
WEAK_DRIVER = "sky130_fd_sc_hd__buf_1"


def corner(name: str) -> Corner:
    """A corner of FUNCTION_CORNERS by name (ValueError naming the known ones)."""
    try:
        return FUNCTION_CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner '{name}' (known: {', '.join(FUNCTION_CORNERS)})") from None


def nearest_characterised(name: str) -> Corner:
    """The characterised corner whose Liberty serves ``name`` (SPEC.md section 3):
    the one at the same supply voltage, of those the nearest in temperature;
    a corner with no characterised corner at its supply is refused."""
    c = corner(name)
    same = [k for k in CORNERS.values() if abs(k.vdd - c.vdd) < 1e-9]
    if not same:
        raise ValueError(f"corner {name}: no characterised corner at {c.vdd:g} V "
                         f"(characterised: {', '.join(CORNERS)})")
    return min(same, key=lambda k: (abs(k.temp - c.temp), k.name))


def snap(v: float, grid: float = GRID) -> float:
    """Round a coordinate to the manufacturing grid."""
    return round(round(v / grid) * grid, 6)


def nm(v: float) -> int:
    """Micrometres to database units."""
    return int(round(v / DBU))
