# Flops beside sky130_fd_sc_hd__dfxtp_1

Written by `make flops` (`python -m iris_weave.charz.compare`). Every number below was measured in one ngspice bench (`iris_weave/charz/flopbench.py`) on the Magic C-extracted netlist of each cell (dfxtp_1 extracted from the kit GDS by the same flow); each cell's ratio to dfxtp_1 is in brackets.

## Bench conditions

- clock: 500 MHz (2.0 ns), 50 % duty, ideal source; every input ramp linear, 100 ps 20-80 % (166.7 ps 0-100 %)
- output load: 9.0 fF on Q; VPWR=VPB=vdd, VGND=VNB=0
- corners: tt 25 C 1.80 V and ss 100 C 1.60 V (kit combined models, gear, max step 5 ps)
- CLK capacitance: charge from the clock source over the rising half period and back over the falling half, / vdd, minus the empty bench; mean of rise and fall, 4 cycles each, D static 0 and 1
- clock energy / cycle (D static): supply energy + clock driver energy (vdd x charge drawn from the clock source), over 4 cycles, minus the empty bench
- total energy / cycle at 50 % activity: D = 7-bit LFSR (x^7+x^6+1, seed 0x7F), one full period of 127 cycles: 64 D and 64 Q transitions (activity 0.504); D changes at the falling clock edge; supply + clock driver + data driver energy (vdd x charge drawn from each source), minus the empty bench; Q is checked against the data at every edge
- CLK->Q: D settled 0.4 period before the edge; mean of Q rise and Q fall
- setup / hold: bisection to 1 ps on the D arrival time (50 % points); pass = CLK->Q at most 10 % above the settled CLK->Q and Q at the captured value at the end of the cycle; worst of both data directions
- D->Q: D 50 % to Q 50 % with D arriving at the setup time found (each direction at its own setup time), mean of rise and fall
- PDP = D->Q x total power (energy per cycle at 50 % activity / period)

## tt_025C_1v80

| quantity | sky130_fd_sc_hd__dfxtp_1 | c2mff_1 | saff_1 | sdynff_1 | tgff_1 |
|---|---|---|---|---|---|
| area (um^2) | 20.02 | 30.03 (1.50x) | 40.04 (2.00x) | 62.56 (3.12x) | 31.28 (1.56x) |
| CLK capacitance (fF) | 2.037 | 7.924 (3.89x) | 3.497 (1.72x) | 1.865 (0.92x) | 1.834 (0.90x) |
| clock energy / cycle, D=0 (fJ) | 48.90 | 48.80 (1.00x) | 42.21 (0.86x) | 138.51 (2.83x) | 65.86 (1.35x) |
| clock energy / cycle, D=1 (fJ) | 48.81 | 48.73 (1.00x) | 45.39 (0.93x) | 212.85 (4.36x) | 64.37 (1.32x) |
| total energy / cycle, 50 % LFSR (fJ) | 77.33 | 78.18 (1.01x) | 65.71 (0.85x) | 198.28 (2.56x) | 95.52 (1.24x) |
| total power at 500 MHz (uW) | 38.66 | 39.09 (1.01x) | 32.86 (0.85x) | 99.14 (2.56x) | 47.76 (1.24x) |
| CLK->Q rise (ps) | 371.5 | 467.4 (1.26x) | 415.2 (1.12x) | 591.0 (1.59x) | 489.3 (1.32x) |
| CLK->Q fall (ps) | 358.6 | 265.6 (0.74x) | 435.0 (1.21x) | 470.7 (1.31x) | 407.4 (1.14x) |
| setup, D rise (ps) | 69 | 78 (1.13x) | 13 (0.19x) | -222 (-3.23x) | -48 (-0.70x) |
| setup, D fall (ps) | 122 | 384 (3.15x) | 39 (0.32x) | -295 (-2.42x) | 93 (0.76x) |
| hold, D rise (ps) | -50 | -286 (ref -50) | 268 (ref -50) | 393 (ref -50) | -21 (ref -50) |
| hold, D fall (ps) | -39 | -7 (ref -39) | 52 (ref -39) | 380 (ref -39) | 97 (ref -39) |
| D->Q at setup (ps) | 496.0 | 633.4 (1.28x) | 493.3 (0.99x) | 325.1 (0.66x) | 514.2 (1.04x) |
| PDP (fJ) | 19.175 | 24.760 (1.29x) | 16.210 (0.85x) | 32.230 (1.68x) | 24.561 (1.28x) |

