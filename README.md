# iris-weave

SKY130 standard cells for an embedded FPGA fabric, rebuilt from source and
signed off cell by cell beside the kit's `sky130_fd_sc_hd`.

```sh
make library   # sets up build/venv, regenerates every cell, signs it off, writes reports/signoff.md
make test      # everything CI checks (.ci/run calls this)
make block     # the tile placed, routed and signed off (reports/block.md)
```

Both commands work on a fresh machine of the `chip` kind: magic, netgen,
klayout, ngspice and iverilog on PATH and the kit in `$PDK_ROOT` (sky130A).
Python packages (gdstk, numpy, scipy, lclayout, klayout < 0.30 for
lclayout, pytest) install into `build/venv` from `pyproject.toml`. Jobs run in
parallel, sized by `nproc` (`make library JOBS=2`).

## Layout of the repository

| path | what |
|---|---|
| `cells/<cell>/` | one cell's sources: `definition.json` (pins, storage nodes, generator, function), hand-written `<cell>.cdl` (the LVS reference), layout source `layout.json`, Verilog model `<cell>.v` |
| `iris_weave/tech.py` | every process number, named as the kit's rules name them; the hd row template |
| `iris_weave/cells.py` | reads and checks a cell's sources (errors name file and line) |
| `iris_weave/layout/` | `template.py` (rails, wells, implants, boundary), `procedural.py` (linear-matrix placement and li1/met1 grid router, gdstk), `lclayout_*.py` (lclayout path and its SKY130 technology file) |
| `iris_weave/signoff/` | Magic and KLayout DRC (between taps, abutment arrays), Magic extraction, netgen LVS, XOR against the kit |
| `iris_weave/charz/` | ngspice benches: extracted netlist against the Verilog model |
| `iris_weave/flow.py` | the stages in order for one cell or the library |
| `iris_weave/block/` | the tile: `tile.py` (structural Verilog from every cell in `cells/` plus `BLOCK_DRAFTS`), `flow.py` driving `pnr.tcl`, `sta.tcl` (OpenROAD/OpenSTA), `magic.tcl`, `lvs.tcl`; output in `build/block/` |
| `reports/` | short measured reports (`signoff.md`) |
| `tests/` | pytest; `tests/cases/` inputs written by the project |
| `build/` | everything generated (GDS, extraction, simulation); git-ignored |

## Cells

| cell | function | height | generator |
|---|---|---|---|
| `cfglat_1` | configuration latch, transparent while GATE=1 | 2.72 | procedural |
| `tgff_1` | transmission-gate master-slave flop (Fig. 1 of the soft-error study) | 2.72 | procedural |
| `c2mff_1` | modified clocked-CMOS master-slave flop (Fig. 2) | 2.72 | procedural |
| `rtbuf_2` | fabric: tri-state routing driver, Z = A while TE = 1 (drive 2, Liberty `three_state`, Verilog `bufif1`) | 2.72 | procedural |
| `sbpass_1` | fabric: switch-box pass gate, tracks T0 and T1 joined while C = 1 (8 transmission-gate fingers; DC test instead of a truth table) | 2.72 | procedural |

