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

