# SWEDA

SWEDA sizes the loop OTA of a second-order switched-capacitor delta-sigma modulator on the SKY130 thick-oxide devices (nfet_g5v0d10v5 and pfet_g5v0d10v5) at 3.3 V. From a spec dict it sizes the devices from the tables, writes the ngspice netlist of a fully differential folded-cascode OTA with a switched-capacitor CMFB, draws the layout in Magic and hands the block to `signoff`, which runs DRC, LVS and extraction and holds the extracted block to the specification at every corner.

The OTA in this release is the c2p variant (2 pF per side). Its spec dict is `specs/ota_c2p.tcl`, and `make size` turns it into `build/ota/c2p/sizes.tcl`, the netlist and `predicted.csv`, the figures the sizer predicts at each corner. `doc/sizer.md` is the sizer's user guide. The hand calculation of the first cut, which the sizer replaced, stays in `doc/hand_sizing.md` for comparison.

The device tables give gm/ID data of both devices at the five process corners, swept by ngspice, for the sizer. `doc/tables.md` is their user guide.

The loop budget simulates the ideal second-order modulator and turns its specification into limits on the OTA (gain, UGF, slew rate, swing, switch on-resistance and noise), which it writes for the sizer. `doc/budget.rst` is its user guide.

The behavioural loop measures the extracted OTA in each integrator phase at every corner, sizes its noise sources from `.noise` runs, and runs the modulator in ngspice for the SNDR row and the idle tones. `doc/loop.md` is its user guide.

The modulator's own cells are a transmission gate, a StrongARM comparator and an XSPICE cell that makes the two-phase clock and latches the comparator's decision, each held to its rows at the five modulator corners by `signoff/modulator.toml`. The modulator top, `cells/sweda_dsm.spice`, wires them with two c2p OTAs and the kit's MIM capacitors into the whole Boser-Wooley loop at transistor level, and its `density` bench holds it to the locked density row at the same corners. `doc/modulator.md` is their user guide.

The decimator, `rtl/sweda_sinc3.v`, is a sinc3 filter in Verilog that decimates the modulator's bit stream by 128 into 22-bit words. It is held word for word to a numpy model in an Icarus testbench and in ngspice through d_cosim with Verilator. `doc/decimator.md` is its user guide.

## Tools you need

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows over corners |
| Tcl 8.6 | the flow, the benches and the unit tests (tcltest) |
| tcllib | FFT of the loop budget (`math::fourier`), command-line options (`cmdline`) |
| Python 3 with numpy | the independent checker in `tests/check/`, and nothing else |
| patch | applies the deliberate test bugs of the unit tests to copies |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the decimator's stand-alone testbench |
| Verilator 5 with g++ | the decimator in ngspice: `ngspice vlnggen` builds it for d_cosim |
| ngspice 45 | every simulation |
| gnuplot | the charts of the device tables and the loop's spectrum |
| Magic 8.3 | the layout script |
| netgen, KLayout | called by `signoff` |
| the sky130A PDK under `$PDK_ROOT` | models, Magic device generators, DRC rules |

`.ci/run` installs Tcl, tcllib, make, gnuplot (gnuplot-nox), numpy (python3-numpy), patch and g++ from Debian's packages where they are missing, and stops with a message if one of the other tools is not on the PATH. The checker runs under `$PYTHON_EXE` when that Python has numpy, and under Debian's `/usr/bin/python3` otherwise.

## Set-up commands

    make          # netlist and layout of the c2p OTA under build/ota/c2p/
    make tables   # device tables under build/tables/
    make budget   # the loop budget, printed, and build/budget/ota_limits.tcl
    make size     # sizes, netlist and predictions under build/ota/c2p/
    make report   # build/ota/c2p/report.md, predicted beside simulated, after a sign-off run
    make mc       # the offset bench over 200 mismatch samples at tt, with mean, sigma and worst sample
    make modulator  # the c2p OTA's layout, then signoff run signoff/modulator.toml
    make decimator  # the sinc3 decimator in Icarus and through d_cosim, each word against the numpy model
    make test     # tables, charts, budget, sizes, layout, unit tests, the layout check, the decimator, a whole
                  # signoff run of the OTA, the loop's numpy check, the modulator's signoff run, the density's
                  # numpy check, then the open items

`make test` fails when either `signoff run` fails. It prints `signoff/pending`, `tests/misses` and the sign-off verdicts at the end, with every failed item that no pending row holds open.

Only a last line of `SIGNOFF PASS` from `signoff run` means the block is signed off. `SIGNOFF OPEN` means that everything that failed is still listed in `signoff/pending`, so the run passes CI but the block is not signed off.

## Make targets

