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

## The sign-off within its share

The plan gives each OTA sign-off 16 minutes on two cores, so that c5p and the modulator's density bench fit into the hour. Issue 34 cut the c2p sign-off from 28.3 to under 16 minutes without removing a row, a corner, a bench, a sample or a fault. The `startup` bench still starts every ramp from 0 V with no hint.

### Where the time went

A clean clone of main 7fb3c14 ran `.ci/run` under `taskset -c 0,1` with nothing else running in 35 min 26 s. Its c2p sign-off took 1,697 s (spec rows 1,334 s, faults 364 s). The table gives each bench's core-seconds per corner, from the file times of its run folders (a run's `command.log.cmd` to its `command.log`), which add up to 2,643 core-seconds for the spec stage.

| bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_hot | sf_cold | fs_hot | fs_cold | total | share |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `loop` | 77 | 77 | 75 | 71 | 74 | 79 | 80 | 84 | 76 | 692 | 26% |
| `startup` | 56 | 60 | 54 | 66 | 60 | 62 | 65 | 70 | 69 | 563 | 21% |
| `cmfb` | 46 | 46 | 42 | 48 | 48 | 48 | 50 | 50 | 43 | 420 | 16% |
| `swing` | 35 | 31 | 29 | 27 | 40 | 40 | 35 | 38 | 42 | 316 | 12% |
| `ac` | 33 | 32 | 29 | 26 | 29 | 27 | 27 | 27 | 25 | 256 | 10% |
| `supply` | 13 | 18 | 16 | 15 | 16 | 14 | 17 | 12 | 17 | 139 | 5% |
| `idle` | 2 runs at tt | | | | | | | | | 115 | 4% |
| `slew` | 7 | 8 | 8 | 9 | 9 | 11 | 10 | 9 | 10 | 80 | 3% |
| `offset` | 40 runs at tt | | | | | | | | | 48 | 2% |
| `predict` | 2 | 2 | 1 | 1 | 2 | 1 | 2 | 2 | 2 | 15 | 1% |

By deck, the largest items were these (core-seconds over the whole stage):

| deck | benches | core-s | what it is |
|---|---|---|---|
| clocked common mode, 96 cycles (64 in `loop` and `idle`) on Sparse | `ac`, `swing`, `loop`, `idle` | 658 | the same settling run four times a corner |
| start-up ramps, 67 and 109 cycles on Sparse | `startup` | 553 | |
| VCM step, 160 cycles on Sparse | `cmfb` | 417 | |
| behavioural loop, 263,168 cycles | `loop`, `idle` | 360 | holds no OTA, 4.3 time points a cycle |
| swing walks | `swing`, `loop`, `idle` | 156 | |
| slew stage on Sparse | `slew`, `loop`, `idle` | 141 | |
| 48 cycles on Sparse | `supply` | 138 | |

Every deck that holds the block also spends about 0.85 s reading it: a deck with the models and one device takes 0.2 s, and one with the extracted OTA and no analysis 1.05 s. The spec stage ran about 300 such decks.

The faults took 364 s. `tail_half` (build 33 s, nine `ac` runs 273 s) and `cascode_min_l` (36 s and 246 s) ran side by side on the two cores, then `swap_ss_ff` (44 s), `spacing_cut` (22 s), `guard_ring_deleted` (7 s) and the two LVS faults (5 s each).

### The cuts

