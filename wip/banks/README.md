# cfgbank8_1 and sdynbank4_1 (issue 6): kept as a patch

Both cells were built on a branch cut from commit 8863d98, before the
combinational-cell work was merged; the two lines of work touch the same
characteriser and view modules and could not be merged in the session that
made them.  `bank-branch.patch` (`git apply` on 8863d98, then merge) holds
the whole branch: sources of both cells, multi-bit vector sets (alternating,
all-0/all-1, walking one and zero; a bit swap in the model gives 42
mismatches on cfgbank8_1), per-bit ff/latch groups in the Liberty writer, and
an in-cell well-tap column for the procedural generator.

Measured on that branch (not re-measured on main):

| cell | sites x height | Magic DRC taps/abut | KLayout DRC taps/abut | LVS | XOR | function tt / ss | area vs kit |
|---|---|---|---|---|---|---|---|
| cfgbank8_1 | 45 x 5.44 | 0/0 | 0/0 | unique | none | 0 / 0 | 112.6 um2 vs 8 x dlxtp_1 120.1 um2 (0.94x) |
| sdynbank4_1 | 69 x 5.44 | 0/0 | 0/0 | unique | none | 0 / 0 | 172.7 um2 vs 4 x dfxtp_1 80.1 um2 (2.16x) |

sdynbank4_1 CLK pin: 1.94 fF against 4 x 2.04 fF for four dfxtp_1 (0.24x),
same bench.  Neither has Liberty yet (bit-by-bit characterisation of the
extracted 8-bit netlist did not finish on the shared machine).

Open design question: the in-cell taps tie the wells to the rails, so a
tapped cell has VGND/VPWR only (no VNB/VPB pins), like the kit's tap cell.