## ss_100C_1v60

| quantity | sky130_fd_sc_hd__dfxtp_1 | c2mff_1 | saff_1 | sdynff_1 | tgff_1 |
|---|---|---|---|---|---|
| area (um^2) | 20.02 | 30.03 (1.50x) | 40.04 (2.00x) | 62.56 (3.12x) | 31.28 (1.56x) |
| CLK capacitance (fF) | 1.993 | 7.848 (3.94x) | 3.421 (1.72x) | 1.822 (0.91x) | 1.789 (0.90x) |
| clock energy / cycle, D=0 (fJ) | 38.89 | 39.16 (1.01x) | 33.17 (0.85x) | 110.71 (2.85x) | 52.40 (1.35x) |
| clock energy / cycle, D=1 (fJ) | 38.82 | 39.09 (1.01x) | 35.51 (0.91x) | 168.46 (4.34x) | 51.33 (1.32x) |
| total energy / cycle, 50 % LFSR (fJ) | 61.09 | 62.75 (1.03x) | 51.69 (0.85x) | 157.99 (2.59x) | 76.17 (1.25x) |
| total power at 500 MHz (uW) | 30.54 | 31.37 (1.03x) | 25.84 (0.85x) | 78.99 (2.59x) | 38.09 (1.25x) |
| CLK->Q rise (ps) | 586.6 | 735.5 (1.25x) | 691.3 (1.18x) | 977.4 (1.67x) | 779.0 (1.33x) |
| CLK->Q fall (ps) | 582.2 | 433.1 (0.74x) | 767.9 (1.32x) | 764.3 (1.31x) | 656.3 (1.13x) |
| setup, D rise (ps) | 134 | 145 (1.08x) | 104 (0.77x) | -350 (-2.61x) | -73 (-0.55x) |
| setup, D fall (ps) | 212 | 572 (2.69x) | 35 (0.17x) | -432 (-2.03x) | 145 (0.68x) |
| hold, D rise (ps) | -65 | -370 (ref -65) | 452 (ref -65) | 645 (ref -65) | -24 (ref -65) |
| hold, D fall (ps) | -68 | -2 (ref -68) | 83 (ref -68) | 610 (ref -68) | 149 (ref -68) |
| D->Q at setup (ps) | 815.3 | 1000.2 (1.23x) | 871.7 (1.07x) | 566.4 (0.69x) | 823.3 (1.01x) |
| PDP (fJ) | 24.900 | 31.379 (1.26x) | 22.527 (0.90x) | 44.739 (1.80x) | 31.357 (1.26x) |

Hold ratios are not meaningful where dfxtp_1's hold is negative, nor setup ratios where a setup time is negative; read the values.

Check against the kit: dfxtp_1's Liberty CLK capacitance (tt_025C_1v80) is 1.794 fF (rise 1.877, fall 1.712); this bench measures 2.037 fF on the Magic extraction (+13.5 %). Magic puts 0.27 fF of grounded and 0.22 fF of coupling capacitance (to the cell's own inverted clock, so counted twice by the Miller effect) on CLK; the same bench on the kit's schematic netlist without parasitics gave 1.33 fF (one trial). The comparison between cells is made on one extraction flow throughout.

Run: 78 s wall on 6 workers. Netlists: `build/flopbench/sky130_fd_sc_hd__dfxtp_1.2625.pex.spice`, `build/flopbench/c2mff_1.2625.pex.spice`, `build/flopbench/sdynff_1.2625.pex.spice`, `build/flopbench/tgff_1.2625.pex.spice`, `build/flopbench/saff_1.2625.pex.spice` (build/, not committed).
