# Monte Carlo setup margin

Written by `make montecarlo` (`python -m iris_weave.charz.montecarlo`). Method (see the module docstring): extracted netlist (Magic, parasitic C), kit `tt_mm` section (per-device mismatch), 25 C, 1.80 V, 500 MHz clock, 100 ps 20-80 % ramps, 9 fF load. Sample i = `setseed 1000 + i` before each run; a sample passes at a setup time when both D directions are captured (Q at the right rail 0.9 period after each of 3 edges). Setup grid step 2 ps around the mismatch-free critical setup; per-sample critical point by bisection (pass/fail assumed monotonic in the setup time for one sample). Lower bound: one-sided 95 % Clopper-Pearson. Target: yield > 99.9 % at 95 % confidence, which needs at least 2995 passing samples and no failure.

## c2mff_1

- samples: 3000 (seeds 1000..3999), 1464 s wall, 16 rounds
- mismatch-free critical setup: 295.9 ps
- samples failing even at the top of the grid: 0; passing at the bottom of the grid: 0
- per-sample critical setup (100 fully bisected samples): mean 295.8 ps, sigma 10.4 ps; max over all 3000: 333.9 ps
- pilot: first 100 samples bisected in full; the other 2900 screened at 322 ps (pilot mean + 2.5 sigma): 22 failed there and were bisected; rows below 322 ps count the pilot only
- **chosen setup time: 334 ps** (yield 3000/3000, 95 % lower bound 99.900 %)

| setup (ps) | passing | samples | yield | 95 % lower bound |
|---|---|---|---|---|
| 270 | 0 | 100 | 0.00 % | 0.000 % |
| 272 | 1 | 100 | 1.00 % | 0.051 % |
| 274 | 1 | 100 | 1.00 % | 0.051 % |
| 276 | 6 | 100 | 6.00 % | 2.645 % |
| 278 | 7 | 100 | 7.00 % | 3.331 % |
| 280 | 12 | 100 | 12.00 % | 7.072 % |
| 282 | 12 | 100 | 12.00 % | 7.072 % |
| 284 | 13 | 100 | 13.00 % | 7.864 % |
| 286 | 21 | 100 | 21.00 % | 14.524 % |
| 288 | 26 | 100 | 26.00 % | 18.902 % |
| 290 | 30 | 100 | 30.00 % | 22.492 % |
| 292 | 36 | 100 | 36.00 % | 28.004 % |
| 294 | 43 | 100 | 43.00 % | 34.601 % |
| 296 | 50 | 100 | 50.00 % | 41.362 % |
| 298 | 60 | 100 | 60.00 % | 51.298 % |
| 300 | 70 | 100 | 70.00 % | 61.578 % |
| 302 | 76 | 100 | 76.00 % | 67.940 % |
| 304 | 82 | 100 | 82.00 % | 74.486 % |
| 306 | 85 | 100 | 85.00 % | 77.846 % |
| 308 | 92 | 100 | 92.00 % | 86.028 % |
| 310 | 94 | 100 | 94.00 % | 88.501 % |
| 312 | 95 | 100 | 95.00 % | 89.775 % |
| 314 | 98 | 100 | 98.00 % | 93.838 % |
| 316 | 99 | 100 | 99.00 % | 95.344 % |
| 318 | 99 | 100 | 99.00 % | 95.344 % |
| 320 | 99 | 100 | 99.00 % | 95.344 % |
| 322 | 2977 | 3000 | 99.23 % | 98.916 % |
| 324 | 2986 | 3000 | 99.53 % | 99.271 % |
| 326 | 2993 | 3000 | 99.77 % | 99.562 % |
| 328 | 2996 | 3000 | 99.87 % | 99.695 % |
| 330 | 2998 | 3000 | 99.93 % | 99.790 % |
| 332 | 2999 | 3000 | 99.97 % | 99.842 % |
| 334 | 3000 | 3000 | 100.00 % | 99.900 % |
| 336 | 3000 | 3000 | 100.00 % | 99.900 % |
| 338 | 3000 | 3000 | 100.00 % | 99.900 % |

Not in this report (no finished run in build/montecarlo/): saff_1, sdynff_1, tgff_1.

Full run (the target sample count): `make montecarlo MC_SAMPLES=3000` (= `python -m iris_weave.charz.montecarlo --samples 3000`).
