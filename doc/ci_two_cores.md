# CI on two cores

CI must end within 60 minutes on a machine with only two cores. You can check this with the whole CI script pinned to two cores of a larger machine:

    git clone PROJECT ci2 && cd ci2
    CI=true taskset -c 0,1 bash .ci/run

The run on a clean clone of main 09d7956 took 43 min 31 s (2,611 s), 6 min 34 s more than main 6c662a3 before the `swing`, `slew` and `offset` benches. A second clean clone ran `.ci/run` on cores 2 to 7 at the same time for the first 23 minutes. Both sign-offs ended in `SIGNOFF FAIL` on one item only: `signoff/pending` still held a plain row for the `slew` stretch row, under which nothing fails, and signoff asks for such a row to be removed. The row became a `tool:` row on main 4e497d3, which changes no run time.

| stage | main 6c662a3 | main 09d7956 |
|---|---|---|
| sign-off spec rows, nine corners on the RC netlist | 1,496 s | 1,792 s |
| sign-off faults (seven, three of them re-simulating a row at nine corners) | 441 s | 441 s |
| package install, tables, charts, budget, sizes, unit tests (905, then 977), layout, DRC, LVS and extraction | the other 280 s | the other 378 s |

The new benches add 296 s to the spec stage on two cores. `swing` takes about 60 to 100 s a corner on one core, `slew` 9 s a corner, and `offset` 2.5 s for each of its 40 samples at tt. The unit tests add the second checks of the three benches (about 60 s).

The spec stage is the largest part. Of its runs, the `startup` bench takes about half the time, because its 100 us ramp spans 256 clock cycles before its 64 counted ones (176 s at tt on the RC netlist, against 50 s for `ac` and 63 s for `cmfb`). A bench that adds minutes should be timed again in this way.

## With the behavioural loop

The `loop` bench (nine corners) and the `idle` bench (twice at tt) came with issue 16. They were timed the same way, each clean clone of main on cores 0 and 1 with a second clean clone on cores 2 to 7 for about the first 35 minutes.

| stage | main 585ca56 | main fb713d5 |
|---|---|---|
| sign-off spec rows | 2,540 s | 2,452 s |
| sign-off faults | 504 s | 471 s |
| the loop's numpy check and, on 585ca56, two more `loop` runs at tt (`make loop-repeat`) | about 170 s | about 15 s |
| everything else, unit tests (1,052, then 1,049) included | about 370 s | about 440 s |
| whole `.ci/run` | 59 min 48 s | 56 min 16 s |

On two cores the nine `loop` runs take about 1,090 s between them and the two `idle` runs about 175 s. Main 585ca56 came within 12 s of the 60-minute bar, so main fb713d5 took `make loop-repeat` out of `make test` and trimmed the `loop` bench's slew stage (5 ns step) and swing walk (cut in six, to 50 mV). The unit tests then ran one file at a time on one core. `tests/all.tcl` now runs as many test files at once as it may use cores, which took the unit tests on cores 2 and 3 to 3 min 31 s for 1,050 cases. A 20 ns step in the `startup` bench, the largest item (about 1,500 s on two cores), was tried at tt and saved only 10% (2 min 52 s against 3 min 11 s), so it was not kept.

On main cd915f7, with the unit tests running a file per core, the same two-core `.ci/run` took 49 min 16 s (spec rows 2,239 s, faults 431 s), and the six-core clone beside it 22 min 49 s.

## With the own extraction

The own extraction (`doc/extraction.md`) and the shorter start-up ramp came with the issue on CI on two cores. Both runs below are clean clones under `taskset -c 0,1`, with other runs of the project on cores 2 to 7: the two-core run of main e0f9203 beside six-core runs of work in progress, and the run of main 7259816 beside `make rc-compare`. The run of e0f9203 ended in `make test`'s last step, where the loop's numpy model read 81.480 dB against the bench's 82.992 dB and missed its 1.5 dB bar (listed in `tests/misses`). That step takes seconds, so its time stands. The issue's figure for e0f9203, 56 min 25 s, came from another run with another load beside it.

| stage | main e0f9203 | main 7259816 |
|---|---|---|
| package check, tables, charts, budget, sizes, layout (and the own extraction) | 68 s | 73 s |
| unit tests (1,050, then 1,105 cases) and the layout check | 185 s | 196 s |
| sign-off lock, DRC, LVS and extraction | about 24 s | about 15 s |
| sign-off spec rows, nine corners | 2,068 s | 1,381 s |
| sign-off faults (seven, three of them re-simulating a row at nine corners) | 485 s | 376 s |
| loop check and open items | 2 s | 4 s |
| whole `.ci/run` | 46 min 49 s | 33 min 50 s |

