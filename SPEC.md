# iris-weave library specification

The limits the library is judged against. Code, tests, reports and UNMET.md
cite these sections by number; tests read the values from the code that
applies them (`iris_weave/tech.py` and the modules named here) and compare
them with this page.

## 1. Corners

Characterised corners (Liberty files, specify blocks, datasheets):

| corner | models | temperature | supply |
|---|---|---|---|
| tt_025C_1v80 | tt | 25 C | 1.80 V |
| ss_100C_1v60 | ss | 100 C | 1.60 V |

Corners a tile meets (the function check of section 2 runs at every one):
the two above and

| corner | models | temperature | supply |
|---|---|---|---|
| ff_n40C_1v95 | ff | -40 C | 1.95 V |
| sf_n40C_1v60 | sf | -40 C | 1.60 V |
| sf_100C_1v60 | sf | 100 C | 1.60 V |
| fs_n40C_1v60 | fs | -40 C | 1.60 V |
| fs_100C_1v60 | fs | 100 C | 1.60 V |

Models: the kit's combined library (`libs.tech/combined/sky130.lib.spice`) at
the corner's process section; Monte Carlo with device mismatch uses its twin
`<process>_mm`. A corner is served by the Liberty of the characterised corner
at the same supply, of those the nearest in temperature (sf and fs at 1.60 V:
ss_100C_1v60).

## 2. Function check

Every cell's extracted netlist (Magic, parasitic capacitance) is simulated
against its Verilog model at every corner of section 1 (latch, flop, comb:
the vector sets of `iris_weave/charz/vectors.py`; a pass cell: its stated DC
test). Every input pin is driven through the kit's
`sky130_fd_sc_hd__buf_1`, the weakest buffer a flow may place, on the
corner's supplies, whose input is an ideal source with 50 ps ramps; no
ideal source touches a pin (every deck is checked for it before it runs).
A pass cell's control input goes through the buffer too; its two track pins
keep the DC test's own ideal sources, which are the measurement of the
switch (their currents give the on-resistance and the off-leakage). Every
output carries 5 fF. An output reads 0 or 1 within 10 % of a rail, and must
equal the model at every checked sample; a tri-state output is tied to
vdd/2 through 100 kohm and reads Z within 10 % of vdd/2. Zero mismatches at
every corner passes.

## 3. Write margin

Every storage cell whose write fights a keeper (its definition states
`write_margin`) is written under device mismatch:

- corners sf_n40C_1v60, sf_100C_1v60, fs_n40C_1v60, fs_100C_1v60,
  ss_100C_1v60, tt_025C_1v80, each with its `_mm` model section;
- the extracted netlist, every data pin driven through
  `sky130_fd_sc_hd__buf_1` (section 2), the data settled before the enable
  pulse;
- the enable pulse as wide as the Liberty's `min_pulse_width_high` of the
  corner's characterised corner (section 1), 40 ps 0-100 % edges;
- each sample writes 1 over a stored 0 and 0 over a stored 1; a write fails
  when the output is not within 10 % of the written value's rail 2.7 ns
  after the enable falls;
- sample i draws its mismatch with `setseed` from a fixed base plus i.

`make writemargin`: 3000 samples per corner, reports/writemargin.md with the
failures per corner and value and the one-sided 95 % Clopper-Pearson lower
bound of the write yield. Passes: 0 failures at every corner, every bound
above 99.9 %. CI runs 300 samples at fs_100C_1v60 and requires 0
failures (the corner where the kit's fs models make the nfet writers weakest
against the pfet keepers, hot, at the low supply: cfglat_1 with 0.42 um
write stacks lost 13 writes in 300 there at a 1.3 ns pulse, 2 at
fs_n40C_1v60 and none at the sf corners), and recomputes the committed report's bounds from its counts.

## 4. Minimum pulse width

A latch's `min_pulse_width_high` is chosen as in section 4 of the
characteriser (`iris_weave/charz/constraints.py`): the narrowest enable
pulse after which the output reaches the written value with at most 10 %
push-out over a 2.5 ns pulse, searched by bisection at the corner's nominal
devices for both values written over the opposite one; the larger of the
two, times `MPW_MARGIN` of that module for a cell whose write fights a
keeper (section 3), so that the write-margin Monte Carlo passes at it.

## 5. Configuration latch (cfglat_1)

- at most 8 sites (0.67x sky130_fd_sc_hd__dlxtp_1's 12);
- GATE capacitance at most dlxtp_1's GATE on the same RC bench;
- Q transition at 10 fF and at 50 fF at most dlxtp_1's, at tt_025C_1v80 and
  ss_100C_1v60;
- no met1 inside the cell but its rails (no met1 obstruction in its LEF);
- the weakest storage node's critical charge at least dlxtp_1's weakest, at
  tt_025C_1v80 and ss_100C_1v60;
- the write margin of section 3 and the function check of section 2.
