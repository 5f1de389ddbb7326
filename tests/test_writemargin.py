"""Write margin under mismatch (iris_weave.charz.writemargin, SPEC.md section 3).

(a) the CI sample: CI_SAMPLES at CI_CORNER for every cell that states
    ``write_margin`` gives no failed write; SPEC.md states the code's values;
(b) reports/writemargin.md: every row's yield, bound and verdict recomputed
    from its counts, each cell's verdict from its rows, the seed base and the
    pulse widths against the code and the Liberty; a row with one failure
    more, a changed bound and a flipped verdict are caught on copies;
(c) the bench deck read by this file's own parser: every data pin node
    driven by one buf_1 instance and nothing else, that subcircuit the kit's,
    the enable pulses as wide as the Liberty says (read here with
    tests/libparse.py) with 40 ps edges, the ``_mm`` section, temperature and
    supply, ``setseed SEED0 + i`` before each sample's reset; a copy of the
    module with tests/cases/writemargin/ideal_driver.patch (the data pin on an
    ideal source) is refused, and so are decks edited by one item;
(d) the Clopper-Pearson bound and the min/max behind the verdicts on unequal
    inputs in both orders;
(e) garbled or missing inputs raise: no Liberty file, cell, pin or value, an
    unreadable or missing measurement, data not settled, samples that drew
    the same circuit;
(f) a copy of cells/cfglat_1/ with tests/cases/writemargin/keeper_double.patch
    applied, built, extracted and LVS-checked by the project's own flow
    functions: the CI sample on it must find a failed write.
"""
from __future__ import annotations

import importlib.util
import math
import re
import shutil
import subprocess
import sys
import uuid
from pathlib import Path

import pytest

import libparse
from iris_weave import cells, flow, paths, tech
from iris_weave.charz import montecarlo as mc
from iris_weave.charz import spec as specmod
from iris_weave.charz import writemargin as wm
from iris_weave.jobs import HANG_S
from iris_weave.signoff import extract, lvs

CASES = paths.TESTS / "cases" / "writemargin"
REPORT = paths.ROOT / "reports" / "writemargin.md"
WM_CELLS = wm.write_margin_cells()
KEEPER_CELL = "cfglat_1"


@pytest.fixture(scope="module")
def targets():
    return {c: wm.target(c) for c in WM_CELLS}


# ---------------------------------------------------------------- (a)
def test_some_cell_states_write_margin():
    assert KEEPER_CELL in WM_CELLS, "cfglat_1 must state \"write_margin\": true"


@pytest.mark.parametrize("cell", WM_CELLS)
def test_ci_sample_writes_without_failure(cell, targets, tmp_path):
    """SPEC.md section 3: CI_SAMPLES samples at CI_CORNER, no failed write."""
    r = wm.run_corner(targets[cell], wm.CI_CORNER, wm.CI_SAMPLES, workdir=tmp_path,
                      log=lambda m: None, stop_at_failure=True)
    assert (r["fail0"], r["fail1"]) == (0, 0), (
        f"{cell} at {wm.CI_CORNER}: {r['fail1']} failures writing 1, {r['fail0']} writing 0 "
        f"in the {r['samples']} samples run before stopping (seeds {r['failing_seeds'][:10]}; "
        f"{tmp_path}); reports/writemargin.md has the full counts")
    assert not r["stopped"] and r["samples"] == wm.CI_SAMPLES
    assert r["seeds"] == [wm.SEED0, wm.SEED0 + wm.CI_SAMPLES - 1]


def test_spec_states_the_codes_values():
    sec = re.search(r"^## 3\. Write margin\n(.*?)^## 4\.", (paths.ROOT / "SPEC.md").read_text(),
                    re.M | re.S).group(1)
    flat = " ".join(sec.split())
    for c in tech.WRITE_MARGIN_CORNERS:
        assert c in flat, c
    assert f"{wm.EDGE * 1e12:.0f} ps 0-100 % edges" in flat
    assert f"within {wm.RAIL * 100:.0f} % of the written value's rail {wm.CHECK * 1e9:g} ns" in flat
    assert f"{wm.SAMPLES} samples per corner" in flat
    assert f"CI runs {wm.CI_SAMPLES} samples at {wm.CI_CORNER}" in flat
    assert f"every bound above {wm.TARGET * 100:.1f} %" in flat
    assert f"one-sided {wm.CONFIDENCE * 100:.0f} % Clopper-Pearson" in flat
    assert tech.WEAK_DRIVER in flat and "`_mm`" in flat and "min_pulse_width_high" in flat


