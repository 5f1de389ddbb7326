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
