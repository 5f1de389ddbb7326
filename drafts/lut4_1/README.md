# lut4_1 (draft)

4-input LUT multiplexer: X = C[{A3,A2,A1,A0}], A0 the LSB, the 16
configuration bits C0..C15 are input pins. Sources: hand-written CDL
(`lut4_1.cdl`, LVS reference: transmission-gate tree of 30 gates, four select
inverters, two-inverter buffer; device bodies on VGND/VPWR), Verilog model,
definition.json, and a double-height `layout.json` written by `rows.py`
(`python rows.py PAD layout.json [ORDER [TAPS_AFTER]]`; PAD = number of empty
column pairs between blocks, default order g0 g1 INV L34 BUF g2 g3, taps
after g0 and g2).

Layout: four groups of four inputs (levels 1-2, A0/A1) column-aligned as in
rmux8_2, the select inverters, levels 3-4 and the buffer in the middle, and a
well-tap column (ptap to VGND, ntap to VPWR) in both rows after g0 and after
g2, in separator columns that were empty before (no extra width). The select
nets A0, A0B, A1, A1B may lift to met2 (the procedural router's opt-in layer).
71 columns, 25.76 x 5.44 um = 56 sites, 140.13 um2 = 1.07 x five kit
`sky130_fd_sc_hd__mux4_1` (9.66 x 2.72 um each).

Function check: definition.json describes the cell as a 16:1 multiplexer
(`"mux"`: data C0..C15, select A0..A3 LSB first), so the flow uses
`vectors.mux_vectors` (352 steps since the set takes single-select edges only; 1056 with all ordered code pairs when the layout was closed).

State (branch lut4, measured): Magic and KLayout DRC 0 between taps and in
the abutment array, LVS "Circuits match uniquely." against `lut4_1.cdl`, XOR
none (then `tests/test_dbl_drafts.py`, now `tests/test_library.py`); extracted function 0 mismatches of 1056 at
tt and at ss; every pin has a LEF access spot (`tests/test_lut4.py`).
Liberty not run to the end (see drafts/README.md for the cost).

## Why the in-cell taps

Without them (the same rows, tap columns empty) Magic reported 624 LU.2/LU.3
errors in the abutment array (two 25.76 um cells side by side between kit
taps put diffusion more than 15 um from any tap);
`tests/test_lut4.py::test_lut_needs_its_own_taps` rebuilds those rows and
requires the LU errors. Tap positions tried: after g1 and BUF (8 um in), and
after INV and L34: the router did not separate the nets; after g0 and g2
(3.88 um in from each edge, 18 um apart) it routes.

## Why C15 had no LEF access spot, and the fix

C15's li1 (bottom-row column 70) runs from the VGND rail up. The router had
reserved C15's access spot on track 0, where no via1 fits on the track (its
met1 would be within m1.2 of the rail), so the block router's via1 has to sit
slightly higher; there the kit's M1M2_PR met2 (0.26 x 0.32) came within m2.2
of a met2 segment in column 69 that started on track 1. The router now keeps,
for an access spot on a track next to a rail, the met2 nodes of the next
track (own and neighbouring columns) free (`Router.access_resources`; only in
cells with met2). `lef.access_spots` finds a spot for every pin.