| target | does |
|---|---|
| `make tables` | sweeps both devices at tt, ss, ff, sf and fs and writes `build/tables/DEVICE_CORNER.csv` |
| `make charts` | draws the charts of the tt tables into `build/charts/` |
| `make doc-charts` | copies the charts to `doc/charts/`, where the user guide shows them |
| `make slice` | writes the small tables in `tests/cases/tables/` that the unit tests read |
| `make budget` | prints the loop budget and writes `build/budget/ota_limits.tcl` and `budget.txt` |
| `make size` | runs the sizer on `specs/ota_VARIANT.tcl` and the budget's limits, and writes `sizes.tcl`, `sweda_ota_VARIANT.spice` and `predicted.csv` under `build/ota/VARIANT/` |
| `make netlist` | the same as `make size` |
| `make report` | writes `build/ota/VARIANT/report.md` from `predicted.csv` and the last `signoff run` |
| `make layout` | runs `layout/ota.tcl` in Magic and writes `sweda_ota_VARIANT.gds` and its LEF, then the own extraction `sweda_ota_VARIANT.rcx.spice`, signoff's RC netlist with the supply pieces merged (`doc/extraction.md`); and runs `layout/tgate.tcl` and `layout/comparator.tcl`, which write `build/cells/sweda_tgate.gds`, `build/cells/sweda_comparator.gds` and their LEFs |
| `make layout-check` | runs the project's own layout check, `layout/check.drc`, on that GDS and on the comparator's: guard rings, common centroid, end dummies |
| `make views` | copies the LEFs of the OTA, the transmission gate and the comparator to `views/`, where the committed hand-over views live |
| `make signoff` | `signoff run signoff/ota.toml -D variant=VARIANT` |
| `make modulator` | builds the c2p OTA's netlist and layout, then `signoff run signoff/modulator.toml -v`: the transmission gate, comparator, clock and density benches at the five modulator corners, the comparator's offset over 40 mismatch samples, and the modulator's faults |
| `make density-check` | `tests/check/density.py`: the ideal loop's count table of the review's DR-10, then each corner's density record of the last modulator sign-off against a linear numpy loop with that corner's figures from the last c2p sign-off's `loop` record; a record that its own bits do not bear out fails, a delta outside the model's band is printed as a miss (`tests/misses`) |
| `make study-phases` | the integrator-phase study at tt on the netlist of the last modulator sign-off's density run: each OTA's loop gain in each phase by double injection, and each OTA's settling in each phase over 32 cycles of the whole modulator, into `build/study/phases/`; not part of `make test` |
| `make density-extracted` | the density bench at the five corners with both OTAs as their C-only extraction from the last modulator sign-off, `JOBS` at a time, into `build/study/density_extracted/`; not part of `make test` |
| `make rc-compare` | the specification rows at nine corners on the own extraction, on signoff's full RC netlist and on its C-only netlist, into `build/rc-compare/VARIANT/`, and `compare.md`, each figure against the full RC one; not part of `make test` |
| `make cut-compare` | the spec rows at nine corners of two commits on this tree's layout and own extraction, both with transient reltol 1e-5, into `build/cut-compare/VARIANT/`: `BEFORE=COMMIT` is run from a copy of its files, `AFTER` likewise, or this tree unless given; then `compare.md`, each figure's change against its bar (0.1 dB for a figure in dB, 0.5% for any other, and 0.82 dB, the ten-run spread of `make loop-repeat`, for the SNDR), with a miss printed for each figure over its bar; not part of `make test` |
| `make mc` | `signoff sim signoff/ota.toml offset --samples 200` on the extracted block at tt, into `build/signoff/ota-VARIANT.mc/`, then `bin/sweda mc`, which prints the mean, the sigma (n - 1) and the sample farthest from zero; `MC_SAMPLES=N` changes the count |
| `make loop-check` | `tests/check/loop.py` on every loop and idle record of the last `signoff run`, with its own loop model at tt |
| `make loop-repeat` | `REPEAT` runs (10 unless given) of the `loop` bench at `CORNER` (tt unless given), `JOBS` at a time (2 unless given), into `build/loop-repeat/VARIANT/CORNER/run-N`; the numpy loop's scatter over 24 seeds at the first run's figures (`tests/check/loop.py --scatter`); then `bin/sweda repeat`, which prints each run's `sndr_db`, level and `noise_v2` with their mean, spread and sigma, and prints a miss when the sigma of `sndr_db` is over 0.3 dB, a run lies more than 1 dB under the mean, `noise_v2` spreads over 0.1%, or the sigma lies outside 1/1.5 to 1.5 times the model's; it is not part of `make test`, because ten runs at one corner take about 12 CPU-minutes |
| `make loop-plot` | draws `doc/loop_spectrum.png` from the last `signoff run`'s tt record with `bin/sweda spectrum` |
| `make decimator` | `make decimator-exact` and `make decimator-cosim`, then the testbench on the loop's own 4,352 bits at tt, their words against the numpy model, and the SNDR of the bit stream and of the words over the same record, each recomputed by `tests/check/sinc3.py sndr` |
| `make decimator-exact` | builds the Icarus testbench `tests/rtl/sweda_sinc3_tb.v` with the decimator, runs it on `tests/cases/decimator/vector.bits` and compares its 32 words with `tests/check/sinc3.py` |
| `make decimator-cosim` | `bin/sweda cosim`: builds the decimator with `ngspice vlnggen`, runs it in ngspice through d_cosim on the same bits with a 2.56 MHz clock, reads its words from the VCD and compares them with the numpy model |
| `make decimator-bits` | one run of the `loop` bench at tt, then `bin/sweda bitstream`, which writes the committed `loop_tt.bits` and `vector.bits` in `tests/cases/decimator/`; not part of `make test` |
| `make decimator-study` | the SNDR of the bit stream and of the words over all 64 records of a loop record (`STUDY_RECORD`, the run of `make decimator-bits` unless given), recomputed by the numpy check beside a linear model's prediction; not part of `make test` |
| `make verdicts` | prints the sign-off verdicts of the last `make test` and every failed item that no pending row holds open |
| `make unit` | the tcltest files under `tests/`, as many files at once as `nproc` allows |

