# Behavioural loop

The behavioural loop holds the extracted OTA to the specification's SNDR row. It is the Boser-Wooley second-order 1-bit modulator of the plan: fs 2.56 MHz, a 10 kHz band (OSR 128), integrator gains 1/2 and 1/2 from C1 = 1 pF and C2 = 2 pF, and a full scale of plus or minus VREF, 1.05 V differential, which `make budget` derives from the OTA's swing. At each corner the `loop` bench first measures the extracted OTA as each integrator uses it, then runs the loop in ngspice with those figures and with noise sources sized from `.noise` runs. The `idle` bench runs the same loop at a small DC input, with and without dither.

Both benches are command benches of `signoff/ota.toml`. You can run one corner while you work:

    signoff sim signoff/ota.toml loop --corner tt
    signoff sim signoff/ota.toml idle --corner tt --at dither=1

## What the bench measures

| step | deck | gives |
|---|---|---|
| sampling network | kit transmission gates (nfet 6 um, pfet 12 um, L 0.5 um) at their signal levels, kit MIM capacitors of C1's drawn size (22.2 x 22.2 um) and of C2 (two of them) | C1, C2, the on-resistances, the kT/C noise |
| clocked common mode | the `ac` bench's transient, 64 cycles | the output common mode the CMFB settles to |
| switched load | the `ac` bench's AC run | 1/(fs Cs) on each output |
| loop gain, phase 1 and phase 2 | open loop with the phase's load on each output and that phase's CMFB switches closed, times the feedback factor | DC gain, crossover, phase margin |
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
| 1 | nT, where the white noise source puts a breakpoint | the held states, the comparator's bit y = sign(u2 + dither), the input sample with its noise, and the second integrator's sample of u1 |
| 2 | any point from (n + 1/4)T to (n + 3/4)T, which the 0.45T maximum step guarantees | u1, u2 and the previous bit |

Each register closes its phase with a closed form:

- Leakage: each integrator moves to u' = p u + g (v - y VREF), where p and g follow from the measured DC gain A with the summing node held at -u/A (`::sweda::loop::leak`).
- Settling and slew: the step from u to u' slews at the measured rate, then settles with tau = 1/(2 pi f_c) for the phase's 190.3 ns (half a period less the 5 ns non-overlap). The residual is lost.
- Phase 1 kick: the next integrator's C1 swings from the previous reference to u1, so u1 is sampled with the residual of that kick, settled with the phase-1 crossover.
- Clipping: each state is held within half the measured swing.

When the residual of the largest step that the clip allows stays under 1e-12 V, the deck leaves it out. That is the case at all nine corners (tau2 is 2.5 to 3.6 ns against 190 ns of settling), and it spares the deck that expression at every time point.

The white trnoise source carries the kT/C and the folded white floor, with an rms per sample of sqrt((kT/C + white) OSR). The 1/f trnoise source has `NAMP` set so that its power from 937.5 Hz to 10 kHz is the flicker share: its density is NAMP^2/(pi f), which was checked in ngspice over 30 records from 1.25 to 640 kHz. `trnoise` does not repeat from run to run, whatever the seed.

## SNDR

Each record is a coherent 4096-point run of the bitstream after 1024 cycles of start-up, with the tone on bin 5 (3.125 kHz). The periodic Hann window is applied to each record, and the power spectra of the records are averaged. The signal takes bins 3 to 7, and the noise every other bin from 2 to 16 (10 kHz).

The amplitude sweep has five levels, eight records each, and stops at -5 dBFS, the ideal loop's plateau edge, where the budget sets VREF and the OTA's swing. The coarse levels are -11, -8 and -5 dBFS, side by side in one deck with the same noise. The two fine levels lie 1.5 dB either side of the best coarse level, or 1.5 and 0.75 dB under it when that level is -5 dBFS. The level with the highest reading is run again over 32 records, and its SNDR is `sndr_db`. One level on eight records reads within about 0.7 dB, so the pick is noisy, and the 32 records take out the upward bias of picking the highest of five readings.

The first runs swept -10, -7 and -4 dBFS. Past the plateau edge the loop nears overload: in the two clean-clone CI runs of main 585ca56 and a `signoff sim` before them, -4 dBFS read up to 83.1 dB on eight records but 80.35 dB (tt) and 80.66 dB (sf_hot) on 32, so whenever it won the sweep by chance, the row was met by only 0.35 to 0.66 dB. A least-squares parabola through the five readings was also tried on main 585ca56, and it picked -4 dBFS at tt in the same way.

| figure | meaning |
|---|---|
| `sndr_db` | SNDR of the chosen level over 32 records |
| `peak_dbfs` | the chosen level |
| `records` | 32 |
| `ktc_ratio` | the kT/C noise over 4kT/C1 |
| `noise_v2` | in-band circuit noise, V2, the sum of `ktc_band_v2`, `white_band_v2` and `flicker_band_v2` |
| `white_nv` | the OTA's white floor, nV/rtHz |
| `gain_db`, `ugf1_mhz`, `pm1_deg`, `ugf2_mhz`, `pm2_deg` | DC gain, and the loop's crossover and phase margin in each phase |
| `slew_vus`, `swing_vpp` | the stage's slew rate and the swing at the clocked common mode |
| `c1_pf`, `c2_pf`, `ron_left1_ohm`, `ron_left2_ohm`, `ron_right_ohm` | the sampling network |