| cut | what it saves |
|---|---|
| Transients on KLU, about 1.7 times faster than Sparse on the own extraction: 17.1 s against 29.7 s for the same 96-cycle settling deck at sf_cold. Each is stopped at three times a clean run's time points and then runs again on Sparse (`doc/extraction.md`). The slew stage stays on Sparse. | about 40% of every transient but the slew stage |
| The clocked common mode settles for as long as it takes: the run pauses at 32 cycles and every 4 after, up to 96, and ends at the first pause where its last two 16-cycle means agree within 0.5 mV. The clean block stops at 44 cycles at all nine corners, `cascode_min_l` at 40 to 44 and `tail_half`, whose level lies 190 mV under VCM, at 52 to 56. | 52 of 96 cycles in `ac` and `swing`, 20 of 64 in `loop` and `idle` |
| `cmfb` steps VCM at cycle 64 of 128, not 96 of 160, from the hand calculation in `benches/cmfb.tcl` for a block at both own rows' limits. | 20% of the bench |
| One deck for the clocked common mode, the switched-capacitor load, the open loop of `ac` or the loop gains of `loop`, and the swing's first walk in `swing` and `loop` (`operating` in `lib/sweda/bench.tcl`). | two deck reads a run of `ac` and `swing`, four of `loop` and `idle`, 1.7 to 3.4 s |
| The loop bench reads its 263,169-line data file as Tcl lists, not with a pattern per line. | 1.0 s a run |
| `signoff/ota.toml` lists the start-up rows before the CMFB rows and the faults longest first, because signoff starts them in that order. | the idle tail of each stage |

The deck-level totals of the two runs, the one before the cuts and the one after them (main 09c2850, whose spec stage ran beside the cut comparison below):

| deck | main 7fb3c14 | main 09c2850 |
|---|---|---|
| clocked common mode, load, open loop or loop gains, and the first swing walk (`ac`, `swing`, `loop`, `idle`) | 790 | 312 |
| start-up ramps | 553 | 295 |
| `cmfb` | 417 | 168 |
| `supply` | 138 | 66 |
| behavioural loop decks | 360 | 354 |
| spec stage, all decks | 2,578 | 1,489 |

The behavioural loop deck is now the largest item. Its cost is 2 Newton iterations at each of 4.3 time points a cycle, 61% of it in the eight B sources, and the breakpoint that the trnoise source sets every cycle fixes the time points: ngspice cuts the first step after a breakpoint to a tenth of the gap and at most doubles it after that.

### Runs after each cut

Each run is a clean clone under `taskset -c 0,1`. The c2p time is the span of its sign-off folder.

| main | change | spec rows | faults | c2p sign-off | whole `.ci/run` |
|---|---|---|---|---|---|
| 7fb3c14 | before | 1,334 s | 364 s | 1,697 s, 28.3 min | 35 min 26 s |
| 711e243 | KLU with its bound, 16-cycle settling blocks, `cmfb` 64 + 64 cycles | 825 s | 182 s | 1,007 s, 16.8 min | 24 min 19 s |
| 64a4443 | one deck for settling, load and open loop, a check every 4 cycles | 791 s | 172 s | 962 s, 16.0 min | 23 min 36 s |
| 09c2850 | the first swing walk in that deck, the loop's file read as lists, rows and faults reordered | 778 s | 167 s | 945 s, 15.8 min | 22 min 57 s |
| 6043ae3 | documents only, the code of 09c2850 | 758 s | 161 s | 919 s, 15.3 min | 21 min 60 s |

The runs of 711e243 and 64a4443 had short single-bench runs of work in progress beside them on other cores. The spec stage of 09c2850 ran beside the after side of the cut comparison, a spec stage at transient reltol 1e-5 on cores 2 to 7. The run of 6043ae3 had nothing else running. It passed 1,219 unit tests and ended green with `SIGNOFF OPEN ota-c2p` and `SIGNOFF OPEN modulator`, on the same open items as before. Its spec stage spent 1,495 core-seconds: `loop` 556 (37%), `startup` 277, `cmfb` 166, `swing` 130, `slew` 78, `ac` 76, `idle` 76, `offset` 62, `supply` 59 and `predict` 15. Its faults ran `tail_half` (build 36 s, runs 88 s) and `cascode_min_l` (31 s and 73 s) side by side, then `swap_ss_ff` (38 s), `spacing_cut` (25 s) and the three short ones.

The plan's stage table, with this run:

