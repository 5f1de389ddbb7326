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
