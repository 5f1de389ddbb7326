"""The tile's timing spec as data (iris_weave/block/timing.json): the SDC,
derates, limits and corner-to-RC-extraction pairs the block flow uses,
compared with the values README states for the tile.

Gates and their cases (each damage of the spec or of what the flow writes
must be reported; the spec as stated must not be):
- clock period 10 ns (20 ns caught), input/output delays 20 % of the period
  (5 % caught), input transition 0.1 ns, output load 10 fF (1 fF caught),
  derates early 0.95 / late 1.05, limits 1.5 ns / 0.1 pF / fanout 16;
- the slow corner timed with the kit's maximum-RC extraction (ss paired with
  nom caught), the typical one with the nominal;
- the SDC the flow writes carries exactly the spec's values;
- a spec file that is not JSON is refused naming file and line.
"""
from __future__ import annotations

import copy
import json
import re
from pathlib import Path

import pytest

from iris_weave.block import flow as B

# What README states for the tile ("Make targets", `make block`).
STATED = {"clock_period_ns": 10.0, "clocks": ["clk", "cfg_we"], "input_delay_fraction": 0.2,
          "output_delay_fraction": 0.2, "input_transition_ns": 0.1, "output_load_pf": 0.01,
          "derate": {"early": 0.95, "late": 1.05},
          "limits": {"max_transition_ns": 1.5, "max_capacitance_pf": 0.1, "max_fanout": 16},
          "corners": {"tt": {"liberty": "tt_025C_1v80", "rc": "nom"},
                      "ss": {"liberty": "ss_100C_1v60", "rc": "max"}}}


def spec_faults(spec: dict) -> list[str]:
    return [f"{k}: {spec.get(k)!r}, stated {v!r}" for k, v in STATED.items() if spec.get(k) != v]


def sdc_values(text: str) -> dict:
    """The numbers of an SDC as the flow writes it, read back independently."""
    g = lambda pat: [float(x) for x in re.findall(pat, text)]
    return {"period": g(r"create_clock -name \w+ -period ([\d.]+)"),
            "input_delay": g(r"set_input_delay ([\d.]+)"),
            "output_delay": g(r"set_output_delay ([\d.]+)"),
            "input_transition": g(r"set_input_transition ([\d.]+)"),
            "load": g(r"set_load ([\d.]+)"),
            "early": g(r"set_timing_derate -early ([\d.]+)"),
            "late": g(r"set_timing_derate -late ([\d.]+)"),
            "max_transition": g(r"set_max_transition ([\d.]+)"),
            "max_capacitance": g(r"set_max_capacitance ([\d.]+)"),
            "max_fanout": g(r"set_max_fanout ([\d.]+)")}


def test_the_spec_states_the_readme_values():
    assert spec_faults(B.timing_spec()) == []


@pytest.mark.parametrize("path, value", [
    (("clock_period_ns",), 20.0), (("input_delay_fraction",), 0.05),
    (("output_delay_fraction",), 0.05), (("output_load_pf",), 0.001),
    (("input_transition_ns",), 0.2), (("derate", "late"), 1.0),
    (("limits", "max_fanout"), 17), (("corners", "ss", "rc"), "nom"),
])
def test_a_changed_spec_is_caught(path, value):
    spec = copy.deepcopy(B.timing_spec())
    d = spec
    for k in path[:-1]:
        d = d[k]
    d[path[-1]] = value
    assert len(spec_faults(spec)) == 1


def test_sdc_carries_the_spec():
    v = sdc_values(B.sdc(B.timing_spec()))
    assert v == {"period": [10.0, 10.0], "input_delay": [2.0, 2.0], "output_delay": [2.0],
                 "input_transition": [0.1], "load": [0.01], "early": [0.95], "late": [1.05],
                 "max_transition": [1.5], "max_capacitance": [0.1], "max_fanout": [16.0]}
    assert sdc_values(B.sdc(B.timing_spec(), period=20.0))["period"] == [20.0, 20.0]


def test_slow_corner_reads_the_maximum_rc(tmp_path):
    p = {"odb": tmp_path / "tile.odb",
         "spef": {"nom": tmp_path / "tile.nom.spef", "max": tmp_path / "tile.max.spef"}}
    env = B.sta_env(p, tmp_path / "sta")
    assert env["SPEF_TT"].endswith("tile.nom.spef") and env["SPEF_SS"].endswith("tile.max.spef")
    assert B.rcx_rules("max").name == "rules.openrcx.sky130A.max.calibre"
    assert B.rcx_rules("max").is_file() and B.rcx_rules("nom").is_file()
    assert (tmp_path / "sta" / "tile.sdc").read_text() == B.sdc(B.timing_spec())


def test_a_bad_spec_file_names_file_and_line(tmp_path):
    bad = tmp_path / "timing.json"
    bad.write_text('{\n "clock_period_ns": 10.0,\n "clocks": [\n}\n')
    with pytest.raises(B.BlockFlowError, match=r"timing.json:4"):
        B.timing_spec(bad)
    good = json.loads(B.SPEC.read_text())
    good["corners"]["ss"]["rc"] = "typ"
    bad.write_text(json.dumps(good))
    with pytest.raises(B.BlockFlowError, match="rc min, nom or max"):
        B.timing_spec(bad)
