# Critical charge of the storage nodes

Written by `make ser` (`python -m iris_weave.charz.ser`, iris_weave/charz/ser.py); data in `reports/qcrit.json`. Every number below was measured by that run.

Bench: the Magic C-extracted netlist (kit cells: extracted from the kit GDS by the same flow), 2 ns clock (1 ns high, 1 ns low, 100 ps slew), 9 fF on Q, D held at the stored value. Clock rule: a cell whose definition.json states `liberty.clock_hold_ns` (its clocked output stage needs the clock active that long after an edge) gets a clock that stays high for clock_hold plus the strike delay (250 ps, the bench's settling margin before any strike) when that is longer than 1 ns; the low phase stays 1 ns, so the CLK=0 strike-to-sample window is the same for every cell. Stated clock_hold: sdynff_1 1 ns, clock 1.25 ns high, 2.25 ns period. Every other cell and the kit cells: the 2 ns clock. Strike: eq. (2), tau_a = 200 ps, tau_b = 10 ps, a current source from the node to ground pulling a node at 1 down and pushing a node at 0 up, starting 250 ps after the second rising clock edge (CLK=1 rows) or the falling edge after it (CLK=0 rows; latches: GATE=0, their only holding state). Criterion: Q on the wrong side of vdd/2 at the 50 % point of the next rising clock edge (when it is next sampled). I_peak bisected geometrically to 1 % between 0.01 and 100 fC of pulse charge. Qcrit is eq. (3): the charge delivered from the strike to the flipping time t_f (Q's 50 % crossing, measured from the start of the strike) at the smallest flipping I_peak. `none` = no flip up to 100 fC (the node is not holding data in that phase).

## Weakest node per cell

| cell | corner | weakest 1-to-0 (fC) | weakest 0-to-1 (fC) | weakest | kit cell | ratio to the kit's weakest |
|---|---|---|---|---|---|---|
| cfglat_1 | tt_025C_1v80 | L CLK=0: 21.15 | LB CLK=0: 22.45 | L | sky130_fd_sc_hd__dlxtp_1 | 1.68 |
| cfglat_1 | ss_100C_1v60 | L CLK=0: 16.52 | LB CLK=0: 17.66 | L | sky130_fd_sc_hd__dlxtp_1 | 1.78 |
| sdynff_1 | tt_025C_1v80 | QI CLK=0: 18.54 | X CLK=1: 25.98 | QI | sky130_fd_sc_hd__dfxtp_1 | 1.44 |
| sdynff_1 | ss_100C_1v60 | QB CLK=0: 22.00 | X CLK=1: 21.09 | X | sky130_fd_sc_hd__dfxtp_1 | 2.55 |
| cfgbank8_1 | tt_025C_1v80 | L4 CLK=0: 14.89 | L0 CLK=0: 27.37 | L4 | sky130_fd_sc_hd__dlxtp_1 | 1.18 |
| cfgbank8_1 | ss_100C_1v60 | L4 CLK=0: 8.38 | LB6 CLK=0: 23.58 | L4 | sky130_fd_sc_hd__dlxtp_1 | 0.90 |
| c2mff_1 | tt_025C_1v80 | S CLK=0: 18.15 | M CLK=1: 20.32 | S | sky130_fd_sc_hd__dfxtp_1 | 1.41 |
| c2mff_1 | ss_100C_1v60 | S CLK=0: 14.33 | M CLK=1: 15.52 | S | sky130_fd_sc_hd__dfxtp_1 | 1.74 |
| saff_1 | tt_025C_1v80 | R CLK=1: 28.29 | S CLK=1: 29.60 | R | sky130_fd_sc_hd__dfxtp_1 | 2.20 |
| saff_1 | ss_100C_1v60 | R CLK=1: 8.24 | S CLK=1: 11.60 | R | sky130_fd_sc_hd__dfxtp_1 | 1.00 |
| tgff_1 | tt_025C_1v80 | M CLK=1: 21.56 | S CLK=0: 18.66 | S | sky130_fd_sc_hd__dfxtp_1 | 1.45 |
| tgff_1 | ss_100C_1v60 | M CLK=1: 17.92 | S CLK=0: 11.40 | S | sky130_fd_sc_hd__dfxtp_1 | 1.38 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | a_891_413# CLK=0: 12.84 | a_466_413# CLK=1: 14.04 | a_891_413# | sky130_fd_sc_hd__dfxtp_1 | 1.00 |
| sky130_fd_sc_hd__dfxtp_1 | ss_100C_1v60 | a_891_413# CLK=0: 8.26 | a_466_413# CLK=1: 10.16 | a_891_413# | sky130_fd_sc_hd__dfxtp_1 | 1.00 |
| sky130_fd_sc_hd__dlxtp_1 | tt_025C_1v80 | a_560_47# CLK=0: 12.62 | a_560_47# CLK=0: 27.03 | a_560_47# | sky130_fd_sc_hd__dlxtp_1 | 1.00 |
| sky130_fd_sc_hd__dlxtp_1 | ss_100C_1v60 | a_560_47# CLK=0: 9.28 | a_560_47# CLK=0: 16.09 | a_560_47# | sky130_fd_sc_hd__dlxtp_1 | 1.00 |

