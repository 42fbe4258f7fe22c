# Modulator cells

The modulator is built from four cells of its own beside the two c2p OTAs: the transmission gate that every switch of the integrators uses, the comparator, and one XSPICE cell that makes the two-phase clock and latches the comparator's decision. The modulator top, `cells/sweda_dsm.spice`, only wires them; it comes with the density bench in the next issue. Each cell is held to its own rows at the five modulator corners by `signoff run signoff/modulator.toml`, on its schematic, because the cells' layouts belong to the next release.

    make modulator        # the c2p OTA's netlist and layout, then signoff run signoff/modulator.toml -v

`make test` runs the same sign-off after the OTA's.

## Transmission gate

`cells/sweda_tgate.spice` is one nfet_g5v0d10v5 of 6/0.5 um and one pfet_g5v0d10v5 of 18/0.5 um in parallel. The sizes are the modulator spec dict's `switch_wn_um`, `switch_wp_um` and `switch_l_um`, which the loop bench also takes for its kT/C run, and a unit test holds the cell to them.

| port | direction | function |
|---|---|---|
| A, B | inout | the switched terminals |
| G | input | nfet gate, the switch is closed at VDD |
| GB | input | pfet gate, the switch is closed at 0 V |
| VDD, VSS | supply | the pfet and nfet bodies |

### Size from the budget

The budget's `ron_ohm_max` is 1314 Ohm. It comes from the settling of C1 through two switches in series, `2 Ron C1 = switch_share (1 - slew_share)(T/2 - t_no)/ln(1/e)`, with C1 at the high cap corner (1.12 pF). Every switch of the integrators must stay under it over the levels it sees. The widest range is that of the second integrator's sampling switch, which follows the first OTA's output over the OTA's whole swing, VCM plus or minus a quarter of the 3.0 Vpp differential swing, so 0.90 to 2.40 V. The input, reference and right-plate levels all lie inside it.

The gate's resistance does not peak at mid-supply. With both bodies on the rails, the nfet's threshold grows with its source voltage and the nfet is close to cut-off at 2.0 to 2.2 V, where the pfet alone carries the current. The pfet width therefore sets the peak. The `tgate` bench at ss, where the peak is highest, read:

| nfet / pfet, um | peak at ss_hot | level | peak at ss_cold |
|---|---|---|---|
| 6 / 12 | 1369 Ohm | 2.09 V | 1328 Ohm |
| 6 / 18 | 934 Ohm | 2.04 V | 909 Ohm |
| 6 / 24 | 852 Ohm | 1.37 V | 772 Ohm |
| 8 / 24 | 699 Ohm | 2.04 V | 681 Ohm |

The spec dict had 6/12 um, which misses the limit at both ss corners. At 6/18 um the peak is 29% under the limit at ss_hot, which leaves room for the wiring of the next release's layout. A wider pfet moves the peak to where the nfet is the weaker device (6/24 um) and adds charge, and a wider nfet adds charge on every switch, so 6/18 um was kept. The rows other than 6/18 um came from the `tgate` bench run on copies of the cell. The bench sweeps the closed gate in 5 mV steps from 0.3 V to VDD - 0.3 V with 1 mV across it.

At each rail only one device conducts, and there the tables give a hand value. In triode the square law makes I/VDS a straight line in VDS, so the chords of the tables at VDS of 0.2 and 0.3 V reach the conductance at zero as 3 c(0.2) - 2 c(0.3). At tt and 27 C the gate reads 352.9 Ohm at 0 V against 356.2 Ohm from the nfet table, and 371.2 Ohm at 3.3 V against 385.9 Ohm from the pfet table (`tests/modulator_sim.test`, which allows 30%).

### Charge injection and clock feedthrough

