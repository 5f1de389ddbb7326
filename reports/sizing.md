# Sizing for PDP

Written by `make size` (`python -m iris_weave.charz.sizing`); the cells' files are not changed (the widths below are for the layout engineer to apply).

## Objective and model

- PDP = D->Q x total power, tt, 25 C, 1.80 V, 500 MHz clock, 100 ps 20-80 % ramps, 9 fF on Q; D = 5-bit LFSR (x^5+x^3+1), one period of 31 cycles (16 D transitions, activity 0.516; shorter than the 127 cycles of reports/flops.md, to afford more evaluations); power = supply + clock driver + data driver (vdd x charge drawn from each source) / period
- D->Q at the setup time where CLK->Q is 1.1 x settled CLK->Q (setup grid -120..600 ps step 40 ps, extended in that step where it does not bracket the point, within -800..800 ps; then bisection to 1 ps and linear interpolation); mean of D rise and fall
- netlist: the hand-written CDL with estimated parasitics: AD = AS = W x 0.29 um, PD = PS = 2 (W + 0.29 um) on every device, 0.3 fF wire capacitance to ground on every non-supply net (no extraction: the numbers differ from reports/flops.md, which uses the extracted layouts)
- variables: one width per device group (series stacks, names differing by a letter suffix, share one); widths on the 0.01 um grid within the procedural template (nfet 0.42..0.42 um, pfet 0.42..0.735 um) and inside a model bin of the kit's models at L = 0.15 um (read from tech.SPICE_LIB's model files); groups with one such width (the nfets) stay fixed
- optimiser: scipy.optimize.minimize L-BFGS-B with bounds on continuous widths, each evaluation at the nearest allowed widths; forward differences of 0.02 um from there to an allowed width, divided by the step taken, evaluated in parallel; history in build/sizing/<cell>.json

## Result

| cell | PDP now (fJ) | PDP optimum (fJ) | change | D->Q now / opt (ps) | power now / opt (uW) | evaluations | iterations | wall |
|---|---|---|---|---|---|---|---|---|
| c2mff_1 | 12.6678 | 11.1544 | -11.9 % | 530.3 / 495.3 | 23.89 / 22.52 | 18 | 1 (max 1) | 2329 s |
| saff_1 | 7.8896 | 6.7402 | -14.6 % | 342.4 / 315.0 | 23.04 / 21.40 | 20 | 1 (max 1) | 2672 s |
| sdynff_1 | 16.8558 | 15.8460 | -6.0 % | 263.8 / 290.7 | 63.90 / 54.51 | 26 | 1 (max 1) | 2992 s |
| tgff_1 | 10.7646 | 9.2266 | -14.3 % | 383.3 / 354.3 | 28.09 / 26.04 | 20 | 1 (max 1) | 2557 s |

### c2mff_1

scipy: STOP: TOTAL NO. OF ITERATIONS REACHED LIMIT (1 iterations, 2 gradient evaluations). Rounded optimum PDP 11.1544 fJ.

Setup time D=0 / D=1: now 318.9 / 89.1 ps, optimum 286.3 / 95.8 ps. Variables: 8 of 16 groups (XMP1, XMP2, XMP3, XMP4, XMP5, XMP6, XMP7, XMP8); the others have one allowed width.

| group | devices | type | now (um) | optimum (um) |
|---|---|---|---|---|
| XMN1 | XMN1 | nfet | 0.42 | 0.42 |
| XMP1 | XMP1 | pfet | 0.64 | 0.73 |
| XMN2 | XMN2 | nfet | 0.42 | 0.42 |
| XMP2 | XMP2 | pfet | 0.64 | 0.42 |
| XMN3 | XMN3A XMN3B | nfet | 0.42 | 0.42 |
| XMP3 | XMP3A XMP3B | pfet | 0.64 | 0.73 |
| XMN4 | XMN4A XMN4B | nfet | 0.42 | 0.42 |
| XMP4 | XMP4A XMP4B | pfet | 0.64 | 0.42 |
| XMN5 | XMN5 | nfet | 0.42 | 0.42 |
| XMP5 | XMP5 | pfet | 0.64 | 0.42 |
| XMN6 | XMN6A XMN6B | nfet | 0.42 | 0.42 |
| XMP6 | XMP6A XMP6B | pfet | 0.64 | 0.73 |
| XMN7 | XMN7A XMN7B | nfet | 0.42 | 0.42 |
| XMP7 | XMP7A XMP7B | pfet | 0.64 | 0.42 |
| XMN8 | XMN8 | nfet | 0.42 | 0.42 |
| XMP8 | XMP8 | pfet | 0.64 | 0.61 |

