# Draft cells (not in the library yet)

Sources of cells that are not signed off as library cells, kept so the work
is not lost. The library flow reads only `cells/`. The block flow
(`iris_weave/block`, `BLOCK_DRAFTS`) places `sdynff_1` in the tile to exercise
the double-height rows: it generates its GDS and LEF into `build/block/drafts/`;
without Liberty it is not timed there.

| cell | state | what blocks it |
|---|---|---|
| `sdynff_1` | double-height procedural layout: Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, extracted function passes at tt and ss (all measured before it moved here) | Liberty characterisation stops at CLK->Q with a 1.5 ns clock slew (the top of the kit's slew index): the pulse window (four inverters and the NAND) closes before a slow clock edge turns the evaluation stack on, so the flop captures nothing. Needs a characterisation range per clock pin (max_transition) or a pulse generator that tracks the clock slew. |
| `saff_1` | double-height procedural layout: Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, extracted function passes at tt and ss (measured before it moved here); a hand bench on the extracted netlist shows Q rising through 100 fF in about 1.5 ns | the characteriser reports "no output rise" for CLK->Q even at 0.01 ns slew and 0.05 pF (`liberty.max_capacitance` 0.05 in its definition): its bench and this cell disagree (window length or the way it stores the opposite value first), not yet found. |
| `rmux4_1` | double-height procedural layout, 13 sites x 5.44 um (`layout.json`, `row_blocks` searched by `python -m iris_weave.layout.place`, 15 columns): bottom row the S0 inverter and both first-level TG chains (A1-M0-A0, A3-M1-A2), top row the S1 inverter, the second-level TG chain (M0-Y-M1) and the output buffer; the 10 met1 tracks of two rows carry the select/complement pairs that 5 could not. Measured by `python -m iris_weave library rmux4_1` (with the cell in `cells/`): Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, XOR none, exhaustive truth table 0 mismatches at tt and ss. `tests/test_comb_faults.py` now runs on the netlist extracted from this layout: it passes, and fails with S0/S1 swapped on its device lines, at tt and ss. Area 32.53 um2: 1.24x `mux4_1` (26.28 um2), 0.96x three `mux2_1` (33.78 um2) | Liberty characterisation not completed: one run (`python -m iris_weave.charz rmux4_1`, 3 ngspice jobs on a shared machine) finished leakage and delay at tt and ss in about 31 min, then was stopped in the pin phase (about 300 points per job, estimated another 45 min) for lack of session time; no LEF, datasheet or `reports/area.md` row yet (those read `cells/`). Next: run charz to the end, move to `cells/`, `make views`, tests. |
| `lut2_1` | the same tree as `rmux4_1` with configuration bits C0..C3 as data and A, B as selects; layout is `rmux4_1`'s with the nets renamed (13 sites x 5.44 um). With the cell copied to `cells/`, `python -m iris_weave library lut2_1`: Magic and KLayout DRC 0 taps/abut, LVS unique match, XOR none, truth table 0 mismatches at tt and ss | not characterised (same as `rmux4_1`). |

