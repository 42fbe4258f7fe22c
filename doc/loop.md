# Behavioural loop

The behavioural loop holds the extracted OTA to the specification's SNDR row. It is the Boser-Wooley second-order 1-bit modulator of the plan: fs 2.56 MHz, a 10 kHz band (OSR 128), integrator gains 1/2 and 1/2 from C1 = 1 pF and C2 = 2 pF, and a full scale of plus or minus VREF, 1.05 V differential, which `make budget` derives from the OTA's swing. At each corner the `loop` bench first measures the extracted OTA as each integrator uses it, then runs the loop in ngspice with those figures and with noise sources sized from `.noise` runs. The `idle` bench runs the same loop at a small DC input, with and without dither.

Both benches are command benches of `signoff/ota.toml`. You can run one corner while you work:

    signoff sim signoff/ota.toml loop --corner tt
    signoff sim signoff/ota.toml idle --corner tt --at dither=1

## What the bench measures

| step | deck | gives |
|---|---|---|
| sampling network | kit transmission gates (nfet 6 um, pfet 12 um, L 0.5 um) at their signal levels, kit MIM capacitors of C1's drawn size (22.2 x 22.2 um) and of C2 (two of them) | C1, C2, the on-resistances, the kT/C noise |
| clocked common mode | the `ac` bench's clocked run, which ends once settled, 96 cycles at most | the output common mode the CMFB settles to |
| switched load | the `ac` bench's AC runs, in the same deck | 1/(fs Cs) on each output |
| loop gain, phase 1 and phase 2 | open loop with the phase's load on each output and that phase's CMFB switches closed, times the feedback factor, in the same deck | DC gain, crossover, phase margin |
| slew | the `slew` bench's stage with C1 and C2 and no other load, at a 5 ns maximum step | the slower edge's 20% to 80% rate |
| swing | the `swing` bench's walk at the clocked common mode, its bracket cut in six to 50 mV | the clipping level, half the swing |
| OTA noise | `.noise` with the CMFB switches open, the ideal CMFB holding the clocked level through 1 MH | input-referred density from 10 Hz to 100 MHz |

