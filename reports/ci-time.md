# CI time

Written by `make ci-time CPUS=N` (tests/ci_time.py): `.ci/run` on a clean clone of the commit named, CI=true, an empty HOME, pinned to N CPUs with taskset. CPU time per file is the test workers' own time plus every child they waited for (tests/cputime.py), summed over the file's tests; a cell's shared build is charged to the first test that asks for it.

## 2 CPUs

Commit 038baed, 2026-12-17: exit 0, `605 passed in 916.51s (0:15:16)`; **15.7 min wall, 30.8 CPU-min**.

| test file | tests | wall (summed, s) | CPU (s) | CPU share |
|---|---|---|---|---|
| tests/test_liberty.py | 29 | 595 | 592 | 32.6 % |
| tests/test_lut4.py | 13 | 221 | 221 | 12.2 % |
| tests/test_library.py | 126 | 126 | 124 | 6.8 % |
| tests/test_charz_recheck.py | 32 | 114 | 108 | 6.0 % |
| tests/test_flops_montecarlo.py | 4 | 74 | 95 | 5.2 % |
| tests/test_mux_faults.py | 8 | 72 | 72 | 4.0 % |
| tests/test_lef.py | 88 | 62 | 61 | 3.4 % |
| tests/test_sdynff.py | 4 | 59 | 59 | 3.3 % |
| tests/test_block.py | 20 | 54 | 59 | 3.2 % |
| tests/test_flops_sizing.py | 12 | 62 | 56 | 3.1 % |
| tests/test_functional.py | 22 | 54 | 54 | 3.0 % |
| tests/test_flops_bench.py | 8 | 69 | 53 | 2.9 % |
| tests/test_banks.py | 14 | 47 | 47 | 2.6 % |
| tests/test_comb_vectors.py | 11 | 32 | 32 | 1.8 % |
| tests/test_comb_faults.py | 7 | 32 | 32 | 1.8 % |
| tests/test_ser.py | 22 | 31 | 31 | 1.7 % |
| tests/test_passgate.py | 3 | 30 | 30 | 1.6 % |
| tests/test_signoff_drc.py | 7 | 27 | 26 | 1.4 % |
| tests/test_ci_budget.py | 16 | 24 | 24 | 1.3 % |
| tests/test_procedural_double.py | 18 | 19 | 19 | 1.0 % |
| tests/test_planted_faults.py | 5 | 6 | 6 | 0.3 % |
| tests/test_lclayout_flow.py | 9 | 4 | 4 | 0.2 % |
| tests/test_datasheet.py | 47 | 3 | 3 | 0.2 % |
| tests/test_signoff_extract_lvs.py | 9 | 2 | 2 | 0.1 % |
| tests/test_verilog_views.py | 30 | 1 | 1 | 0.0 % |
| tests/test_signoff_cli.py | 2 | 0 | 0 | 0.0 % |
| tests/test_area.py | 3 | 0 | 0 | 0.0 % |
| tests/test_signoff_xor.py | 5 | 0 | 0 | 0.0 % |
| tests/test_signoff_arrays.py | 6 | 0 | 0 | 0.0 % |
| tests/test_storage_banks.py | 7 | 0 | 0 | 0.0 % |
| tests/test_cell_sources.py | 6 | 0 | 0 | 0.0 % |
| tests/test_mux_vectors.py | 9 | 0 | 0 | 0.0 % |
| tests/test_charz_mirror.py | 3 | 0 | 0 | 0.0 % |

## 6 CPUs

Commit 5daffc9, 2026-12-17: exit 0, `605 passed in 423.36s (0:07:03)`; **7.5 min wall, 36.9 CPU-min**.