`VARIANT` defaults to `c2p`.

## Sign-off configuration

`signoff/ota.toml` includes the locked limits in `signoff/ota.limits.toml`, which are copied from the project's lock and are never edited. To check that the copies still match, run `signoff lock`. The configuration adds the benches and two rows of the project's own.

| bench | prints | how |
|---|---|---|
| `ac` | gain_db, ugf_mhz, pm_deg | open loop, CL per side from the spec dict, phase-2 switches closed, a continuous-time CMFB reaching the CMFB port through 1 MH for the DC point only, and a resistor 1/(fs Cs) from each output to VCM for the clocked switched capacitor |
| `supply` | current_ua | clocked at 2.56 MHz, average over 32 cycles, IBIAS drawn from VDD |
| `cmfb` | cm_error_mv, cm_settle_cycles, cm_settle_crossing_cycles | clocked, the settled output common mode against VCM, then a 100 mV step on VCM; the settling in whole cycles and, interpolated between the samples, in fractional ones |
| `predict` | gm_err_pct, ugf_err_pct, vgs_err_mv | the sizer's predictions at the corner against the extracted block: the transconductance into outputs held at VCM at 1 kHz, the open-loop UGF, and the gate voltages of the IBIAS, VBP, CMFB, VCN and VCP nets at the DC point, the ideal CMFB holding VCM |
| `swing` | swing_vpp | open loop with the `ac` bench's load and clocked common mode; twice the largest differential output Vd at which the incremental gain is still 60 dB or more, the worse of +Vd and -Vd |
| `slew` | slew_vus | the first integrator's stage: 1 pF from each input plate to a summing node, 2 pF from each output back to the opposite summing node, CL per side, the CMFB clocked; the input plates step by 4.4 V differential, 1 ns after phase 2 closes, so the output steps from -1.1 V to +1.1 V and back; the differential output's 20% to 80% rate, the slower of the rising and the falling edge |
| `offset` | offset_mv | one mismatch sample: the DC point with a controlled source that sets the input difference to -1000 times the output difference, so the input that nulls the output is minus the offset; the ideal CMFB holds VCM |
| `startup` | startup_bias_err_pct, startup_cm_err_mv | VDD and IBIAS ramped from zero in 1 us and in ten time constants of the CMFB (17.6 us for c2p) with the clocks running, each ramp followed by 64 clock cycles, every node starting at 0 V (`uic`, no hint); the tail current at the end against the DC point, and the clocked output common mode against VCM, the worse of the two ramps |
| `loop` | sndr_db, peak_dbfs, records, segments, candidates, ktc_ratio, noise_v2 | the OTA measured in each integrator phase (loop gain, slew, swing at the clocked common mode, `.noise`), the kT/C of the sampling network against 4kT/C1, and the sampled-data Boser-Wooley loop in ngspice with trnoise sources; the SNDR at a fixed plateau level, -6 dBFS, 1 dB under the budget's plateau edge, over 64 records read in 127 half-overlapping ones (`doc/loop.md`) |
| `idle` | tone_dbfs | the same loop at a DC input of VREF/512, with no dither or with VREF/16 rms at the comparator, as the row's `dither` selects; the largest in-band bin over 32 records against full scale |