# ---------------------------------------------------------------- (b)
ROW = re.compile(r"^\| (\S+) \| (\S+) \| ([\d.]+) \| `([^`]+)` (\S+) \| (\d+) \| (\d+)\.\.(\d+) \| "
                 r"(\d+) \| (\d+) \| (\d+) \| ([\d.]+) % \| ([\d.]+) % \| (pass|fail) \|$", re.M)
VERDICT = re.compile(r"^- \*\*(\S+): (passes|fails) SPEC\.md section 3\*\*", re.M)


def report_rows(text: str) -> list[dict]:
    out = []
    for m in ROW.finditer(text):
        g = m.groups()
        out.append({"cell": g[0], "corner": g[1], "width_ps": float(g[2]), "liberty": g[3],
                    "attr": g[4], "n": int(g[5]), "seed_first": int(g[6]),
                    "seed_last": int(g[7]), "fail1": int(g[8]), "over1": int(g[9]),
                    "fail0": int(g[10]), "yield": float(g[11]), "bound": float(g[12]),
                    "verdict": g[13]})
    return out


def report_faults(text: str) -> list[str]:
    """Every figure of the report that does not follow from its counts."""
    rows = report_rows(text)
    table = [ln for ln in text.splitlines() if ln.startswith("| ") and not ln.startswith("| cell")]
    out = []
    if not rows:
        return ["no result row"]
    if len(table) != len(rows):
        out.append(f"{len(table) - len(rows)} table lines not read as rows")
    m = re.search(r"Sample i = `setseed (\d+) \+ i`", text)
    if not m or int(m.group(1)) != wm.SEED0:
        out.append(f"seed base {m and m.group(1)}, the code's is {wm.SEED0}")
    for r in rows:
        at = f"{r['cell']} {r['corner']}"
        n, f0, f1 = r["n"], r["fail0"], r["fail1"]
        if f0 + f1 > n:
            out.append(f"{at}: {f0} + {f1} failures in {n} samples")
            continue
        k = n - f0 - f1
        if not n - f1 - f0 <= r["over1"] <= n - f1:
            out.append(f"{at}: {r['over1']} writes of 0 over a 1 with {f1}/{f0} failures")
        if abs(100 * k / n - r["yield"]) > 0.005 + 1e-9:
            out.append(f"{at}: yield {r['yield']} %, its counts give {100 * k / n:.2f} %")
        lb = 100 * mc.cp_lower(k, n)
        if abs(lb - r["bound"]) > 0.0005 + 1e-9:
            out.append(f"{at}: bound {r['bound']} %, its counts give {lb:.3f} %")
        ok = k == n and mc.cp_lower(k, n) > wm.TARGET
        if r["verdict"] != ("pass" if ok else "fail"):
            out.append(f"{at}: verdict {r['verdict']}, its counts give {'pass' if ok else 'fail'}")
        if (r["seed_first"], r["seed_last"]) != (wm.SEED0, wm.SEED0 + n - 1):
            out.append(f"{at}: seeds {r['seed_first']}..{r['seed_last']} for {n} samples")
    verdicts = dict(VERDICT.findall(text))
    for cell in dict.fromkeys(r["cell"] for r in rows):
        mine = [r for r in rows if r["cell"] == cell]
        ok = ({r["corner"] for r in mine} == set(tech.WRITE_MARGIN_CORNERS)
              and all(r["fail0"] == r["fail1"] == 0 for r in mine)
              and min(mc.cp_lower(r["n"], r["n"]) for r in mine) > wm.TARGET)
        if verdicts.get(cell) != ("passes" if ok else "fails"):
            out.append(f"{cell}: verdict {verdicts.get(cell)}, its rows give "
                       f"{'passes' if ok else 'fails'}")
    return out


def liberty_width_ps(cell: str, pin: str, attr: str, corner: str) -> float:
    """The pulse width (ps) of the Liberty serving ``corner``, read with tests/libparse."""
    ch = tech.nearest_characterised(corner).name
    lib = libparse.parse((paths.ROOT / "lib" / f"iris_weave__{ch}.lib").read_text())
    assert lib.attrs["time_unit"] == "1ns"
    return 1e3 * float(lib.one("cell", cell).one("pin", pin).attrs[attr])


