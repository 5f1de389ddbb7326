# Draft cells (not in the library yet)

The library flow reads only `cells/`; nothing here is built or tested as a
library cell.

| cell | where | state | what blocks it |
|---|---|---|---|
| `cfgbank8_1`, `sdynbank4_1` | `wip/banks/` (a patch of the branch that built them) | DRC, LVS, XOR, function clean on that branch (`wip/banks/README.md`) | the branch was cut before the combinational work and conflicts with it in the characteriser and views; no Liberty yet |
| `sdynff_1`, `saff_1` | `drafts/` | double-height; Magic and KLayout DRC 0 (taps, abutment), LVS unique, XOR none, function 0/0 at tt and ss (flops branch); `tests/test_sdynff.py` (keeper margin, narrowest pulse, keeper-deleted fault at ss) runs on the draft | Liberty: saff_1's "no output rise" was the characteriser's capture (fixed: the clock stays active for the output's settling time); sdynff_1 now states `clock_hold_ns` 1.0 for its clocked output stage. The full characterisation did not finish on the shared machine in this session. |
| `rmux8_2` | `drafts/rmux8_2/` | double-height, 31 sites, rows written by hand: Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, XOR none (measured on the dbl branch) | the exhaustive truth-table check (2 x 2048 vectors per corner in one transient) stops in ngspice at 3.83 us with "timestep too small" on source S1 at tt; with method=gear it runs but far too slowly for CI. Needs a shorter vector set for wide multiplexers (every data input under every select code with the other inputs opposite, not all 2048 combinations) before it can enter `cells/`. |
| `lut4_1` | `wip/lut4_1/` | routes with the router's opt-in met2 (select nets), 56 sites double height (140.13 um2, 1.07x five kit mux4_1): Magic DRC 0 between taps, KLayout 0/0, LVS unique, XOR none, function 0/64 at tt and ss on the extracted netlist (`tests/test_lut4.py`, branch lut4) | Magic LU.2/LU.3 in the abutment array (the cell is wider than the tap spacing: needs an in-cell tap); C15 loses its LEF access spot to an in-cell met2 segment (`wip/lut4_1/README.md`) |

`rmux4_1` and `lut2_1` (double-height, 13 sites: S0 inverter and both
first-level chains in the bottom row, S1 inverter, second level and output
buffer in the top row) pass Magic and KLayout DRC (taps and abutment), LVS,
XOR and the exhaustive function check at tt and ss (measured on the mux
branch with the cell in `cells/`); their Liberty characterisation did not
finish in the session (the input-pin stage is 900 simulations per corner for
six inputs), so they wait here. `rmux8_2`'s rows are column-aligned so the level-1/2 nodes of each
4-input group cross the VPWR rail in li1. `rmux8_2` is about 1.2-1.4x the area of a kit mux4/mux2 tree; the
linear-matrix generator gives each transmission gate its own contact columns.
