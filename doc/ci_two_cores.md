# CI on two cores

CI must end within 60 minutes on a machine with only two cores. You can check this with the whole CI script pinned to two cores of a larger machine:

    git clone PROJECT ci2 && cd ci2
    CI=true taskset -c 0,1 bash .ci/run

The run on a clean clone of main 6c662a3 took 36 min 57 s (2,217 s) and ended green with `SIGNOFF OPEN`. A second clean clone ran `.ci/run` on cores 2 to 7 at the same time for the first 21 minutes. The first 45 s went to installing gnuplot-nox, which that machine lacked.

| stage | time on two cores |
|---|---|
| sign-off spec rows, nine corners on the RC netlist | 1,496 s |
| sign-off faults (seven, three of them re-simulating a row at nine corners) | 441 s |
| package install, tables, charts, budget, sizes, 905 unit tests, layout, DRC, LVS and extraction | the other 280 s |

The spec stage is the largest part. Of its runs, the `startup` bench takes about half the time, because its 100 us ramp spans 256 clock cycles before its 64 counted ones (176 s at tt on the RC netlist, against 50 s for `ac` and 63 s for `cmfb`). A bench that adds minutes should be timed again in this way.