The feedback factor and load of each phase are the budget's. In phase 2 the OTA integrates through C2 with C1 and the summing node's Cp (the budget's 0.2 pF) on its input, so beta2 = C2/(C1 + C2 + Cp) and the load is C2 in series with C1 + Cp. In phase 1 the next integrator's C1 samples the output, and C2 sees Cp alone, so beta1 = C2/(C2 + Cp) and the load is C1 plus C2 in series with Cp. C1 and C2 are the kit's values at the corner's cap setting, and the OTA's own output capacitance comes with its netlist.

### kT/C

The kit's fully-on nfet_g5v0d10v5 has negative thermal noise, so the bench never runs `.noise` on a closed switch. An operating point with 1 mV across each transmission gate gives its on-resistance at its signal level: the input common mode (VCM) for the left-plate switch in phase 1, the higher of VCM plus and minus VREF/4 for the left-plate switch in phase 2, and the OTA's input common mode for the right-plate switch. `.noise` across the MIM capacitor, with a resistor of each switch's on-resistance on either side, then gives the noise sampled on one side in one phase. The bench adds both phases and both sides and divides by the hand value 4kT/C1 at the corner's temperature and C1. A ratio outside 0.9 to 1.1 fails the bench. `.noise` does not run with the KLU solver, so these decks and the OTA's noise deck switch to Sparse.

### In-band circuit noise

`noise_v2` is the circuit noise at the input from 0 to 10 kHz, in V2, made of three shares:

- kT/C, the sampled noise of both phases over the OSR;
- the OTA's white floor folded into the band as the budget folds it, S (pi/2) f_c ((C1 + Cp)/C1)^2 / (fs/2) times the band, with f_c the phase-2 crossover and S the least input-referred density between 100 kHz and f_c/10;
- the OTA's flicker noise, the input-referred density less the white floor, integrated from 937.5 Hz (bin 1.5 of a record) to 10 kHz.

`noise_v2` comes from `.noise` runs only, so it repeats to the last digit, and two sizings are compared on it, not on the SNDR.

## The sampled-data loop

The loop runs in ngspice as a transient with at least one time point per phase. Every state is a register, a 1 aF capacitor that a B source charges through 1 S toward its next value while the register's phase window is open. Backward Euler (`method=gear maxord=1`) reaches the value in one step to within 1e-11, and the windows are functions of time rather than nodes, so Newton's method solves each step in its first iteration. The trapezoidal rule would ring after each update.

| phase | time points | registers set |
|---|---|---|
| 1 | nT, where the white noise source puts a breakpoint | the held states h1 and h2, the comparator's bit y = sign(u2 + dither), and the sample of the input noise; where phase 1 does not settle, also the second integrator's sample of u1 with the kick's residual and the previous bit |
| 2 | every point from (n + 0.05)T to (n + 0.95)T; ngspice cuts the first step after a breakpoint to a tenth and at most doubles the next ones, so it puts three or four there | u1 from h1 and the input of cycle n with its noise, u2 from h2 and the held u1 (or its kicked sample) |

Every value that a register takes depends only on n and on registers that its window leaves unchanged, so a second time point in its window gives the same value. A counter register, set in both phases, checks that every cycle had both.

Each register closes its phase with a closed form:

- Leakage: each integrator moves to u' = p u + g (v - y VREF), where p and g follow from the measured DC gain A with the summing node held at -u/A (`::sweda::loop::leak`).
- Settling and slew: the step from u to u' slews at the measured rate, then settles with tau = 1/(2 pi f_c) for the phase's 190.3 ns (half a period less the 5 ns non-overlap). The residual is lost.
- Phase 1 kick: the next integrator's C1 swings from the previous reference to u1, so u1 is sampled with the residual of that kick, settled with the phase-1 crossover.
- Clipping: each state is held within half the measured swing.

When the residual of the largest step that the clip allows stays under 1e-12 V, the deck leaves it out. That is the case at all nine corners (tau2 is 2.5 to 3.6 ns against 190 ns of settling), and it spares the deck that expression at every time point.

The white trnoise source carries the kT/C and the folded white floor, with an rms per sample of sqrt((kT/C + white) OSR). The 1/f trnoise source has `NAMP` set so that its power from 937.5 Hz to 10 kHz is the flicker share: its density is NAMP^2/(pi f), which was checked in ngspice over 30 records from 1.25 to 640 kHz. `trnoise` does not repeat from run to run, whatever the seed.

## SNDR

Each record is a coherent 4096-point run of the bitstream after 1024 cycles of start-up, with the tone on bin 5 (3.125 kHz). A record holds five whole periods of the tone wherever it starts, so records may overlap. The bench counts 64 records of bits and reads them as 127 records that start every 2048 points, each with the periodic Hann window, and averages their power spectra. The signal takes bins 3 to 7, and the noise every other bin from 2 to 16 (10 kHz).

### The peak level

`sndr_db` is the SNDR at one fixed level, -6 dBFS, read over 64 records. The level is not picked from readings. It sits 1 dB under the budget's plateau edge of -5 dBFS, where the budget sets VREF and the OTA's swing. With the corner's circuit noise the loop's SNDR is flat there. The candidate list (`candidates` in `lib/sweda/loop.tcl`) holds that one level. A list of several fixed levels would be run side by side in one deck, each over the same 64 records, and the highest reading taken. No reading over fewer than 32 records enters the pick (`::sweda::loop::peak`).

The numpy model (`tests/check/loop.py RECORD --levels`, 24 seeds of 64 records in half-overlapping records) read the loop's SNDR against the level with each corner's figures from the clean-clone CI run below:

| corner | -8 dBFS | -7 dBFS | -6.5 dBFS | -6 dBFS | -5.5 dBFS | -5 dBFS | best level (dBFS) | -6 dBFS under it |
|---|---|---|---|---|---|---|---|---|
| tt | 81.58 | 82.16 | 82.44 | 82.50 | 82.46 | 82.26 | -6 | 0.00 dB |
| ss_hot | 81.57 | 82.15 | 82.45 | 82.45 | 82.47 | 82.31 | -5.5 | 0.02 dB |
| ss_cold | 81.69 | 82.35 | 82.67 | 82.70 | 82.61 | 82.47 | -6 | 0.00 dB |
| ff_hot | 81.34 | 81.83 | 82.14 | 82.21 | 82.27 | 82.11 | -5.5 | 0.06 dB |
| ff_cold | 81.45 | 82.14 | 82.40 | 82.39 | 82.50 | 82.24 | -5.5 | 0.11 dB |
| sf_hot | 81.36 | 82.06 | 82.28 | 82.41 | 82.44 | 82.11 | -5.5 | 0.03 dB |
| sf_cold | 81.56 | 82.33 | 82.51 | 82.58 | 82.52 | 82.31 | -6 | 0.00 dB |
| fs_hot | 81.45 | 82.11 | 82.26 | 82.43 | 82.42 | 82.23 | -6 | 0.00 dB |
| fs_cold | 81.69 | 82.28 | 82.56 | 82.56 | 82.51 | 82.36 | -6.5 | 0.00 dB |

Each entry is the mean of 24 seeds, known to about 0.05 dB (a sigma of 0.14 to 0.29 dB over 24). At every corner -6 dBFS reads within 0.11 dB of the best level, less than half the sigma of one run. -8 dBFS reads 0.8 to 1.0 dB lower, and -5 dBFS, the edge, 0.1 to 0.3 dB lower. A design whose OTA clips before the budget's edge would peak lower than -6 dBFS. The fixed level would then read under the true peak, never over it.

The first method swept five levels of eight records each, -11, -8 and -5 dBFS and two fine levels around the best of them. It took the level with the highest reading and ran it again over 32 records. One eight-record reading scatters by about 0.7 dB, so a level 1 dB under the plateau now and then read highest by chance. Its 32-record figure then came out about 1 dB low. In the clean-clone CI run of main e0f9203 the sweep at ff_cold read 82.84 dB at -8 dBFS on eight records, took that level, and read 80.85 dB over 32. In the ten old-method runs at sf_hot below, run 7 took -8 dBFS at 83.65 dB and read 81.07 dB.

How the spread of one level's figure falls with the records and their overlap, at tt and -6 dBFS (`tests/check/loop.py --scatter`, 24 seeds):

| records | records read | sigma of sndr_db |
|---|---|---|
| 32 | 32, whole | 0.51 dB |
| 32 | 63, half-overlapping | 0.29 dB |
| 64 | 64, whole | 0.33 dB |
| 64 | 127, half-overlapping | 0.25 dB |

A sigma from 24 seeds is itself known to about 15%. The records overlap because the window weights each sample unevenly: the middle of a record counts fully and its ends hardly, so records that start half a record apart reuse the samples that their neighbours weigh least.

### Ten runs, old method and new

Ten runs of the `loop` bench at tt and ten at sf_hot, the worst SNDR corner of the last clean-clone CI run before this change (81.16 dB on main ad7cd29). All twenty of each method ran on the same own-extraction netlist. The old method ran from that clean clone, four runs at a time. The new one ran with `make loop-repeat REPEAT=10 CORNER=... JOBS=4` on main 3c698fa.

| run | tt, old | old level (dBFS) | tt, new at -6 dBFS | sf_hot, old | old level (dBFS) | sf_hot, new at -6 dBFS |
|---|---|---|---|---|---|---|
| 1 | 82.05 dB | -5 | 82.47 dB | 82.11 dB | -6.5 | 82.62 dB |
| 2 | 82.02 dB | -6.5 | 82.55 dB | 81.63 dB | -5 | 82.48 dB |
| 3 | 82.50 dB | -5.75 | 82.35 dB | 82.10 dB | -6.5 | 82.79 dB |
| 4 | 82.15 dB | -6.5 | 82.71 dB | 82.52 dB | -5.75 | 82.26 dB |
| 5 | 82.22 dB | -6.5 | 82.73 dB | 81.60 dB | -6.5 | 82.20 dB |
| 6 | 82.94 dB | -6.5 | 82.48 dB | 82.31 dB | -6.5 | 82.48 dB |
| 7 | 82.33 dB | -6.5 | 82.24 dB | 81.07 dB | -8 | 82.23 dB |
| 8 | 83.11 dB | -5 | 82.13 dB | 82.23 dB | -5.75 | 82.35 dB |
| 9 | 82.80 dB | -6.5 | 82.40 dB | 83.08 dB | -5.75 | 82.16 dB |
| 10 | 82.62 dB | -5 | 81.91 dB | 82.68 dB | -5 | 82.30 dB |

| figure | tt, old | tt, new | sf_hot, old | sf_hot, new |
|---|---|---|---|---|
| mean | 82.47 dB | 82.40 dB | 82.13 dB | 82.39 dB |
| spread | 1.09 dB | 0.82 dB | 2.02 dB | 0.63 dB |
| sigma | 0.38 dB | 0.25 dB | 0.58 dB | 0.20 dB |
| lowest run under the mean | 0.45 dB | 0.49 dB | 1.06 dB | 0.23 dB |
| numpy loop's sigma, 24 seeds | | 0.252 dB | | 0.212 dB |

With the new method both corners meet the bars: a sigma of at most 0.3 dB, no run more than 1 dB under the mean, and a sigma within a factor of 1.5 of the numpy loop's (1.01 and 0.95 times it). With the old method the sigma was 0.38 and 0.58 dB, and at sf_hot one run lay 1.06 dB under the mean. The issue's own figures for the old method add four more runs at ff_cold (82.18, 82.19, 82.39 and 82.66 dB, picking -6.5 or -5.75 dBFS), two at tt (82.54 and 82.66 dB), and the CI run's 80.85 dB at ff_cold.

| figure | meaning |
|---|---|
| `sndr_db` | SNDR of the peak level over 64 records |
| `peak_dbfs` | the peak level, the highest-reading candidate (-6 dBFS, the only one) |
| `records` | 64, the records each candidate is read over |
| `segments` | 127, the half-overlapping records whose spectra are averaged |
| `candidates` | 1, the candidate levels run side by side |
| `ktc_ratio` | the kT/C noise over 4kT/C1 |
| `noise_v2` | in-band circuit noise, V2, the sum of `ktc_band_v2`, `white_band_v2` and `flicker_band_v2` |
| `white_nv` | the OTA's white floor, nV/rtHz |
| `gain_db`, `ugf1_mhz`, `pm1_deg`, `ugf2_mhz`, `pm2_deg` | DC gain, and the loop's crossover and phase margin in each phase |
| `slew_vus`, `swing_vpp` | the stage's slew rate and the swing at the clocked common mode |
| `c1_pf`, `c2_pf`, `ron_left1_ohm`, `ron_left2_ohm`, `ron_right_ohm` | the sampling network |

The bench prints each candidate's reading with its level and record count (`loop: peak at -6 dBFS: SNDR ... dB over 64 records, read in 127 half-overlapping ones`). It writes `loop_record.txt` into its run folder: the loop figures, the candidates' readings (`sweep`), the hop between records, the peak level's bitstream and the noise it injected, cycle by cycle.

The figures below come from the `signoff run` inside a clean-clone `.ci/run` of main ffedabd under `taskset -c 0,1`, on the own extraction. The SNDR row (at least 80 dB) is met at every corner, worst at ff_hot (82.06 dB) and sf_cold (82.08 dB). In the two-core clean-clone CI run of main ad7cd29 the old method read 81.16 to 82.77 dB, worst at sf_hot.

| corner | sndr_db | level (dBFS) | noise_v2 (1e-10 V2) | ktc_ratio | gain (dB) | phase 2 crossover (MHz) | phase 2 margin (deg) | phase 1 crossover (MHz) | phase 1 margin (deg) | slew (V/us) | swing (Vpp) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 82.40 | -6 | 2.397 | 0.9994 | 67.75 | 54.0 | 79.4 | 58.6 | 77.4 | 65.0 | 3.540 |
| ss_hot | 82.54 | -6 | 2.448 | 0.9994 | 66.11 | 44.2 | 80.7 | 48.2 | 78.5 | 58.8 | 3.181 |
| ss_cold | 82.72 | -6 | 1.954 | 0.9994 | 67.52 | 52.1 | 80.6 | 56.6 | 78.4 | 59.1 | 3.693 |
| ff_hot | 82.06 | -6 | 3.094 | 0.9994 | 67.58 | 54.4 | 78.2 | 58.8 | 76.3 | 71.5 | 3.274 |
| ff_cold | 82.54 | -6 | 2.462 | 0.9994 | 69.03 | 64.2 | 78.0 | 69.3 | 76.1 | 71.8 | 3.763 |
| sf_hot | 82.60 | -6 | 2.753 | 0.9994 | 66.82 | 48.7 | 79.6 | 52.9 | 77.6 | 64.4 | 3.208 |
| sf_cold | 82.08 | -6 | 2.194 | 0.9994 | 68.24 | 57.3 | 79.5 | 62.2 | 77.5 | 64.8 | 3.708 |
| fs_hot | 82.35 | -6 | 2.725 | 0.9994 | 66.89 | 49.2 | 79.4 | 53.4 | 77.4 | 65.0 | 3.251 |
| fs_cold | 82.53 | -6 | 2.170 | 0.9994 | 68.33 | 58.0 | 79.3 | 62.8 | 77.2 | 65.2 | 3.749 |

One figure scatters with a sigma of about 0.2 to 0.25 dB (the ten-run tables above), so the corners differ by little more than their scatter, and the row's margin at the worst corner is about eight sigma. The kT/C ratio reads 0.9994 at every corner, so the resistor network and the hand value agree, and C1 reads 0.999 pF at tt. At tt the noise splits into 1.295e-10 V2 of kT/C, 0.937e-10 V2 of folded white OTA noise (a 9.90 nV/rtHz floor) and 0.165e-10 V2 of flicker noise. The OTA's share, 1.10e-10 V2, is over the budget's `noise_v2_max` of 0.79e-10 V2, as the sizer warns. ff_hot has the highest `noise_v2` (3.09e-10 V2), from the low cap corner's kT/C and the highest white floor, and the lowest SNDR.

With the budget spent, `make budget` expects 81.6 dB. At tt the bench reads 82.40 dB at -6 dBFS, 0.8 dB more, with 2.40e-10 V2 of circuit noise against the budget's share of 2.47e-10 V2. The numpy model at tt's figures read 82.16 dB in the same run (`make loop-check`, one seed).

The spectrum of that run's tt record, drawn by `bin/sweda spectrum` (what `make loop-plot` runs) over its 127 half-overlapping records, shows the tone in bins 3 to 7 and the second-order shaping of the noise, 40 dB a decade up to about 400 kHz.

![Spectrum of the peak run at tt](loop_spectrum.png)

## Idle tones

The `idle` bench runs the loop with the corner's figures at a DC input of VREF/512 and no tone. A DC input x (in VREF) gives the second-order loop a limit cycle near x fs, so 1/512 puts it at 5 kHz, bin 8 of the band, where the shaped noise lies 5 to 8 dB under its level at the band edge. A tone there stands clear of the noise. With `dither = 1` a white trnoise of VREF/16 rms is added at the comparator, where the loop shapes it as it shapes the quantization noise. The bench runs 32 records and prints `tone_dbfs`, the largest bin from 2 to 16 against a full-scale sine on one bin ((N/4)^2 for the periodic Hann window), and `tone_bin`.

The figure is the largest bin, tone or noise. Near the band edge the shaped noise alone reads about -93 to -95 dBFS in one bin, so a figure there is the noise floor, not a tone.

In the CI run of main ffedabd, the idle bench read -95.46 dBFS at tt with no dither, in bin 8 (the limit cycle), and -92.90 dBFS with dither, in bin 16 (the band edge). Both meet the -90 dBFS stretch rows at this input only. At VREF/256, where the limit cycle falls at the band edge, the tone lies over -90 dBFS with and without dither. In the run of main fb713d5 the figures were -93.68 and -91.01 dBFS, both in bin 16, and in the run of main 585ca56 -94.64 dBFS (bin 8) and -91.73 dBFS (bin 16). The dither takes the bin-8 tone down by 4 to 5 dB, but the shaped dither raises the band edge, so the largest bin moves there and reads higher. The circuit noise alone, 0.17 mV rms per sample at tt, already breaks up most of the tone.

## Numpy check

`tests/check/loop.py` reads a bench's record and fails on a missing, short or garbled file:

- it recomputes the SNDR or the largest tone from the bits, in records that start every `hop` points as the bench read them, which must agree with the bench within 0.5 dB;
- it measures the in-band power of the injected noise, which must lie within 20% of `noise_v2` (its kT/C and white shares taken from bin 1.5, as the bins are counted);
- with `--model`, it runs its own discrete-time loop with the record's figures and numpy's own noise, whose SNDR must agree with the bench's within 1.5 dB. `make loop-check` runs it at tt;
- with `--scatter`, it runs that loop over 24 seeds at the record's level, records and hop and prints their mean and sigma (`mean_db`, `sigma_db`);
- with `--levels -7,-6.5,...`, it does the same at each level given.

    make loop-check     # every record of the last sign-off run, and the model at tt
    make loop-repeat    # REPEAT runs of the loop bench at CORNER, JOBS at a time, against the model's scatter
    make loop-plot      # doc/loop_spectrum.png from the sign-off run's tt record

`make test` runs `loop-check` after the sign-off run. `make loop-repeat REPEAT=10 CORNER=sf_hot JOBS=4` runs the bench ten times at sf_hot into `build/loop-repeat/VARIANT/CORNER/run-N`, runs `--scatter` on the first run's record, and `bin/sweda repeat` prints each run's `sndr_db`, level and `noise_v2`, and their mean, spread and sigma. It prints a miss when `sndr_db` scatters with a sigma over 0.3 dB, when a run lies more than 1 dB under the mean, when `noise_v2` spreads over 0.1%, or when the sigma lies outside 1/1.5 to 1.5 times the model's. A run that fails or prints no figure fails the target. It stays out of `make test`, because ten runs at one corner take about 12 CPU-minutes.

In the CI run of main ffedabd, the check read every corner's SNDR and both idle tones from the bits to within 0.001 dB, and the injected noise from bin 1.5 to 10 kHz lay from 4.0% under (sf_hot) to 2.6% over (sf_cold) the value from `noise_v2`. At tt the numpy model read 82.16 dB against the bench's 82.40 dB, within the 1.5 dB bar. The ten-run tables above were run with `make loop-repeat`; at tt the runs' sigma was 1.01 times the model's and at sf_hot 0.95 times.

## Tests

`tests/loop.test` holds:

- the kT/C check at ratios 0.899 and 1.101 (fail) and 0.901 and 1.099 (pass), a 1 kOhm, 1 pF, 1 kOhm network in ngspice (64.4 uV, so 4kT/C1 over both phases and sides), the same network at 2 pF against 1 pF (fails), and a `.noise` run that printed nothing (fails);
- the leak, fold, noise sum, white floor, band power and settling residual against hand values;
- the pick of the peak level with unequal readings in both orders (the higher level winning, then the lower one) and a tie, a reading over 31 records that is refused in either order while 32 are taken, and the candidates against the budget's plateau;
- a level whose first eight records (the ideal loop's) read over 3 dB higher than all 32 together (the slow loop's 24 after them), which the estimate takes at its 32-record reading;
- the spectrum of whole records against the budget's, for odd and even record counts, half-overlapping records against the mean of five records' spectra, and a hop that does not divide the record, is 0, passes the record or is not a number (fails);
- the repeat statistics against hand values, a sigma of 0.303 dB (miss, in both orders) and 0.297 dB (met), a run 1.01 dB under the mean (miss, first and last) and 0.99 dB (met), a `noise_v2` spread of 0.101% (miss, in both orders) and 0.099% (met), a sigma 1.51 times and 1/1.51 of the model's (miss) and 1.49 and 1/1.49 (met), and two runs, a missing figure or a garbled model sigma (fail);
- the deck's registers: eight B sources when phase 1 settles, eleven with the kick when it does not;
- an ideal loop (gain 1e6, no noise, settled, unclipped) in the bench's deck, which must read the budget's 83.5 dB at -7 dBFS within 0.5 dB;
- a loop that slews at 2 V/us and settles to 1% in phase 1, which must lose SNDR and agree with the numpy model;
- the numpy check on the ideal record, on one read in half-overlapping records, and on a missing, a short and a garbled one and one whose hop does not divide the record; `--scatter` on the ideal record (a sigma of 0 over 24 seeds, since it has no noise) and on a missing one; `--levels` at two levels, and at a garbled level or one at full scale (fail);
- two deliberate test bugs in `tests/cases/loop/`, each a patch applied to a copy: a symmetric Hann window, which the check's reading of the bits rejects, and a second integrator that samples the first one's new state, which the numpy model rejects.

## Run times

Both methods were timed at tt on the own extraction, each pinned to one core of an otherwise idle machine, from the file times of their run folders (without the 2 to 3 s that `signoff sim` spends before the bench):

| step | old method, main ad7cd29 | new method, main ffedabd |
|---|---|---|
| the OTA in its phases: sampling network, clocked common mode, load, loop gains, slew, swing, `.noise` | 29.9 s | 33.0 s |
| loop decks | 42.6 s: 12.3 s for three levels of eight records, 9.8 s for two, 20.5 s for one level of 32 | 32.0 s for one level of 64 records |
| bitstreams, spectra and record | 2.3 s | 4.4 s |
| the bench | 74.9 s | 69.4 s |

The new deck holds five registers a loop where the old one held eight: the second integrator samples the held u1 when phase 1 settles, the input of cycle n is written into u1's update, and the previous bit is kept only for the kick. Its phase-2 window is wider and its maximum step 0.95T rather than 0.45T, so ngspice takes 4.3 time points a cycle rather than 5.0. In a comparison run from scratch decks at tt's figures, with the white noise cut to 1 pV rms and no flicker noise, the old and the new deck gave the same bits at two levels over eight records, both for the settled loop and for one that does not settle in either phase. The spectra put two records into one complex transform, which took the 127 records' spectra from 6.6 s to 2.3 s. The OTA steps' 3.1 s difference between the two runs was not traced; they run the same code.

In the two-core clean-clone CI runs, where the sign-off runs two benches at a time on the two cores, the `loop` bench took per corner, from its run folder's file times:

| corner | old method, main ad7cd29 | new method, main ffedabd (OTA steps, loop deck) |
|---|---|---|
| tt | 89.7 s | 74.7 s (39.9 s, 30.9 s) |
| ss_hot | 91.0 s | 71.6 s (34.2 s, 33.1 s) |
| ss_cold | 98.2 s | 67.7 s (29.0 s, 34.5 s) |
| ff_hot | 94.0 s | 65.2 s (28.8 s, 32.3 s) |
| ff_cold | 96.3 s | 70.6 s (35.4 s, 31.0 s) |
| sf_hot | 91.3 s | 74.6 s (35.5 s, 35.0 s) |
| sf_cold | 89.3 s | 72.1 s (31.7 s, 36.3 s) |
| fs_hot | 89.2 s | 72.0 s (32.9 s, 33.9 s) |
| fs_cold | 86.4 s | 72.1 s (35.0 s, 32.3 s) |

The run of ad7cd29 had `make rc-compare` beside it on the other cores, so its times are a little longer for that reason too.

The `idle` bench, on the same deck, took 56.9 s at tt with dither against 63.4 s on main ad7cd29, both as `signoff sim` wall time pinned to one core while a two-core CI run used two others. The sign-off runs the `loop` bench at nine corners and the `idle` bench twice at tt. On main fb713d5, on the full RC netlist with other runs beside it, the `loop` bench took 99 s. On main 585ca56 it took 142 s, with a 2 ns step in the slew stage and the swing bracket cut in twelve.