The first stage of e0f9203 is split from the unit tests by the time stamp of its GDS, and the sign-off stages are the checks' own times, which overlap a little. The c2p sign-off takes 29.5 minutes on two cores, against the 15 minutes that the plan gives it. The own extraction and the shorter ramp cut the spec stage to two thirds of its time, and what is left is spread over the benches. Of the spec stage's work on the own extraction (2,549 core-seconds in `make rc-compare`'s own run of main 7259816), the `loop` bench takes 27% (most of it its behavioural loop decks, which do not hold the OTA), `startup` 22%, `cmfb` 16%, `swing` 11%, `ac` 10% and `idle` 5%. The transients run with the Sparse solver, about 1.6 times slower than KLU on this netlist, because KLU stalled one of them (`doc/extraction.md`). The `ac`, `swing` and `loop` benches each settle the clocked common mode over 96 cycles at every corner, the same transient three times.

The stage budget on two cores, with main 7259816 measured:

| stage | budget | main 7259816 |
|---|---|---|
| tables, budget, sizes, layouts, unit tests, layout check | 6 min | 4.5 min |
| `signoff run` of c2p, spec rows and faults | 15 min | 29.5 min (spec 1,381 s, faults 376 s) |
| `signoff run` of c5p, spec rows and faults | 15 min | not built |
| `signoff run` of the modulator: cells, density at five corners, decimator | 15 min | not built |
| loop check, views, datasheet | 3 min | 4 s |
| whole `.ci/run` | 54 min | 33 min 50 s |

The c2p sign-off is still 14.5 minutes over its budget, so c5p and the modulator do not fit yet. The faults alone take 6.3 minutes: each of the seven copies is rebuilt, extracted and checked, and three of them simulate a row at nine corners.

## With the fixed peak level

Since main 3c698fa the `loop` bench reads its peak at one fixed level over 64 records in one leaner deck, instead of three decks of 72 records between them (`doc/loop.md`). A clean-clone `.ci/run` of main ffedabd under `taskset -c 0,1` ended green with SIGNOFF OPEN in 34 min 20 s: spec rows 1,343 s, faults 400 s, and 1,117 unit tests passed. Beside it, two timing runs of the `idle` bench were pinned to core 7, and three numpy runs of a minute each used three other cores at its start. The clean-clone run of main 6b46a80, which changed only comments, ended green in 35 min 43 s (spec rows 1,393 s, faults 400 s) with nothing else running. The two-core run of main ad7cd29, the last before the change, took 36 min 27 s (spec rows 1,454 s, faults 391 s) with `make rc-compare` beside it, so the loads differ; the change did not lengthen CI, and the c2p sign-off stays about 29 minutes against its 15-minute budget.

## With the modulator cells

The modulator cells of issue 17 add `signoff run signoff/modulator.toml` to `make test`, after the OTA's sign-off and the loop check, with its `tgate`, `comparator` and `clock` benches at five corners and its two faults. A clean clone of main 3974a62 ran `.ci/run` under `taskset -c 0,1` with nothing else running and ended green in 33 min 55 s (2,035 s), with 1,175 unit tests passed, `SIGNOFF OPEN ota-c2p` and `SIGNOFF OPEN modulator`. The stage times are the differences between the file times of the run folders and, in brackets, the checks' own times, which overlap:

| stage | budget | main 3974a62 |
|---|---|---|
| tables, budget, sizes, layouts, unit tests, layout check | 6 min | 5.5 min (330 s) |
| `signoff run` of c2p, spec rows and faults | 15 min | 26.4 min, 1,585 s (spec 1,241 s, faults 345 s) |
| `signoff run` of c5p, spec rows and faults | 15 min | not built |
| `signoff run` of the modulator: cells, density at five corners, decimator | 15 min | 1.9 min, 114 s, the cells only (spec 91 s, faults 23 s) |
| loop check, views, datasheet | 3 min | 6 s |
| whole `.ci/run` | 54 min | 33 min 55 s |

The cells take about 2 minutes of the modulator's 15. The density bench of the next issue runs 576 cycles of two OTAs at five corners and will take most of what is left. The c2p sign-off is still 11.4 minutes over its budget, so the c5p sign-off does not fit yet.
