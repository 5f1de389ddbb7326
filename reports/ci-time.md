# CI time

Written by `make ci-time CPUS=N` (tests/ci_time.py): `.ci/run` on a clean clone of the commit named, CI=true, an empty HOME, pinned to N CPUs with taskset. CPU time per file is the test workers' own time plus every child they waited for (tests/cputime.py), summed over the file's tests; a cell's shared build is charged to the first test that asks for it.

## 2 CPUs

Commit 5dd0c4a, 2026-12-17: exit 0, `860 passed in 1693.84s (0:28:13)`; **28.8 min wall, 56.7 CPU-min**.

| test file | tests | wall (summed, s) | CPU (s) | CPU share |
|---|---|---|---|---|
| tests/test_liberty.py | 37 | 797 | 793 | 23.6 % |
| tests/test_flops_report.py | 10 | 389 | 388 | 11.5 % |
| tests/test_charz_recheck.py | 79 | 363 | 362 | 10.8 % |
| tests/test_lut4.py | 13 | 262 | 262 | 7.8 % |
| tests/test_library.py | 157 | 258 | 255 | 7.6 % |
| tests/test_ser.py | 40 | 213 | 212 | 6.3 % |
| tests/test_leakage_recheck.py | 21 | 134 | 133 | 4.0 % |
| tests/test_mux_faults.py | 8 | 97 | 97 | 2.9 % |
| tests/test_flops_montecarlo.py | 6 | 94 | 94 | 2.8 % |
| tests/test_flops_sizing.py | 13 | 91 | 91 | 2.7 % |
| tests/test_functional.py | 22 | 70 | 69 | 2.1 % |
| tests/test_sdynff.py | 4 | 69 | 69 | 2.1 % |
| tests/test_flops_bench.py | 10 | 66 | 66 | 1.9 % |
| tests/test_dense.py | 23 | 64 | 63 | 1.9 % |
| tests/test_lef.py | 88 | 62 | 62 | 1.8 % |
| tests/test_block.py | 22 | 61 | 60 | 1.8 % |
| tests/test_banks.py | 14 | 47 | 47 | 1.4 % |
| tests/test_comb_vectors.py | 11 | 42 | 42 | 1.2 % |
| tests/test_comb_faults.py | 7 | 40 | 40 | 1.2 % |
| tests/test_signoff_drc.py | 7 | 37 | 36 | 1.1 % |
| tests/test_passgate.py | 3 | 35 | 35 | 1.0 % |
| tests/test_ci_budget.py | 16 | 31 | 31 | 0.9 % |
| tests/test_procedural_double.py | 18 | 20 | 19 | 0.6 % |
| tests/test_planted_faults.py | 5 | 9 | 9 | 0.3 % |
| tests/test_signoff_arrays.py | 10 | 7 | 6 | 0.2 % |
| tests/test_lclayout_flow.py | 9 | 6 | 6 | 0.2 % |
| tests/test_datasheet.py | 47 | 5 | 5 | 0.2 % |
| tests/test_signoff_extract_lvs.py | 9 | 3 | 3 | 0.1 % |
| tests/test_verilog_views.py | 30 | 1 | 1 | 0.0 % |
| tests/test_unmet.py | 9 | 1 | 1 | 0.0 % |
| tests/test_liberty_consistency.py | 14 | 0 | 0 | 0.0 % |
| tests/test_signoff_cli.py | 2 | 0 | 0 | 0.0 % |
| tests/test_cell_sources.py | 6 | 0 | 0 | 0.0 % |
| tests/test_area.py | 3 | 0 | 0 | 0.0 % |
| tests/test_density.py | 19 | 0 | 0 | 0.0 % |
| tests/test_signoff_xor.py | 5 | 0 | 0 | 0.0 % |
| tests/test_storage_banks.py | 7 | 0 | 0 | 0.0 % |
| tests/test_console_script.py | 2 | 0 | 0 | 0.0 % |
| tests/test_mux_vectors.py | 9 | 0 | 0 | 0.0 % |
| tests/test_gates.py | 27 | 0 | 0 | 0.0 % |
| tests/test_block_spec.py | 12 | 0 | 0 | 0.0 % |
| tests/test_tolerances.py | 3 | 0 | 0 | 0.0 % |
| tests/test_charz_mirror.py | 3 | 0 | 0 | 0.0 % |
| tests/cases/unmet/skip_case.py | 1 | 0 | 0 | 0.0 % |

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