| stage | budget on 2 cores | main 3974a62 | main 6043ae3 |
|---|---|---|---|
| tables, budget, sizes, layouts, unit tests, layout check | 6 min | 5.5 min (330 s) | 5.0 min (298 s) |
| `signoff run` of c2p, spec rows and faults | 16 min | 26.4 min (spec 1,241 s, faults 345 s) | 15.3 min, 919 s (spec 758 s, faults 161 s) |
| `signoff run` of c5p, spec rows and faults | 16 min | not built | not built |
| `signoff run` of the modulator: cells, density at five corners, decimator | 17 min | 1.9 min, the cells only | 1.6 min, 95 s, the cells only (spec 80 s, faults 15 s) |
| loop check, views, datasheet | 1 min | 6 s | 7 s |
| whole `.ci/run` | 56 min | 33 min 55 s | 21 min 60 s |

A c5p sign-off about as costly as c2p's would take the whole run to about 37 minutes, which leaves about 23 minutes of the hour for the modulator's density bench and decimator. The plan gives the whole modulator sign-off 17.

In the fault stage of 09c2850, `tail_half` printed a UGF within 0.17% of the 96-cycle figure of 7fb3c14 at every corner (23.6847 against 23.6983 MHz at tt, 21.6953 against 21.7324 at ff_hot, the same to the printed digit at ff_cold, sf_cold and fs_cold). No KLU transient of the runs of 711e243, 64a4443 and 09c2850 reached its bound, in the spec rows or in the faults.

### With the density bench

The transistor-level modulator adds the `density` bench to the modulator's sign-off: the whole loop at five corners, 580 cycles each, with the OTAs as schematics (`doc/modulator.md`). A clean clone of main 7258877 ran `.ci/run` under `taskset -c 0,1` and ended green in 31 min 42 s, with 1,267 unit tests passed, `SIGNOFF OPEN ota-c2p`, `SIGNOFF OPEN modulator` and the density check's five listed misses. Studies ran on cores 2 to 7 beside it. Stage times from the run folders' file times, the checks' own times in brackets:

| stage | budget on 2 cores | main 6043ae3 | main 7258877 |
|---|---|---|---|
| tables, budget, sizes, layouts, unit tests, layout check | 6 min | 5.0 min (298 s) | 4.7 min (284 s) |
| `signoff run` of c2p, spec rows and faults | 16 min | 15.3 min, 919 s (spec 758 s, faults 161 s) | 13.2 min, 794 s (spec 652 s, faults 145 s) |
| `signoff run` of c5p, spec rows and faults | 16 min | not built | not built |
| `signoff run` of the modulator: cells, density at five corners, decimator | 17 min | 1.6 min, the cells only | 13.6 min, 817 s (spec 803 s, faults 14 s), without the decimator |
| loop check, density check, views, datasheet | 1 min | 7 s | 7 s |
| whole `.ci/run` | 56 min | 21 min 60 s | 31 min 42 s |

signoff starts the locked density row first, two corners at a time, 4 min 25 s to 4 min 48 s each, so the five take 13 min 23 s and the cells' benches fill the other core beside the last corner. The decimator's d_cosim run and the c5p sign-off, about as costly as c2p's, would take the whole run to about 45 minutes.

### With the decimator and the drawn cells

The decimator adds `make decimator` to the first stage and three faults to the modulator's sign-off. The transmission gate and the comparator are drawn and extracted with wire resistance, so their benches run on the extractions, the comparator's 40 mismatch samples too. Clean clones ran `.ci/run` under `taskset -c 0,1`:

| stage | budget on 2 cores | main 74d61d7, decimator | main f32ad9b, drawn cells, comparator on Sparse | main f23b268, comparator on KLU |
|---|---|---|---|---|
| tables, budget, sizes, layouts, unit tests, layout check, decimator | 6 min | 5.2 min | 6.4 min | 6.0 min |
| `signoff run` of c2p, spec rows and faults | 16 min | 15.7 min, 939 s (spec 762 s, faults 170 s) | 16.8 min, 1,006 s (spec 821 s, faults 179 s) | 16.4 min, 985 s (spec 813 s, faults 164 s) |
| `signoff run` of the modulator | 17 min | 16.2 min, 972 s (spec 934 s, faults 38 s) | 20.1 min, 1,204 s (spec 1,125 s, faults 79 s) | 17.4 min, 1,046 s (spec 988 s, faults 58 s) |
| whole `.ci/run` | 56 min | 37 min 2 s | 43 min 16 s | 39 min 51 s |

