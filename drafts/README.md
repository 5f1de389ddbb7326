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
| `rmux4_1` | hand-written schematic (transmission-gate tree, select inverters, two-inverter output buffer), Verilog model, definition; the schematic passes the combinational function check at tt and ss and fails it with S0/S1 swapped (`tests/test_comb_faults.py`) | no layout: the procedural router (5 met1 tracks, li1 only vertical in each column) could not route any single-height arrangement tried. A transmission gate puts its n-gate pad low and its p-gate pad high in one column, so each select and its complement reach the tree at both heights and need two tracks each; with the data pins' access spots that is more than 5 tracks over the first level. Tried (router, all failed): straight TG chains in every chain order/orientation with two inverter pairings; the crossed form (full gates, data nets at both heights) with input inverters as vertical links; AOI22 static stages; wider breaks between chains; a mixed form (straight first level with a local S0 inverter beside each half, crossed or straight second level, output buffer and S1 inverter anywhere: 134 random arrangements, the nearest failing only on M1/S1). Needs a layout idea (or a router with li1 jogs / a met2 track) before it can enter `cells/`. |
| `lut2_1` | the same tree as `rmux4_1` with configuration bits C0..C3 as data and A, B as selects: schematic, Verilog model, definition | the same routing limit as `rmux4_1`. |
| `rmux8_2` | double-height procedural layout (31 sites, 14.26 x 5.44 um): Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, XOR none (`tests/test_dbl_drafts.py`); hand sanity simulation of the extracted netlist correct for all 8 select codes | the combinational function check and characterisation (`"function": "comb"`) come with the `fabric` branch; `cells.py` here only accepts the word. |
| `rmux4_1` | double-height procedural layout, 13 sites x 5.44 um (`layout.json`, `row_blocks` searched by `python -m iris_weave.layout.place`, 15 columns): bottom row the S0 inverter and both first-level TG chains (A1-M0-A0, A3-M1-A2), top row the S1 inverter, the second-level TG chain (M0-Y-M1) and the output buffer; the 10 met1 tracks of two rows carry the select/complement pairs that 5 could not. Measured by `python -m iris_weave library rmux4_1` (with the cell in `cells/`): Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, XOR none, exhaustive truth table 0 mismatches at tt and ss. `tests/test_comb_faults.py` now runs on the netlist extracted from this layout: it passes, and fails with S0/S1 swapped on its device lines, at tt and ss. Area 32.53 um2: 1.24x `mux4_1` (26.28 um2), 0.96x three `mux2_1` (33.78 um2) | Liberty characterisation not completed: one run (`python -m iris_weave.charz rmux4_1`, 3 ngspice jobs on a shared machine) finished leakage and delay at tt and ss in about 31 min, then was stopped in the pin phase (about 300 points per job, estimated another 45 min) for lack of session time; no LEF, datasheet or `reports/area.md` row yet (those read `cells/`). Next: run charz to the end, move to `cells/`, `make views`, tests. |
| `lut2_1` | the same tree as `rmux4_1` with configuration bits C0..C3 as data and A, B as selects; layout is `rmux4_1`'s with the nets renamed (13 sites x 5.44 um). With the cell copied to `cells/`, `python -m iris_weave library lut2_1`: Magic and KLayout DRC 0 taps/abut, LVS unique match, XOR none, truth table 0 mismatches at tt and ss | not characterised (same as `rmux4_1`). |

`lut4_1` is not here: its sources are in `wip/lut4_1/` (the router does not
complete it yet; `wip/lut4_1/README.md` says why).

## rmux8_2 and lut4_1 (issue 6): the double-height combinational cells

`rmux8_2`: X = A[{S2,S1,S0}], S0 the LSB; transmission-gate tree (three
levels, 14 gates), three select inverters, Y -> YB -> X with the last
inverter in two fingers (drive 2).  The rows of `layout.json` are written by
hand, column-aligned: inputs A0-A3 and A4-A7 each form a group whose
level-1 and level-2 nodes (M01, M23, N03 / M45, M67, N47) sit in the same
column of both rows, so they cross the VPWR rail in li1 without met1.  Each
row uses one polarity per select (bottom: S0, S1 pass on 1, S2 on 0; top the
opposite), so a select's n-pads and p-pads stay on one side of the row.
`place.py`'s block search (random orders of blocks) found no routable order
in the time tried; the hand arrangement routes in about 6 s.

Sanity simulation (`drafts/rmux8_2/sanity_tt.sp`, ngspice, tt, 1.8 V, the
extracted pex netlist, 10 fF load, data A7..A0 = 1011 0010, select codes 0-7
in 2 ns steps): X at the end of each step = 0, 1.8, 0, 0, 1.8, 1.8, 0, 1.8 V
(expected 0 1 0 0 1 1 0 1); S0 rising to X (code 0 -> 1) 0.58 ns.

Area beside kit equivalents (sky130_fd_sc_hd LEF sizes):

| cell | size | area um2 | kit equivalent | kit area um2 |
|---|---|---|---|---|
| `rmux8_2` | 31 sites x 2 rows (14.26 x 5.44) | 77.6 | 2 x mux4_2 + mux2_2 (8.28 + 8.28 + 4.14 = 20.70 x 2.72, 45 sites) | 56.3 |
| | | | 2 x mux4_1 + mux2_2 (23.46 x 2.72, 51 sites) | 63.8 |
| `lut4_1` (not routed) | the unrouted arrangement is 83 columns: 30.36 x 5.44 (66 sites x 2 rows) | 165 | 5 x mux4_1 (48.30 x 2.72, 105 sites) | 131.4 |

`rmux8_2` is about 20-40 % larger than the kit trees: the linear-matrix
generator gives every transmission gate its own contact columns and the
groups need empty columns for the rail crossings and breaks.
No draft at present. `sdynff_1` and `saff_1` moved to `cells/`:

- `sdynff_1`: its pulse window closed before a slow (1.5 ns) clock edge
  turned the evaluation stack on. A two-inverter clock buffer (CLK -> CKN ->
  CK) now drives every clocked device and the pulse chain, so the internal
  edges are sharp at any input slew in the Liberty index.
- `saff_1`: the characteriser stored the opposite value before each measured
  edge with the clock high for a fixed 0.6 ns. The SR latch output Q is itself
  the storage node and is written only while CLK is high; at ss through the
  largest load Q had not flipped when the clock fell, the latch restored the
  old value and the measured edge had nothing to move ("no output rise").
  `stimuli.capture` now holds the clock (and waits after it) for the output
  transition time at the load, and `characterise._arcs` checks that the
  output starts at the opposite value before every measured edge.