def test_report_recomputed_from_its_counts():
    text = REPORT.read_text()
    rows = report_rows(text)
    assert report_faults(text) == []
    assert {r["cell"] for r in rows} == set(WM_CELLS), "a write_margin cell is not in the report"
    assert "Made by `python -m iris_weave.charz.writemargin" in text
    assert re.search(r"at commit [0-9a-f]{12}", text)
    for r in rows:
        sp = specmod.from_cell(cells.load(r["cell"]))
        attr = "min_pulse_width_high" if sp.clock_active else "min_pulse_width_low"
        assert r["attr"] == attr
        want = liberty_width_ps(r["cell"], sp.clock, attr, r["corner"])
        assert r["width_ps"] == pytest.approx(want, abs=0.005), (
            f"{r['cell']} {r['corner']}: report used {r['width_ps']} ps, the Liberty now "
            f"says {want} ps: run make writemargin again")


def _edit_row(text: str, k: int, **change) -> str:
    m = list(ROW.finditer(text))[k]
    g = list(m.groups())
    names = ["cell", "corner", "width", "liberty", "attr", "n", "s0", "s1", "fail1", "over1",
             "fail0", "yield", "bound", "verdict"]
    for key, v in change.items():
        g[names.index(key)] = v(g[names.index(key)]) if callable(v) else v
    line = (f"| {g[0]} | {g[1]} | {g[2]} | `{g[3]}` {g[4]} | {g[5]} | {g[6]}..{g[7]} | {g[8]} | "
            f"{g[9]} | {g[10]} | {g[11]} % | {g[12]} % | {g[13]} |")
    return text[:m.start()] + line + text[m.end():]


def test_damaged_report_copies_are_caught():
    text = REPORT.read_text()
    assert report_faults(text) == []
    # a row with one failure more (writing 1; writing 0 where no write of 1 is left)
    for k, r in enumerate(report_rows(text)):
        if r["fail0"] + r["fail1"] < r["n"]:
            bad = _edit_row(text, k, fail1=lambda v: str(int(v) + 1),
                            over1=lambda v: str(max(0, int(v) - 1)))
        else:
            bad = _edit_row(text, k, fail0=lambda v: str(int(v) + 1))
        assert report_faults(bad), f"row {k} with one failure more"
    # a bound changed in its last printed digit
    bad = _edit_row(text, 0, bound=lambda v: f"{float(v) + 0.001:.3f}")
    assert any("bound" in f for f in report_faults(bad))
    # a verdict flipped, in a row and in a cell's line
    bad = _edit_row(text, 0, verdict=lambda v: "pass" if v == "fail" else "fail")
    assert any("verdict" in f for f in report_faults(bad))
    cell = report_rows(text)[0]["cell"]
    m = re.search(rf"^- \*\*{cell}: (passes|fails) ", text, re.M)
    flip = "fails" if m.group(1) == "passes" else "passes"
    bad = text[:m.start(1)] + flip + text[m.end(1):]
    assert any(f.startswith(f"{cell}: verdict") for f in report_faults(bad))
    # another seed base
    bad = text.replace(f"`setseed {wm.SEED0} + i`", f"`setseed {wm.SEED0 + 1} + i`")
    assert any("seed base" in f for f in report_faults(bad))


def test_a_stopped_run_is_no_report_row():
    r = {"cell": "c", "corner": wm.CI_CORNER, "samples": 50, "stopped": False,
         "seeds": [wm.SEED0, wm.SEED0 + 49], "width_s": 1e-10, "liberty": "lib/x.lib:1",
         "attr": "min_pulse_width_high", "fail0": 0, "fail1": 1, "over1": 49, "failing": 1,
         "bound": wm.lower_bound(49, 50), "passes": False}
    assert wm.fmt_row(r).startswith("| c |")
    for bad in (dict(r, stopped=True), dict(r, seeds=[wm.SEED0, wm.SEED0 + 74])):
        with pytest.raises(wm.WriteMarginError, match="stopped"):
            wm.fmt_row(bad)


# ---------------------------------------------------------------- (c)
def _cards(text: str) -> tuple[list[str], dict[str, tuple[list[str], list[str]]], list[str]]:
    """(top-level cards, subcircuits name -> (ports, body), .control commands)."""
    text = re.sub(r"\n\+", " ", text)
    top, subs, ctl = [], {}, []
    cur = None
    in_ctl = False
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        low = s.lower()
        if in_ctl:
            if low == ".endc":
                in_ctl = False
            else:
                ctl.append(s)
        elif low == ".control":
            in_ctl = True
        elif low.startswith(".subckt"):
            t = s.split()
            cur = t[1]
            subs[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            subs[cur][1].append(s)
        else:
            top.append(s)
    return top, subs, ctl


_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2,
          "b": 2, "m": 4}


