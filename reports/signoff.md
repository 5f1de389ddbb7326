# Sign-off summary

Written by `make library` (`python -m iris_weave library`). Every figure is
measured by this run; DRC counts are for the cell between two kit taps, in
the abutment array (itself, its mirror, a kit cell, two rows, taps) and with
full kit rows above and below (taps only; inv_1 with taps), as OpenROAD
orients the hd rows.
Function (one column per corner a tile meets, SPEC.md section 1; the check
of SPEC.md section 2, every input through the kit's
sky130_fd_sc_hd__buf_1): mismatches against the Verilog model (latch, flop,
comb: the exhaustive truth table up to 8 inputs, the multiplexer covering
set above); for a pass cell, the number of DC-test limits failed
(on-resistance, off-leakage; measured values below).

| cell | generator | sites | um x um | Magic DRC taps/abut/rows | KLayout DRC taps/abut/rows | LVS | XOR equal kit cells | function tt_025C_1v80 | function ss_100C_1v60 | function ff_n40C_1v95 | function sf_n40C_1v60 | function sf_100C_1v60 | function fs_n40C_1v60 | function fs_100C_1v60 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| c2mff_1 | procedural | 24 | 11.04 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cfgbank8_1 | procedural | 49 | 22.54 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| cfglat_1 | dense | 12 | 5.52 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| lut2_1 | procedural | 13 | 5.98 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rmux4_1 | procedural | 13 | 5.98 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| rtbuf_2 | procedural | 11 | 5.06 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| saff_1 | procedural | 16 | 7.36 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| sbpass_1 | procedural | 17 | 7.82 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 1 | 0 |
| sdynff_1 | procedural | 25 | 11.50 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| tgff_1 | procedural | 25 | 11.50 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

- sbpass_1 @ tt_025C_1v80: R_on 0.1 vdd: 0.34 kohm, 0.5 vdd: 4.81 kohm, 0.9 vdd: 0.87 kohm; worst off-leakage 26.2 pA
- sbpass_1 @ ss_100C_1v60: R_on 0.1 vdd: 0.60 kohm, 0.5 vdd: 23.53 kohm, 0.9 vdd: 1.25 kohm; worst off-leakage 26.7 pA
- sbpass_1 @ ff_n40C_1v95: R_on 0.1 vdd: 0.22 kohm, 0.5 vdd: 1.48 kohm, 0.9 vdd: 0.68 kohm; worst off-leakage 48.4 pA
- sbpass_1 @ sf_n40C_1v60: R_on 0.1 vdd: 0.28 kohm, 0.5 vdd: 7.44 kohm, 0.9 vdd: 1.51 kohm; worst off-leakage 15.5 pA
- sbpass_1 @ sf_100C_1v60: R_on 0.1 vdd: 0.39 kohm, 0.5 vdd: 2.55 kohm, 0.9 vdd: 1.18 kohm; worst off-leakage 272.0 pA
- sbpass_1 @ fs_n40C_1v60: R_on 0.1 vdd: 0.40 kohm, 0.5 vdd: 298.63 kohm, 0.9 vdd: 0.93 kohm; worst off-leakage 15.5 pA
- sbpass_1 @ fs_100C_1v60: R_on 0.1 vdd: 0.55 kohm, 0.5 vdd: 5.75 kohm, 0.9 vdd: 0.91 kohm; worst off-leakage 809.4 pA

Whole rebuild: 1136 s with 8 CPUs. Function check: 1300 CPU-s over every cell and corner (tt_025C_1v80 187, ss_100C_1v60 188, ff_n40C_1v95 188, sf_n40C_1v60 185, sf_100C_1v60 185, fs_n40C_1v60 187, fs_100C_1v60 181).
