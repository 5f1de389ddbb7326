# Draft cells (not in the library yet)

A draft is a cell folder here instead of in `cells/`: signed off by the same
stages (`cells.load_any`, `flow.run_cell`) but without Liberty, so the
library's views (Liberty, LEF, datasheets) and the block leave it out.
`cfgbank8_1` was a draft until its characterisation ran and it moved into
`cells/`; the decisions taken while the cells were drafts stay recorded here.

| cell | state | what blocks it |
|---|---|---|
| `rmux8_2` | routing multiplexer 8:1, drive 2, double height, 31 sites; DRC/LVS/XOR/function clean; Liberty characterised at both corners (below) | The layout. Moved into `cells/` with its Liberty, the library's tests found two faults of the layout that the draft tests do not check: 31 sites (14.26 um) do not fit between two kit taps 14 um apart (`test_fits_between_taps`: at most 29 sites), and OpenROAD's `pin_access` finds no access point on A4 (DRT-0073; its li1 strip at x 11.09 um has met1 of the cell at y 4.195 and 4.83 um on either side of the only free gap) while the project's geometric spot count finds one (`test_geometric_access_agrees_with_openroad`). A new layout changes the parasitics, so the characterisation has to run again after it: it needs `liberty.settle_ns` = 1.5 (in definition.json now). The ss arc bench had waited only the fixed 0.6 ns (`stimuli.SETTLE`) + 2 ramps + 3 x 25 kohm x load before the opposite edge, less than the cell's 0.8 ns delay at ss ("output at -0.03 vdd before the edge"); with settle_ns both corners completed (3808 s tt, 3815 s ss on 4 ngspice processes beside a full test run). |
| `sdynbank4_1` | four semi-dynamic flops, one pulse generator, double height, 69 sites, own taps; DRC/LVS/XOR/function/read-back clean | Liberty at ss, and its pulse window. tt characterised (every bit in the same simulations): setup down to -1.27 ns and hold up to 1.48 ns at 1.5 ns clock and data slews (sdynff_1: -0.80 / 1.04 ns), i.e. a transparency window of about 2.7 ns. At ss_100C_1v60 the setup search for D falling at 1.5 ns slews passes already at -2 ns, the end of the search bracket: the window is longer still. The shared pulse generator (one delay chain for four bits) needs a shorter, sharper window; widening the bracket would only report the hazard |
| `lut4_1` | 4-input LUT, double height, 56 sites, own tap columns, met2 select nets; DRC/LVS/XOR/function clean (`tests/test_lut4.py`, and the library's stages through `cells.load_any`) | Liberty. 20 inputs: 20 arcs of 7 x 7 points, 20 pins x (32 quiet states at the capacitance slew + 8 at the six others), 64 leakage states: about 3300 simulations per corner. Started with 6 ngspice processes: the ss arcs ran at about 10 CPU-seconds per point on the loaded machine (load 25-35), so about 13 CPU-hours for both corners; stopped after 30 minutes. The spec itself is fast now (truth tables by numpy, 1 s instead of minutes) |

## Well taps in the banks (decision)

The hd convention is that a cell has no taps and keeps VNB/VPB pins, and the
block puts kit `tapvpwrvgnd_1` cells in the rows (OpenROAD `tapcell`, every
14 um). Every cell of this library follows it except the two banks, which
tie their wells to the rails with their own tap columns (ptap to VGND by the
outer rails, ntap to VPWR by the middle rail, both rows at the same x) and
therefore have only VGND and VPWR pins, like `tapvpwrvgnd_1` itself. This was
measured with the tap columns taken out of the same rows (44 and 66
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
`tests/test_banks.py::test_banks_need_their_own_taps` rebuilds the
untapped rows and requires the LU errors, so the argument is checked, not
only stated.

`lut4_1` (25.76 um wide) follows the same decision for the same reason: its
untapped rows give LU.2/LU.3 in the abutment array (Magic: 624, LU.2 312 and LU.3 312; checked by
`tests/test_lut4.py::test_lut_needs_its_own_taps`). Its two tap columns sit
in separator columns that were empty, so they cost no sites.

## rmux8_2 function check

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
  1) and 1->0->1 (others 0), and every single-select edge from every code (both
  directions, only that select moving) so X must change: 144 steps
  (0.29 us; 272 steps with all ordered code pairs, as first written).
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