The integrators sample on the bottom plate. The right-plate switch opens first, at a fixed level (the OTA's input common mode, 1.2 V), so the charge it injects is the same every cycle and lands on both sides alike. When the left-plate switch opens after it, C1 has no path left to take charge, so the left switch's injection, which depends on the signal, does not reach C1.

The bench holds the pedestal on a kit MIM capacitor of C1's drawn size after the gate opens with the clock's 1 ns edge, the level held by an ideal source on the far side:

| level | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 1.2 V, the right plate | 2.36 mV | 2.05 mV | 1.97 mV | 3.05 mV | 2.80 mV |
| 0.9 V | 1.08 mV | 0.77 mV | 0.94 mV | 1.25 mV | 1.45 mV |
| 2.4 V | 17.05 mV | 15.48 mV | 14.52 mV | 20.26 mV | 19.11 mV |

At 1.2 V both devices conduct and their charges, of opposite sign, partly cancel: the 6/12 um gate read -1.8 mV at tt, the 6/18 um gate +2.4 mV. The 2 mV common-mode step is well within the OTA's input range. The 17 mV at 2.4 V, where the nfet is off and the pfet's whole channel charge and overlap feed through, is what a top-plate sampler would add to the signal. These figures are printed by every run of the bench and are not rows.

## Comparator

`cells/sweda_comparator.spice` is a StrongARM latch of thick-oxide devices. While CLK is low, four pfet switches pull the latch nodes and the pair's drains to VDD, so no decision carries into the next. When CLK rises the tail discharges the pair's drains at rates set by the inputs, and the cross-coupled inverters regenerate. Each output is an inverter on one latch node, so both outputs sit low in reset and one rises with the decision.

| port | direction | function |
|---|---|---|
| INP, INN | input | the second integrator's outputs |
| CLK | input | PHI1D: evaluate while high, reset while low |
| OUTP | output | rises when INP is over INN |
| OUTN | output | rises when INN is over INP |
| VDD, VSS | supply | |

| device | W / L, um | function |
|---|---|---|
| XMT | 4 / 0.5 | tail switch |
| XM1, XM2 | 8 / 1 | input pair |
| XM3, XM4 | 2 / 0.5 | cross-coupled nfets |
| XM5, XM6 | 2 / 0.5 | cross-coupled pfets |
| XMR1 to XMR4 | 1 / 0.5 | reset switches |
| XMOPN, XMONN / XMOPP, XMONP | 1 / 0.5, 2 / 0.5 | output inverters |

The input pair is 8/1 um for its matching. The kit's threshold mismatch is 8.2 mV um for nfet_g5v0d10v5 (`doc/mismatch.md`), so each pair device has a sigma of 2.9 mV and the pair 4.1 mV before the latch adds its own. The comparator is clocked by the delayed phase 1, PHI1D, and the latch takes its decision when PHI1 falls, 2 ns before PHI1D does, so the comparator still holds the bit then.

### Bench

The `comparator` bench runs the comparator with the clock cell and its latch as the loop uses them, from a 2.56 MHz master. Each input is driven through 7.1 kOhm with 1.66 pF to ground, the second OTA's closed-loop output resistance 1/(beta gm) and its load in phase 1 as the budget gives them (beta 0.909, gm 155 uS), so the comparator's kickback reaches its inputs. The differential input is a staircase that changes in phase 2, while the comparator is reset:

1. two cycles at +1 mV, then eight cycles at -1 mV and +1 mV in turn, which time each decision against a decision of the other sign;
2. a ramp from -29.5 mV to +29.5 mV in 1 mV steps, one level per cycle, and the same ramp back down.

The decision time is taken from PHI1D rising through half the supply to the first output rising through half the supply, the longest of the eight alternating decisions. Each of those decisions must also be what the latch holds in phase 2, or the bench fails, and `wrong_bits` counts those whose sign differs from the input's. No output rising within PHI1D's high time, or both rising, fails the bench. On each ramp the latched bit must change exactly once. The offset is the differential input at which it changes, the mean of the rising and the falling ramp, each read midway between the two levels around the change, and the hysteresis is the rising trip point less the falling one. The ramp levels sit half a step off zero, because a perfectly balanced comparator would hang between its outputs there.

A decision at 10 uV takes 0.58 ns at tt, where 1 mV takes 0.42 ns (`tests/modulator_sim.test`). With the input pair swapped, all eight decisions have the wrong sense.

## Clock and latch

`cells/sweda_clock.spice` is an XSPICE cell. An adc_bridge brings the master clock and the comparator's OUTP into the digital domain at half the supply. A cross-coupled NOR pair makes the two phases, phase 1 while the master is high. Each phase's delayed copy follows it by `td` and feeds the other NOR through `tf`, so the next phase starts `tf + tnor + tbuf` after the delayed copy ends. A d_dff takes the comparator's decision when phase 1 ends and holds it as BIT, and two AND gates make the reference switches' controls from the delayed phase 2 and the bit. Every output and its complement come from one node through equal delays, and a dac_bridge takes them to 0 and VDD with a 1 ns edge.

| port | direction | function |
|---|---|---|
| CLK | input | 2.56 MHz master, 0 to VDD, from the bench |
| CMP | input | the comparator's OUTP |
| PHI1, PHI1B | output | phase 1, early copy, and its complement: right-plate switches and the OTA's CMFB |
| PHI1D, PHI1DB | output | phase 1, delayed copy: left-plate switches and the comparator's clock |
| PHI2, PHI2B | output | phase 2, early copy |
| PHI2D, PHI2DB | output | phase 2, delayed copy |
| UP, UPB | output | PHI2D while BIT is 1 |
| DN, DNB | output | PHI2D while BIT is 0 |
| BIT, BITB | output | the latched decision, for the decimator |

| parameter | value | sets |
|---|---|---|
| `tnor` | 1 ns | delay of the master's buffer and inverter and of each NOR |
| `tbuf` | 0.5 ns | delay after each NOR |
| `td` | 2 ns | delayed copy after the early one |
| `tf` | 5 ns | feedback from a delayed copy to the other phase's NOR |
| `tout` | 0.5 ns | output buffers and inverters |
| `tedge` | 1 ns | rise and fall time at the outputs |

### Timing

The `clock` bench runs the cell for four cycles of the master with its decision input toggling every cycle, so that UP and DN both switch, and judges every phase change after the first master edge. A switch counts as off when its nfet gate is under 10% of VDD or its pfet gate over 90%, and as starting to turn on when it crosses the same levels the other way.

| figure | value | definition |
|---|---|---|
| non-overlap | 5.7 ns | from the last switch of the closing phase off to the first of the opening phase starting to turn on, UP and DN included, the shorter of the two phase changes |
| non-overlap at half the supply | 6.5 ns | `tf + tnor + tbuf` |
| lead of the early copy | 1.2 ns | from the early switch off to the delayed one starting to open |
| phase width | 186.8 ns | PHI1 and PHI2 high, at half the supply |
| transfer time | 184.0 ns | both the early and the delayed switches of a phase fully on |
| complement skew | 0 ns | each output against its complement, at half the supply |
| period | 390.625 ns | |

The hand value of the non-overlap is 6.5 ns less 0.8 of the 1 ns edge, 5.7 ns, which the bench reads (`tests/modulator_sim.test`). With `tf` cut to 4.2 ns the bench reads 4.9 ns, just under the row's 5 ns.

The budget's settling takes T/2 - t_no = 190.3 ns for a phase. The clock gives the integrators 184.0 ns in which both switches of a phase are fully on, 3.3% less, because the delayed copy and the edges also take their time. At the budget's 9.70 time constants this takes the settling error from 6.1e-5 to about 8.4e-5. The integrator-phase study will measure the settling with these clocks.

The cell is an ideal digital model, so its timing is the same at every corner; the bench still reads the corner's header and runs at all five.

## Sign-off rows

`signoff/modulator.toml` includes the locked `signoff/modulator.limits.toml`, which holds the corners and the density row. It lists the c2p OTA with its layout, C-only, the three cells above and the modulator top to come, each of those four with `layout = ""`. The project's own rows are:

| row | figure | limit | why |
|---|---|---|---|
| `tgate_ron` | `tgate.ron_max_ohm` | at most 1314 Ohm | the budget's `ron_ohm_max` |
| `comparator_decision` | `comparator.decision_ns` | at most 180 ns | the latch takes the bit 184.9 ns after PHI1D rises |
| `comparator_sense` | `comparator.wrong_bits` | at most 0 | every decision at plus and minus 1 mV in the right sense |
| `comparator_offset` | `comparator.offset_mv` | -10 to 10 mV | the offset without mismatch |
| `comparator_offset_sigma` | `comparator.offset_mv` | sigma at most 10 mV over 40 mismatch samples at tt | three sigma under a tenth of the 325 mV between the second integrator's peak (1.119 VREF, 1.175 V differential) and the OTA's 1.5 V differential peak |
| `nonoverlap` | `clock.nonoverlap_ns` | at least 5 ns | the budget's `nonoverlap_ns` |

The offset limits are the project's own. A comparator offset adds to the second integrator's output and the loop shifts that integrator's state by the same amount, so it costs swing, not resolution.

Because no cell but the OTA has a layout, signoff holds each row to the schematic as the item ROW/schematic, and each row itself stays in `signoff/pending` until the layout exists. The density row stays pending until the next issue builds the modulator top and its bench.

### Figures

From `signoff run signoff/modulator.toml -v` on main e037ceb, which ended `SIGNOFF OPEN`:

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| `tgate_ron`, Ohm | 778.3 | 934.4 | 909.5 | 702.1 | 647.6 | 934.4 at ss_hot |
| `comparator_decision`, ns | 0.416 | 0.496 | 0.418 | 0.446 | 0.366 | 0.496 at ss_hot |
| `comparator_sense` | 0 | 0 | 0 | 0 | 0 | 0 |
| `comparator_offset`, mV | 0 | 0 | 0 | 0 | 0 | 0 |
| `nonoverlap`, ns | 5.7 | 5.7 | 5.7 | 5.7 | 5.7 | 5.7 |

The gate's peak lies at 2.0 to 2.2 V at every corner. Without mismatch the comparator is exactly symmetric, so its offset and hysteresis read 0 mV at every corner. Over the 40 mismatch samples at tt the offset has a sigma of 5.46 mV, 55% of the row's 10 mV, a mean of 0.73 mV and a largest sample of 13 mV. The samples' hysteresis lies within one ramp step (-1 to +1 mV), and their longest decision took 0.49 ns. At 1 mV, a sample whose offset is larger decides the same way every cycle, so `wrong_bits` is judged at the corners only.

The two faults of `signoff/modulator.toml` are caught: `comparator_swapped` (the input pair swapped) fails `comparator_sense/schematic` with 8 wrong decisions at every corner, and `clock_overlap` (`tf` at 4.2 ns) fails `nonoverlap/schematic` with 4.9 ns.

### Times

The whole `signoff run signoff/modulator.toml` on main e037ceb took 38 s on eight cores, 4.0 CPU-minutes, most of it the 45 runs of the comparator bench. In a clean-clone `.ci/run` of main 3974a62 under `taskset -c 0,1` it took 114 s (`doc/ci_two_cores.md`). Each bench run takes, at tt on one core with the kit's model load of about 3 s: `tgate` 5 s, `comparator` 7 s (130 cycles), `clock` 9 s, of which about 1 s is reading the 8 MB of traces at a 0.1 ns step. That step keeps the interpolation error on the 1 ns edges under 0.05 ns; at a 2 ns step the non-overlap read 5.6 ns instead of 5.7 ns.