Commit 9a1efcd, 2026-12-17: exit 0, `860 passed in 471.75s (0:07:51)`; **8.3 min wall, 55.9 CPU-min**.

| test file | tests | wall (summed, s) | CPU (s) | CPU share |
|---|---|---|---|---|
| tests/test_liberty.py | 37 | 728 | 724 | 22.0 % |
| tests/test_flops_report.py | 10 | 404 | 399 | 12.1 % |
| tests/test_charz_recheck.py | 79 | 308 | 306 | 9.3 % |
| tests/test_lut4.py | 13 | 257 | 255 | 7.8 % |
| tests/test_library.py | 157 | 253 | 250 | 7.6 % |
| tests/test_ser.py | 40 | 176 | 174 | 5.3 % |
| tests/test_banks.py | 14 | 119 | 118 | 3.6 % |
| tests/test_leakage_recheck.py | 21 | 117 | 116 | 3.5 % |
| tests/test_mux_faults.py | 8 | 98 | 98 | 3.0 % |
| tests/test_flops_montecarlo.py | 6 | 90 | 90 | 2.7 % |
| tests/test_flops_sizing.py | 13 | 88 | 87 | 2.7 % |
| tests/test_lef.py | 88 | 76 | 81 | 2.5 % |
| tests/test_dense.py | 23 | 72 | 71 | 2.2 % |
| tests/test_flops_bench.py | 10 | 71 | 70 | 2.1 % |
| tests/test_functional.py | 22 | 69 | 68 | 2.1 % |
| tests/test_sdynff.py | 4 | 64 | 64 | 2.0 % |
| tests/test_block.py | 22 | 67 | 62 | 1.9 % |
| tests/test_comb_vectors.py | 11 | 46 | 46 | 1.4 % |
| tests/test_comb_faults.py | 7 | 44 | 44 | 1.3 % |
| tests/test_passgate.py | 3 | 37 | 36 | 1.1 % |
| tests/test_signoff_drc.py | 7 | 35 | 35 | 1.0 % |
| tests/test_ci_budget.py | 16 | 33 | 32 | 1.0 % |
| tests/test_procedural_double.py | 18 | 19 | 18 | 0.6 % |
| tests/test_planted_faults.py | 5 | 13 | 13 | 0.4 % |
| tests/test_datasheet.py | 47 | 11 | 11 | 0.3 % |
| tests/test_signoff_arrays.py | 10 | 7 | 7 | 0.2 % |
| tests/test_lclayout_flow.py | 9 | 5 | 6 | 0.2 % |
| tests/test_signoff_extract_lvs.py | 9 | 3 | 3 | 0.1 % |
| tests/test_unmet.py | 9 | 1 | 1 | 0.0 % |
| tests/test_verilog_views.py | 30 | 1 | 1 | 0.0 % |
| tests/test_cell_sources.py | 6 | 0 | 0 | 0.0 % |
| tests/test_signoff_cli.py | 2 | 0 | 0 | 0.0 % |
| tests/test_liberty_consistency.py | 14 | 0 | 0 | 0.0 % |
| tests/test_area.py | 3 | 0 | 0 | 0.0 % |
| tests/test_density.py | 19 | 0 | 0 | 0.0 % |
| tests/test_storage_banks.py | 7 | 0 | 0 | 0.0 % |
| tests/test_signoff_xor.py | 5 | 0 | 0 | 0.0 % |
| tests/test_console_script.py | 2 | 0 | 0 | 0.0 % |
| tests/test_gates.py | 27 | 0 | 0 | 0.0 % |
| tests/test_mux_vectors.py | 9 | 0 | 0 | 0.0 % |
| tests/test_block_spec.py | 12 | 0 | 0 | 0.0 % |
| tests/test_tolerances.py | 3 | 0 | 0 | 0.0 % |
| tests/test_charz_mirror.py | 3 | 0 | 0 | 0.0 % |
| tests/cases/unmet/skip_case.py | 1 | 0 | 0 | 0.0 % |