The `ac` bench first runs the clocked CMFB to its settled output common mode and holds the ideal CMFB to that level, not to VCM, so the operating point is the one the block really has. It measures the switched capacitance on each output at the same corner from the VCM current in phase 1, less that in phase 2. The clocked run, the load and the open loop are one ngspice deck, because reading the extracted block takes about 0.85 s of every run. The `swing` bench and the `loop` bench's phases use the same deck.

The `swing` bench sets Vd through the input difference VID, which it steps on the two input sources with the block in open loop. At each VID one AC run at 10 Hz, under the dominant pole, gives the incremental gain around the DC point, and the same run gives that point's Vd and IBIAS: a probe source multiplies each by a source that is 0 V at DC and 1 V in AC, so its AC value is the DC value. The first walk steps VID by 0.25 mV from -1.25 mV to +1.25 mV, which moves Vd by about 0.6 V a step near the centre at tt; the gain misses 60 dB near 1 mV at every corner. A polarity whose walk has not yet missed 60 dB is extended by five more steps, three times at most. The walk stays short because DC points far past the edge, with the outputs near the rails, failed to converge at fs_hot and ff_hot when it reached 2 mV. Walking out from zero on each polarity, the bench takes the last point that holds 60 dB and the first that misses it. It then cuts that bracket of VID in twelve and walks again, until the bracket spans at most 25 mV of Vd, so the swing is known within 0.05 Vpp. One cut was enough at every corner of `signoff sim signoff/ota.toml swing` on the RC extraction, where the last bracket spans 20.2 to 21.6 mV of Vd. The edge is the amplitude where the gain in dB, interpolated between the bracket's two points, crosses 60 dB. An edge that is not reached after three extensions fails the bench.

The `slew` bench holds the summing nodes at the input common mode through ideal switches until 1 ns, with the ideal CMFB, and the clocked CMFB takes over from there. The steps come at cycles 6 and 8, after a first step from zero to -1.1 V at cycle 4. Each edge is measured between its step and the end of that phase 2 (172 ns later), and a step of less than 2 V fails the bench. The input plates are driven by plain sources, because a behavioural source behind the 1 pF input capacitor stalled the RC netlist at its first time step.

Every ngspice run of a bench writes its standard output to `NAME.out` and its standard error to `NAME.err` in the run folder. The figures are read from the standard output only. When both streams shared one file, a note on standard error about gmin stepping cut into a printed line at four corners of the `swing` bench, and the figure on it was lost.

Every bench also reads the IBIAS voltage and fails when it lies under 0.7 V, because a DC point with a starved bias leaves the block dead and its figures would read as a low current or a quiet output.

The benches other than `startup` give the DC point a hint, `.nodeset v(ibias)=1.0`. The hint is allowed because the `startup` bench shows that the block starts on its own at every corner. Every deck that holds the block also sets `rshunt=1e12`, a 1 TOhm resistor from each node to ground, because the RC netlist holds nodes that only capacitors reach. In a clean-clone CI run of main f0a23f9, with an extraction whose wiring pieces were named and ordered differently from the run before, the switched-capacitor load deck of `ac` and `swing` at fs_cold found no DC point: Newton's method, gmin stepping, source stepping and the transient start each failed. A hint that started both outputs at the common-mode target mended fs_cold, but at fs_hot it sent the same deck to the transient start, which found a second point and moved the phase-2 capacitance by 0.4%, so the hint was not kept. With `rshunt`, both decks converge at once, with no hint on the outputs, and the fs_hot deck gives the capacitance of the point that Newton's method finds there without the hint. The resistors draw at most 3.3 pA from each node.

In the `startup` bench the references VCM and the input common mode are fixed fractions of the ramped VDD, and every clock phase swings from 0 to the ramped VDD, as on the chip, so that no pin is driven above the supply. The tail current is read from the tail devices, which the bench finds in the netlist by their gate (VBP) and channel (TAIL to VDD), because extraction renumbers them.

Without the hint, ngspice's Sparse solver found a starved DC point at ss_cold on the C-only extraction (IBIAS at 0.1 mV), at the first point of a clocked bench, where both phases are open and the ideal CMFB is still connected. That point holds the CMFB port at -23.7 V, which only the bench's unbounded ideal CMFB can drive. With the ideal CMFB kept connected, a 10 us transient from that point stays starved. Released to the clocked CMFB, as every clocked bench does at 1 ns, the block recovers to IBIAS = 1.2464 V within 10 us. The starved point is therefore a second DC solution of the bench, not of the block.