def _nodes(card: str) -> list[str]:
    t = card.split()
    k = t[0][0].lower()
    if k == "x":
        pos = [x for x in t[1:] if "=" not in x]
        return [x.lower() for x in pos[:-1]]
    if k not in _NODES:
        raise AssertionError(f"element kind {t[0]!r} not known to the deck check")
    return [x.lower() for x in t[1:1 + _NODES[k]]]


def _model(card: str) -> str:
    return [x for x in card.split()[1:] if "=" not in x][-1]


def _kit_driver() -> tuple[list[str], list[str]]:
    text = re.sub(r"\n\+", " ", tech.HD_SPICE.read_text())
    m = re.search(rf"^\.subckt\s+{tech.WEAK_DRIVER}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    assert m, f"{tech.HD_SPICE}: no {tech.WEAK_DRIVER}"
    body = [" ".join(ln.split()) for ln in m.group(2).splitlines()
            if ln.strip() and not ln.strip().startswith("*")]
    return m.group(1).split(), body


def _pwl(card: str) -> list[tuple[float, float]]:
    m = re.search(r"PWL\s*\(([^)]*)\)", card, re.I)
    assert m, f"not a PWL source: {card}"
    v = [float(x) for x in m.group(1).split()]
    return list(zip(v[::2], v[1::2]))


def _pulses(pts, on: float, off: float) -> list[tuple[float, float, float, float]]:
    """(50 % rise, 50 % fall, rise 0-100 %, fall 0-100 %) of every pulse to ``on``."""
    mid = (on + off) / 2
    out, start = [], None
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 - mid) * (v1 - mid) < 0:
            tc = t0 + (t1 - t0) * (mid - v0) / (v1 - v0)
            if abs(v1 - on) < abs(v1 - off):
                start = (tc, t1 - t0)
            else:
                out.append((start[0], tc, start[1], t1 - t0))
                start = None
    return out


