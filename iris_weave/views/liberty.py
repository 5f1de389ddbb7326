"""Liberty writer: characterisation data (iris_weave.charz.characterise) ->
lib/iris_weave__<corner>.lib in the kit's units and conventions.

Units: time 1ns, capacitance 1pF, voltage 1V, current 1mA, resistance
1kohm, leakage 1nW, internal energy pJ.  Thresholds as the kit declares:
delay 50 %, slew 20-80 %.  Every number is rounded to SIG significant
digits and written in positional notation, so a regeneration from the same
simulations is byte-identical.
"""
from __future__ import annotations

import re

from pathlib import Path

import numpy as np

from iris_weave import paths

SIG = 4
LIB_PREFIX = "iris_weave"


def num(v: float) -> str:
    if v == 0 or abs(v) < 1e-12:
        return "0.0"
    r = float(f"{v:.{SIG}g}")
    s = np.format_float_positional(r, trim="-")
    return s if "." in s else s + ".0"


def _vec(v) -> str:
    return '"' + ", ".join(num(x) for x in v) + '"'


def _table(out: list[str], ind: str, name: str, tmpl: str, idx: list[list[float]], m):
    out.append(f"{ind}{name} (\"{tmpl}\") {{")
    for k, ix in enumerate(idx, 1):
        out.append(f"{ind}    index_{k}({_vec(ix)});")
    m = np.atleast_2d(np.array(m, dtype=float))
    if len(idx) == 1:
        out.append(f"{ind}    values({_vec(m[0])});")
    else:
        rows = [_vec(r) for r in m]
        out.append(f"{ind}    values(" + ", \\\n".join(
            (rows[0] if i == 0 else f"{ind}        {r}") for i, r in enumerate(rows)) + ");")
    out.append(f"{ind}}}")


def lib_path(corner: str) -> Path:
    return paths.ROOT / "lib" / f"{LIB_PREFIX}__{corner}.lib"


def write(datas: list[dict], corner: str, out: Path | None = None,
          keep_from: Path | None = None) -> Path:
    """Write the Liberty of ``datas`` at ``corner``.  With ``keep_from`` (an
    existing Liberty of the same corner), the cells it holds that ``datas``
    does not characterise are carried over unchanged, so characterising a few
    cells leaves the others in the file."""
    out = Path(out or lib_path(corner))
    keep = {}
    if keep_from is not None and Path(keep_from).exists():
        have = {d["cell"] for d in datas if d["corner"] == corner}
        keep = {c: b for c, b in cell_blocks(Path(keep_from).read_text()).items() if c not in have}
    text = render(datas, corner, keep)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def cell_blocks(text: str) -> dict[str, list[str]]:
    """The ``cell (...) { ... }`` groups of a Liberty written by render(), as lines."""
    import re
    out, cur, name = {}, None, None
    for line in text.splitlines():
        m = re.match(r'^    cell \("([^"]+)"\) \{$', line)
        if m:
            name, cur = m.group(1), [line]
            continue
        if cur is not None:
            cur.append(line)
            if line == "    }":
                out[name] = cur
                cur = None
    return out