The cell is signed off on the project's own extraction (`extracted` in `signoff/ota.toml`): signoff's RC netlist with the VDD and VSS pieces merged, which keeps the wiring resistance of every signal net, 1,376 resistors of the full netlist's 7,157. `doc/extraction.md` says how it is made and checked, and compares its figures with the full RC and the C-only netlist. The DC and AC analyses use the KLU solver (`.options klu`), which took a third of Sparse's time on the full RC netlist, because Sparse found no DC point for one offset sample on the own extraction (`doc/extraction.md`). The transients also run on KLU, about 1.7 times faster than Sparse on the own extraction, but each is stopped at three times the time points of a clean run (82 to 83 a clock cycle at a 10 ns maximum step) and then runs again on Sparse, which its log says (`KLU stopped at N time points`), because KLU once took 6,767 time points where Sparse took about 1,260. The slew stage of the `slew` and `loop` benches, where KLU stalled at ff_hot and ff_cold on one own extraction, runs on Sparse from the start. At the default `reltol` of 1e-3 the operating point of the RC netlist stopped 1.25 mV off on TAIL, with either solver, and the UGF at tt read 40.95 or 40.39 MHz depending on the path that Newton's method took. The operating points and AC runs therefore use `reltol=1e-4`, which agrees with 1e-5, and the transients keep 1e-3, which the tighter value made 60% slower for 0.2 mV on the settled common mode. The same change moved the schematic's UGF at tt from 42.48 to 41.94 MHz. Every clocked transient has a 10 ns maximum step, because the pulse corners set breakpoints at every clock edge. The clocked common mode of `ac`, `swing` and `loop` settles for as long as it takes, 96 cycles at most: the run pauses at 32 cycles and every 4 after, and ends at the first pause where the last two 16-cycle means agree within 0.5 mV, the same check that then judges its data. In the two-core CI of main 09c2850 the clean block stopped at 44 cycles at every corner and the `tail_half` copy, whose clocked level lies 190 mV under VCM, at 52 to 56. `supply` averages cycles 16 to 48, and `cmfb` steps VCM at cycle 64 and ends at 128: a block at both own rows' limits, 30 mV from VCM and 32 cycles to 1%, passes the settled check 54 cycles after the release and 62 after the step, by the hand calculation in `benches/cmfb.tcl`. `doc/ci_two_cores.md` gives what each cut saved.

`signoff/modulator.toml` includes the locked `signoff/modulator.limits.toml`, holds the modulator's cells to the project's own rows with three benches, `tgate`, `comparator` and `clock`, and the modulator top to the locked density row with the `density` bench. The top has no layout yet, so signoff runs it on its schematic with the OTAs as their schematics too. `doc/modulator.md` describes them, with the rows, their limits and their figures per corner.

The project's own rows of the OTA are `cm_error` (at most 30 mV), `cm_settle` (at most 32 cycles, half the 64 start-up cycles of the modulator's density bench), `startup_bias` (at most 2%), `startup_cm` (at most 30 mV) and `vgs_prediction` (at most 75 mV). The VGS bar was set from the clean design's worst error at the nine corners, 68.1 mV at ss_hot on the VCN net (`signoff sim signoff/ota.toml predict` on the C-only extraction), with 10% over it. On the RC extraction the same error is 72.0 mV (`signoff run signoff/ota.toml` on main 6c662a3).

## Layout

`layout/ota.tcl` draws the block with the kit's Magic device generators from the same sizes and topology as the netlist. The block has three rows. The NMOS cascodes and the interdigitated fold sinks face up from the bottom. The middle row holds the PMOS cascodes in their own wells, the CMFB cluster, and the common-centroid input pair in its own n-well with an n-tap guard ring on TAIL inside a p-tap ring. The PMOS sources, the tail and the PMOS bias face down from the top. The CMFB cluster keeps the switched-capacitor plates inside itself, because every femtofarad on a left plate is switched onto an output each cycle. Metal 1 and metal 3 run horizontally, metal 2 and metal 4 vertically, and every port is labelled on metal 3 in the top cell.

The drawing procs that are not the OTA's own live in the layout library, `lib/sweda/layout.tcl`: the layout rules, the 5 nm grid, boxes and vias, the kit's device and MIM cells with their terminal geometry, placement, slots and dummies, blocks in their tap rings and wells, and device pins. `layout/ota.tcl` keeps the OTA's floorplan, routing and labels and sources the library. Every layout target depends on the library, so a change to it rebuilds the GDS and the own extraction. The move left the OTA unchanged: `strmxor` found no difference between the GDS before and after, and the own extraction holds the same devices and, net by net, the same resistor count and summed resistance (main 5368c4f against the library's first commit).

## Layout check

`make layout-check` runs the project's own layout check, `layout/check.drc`, on the built GDS of the variant. The check is written in KLayout's DRC language, and you can run it on any GDS:

    klayout -b -r layout/check.drc -rd gds=build/ota/c2p/sweda_ota_c2p.gds

