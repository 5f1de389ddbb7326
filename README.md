# iris-weave

SKY130 standard cells for an embedded FPGA fabric, rebuilt from source and
signed off cell by cell beside the kit's `sky130_fd_sc_hd`.

```sh
make library   # sets up build/venv, regenerates every cell, signs it off, writes reports/signoff.md
make test      # everything CI checks (.ci/run calls this)
```

Both work on a fresh machine of the `chip` kind: magic, netgen,
klayout, ngspice, iverilog, openroad, sta and yosys on PATH, OpenROAD-flow-scripts
in `$FLOW_HOME` and the kit in `$PDK_ROOT` (sky130A).
Python packages (gdstk, numpy, scipy, lclayout, klayout < 0.30 for
lclayout, pytest) install into `build/venv` from `pyproject.toml`. Jobs run in
parallel, sized by `nproc`, the CPUs the process may use (`make library JOBS=2`).

## Layout of the repository

| path | what |
|---|---|
| `cells/<cell>/` | one cell's sources: `definition.json` (pins, storage nodes, generator, function), `<cell>.cdl` written as source (the LVS reference), layout source `layout.json`, Verilog model `<cell>.v` |
| `iris_weave/tech.py` | every process number, named as the kit's rules name them; the hd row template |
| `iris_weave/cells.py` | reads and checks a cell's sources (errors name file and line) |
| `iris_weave/layout/` | `template.py` (rails, wells, implants, boundary), `dense.py` (the kit's rhythm: 0.42 um contacted gate pitch, poly, li1 and met1 routed by a negotiated-congestion router on a fine grid, wiring stored in the layout source), `dense_place.py` (column order from the CDL), `procedural.py` (the older linear-matrix path: 0.72 um per contacted gate, li1/met1 grid router), `lclayout_*.py` (lclayout path and its SKY130 technology file) |
| `iris_weave/signoff/` | Magic and KLayout DRC (between taps, abutment arrays), Magic extraction, netgen LVS, XOR against the kit |
| `iris_weave/charz/` | ngspice benches: extracted netlist against the Verilog model |
| `iris_weave/charz/ngspice.py`, `iris_weave/jobs.py` | every ngspice process (one thread, pooled sessions); pool sizes from the CPU affinity and the one hang guard |
| `UNMET.md` | every figure or part of the mission not met yet, with its measured value (`.ci/run` prints it) |
| `iris_weave/flow.py` | the stages in order for one cell or the library |
| `iris_weave/block/` | the tile: `tile.py` (structural Verilog from every cell in `cells/` plus `BLOCK_DRAFTS`), `flow.py` driving `pnr.tcl`, `sta.tcl` (OpenROAD/OpenSTA), `magic.tcl`, `lvs.tcl`; output in `build/block/` |
| `reports/` | short measured reports (`signoff.md`) |
| `tests/` | pytest; `tests/cases/` inputs written by the project |
| `build/` | everything generated (GDS, extraction, simulation); git-ignored |

## Cells

| cell | function | height | generator |
|---|---|---|---|
| `cfglat_1` | configuration latch, transparent while GATE=1: D and GATE drive gates only; a data inverter and two 0.55 um nfet stacks (D over GATE, DB over GATE) pull one side of a cross-coupled pair with minimum pfets low; output inverter at dlxtp_1's widths (12 devices, 12 sites, li1 and poly only; `write_margin`) | 2.72 | dense |
| `tgff_1` | transmission-gate master-slave flop (Fig. 1 of the soft-error study) | 2.72 | procedural |
| `c2mff_1` | modified clocked-CMOS master-slave flop (Fig. 2) | 2.72 | procedural |
| `rtbuf_2` | fabric: tri-state routing driver, Z = A while TE = 1 (drive 2, Liberty `three_state`, Verilog `bufif1`) | 2.72 | procedural |
| `sbpass_1` | fabric: switch-box pass gate, tracks T0 and T1 joined while C = 1 (8 transmission-gate fingers; DC test instead of a truth table) | 2.72 | procedural |
| `sdynff_1` | semi-dynamic pulsed flop (Fig. 3): precharged node X with cross-coupled keeper, clock buffer ahead of the pulse chain | 5.44 | procedural |
| `saff_1` | sense-amplifier flop with NAND SR latch (Fig. 4) | 5.44 | procedural |
| `rmux4_1` | fabric: routing multiplexer X = A[{S1,S0}], transmission-gate tree, buffered output | 5.44 | procedural |
| `lut2_1` | fabric: 2-input LUT, X = C[{B,A}], configuration bits C0..C3 on input pins | 5.44 | procedural |
| `cfgbank8_1` | fabric: eight configuration latches behind one enable buffer (GATE), own well-tap columns | 5.44 | procedural |

Every cell carries its own Liberty `cell_footprint` (`iris_weave__<cell>`
without the drive, as the kit names its families), so a flow's sizing or
timing repair swaps drives of one cell only, never one flop, or one height,
for another. The library is for fabric cells placed on purpose; a
general-logic flow (synthesis, timing repair) should leave them alone, in
ORFS with `DONT_USE_CELLS` naming them: the double-height cells
(`sdynff_1`, `saff_1`, `rmux4_1`, `lut2_1`, `cfgbank8_1`) need the
`iris_weave_dbl` rows (`ADDITIONAL_SITES`), or detailed placement fails
(DPL-0036); `sdynff_1` holds data for 0.39 ns after its clock at tt (a
general design failed hold by 84 ps at its D pin); `sbpass_1` (bidirectional)
and `rtbuf_2` (tri-state) are routing elements, and `cfglat_1`/`cfgbank8_1`
transparent latches.

Leakage (`leakage_power` per state, `cell_leakage_power` their mean) is the
supply power after the state is set and held 1 s with gmin 1e-15 (ngspice's
default 1e-12 across every junction is larger than a cell's leakage, and a
floating stack node decays over microseconds to milliseconds); the
characteriser refuses a state whose power a decade earlier differs by more
than 2 %. `tests/test_leakage_recheck.py` re-measures every state of every
cell at both corners with its own deck and requires a factor 1.5.

Double-height cells sit on the library's `iris_weave_dbl` site (0.46 x 5.44
um, VGND on both outer rails, VPWR in the middle, SYMMETRY X Y).

