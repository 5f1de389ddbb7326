# Draft cells (not in the library yet)

Sources of cells that are not signed off, kept so the work is not lost. The
library flow reads only `cells/`; nothing here is built or tested.

| cell | state | what blocks it |
|---|---|---|
| `sdynff_1` | schematic simulates (captures 0 and 1 at tt and ss); procedural layout is DRC clean between taps, LVS unique, extracted function passes at tt and ss | 47 columns = 17.5 um wide: wider than the kit's 14 um tap distance, so Magic finds LU.2/LU.3 in the abutment array and a placed block could not hold it. Needs the double-height template (issue 6) or a denser placement. |
| `saff_1` | schematic written | the placement search found no block order that the router completes on one 2.72 um row with pin access reserved. Needs the double-height template or a smarter placement. |
