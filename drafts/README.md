# Draft cells (not in the library yet)

Sources of cells that are not signed off, kept so the work is not lost. The
library flow reads only `cells/`; nothing here is built or tested.

No drafts at the moment. `sdynff_1` and `saff_1` waited here for the
double-height template; both are now double-height (5.44 um) procedural cells
in `cells/` (layout source `"rows": [bottom, top]`, found from `row_blocks` by
`python -m iris_weave.layout.place cells/<cell>/layout.json`).