## cfglat_1

latch; storage nodes from definition.json (labelled in the layout): L, LB.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| L | GATE=0 | tt_025C_1v80 | 21.15 | 578 | 42.58 | 346 |
| L | GATE=0 | ss_100C_1v60 | 16.52 | 722 | 29.38 | 422 |
| LB | GATE=0 | tt_025C_1v80 | 58.41 | 246 | 22.45 | 499 |
| LB | GATE=0 | ss_100C_1v60 | 47.46 | 347 | 17.66 | 576 |

## sdynff_1

flop; storage nodes from definition.json (labelled in the layout): X, XB, QI, QB.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| X | CLK=1 | tt_025C_1v80 | none <= 100 | - | 25.98 | 984 |
| X | CLK=1 | ss_100C_1v60 | none <= 100 | - | 21.09 | 1609 |
| X | CLK=0 | tt_025C_1v80 | none <= 100 | - | 48.28 | 571 |
| X | CLK=0 | ss_100C_1v60 | none <= 100 | - | 34.64 | 685 |
| XB | CLK=1 | tt_025C_1v80 | none <= 100 | - | 63.30 | 686 |
| XB | CLK=1 | ss_100C_1v60 | none <= 100 | - | 44.92 | 960 |
| XB | CLK=0 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| XB | CLK=0 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| QI | CLK=1 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| QI | CLK=1 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| QI | CLK=0 | tt_025C_1v80 | 18.54 | 662 | 29.72 | 381 |
| QI | CLK=0 | ss_100C_1v60 | 26.93 | 746 | 21.52 | 606 |
| QB | CLK=1 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| QB | CLK=1 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| QB | CLK=0 | tt_025C_1v80 | 35.15 | 175 | 28.60 | 292 |
| QB | CLK=0 | ss_100C_1v60 | 22.00 | 106 | 24.39 | 305 |

## cfgbank8_1

latch; storage nodes from definition.json (labelled in the layout): L0, L1, L2, L3, L4, L5, L6, L7, LB0, LB1, LB2, LB3, LB4, LB5, LB6, LB7.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| L0 | GATE=0 | tt_025C_1v80 | 15.66 | 630 | 27.37 | 411 |
| L0 | GATE=0 | ss_100C_1v60 | 8.85 | 697 | 24.31 | 626 |
| L1 | GATE=0 | tt_025C_1v80 | 14.94 | 589 | 28.59 | 422 |
| L1 | GATE=0 | ss_100C_1v60 | 8.46 | 702 | 25.56 | 650 |
| L2 | GATE=0 | tt_025C_1v80 | 15.31 | 552 | 27.89 | 467 |
| L2 | GATE=0 | ss_100C_1v60 | 8.86 | 706 | 24.18 | 687 |
| L3 | GATE=0 | tt_025C_1v80 | 15.24 | 594 | 28.63 | 450 |
| L3 | GATE=0 | ss_100C_1v60 | 8.58 | 730 | 25.14 | 705 |
| L4 | GATE=0 | tt_025C_1v80 | 14.89 | 607 | 28.58 | 448 |
| L4 | GATE=0 | ss_100C_1v60 | 8.38 | 699 | 25.14 | 655 |
| L5 | GATE=0 | tt_025C_1v80 | 15.14 | 572 | 27.85 | 411 |
| L5 | GATE=0 | ss_100C_1v60 | 8.55 | 713 | 24.86 | 646 |
| L6 | GATE=0 | tt_025C_1v80 | 15.04 | 579 | 28.01 | 431 |
| L6 | GATE=0 | ss_100C_1v60 | 8.48 | 717 | 24.79 | 675 |
| L7 | GATE=0 | tt_025C_1v80 | 15.14 | 572 | 27.86 | 411 |
| L7 | GATE=0 | ss_100C_1v60 | 8.56 | 714 | 24.86 | 646 |
| LB0 | GATE=0 | tt_025C_1v80 | 43.09 | 274 | 29.49 | 645 |
| LB0 | GATE=0 | ss_100C_1v60 | 36.57 | 403 | 23.67 | 724 |
| LB1 | GATE=0 | tt_025C_1v80 | 44.11 | 317 | 30.87 | 695 |
| LB1 | GATE=0 | ss_100C_1v60 | 34.91 | 381 | 24.81 | 636 |
| LB2 | GATE=0 | tt_025C_1v80 | 44.44 | 298 | 28.49 | 529 |
| LB2 | GATE=0 | ss_100C_1v60 | 38.39 | 475 | 23.61 | 706 |
| LB3 | GATE=0 | tt_025C_1v80 | 43.68 | 292 | 30.26 | 683 |
| LB3 | GATE=0 | ss_100C_1v60 | 36.07 | 408 | 23.94 | 637 |
| LB4 | GATE=0 | tt_025C_1v80 | 40.97 | 271 | 30.44 | 720 |
| LB4 | GATE=0 | ss_100C_1v60 | 35.10 | 386 | 24.45 | 698 |
| LB5 | GATE=0 | tt_025C_1v80 | 43.54 | 290 | 29.22 | 549 |
| LB5 | GATE=0 | ss_100C_1v60 | 36.07 | 408 | 23.94 | 681 |
| LB6 | GATE=0 | tt_025C_1v80 | 46.61 | 347 | 29.93 | 674 |
| LB6 | GATE=0 | ss_100C_1v60 | 35.62 | 393 | 23.58 | 612 |
| LB7 | GATE=0 | tt_025C_1v80 | 43.54 | 290 | 29.20 | 548 |
| LB7 | GATE=0 | ss_100C_1v60 | 36.03 | 406 | 23.93 | 679 |

