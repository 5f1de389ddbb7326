# Multi-bit storage cells (issue 6): measurements

Measured while both cells were drafts; they are library cells (`cells/`) now,
with Liberty from the bank characterisation (every bit in the same
simulations, `characterise._Mirror`). DRC counts are between two kit taps and in the abutment array
(`signoff/arrays.py`); `tests/test_library.py` and
`tests/test_banks.py` reproduce every figure below.

| cell | sites x rows | um x um | area um2 | Magic DRC taps/abut | KLayout DRC taps/abut | LVS (vs hand-written CDL) | XOR equal kit cells | function tt / ss mismatches |
|---|---|---|---|---|---|---|---|---|
| cfgbank8_1 | 45 x 2 | 20.70 x 5.44 | 112.61 | 0/0 | 0/0 | Circuits match uniquely. | none | 0 / 0 (288 checked samples per corner) |
| sdynbank4_1 | 69 x 2 | 31.74 x 5.44 | 172.67 | 0/0 | 0/0 | Circuits match uniquely. | none | 0 / 0 (200 checked samples per corner) |

Function: extracted netlist (Magic, parasitic C) against the Verilog model
with the bank vector sets (alternating, all-0/all-1, walking-one and
walking-zero words, hold with D moving). A second check reads the words back
from the circuit alone (no model): every checked step shows the word last
written, every bit reads 0 and 1 with each neighbour both equal and
opposite, and every walking one/zero is read back; with D0 and D1 swapped
the same check fails. sdynbank4_1: every rising edge writes all four bits
of the new word through the one shared pulse (0101 -> 1010 and all 0 ->
all 1 flip the four bits on one edge), and no bit moves on the step before
the edge.

## Beside the kit (kit LEF sizes)

| cell | sites (hd 0.46 x 2.72) | area um2 | kit equivalent | kit sites | kit area um2 | ratio |
|---|---|---|---|---|---|---|
| cfgbank8_1 | 90 (45 x 2 rows) | 112.61 | 8 x sky130_fd_sc_hd__dlxtp_1 (5.52 x 2.72) | 96 | 120.11 | 0.94 |
| sdynbank4_1 | 138 (69 x 2 rows) | 172.67 | 4 x sky130_fd_sc_hd__dfxtp_1 (7.36 x 2.72) | 64 | 80.08 | 2.16 |

The kit figures leave out the taps the kit rows need (tapvpwrvgnd_1, 1 site,
every 14 um); the bank cells include theirs.

## Well taps (the decision)

Same rows with the tap columns taken out (44 and 66 sites), Magic full DRC
(KLayout has no latch-up rules and reads 0 either way):

| cell | between kit taps | abutment array |
|---|---|---|
| cfgbank8_1 untapped | 0 | 384 (LU.2 192, LU.3 192) |
| sdynbank4_1 untapped | 8 (LU.2 4, LU.3 4) | 1122 (LU.2/LU.3) |
| both, tapped | 0 | 0 |

So the banks keep their in-cell tap columns and, like the kit's
`tapvpwrvgnd_1`, have only VGND/VPWR pins; every other cell keeps VNB/VPB and
no taps (`drafts/README.md` has the reasoning).

## Not done

Liberty for either cell (not run on bank2; another job runs it). On branch
`bank` the bit-by-bit characterisation of cfgbank8_1 finished bit 0 at tt
without error in about 45 minutes before it was stopped. The sdynbank4_1 CLK
capacitance and slow-clock figures of branch `bank` (1.94 fF for the one CLK
pin against 4 x 2.04 fF for four dfxtp_1; function PASS at tt and ss with
1.5 ns input edges) were not re-measured on bank2.
