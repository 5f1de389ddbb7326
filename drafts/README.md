# Draft cells (not in the library yet)

The library flow reads only `cells/`; nothing here is built or tested as a
library cell.

| cell | where | state | what blocks it |
|---|---|---|---|
| `cfgbank8_1`, `sdynbank4_1` | `wip/banks/` (a patch of the branch that built them) | DRC, LVS, XOR, function clean on that branch (`wip/banks/README.md`) | the branch was cut before the combinational work and conflicts with it in the characteriser and views; no Liberty yet |
| `sdynff_1`, `saff_1` | `drafts/` | double-height; Magic and KLayout DRC 0 (taps, abutment), LVS unique, XOR none, function 0/0 at tt and ss (flops branch); `tests/test_sdynff.py` (keeper margin, narrowest pulse, keeper-deleted fault at ss) runs on the draft | Liberty: saff_1's "no output rise" was the characteriser's capture (fixed: the clock stays active for the output's settling time); sdynff_1 now states `clock_hold_ns` 1.0 for its clocked output stage. The full characterisation did not finish on the shared machine in this session. |
| `rmux8_2` | `drafts/rmux8_2/` | double-height, 31 sites, rows written by hand: Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, XOR none; function 0/0 at tt and ss with the multiplexer covering set (`flow.run_cell("rmux8_2")` clean, r8 branch) | Liberty only (a separate job). The function check was the blocker: see below. |
| `lut4_1` | `wip/lut4_1/` (not here: `tests/test_procedural_double.py` routes every double-height draft) | schematic, Verilog model, definition, a script writing the rows | the procedural router has 5 met1 tracks; each 4-input group needs A0, A0B, A1, A1B on separate tracks in both rows, leaving one track for the group-spanning level-3/4 nodes and the pins (`wip/lut4_1/README.md`). Needs met2 in the router or another split of the tree across the rows. |

`rmux4_1` and `lut2_1` (double-height, 13 sites: S0 inverter and both
first-level chains in the bottom row, S1 inverter, second level and output
buffer in the top row) pass Magic and KLayout DRC (taps and abutment), LVS,
XOR and the exhaustive function check at tt and ss (measured on the mux
branch with the cell in `cells/`); their Liberty characterisation did not
finish in the session (the input-pin stage is 900 simulations per corner for
six inputs), so they wait here. `rmux8_2`'s rows are column-aligned so the level-1/2 nodes of each
4-input group cross the VPWR rail in li1. `rmux8_2` is about 1.2-1.4x the area of a kit mux4/mux2 tree; the
linear-matrix generator gives each transmission gate its own contact columns.

### rmux8_2 function check (r8 branch)

The exhaustive table (11 inputs: 2 x 2048 steps, 8.2 us in one transient)
stopped at 3.832 us with ngspice "timestep too small" (1.25e-23 s, "trouble
with node v_s2#branch"). It depends on absolute time, not on the circuit or
on those vectors: the same 100 steps (1850-1949) pass when started at t = 0
and stop at the same 3.832 us when preceded by 3.7 us of quiet inputs. No
tolerance or time-step option was changed. Two changes:

- `vectors.EXHAUSTIVE_MAX_INPUTS` (8): comb cells with at most 8 inputs keep
  the exhaustive table (rmux4_1, lut2_1, rtbuf_2 unchanged); wider cells need
  a `"mux": {"data": [...], "select": [LSB first]}` entry in definition.json
  (`flow.vector_set` refuses a wide cell without one) and get
  `vectors.mux_vectors`: every code with the selected input 0->1->0 (others
  1) and 1->0->1 (others 0), and every ordered select transition in both
  directions with only the selects moving so X must change: 272 steps
  (0.54 us), about 30 s per corner on an idle core.
- `functional.MAX_RUN_STEPS` (512): a combinational set longer than that runs
  as several transients, each later one led in by the previous step (not
  sampled). With it the exhaustive 4096-step table of the extracted rmux8_2
  also passes at tt (8 transients, 382 s): not used by the flow, too slow.

Tests: `tests/test_mux_vectors.py` (the set's coverage, exhaustive kept for
the small cells, the Verilog model agrees with the `mux` description),
`tests/test_mux_faults.py` (extracted rmux8_2 passes at tt and ss; S0/S1
and S1/S2 swapped, A2/A5 swapped, A3 stuck at 0, A6 stuck at 1 and an
inverted output all fail at tt), `tests/test_comb_vectors.py::
test_split_transient_matches_one_run`.