Cell kinds (`function` in definition.json): `latch`, `flop`, `comb` (the
function check is the exhaustive truth table of the Verilog model, binary
then Gray order, against the extracted netlist; a tri-state
output is tied to vdd/2 through 100 kohm and must read Z near vdd/2 where the
model gives z) and `pass` (a switch with no logic: `iris_weave/charz/passgate.py`
measures on-resistance and off-leakage on the extracted netlist
against the limits stated in the cell's `dc_test`). The function check runs
at the seven corners a tile meets (SPEC.md sections 1 and 2: tt_025C_1v80,
ss_100C_1v60, ff_n40C_1v95, sf and fs at -40 C and 100 C, 1.60 V), every
input driven through the kit's `sky130_fd_sc_hd__buf_1`, the weakest buffer a
flow may place (read from the kit at run time; a deck with an ideal source on
a pin is refused before ngspice runs); reports/signoff.md has a column per
corner. Area beside the kit: `reports/area.md` (`python -m iris_weave.views.area`).

The library's limits are stated in `SPEC.md` (the library specification),
section by section; code, tests and `UNMET.md` cite its sections. A storage
cell whose write fights a keeper states `"write_margin": true`:
`make writemargin` (`iris_weave/charz/writemargin.py`) writes it under device
mismatch at six corners, the data pin on buf_1 and the enable pulse as wide
as the Liberty's `min_pulse_width_high` (SPEC.md section 3; 3000 samples per
corner into `reports/writemargin.md`, CI runs 300 at sf_n40C_1v60). A test
`UNMET.md` lists as `miss:<test id>` runs as any other; its failure is
reported as expected (xfail), its pass fails the run until the row goes.