| test file | tests | wall (summed, s) | CPU (s) | CPU share |
|---|---|---|---|---|
| tests/test_liberty.py | 29 | 662 | 658 | 30.3 % |
| tests/test_charz_recheck.py | 32 | 225 | 214 | 9.8 % |
| tests/test_lut4.py | 13 | 219 | 211 | 9.7 % |
| tests/test_library.py | 126 | 160 | 151 | 7.0 % |
| tests/test_procedural_double.py | 18 | 134 | 134 | 6.2 % |
| tests/test_lef.py | 88 | 92 | 92 | 4.2 % |
| tests/test_banks.py | 14 | 80 | 80 | 3.7 % |
| tests/test_block.py | 20 | 72 | 79 | 3.6 % |
| tests/test_flops_montecarlo.py | 4 | 39 | 77 | 3.5 % |
| tests/test_mux_faults.py | 8 | 70 | 69 | 3.2 % |
| tests/test_sdynff.py | 4 | 55 | 55 | 2.5 % |
| tests/test_flops_sizing.py | 12 | 53 | 48 | 2.2 % |
| tests/test_functional.py | 22 | 51 | 45 | 2.1 % |
| tests/test_ser.py | 22 | 46 | 44 | 2.0 % |
| tests/test_flops_bench.py | 8 | 54 | 44 | 2.0 % |
| tests/test_comb_faults.py | 7 | 30 | 30 | 1.4 % |
| tests/test_comb_vectors.py | 11 | 28 | 28 | 1.3 % |
| tests/test_signoff_drc.py | 7 | 29 | 27 | 1.3 % |
| tests/test_passgate.py | 3 | 27 | 27 | 1.2 % |
| tests/test_datasheet.py | 47 | 24 | 22 | 1.0 % |
| tests/test_ci_budget.py | 16 | 21 | 21 | 1.0 % |
| tests/test_planted_faults.py | 5 | 5 | 5 | 0.2 % |
| tests/test_lclayout_flow.py | 9 | 5 | 5 | 0.2 % |
| tests/test_signoff_extract_lvs.py | 9 | 3 | 3 | 0.1 % |
| tests/test_verilog_views.py | 30 | 1 | 1 | 0.0 % |
| tests/test_signoff_cli.py | 2 | 0 | 0 | 0.0 % |
| tests/test_area.py | 3 | 0 | 0 | 0.0 % |
| tests/test_signoff_xor.py | 5 | 0 | 0 | 0.0 % |
| tests/test_signoff_arrays.py | 6 | 0 | 0 | 0.0 % |
| tests/test_storage_banks.py | 7 | 0 | 0 | 0.0 % |
| tests/test_cell_sources.py | 6 | 0 | 0 | 0.0 % |
| tests/test_mux_vectors.py | 9 | 0 | 0 | 0.0 % |
| tests/test_charz_mirror.py | 3 | 0 | 0 | 0.0 % |

## 8 CPUs

Commit 6743788, 2026-12-17: exit 0, `605 passed in 268.72s (0:04:28)`; **4.9 min wall, 33.3 CPU-min**.

| test file | tests | wall (summed, s) | CPU (s) | CPU share |
|---|---|---|---|---|
| tests/test_liberty.py | 29 | 631 | 626 | 32.1 % |
| tests/test_lut4.py | 13 | 241 | 239 | 12.3 % |
| tests/test_library.py | 126 | 155 | 152 | 7.8 % |
| tests/test_charz_recheck.py | 32 | 121 | 120 | 6.2 % |
| tests/test_banks.py | 14 | 94 | 93 | 4.8 % |
| tests/test_lef.py | 88 | 80 | 83 | 4.3 % |
| tests/test_flops_montecarlo.py | 4 | 84 | 82 | 4.2 % |
| tests/test_mux_faults.py | 8 | 82 | 82 | 4.2 % |
| tests/test_functional.py | 22 | 56 | 56 | 2.9 % |
| tests/test_flops_sizing.py | 12 | 57 | 56 | 2.9 % |
| tests/test_flops_bench.py | 8 | 52 | 52 | 2.7 % |
| tests/test_block.py | 20 | 54 | 49 | 2.5 % |
| tests/test_sdynff.py | 4 | 46 | 45 | 2.3 % |
| tests/test_comb_faults.py | 7 | 37 | 37 | 1.9 % |
| tests/test_passgate.py | 3 | 37 | 35 | 1.8 % |
| tests/test_ser.py | 22 | 33 | 33 | 1.7 % |
| tests/test_comb_vectors.py | 11 | 31 | 31 | 1.6 % |
| tests/test_signoff_drc.py | 7 | 23 | 23 | 1.2 % |
| tests/test_ci_budget.py | 16 | 22 | 22 | 1.1 % |
| tests/test_procedural_double.py | 18 | 35 | 13 | 0.7 % |
| tests/test_lclayout_flow.py | 9 | 5 | 6 | 0.3 % |
| tests/test_planted_faults.py | 5 | 4 | 4 | 0.2 % |
| tests/test_datasheet.py | 47 | 3 | 3 | 0.2 % |
| tests/test_signoff_extract_lvs.py | 9 | 2 | 2 | 0.1 % |
| tests/test_verilog_views.py | 30 | 1 | 1 | 0.0 % |
| tests/test_signoff_cli.py | 2 | 0 | 0 | 0.0 % |
| tests/test_area.py | 3 | 0 | 0 | 0.0 % |
| tests/test_signoff_xor.py | 5 | 0 | 0 | 0.0 % |
| tests/test_storage_banks.py | 7 | 0 | 0 | 0.0 % |
| tests/test_signoff_arrays.py | 6 | 0 | 0 | 0.0 % |
| tests/test_cell_sources.py | 6 | 0 | 0 | 0.0 % |
| tests/test_mux_vectors.py | 9 | 0 | 0 | 0.0 % |
| tests/test_charz_mirror.py | 3 | 0 | 0 | 0.0 % |
