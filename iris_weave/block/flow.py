"""``python -m iris_weave.block`` (``make block``): the tile placed, routed and
signed off.  Everything goes to build/block/.

Stages (each writes its files under build/block/ and a line of results):

1. views:  every library cell's GDS (build/block/cells/), the drafts' GDS and LEF
   (build/block/drafts/), the tile Verilog (tile.py);
2. pnr:    OpenROAD (pnr.tcl): floorplan with the double site, taps, power
   (double rows removed around pdngen), placement, routing,
   check_power_grid on both nets, OpenRCX parasitics (tile.spef);
3. rails:  our own check of the follow-pin rails in the routed DEF;
4. sta:    OpenSTA in openroad (sta.tcl), tt and ss, setup and hold;
5. gds:    merged GDS (klayout, $FLOW_HOME/util/def2stream.py where it lies);
6. drc:    Magic drc(full) and the kit KLayout deck on the merged GDS;
7. lvs:    Magic extraction, netgen against the routed Verilog netlist
           (library CDL + kit spice);
8. sim:    iverilog gate-level simulation of the routed netlist;
9. report: reports/block.md.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as cellsrc
from .. import flow as libflow
from .. import paths
from ..jobs import HANG_S, slots
from ..views import lef as lefview
from . import tile as tilegen

HERE = Path(__file__).resolve().parent
OUT = paths.BUILD / "block"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = PDK / "libs.ref" / "sky130_fd_sc_hd"
TLEF = KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"
KIT_LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
KIT_GDS = KIT / "gds" / "sky130_fd_sc_hd.gds"
KIT_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
KIT_VERILOG = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
CORNERS = {"tt": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "iris_weave__tt_025C_1v80.lib"),
           "ss": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "iris_weave__ss_100C_1v60.lib")}
LIB_LEF = paths.ROOT / "lef" / "iris_weave.lef"
TRACKS = FLOW_HOME / "platforms" / "sky130hd" / "make_tracks.tcl"
UTIL = 35
SPEC = HERE / "timing.json"          # the tile's timing spec (SDC, derates, limits, RC corners)


def rcx_rules(rc: str) -> Path:
    """The kit's OpenRCX rules of one RC corner (min, nom, max; the *.calibre
    decks: the *.spef_extractor ones gave half the capacitance)."""
    return PDK / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rc}.calibre"


def timing_spec(path: Path = SPEC) -> dict:
    try:
        spec = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise BlockFlowError(f"{path}:{e.lineno}: {e.msg}") from None
    for k in ("clock_period_ns", "clocks", "input_delay_fraction", "output_delay_fraction",
              "input_transition_ns", "output_load_pf", "derate", "limits", "corners"):
        if k not in spec:
            raise BlockFlowError(f"{path}: no {k!r}")
    for c, v in spec["corners"].items():
        if c not in CORNERS or v.get("rc") not in ("min", "nom", "max"):
            raise BlockFlowError(f"{path}: corner {c!r}: want one of {sorted(CORNERS)} with rc "
                                 f"min, nom or max, got {v}")
    return spec


def sdc(spec: dict, period: float | None = None) -> str:
    """The tile's SDC, derates and limits from the spec (``period`` overrides
    the clock period: the too-fast-clock test)."""
    per = spec["clock_period_ns"] if period is None else period
    d, lim = spec["derate"], spec["limits"]
    L = [f"# written by iris_weave/block/flow.py from {SPEC.name}"]
    # the configuration write strobe is a clock of its own (same period, same
    # edges): the latches' setup and hold to GATE are checked against it, and
    # the paths from the latches to the flops are timed across (no false paths)
    for clk in spec["clocks"]:
        L.append(f"create_clock -name {clk} -period {per:g} [get_ports {clk}]")
    L += ["set_propagated_clock [all_clocks]",
          f"set_input_delay {spec['input_delay_fraction'] * per:g} -clock clk [get_ports {{a b}}]",
          f"set_input_delay {spec['input_delay_fraction'] * per:g} -clock cfg_we [get_ports cfg_d*]",
          f"set_output_delay {spec['output_delay_fraction'] * per:g} -clock clk [all_outputs]",
          f"set_input_transition {spec['input_transition_ns']:g} [all_inputs]",
          f"set_load {spec['output_load_pf']:g} [all_outputs]",
          f"set_timing_derate -early {d['early']:g}",
          f"set_timing_derate -late {d['late']:g}",
          f"set_max_transition {lim['max_transition_ns']:g} [current_design]",
          f"set_max_capacitance {lim['max_capacitance_pf']:g} [current_design]",
          f"set_max_fanout {lim['max_fanout']:g} [current_design]"]
    return "\n".join(L) + "\n"


class BlockFlowError(RuntimeError):
    pass


def run(cmd: list[str], log: Path, cwd: Path | None = None, env: dict | None = None,
        check: bool = True, timeout: float = HANG_S) -> str:
    e = dict(os.environ)
    e.update(env or {})
    p = subprocess.run(cmd, cwd=cwd, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, timeout=timeout)
    log.write_text(p.stdout)
    if check and p.returncode != 0:
        raise BlockFlowError(f"{cmd[0]} failed ({p.returncode}), see {log}")
    return p.stdout


# ------------------------------------------------------------------ 1 views
def views(out: Path = OUT) -> dict:
    """GDS of every cell in the tile (build/block/cells/, build/block/drafts/); LEF of
    the drafts (the library LEF holds the rest, checked against the GDS)."""
    out.mkdir(parents=True, exist_ok=True)
    cells = tilegen.load_all()
    gds, lefs = {}, []
    lib_macros = lefview.parse(LIB_LEF.read_text())
    ddir = out / "drafts"
    ddir.mkdir(exist_ok=True)
    for c in cells:
        if tilegen.is_draft(c):
            g = libflow.build_layout(c, ddir / f"{c.name}.gds")
            m = lefview.macro_from_gds(c, g)
            p = ddir / f"{c.name}.lef"
            p.write_text(lefview.HEADER + "\n" + lefview.macro_text(m) + "\nEND LIBRARY\n")
            lefs.append(p)
        else:
            # the block's own copy, from today's sources (build/gds/ belongs to
            # the library flow, whose workers may rewrite it meanwhile)
            (out / "cells").mkdir(exist_ok=True)
            g = libflow.build_layout(c, out / "cells" / f"{c.name}.gds")
            # the router sees the committed library LEF: it must describe this GDS
            if c.name not in lib_macros:
                raise BlockFlowError(f"{c.name} is not in {LIB_LEF} (run make views)")
            bad = lefview.check_against_gds(lib_macros[c.name], g, c)
            if bad:
                raise BlockFlowError(f"{LIB_LEF} does not match {g}: " + "; ".join(bad))
        gds[c.name] = g
    v, t = tilegen.write(out, paths.ROOT / "lib" / CORNERS["tt"][1])
    return {"gds": gds, "draft_lefs": lefs, "verilog": v, "tile": t, "cells": cells}


# ------------------------------------------------------------------ 2 pnr
def _lib(corner: str) -> tuple[Path, Path]:
    kit, ours = CORNERS[corner]
    return KIT / "lib" / kit, paths.ROOT / "lib" / ours


def pnr_env(v: dict, out: Path, workaround: bool = True, stop_after_pdn: bool = False) -> dict:
    kit_tt, ours_tt = _lib("tt")
    return {"TLEF": str(TLEF), "KIT_LEF": str(KIT_LEF),
            "LIB_LEFS": " ".join(str(p) for p in [LIB_LEF, *v["draft_lefs"]]),
            "KIT_LIB": str(kit_tt), "LIBS": str(ours_tt), "VERILOG": str(v["verilog"]),
            "TOP": "tile", "OUT": str(out), "UTIL": str(UTIL), "TRACKS": str(TRACKS),
            "RC_CORNERS": " ".join(sorted({v["rc"] for v in timing_spec()["corners"].values()})),
            "RCX_DIR": str(rcx_rules("nom").parent), "PDN_WORKAROUND": "1" if workaround else "0",
            "STOP_AFTER_PDN": "1" if stop_after_pdn else "0",
            "THREADS": str(min(2, slots())),
            "TAPPED": " ".join(c.name for c in tilegen.load_all() if c.power_pins != cellsrc.POWER_PINS)}


def pgcheck(log: str) -> dict[str, bool]:
    return {m.group(1): m.group(2) == "PASS" for m in re.finditer(r"^PGCHECK (\S+) (PASS|FAIL)", log, re.M)}


def pnr(v: dict, out: Path = OUT / "pnr") -> dict:
    out.mkdir(parents=True, exist_ok=True)
    log = run(["openroad", "-exit", "-no_init", str(HERE / "pnr.tcl")], out / "log.txt",
              env=pnr_env(v, out), check=False)
    pg = pgcheck(log)
    if "DONE" not in log.splitlines()[-1:] and not re.search(r"^DONE$", log, re.M):
        raise BlockFlowError(f"OpenROAD did not finish (power grid {pg}); see {out / 'log.txt'}")
    drc_rpt = out / "route_drc.rpt"
    route_drc = drc_rpt.read_text().count("violation type") if drc_rpt.exists() else None
    m = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
    die = re.search(r"Die BBox:\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)\s*\(\s*([\d.]+)\s+([\d.]+)\s*\)", log)
    core = re.search(r"Core area:\s*([\d.]+)", log)
    ant = re.search(r"Found (\d+) net violations", log)
    return {"log": log, "pgcheck": pg, "route_drc": route_drc,
            "antenna": int(ant.group(1)) if ant else None,
            "cell_area": float(m.group(1)), "util": float(m.group(2)),
            "die": tuple(float(x) for x in die.groups()), "core_area": float(core.group(1)),
            "def": out / "tile.def", "odb": out / "tile.odb",
            "spef": {rc: out / f"tile.{rc}.spef" for rc in pnr_env(v, out)["RC_CORNERS"].split()},
            "verilog": out / "tile_routed.v", "verilog_pg": out / "tile_routed_pg.v"}


def pdn_only(v: dict, out: Path, workaround: bool) -> dict:
    """Floorplan, taps and pdngen only (with or without the double-row
    workaround): check_power_grid on both nets and the rail check of its DEF."""
    out.mkdir(parents=True, exist_ok=True)
    log = run(["openroad", "-exit", "-no_init", str(HERE / "pnr.tcl")], out / "log.txt",
              env=pnr_env(v, out, workaround=workaround, stop_after_pdn=True), check=False)
    d = out / "pdn.def"
    if not d.exists():
        raise BlockFlowError(f"pdngen run wrote no DEF, see {out / 'log.txt'}")
    return {"pgcheck": pgcheck(log), "rails": check_rails(d.read_text()), "def": d}


# ------------------------------------------------------------------ 3 rails
def _def_units(text: str) -> int:
    return int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))


def followpin_rails(def_text: str) -> dict[int, set[str]]:
    """y (DBU) -> nets of the met1 FOLLOWPIN rails drawn at that y."""
    rails: dict[int, set[str]] = {}
    body = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", def_text, re.M | re.S).group(0)
    for net in re.split(r"^\s*- ", body, flags=re.M)[1:]:
        name = net.split()[0]
        for m in re.finditer(r"met1 \d+ \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (-?\d+|\*) (-?\d+|\*) \)", net):
            rails.setdefault(int(m.group(2)), set()).add(name)
    return rails


def check_rails(def_text: str, row_height: int = 2720) -> list[str]:
    """Every hd row: VGND rail at its bottom if N (VPWR if FS), the other net at its top;
    every placed double-height cell: VGND, VPWR, VGND at its bottom, middle, top.
    Returns the faults (empty = the follow-pin rails are right)."""
    rails = followpin_rails(def_text)
    want: dict[int, str] = {}
    faults = []
    for m in re.finditer(r"^ROW (\S+) (\S+) (-?\d+) (-?\d+) (\S+)", def_text, re.M):
        name, site, _x, y, orient = m.groups()
        if site != "unithd":
            continue
        y = int(y)
        lo, hi = ("VGND", "VPWR") if orient == "N" else ("VPWR", "VGND")
        for yy, net in ((y, lo), (y + row_height, hi)):
            if want.setdefault(yy, net) != net:
                faults.append(f"rows disagree at y={yy}: {want[yy]} and {net}")
    for yy, net in sorted(want.items()):
        got = rails.get(yy, set())
        if got != {net}:
            faults.append(f"rail at y={yy / _def_units(def_text):.3f}: want {net}, drawn {sorted(got) or 'none'}")
    for m in re.finditer(r"^\s*- (\S+) (\S+) \+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", def_text, re.M):
        inst, master, _x, y, _o = m.groups()
        if master in DOUBLE_MASTERS:
            y = int(y)
            for yy, net in ((y, "VGND"), (y + row_height, "VPWR"), (y + 2 * row_height, "VGND")):
                if rails.get(yy, set()) != {net}:
                    faults.append(f"{inst} ({master}) at y={y / _def_units(def_text):.3f}: rail at "
                                  f"{yy / _def_units(def_text):.3f} should be {net}, is {sorted(rails.get(yy, set()))}")
    return faults


DOUBLE_MASTERS: set[str] = set()


# ------------------------------------------------------------------ 4 sta
def slack_met(slack_ns: float | None) -> bool:
    """The timing gate: a slack is met at 0 ps and above (-1 ps fails); a
    path that was not found is not met."""
    return slack_ns is not None and slack_ns >= 0.0


def sta_env(p: dict, out: Path, period: float | None = None, spec: dict | None = None) -> dict:
    """Environment of sta.tcl: each corner's libraries and the SPEF of the RC
    corner the spec pairs it with, and the SDC written from the spec."""
    spec = spec or timing_spec()
    out.mkdir(parents=True, exist_ok=True)
    (out / "tile.sdc").write_text(sdc(spec, period))
    kt, ot = _lib("tt")
    ks, os_ = _lib("ss")
    return {"ODB": str(p["odb"]), "SDC": str(out / "tile.sdc"),
            "SPEF_TT": str(p["spef"][spec["corners"]["tt"]["rc"]]),
            "SPEF_SS": str(p["spef"][spec["corners"]["ss"]["rc"]]),
            "KIT_LIB_TT": str(kt), "LIBS_TT": str(ot), "KIT_LIB_SS": str(ks), "LIBS_SS": str(os_)}


def sta(p: dict, out: Path = OUT / "sta", period: float | None = None,
        spec: dict | None = None) -> dict:
    spec = spec or timing_spec()
    env = sta_env(p, out, period, spec)
    period = spec["clock_period_ns"] if period is None else period
    log = run(["openroad", "-exit", "-no_init", str(HERE / "sta.tcl")], out / "sta.log", env=env)
    if re.search(r"^Error", log, re.M):
        raise BlockFlowError(f"STA error, see {out / 'sta.log'}")
    slack = {}
    for m in re.finditer(r"^SLACK (\w+) (\w+) (\S+)(?: (\S+) (\S+) (\S+))?", log, re.M):
        c, kind, s, sp, ep, clock = m.groups()
        slack[(c, kind, clock)] = (None if s == "none" else float(s), sp, ep)
    borrow = [float(x) for x in re.findall(r"actual time borrow\s+(-?[\d.]+)", log)]
    max_borrow = [float(x) for x in re.findall(r"max time borrow\s+(-?[\d.]+)", log)]
    unconstrained = []
    if "UNCONSTRAINED" in log:
        tail = log.split("UNCONSTRAINED", 1)[1]
        unconstrained = sorted(set(re.findall(r"^\s*(u_\S+/\S+|\w+)\s*$", tail.split("tns")[0], re.M)))
    arrival = {(m.group(1), m.group(2)): (float(m.group(3)), m.group(4))
               for m in re.finditer(r"^ARRIVAL (\w+) (\S+) (\S+) (\S+)", log, re.M)}
    limits = log.split("LIMITS", 1)[1].split("UNCONSTRAINED", 1)[0] if "LIMITS" in log else ""
    return {"slack": slack, "period": period, "log": log, "unconstrained": unconstrained,
            "limit_violations": len(re.findall(r"\(VIOLATED\)", limits)), "env": env,
            "arrival": arrival,
            "borrow": max(borrow) if borrow else None, "max_borrow": min(max_borrow) if max_borrow else None}


# ------------------------------------------------------------------ 5 gds
def merge_gds(v: dict, p: dict, out: Path = OUT / "gds") -> Path:
    out.mkdir(parents=True, exist_ok=True)
    lyt = out / "tile.lyt"
    run(["python3", str(FLOW_HOME / "util" / "generate_klayout_tech.py"),
         "--template", str(FLOW_HOME / "platforms" / "sky130hd" / "sky130hd.lyt"),
         "--output", str(lyt), "--lef-files", str(TLEF), str(KIT_LEF), str(LIB_LEF),
         *[str(x) for x in v["draft_lefs"]], "--reference-dir", str(out)], out / "lyt.log")
    gds = out / "tile.gds"
    if gds.exists():
        gds.unlink()
    files = " ".join([str(KIT_GDS)] + [str(g) for g in v["gds"].values()])
    log = run(["klayout", "-zz", "-rd", "design_name=tile", "-rd", f"in_def={p['def']}",
               "-rd", f"in_files={files}", "-rd", "seal_file=", "-rd", f"out_file={gds}",
               "-rd", f"tech_file={lyt}", "-rd", "layer_map=",
               "-r", str(FLOW_HOME / "util" / "def2stream.py")], out / "merge.log", check=False)
    if "[ERROR]" in log or not gds.exists():
        raise BlockFlowError(f"GDS merge failed, see {out / 'merge.log'}")
    return gds


# ------------------------------------------------------------------ 6/7 drc, extraction, lvs
def magic(gds: Path, out: Path = OUT / "magic", top: str = "tile") -> dict:
    out.mkdir(parents=True, exist_ok=True)
    for f in out.glob("*"):
        if f.is_file():
            f.unlink()
    rc = PDK / "libs.tech" / "magic" / "sky130A.magicrc"
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(HERE / "magic.tcl")],
              out / "log.txt", env={"GDS": str(gds.resolve()), "TOP": top, "OUT": str(out.resolve())},
              cwd=out, check=False)
    m = re.search(r"^DRC_COUNT (\d+)", log, re.M)
    e = re.search(r"^EXT2SPICE (\d+)", log, re.M)
    if not m or "MAGIC_DONE" not in log or not e or e.group(1) != "0":
        raise BlockFlowError(f"Magic did not finish, see {out / 'log.txt'}")
    why = {}
    for line in (out / f"{top}.drc.txt").read_text().splitlines():
        if line.startswith("ERR "):
            n, w = line[4:].split("\t", 1)
            why[w] = why.get(w, 0) + int(n)
    count = int(m.group(1))
    if count == 0 and why:
        count = sum(why.values())
    return {"count": count, "why": why, "spice": out / f"{top}.spice"}


def klayout_drc(gds: Path, out: Path = OUT / "klayout", top: str = "tile") -> dict:
    from ..signoff.klayout_drc import parse
    out.mkdir(parents=True, exist_ok=True)
    rpt = out / f"{top}.lyrdb"
    if rpt.exists():
        rpt.unlink()
    run(["klayout", "-b", "-r", str(PDK / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"),
         "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}", "-rd", f"report={rpt.resolve()}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=2"], out / "log.txt")
    n, per = parse(rpt)
    return {"count": n, "per": per}


def schematic_spice(v: dict) -> list[Path]:
    return [KIT_SPICE] + [c.cdl for c in v["cells"]]


def lvs(v: dict, layout: Path, verilog: Path, out: Path = OUT / "lvs") -> dict:
    out.mkdir(parents=True, exist_ok=True)
    rpt = out / "tile.rpt"
    log = run(["netgen", "-batch", "source", str(HERE / "lvs.tcl")], out / "log.txt",
              env={"LAYOUT": str(layout), "VERILOG": str(verilog), "TOP": "tile",
                   "SCHEM_SPICE": " ".join(str(s) for s in schematic_spice(v)),
                   "SETUP": str(PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"),
                   "REPORT": str(rpt)}, cwd=out, check=False)
    final = re.findall(r"Final result:\s*\n?\s*(.*)", log)
    match = bool(final) and final[-1].strip().startswith("Circuits match uniquely") \
        and "property errors" not in final[-1]
    return {"match": match, "final": final[-1].strip() if final else "no result", "report": rpt}


# ------------------------------------------------------------------ 8 sim
PROGRAMS = [("xor", 0b0110, 0), ("nand", 0b1000, 1), ("a_and_not_b", 0b0010, 0)]


def _vexpr(expr: str, env: dict[str, str]) -> str:
    """A Liberty function (! & | ^ parentheses, pin names) as a Verilog expression over env."""
    def pin(m):
        if m.group(0) not in env:
            raise BlockFlowError(f"function {expr!r}: pin {m.group(0)} is not an input")
        return env[m.group(0)]
    return re.sub(r"[A-Za-z_]\w*", pin, expr.replace("!", "~"))


def testbench(t: tilegen.Tile, programs=PROGRAMS, check=None, cycles: int = 40, period: int = 20) -> str:
    """Programs the tile with each truth table in turn, with every driver and
    switch of the route to q turned on (cfg_d changed after the write strobe, so
    the latches must hold), drives random a/b and compares q with the
    programmed function ``latency`` edges later: the function reaches q only
    through the route's tri-state drivers and pass gates. Then, for each
    driver and switch, the same program with that one turned off: the track
    to q floats and q must read x (a route element that always conducted would
    be caught). Logic cells' outputs (obs[]) are compared with their Liberty
    functions on every cycle, their configuration inputs set from a
    pseudo-random pattern per program. ``check`` replaces the expected
    functions (a test uses it to show the bench catches a wrong one)."""
    check = check or programs
    on = t.route_on()
    runs = [(n, tt, inv, ctt, cinv, on, True) for (n, tt, inv), (_, ctt, cinv) in zip(programs, check)]
    n0, tt0, inv0 = programs[0]
    _, ctt0, cinv0 = check[0]
    for r in t.route:
        runs.append((f"{n0}_{r['inst']}_off", tt0, inv0, ctt0, cinv0, on ^ (1 << r["cfg"]), False))
    obs_port = ", .obs(obs)" if t.nobs else ""
    L = ["`timescale 1ns / 1ps", "module tb;",
         "    reg clk = 0, cfg_we = 0, a = 0, b = 0;",
         f"    reg [{t.ncfg - 1}:0] cfg_d = 0, cfgv = 0;",
         "    wire q;"]
    if t.nobs:
        L.append(f"    wire [{t.nobs - 1}:0] obs;")
    L += ["    integer errors = 0, checks = 0, p, i, seed = 7;",
          "    reg [3:0] tt; reg inv; reg routed;",
          f"    reg ha [0:{cycles}]; reg hb [0:{cycles}];",
          f"    tile dut (.clk(clk), .cfg_we(cfg_we), .cfg_d(cfg_d), .a(a), .b(b), .q(q){obs_port});",
          f"    always #{period // 2} clk = ~clk;",
          "    initial begin"]
    logic_mask = 0
    for o in t.observed:
        for sig in o["inputs"].values():
            m = re.fullmatch(r"cfg\[(\d+)\]", sig)
            if m:
                logic_mask |= 1 << int(m.group(1))
    for k, (name, tt, inv, ctt, cinv, route, routed) in enumerate(runs):
        pattern = (0x5A3C96E1 * (k + 1)) & logic_mask
        word = tt | (inv << tilegen.CFG_INV) | route | pattern
        L += [f"        // program {name}",
              "        @(negedge clk);",
              f"        cfgv = {t.ncfg}'d{word}; cfg_d = cfgv; cfg_we = 1;",
              f"        #{period // 4} cfg_we = 0;",
              f"        #{period // 8} cfg_d = ~cfg_d;   // the latches must hold",
              f"        tt = 4'd{ctt}; inv = 1'b{cinv}; routed = 1'b{int(routed)};",
              f"        for (p = 0; p < {cycles}; p = p + 1) begin",
              "            @(negedge clk);",
              f"            if (p >= {t.latency}) begin",
              f"                i = p - {t.latency};",
              "                checks = checks + 1;",
              "                if (routed ? (q !== (tt[{hb[i], ha[i]}] ^ inv)) : (q !== 1'bx)) begin",
              "                    errors = errors + 1;",
              f"                    $display(\"MISMATCH {name} cycle %0d a=%b b=%b q=%b\", p, ha[i], hb[i], q);",
              "                end",
              "            end"]
        for o in t.observed:
            if not o["function"]:
                raise BlockFlowError(f"{o['cell']}.{o['pin']}: no liberty.outputs function to check obs against")
            env = {p: ("cfgv" + s[3:] if s.startswith("cfg[") else s) for p, s in o["inputs"].items()}
            L += ["            checks = checks + 1;",
                  f"            if (obs[{o['obs']}] !== ({_vexpr(o['function'], env)})) begin",
                  "                errors = errors + 1;",
                  f"                $display(\"MISMATCH {name} obs[{o['obs']}] ({o['cell']}.{o['pin']}) cycle %0d\", p);",
                  "            end"]
        L += ["            a = $random(seed); b = $random(seed); ha[p] = a; hb[p] = b;",
              f"            #{period // 4};" if t.nobs else "",
              "        end"]
    L += ["        $display(\"CHECKS %0d ERRORS %0d\", checks, errors);",
          "        $finish;", "    end", "endmodule"]
    return "\n".join(x for x in L if x) + "\n"


def simulate(v: dict, netlist: Path, out: Path = OUT / "sim", check=None, tag: str = "tb",
             extra: list[Path] = ()) -> dict:
    """``latency`` here counts negedge samples: a/b set at negedge p is captured
    at the next posedge by the input register; the value reaches q after the
    remaining registers, i.e. it is sampled at negedge p + latency."""
    out.mkdir(parents=True, exist_ok=True)
    t = v["tile"]
    tb = out / f"{tag}.v"
    tb.write_text(testbench(t, check=check))
    models = [c.verilog for c in v["cells"]]
    vvp = out / f"{tag}.vvp"
    run(["iverilog", "-g2012", "-gspecify", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(vvp),
         "-s", "tb", *[str(x) for x in KIT_VERILOG], *[str(m) for m in models], *[str(m) for m in extra], str(netlist), str(tb)],
        out / f"{tag}.compile.log")
    log = run(["vvp", "-n", str(vvp)], out / f"{tag}.log")
    m = re.search(r"CHECKS (\d+) ERRORS (\d+)", log)
    if not m:
        raise BlockFlowError(f"simulation gave no result, see {out / (tag + '.log')}")
    return {"checks": int(m.group(1)), "errors": int(m.group(2)),
            "x": log.count("q=x") + log.count("q=z")}


# ------------------------------------------------------------------ 9 report
def cell_counts(verilog: Path, v: dict) -> dict[str, dict[str, int]]:
    """Instances of the routed netlist by library: iris_weave (library cells),
    iris_weave drafts, kit logic, kit physical (tap, fill)."""
    ours = {c.name: ("iris_weave drafts" if tilegen.is_draft(c) else "iris_weave") for c in v["cells"]}
    out: dict[str, dict[str, int]] = {}
    for m in re.finditer(r"^\s*(\w+)\s+(\\?\S+)\s*\(", verilog.read_text(), re.M):
        master = m.group(1)
        if master in ("module", "input", "output", "inout", "wire"):
            continue
        if master in ours:
            lib = ours[master]
        elif master.startswith(tilegen.KIT):
            phys = re.match(rf"{tilegen.KIT}(tapvpwrvgnd|fill|decap)", master)
            lib = "sky130_fd_sc_hd (tap/fill)" if phys else "sky130_fd_sc_hd"
        else:
            lib = "unknown"
        out.setdefault(lib, {})
        out[lib][master] = out[lib].get(master, 0) + 1
    return out


def _fmt(s):
    return "none" if s is None else f"{s:+.3f} ns"


def write_report(r: dict, path: Path = paths.ROOT / "reports" / "block.md") -> Path:
    p, s = r["pnr"], r["sta"]
    x0, y0, x1, y1 = p["die"]
    L = ["# The tile placed, routed and signed off (`make block`)", "",
         "Written by `python -m iris_weave.block` from the run below; every number is "
         "read from the tools' output of that run (build/block/).", "",
         "## Tile", "",
         f"Cells of the library and drafts in the tile: {', '.join(r['tile'].cells)} "
         f"(drafts: {', '.join(c.name for c in r['cells'] if tilegen.is_draft(c)) or 'none'}). "
         f"{r['tile'].ncfg} configuration latches, LUT2 (kit mux4) + invert bit (kit xor2), "
         f"{len([i for i, m in r['tile'].instances.items() if m in r['flops']])} user-data flops, "
         f"latency {r['tile'].latency} clock edges. "
         + (("Route from the last flop to `q` (a buffer) through "
             + " -> ".join(f"{x['cell']} ({x['kind']}, {x['inst']}, on when cfg[{x['cfg']}] = {x['level']})"
                           for x in r['tile'].route)
             + ": a tri-state driver drives a routing track, a switch-box pass gate joins it to "
               "the next track segment, each controlled by a configuration latch. ") if r['tile'].route else "")
         + (f"Logic cells observed on obs[]: {', '.join(sorted({o['cell'] for o in r['tile'].observed}))}. "
            if r['tile'].observed else "No other combinational cells (obs[] absent)."), "",
         "| figure | value |", "|---|---|",
         f"| die | {x1 - x0:.2f} x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.1f} um2 |",
         f"| core area | {p['core_area']:.1f} um2 |",
         f"| cell area (openroad report_design_area) | {p['cell_area']:.0f} um2 |",
         f"| utilisation | {p['util']:.0f} % (floorplan target {UTIL} %) |",
         f"| detailed-route violations | {p['route_drc']} |",
         f"| antenna check (openroad check_antennas), nets violating | {p['antenna']} |",
         f"| check_power_grid VPWR / VGND | {'pass' if p['pgcheck'].get('VPWR') else 'FAIL'} / "
         f"{'pass' if p['pgcheck'].get('VGND') else 'FAIL'} |",
         f"| follow-pin rails (own check of the routed DEF) | {'right' if not r['rails'] else '; '.join(r['rails'])} |",
         "", "Power: met1 follow-pin rails (0.48 um) and met4 straps (1.6 um, 12 um pitch, the "
         "block's VPWR/VGND pins). pdngen draws VPWR where the hd rows need VGND when the "
         "iris_weave_dbl rows exist, so the flow removes the double rows before pdngen and "
         "recreates them after; `tests/test_block.py` runs pdngen both ways and sees "
         "check_power_grid -net VGND and the rail check fail without the workaround.",
         "", "### Cell counts by library", "", "| library | cell | count |", "|---|---|---|"]
    for lib, d in sorted(r["counts"].items()):
        for m, n in sorted(d.items()):
            L.append(f"| {lib} | {m} | {n} |")
        L.append(f"| {lib} | **total** | {sum(d.values())} |")
    sp = timing_spec()
    L += ["", "## Timing (OpenSTA in openroad 26Q2)", "",
          f"From the timing spec (`iris_weave/block/timing.json`): clocks "
          f"{', '.join(f'`{c}`' for c in sp['clocks'])} {s['period']:.1f} ns, propagated (no clock "
          f"tree: the ports drive the flops directly), input transition {sp['input_transition_ns']:g} ns, "
          f"input and output delays {100 * sp['input_delay_fraction']:.0f} % / "
          f"{100 * sp['output_delay_fraction']:.0f} % of the period, {1000 * sp['output_load_pf']:g} fF "
          f"on every output; timing derate early {sp['derate']['early']:g}, late {sp['derate']['late']:g}; "
          f"limits: transition {sp['limits']['max_transition_ns']:g} ns, capacitance "
          f"{sp['limits']['max_capacitance_pf']:g} pF, fanout {sp['limits']['max_fanout']}. "
          f"Parasitics: OpenRCX (`extract_parasitics`) with the kit's rules per RC corner, "
          + ", ".join(f"{c} with `{rcx_rules(v['rc']).name}`" for c, v in sp["corners"].items())
          + ". Liberty: kit sky130_fd_sc_hd and lib/iris_weave__<corner>.lib.", "",
          "| corner | clock (endpoints) | worst setup slack | path | worst hold slack | path |",
          "|---|---|---|---|---|---|"]
    for c in ("tt", "ss"):
        for clock, what in (("clk", "flops, output"), ("cfg_we", "config latches")):
            su, ho = s["slack"].get((c, "setup", clock)), s["slack"].get((c, "hold", clock))
            cell = lambda x: (_fmt(x[0]), f"{x[1]} -> {x[2]}") if x else ("none", "-")
            L.append(f"| {c} ({CORNERS[c][1].split('__')[1][:-4]}) | {clock} ({what}) | "
                     f"{cell(su)[0]} | {cell(su)[1]} | {cell(ho)[0]} | {cell(ho)[1]} |")
    L += ["", "`cfg_we` is declared a clock of the same period and edges as `clk` (the latches' "
          "GATE); paths from the latches to the flops are timed across the two clocks, no false "
          "paths. A transparent latch borrows time, so its setup slack reads 0: largest borrow "
          f"seen {s['borrow']} ns of at most {s['max_borrow']} ns allowed."]
    if s.get("arrival"):
        L += ["", "Pass gates: the Liberty of a pass cell has no timing arcs (a bidirectional "
              "transmission gate; its DC on-resistance and off-leakage are signed off in the library "
              "flow instead), so a path ends at the pass gate's track pin and the segment after it, "
              "to `q`, is not timed: `q` is an unconstrained endpoint by construction. Latest "
              "arrival at the pass-gate pins (unconstrained paths): "
              + "; ".join(f"{c} {pin} {a:.3f} ns from {sp}" for (c, pin), (a, sp) in sorted(s["arrival"].items()))
              + "."]
    if r["tile"].untimed:
        L += ["", f"Not timed: {', '.join(r['tile'].untimed)} has no Liberty (draft, characterisation "
              "incomplete), so paths into and out of it are unconstrained"
              + "."]
    if s["unconstrained"]:
        L += ["", f"Unconstrained endpoints reported by OpenSTA: {', '.join(s['unconstrained'])}."]
    L += ["", "## Sign-off of the merged GDS", "",
          "Merged with KLayout (`$FLOW_HOME/util/def2stream.py`, routed DEF + kit GDS + library GDS, "
          "drafts' GDS generated by the flow).", "",
          "| check | result |", "|---|---|",
          f"| Magic drc(full), hierarchy kept | {r['magic']['count']} errors "
          f"{r['magic']['why'] if r['magic']['why'] else ''} |",
          f"| KLayout kit deck (feol, beol, offgrid) | {r['klayout']['count']} errors "
          f"{r['klayout']['per'] if r['klayout']['per'] else ''} |",
          f"| netgen LVS (Magic extraction vs routed Verilog, kit spice + library CDL) | {r['lvs']['final']} |",
          f"| iverilog gate-level simulation of the routed netlist | {r['sim']['checks']} checks, "
          f"{r['sim']['errors']} errors over programs {', '.join(n for n, _, _ in PROGRAMS)} "
          f"(route on) and {PROGRAMS[0][0]} with each of {', '.join(x['inst'] for x in r['tile'].route) or 'none'} "
          f"turned off (q must read x) |",
          "", "LVS and the pass gate: the sbpass_1 pins T0/T1 are inout in its LEF, Liberty and Verilog "
          "(the CDL has no directions); netgen compares them as plain terminals of the two track nets, which matched "
          "above (a transmission gate's T0/T1 are symmetric, so a swap of the two would also match). "
          "A track whose driver or switch is off floats (no keeper in this tile); the bench "
          "checks that it does.",
          "", "The simulation uses the library's Verilog models with their specify blocks "
          "(iverilog -gspecify: path delays; iverilog does not run the timing checks) and the kit "
          "models from $PDK_ROOT (FUNCTIONAL, UNIT_DELAY=#1).", "",
          "## Run time", "", "| stage | seconds |", "|---|---|"]
    for k, t in r["times"].items():
        L.append(f"| {k} | {t:.1f} |")
    L.append(f"| **total** | {sum(r['times'].values()):.1f} |")
    path.write_text("\n".join(L) + "\n")
    return path


def run_block(report: bool = True) -> dict:
    times: dict[str, float] = {}

    def stage(name, fn, *a, **k):
        t0 = time.time()
        res = fn(*a, **k)
        times[name] = time.time() - t0
        print(f"[block] {name}: {times[name]:.1f} s", flush=True)
        return res

    v = stage("views (GDS, draft LEF, tile.v)", views)
    DOUBLE_MASTERS.update(c.name for c in v["cells"] if c.height > 3.0)
    p = stage("place and route (openroad)", pnr, v)
    rails = check_rails(p["def"].read_text())
    s = stage("sta tt+ss (openroad)", sta, p)
    g = stage("merge GDS (klayout)", merge_gds, v, p)
    mg = stage("Magic DRC + extraction", magic, g)
    kl = stage("KLayout DRC", klayout_drc, g)
    lv = stage("netgen LVS", lvs, v, mg["spice"], p["verilog_pg"])
    sim = stage("gate-level simulation", simulate, v, p["verilog"])
    r = {"tile": v["tile"], "cells": v["cells"], "pnr": p, "rails": rails, "sta": s, "gds": g,
         "magic": mg, "klayout": kl, "lvs": lv, "sim": sim, "times": times,
         "flops": {c.name for c in v["cells"] if c.function == "flop"},
         "counts": cell_counts(p["verilog"], v)}
    if report:
        print(write_report(r))
    return r


def main() -> int:
    r = run_block()
    ok = (all(r["pnr"]["pgcheck"].get(n) for n in ("VPWR", "VGND")) and not r["rails"]
          and r["pnr"]["route_drc"] == 0 and r["pnr"]["antenna"] == 0 and r["magic"]["count"] == 0 and r["klayout"]["count"] == 0
          and r["lvs"]["match"] and r["sim"]["errors"] == 0 and r["sim"]["checks"] > 0
          and all(slack_met(v[0]) for v in r["sta"]["slack"].values())
          and r["sta"]["limit_violations"] == 0)
    print("[block] clean" if ok else "[block] NOT clean", flush=True)
    return 0 if ok else 1