History (PDP fJ per evaluation, in order): 12.668, 12.638, 12.696, 12.622, 12.700, 12.683, 12.660, 12.707, 12.668, 11.154, 11.173, 11.181, 11.180, 11.189, 11.164, 11.152, 11.194, 11.157

### saff_1

scipy: STOP: TOTAL NO. OF ITERATIONS REACHED LIMIT (1 iterations, 2 gradient evaluations). Rounded optimum PDP 6.7402 fJ.

Setup time D=0 / D=1: now 15.5 / -13.3 ps, optimum 14.9 / -11.3 ps. Variables: 9 of 20 groups (XMP1, XMP2, XMP3, XMP4, XMP5, XMP8, XMP9, XMP10, XMP11); the others have one allowed width.

| group | devices | type | now (um) | optimum (um) |
|---|---|---|---|---|
| XMN1 | XMN1 | nfet | 0.42 | 0.42 |
| XMP1 | XMP1 | pfet | 0.64 | 0.73 |
| XMP2 | XMP2 | pfet | 0.64 | 0.42 |
| XMP3 | XMP3 | pfet | 0.64 | 0.42 |
| XMP4 | XMP4 | pfet | 0.64 | 0.42 |
| XMP5 | XMP5 | pfet | 0.64 | 0.42 |
| XMN2 | XMN2 | nfet | 0.42 | 0.42 |
| XMN3 | XMN3 | nfet | 0.42 | 0.42 |
| XMN4 | XMN4 | nfet | 0.42 | 0.42 |
| XMN5 | XMN5 | nfet | 0.42 | 0.42 |
| XMN6 | XMN6 | nfet | 0.42 | 0.42 |
| XMN7 | XMN7 | nfet | 0.42 | 0.42 |
| XMP8 | XMP8 | pfet | 0.64 | 0.73 |
| XMP9 | XMP9 | pfet | 0.64 | 0.42 |
| XMN8 | XMN8 | nfet | 0.42 | 0.42 |
| XMN9 | XMN9 | nfet | 0.42 | 0.42 |
| XMP10 | XMP10 | pfet | 0.64 | 0.73 |
| XMP11 | XMP11 | pfet | 0.64 | 0.42 |
| XMN10 | XMN10 | nfet | 0.42 | 0.42 |
| XMN11 | XMN11 | nfet | 0.42 | 0.42 |

History (PDP fJ per evaluation, in order): 7.890, 7.885, 7.907, 7.904, 7.907, 7.906, 7.850, 7.904, 7.883, 7.902, 6.740, 6.742, 6.757, 6.751, 6.757, 6.756, 6.766, 6.754, 6.741, 6.751

### sdynff_1

scipy: STOP: TOTAL NO. OF ITERATIONS REACHED LIMIT (1 iterations, 2 gradient evaluations). Rounded optimum PDP 15.8460 fJ.

Setup time D=0 / D=1: now -290.6 / -142.5 ps, optimum -246.4 / -158.9 ps. Variables: 12 of 26 groups (XMP0, XMP1, XMP2, XMP3, XMP4, XMP5, XMP8, XMP9, XMP10, XMP11, XMP12, XMP13); the others have one allowed width.