## c2mff_1

flop; storage nodes from definition.json (labelled in the layout): M, MB, S, SB.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| M | CLK=1 | tt_025C_1v80 | 32.70 | 496 | 20.32 | 798 |
| M | CLK=1 | ss_100C_1v60 | 22.83 | 796 | 15.52 | 1390 |
| M | CLK=0 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| M | CLK=0 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| MB | CLK=1 | tt_025C_1v80 | 28.40 | 738 | 48.72 | 638 |
| MB | CLK=1 | ss_100C_1v60 | 22.62 | 1225 | 30.83 | 991 |
| MB | CLK=0 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| MB | CLK=0 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| S | CLK=1 | tt_025C_1v80 | 40.28 | 160 | none <= 100 | - |
| S | CLK=1 | ss_100C_1v60 | 20.04 | 289 | 40.53 | 280 |
| S | CLK=0 | tt_025C_1v80 | 18.15 | 645 | 29.20 | 439 |
| S | CLK=0 | ss_100C_1v60 | 14.33 | 737 | 18.23 | 627 |
| SB | CLK=1 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| SB | CLK=1 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| SB | CLK=0 | tt_025C_1v80 | 38.95 | 246 | 27.81 | 462 |
| SB | CLK=0 | ss_100C_1v60 | 34.50 | 514 | 22.01 | 624 |

## saff_1

flop; storage nodes from definition.json (labelled in the layout): S, R, QN.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| S | CLK=1 | tt_025C_1v80 | 35.24 | 819 | 29.60 | 589 |
| S | CLK=1 | ss_100C_1v60 | none <= 100 | - | 11.60 | 774 |
| S | CLK=0 | tt_025C_1v80 | none <= 100 | - | 37.25 | 332 |
| S | CLK=0 | ss_100C_1v60 | none <= 100 | - | 30.28 | 382 |
| R | CLK=1 | tt_025C_1v80 | 28.29 | 781 | 35.76 | 714 |
| R | CLK=1 | ss_100C_1v60 | 8.24 | 1085 | 16.96 | 791 |
| R | CLK=0 | tt_025C_1v80 | 35.22 | 424 | none <= 100 | - |
| R | CLK=0 | ss_100C_1v60 | 29.18 | 637 | none <= 100 | - |
| QN | CLK=1 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| QN | CLK=1 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| QN | CLK=0 | tt_025C_1v80 | 32.45 | 361 | 30.38 | 618 |
| QN | CLK=0 | ss_100C_1v60 | 24.90 | 701 | 22.99 | 657 |

## tgff_1

flop; storage nodes from definition.json (labelled in the layout): M, MB, S, SB.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| M | CLK=1 | tt_025C_1v80 | 21.56 | 1055 | 32.79 | 544 |
| M | CLK=1 | ss_100C_1v60 | 17.92 | 1302 | 14.90 | 1036 |
| M | CLK=0 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| M | CLK=0 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| MB | CLK=1 | tt_025C_1v80 | 60.26 | 433 | 41.49 | 837 |
| MB | CLK=1 | ss_100C_1v60 | 44.87 | 807 | 32.74 | 1354 |
| MB | CLK=0 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| MB | CLK=0 | ss_100C_1v60 | none <= 100 | - | 46.21 | 642 |
| S | CLK=1 | tt_025C_1v80 | 26.22 | 84 | 32.30 | 255 |
| S | CLK=1 | ss_100C_1v60 | 22.61 | 102 | 24.50 | 240 |
| S | CLK=0 | tt_025C_1v80 | 29.37 | 369 | 18.66 | 696 |
| S | CLK=0 | ss_100C_1v60 | 24.20 | 609 | 11.40 | 711 |
| SB | CLK=1 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| SB | CLK=1 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| SB | CLK=0 | tt_025C_1v80 | 28.29 | 587 | 48.29 | 523 |
| SB | CLK=0 | ss_100C_1v60 | 24.31 | 722 | 34.98 | 576 |

