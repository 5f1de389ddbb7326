# Sign-off summary

Written by `make library` (`python -m iris_weave library`). Every figure is
measured by this run; DRC counts are for the cell between two kit taps and
in the abutment array (itself, its mirror, a kit cell, two rows, taps).

| cell | generator | sites | um x um | Magic DRC taps/abut | KLayout DRC taps/abut | LVS | XOR equal kit cells | function tt / ss mismatches |
|---|---|---|---|---|---|---|---|---|
| c2mff_1 | procedural | 24 | 11.04 x 2.72 | 0/0 | 0/0 | unique match | none | 0 / 0 |
| cfglat_1 | procedural | 13 | 5.98 x 2.72 | 0/0 | 0/0 | unique match | none | 0 / 0 |
| tgff_1 | procedural | 25 | 11.50 x 2.72 | 0/0 | 0/0 | unique match | none | 0 / 0 |

Whole rebuild: 20 s with 8 cores.