The bench writes `loop_record.txt` into its run folder: the loop figures, the sweep, the chosen level's bitstream and the noise it injected, cycle by cycle.

The figures below come from the `signoff run` inside a clean-clone `.ci/run` of main fb713d5 on cores 2 to 7, on the RC extraction. The SNDR row (at least 80 dB) is met at every corner, worst at sf_cold (81.69 dB) and tt (81.71 dB).

| corner | sndr_db | level (dBFS) | noise_v2 (1e-10 V2) | ktc_ratio | gain (dB) | phase 2 crossover (MHz) | phase 2 margin (deg) | phase 1 crossover (MHz) | phase 1 margin (deg) | slew (V/us) | swing (Vpp) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 81.71 | -5 | 2.397 | 0.9994 | 67.75 | 54.0 | 79.4 | 58.6 | 77.4 | 64.8 | 3.526 |
| ss_hot | 82.68 | -5.75 | 2.448 | 0.9994 | 66.11 | 44.2 | 80.8 | 48.2 | 78.6 | 58.9 | 3.167 |
| ss_cold | 82.94 | -6.5 | 1.953 | 0.9994 | 67.53 | 52.1 | 80.7 | 56.6 | 78.4 | 59.2 | 3.678 |
| ff_hot | 82.49 | -6.5 | 3.094 | 0.9994 | 67.58 | 54.4 | 78.2 | 58.8 | 76.3 | 71.3 | 3.260 |
| ff_cold | 82.65 | -5 | 2.462 | 0.9994 | 69.04 | 64.2 | 78.0 | 69.3 | 76.1 | 71.8 | 3.750 |
| sf_hot | 82.34 | -5.75 | 2.753 | 0.9994 | 66.82 | 48.7 | 79.6 | 52.9 | 77.6 | 64.5 | 3.195 |
| sf_cold | 81.69 | -5.75 | 2.194 | 0.9994 | 68.25 | 57.3 | 79.5 | 62.2 | 77.5 | 64.7 | 3.695 |
| fs_hot | 82.24 | -5.75 | 2.724 | 0.9994 | 66.88 | 49.1 | 79.4 | 53.4 | 77.4 | 64.8 | 3.236 |
| fs_cold | 82.23 | -6.5 | 2.169 | 0.9994 | 68.33 | 58.0 | 79.3 | 62.8 | 77.2 | 65.2 | 3.734 |

One 32-record figure scatters with a sigma of about 0.4 dB (see the numpy check below), so the corners differ by less than their scatter, and the row's margin at the worst corner is about four sigma. The kT/C ratio reads 0.9994 at every corner, so the resistor network and the hand value agree, and C1 reads 0.999 pF at tt, 1.123 pF at the high cap corner and 0.882 pF at the low one. At tt the noise splits into 1.295e-10 V2 of kT/C, 0.937e-10 V2 of folded white OTA noise (a 9.90 nV/rtHz floor) and 0.165e-10 V2 of flicker noise. The OTA's share, 1.10e-10 V2, is over the budget's `noise_v2_max` of 0.79e-10 V2, as the sizer warns. ff_hot has the highest `noise_v2` (3.09e-10 V2), from the low cap corner's kT/C and the highest white floor.

With the budget spent, `make budget` expects 81.6 dB. At tt the bench reads 81.71 dB at -5 dBFS, 0.1 dB more. The ideal loop's 83.3 dB at -5 dBFS (the budget's sweep) puts 8.2e-10 V2 of quantization noise in the band, and the circuit noise counted from bin 1.5 adds 2.2e-10 V2, which gives 82.3 dB. The numpy model at tt's figures read 82.23 dB in the same run. The gap to the budget is under 2 dB.

The spectrum of that tt run, drawn from its record by `make loop-plot` (`bin/sweda spectrum`), shows the tone in bins 3 to 7 and the second-order shaping of the noise, 40 dB a decade up to about 400 kHz.

![Spectrum of the peak run at tt](loop_spectrum.png)

## Idle tones

The `idle` bench runs the loop with the corner's figures at a DC input of VREF/512 and no tone. A DC input x (in VREF) gives the second-order loop a limit cycle near x fs, so 1/512 puts it at 5 kHz, bin 8 of the band, where the shaped noise lies 5 to 8 dB under its level at the band edge. A tone there stands clear of the noise. With `dither = 1` a white trnoise of VREF/16 rms is added at the comparator, where the loop shapes it as it shapes the quantization noise. The bench runs 32 records and prints `tone_dbfs`, the largest bin from 2 to 16 against a full-scale sine on one bin ((N/4)^2 for the periodic Hann window), and `tone_bin`.

