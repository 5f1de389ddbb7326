# Draft cells (not in the library yet)

The library flow reads only `cells/`; nothing here is built or tested as a
library cell.

| cell | where | state | what blocks it |
|---|---|---|---|
| `cfgbank8_1` | `drafts/cfgbank8_1/` | eight cfglat_1 latches on one enable buffer (GATE -> GN -> GI), double height, 45 sites (20.70 x 5.44 um, 112.6 um2 = 0.94 x eight kit `dlxtp_1`), one well-tap column per row. On this branch: Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match against the hand-written CDL, XOR none, extracted function 0 mismatches at tt and ss with the bank vectors; every written word read back bit for bit (`tests/test_bank_drafts.py`) | Liberty not run (bit-by-bit characterisation of the extracted 8-bit netlist; the characteriser reads `cells/` only, so the cell moves there for it) |
| `sdynbank4_1` | `drafts/sdynbank4_1/` | four `sdynff_1` flops behind one pulse generator that first sharpens CLK (inverter pair CKB, CK) before the four-inverter delay chain; 69 sites (31.74 x 5.44 um, 172.7 um2 = 2.16 x four kit `dfxtp_1`), two well-tap columns per row. Same sign-off as cfgbank8_1, all clean; function 0 mismatches at tt and ss; every rising edge writes all four bits through the one shared pulse (`test_sdynbank4_one_pulse_captures_all_bits`) | Liberty not run, as cfgbank8_1; its definition states `clock_hold_ns` 1.0 as sdynff_1 does (same clocked output stage per bit; carried over, not measured on the bank) |
| `sdynff_1`, `saff_1` | `drafts/` | double-height; Magic and KLayout DRC 0 (taps, abutment), LVS unique, XOR none, function 0/0 at tt and ss (flops branch); `tests/test_sdynff.py` (keeper margin, narrowest pulse, keeper-deleted fault at ss) runs on the draft | Liberty: saff_1's "no output rise" was the characteriser's capture (fixed: the clock stays active for the output's settling time); sdynff_1 now states `clock_hold_ns` 1.0 for its clocked output stage. The full characterisation did not finish on the shared machine in this session. |
| `rmux8_2` | `drafts/rmux8_2/` | double-height, 31 sites, rows written by hand: Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match, XOR none; function 0/0 at tt and ss with the multiplexer covering set (`flow.run_cell("rmux8_2")` clean, r8 branch) | Liberty only (a separate job). The function check was the blocker: see below. |
| `lut4_1` | `drafts/lut4_1/` | 4-input LUT (16:1 multiplexer, C0..C15 configuration inputs, A0..A3 address), double height, 56 sites (25.76 x 5.44 um, 140.13 um2 = 1.07 x five kit `mux4_1`), routed with the router's opt-in met2 (select nets), one well-tap column per row after the first and third input group (no extra sites; VGND/VPWR pins only, as the banks). On branch lut4: Magic and KLayout DRC 0 between taps and in the abutment array, LVS unique match against the hand-written CDL, XOR none, extracted function 0 mismatches of 1056 at tt and at ss with the multiplexer covering set (1056 steps, `"mux"` in definition.json), every pin keeps a LEF access spot (`tests/test_lut4.py`, `tests/test_dbl_drafts.py`) | Liberty not run (a separate job) |

`rmux4_1` and `lut2_1` (double-height, 13 sites: S0 inverter and both
first-level chains in the bottom row, S1 inverter, second level and output
buffer in the top row) pass Magic and KLayout DRC (taps and abutment), LVS,
XOR and the exhaustive function check at tt and ss (measured on the mux
branch with the cell in `cells/`); their Liberty characterisation did not
finish in the session (the input-pin stage is 900 simulations per corner for
six inputs), so they wait here. `rmux8_2`'s rows are column-aligned so the level-1/2 nodes of each
4-input group cross the VPWR rail in li1. `rmux8_2` is about 1.2-1.4x the area of a kit mux4/mux2 tree; the
linear-matrix generator gives each transmission gate its own contact columns.

### Well taps in the banks (decision)

The hd convention is that a cell has no taps and keeps VNB/VPB pins, and the
block puts kit `tapvpwrvgnd_1` cells in the rows (OpenROAD `tapcell`, every
14 um). Every cell of this library follows it except the two banks, which
tie their wells to the rails with their own tap columns (ptap to VGND by the
outer rails, ntap to VPWR by the middle rail, both rows at the same x) and
therefore have only VGND and VPWR pins, like `tapvpwrvgnd_1` itself. This was
measured on bank2, with the tap columns taken out of the same rows (44 and 66
sites): Magic full DRC
reports LU.2/LU.3 latch-up errors (diffusion more than 15 um from a tap) in
the abutment array for both cells (Magic counts: cfgbank8_1 384, sdynbank4_1 1122), and
for sdynbank4_1 already alone between two kit taps (8); with the taps, 0 in
every array (KLayout, which has no latch-up rules, is 0 either way).
`tapcell` does not tap double-height rows (TOOLCHAIN-NOTES), and a bank 20-32
um wide cannot keep every diffusion within 15 um of a neighbour's tap, so
the taps have to be inside. Keeping VNB/VPB pins as well is not an option:
with taps tied to the rails those pins would be shorted to VGND/VPWR inside
the cell (LVS would merge them), and taps tied only to VNB/VPB would satisfy
the DRC's distance rule without tying the wells to a supply. The price is one
site (cfgbank8_1) and three sites (sdynbank4_1) of tap columns.
`tests/test_bank_drafts.py::test_banks_need_their_own_taps` rebuilds the
untapped rows and requires the LU errors, so the argument is checked, not
only stated.

`lut4_1` (25.76 um wide) follows the same decision for the same reason: its
untapped rows give LU.2/LU.3 in the abutment array (Magic: 624, LU.2 312 and LU.3 312; checked by
`tests/test_lut4.py::test_lut_needs_its_own_taps`). Its two tap columns sit
in separator columns that were empty, so they cost no sites.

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