def deck_faults(text: str, cell: str, corner: str, seeds: list[int],
                lib_width_ps: float) -> list[str]:
    """What is wrong with a write-margin deck, found without the module's code."""
    c = cells.load(cell)
    sp = specmod.from_cell(c)
    data = [d for d, _ in sp.bits] if sp.bits else [sp.data]
    cn = tech.corner(corner)
    top, subs, ctl = _cards(text)
    out = []
    # models and conditions
    libs = [ln.split() for ln in top if ln.lower().startswith(".lib")]
    if [(l[1:]) for l in libs] != [[str(tech.SPICE_LIB), f"{cn.process}_mm"]]:
        out.append(f"models {libs}, want {tech.SPICE_LIB} {cn.process}_mm")
    temps = [ln.split()[1] for ln in top if ln.lower().startswith(".temp")]
    if len(temps) != 1 or float(temps[0]) != cn.temp:
        out.append(f".temp {temps}, want {cn.temp}")
    # the kit's driver
    kports, kbody = _kit_driver()
    if tech.WEAK_DRIVER not in subs:
        out.append(f"no subcircuit {tech.WEAK_DRIVER}")
    elif (subs[tech.WEAK_DRIVER][0], [" ".join(b.split()) for b in subs[tech.WEAK_DRIVER][1]]) \
            != (kports, kbody):
        out.append(f"{tech.WEAK_DRIVER} in the deck is not the kit's")
    # the cell
    incs = [ln.split()[1] for ln in top if ln.lower().startswith(".include")]
    ports = None
    for f in incs:
        m = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", re.sub(r"\n\+", " ", Path(f).read_text()),
                      re.M | re.I)
        if m:
            ports = [x for x in m.group(1).split() if "=" not in x]
    elems = [ln for ln in top if not ln.startswith(".")]
    duts = [e for e in elems if e.split()[0][0].lower() == "x" and _model(e) == cell]
    if ports is None or len(duts) != 1:
        return out + [f"{len(duts)} instances of {cell}, ports {ports}"]
    pin_node = dict(zip(ports, _nodes(duts[0])))
    others = [e for e in elems if e is not duts[0]]
    sources = {n: e for e in others if e[0].lower() == "v" for n in _nodes(e)[:1]}
    supply = pin_node.get("VPWR")
    vdd_src = sources.get(supply)
    if vdd_src is None or float(vdd_src.split()[3]) != cn.vdd:
        out.append(f"supply {supply}: {vdd_src}, want {cn.vdd} V")
    if pin_node.get("VGND") != "0":
        out.append(f"VGND on {pin_node.get('VGND')}")

    def on(node):
        return [e for e in others if node in _nodes(e)]

    for d in data:
        n = pin_node[d]
        drv = on(n)
        if len(drv) != 1 or drv[0][0].lower() != "x" or _model(drv[0]) != tech.WEAK_DRIVER:
            out.append(f"data pin {d} (node {n}) driven by {drv}, want one {tech.WEAK_DRIVER}")
            continue
        conn = dict(zip(kports, _nodes(drv[0])))
        if conn.get("X") != n:
            out.append(f"data pin {d}: {tech.WEAK_DRIVER} output X on {conn.get('X')}")
        if (conn.get("VPWR"), conn.get("VPB"), conn.get("VGND"), conn.get("VNB")) \
                != (supply, supply, "0", "0"):
            out.append(f"data pin {d}: driver supplies {conn}")
        a = on(conn.get("A"))
        if len([e for e in a if e[0].lower() == "v"]) != 1 or len(a) != 2:
            out.append(f"data pin {d}: driver input {conn.get('A')} on {a}")
    # the enable pulses
    en = on(pin_node[sp.clock])
    if len(en) != 1 or en[0][0].lower() != "v":
        out.append(f"enable {sp.clock} driven by {en}")
    else:
        level = (cn.vdd, 0.0) if sp.clock_active else (0.0, cn.vdd)
        ps = _pulses(_pwl(en[0]), *level)
        if len(ps) != 3:
            out.append(f"enable: {len(ps)} pulses, want a long write and two")
        else:
            if ps[0][1] - ps[0][0] < 1e-9:
                out.append(f"enable: first write {(ps[0][1] - ps[0][0]) * 1e12:.1f} ps, not long")
            for r, f, er, ef in ps[1:]:
                if abs((f - r) * 1e12 - lib_width_ps) > 1e-6 * lib_width_ps:
                    out.append(f"enable pulse {(f - r) * 1e12:.4f} ps, Liberty {lib_width_ps} ps")
            for r, f, er, ef in ps:
                if abs(er - 40e-12) > 1e-16 or abs(ef - 40e-12) > 1e-16:
                    out.append(f"enable edges {er * 1e12:.2f}/{ef * 1e12:.2f} ps, want 40 ps")
    # one seed per sample, before its reset
    seen, last = [], None
    for k, cmd in enumerate(ctl):
        w = cmd.split()
        if w[0] == "reset":
            if last is None or ctl[k - 1].split()[0] != "setseed":
                out.append(f"command {k}: reset without a setseed before it")
            seen.append(last)
            last = None
        elif w[0] == "setseed":
            last = int(w[1])
        elif w[0] == "tran" and (not seen or seen[-1] is None):
            out.append(f"command {k}: tran without a seeded reset")
    if seen != seeds:
        out.append(f"seeds {seen}, want {seeds}")
    if sum(1 for c in ctl if c.split()[0] == "tran") != len(seeds):
        out.append("not one transient per sample")
    return out


def _deck(mod, t, corner: str, seeds: list[int]) -> str:
    pulse = mod.liberty_pulse(t.cell, t.enable, t.pulse_attr, corner)
    return mod.deck(t, tech.corner(corner), pulse, seeds)


@pytest.mark.parametrize("corner", tech.WRITE_MARGIN_CORNERS)
def test_deck_structure(corner, targets):
    for cell, t in targets.items():
        seeds = [wm.SEED0 + i for i in range(3)]
        sp = specmod.from_cell(cells.load(cell))
        width = liberty_width_ps(cell, sp.clock, t.pulse_attr, corner)
        assert deck_faults(_deck(wm, t, corner, seeds), cell, corner, seeds, width) == []


def _load_copy(tmp: Path, patch: Path):
    """writemargin.py copied to ``tmp`` with ``patch`` applied, imported as a module."""
    rel = Path("iris_weave/charz/writemargin.py")
    (tmp / rel).parent.mkdir(parents=True)
    shutil.copy(paths.ROOT / rel, tmp / rel)
    r = subprocess.run(["patch", "-p1", "-d", str(tmp), "-i", str(patch)], capture_output=True,
                       text=True, timeout=HANG_S)
    assert r.returncode == 0, f"{patch} does not apply: {r.stdout}{r.stderr}"
    name = f"wm_copy_{uuid.uuid4().hex[:8]}"
    spec = importlib.util.spec_from_file_location(name, tmp / rel)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    spec.loader.exec_module(mod)
    return mod