The figure is the largest bin, tone or noise. Near the band edge the shaped noise alone reads about -93 to -95 dBFS in one bin, so a figure there is the noise floor, not a tone.

In the same run, the idle bench read -93.68 dBFS at tt with no dither and -91.01 dBFS with dither, both in bin 16, the band edge. Both meet the -90 dBFS stretch rows. In the run of main 585ca56 the figures were -94.64 dBFS (bin 8, the limit cycle) and -91.73 dBFS (bin 16). The dither takes the bin-8 tone down by 4 to 5 dB, but the shaped dither raises the band edge, so the largest bin moves there and reads higher. The circuit noise alone, 0.17 mV rms per sample at tt, already breaks up most of the tone.

## Numpy check

`tests/check/loop.py` reads a bench's record and fails on a missing, short or garbled file:

- it recomputes the SNDR or the largest tone from the bits, which must agree with the bench within 0.5 dB;
- it measures the in-band power of the injected noise, which must lie within 20% of `noise_v2` (its kT/C and white shares taken from bin 1.5, as the bins are counted);
- with `--model`, it runs its own discrete-time loop with the record's figures and numpy's own noise, whose SNDR must agree with the bench's within 1.5 dB. `make loop-check` runs it at tt.

    make loop-check     # every record of the last sign-off run, and the model at tt
    make loop-repeat    # two more runs of the loop bench at tt beside the sign-off run's
    make loop-plot      # doc/loop_spectrum.png from the sign-off run's tt record

`make test` runs `loop-check` after the sign-off run. `make loop-repeat` compares three runs: it holds the three `sndr_db` within 1 dB and the three `noise_v2` within 0.1%, and prints a spread over either bar as a miss. It stays out of `make test`, because its two runs (about 2.5 minutes on two cores) took the two-core CI of main 585ca56 to 59 min 48 s.

In the run of main fb713d5, the check read every corner's SNDR and both idle tones from the bits to within 0.001 dB, and the injected noise from bin 1.5 to 10 kHz lay from 9.0% under (fs_hot) to 6.4% over (fs_cold) the value from `noise_v2`. The estimate itself scatters by about 5%. At tt the numpy model read 82.23 dB against the bench's 81.71 dB, within the 1.5 dB bar.

Three runs of the loop bench at tt on one commit should agree within 1 dB. On main fb713d5, `make loop-repeat` in the same clone read 81.71, 82.46 and 81.95 dB, a spread of 0.75 dB, and `noise_v2` agreed within 0.009%. On main 585ca56, with the first sweep, three runs read 83.09, 81.78 and 82.11 dB, a spread of 1.31 dB. With a sigma of 0.41 dB per run, three runs of one level spread over 1 dB about one time in five, and the level that the sweep picks can also change between runs. The case stays in `tests/misses`, and `make loop-repeat` prints a spread over a bar as a miss, not a failure. A run that fails or prints no figure still fails the target.

## Tests

`tests/loop.test` holds:

- the kT/C check at ratios 0.899 and 1.101 (fail) and 0.901 and 1.099 (pass), a 1 kOhm, 1 pF, 1 kOhm network in ngspice (64.4 uV, so 4kT/C1 over both phases and sides), the same network at 2 pF against 1 pF (fails), and a `.noise` run that printed nothing (fails);
- the leak, fold, noise sum, white floor, band power and settling residual against hand values;
- the picks of the peak level and of the largest tone, with unequal values in both orders and a tie, the fine levels, and the sweep's top level against the budget's plateau edge;
- the repeat check at a spread just over and just under 1 dB and 0.1%, in both orders, and with two runs or a missing figure (fails);
- an ideal loop (gain 1e6, no noise, settled, unclipped) in the bench's deck, which must read the budget's 83.5 dB at -7 dBFS within 0.5 dB;
- a loop that slews at 2 V/us and settles to 1% in phase 1, which must lose SNDR and agree with the numpy model;
- the numpy check on the ideal record, and on a missing, a short and a garbled one;
- two deliberate test bugs in `tests/cases/loop/`, each a patch applied to a copy: a symmetric Hann window, which the check's reading of the bits rejects, and a second integrator that samples the first one's new state, which the numpy model rejects.

## Run times

At tt on main fb713d5, pinned to one core while other runs used the rest of the machine, the `loop` bench took 99 s: under 1 s for the sampling network, 22 s for the clocked common mode, 1 s for the switched load, 5 s for the two loop-gain runs, 7 s for the slew stage, 11 s for the swing walk, 3 s for the OTA's `.noise`, and 44 s for the three loop decks (12 s for three levels of eight records, 10 s for two, 22 s for one level of 32 records), with about 6 s of spectra in Tcl. The `idle` bench took 92 s for one dither setting. The sign-off runs the `loop` bench at nine corners and the `idle` bench twice at tt. On main 585ca56 the `loop` bench took 142 s, with a 2 ns step in the slew stage and the swing bracket cut in twelve.
