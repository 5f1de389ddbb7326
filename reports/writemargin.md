# Write margin under device mismatch (SPEC.md section 3)

Made by `python -m iris_weave.charz.writemargin -j 5 --samples 3000 --cells cfglat_1` (`make writemargin`) at commit a1bbadd52e0f (HEAD was 038ea36b0dc7 when it ended).

Method (the module text of `iris_weave/charz/writemargin.py`): the extracted netlist (Magic, parasitic C) with the kit's `<process>_mm` model section (per-device mismatch) at each corner's temperature and supply; every data pin driven through the kit's `sky130_fd_sc_hd__buf_1` (read from the kit at run time, its input an ideal source with 50 ps ramps, the data moved 1 ns before the pulse and checked settled), 5 fF on every output; the enable an ideal source with 40 ps 0-100 % edges. Each sample stores 0 with a 2 ns write, writes 1 over it with one pulse, then 0 over the 1 with one pulse, the pulse as wide (50 % to 50 %) as the Liberty's minimum pulse width of the enable at the characterised corner serving the corner (SPEC.md section 1). A write fails when an output is not within 10 % of vdd of the written value's rail 2.7 ns after the enable falls (a failed long write counts as a failure writing 0). A write counts only over the value it must overwrite: a sample that failed writing 1 has failed, and its write of 0 (then over a 0) is not counted; *0 written over a 1* is how many writes of 0 were. Sample i = `setseed 22000 + i` before its `reset`. Yield: samples with no failed write over all; its lower bound: one-sided 95 % Clopper-Pearson. A corner passes with no failing sample and the bound above 99.9 % (at least 2995 samples, none failing); a cell passes with every corner of SPEC.md section 3 passing.

| cell | corner | enable pulse (ps) | Liberty | samples | seeds | fail writing 1 | 0 written over a 1 | fail writing 0 | yield | 95 % lower bound | SPEC.md section 3 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cfglat_1 | sf_n40C_1v60 | 424.90 | `lib/iris_weave__ss_100C_1v60.lib:2187` min_pulse_width_high | 3000 | 22000..24999 | 0 | 3000 | 0 | 100.00 % | 99.900 % | pass |
| cfglat_1 | sf_100C_1v60 | 424.90 | `lib/iris_weave__ss_100C_1v60.lib:2187` min_pulse_width_high | 3000 | 22000..24999 | 0 | 3000 | 0 | 100.00 % | 99.900 % | pass |
| cfglat_1 | fs_n40C_1v60 | 424.90 | `lib/iris_weave__ss_100C_1v60.lib:2187` min_pulse_width_high | 3000 | 22000..24999 | 0 | 3000 | 0 | 100.00 % | 99.900 % | pass |
| cfglat_1 | fs_100C_1v60 | 424.90 | `lib/iris_weave__ss_100C_1v60.lib:2187` min_pulse_width_high | 3000 | 22000..24999 | 4 | 2996 | 0 | 99.87 % | 99.695 % | fail |
| cfglat_1 | ss_100C_1v60 | 424.90 | `lib/iris_weave__ss_100C_1v60.lib:2187` min_pulse_width_high | 3000 | 22000..24999 | 0 | 3000 | 0 | 100.00 % | 99.900 % | pass |
| cfglat_1 | tt_025C_1v80 | 237.00 | `lib/iris_weave__tt_025C_1v80.lib:2187` min_pulse_width_high | 3000 | 22000..24999 | 0 | 3000 | 0 | 100.00 % | 99.900 % | pass |

- **cfglat_1: fails SPEC.md section 3** (up to 4 failing samples at a corner; worst bound 99.695 % not above 99.9 %)

Full run: `make writemargin` (3000 samples per corner, `WM_SAMPLES`); CI runs 300 samples at fs_100C_1v60.