def _first_lines_say_deliberate(patch: Path) -> None:
    head = patch.read_text().splitlines()[:2]
    assert head and head[0].startswith("#") and "deliberate test bug" in head[0].lower(), head


def test_ideal_driver_copy_is_refused(targets, tmp_path):
    patch = CASES / "ideal_driver.patch"
    _first_lines_say_deliberate(patch)
    mod = _load_copy(tmp_path, patch)
    corner = wm.CI_CORNER
    seeds = [wm.SEED0, wm.SEED0 + 1]
    for cell, t in targets.items():
        sp = specmod.from_cell(cells.load(cell))
        width = liberty_width_ps(cell, sp.clock, t.pulse_attr, corner)
        good = _deck(wm, t, corner, seeds)
        bad = _deck(mod, mod.target(cell, netlist=t.netlist), corner, seeds)
        assert good != bad
        faults = deck_faults(bad, cell, corner, seeds, width)
        assert faults and all("data pin" in f for f in faults), faults


def test_edited_decks_are_refused(targets):
    corner = wm.CI_CORNER
    seeds = [wm.SEED0 + i for i in range(3)]
    cell, t = next(iter(targets.items()))
    sp = specmod.from_cell(cells.load(cell))
    width = liberty_width_ps(cell, sp.clock, t.pulse_attr, corner)
    good = _deck(wm, t, corner, seeds)
    assert deck_faults(good, cell, corner, seeds, width) == []
    proc = tech.corner(corner).process
    cases = {
        "models": good.replace(f" {proc}_mm\n", f" {proc}\n"),
        "seeds": good.replace(f"setseed {wm.SEED0 + 1}\n", ""),
        "enable": good,
        "driver": good.replace("w=520000u", "w=1040000u", 1),
    }
    # one pulse 1 ps wider
    tl = wm.Timeline(width * 1e-12)
    cases["enable"] = good.replace(f"{tl.fall1 - wm.EDGE / 2:.9g} ", f"{tl.fall1 - wm.EDGE / 2 + 1e-12:.9g} ")\
        .replace(f"{tl.fall1 + wm.EDGE / 2:.9g} ", f"{tl.fall1 + wm.EDGE / 2 + 1e-12:.9g} ")
    for what, text in cases.items():
        assert text != good, what
        assert deck_faults(text, cell, corner, seeds, width), what
    # a load on the data pin beside its driver
    d = sp.bits[0][0] if sp.bits else sp.data
    extra = good.replace(".control", f"Cextra {d} 0 1f\n.control", 1)
    assert any("data pin" in f for f in deck_faults(extra, cell, corner, seeds, width))


# ---------------------------------------------------------------- (d)
def test_bound_and_verdict_arithmetic():
    assert wm.lower_bound(2995, 2995) > wm.TARGET > wm.lower_bound(2994, 2994)
    assert wm.lower_bound(3000, 3000) > wm.TARGET > wm.lower_bound(2999, 3000)
    for k, n in ((299, 300), (0, 300), (150, 300), (2990, 3000)):
        assert wm.lower_bound(k, n) == mc.cp_lower(k, n)
    assert wm.lower_bound(299, 300) < wm.lower_bound(300, 300)
    with pytest.raises(ValueError):
        wm.lower_bound(300, 299)                 # the counts in the wrong order
    for bad in ((-1, 10), (1, 0), (1.0, 10), (True, 10)):
        with pytest.raises(ValueError):
            wm.lower_bound(*bad)
    assert wm.row_passes(0, 3000) and not wm.row_passes(1, 3000) and not wm.row_passes(0, 2994)
    assert wm.failing_samples(2, 3, 300) == 5
    with pytest.raises(ValueError):
        wm.failing_samples(200, 101, 300)
    lo, hi = wm.lower_bound(2999, 3000), wm.lower_bound(3000, 3000)
    assert wm.worst_bound([lo, hi]) == wm.worst_bound([hi, lo]) == lo
    assert wm.most_failing([0, 3]) == wm.most_failing([3, 0]) == 3
    for f in (wm.worst_bound, wm.most_failing):
        with pytest.raises(ValueError):
            f([])
    good = [{"corner": c, "failing": 0, "bound": hi} for c in tech.WRITE_MARGIN_CORNERS]
    assert wm.cell_passes(good)
    worse = dict(good[2], failing=1, bound=wm.lower_bound(2999, 3000))
    weak = dict(good[2], bound=wm.lower_bound(2994, 2994))
    for bad in (worse, weak):
        rows = good[:2] + [bad] + good[3:]
        assert not wm.cell_passes(rows) and not wm.cell_passes(rows[::-1])
    assert not wm.cell_passes(good[:-1])


