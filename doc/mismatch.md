# Input offset over mismatch samples

This guide shows you how to run the OTA's offset bench over more mismatch samples than CI does, and gives the recorded run of this release.

## What CI runs

The `offset` row of the specification is a stretch row: the sigma of the input-referred differential offset over 40 fixed-seed samples at tt must be at most 2 mV. `signoff run signoff/ota.toml` runs `benches/offset.tcl` once for each sample on the extracted (RC) block, with the kit's mismatch on (`MC_MM_SWITCH=1`) and the sample's seed in the header that signoff writes.

The bench finds the DC point with a controlled source that sets the input difference to -1000 times the output difference, so the output sits within the offset over 1000 of zero. The input that nulls the output is minus the offset. The ideal CMFB holds the output common mode at VCM, and the bench fails if the output is left more than 1 mV from zero or the offset reaches 50 mV.

## Running more samples

    make mc                  # 200 samples at tt
    make mc MC_SAMPLES=500   # another count

`make mc` builds the netlist and layout, runs `signoff sim signoff/ota.toml offset --samples 200` into `build/signoff/ota-c2p.mc/`, and then runs `bin/sweda mc`. That command reads `offset_mv` from each sample's `command.log` and prints the mean, the sigma with n - 1 in the denominator (as signoff's own sigma), and the sample farthest from zero. It fails on a sample folder with no log, a log that prints the figure other than once, or a value that is not a number.

## Recorded run

`make mc` on main 09d7956, on six cores while a two-core CI run used the other two, in 109 s:

| figure | value |
|---|---|
| samples | 200 |
| mean | 0.158 mV |
| sigma | 1.710 mV |
| worst sample | 4.721 mV (sample 48) |

The sigma is 0.29 mV inside the 2 mV stretch row. With 200 samples the sigma is known to about 5% (one standard error). The 40 samples of the sign-off run in a clean-clone `.ci/run` of main 09d7956 give 1.713 mV, with a mean of 0.237 mV and a worst sample of 4.179 mV.

## Check against a Pelgrom estimate

`tests/offset.test` runs the same bench on the schematic at tt for seeds 1 to 40 and compares the sigma with a Pelgrom estimate built from the kit's own matching parameters. In the kit's continuous models, mismatch enters each device through one term, a threshold shift of `sw_mm_vth0_<device> * AGAUSS(0,1,1) / sqrt(l * w * mult)`. The slopes are 8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5, and the kit has no current-factor term. Each group's threshold sigma over the gate area of one side is referred to the input by its gm over the pair's gm, and the four groups add in root-sum-square.

| group | gate area a side | gm a side | at the input | share of the variance |
|---|---|---|---|---|
| input pair (pfet) | 133.5 um2 | 619.8 uS | 1.469 mV | 81.9% |
| fold sinks on IBIAS (nfet) | 120.5 um2 | 269.2 uS | 0.459 mV | 8.0% |
| fold sinks on CMFB (nfet) | 60.2 um2 | 142.6 uS | 0.344 mV | 4.5% |
| PMOS sources (pfet) | 257.6 um2 | 225.2 uS | 0.384 mV | 5.6% |

The estimate is 1.623 mV and the bench gives 1.647 mV over the 40 schematic samples, a ratio of 1.01. The test passes when the ratio lies between 1/1.5 and 1.5. The pair carries four fifths of the variance, so a lower offset would need a larger pair, which also moves its gate capacitance and the UGF.