`tests/test_sdynff.py` checks the semi-dynamic flop
at ss (100 C, 1.60 V):
keeper margin of node X against worst-case leakage and an injected charge,
the narrowest internal pulse, and a planted fault (keeper deleted) that the
keeper test must catch. A pulsed flop's output stage is clocked, so its
definition states `clock_hold_ns` (1.0 for sdynff_1): the characteriser holds
the clock active at least that long around a measured edge. A cell slower
than the benches' fixed 0.6 ns wait after an input event states
`settle_ns` (1.5 for rmux8_2, whose A->X delay at ss_100C_1v60 is about
0.8 ns): every window of its characterisation is that much longer.

Not in the library yet (`drafts/README.md`: signed off by the same stages,
no Liberty, with what blocks each): `lut4_1` (4-input LUT; its
characterisation, some 3300 simulations per corner at about 10 CPU-seconds
each on the loaded machine, did not fit), `rmux8_2` (8:1 routing
multiplexer: characterised at both corners, but its 31 sites do not fit
between the kit's taps and OpenROAD finds no access point on pin A4; the
layout must change first) and `sdynbank4_1` (four semi-dynamic flops on one pulse
generator; characterised at tt, its transparency window at ss exceeds the
2 ns search bracket).

## What CI checks, and how long it takes