# ---------------------------------------------------------------- (e)
LIB = """library ("x") {
    time_unit : "1ns";
    cell ("c") {
        pin ("GATE") {
            direction : "input";
            %s
        }
    }
}
"""


def test_liberty_inputs_missing_or_garbled(tmp_path):
    f = tmp_path / "x.lib"
    f.write_text(LIB % "min_pulse_width_high : 0.25;")
    p = wm.liberty_pulse("c", "GATE", "min_pulse_width_high", "sf_n40C_1v60", f)
    assert p.width == pytest.approx(0.25e-9, rel=1e-12, abs=0) and p.source.endswith("x.lib:6")
    for body, cell, pin, msg in [
            ("min_pulse_width_low : 0.25;", "c", "GATE", "no min_pulse_width_high"),
            ("min_pulse_width_high : 0.25;", "d", "GATE", "no cell d"),
            ("min_pulse_width_high : 0.25;", "c", "CLK", "no pin CLK"),
            ("min_pulse_width_high : fast;", "c", "GATE", "not a number"),
            ("min_pulse_width_high : -0.1;", "c", "GATE", "not a positive"),
            ("min_pulse_width_high : 0.25", "c", "GATE", "")]:
        f.write_text(LIB % body)
        with pytest.raises(wm.WriteMarginError, match=re.escape(str(f)) + ".*" + msg):
            wm.liberty_pulse(cell, pin, "min_pulse_width_high", "sf_n40C_1v60", f)
    with pytest.raises(wm.WriteMarginError, match="no Liberty file"):
        wm.liberty_pulse("c", "GATE", "min_pulse_width_high", "sf_n40C_1v60", tmp_path / "no.lib")
    f.write_text((LIB % "min_pulse_width_high : 0.25;").replace('time_unit : "1ns";', ""))
    with pytest.raises(wm.WriteMarginError, match="time_unit"):
        wm.liberty_pulse("c", "GATE", "min_pulse_width_high", "sf_n40C_1v60", f)
    # the library's own file with the attribute taken out of the cell's enable pin
    real = paths.ROOT / "lib" / "iris_weave__ss_100C_1v60.lib"
    p = wm.liberty_pulse(KEEPER_CELL, "GATE", "min_pulse_width_high", "sf_n40C_1v60")
    line = int(p.source.rsplit(":", 1)[1])
    lines = real.read_text().splitlines(keepends=True)
    assert "min_pulse_width_high" in lines[line - 1]
    cut = tmp_path / real.name
    cut.write_text("".join(lines[:line - 1] + lines[line:]))
    with pytest.raises(wm.WriteMarginError, match=re.escape(str(cut)) + r":\d+: pin GATE of cell "
                       + KEEPER_CELL + " has no min_pulse_width_high"):
        wm.liberty_pulse(KEEPER_CELL, "GATE", "min_pulse_width_high", "sf_n40C_1v60", cut)


def _fake_out(n: int, m: int, value="1.6") -> str:
    return "\n".join(f"wm{i}_{k}               =  {value}" for i in range(n) for k in range(m))


def test_measurements_missing_or_garbled():
    assert wm.read_measurements(_fake_out(2, 3), 2, 3, "w") == [[1.6] * 3] * 2
    with pytest.raises(wm.WriteMarginError, match="w: sample 1 has no measurement wm1_2"):
        wm.read_measurements(_fake_out(2, 3).rsplit("\n", 1)[0], 2, 3, "w")
    for v in ("failed", "nan", "1.6V?"):
        with pytest.raises(wm.WriteMarginError, match="wm0_0"):
            wm.read_measurements(_fake_out(1, 1, v), 1, 1, "w")
    with pytest.raises(wm.WriteMarginError, match="printed twice"):
        wm.read_measurements(_fake_out(1, 1) + "\n" + _fake_out(1, 1), 1, 1, "w")
    with pytest.raises(wm.WriteMarginError):
        wm.read_measurements("Error: no such vector v(q)\n", 1, 1, "w")


