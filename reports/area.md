# Area of the fabric cells beside the kit

Written by `python -m iris_weave.views.area` from the cells' LEF (`cells/<cell>/<cell>.lef`) and the kit's LEF (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`). Ratio = our area / kit alternative's area (below 1: smaller).

| cell | sites x height (um) | area um2 | kit alternative | kit area um2 | ratio |
|---|---|---|---|---|---|
| rmux4_1 | 13 x 5.44 | 32.531 | mux4_1 | 26.275 | 1.24 |
| rmux4_1 | 13 x 5.44 | 32.531 | three mux2_1 (tree) | 33.782 | 0.96 |
| rmux4_1 | 13 x 5.44 | 32.531 | three mux2i_1 + inv_1 (tree) | 33.782 | 0.96 |
| lut2_1 | 13 x 5.44 | 32.531 | mux4_1 with the configuration bits on its data inputs | 26.275 | 1.24 |
| lut2_1 | 13 x 5.44 | 32.531 | three mux2_1 (tree) | 33.782 | 0.96 |
| rtbuf_2 | 11 x 2.72 | 13.763 | ebufn_2 (active-low enable: needs an inverter or an inverted bit) | 11.261 | 1.22 |
| rtbuf_2 | 11 x 2.72 | 13.763 | ebufn_2 + inv_1 (same active-high enable) | 15.014 | 0.92 |
| rtbuf_2 | 11 x 2.72 | 13.763 | ebufn_1 (drive 1) | 10.010 | 1.37 |
| cfglat_1 | 12 x 2.72 | 15.014 | dlxtp_1 | 15.014 | 1.00 |
| cfgbank8_1 | 49 x 5.44 | 122.618 | eight dlxtp_1 | 120.115 | 1.02 |
| cfgbank8_1 | 49 x 5.44 | 122.618 | eight dlxtp_1 + the taps they need (two tapvpwrvgnd_1 per row pair) | 122.618 | 1.00 |
| sbpass_1 | 17 x 2.72 | 21.270 | ebufn_1 (a buffered, one-directional switch) | 10.010 | 2.12 |
| sbpass_1 | 17 x 2.72 | 21.270 | two ebufn_1 (both directions) | 20.019 | 1.06 |

## Clock pin of the banks (tt_025C_1v80 Liberty)

| cell | pin | capacitance fF | kit alternative | kit capacitance fF | ratio |
|---|---|---|---|---|---|
| cfgbank8_1 | GATE | 5.596 | 8 x sky130_fd_sc_hd__dlxtp_1 GATE | 14.008 | 0.40 |

Not in the library yet (no layout to measure): `rmux8_2`, `lut4_1`, `sdynbank4_1` -- see `drafts/README.md`.
