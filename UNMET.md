# Not met yet

The one list of every figure or part of the mission the library does not
meet yet, each with the value measured now and where it was measured.
`.ci/run` prints it; no release is cut while it holds a row.

| id | issue | what | goal | measured now | where |
|---|---|---|---|---|---|
| draft-lut4_1 | 17 | lut4_1 in the library (Liberty, block) | in cells/ | draft: characterisation about 13 CPU-hours for both corners | drafts/README.md |
| draft-rmux8_2 | 17 | rmux8_2 in the library | in cells/ | draft: 31 sites do not fit between kit taps 14 um apart; OpenROAD finds no access point on A4 | drafts/README.md |
| draft-sdynbank4_1 | 19 | sdynbank4_1 in the library | in cells/, hold <= 0.5 ns, window <= 0.6 ns | draft: tt setup -1.27 ns, hold 1.48 ns at 1.5 ns slews; ss setup search passes at the -2 ns bracket end | drafts/README.md |
| density-tgff_1 | 13 | tgff_1 sites | <= 15 (0.94x dfxtp_1) | 25 sites (1.56x dfxtp_1), procedural; the dense path's router found no wiring in 16, 17 or 18 sites | reports/flops.md |
| density-rhythm | 13 | cfglat_1 and tgff_1 at the kit's rhythm: sites per device pair, met1 between the rails, contacted gate pitch | <= 1.45, <= 12 % on <= 3 tracks, <= 0.46 um | cfglat_1 (dense path) 2.00 / 0.0 % on 0 / 0.42 um: 12 sites for 12 devices (routing pads beside L and LB; no wiring found in 8 to 11 sites); tgff_1 2.27 / 31.8 % on 4 / 0.72 um (procedural, not redrawn yet) | reports/density.md |
| flop-area | 16 | flop area beside dfxtp_1 | tgff_1, c2mff_1, saff_1 <= 1.0x; sdynff_1 <= 1.6x | tgff_1 1.56x, c2mff_1 1.50x, saff_1 2.00x, sdynff_1 3.12x (25 sites double height) | reports/flops.md, cells/sdynff_1/sdynff_1.lef |
| flop-clock-energy | 16 | best clock energy per cycle | <= 0.8x dfxtp_1 | saff_1 0.86x (D=0), 0.93x (D=1) | reports/flops.md |
| flop-tgff-clk | 13, 16 | tgff_1 CLK capacitance and clock energy | <= 0.9x, <= 1.1x | 0.90x, 1.35x | reports/flops.md |
| flop-sdynff-dq | 16 | sdynff_1 D->Q | <= 0.6x dfxtp_1 | 0.66x (tt), 0.69x (ss) | reports/flops.md |
| flop-pdp | 16 | best PDP | <= 0.8x dfxtp_1 | saff_1 0.85x | reports/flops.md |
| flop-sizing | 16 | minimum-PDP sizing converged and applied | converged, applied, confirmed after extraction | one L-BFGS-B iteration per flop, nfets fixed at 0.42 um, not applied | reports/sizing.md |
| flop-montecarlo | 16 | Monte Carlo setup margin, 3000 samples, 95 % bound > 99.9 % | all four flops | c2mff_1 only (334 ps); tgff_1, saff_1, sdynff_1 not run (saff_1 pilot: 11 of 100 fail at the grid top) | reports/montecarlo.md |
| lib-rtbuf-disable | 15 | rtbuf_2 three_state_disable arcs | present | absent | lib/*.lib |
| lib-sbpass-arcs | 15 | sbpass_1 timing arcs | T0<->T1 and from C | none | lib/*.lib |
| lib-bank-constraints | 15 | constraints per bit of a bank | measured per bit | bit 0's tables on all eight bits of cfgbank8_1 | lib/*.lib |
| lib-recheck | 15 | independent re-check of every Liberty entry type | every type, damage cases | delay and output transition of every flop's and latch's edge arc, every flop's setup and hold (D falling and rising, by searches of its own; setup given as hold caught), one combinational arc per comb cell, the clock pin, input capacitances, every leakage state, cfglat_1's GATE beside dlxtp_1; no internal power, latch or bank constraint, pulse width or three-state check | tests/test_charz_recheck.py, tests/test_leakage_recheck.py |
| fabric-area | 17 | fabric cells beside their kit alternatives | rmux4_1, lut2_1 <= 0.9x mux4_1; rtbuf_2 <= 1.0x ebufn_2+inv_1; sbpass_1 <= 1.0x two ebufn_1 | rmux4_1 1.24x, lut2_1 1.24x, rtbuf_2 0.92x, sbpass_1 1.06x | reports/area.md |
| bank-area | 18 | configuration bank area per bit | <= 0.45x dlxtp_1 (6.75 um2) | cfgbank8_1 15.3 um2 (1.02x) | reports/area.md |
| bank-strobe | 18 | write strobe capacitance per bit | <= 0.3x dlxtp_1 GATE | 0.40x | reports/area.md |
| bank-qn | 18 | bank bits with Q and Q_N pins, write-margin Monte Carlo | present | Q only; no write-margin run | cells/cfgbank8_1 |
| cfglat-area | 22 | cfglat_1 sites (SPEC.md section 5) | at most 8 (0.67x dlxtp_1) | 12 sites, 5.52 x 2.72 um (1.00x dlxtp_1): its 12 devices (data inverter, two 0.55 um nfet write stacks, cross-coupled pair, output inverter; li1 and poly only) routed by the dense router in 12 sites with routing pads beside L's and LB's contacts, in none of 8 (8 column orders), 9, 10 or 11 sites | cells/cfglat_1/cfglat_1.lef |
| cfglat-writemargin | 22 | cfglat_1 write margin, 3000 samples per corner (SPEC.md section 3) | 0 failures at every corner (95 % bound above 99.9 %) | fs_100C_1v60: 4 of 3000 samples fail writing 1 at 424.9 ps (the ss_100C_1v60 Liberty's min_pulse_width_high, MPW_MARGIN 1.5); 0 of 3000 at sf_n40C, sf_100C, fs_n40C, ss_100C and tt_025C; at 621.5 ps none of 300 at either fs corner, so MPW_MARGIN 2 and a re-characterisation would carry it | reports/writemargin.md |
| miss:tests/test_cfglat.py::test_q_transition_at_most_the_kit_latch[tt_025C_1v80-0.01] | 22 | cfglat_1 Q transition at 10 fF, tt_025C_1v80 (SPEC.md section 5) | at most dlxtp_1's, every table and slew | 1.380x dlxtp_1 (D to Q rising, 1.5 ns D slew): D and GATE drive the write stacks unbuffered, so LB falls as slowly as they rise; the output inverter has dlxtp_1's widths | lib/iris_weave__tt_025C_1v80.lib |
| miss:tests/test_cfglat.py::test_q_transition_at_most_the_kit_latch[tt_025C_1v80-0.05] | 22 | cfglat_1 Q transition at 50 fF, tt_025C_1v80 (SPEC.md section 5) | at most dlxtp_1's | 1.140x dlxtp_1 (GATE to Q rising, 1.5 ns GATE slew) | lib/iris_weave__tt_025C_1v80.lib |
| miss:tests/test_cfglat.py::test_q_transition_at_most_the_kit_latch[ss_100C_1v60-0.01] | 22 | cfglat_1 Q transition at 10 fF, ss_100C_1v60 (SPEC.md section 5) | at most dlxtp_1's | 1.167x dlxtp_1 (D to Q rising, 0.01 ns D slew; 50 fF meets it at 0.987x) | lib/iris_weave__ss_100C_1v60.lib |
| miss:tests/test_library.py::test_extracted_function[sbpass_1-fs_n40C_1v60] | 22 | sbpass_1's DC test at fs_n40C_1v60 (SPEC.md section 2) | R_on at most its dc_test's 25 kohm at every common mode | 298.6 kohm at 0.5 vdd: the transmission gate (hvt pfets) nearly off between 0.40 and 0.55 vdd (20.6, 160, 298.6, 50.6 kohm at 0.40/0.45/0.50/0.55 vdd); the same with an ideal control source; standard-Vt pfets in the schematic still 34.8 kohm | reports/signoff.md |
| miss:tests/test_lut4.py::test_function_after_extraction[ss_100C_1v60] | 22 | lut4_1 draft: function through buf_1 at ss_100C_1v60 (SPEC.md section 2) | 0 mismatches | 52 of 352 samples: buf_1 moves the loaded selects A0/A1 in about 0.5 ns and X settles 1.85 to 1.9 ns after a step, against the sample at 1.99 ns | tests/test_lut4.py |
| next-ser-yield | mission | soft-error yield curves (eq. (5)), 5000-point Monte Carlo, a make target | next release | not started | - |
| next-hardened-latch | mission | a hardened configuration latch | next release | not started | - |
| next-lut6 | mission | LUT6 | next release | not started | - |
