# CI time

Written by `make ci-time CPUS=N` (tests/ci_time.py): `.ci/run` on a clean clone of the commit named, CI=true, an empty HOME, pinned to N CPUs with taskset. CPU time per file is the test workers' own time plus every child they waited for (tests/cputime.py), summed over the file's tests; a cell's shared build is charged to the first test that asks for it.

## 6 CPUs

Commit 9fb85d7, 2026-12-16: exit 0, `600 passed in 545.65s (0:09:05)`; **9.5 min wall, 49.0 CPU-min**.

| test file | tests | wall (summed, s) | CPU (s) | CPU share |
|---|---|---|---|---|
| tests/test_liberty.py | 29 | 1179 | 953 | 32.9 % |
| tests/test_flops_montecarlo.py | 4 | 222 | 530 | 18.3 % |
| tests/test_charz_recheck.py | 32 | 233 | 213 | 7.4 % |
| tests/test_lut4.py | 13 | 234 | 209 | 7.2 % |
| tests/test_library.py | 126 | 150 | 141 | 4.9 % |
| tests/test_procedural_double.py | 18 | 114 | 114 | 3.9 % |
| tests/test_flops_sizing.py | 12 | 117 | 98 | 3.4 % |
| tests/test_flops_bench.py | 8 | 84 | 84 | 2.9 % |
| tests/test_block.py | 20 | 68 | 76 | 2.6 % |
| tests/test_lef.py | 88 | 91 | 75 | 2.6 % |
| tests/test_mux_faults.py | 8 | 69 | 69 | 2.4 % |
| tests/test_banks.py | 14 | 66 | 66 | 2.3 % |
| tests/test_functional.py | 22 | 52 | 47 | 1.6 % |
| tests/test_ser.py | 22 | 45 | 42 | 1.5 % |
| tests/test_sdynff.py | 4 | 41 | 41 | 1.4 % |
| tests/test_comb_faults.py | 7 | 31 | 31 | 1.1 % |
| tests/test_comb_vectors.py | 11 | 29 | 29 | 1.0 % |
| tests/test_datasheet.py | 47 | 24 | 23 | 0.8 % |
| tests/test_passgate.py | 3 | 20 | 20 | 0.7 % |
| tests/test_signoff_drc.py | 7 | 21 | 19 | 0.7 % |
| tests/test_ngspice_threads.py | 11 | 8 | 8 | 0.3 % |
| tests/test_lclayout_flow.py | 9 | 4 | 5 | 0.2 % |
| tests/test_planted_faults.py | 5 | 4 | 4 | 0.1 % |
| tests/test_signoff_extract_lvs.py | 9 | 2 | 2 | 0.1 % |
| tests/test_verilog_views.py | 30 | 1 | 0 | 0.0 % |
| tests/test_signoff_cli.py | 2 | 0 | 0 | 0.0 % |
| tests/test_area.py | 3 | 0 | 0 | 0.0 % |
| tests/test_signoff_xor.py | 5 | 0 | 0 | 0.0 % |
| tests/test_storage_banks.py | 7 | 0 | 0 | 0.0 % |
| tests/test_cell_sources.py | 6 | 0 | 0 | 0.0 % |
| tests/test_signoff_arrays.py | 6 | 0 | 0 | 0.0 % |
| tests/test_mux_vectors.py | 9 | 0 | 0 | 0.0 % |
| tests/test_charz_mirror.py | 3 | 0 | 0 | 0.0 % |
