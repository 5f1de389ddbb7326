# lut4_1 (work in progress, not a draft yet)

Sources of the 4-input LUT multiplexer (X = C[{A3,A2,A1,A0}], A0 the LSB,
C0..C15 input pins): hand-written CDL (`lut4_1.cdl`, transmission-gate tree
of 30 gates, four select inverters, two-inverter buffer), Verilog model,
definition.json, and a double-height `layout.json` written by `rows.py`
(`python rows.py PAD layout.json`; PAD = number of empty column pairs
between regions).

It lives here and not in `drafts/` because the procedural router does not
complete it, and `tests/test_procedural_double.py` routes every
double-height folder in `drafts/`.

State (measured 2026-12-16): the column-aligned arrangement that closes
`rmux8_2` (groups of four inputs sharing M/N in one column of both rows),
scaled to four groups plus level 3 (A2) and level 4 (A3), fails in the
router with PAD 1 (83 columns), 2 (101) and 3 (119): "could not separate
nets A0, A0B, A1, A1B, ... (5 met1 tracks)".  Why: inside a group each row
carries A0, A0B, A1, A1B (split gates put a select's n-pad on tracks 0-1
and its p-pad on tracks 2-4, so each needs its own track), which leaves one
track per row; the pins on the group edges need an access spot each, and
P0/P1 (or Y) must run over a whole group to reach level 4.  Candidate ways
forward: a met2 layer in the procedural router, or a different split over
the rows (e.g. selects decoded so each row needs fewer select tracks).

State (branch lut4, measured): the procedural router now has an opt-in met2
layer (layout.json `"met2"`: the select nets A0..A3B), and `rows.py` puts the
select inverters, levels 3-4 and the buffer in the middle (g0 g1 INV L34 BUF
g2 g3, PAD 1): 71 columns, 25.76 um = 56 sites, 140.13 um2.  It routes
(11 via1, met2 19 vertical and 40 horizontal track steps).  Measured on that
layout: Magic DRC 0 between taps, KLayout DRC 0 between taps and in the
abutment array, LVS "Circuits match uniquely", XOR none, function check on the
extracted netlist 0 mismatches of 64 at tt and at ss (`tests/test_lut4.py`,
covering vector set local to that test).

Still blocking (why it is not in drafts/):
- Magic DRC in the abutment array: 624 latch-up errors (LU.2, LU.3, 312
  each): two 25.76 um cells side by side between taps put diffusion more
  than 15 um from any tap.  Needs a well tap inside the cell (or a width
  under about 14 um, which 4 groups of 9 columns cannot reach).
- LEF pin access: C15 has no geometric access spot (`lef.access_spots`): a
  vertical met2 segment in the neighbouring column blocks every M1M2 pad on
  its li1 (49 spots without the met2).  Restricting the router's access
  spots to the via1 tracks (1-3, 6-8) made the routing fail (A0, A2, N0,
  access to C8).
- met2 use is larger than wanted (horizontal runs over the middle block).