It extracts the transistors finger by finger, each with its W, L, gate centre and nets, which the port labels name. Then it prints one line for each property, with the figure it measured:

- `guard ring`: checks the n-tap ring around the input pair and the p-tap ring around the pair's well. For each ring it says whether the ring is closed and whether its hole holds what it guards: every gate in the pair's well for the n-tap ring, the whole well for the p-tap ring. For an open ring it gives the gap, the least growth of the ring that closes it. The ring's li or metal 1 must close as well.
- `centroid`: gives the area-weighted centre of the INP gates and of the INN gates, and how far apart they are in x and in y. Each distance must be at most 0.1 um.
- `pair rows`: gives the first and last gate of each row of the pair.
- `dummies`: covers every row of each matched group: the pair, the sinks (the fold and CMFB sinks share one row), the NMOS cascodes, the PMOS cascodes, the PMOS sources and the tail. A group's members are found by their channel nets. The fingers next to a row's outermost members must be dummies, with gate, source and drain on one net and the members' W and L. No tap may lie between a dummy and its member, so both stand in the same ring. The line gives the number of members in each row and names any end that fails.

The last line is `layout-check: PASS` or `layout-check: FAIL (...)`, and a failure exits with status 1. The check also fails on:
- a missing or unreadable GDS, or an empty cell;
- a missing layer (diff, tap, nwell, poly, licon, li, nsdm or psdm), or no labels;
- a group with no device;
- a PMOS in the pair's well that is neither an input nor a dummy, which no row can take.

`-rd groups="pair"` limits the rows it checks. The planted layouts of its tests hold only a pair.

With `-rd cell=comparator` it checks the comparator's NMOS pair instead: the p-tap ring that holds the four input gates, closed on its tap and on its li or metal 1, the centroids of the INP and INN gates within 0.1 um, and the end dummies of the pair's row. On the built comparator the ring is closed, the centroids coincide and the row has its dummies.

On the built c2p layout both rings are closed and hold the pair, the INP and INN centroids coincide (0.0000 um apart in x and in y), and seven rows are checked. The check itself takes 0.3 s, and `make layout-check` takes 2.4 s with KLayout's start.

The tests in `tests/layout_check.test` draw small pair layouts with the Magic scripts in `tests/cases/layout_check/`, one script per case, and run the check on each:
- a clean pair, which passes;
- a ring cut by a 0.01 um gap;
- an INP centroid 0.105 um off in x, and one 0.102 um off in y;
- a row without its right dummy;
- a device in the well that no row can take;
- a layout without tap;
- an empty cell.
Each of these must fail. One further case, 0.095 um off in x, must pass. For the comparator, the tests draw copies of `layout/comparator.tcl`: as it is, which passes, and with a patch of `tests/cases/layout_check/` that moves one INP half 0.3 um (0.15 um between the centroids) or erases one side of the pair's ring, each of which must fail. The tests also hold the built OTA's centroids to a hand calculation from the placement in `layout/ota.tcl`: each pair row is a dummy, four devices and a dummy, all of one shape, so both inputs centre on slot 2.5 of the row, midway between the rows.

## Faults

Each fault is a patch under `tests/faults/`, or for the decimator under `tests/cases/decimator/`, that `signoff run` applies to a copy of the project before it rebuilds what the patch touches or runs the named own check. A fault that is not caught stays in `signoff/pending` with what was seen.

| fault | planted change | must fail |
|---|---|---|
| cascode_min_l | every cascode length the sizer chose, the bias replicas too, at 0.5 um | spec:gain |
| tail_half | half the tail instances the sizer chose | spec:ugf |
| out_short_cascode | OUTP on the FOLDP track over the NMOS cascodes | lvs |
| tail_via_removed | the via site where TAIL reaches the pair's common source | lvs |
| spacing_cut | one gate bar of the VCN diode under metal 1 spacing | drc |
| guard_ring_deleted | the pair's guard ring | the layout check: `make layout-check` prints `n-tap ring missing` and `FAIL (guard ring)` |
| swap_ss_ff | ss and ff table lookups of the sizer swapped | spec:vgs_prediction |
| comparator_swapped | the comparator's input pair swapped in its schematic, which the layout follows (`signoff/modulator.toml`) | spec:comparator_sense |
| latch_cross_moved | the gate of the comparator's XM4 drawn on XN in place of XP | lvs |
| comparator_ring_deleted | the guard ring of the comparator's pair not drawn | the layout check: `FAIL (guard ring)` |
| tgate_spacing_cut | the transmission gate's pfet block moved 0.55 um into the nfet's (`signoff/modulator.toml`) | drc |
| clock_overlap | the clock's feedback delay cut from 5 to 4.2 ns, 4.9 ns between the phases (`signoff/modulator.toml`) | spec:nonoverlap |
| narrow_register | the decimator's registers 21 bits wide (`tests/cases/decimator/`, `signoff/modulator.toml`) | `make decimator-exact`: `words differ from the model` |
| comb_late | the decimator's combs sampling one clock late | `make decimator-exact` |
| comb_late_cosim | the same patch, run through d_cosim | `make decimator-cosim` |