All three ended green with `SIGNOFF OPEN` for both designs. The runs of 74d61d7 and f32ad9b shared the machine with sign-off runs of the layout work on cores 2 to 7. The run of f23b268 had the other cores nearly idle. On f32ad9b each `comparator` run on the extraction took 14.5 s on Sparse, 651 s for the 45 runs. KLU, with the bench helper's bound on points and Sparse as the fallback, takes 9.6 s and gives the same figures. The decimator's part of the first stage is about 15 s, of which `ngspice vlnggen` takes about 10 s.

On f23b268 the modulator stage is 0.4 min over its 17-minute share, and the c2p stage, whose benches did not change, is 0.4 min over its 16. The same c2p stage took 13.2 min on main 7258877, so the machine ran slower than on that day. The five density corners, two at a time, still take most of the modulator stage.

### The nine-corner comparison

`make cut-compare` runs the spec stage of two commits on one layout and one own extraction, both with `reltol=1e-5` for the transients (signoff's `[spice] options`), and judges each figure's change: 0.1 dB for a figure in dB, 0.5% for any other, and for `sndr_db` the 0.82 dB spread of ten `loop` runs at tt (`doc/loop.md`). The `cmfb` bench prints its settling interpolated between the cycle samples, `cm_settle_crossing_cycles`, for this comparison. The idle tone is shown and not judged, because trnoise does not repeat and its spread was never measured.

The null comparison ran main b4abde1 against itself (`make cut-compare BEFORE=b4abde1 AFTER=b4abde1` on cores 2 to 7, 1,178 s and 1,082 s). Of its 296 rows none lay over its bar: every deterministic figure repeated to the last printed digit, `sndr_db` moved by up to 0.52 dB (ff_hot), and the dithered idle tone by 1.20 dB.

The cut comparison ran main 09c2850 from the tree against the first side of the null comparison, on the same layout. Two rows lay over their bars, both `cm_settle_crossing_cycles`:

| figure | bar | largest change | at |
|---|---|---|---|
| `ac.gain_db` | 0.1 dB | -0.005 dB | ff_hot |
| `ac.ugf_mhz` | 0.5% | -0.068% | ff_hot |
| `ac.pm_deg` | 0.5% | +0.003% | ff_hot |
| `swing.swing_vpp` | 0.5% | +0.002% | sf_cold |
| `slew.slew_vus`, `supply.current_ua`, the `predict` and `offset` figures | 0.5% | 0 | |
| `cmfb.cm_error_mv` | 0.5% | +0.343% | sf_cold |
| `cmfb.cm_settle_crossing_cycles` | 0.5% | -0.758% | sf_cold (and +0.589% at sf_hot) |
| `startup.startup_bias_err_pct` | 0.5% | +0.300% | tt |
| `startup.startup_cm_err_mv` | 0.5% | -0.012% | ss_hot |
| `loop.noise_v2` | 0.5% | -0.040% | fs_hot |
| `loop.ugf2_mhz` | 0.5% | -0.066% | ff_hot |
| `loop.sndr_db` | 0.82 dB | -0.705 dB | sf_hot |
| `idle.tone_dbfs` | shown | -1.72 dB | dither 1 |

The settling that moved is the time at which the level enters the 1 mV band, where it closes by about 0.2 mV a cycle, so 0.03 mV of settled level moves it by 0.15 cycles. The same `cmfb` deck at sf_cold, with the step at cycle 64 and at cycle 96, both on Sparse and at reltol 1e-6, reads 20.2223 and 20.2130 cycles and 8.6387 and 8.6384 mV. The cut therefore moves the figure by 0.05%, and the rest is the tolerance of the transient at 1e-5, whose settled level moves by up to 0.03 mV with the time of the step (8.5988 mV with the step at 96, 8.6188 mV at 64, both on Sparse). The cuts are kept and the miss is listed in `tests/misses`. At reltol 1e-5, 7 of the 18 start-up ramps of the after side reached the KLU bound, which is set from runs at the default tolerance, and ran again on Sparse.