def render(datas: list[dict], corner: str, keep: dict[str, list[str]] | None = None) -> str:
    ds = sorted((d for d in datas if d["corner"] == corner), key=lambda d: d["cell"])
    if not ds:
        raise ValueError(f"no characterisation data for corner {corner}")
    d0 = ds[0]
    vdd, temp = d0["vdd"], d0["temp"]
    ix = d0["index"]
    for d in ds:
        if d["index"]["slew"] != ix["slew"] or d["index"]["constraint"] != ix["constraint"]:
            raise ValueError(f"{d['cell']}: slew indices differ from {d0['cell']}")
    ns, nc = len(ix["slew"]), len(ix["constraint"])
    L = [f'library ("{LIB_PREFIX}__{corner}") {{',
         '    technology("cmos");',
         '    delay_model : "table_lookup";',
         '    bus_naming_style : "%s[%d]";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    leakage_power_unit : "1nW";',
         '    current_unit : "1mA";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit(1.0, "pf");',
         '    revision : 1.0;',
         '    default_cell_leakage_power : 0.0;',
         '    default_fanout_load : 1.0;',
         '    default_inout_pin_cap : 0.0;',
         '    default_input_pin_cap : 0.0;',
         '    default_max_transition : 1.5;',
         '    default_output_pin_cap : 0.0;',
         f'    default_operating_conditions : "{corner}";',
         f'    operating_conditions ("{corner}") {{',
         f'        voltage : {num(vdd)};',
         '        process : 1.0;',
         f'        temperature : {num(temp)};',
         '        tree_type : "balanced_tree";',
         '    }',
         f'    nom_process : 1.0;',
         f'    nom_temperature : {num(temp)};',
         f'    nom_voltage : {num(vdd)};',
         '    input_threshold_pct_fall : 50.0;',
         '    input_threshold_pct_rise : 50.0;',
         '    output_threshold_pct_fall : 50.0;',
         '    output_threshold_pct_rise : 50.0;',
         '    slew_derate_from_library : 1.0;',
         '    slew_lower_threshold_pct_fall : 20.0;',
         '    slew_lower_threshold_pct_rise : 20.0;',
         '    slew_upper_threshold_pct_fall : 80.0;',
         '    slew_upper_threshold_pct_rise : 80.0;',
         '    voltage_map("VGND", 0.0);',
         '    voltage_map("VNB", 0.0);',
         f'    voltage_map("VPB", {num(vdd)});',
         f'    voltage_map("VPWR", {num(vdd)});',
         '    power_lut_template ("power_inputs_1") {',
         '        variable_1 : "input_transition_time";',
         f'        index_1({_vec(range(1, ns + 1))});',
         '    }',
         '    power_lut_template ("power_outputs_1") {',
         '        variable_1 : "input_transition_time";',
         '        variable_2 : "total_output_net_capacitance";',
         f'        index_1({_vec(range(1, ns + 1))});',
         f'        index_2({_vec(range(1, 8))});',
         '    }',
         '    lu_table_template ("del_1_7_7") {',
         '        variable_1 : "input_net_transition";',
         '        variable_2 : "total_output_net_capacitance";',
         f'        index_1({_vec(range(1, ns + 1))});',
         f'        index_2({_vec(range(1, 8))});',
         '    }',
         f'    lu_table_template ("vio_{nc}_{nc}_1") {{',
         '        variable_1 : "related_pin_transition";',
         '        variable_2 : "constrained_pin_transition";',
         f'        index_1({_vec(range(1, nc + 1))});',
         f'        index_2({_vec(range(1, nc + 1))});',
         '    }']
    blocks = {d["cell"]: _cell(d, nc) for d in ds}
    blocks.update({c: b for c, b in (keep or {}).items() if c not in blocks})
    for c in sorted(blocks):
        L += blocks[c]
    L += ["}", ""]
    return "\n".join(L)


def footprint(cell: str) -> str:
    """The cell's footprint: its name without the drive strength, as the kit
    names them (sky130_fd_sc_hd__dfxtp), so a flow's sizing swaps only drives
    of one cell, never one flop (or one height) for another."""
    return "iris_weave__" + re.sub(r"_\d+$", "", cell)


def _leakage_lines(leakage: list[dict]) -> list[str]:
    i1 = " " * 8
    L = []
    for lk in sorted(leakage, key=lambda x: x["when"]):
        L += [f"{i1}leakage_power () {{", f"{i1}    value : {num(lk['value'])};",
              f'{i1}    when : "{lk["when"]}";', f"{i1}}}"]
    return L


def replace_leakage(text: str, cell: str, leakage: list[dict], mean: float) -> str:
    """The Liberty text with ``cell``'s leakage_power groups and
    cell_leakage_power written anew (as the writer writes them) and its
    footprint line present; nothing else of the cell changes."""
    head = f'    cell ("{cell}") {{\n'
    a = text.find(head)
    if a < 0:
        raise ValueError(f"no cell {cell} in the Liberty text")
    b = text.find('\n    cell ("', a + len(head))
    b = len(text) if b < 0 else b + 1
    body = text[a + len(head):b].split("\n")
    i1 = " " * 8
    out, k = [], 0
    while k < len(body):
        ln = body[k]
        if ln == f"{i1}leakage_power () {{":
            k += 4                                      # the group's four lines
            continue
        if ln.startswith(f"{i1}cell_footprint :"):
            k += 1
            continue
        if ln.startswith(f"{i1}cell_leakage_power :"):
            ln = f"{i1}cell_leakage_power : {num(mean)};"
        out.append(ln)
        k += 1
    new = [f'{i1}cell_footprint : "{footprint(cell)}";'] + _leakage_lines(leakage) + out
    return text[:a] + head + "\n".join(new) + text[b:]


