"""The committed Liberty files: read by OpenSTA and yosys without warnings,
in the kit's units, and equal to a fresh characterisation at a sample of
the table positions (iris_weave.charz.spotcheck; `make characterise` runs
them all)."""
from __future__ import annotations

import re
import subprocess

import pytest

from iris_weave import cells as cells_mod
from iris_weave import paths, tech
from iris_weave.jobs import HANG_S
from iris_weave.charz import spotcheck
from libparse import parse

LIBS = {c: paths.ROOT / "lib" / f"iris_weave__{c}.lib" for c in tech.CORNERS}


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_opensta_reads_without_warnings(corner, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {LIBS[corner]}\nputs IW_OK\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=HANG_S)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "IW_OK" in out, out
    assert not [l for l in out.splitlines() if l.strip() and l.strip() != "IW_OK"], out


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_opensta_reads_beside_the_kit(corner, tmp_path):
    kit = tech.HD / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {kit}\nread_liberty {LIBS[corner]}\nputs IW_OK\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True, timeout=HANG_S)
    out = r.stdout + r.stderr
    ours = [l for l in out.splitlines() if "iris_weave" in l]
    assert "IW_OK" in out and not ours, out[-3000:]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_yosys_reads_without_warnings(corner):
    r = subprocess.run(["yosys", "-p", f"read_liberty -lib {LIBS[corner]}"],
                       capture_output=True, text=True, timeout=HANG_S)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    bad = [l for l in out.splitlines() if "warning" in l.lower() or "error" in l.lower()]
    assert not bad, bad


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_kit_units_and_conventions(corner):
    lib = parse(LIBS[corner].read_text())
    kit = parse_head(tech.HD / "lib" / f"sky130_fd_sc_hd__{corner}.lib")
    for k in ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
              "pulling_resistance_unit", "slew_lower_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "input_threshold_pct_rise",
              "output_threshold_pct_fall"):
        assert _same(lib.attrs[k], kit[k]), (k, lib.attrs[k], kit[k])
    assert lib.complex["capacitive_load_unit"][0][1].lower() == "pf"
    vmap = {a[0]: float(a[1]) for a in lib.complex["voltage_map"]}
    assert vmap == {"VGND": 0.0, "VNB": 0.0, "VPB": tech.CORNERS[corner].vdd,
                    "VPWR": tech.CORNERS[corner].vdd}
    cells = lib.sub("cell")
    assert {c.args[0] for c in cells} == set(paths.all_cells())
    for c in cells:
        assert {g.args[0] for g in c.sub("pg_pin")} == set(cells_mod.load(c.args[0]).power_pins)
        assert c.sub("ff") or c.sub("latch") or all(
            "function" in p.attrs for p in c.sub("pin") if p.attrs["direction"] == "output")
        for p in c.sub("pin"):
            if p.attrs["direction"] == "input":
                assert 0.0002 < float(p.attrs["capacitance"]) < 0.05, (c.args, p.args)
            for t in p.sub("timing"):
                assert t.attrs["timing_type"]
                if t.sub("cell_rise"):
                    assert t.attrs["timing_sense"] in ("positive_unate", "negative_unate",
                                                       "non_unate")


def _same(a, b):
    try:
        return float(a) == float(b)
    except ValueError:
        return a.strip('"').lower() == b.strip('"').lower()


def parse_head(path) -> dict:
    """Simple attributes of the kit's library header (read where it lies)."""
    out = {}
    with open(path) as f:
        for line in f:
            if line.strip().startswith("cell ("):
                break
            if ":" in line and line.strip().endswith(";"):
                k, v = line.split(":", 1)
                out[k.strip()] = v.strip().rstrip(";").strip().strip('"')
    return out