def test_judging(targets):
    t = targets[KEEPER_CELL]
    tl = wm.Timeline(100e-12)
    ms = wm.plan(t, tl)
    vdd = 1.6

    def row(**v):
        out = []
        for m in ms:
            if m.what == "fp":
                out.append(v.get("fp", 1e-14))
            elif m.what == "data":
                out.append(v.get(f"data{m.value}", vdd * m.value))
            else:
                key = "long" if m.what == "long" else f"w{m.value}"
                want = t.expect[m.value][t.outputs.index(m.pin)]
                out.append(v.get(key, vdd * want))
        return out

    ok = wm.judge(t, ms, row(), vdd, 1, "w")
    assert not ok.failed and ok.over1
    mid = wm.judge(t, ms, row(w1=0.8), vdd, 1, "w")          # half-way is no written 1
    assert mid.fail1 and not mid.fails0 and not mid.over1
    z = wm.judge(t, ms, row(w0=0.5 * vdd), vdd, 1, "w")
    assert z.fail0 and z.fails0 and not z.fail1
    lw = wm.judge(t, ms, row(long=vdd), vdd, 1, "w")
    assert lw.long0 and lw.fails0 and not lw.fail1 and not lw.over1
    with pytest.raises(wm.WriteMarginError, match="not settled"):
        wm.judge(t, ms, row(data1=0.9 * vdd - 0.01), vdd, 1, "w")
    with pytest.raises(wm.WriteMarginError):
        wm.judge(t, ms, row()[:-1], vdd, 1, "w")
    with pytest.raises(wm.WriteMarginError, match="not a number"):
        wm.judge(t, ms, row(w1=math.nan), vdd, 1, "w")
    assert ok.fingerprint == (1e-14,) * 3
    same = [wm.Outcome(s, False, False, True, False, (1e-14, 2e-12, 3e-12)) for s in (5, 6)]
    with pytest.raises(wm.WriteMarginError, match="seeds 5 and 6 drew the same circuit"):
        wm.distinct_draws(same, "w")
    wm.distinct_draws([same[0], wm.Outcome(6, False, False, True, False, (1e-14, 2e-12, 4e-12))],
                      "w")


def test_write_margin_key_must_be_boolean(tmp_path):
    shutil.copytree(paths.CELLS / KEEPER_CELL, tmp_path / KEEPER_CELL)
    d = tmp_path / KEEPER_CELL / "definition.json"
    d.write_text(d.read_text().replace('"write_margin": true', '"write_margin": "yes"'))
    with pytest.raises(wm.WriteMarginError, match=re.escape(str(d))):
        wm.target(KEEPER_CELL, root=tmp_path, netlist=paths.ROOT / "nonexistent.spice")


# ---------------------------------------------------------------- (f)
def _devices(text: str) -> list[str]:
    return sorted(" ".join(ln.split()) for ln in text.splitlines() if ln[:1] in "XxMm")


def test_keeper_patch_copy_fails_the_ci_sample(tmp_path):
    """A copy of the cell with tests/cases/writemargin/keeper_double.patch (its
    keeper made stronger) must lose a write in the CI sample."""
    patch = CASES / "keeper_double.patch"
    _first_lines_say_deliberate(patch)
    root = tmp_path / "cells"
    shutil.copytree(paths.CELLS / KEEPER_CELL, root / KEEPER_CELL)
    r = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)],
                       capture_output=True, text=True, timeout=HANG_S)
    assert r.returncode == 0, f"{patch} does not apply to cells/{KEEPER_CELL}: {r.stdout}{r.stderr}"
    c = cells.load(KEEPER_CELL, root=root)
    gds = flow.build_layout(c, tmp_path / f"{KEEPER_CELL}.gds")
    tag = f"wm_keeper_{uuid.uuid4().hex[:6]}"
    ext = extract.extract(gds, KEEPER_CELL, ports=list(c.pins) + list(c.power_pins), workname=tag)
    lv = lvs.lvs(ext.lvs, c.cdl, KEEPER_CELL, workname=tag)
    assert lv.match, f"the patched copy is not LVS clean: {lv.reason}"
    t = wm.target(KEEPER_CELL, netlist=ext.pex, root=root)
    lib_t = wm.target(KEEPER_CELL)
    assert _devices(Path(ext.pex).read_text()) != _devices(lib_t.netlist.read_text()), \
        "the patch left the extracted devices unchanged"
    res = wm.run_corner(t, wm.CI_CORNER, wm.CI_SAMPLES, workdir=tmp_path / "wm",
                        log=lambda m: None, stop_at_failure=True)
    assert res["failing"] >= 1, res
    assert res["samples"] == wm.CI_SAMPLES or res["stopped"]
