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