`.ci/run` installs the Debian packages the run uses (only those missing),
prints `UNMET.md` (every figure or part not met yet) and calls `make test`:
the whole suite with pytest-xdist, `-n $(nproc)` workers (`nproc` counts the
CPUs the process may use, its affinity, not the machine's). Every pool of
the project is sized from that affinity too (`iris_weave/jobs.py`): each test
worker may start CPUs/workers ngspice processes (`IRIS_WEAVE_JOBS`).

Every ngspice runs through `iris_weave/charz/ngspice.py`: in a folder whose
`.spiceinit` says `set num_threads=1` (ngspice's spinit otherwise starts two
OpenMP threads per process, which spin against each other on a loaded
machine: one flop bench, four copies on two CPUs, 149 s against 7.3 s), and
characterisation jobs, flop benches, Monte Carlo and the SER bench feed
their points to pooled pipe-mode sessions (one process per circuit: the
kit's models load once, about 2.5 s, instead of once per batch).
`tests/test_ci_budget.py` reads the thread count of a running bench from
/proc (and sees the bare run's two threads), finds any other module that
starts ngspice itself, and requires every subprocess time limit to be the
one hang guard `jobs.HANG_S` (2 h): no test passes or fails by seconds;
simulations are bounded by their steps, iterations and samples.

The full characterisation is about 4 CPU-minutes per cell and corner, too
long for CI, so `tests/test_liberty.py` re-characterises a fixed sample of
every cell's table positions at both corners (`iris_weave/charz/spotcheck.py`:
slews 2 and 5, loads 2 and 6, constraints [0][0], pin capacitance, leakage
and pulse width; of a cell with more than four inputs, four pins evenly
spaced and their arcs) and requires the committed Liberty and specify blocks
to equal it digit for digit; `make characterise` regenerates everything.

`make ci-time CPUS=N` (`tests/ci_time.py`) measures CI as CI runs it: `.ci/run`
on a clean clone of HEAD with CI=true and an empty HOME, pinned to N CPUs
with taskset, with the wall and CPU time of every test summed per file into
`reports/ci-time.md` (a benchmark, not a test). Last measured (8-core
machine, the other CPUs idle):

| CPUs | commit | tests | wall | CPU |
|---|---|---|---|---|
| 2 | 5dd0c4a | 860 passed | 28.8 min | 56.7 CPU-min |
| 8 | 9a1efcd | 860 passed | 8.3 min | 55.9 CPU-min |

Earlier: 605 tests in 15.7 min on 2 CPUs (038baed), before the reports
were re-measured in CI (test_flops_report alone is 6.7 CPU-min); 142 minutes
on two CPUs without finishing before one thread per ngspice (4c7eb9e). The
largest items now, by CPU time: the Liberty spot checks (24 %), the flops
report re-measured (12 %), the independent re-checks (11 %, with the new
setup/hold searches and edge transitions), the lut4_1 draft tests (8 %), the
library sign-off (8 %) and the SER bench (6 %). On 2 CPUs the margin to the
30-minute budget is about a minute: the next cells need CPU taken out first
(the lut4_1 draft's procedural routing, 52 s, runs in every CI; the flops
report and the flop bench both measure dfxtp_1 at tt).

Sizes, DRC, LVS and function results: `reports/signoff.md`; measurements beside
`sky130_fd_sc_hd__dfxtp_1`: `reports/flops.md`; critical charge of every storage
node: `reports/qcrit.md`. The lclayout path
(`iris_weave/layout/lclayout_flow.py`) is real and tested on half-rows written as source
(`tests/cases/lclayout/`: an inverter and a NAND2 come out DRC and
LVS clean); no library cell uses it yet, because it cannot route the clocked
structures of these cells at 2.72 um.

Multi-bit storage cells list their bits in `definition.json`
(`"bits": [["D0", "Q0"], ...]`, one clock/enable). The function check drives
them with `vectors.latch_bank_vectors` / `flop_bank_vectors` (alternating,
walking-one and walking-zero words, so every bit is checked at 0 and 1 with
different data on its neighbours); the characteriser measures every bit in
the same simulations (`characterise._Mirror`: all data pins follow the
exercised bit, every output gets the load; each bit's arcs are read at its
own pins, its internal energy is its share of the supply energy; setup,
hold and pulse widths are searched with every bit written at once and every
output judged) and the Liberty has one `latch`/`ff` group per bit (`IQ0`,
`IQ1`, ...). A cell wider than the latch-up distance allows between the
tile's taps carries its own well-tap columns (`["VGND", "VPWR", {"tap": true}]`
in `layout.json`, `"well_taps": true` in `definition.json`); like the kit's
`tapvpwrvgnd_1` it then has no VNB/VPB pins. Every other cell keeps the hd
convention (no taps inside, VNB/VPB pins, kit tap cells in the rows). The
only tapped cells are the two banks, and only because the latch-up rules
force it: with the tap columns taken out, Magic reports LU.2/LU.3 in the
abutment array (two banks side by side between kit taps) for both, and for
`sdynbank4_1` (31.7 um) already alone between two kit taps
(`tests/test_banks.py::test_banks_need_their_own_taps`; the reasoning
is in `drafts/README.md`).

## Make targets

| target | what |
|---|---|
| `make library` | layout, sign-off (DRC between taps, in abutment arrays and under and over full kit rows; LVS; XOR), extraction and function check of every cell; `reports/signoff.md`, `reports/density.md` |
| `make characterise` | ngspice characterisation at tt_025C_1v80 and ss_100C_1v60: `lib/*.lib`, specify blocks in `cells/*/*.v` |
| `make density` | sites, devices, sites per device pair, met1 between the rails, met1 tracks and contacted gate pitch of every cell beside dfxtp_1, dlxtp_1 and mux4_1: `reports/density.md` (also run by `make library`) |
| `make views` | LEF (`cells/*/*.lef`, `lef/iris_weave.lef` with the `iris_weave_dbl` site), datasheets, layout pictures under `build/datasheet/` |
| `make flops` | every flop beside dfxtp_1: `reports/flops.md` |
| `make writemargin` | write margin under device mismatch of every cell stating `write_margin` (`WM_SAMPLES`, default 3000 per corner; SPEC.md section 3): `reports/writemargin.md` |
| `make montecarlo` | mismatch Monte Carlo setup margin (`MC_SAMPLES`, default 3000: a 100-sample pilot bisected in full, the others screened at the pilot's mean + 2.5 sigma and bisected above it only if they fail there) |
| `make size` | minimum-PDP sizing search on the schematics |
| `make block` | the tile with every cell placed and routed by OpenROAD beside sky130_fd_sc_hd; STA tt/ss, Magic and KLayout DRC and netgen LVS of the merged GDS, gate-level simulation; `reports/block.md`; timing from `iris_weave/block/timing.json`: 10 ns clocks `clk` and `cfg_we`, input and output delays 20 % of the period, 0.1 ns input transition, 10 fF output load, timing derate early 0.95 / late 1.05, limits 1.5 ns transition, 0.1 pF capacitance, fanout 16; tt timed with the kit's nominal-RC OpenRCX extraction, ss with the maximum-RC one |
| `make ser` | critical charge (soft-error strike, eq. (2) of the study) of every storage node of every cell with `storage_nodes` (cells/ and drafts/) beside dfxtp_1 and dlxtp_1, tt and ss: `reports/qcrit.md`, `reports/qcrit.json` (read by the datasheets) |
| `make test` | everything CI checks |
| `make ci-time CPUS=N` | `.ci/run` on a clean clone pinned to N CPUs: wall and CPU time per test file, `reports/ci-time.md` |

## The dense drawing path

`make route CELL=<cell>` (`python -m iris_weave.layout.dense route <cell>`)
routes a cell whose `definition.json` says `"generator": "dense"` and stores
the wiring in its `layout.json`; `make library` draws the cell from that
source and checks the stored wiring (every point on the routing grid, every
terminal joined, no two nets closer than a spacing rule) before any
sign-off, so a source the router did not write is refused with its file
named. The source lists columns as the procedural path does (`[n, p]`; `"-"`
for diffusion shared without a contact, `null` for none), and
`python -m iris_weave.layout.dense_place <cell> --sites N` proposes orders
from the CDL alone (every column order and transistor orientation within N
sites, by wire length, each tried by the router).

Placement follows the kit: a gate is 0.21 um from a contacted diffusion
column (0.42 um contacted gate pitch), stacked gates 0.36 um apart on
uncontacted diffusion, a diffusion break 0.52 um contact to contact; nfets
stand on the VGND side, pfets hang from the VPWR side, supply contacts sit by
their rails. Wiring is found, not drawn: poly (in the band between the
diffusions), li1 and met1 (three levels) are grids of 0.035 x 0.085 um;
every shape a route may take (a node square, a poly contact with its poly
and li1 pads upright or lying, an mcon with its met1 pad) is a resource, two
resources of different nets conflict when they break li.3, poly.2, licon.2,
ct.2 or m1.2 (corners by their Euclidean distance, as Magic checks them), and
a PathFinder loop (seeded orders, counted passes and restarts) raises the
cost of contested shapes until no conflict is left. Every pin keeps an access
point: an mcon and met1 pad on its li1 that no other net's met1 comes near. A
net's own shapes closer than their spacing are merged (closing by half the
rule); the pin's li1 is written as rectangles (Magic makes no port of a label
on a many-cornered pin polygon) and labelled away from contacts. A poly
contact whose npc would reach within npc.2 of the cell's side sits at
y = 1.16 um with its npc run to the side between 0.975 and 1.345 um, where
the kit's cells reach their sides with npc.

A gate column may give its transistors their own widths and a routing pad
(`[n, p, {"wn": .., "wp": .., "pad": [before, after]}]`): a wider device's
diffusion stops poly.4 short of a narrower neighbour's gate, and every band
poly node and poly contact is kept only where it clears every diffusion
(poly.4, licon.14, licon.9 + psd.5a). pfets hang from the template's
pdiff_top (2.485 um), as the kit's do. The stored wiring is a list of wire
paths `[x0, y0, x1, y1]` per net and layer (centre lines on the routing grid,
drawn at the layer's minimum width), checked on every build. A net's route
is traced back to the tree as it stood before that path (a path may pass a
node twice in another direction; stopping at the nodes it had just added
left nets in pieces while the router reported success).

What the dense path cannot do yet: its router does not close cells at the
kit's 1.33 sites per device pair. cfglat_1 (12 devices, li1 and poly only)
routes in 12 sites with two routing pads beside its cross-coupled nodes'
contacts, and its router found no wiring in 8 to 11 sites (the circuit's
verticals of L and LB must each be crossed by three nets on poly); tgff_1
(22 devices) in none of 16, 17 or 18 sites. Single-height cells only, one
licon per diffusion contact; no fingers.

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