Every fault copy that remakes the layout remakes the own extraction with it, so the `tail_half` copy is simulated with half the tail (`tests/extract.test` counts it). A copy whose layout no longer matches its schematic, as under the two LVS faults, gets no extracted netlist, and signoff's `lvs` check fails on it. The first two patches and `swap_ss_ff` change `lib/sweda/sizer.tcl`, so their build reruns the sizer. The sizer picks each worst corner over the process tables apart from the MIM corner, so the swapped lookups leave `sizes.tcl` as it was and move only the predictions.

## Run times

These times were taken once on an 8-core machine. The sign-off and CI times of main 09d7956, fb713d5 and cd915f7 were taken under `taskset` on cores 2 to 7 and on cores 0 and 1, with both runs going at once, and `doc/ci_two_cores.md` gives the two-core run stage by stage. The table times are a benchmark, not a timed test. The first run of `make tables` took 19.6 s, and the one inside a clean-clone `.ci/run` 12.3 s.

| run | time |
|---|---|
| `make tables`, five corners | 12.3 s |
| `make tables` under `taskset -c 0,1` | 34 s |
| `make budget` | 7.6 s |
| `make size` | 16 s |
| unit tests (`make unit`), 1,050 cases, under `taskset -c 2,3` | 3 min 31 s |
| `make layout`, with the own extraction | 12.8 s, of which about 10 s is `signoff extract` |
| `signoff run signoff/ota.toml`, RC extraction, with faults, on six cores | 1,089 s by the checks' own times (spec rows 627 s, faults 438 s) |
| `.ci/run` from a clean clone, on six cores | 23 min 0 s |
| `.ci/run` from a clean clone under `taskset -c 0,1` | 43 min 31 s |
| `.ci/run` from a clean clone of main fb713d5, with the `loop` and `idle` benches, on six cores | 35 min 6 s |
| `.ci/run` from a clean clone of main fb713d5 under `taskset -c 0,1` | 56 min 16 s |
| `.ci/run` from a clean clone of main cd915f7, unit tests a file per core, on six cores | 22 min 49 s |
| `.ci/run` from a clean clone of main cd915f7 under `taskset -c 0,1` | 49 min 16 s |
| `.ci/run` from a clean clone of main e0f9203 under `taskset -c 0,1` | 46 min 49 s |
| `.ci/run` from a clean clone of main 7259816, own extraction, under `taskset -c 0,1` | 33 min 50 s (spec rows 1,381 s, faults 376 s) |
| `.ci/run` from a clean clone of main ffedabd, the peak at one level over 64 records, under `taskset -c 0,1` | 34 min 20 s (spec rows 1,343 s, faults 400 s) |
| `.ci/run` from a clean clone of main 3974a62, with the modulator cells, under `taskset -c 0,1` | 33 min 55 s (c2p spec rows 1,241 s, faults 345 s; modulator sign-off 114 s) |
| `.ci/run` from a clean clone of main 7fb3c14 under `taskset -c 0,1` | 35 min 26 s (c2p spec rows 1,334 s, faults 364 s) |
| `.ci/run` from a clean clone of main 6043ae3, the sign-off cuts of `doc/ci_two_cores.md`, under `taskset -c 0,1` | 21 min 60 s (c2p spec rows 758 s, faults 161 s, 919 s in all; modulator sign-off 95 s) |
| `.ci/run` from a clean clone of main 7258877, with the density bench, under `taskset -c 0,1` | 31 min 42 s (c2p sign-off 794 s: spec rows 652 s, faults 145 s; modulator sign-off 817 s, of which density 13 min 23 s for five corners two at a time) |
| `.ci/run` from a clean clone of main f23b268, with the decimator and the drawn gate and comparator, under `taskset -c 0,1` | 39 min 51 s (c2p sign-off 985 s; modulator sign-off 1,046 s: spec 988 s, faults 58 s) |
| `density` bench at tt, schematic OTAs, in that two-core CI run | 4 min 48 s (Sparse, 166,063 time points) |
| `density` bench at tt with the OTAs' C-only extraction (`make density-extracted JOBS=5` on main 7258877, five corners at once beside a two-core CI run) | 10 min 11 s |
| `make study-phases` at tt (main eaddfd6, beside a two-core CI run) | 4 min 20 s |
| spec rows of main 7259816 on the own extraction, on six cores beside a two-core CI run (`make rc-compare`) | 458 s |
| spec rows at transient reltol 1e-5 (`make cut-compare`, one side), on six cores | 1,082 to 1,178 s |