## sky130_fd_sc_hd__dfxtp_1

flop; storage nodes from topology of the kit SPICE netlist: a_1059_315#, a_466_413#, a_634_159#, a_891_413#.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| a_1059_315# | CLK=1 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| a_1059_315# | CLK=1 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| a_1059_315# | CLK=0 | tt_025C_1v80 | 60.64 | 290 | 38.44 | 343 |
| a_1059_315# | CLK=0 | ss_100C_1v60 | 45.00 | 306 | 29.76 | 255 |
| a_466_413# | CLK=1 | tt_025C_1v80 | 29.52 | 489 | 14.04 | 790 |
| a_466_413# | CLK=1 | ss_100C_1v60 | 13.90 | 712 | 10.16 | 1231 |
| a_466_413# | CLK=0 | tt_025C_1v80 | none <= 100 | - | none <= 100 | - |
| a_466_413# | CLK=0 | ss_100C_1v60 | none <= 100 | - | none <= 100 | - |
| a_634_159# | CLK=1 | tt_025C_1v80 | 37.72 | 445 | 71.24 | 340 |
| a_634_159# | CLK=1 | ss_100C_1v60 | 32.77 | 734 | 53.28 | 483 |
| a_634_159# | CLK=0 | tt_025C_1v80 | 74.48 | 487 | none <= 100 | - |
| a_634_159# | CLK=0 | ss_100C_1v60 | 71.54 | 720 | none <= 100 | - |
| a_891_413# | CLK=1 | tt_025C_1v80 | 23.05 | 171 | none <= 100 | - |
| a_891_413# | CLK=1 | ss_100C_1v60 | 19.99 | 188 | none <= 100 | - |
| a_891_413# | CLK=0 | tt_025C_1v80 | 12.84 | 627 | 25.34 | 319 |
| a_891_413# | CLK=0 | ss_100C_1v60 | 8.26 | 719 | 16.22 | 722 |

## sky130_fd_sc_hd__dlxtp_1

latch; storage nodes from topology of the kit SPICE netlist: a_560_47#, a_713_21#.

| node | clock | corner | Qcrit 1-to-0 (fC) | t_f (ps) | Qcrit 0-to-1 (fC) | t_f (ps) |
|---|---|---|---|---|---|---|
| a_560_47# | GATE=0 | tt_025C_1v80 | 12.62 | 541 | 27.03 | 314 |
| a_560_47# | GATE=0 | ss_100C_1v60 | 9.28 | 717 | 16.09 | 567 |
| a_713_21# | GATE=0 | tt_025C_1v80 | 49.38 | 194 | 37.51 | 338 |
| a_713_21# | GATE=0 | ss_100C_1v60 | 39.13 | 244 | 30.59 | 289 |

## Kit storage nodes

The kit GDS carries no labels on internal nets. `storage_by_topology` reads the kit's SPICE netlist (libs.ref/sky130_fd_sc_hd/spice) and takes the nets N that drive a static inverter N -> NB whose output NB gates a device on a channel path (at most three devices, no supply crossed) back to N: the two nets of each latch loop. The same net names (Magic's a_x_y names from the lower-left corner of the net) are then required in the extracted netlist. Found: sky130_fd_sc_hd__dfxtp_1: a_1059_315#, a_466_413#, a_634_159#, a_891_413#; sky130_fd_sc_hd__dlxtp_1: a_560_47#, a_713_21#. The same function finds M, MB, S, SB in tgff_1 and c2mff_1 and L, LB in cfglat_1 (tests/test_ser.py).

## Context

The study's 65 nm numbers (Table 1, most susceptible node, fC, 1-to-0 / 0-to-1): TG-MSFF X 2.91 / 3.94, M-C2MOS-MSFF X 3.51 / 3.15, SD-FF X 6.70 / 4.35, SA-FF S 0.72 / 0.71 and R 0.22 / 1.85. Context only: another process, supply and bench.

Run time of this table: 76 s on 8 cores, 2 ngspice processes at once for the cells of the last run, earlier cells carried over from runs of 70 s and 11 s and 873 s and 635 s and 3770 s.
