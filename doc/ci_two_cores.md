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