Cell kinds (`function` in definition.json): `latch`, `flop`, `comb` (the
function check is the exhaustive truth table of the Verilog model, binary
then Gray order, against the extracted netlist at tt and ss; a tri-state
output is tied to vdd/2 through 100 kohm and must read Z near vdd/2 where the
model gives z) and `pass` (a switch with no logic: `iris_weave/charz/passgate.py`
measures on-resistance and off-leakage on the extracted netlist at tt and ss
against the limits stated in the cell's `dc_test`). Area beside the kit:
`reports/area.md` (`python -m iris_weave.views.area`).

`drafts/` also holds `rmux4_1` and `lut2_1` (schematics and models; no layout
routes yet, `drafts/README.md`).
| `sdynff_1` | semi-dynamic pulsed flop, keeper on X, clock buffer ahead of the pulse chain (Fig. 3) | 5.44 | procedural |
| `saff_1` | sense-amplifier flop with NAND SR latch (Fig. 4) | 5.44 | procedural |
`drafts/` also holds `rmux4_1` and `lut2_1`: double-height (5.44 um, 13
sites) layouts that pass DRC, LVS and the function check; not characterised
yet (`drafts/README.md`).

The double-height cells (`sdynff_1`, `saff_1`) sit on the `iris_weave_dbl`
site (VGND on both outer rails, VPWR in the middle). `tests/test_sdynff.py`
checks the semi-dynamic flop at ss (100 C, 1.60 V): keeper margin of node X
against worst-case leakage and an injected charge, the narrowest internal
pulse, and a planted fault (keeper deleted) that the keeper test must catch.
`drafts/` is empty for now (`drafts/README.md`).

Open: `lib/*.lib` does not hold `saff_1` and `sdynff_1` yet (the full
`make characterise` did not fit the shared machine in this round). A CLK->Q
delay-table run of `sdynff_1` at ss stops at 0.01 ns / 0.5 fF with "no
output rise": the characteriser keeps the clock high for 0.67 ns there
(`stimuli.gap`), and at ss the extracted cell needs a longer high phase to
capture a 1 (it captures both values with 1 ns high in `make flops` and with
the clock left high in `tests/test_sdynff.py`). Either the arc bench holds
the clock for the cell's minimum pulse width or the cell gets faster; not
decided yet.

Sizes, DRC, LVS and function results: `reports/signoff.md`; measurements beside
`sky130_fd_sc_hd__dfxtp_1`: `reports/flops.md`; critical charge of every storage
node: `reports/qcrit.md`. The lclayout path
(`iris_weave/layout/lclayout_flow.py`) is real and tested on hand-written
half-rows (`tests/cases/lclayout/`: an inverter and a NAND2 come out DRC and
LVS clean); no library cell uses it yet, because it cannot route the clocked
structures of these cells at 2.72 um.

## Make targets

| target | what |
|---|---|
| `make library` | layout, sign-off, extraction and function check of every cell; `reports/signoff.md` |
| `make characterise` | ngspice characterisation at tt_025C_1v80 and ss_100C_1v60: `lib/*.lib`, specify blocks in `cells/*/*.v` |
| `make views` | LEF (`cells/*/*.lef`, `lef/iris_weave.lef` with the `iris_weave_dbl` site), datasheets, layout pictures under `build/datasheet/` |
| `make flops` | every flop beside dfxtp_1: `reports/flops.md` |
| `make montecarlo` | mismatch Monte Carlo setup margin (`MC_SAMPLES`, default 3000) |
| `make size` | minimum-PDP sizing search on the schematics |
| `make block` | the tile with every cell (and the draft `sdynff_1` on double-height rows) placed and routed by OpenROAD beside sky130_fd_sc_hd; STA tt/ss, Magic and KLayout DRC and netgen LVS of the merged GDS, gate-level simulation; `reports/block.md` |
| `make ser` | critical charge (soft-error strike, eq. (2) of the study) of every storage node of every cell with `storage_nodes` (cells/ and drafts/) beside dfxtp_1 and dlxtp_1, tt and ss: `reports/qcrit.md`, `reports/qcrit.json` (read by the datasheets) |
| `make test` | everything CI checks |

## The procedural generator in one paragraph

A cell's `layout.json` lists columns left to right, alternating diffusion
contact columns and gate columns, each `[n, p]` net pair (`null` = no
contact / broken diffusion). Columns are 0.36 um apart (the larger of the
li1 and mcon pitches), so every column carries its own vertical li1; met1
runs horizontally on five tracks between the rails. Gate contacts sit in the
poly-contact band (split gates: the nfet pad low, the pfet pad high). A grid
router (Dijkstra per net, rip-up by reordering) connects the nets; the
result is drawn with gdstk on the hd template (2.72 um row, 0.46 um sites,
0.48 um met1 rails, nwell from 1.305 um, hvtp over the pfets,
areaid.standardc, prBoundary).
