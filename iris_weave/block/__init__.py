"""The tile: every library cell placed and routed beside sky130_fd_sc_hd and signed off."""
