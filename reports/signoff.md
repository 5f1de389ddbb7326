# Sign-off summary

Written by `make library` (`python -m iris_weave library`). Every figure is
measured by this run; DRC counts are for the cell between two kit taps, in
the abutment array (itself, its mirror, a kit cell, two rows, taps) and with
full kit rows above and below (taps only; inv_1 with taps), as OpenROAD
orients the hd rows.
Function: mismatches against the Verilog model (latch, flop, comb: the
exhaustive truth table up to 8 inputs, the multiplexer covering set
above); for a pass cell, the number of DC-test limits
failed (on-resistance, off-leakage; measured values below).

| cell | generator | sites | um x um | Magic DRC taps/abut/rows | KLayout DRC taps/abut/rows | LVS | XOR equal kit cells | function tt / ss mismatches |
|---|---|---|---|---|---|---|---|---|
| c2mff_1 | procedural | 24 | 11.04 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| cfgbank8_1 | procedural | 49 | 22.54 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| cfglat_1 | dense | 8 | 3.68 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| lut2_1 | procedural | 13 | 5.98 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| rmux4_1 | procedural | 13 | 5.98 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| rtbuf_2 | procedural | 11 | 5.06 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| saff_1 | procedural | 16 | 7.36 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| sbpass_1 | procedural | 17 | 7.82 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| sdynff_1 | procedural | 25 | 11.50 x 5.44 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |
| tgff_1 | procedural | 25 | 11.50 x 2.72 | 0/0/0 | 0/0/0 | unique match | none | 0 / 0 |

- sbpass_1 @ tt_025C_1v80: R_on 0.1 vdd: 0.34 kohm, 0.5 vdd: 4.81 kohm, 0.9 vdd: 0.87 kohm; worst off-leakage 26.2 pA
- sbpass_1 @ ss_100C_1v60: R_on 0.1 vdd: 0.60 kohm, 0.5 vdd: 23.53 kohm, 0.9 vdd: 1.25 kohm; worst off-leakage 26.7 pA

Whole rebuild: 47 s with 8 CPUs.