def _cell(d: dict, nc: int) -> list[str]:
    sp, ix = d["spec"], d["index"]
    S, LD, CS = ix["slew"], ix["load"], ix["constraint"]
    i1 = " " * 8
    L = [f'    cell ("{d["cell"]}") {{', f'{i1}cell_footprint : "{footprint(d["cell"])}";']
    L += _leakage_lines(d["leakage"])
    L.append(f"{i1}area : {num(d['area'])};")
    L.append(f"{i1}cell_leakage_power : {num(d['cell_leakage'])};")
    if sp.get("bits"):      # multi-bit storage: one ff/latch group per bit, IQ<i>
        en = ("!" if not sp["clock_active"] else "") + sp["clock"]
        for i, (dpin, _) in enumerate(sp["bits"]):
            if sp["kind"] == "ff":
                L += [f'{i1}ff ("IQ{i}","IQ{i}_N") {{', f'{i1}    clocked_on : "{en}";',
                      f'{i1}    next_state : "{dpin}";', f"{i1}}}"]
            else:
                L += [f'{i1}latch ("IQ{i}","IQ{i}_N") {{', f'{i1}    enable : "{en}";',
                      f'{i1}    data_in : "{dpin}";', f"{i1}}}"]
    elif sp["kind"] == "ff":
        clk = ("!" if not sp["clock_active"] else "") + sp["clock"]
        L += [f'{i1}ff ("IQ","IQ_N") {{', f'{i1}    clocked_on : "{clk}";',
              f'{i1}    next_state : "{sp["data"]}";', f"{i1}}}"]
    elif sp["kind"] == "latch":
        en = ("!" if not sp["clock_active"] else "") + sp["clock"]
        L += [f'{i1}latch ("IQ","IQ_N") {{', f'{i1}    enable : "{en}";',
              f'{i1}    data_in : "{sp["data"]}";', f"{i1}}}"]
    pgs = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None),
           ("VPB", "nwell", None), ("VPWR", "primary_power", "VPB"))
    if "power_pins" in d:    # a cell with its own well taps: only its rails
        pgs = [(pg, typ, None) for pg, typ, _ in pgs if pg in d["power_pins"]]
    for pg, typ, bias in pgs:
        L.append(f'{i1}pg_pin ("{pg}") {{')
        L.append(f'{i1}    pg_type : "{typ}";')
        if bias:
            L.append(f'{i1}    related_bias_pin : "{bias}";')
        elif typ in ("pwell", "nwell"):
            L.append(f'{i1}    physical_connection : "device_layer";')
        L += [f'{i1}    voltage_name : "{pg}";', f"{i1}}}"]
    i2, i3 = " " * 12, " " * 16
    for p in sorted(d["pins"]):
        info = d["pins"][p]
        L.append(f'{i1}pin ("{p}") {{')
        L.append(f'{i2}direction : "{info["direction"]}";')
        L += [f'{i2}related_ground_pin : "VGND";', f'{i2}related_power_pin : "VPWR";']
        if info["direction"] in ("input", "inout"):
            L.append(f"{i2}capacitance : {num(info['capacitance'])};")
            L.append(f"{i2}rise_capacitance : {num(info['rise_capacitance'])};")
            L.append(f"{i2}fall_capacitance : {num(info['fall_capacitance'])};")
            L.append(f'{i2}clock : "{"true" if info["clock"] else "false"}";')
            L.append(f"{i2}max_transition : {num(S[-1])};")
            for lvl in ("high", "low"):
                if f"min_pulse_width_{lvl}" in info:
                    L.append(f"{i2}min_pulse_width_{lvl} : {num(info[f'min_pulse_width_{lvl}'])};")
            if info.get("power"):
                L.append(f"{i2}internal_power () {{")
                for dd in ("fall", "rise"):
                    _table(L, i3, f"{dd}_power", "power_inputs_1", [S], [info["power"][dd]])
                L.append(f"{i2}}}")
            for c in d["constraints"]:
                if c["pin"] != p:
                    continue
                L.append(f"{i2}timing () {{")
                L.append(f'{i3}related_pin : "{c["related"]}";')
                L.append(f'{i3}timing_type : "{c["timing_type"]}";')
                for dd in ("fall", "rise"):
                    _table(L, i3, f"{dd}_constraint", f"vio_{nc}_{nc}_1", [CS, CS], c[dd])
                L.append(f"{i2}}}")
        else:
            L.append(f'{i2}function : "{info["function"]}";')
            if info.get("three_state"):
                L.append(f'{i2}three_state : "{info["three_state"]}";')
            L.append(f"{i2}max_capacitance : {num(info['max_capacitance'])};")
            L.append(f'{i2}power_down_function : "(!VPWR + VGND)";')
            for a in d["arcs"]:
                if a["output"] != p:
                    continue
                L.append(f"{i2}internal_power () {{")
                L.append(f'{i3}related_pin : "{a["related"]}";')
                for dd in ("fall", "rise"):
                    _table(L, i3, f"{dd}_power", "power_outputs_1", [S, LD], a[f"{dd}_power"])
                L.append(f"{i2}}}")
            for a in d["arcs"]:
                if a["output"] != p:
                    continue
                L.append(f"{i2}timing () {{")
                L.append(f'{i3}related_pin : "{a["related"]}";')
                L.append(f'{i3}timing_sense : "{a["sense"]}";')
                L.append(f'{i3}timing_type : "{a["timing_type"]}";')
                for key in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
                    _table(L, i3, key, "del_1_7_7", [S, LD], a[key])
                L.append(f"{i2}}}")
        L.append(f"{i1}}}")
    L.append("    }")
    return L