| group | devices | type | now (um) | optimum (um) |
|---|---|---|---|---|
| XMN0 | XMN0A XMN0B XMN0C | nfet | 0.42 | 0.42 |
| XMP0 | XMP0A XMP0B XMP0C | pfet | 0.64 | 0.42 |
| XMN1 | XMN1 XMN1B XMN1C | nfet | 0.42 | 0.42 |
| XMP1 | XMP1 XMP1B XMP1C | pfet | 0.64 | 0.42 |
| XMN2 | XMN2 | nfet | 0.42 | 0.42 |
| XMP2 | XMP2 | pfet | 0.64 | 0.42 |
| XMP3 | XMP3 | pfet | 0.64 | 0.42 |
| XMP4 | XMP4 | pfet | 0.64 | 0.42 |
| XMN3 | XMN3 | nfet | 0.42 | 0.42 |
| XMN4 | XMN4 | nfet | 0.42 | 0.42 |
| XMP5 | XMP5 | pfet | 0.64 | 0.42 |
| XMN5 | XMN5 | nfet | 0.42 | 0.42 |
| XMN6 | XMN6 | nfet | 0.42 | 0.42 |
| XMN7 | XMN7 | nfet | 0.42 | 0.42 |
| XMN8 | XMN8 | nfet | 0.42 | 0.42 |
| XMP8 | XMP8 | pfet | 0.64 | 0.42 |
| XMP9 | XMP9A XMP9B | pfet | 0.42 | 0.42 |
| XMN9 | XMN9A XMN9B | nfet | 0.42 | 0.42 |
| XMP10 | XMP10 | pfet | 0.64 | 0.73 |
| XMN10 | XMN10A XMN10B | nfet | 0.42 | 0.42 |
| XMN11 | XMN11 | nfet | 0.42 | 0.42 |
| XMP11 | XMP11 | pfet | 0.64 | 0.73 |
| XMP12 | XMP12A XMP12B | pfet | 0.42 | 0.73 |
| XMN12 | XMN12A XMN12B | nfet | 0.42 | 0.42 |
| XMN13 | XMN13 | nfet | 0.42 | 0.42 |
| XMP13 | XMP13 | pfet | 0.64 | 0.73 |

History (PDP fJ per evaluation, in order): 16.856, 16.883, 16.897, 16.873, 16.869, 16.867, 16.900, 16.871, 16.964, 16.751, 16.847, 16.850, 16.762, 15.846, 15.900, 15.891, 15.865, 15.862, 15.859, 15.878, 15.835, 15.935, 15.889, 15.858, 15.777, 15.900

### tgff_1

scipy: STOP: TOTAL NO. OF ITERATIONS REACHED LIMIT (1 iterations, 2 gradient evaluations). Rounded optimum PDP 9.2266 fJ.

Setup time D=0 / D=1: now 39.8 / -8.2 ps, optimum 40.3 / 10.5 ps. Variables: 9 of 18 groups (XMP1, XMP2, XMP3, XMP4, XMP5, XMP6, XMP7, XMP8, XMP9); the others have one allowed width.

| group | devices | type | now (um) | optimum (um) |
|---|---|---|---|---|
| XMN1 | XMN1 | nfet | 0.42 | 0.42 |
| XMP1 | XMP1 | pfet | 0.64 | 0.42 |
| XMN2 | XMN2 | nfet | 0.42 | 0.42 |
| XMP2 | XMP2 | pfet | 0.64 | 0.73 |
| XMN3 | XMN3 | nfet | 0.42 | 0.42 |
| XMP3 | XMP3 | pfet | 0.64 | 0.42 |
| XMN4 | XMN4 | nfet | 0.42 | 0.42 |
| XMP4 | XMP4 | pfet | 0.64 | 0.73 |
| XMN5 | XMN5A XMN5B | nfet | 0.42 | 0.42 |
| XMP5 | XMP5A XMP5B | pfet | 0.64 | 0.42 |
| XMN6 | XMN6 | nfet | 0.42 | 0.42 |
| XMP6 | XMP6 | pfet | 0.64 | 0.73 |
| XMN7 | XMN7 | nfet | 0.42 | 0.42 |
| XMP7 | XMP7 | pfet | 0.64 | 0.42 |
| XMN8 | XMN8A XMN8B | nfet | 0.42 | 0.42 |
| XMP8 | XMP8A XMP8B | pfet | 0.64 | 0.42 |
| XMN9 | XMN9 | nfet | 0.42 | 0.42 |
| XMP9 | XMP9 | pfet | 0.64 | 0.73 |

History (PDP fJ per evaluation, in order): 10.787, 10.765, 10.760, 10.776, 10.733, 10.793, 10.755, 10.784, 10.806, 10.728, 9.227, 9.249, 9.221, 9.224, 9.247, 9.256, 9.228, 9.245, 9.267, 9.251