@pytest.mark.parametrize("corner", list(tech.CORNERS))
@pytest.mark.parametrize("cell", paths.all_cells())
def test_committed_views_equal_a_sampled_recharacterisation(cell, corner):
    """The committed Liberty (and at tt the specify block) equals a fresh
    characterisation at the sampled table positions (spotcheck.SAMPLE),
    digit for digit, and in structure line for line."""
    r = spotcheck.check(cell, corner)
    assert r.compared >= 20, r
    assert r.ok, f"{cell}@{corner}: run `make characterise`\n" + "\n".join(r.differences[:30])


def test_spotcheck_sees_a_changed_number(tmp_path):
    """A committed Liberty with one sampled number changed fails the comparison."""
    cell, corner = paths.all_cells()[0], "tt_025C_1v80"
    text = LIBS[corner].read_text()
    block = spotcheck.cell_block(text, cell)
    line = next(l for l in block if "capacitance :" in l)
    value = line.split(":")[1].strip().rstrip(";")
    bad = line.replace(value, str(float(value) * 1.5))
    assert spotcheck.compare(block, [bad if l == line else l for l in block])[1]
    assert not spotcheck.compare(block, block)[1]
    nan = [l.replace(value, "nan.0") if l == line else l for l in block]
    n_all, _ = spotcheck.compare(block, block)
    n_nan, diffs = spotcheck.compare(block, nan)
    assert not diffs and n_nan == n_all - 1


def _header(corner: str) -> dict:
    head = LIBS[corner].read_text().split("    cell (", 1)[0]
    g = lambda pat: re.search(pat, head).group(1)
    return {"default": g(r'default_operating_conditions : "([^"]+)"'),
            "oc_name": g(r'operating_conditions \("([^"]+)"\)'),
            "oc_voltage": float(g(r"operating_conditions[^}]*voltage : ([\d.]+)")),
            "oc_temperature": float(g(r"operating_conditions[^}]*temperature : (-?[\d.]+)")),
            "nom_voltage": float(g(r"nom_voltage : ([\d.]+)")),
            "nom_temperature": float(g(r"nom_temperature : (-?[\d.]+)")),
            "vpwr": float(g(r'voltage_map\("VPWR", ([\d.]+)\)')),
            "name": g(r'library \("([^"]+)"\)')}


def header_faults(corner: str, h: dict) -> list[str]:
    """What a Liberty header says against the corner it is named for."""
    c = tech.CORNERS[corner]
    want = {"default": corner, "oc_name": corner, "oc_voltage": c.vdd, "oc_temperature": c.temp,
            "nom_voltage": c.vdd, "nom_temperature": c.temp, "vpwr": c.vdd,
            "name": f"iris_weave__{corner}"}
    return [f"{k}: {h[k]!r}, corner says {v!r}" for k, v in want.items() if h[k] != v]


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_header_is_the_corner_it_is_named_for(corner):
    """Temperature and voltage of the operating conditions, the nominal ones
    and the supply of the voltage map are the corner's (tech.CORNERS)."""
    assert header_faults(corner, _header(corner)) == []


@pytest.mark.parametrize("key, value", [("oc_temperature", 25.0), ("nom_voltage", 1.8),
                                         ("oc_voltage", 1.8), ("nom_temperature", 25.0)])
def test_a_header_of_another_corner_is_caught(key, value):
    h = dict(_header("ss_100C_1v60"), **{key: value})
    assert len(header_faults("ss_100C_1v60", h)) == 1


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_every_cell_has_its_own_footprint(corner):
    """One footprint per cell family (the name without its drive), so no two
    flops (or a single- and a double-height cell) look interchangeable to a
    flow's sizing; a footprint shared by two cells would be reported."""
    cells = parse(LIBS[corner].read_text()).sub("cell")
    fps = {c.args[0]: c.attrs.get("cell_footprint") for c in cells}
    assert all(fps.values()), [c for c, f in fps.items() if not f]
    assert len(set(fps.values())) == len(fps), fps
    assert all(f == f"iris_weave__{re.sub(r'_[0-9]+$', '', c)}" for c, f in fps.items()), fps