Each bench time below is one run at tt, on one core, with other runs on the other cores. The first-bench columns are the benches of main fa6f573 (Sparse, 1 ns steps, `ac` over 128 cycles, `supply` over 64). Their RC times were taken while other simulations ran on the same machine. The C-only and RC columns are the benches of the release before, with KLU throughout. The own column is main 7259816 on the own extraction, with KLU for DC and AC, Sparse for transients and the slow start-up ramp of 17.6 us, taken from the file times of the run folders of `make rc-compare`'s own run, on six cores beside a two-core CI run. The last column is the two-core clean-clone CI run of main 6043ae3 at tt, from the file times of its run folders, with the sign-off cuts: KLU transients, the clocked common mode settled in 44 cycles, one deck for it and the open loop, and `cmfb` over 128 cycles.

| bench | schematic | C only, first benches | RC, first benches | C only | RC | own | own, two-core CI of 6043ae3 |
|---|---|---|---|---|---|---|---|
| `ac` | 4.7 s | 56 s | 936 s | 12.2 s | 50 s | 28.9 s | 12 s |
| `supply` | 2.1 s | 28 s | 449 s | 4.2 s | 18 s | 11.1 s | 7 s |
| `cmfb` | 6.0 s | 61 s | 1,189 s | 13.4 s | 63 s | 46.7 s | 17 s |
| `predict` | 0.9 s | 1.9 s | 6.7 s | 1.4 s | 5.3 s | 2.2 s | 2 s |
| `startup` | 16.7 s | | | 40 s | 176 s | 67.3 s | 31 s |
| `swing` | 5.0 s | | | | 76 s | 31.3 s | 13 s |
| `slew` | 1.2 s | | | | 8.8 s | 7.6 s | 8 s |
| `offset`, one sample | 0.4 s | | | | 2.5 s | 1.0 s | 1.6 s |
| `loop` | | | | | 99 s | 74.7 s | 59 s |
| `idle`, one dither setting | | | | | 92 s | 66.5 s | 38 s |

The `swing`, `slew` and `offset` benches were timed on the RC extraction only; their C-only column was not run. `make mc` took 109 s on six cores for 200 samples. The `loop` and `idle` times are bench times at tt on main fb713d5, each pinned to one core while other runs used the rest of the machine, without the 12 to 14 s that `signoff sim` spends before the bench. The `loop` bench spent 44 s on its ngspice loop decks there, 22 s on the clocked common mode, 11 s on the swing walk and 7 s on the slew stage. Since main 3c698fa the `loop` bench reads its peak at one fixed level over 64 records. On main ffedabd it took 69.4 s at tt (32.0 s of it in the loop deck), pinned to one core of an otherwise idle machine, against 74.9 s for the old method on main ad7cd29. `idle` took 56.9 s with dither against 63.4 s, each pinned to one core while a two-core CI run used two others. `doc/loop.md` gives the loop's figures and times.

## Open items

`signoff/pending` lists every row, cell and fault that is not met yet, with its reason. A row is removed only when its item passes. `tests/misses` lists self-made test cases that fail and are kept.

## Repository

| folder | holds |
|---|---|
| `bin/` | `sweda`, the command-line entry |
| `lib/sweda/` | the Tcl library: device tables and their charts, loop budget, sizer, prediction comparison, netlist writer, bench helpers, the OTA in its integrator phases, the behavioural loop, the modulator's cells, its density bench and its phase study, mismatch statistics, the layout library, the own extraction and its comparison, the decimator's bit streams, d_cosim deck and VCD reader |
| `specs/` | spec dicts of the OTA and the modulator |
| `cells/` | the modulator's own cells in SPICE: transmission gate, comparator, clock and latch, and the modulator top |
| `rtl/` | the sinc3 decimator in Verilog |
| `layout/` | the Magic Tcl layout scripts of the OTA, the transmission gate and the comparator, the layout check in KLayout's DRC language, and the list of nets merged in the own extraction |
| `benches/` | sign-off benches, and the integrator-phase study's bench |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | device tables, loop budget, behavioural loop, modulator cells, top, density bench and phase study, hand sizing, design review table, the `make mc` record, the extraction guide, the two-core CI study |
| `tests/` | tcltest files, `check/` (the numpy checkers of the budget, of the loop, of the density bench and of the decimator), `rtl/` (the decimator's Icarus testbench), `cases/` (the table slice, budget, loop, extraction and decimator cases, test bugs and the Magic scripts of the planted pair layouts), `fixtures/` (tool output that the decimator's tests read), `misses` |
