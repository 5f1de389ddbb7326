# Draft cells (not in the library yet)

Sources of cells that are not signed off as library cells, kept so the work
is not lost. The library flow reads only `cells/`; nothing here is built or
tested.

No draft at present. `sdynff_1` and `saff_1` moved to `cells/`:

- `sdynff_1`: its pulse window closed before a slow (1.5 ns) clock edge
  turned the evaluation stack on. A two-inverter clock buffer (CLK -> CKN ->
  CK) now drives every clocked device and the pulse chain, so the internal
  edges are sharp at any input slew in the Liberty index.
- `saff_1`: the characteriser stored the opposite value before each measured
  edge with the clock high for a fixed 0.6 ns. The SR latch output Q is itself
  the storage node and is written only while CLK is high; at ss through the
  largest load Q had not flipped when the clock fell, the latch restored the
  old value and the measured edge had nothing to move ("no output rise").
  `stimuli.capture` now holds the clock (and waits after it) for the output
  transition time at the load, and `characterise._arcs` checks that the
  output starts at the opposite value before every measured edge.
