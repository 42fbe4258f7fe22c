# Modulator

The modulator is built from four cells of its own beside the two c2p OTAs: the transmission gate that every switch of the integrators uses, the comparator, and one XSPICE cell that makes the two-phase clock and latches the comparator's decision. The modulator top, `cells/sweda_dsm.spice`, wires them with the two OTAs and the kit's MIM capacitors into the whole loop at transistor level. Each cell is held to its own rows, and the top to the locked density row, at the five modulator corners by `signoff run signoff/modulator.toml`. The transmission gate and the comparator are drawn, and their rows run on their extractions with wire resistance. The clock and the top run on their schematics until they are drawn.

    make modulator        # the c2p OTA's netlist and layout, then signoff run signoff/modulator.toml -v
    make density-check    # the numpy check of the last density run (after make modulator and an OTA sign-off)
    make study-phases     # the integrator-phase study at tt (after make modulator)
    make density-extracted JOBS=5   # the density bench on the OTA's C-only extraction (after make modulator)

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

### Layout

`layout/tgate.tcl` draws the gate in Magic from the same three keys of the spec dict, with the layout library `lib/sweda/layout.tcl`. `make layout` writes `build/cells/sweda_tgate.gds` and its LEF, and `make views` copies the LEF to `views/`. The nfet stands on the left in a p-tap ring on VSS, and the pfet on the right in its n-well inside an n-tap ring on VDD. Both face up. A single metal 2 stub rises from each drain, source and gate contact to metal 3 tracks above the devices. A and B each run the width of the cell, and G and GB run over their own devices. A is labelled at the left end of its track and B at the right end, each gate on its track, and each rail on its ring's top strip. The cell is 15.07 by 27.44 um (422.7 um2 as signoff reports it), and signoff's DRC and LVS pass on it (2 devices and 6 ports).

signoff extracts it with wire resistance (`parasitics = "rc"`). The extraction puts 26 to 32 Ohm of wiring between each port and each device terminal, through the single via stack and the length of the contact column, so the gate reads about 45 Ohm more at every corner. That is a 4.7% to 7.2% rise, largest at ff_cold, where the gate's own resistance is lowest. `signoff sim signoff/modulator.toml tgate` on the library's first commit read:

| `tgate.ron_max_ohm` | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| schematic, Ohm | 778.3 | 934.4 | 909.5 | 702.1 | 647.6 |
| extracted, Ohm | 823.8 | 978.4 | 953.6 | 748.4 | 694.4 |
| change | +5.8% | +4.7% | +4.8% | +6.6% | +7.2% |

The worst corner, ss_hot, keeps 25.5% under the 1314 Ohm row. Via arrays along the contact columns would take most of the 45 Ohm off if a later budget needs it. The fault `tgate_spacing_cut` moves the pfet's block 0.55 um into the nfet's, and signoff's DRC fails it (difftap.3, diff/tap.11 and nwell.2a among others).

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
| XMTA, XMTB | 2 / 0.5 each | tail switch, in two halves |
| XM1A, XM1B, XM2A, XM2B | 4 / 1 each | input pair, each side in two halves |
| XM3, XM4 | 2 / 0.5 | cross-coupled nfets |
| XM5, XM6 | 2 / 0.5 | cross-coupled pfets |
| XMR1 to XMR4 | 1 / 0.5 | reset switches |
| XMOPN, XMONN / XMOPP, XMONP | 1 / 0.5, 2 / 0.5 | output inverters |

The input pair is 8/1 um a side for its matching, drawn as two halves of 4/1 um, and the tail as two halves of 2/0.5 um, so that the layout can place them symmetrically. The kit's threshold mismatch is 8.2 mV um for nfet_g5v0d10v5 (`doc/mismatch.md`), so each pair device has a sigma of 2.9 mV and the pair 4.1 mV before the latch adds its own. The comparator is clocked by the delayed phase 1, PHI1D, and the latch takes its decision when PHI1 falls, 2 ns before PHI1D does, so the comparator still holds the bit then.

### Bench

The `comparator` bench runs the comparator with the clock cell and its latch as the loop uses them, from a 2.56 MHz master. Each input is driven through 7.1 kOhm with 1.66 pF to ground, the second OTA's closed-loop output resistance 1/(beta gm) and its load in phase 1 as the budget gives them (beta 0.909, gm 155 uS), so the comparator's kickback reaches its inputs. The differential input is a staircase that changes in phase 2, while the comparator is reset:

1. two cycles at +1 mV, then eight cycles at -1 mV and +1 mV in turn, which time each decision against a decision of the other sign;
2. a ramp from -29.5 mV to +29.5 mV in 1 mV steps, one level per cycle, and the same ramp back down.

The decision time is taken from PHI1D rising through half the supply to the first output rising through half the supply, the longest of the eight alternating decisions. Each of those decisions must also be what the latch holds in phase 2, or the bench fails, and `wrong_bits` counts those whose sign differs from the input's. No output rising within PHI1D's high time, or both rising, fails the bench. On each ramp the latched bit must change exactly once. The offset is the differential input at which it changes, the mean of the rising and the falling ramp, each read midway between the two levels around the change, and the hysteresis is the rising trip point less the falling one. The ramp levels sit half a step off zero, because a perfectly balanced comparator would hang between its outputs there.

A decision at 10 uV takes 0.58 ns at tt, where 1 mV takes 0.42 ns (`tests/modulator_sim.test`). With the input pair swapped, all eight decisions have the wrong sense.

### Layout

`layout/comparator.tcl` draws the comparator in Magic with the layout library. It reads every device, its size and its nets from `cells/sweda_comparator.spice`, so a change to the schematic redraws the layout. `make layout` writes `build/cells/sweda_comparator.gds` and its LEF. The cell is 25.54 by 52.84 um (1,355 um2 as signoff reports it), and signoff's DRC and LVS pass on it (18 devices and 7 ports; the two dummies, shorted, are not counted).

Three rows stand on a vertical axis, each facing up into a channel of its own, so that no two rows' stubs meet:

| row, bottom up | devices, left to right | ring |
|---|---|---|
| input pair | dummy, XM1A, XM2A, XM2B, XM1B, dummy | p-tap guard ring on VSS |
| NMOS | XMOPN, XM3, XMTA, XMTB, XM4, XMONN | p-tap ring on VSS |
| PMOS | XMOPP, XMR3, XMR1, XM5, XM6, XMR2, XMR4, XMONP | n-well in an n-tap ring on VDD |

The pair is ABBA with a dummy of its own size at each end, so both inputs centre on the axis. The right half of every row is the mirror image of the left half, and each half of the pair has its two drains side by side. Metal 2 stubs rise from the devices to metal 3 tracks, and metal 4 trunks join the channels, each twin's trunk the mirror of the other's. The drains of the pair and the outputs share one level in the upper two channels, the P side's net on the left half and the N side's on the right. The latch nodes, the inputs and the pair's drains in its own channel run the width of the cell as twins over the same span, with a rail track outside each, and the latch nodes swap places between the NMOS and the PMOS channel, because the upper twin's stubs cross the lower twin's track. The ports are labelled on metal 3 and the rails on their tracks.

The first drawing, with each twin's tracks side by side in one order, read an offset of -9 mV without mismatch at tt on its extraction and failed `comparator_sense`. The mirrored levels and the swapped latch nodes took it to +2 mV, and the split tail and the flipped pair halves to under 1 mV, where the bench's 1 mV ramp step reads -1 mV at every corner. The extraction then puts 15.6 and 15.7 fF on the pair's drains and 20.0 and 20.4 fF on the latch nodes.

`signoff sim signoff/modulator.toml comparator` on the comparator's first commit read, on the schematic and on the extraction with wire resistance:

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| `comparator_decision`, schematic, ns | 0.425 | 0.513 | 0.430 | 0.451 | 0.366 |
| `comparator_decision`, extracted, ns | 1.487 | 1.814 | 1.524 | 1.528 | 1.286 |
| `comparator_sense`, schematic and extracted | 0 | 0 | 0 | 0 | 0 |
| `comparator_offset`, schematic, mV | 0 | 0 | 0 | 0 | 0 |
| `comparator_offset`, extracted, mV | -1 | -1 | -1 | -1 | -1 |

The decision takes about 3.5 times as long on the extraction, because the wiring adds about three times the devices' own capacitance to the latch nodes and the pair's drains: the full-width twin tracks, the rail tracks beside them and the trunks, all chosen for symmetry. At 1.8 ns at ss_hot it is still a hundredth of the 180 ns row. On the extraction a `comparator` run took 14.5 s on Sparse in the two-core CI of main f32ad9b, 45 runs and 651 s in all, so the bench now runs on KLU, bounded by a count of points and run again on Sparse if it stalls, as the OTA's benches do. At tt that run took 9.6 s, every output within 5 uV of Sparse's, and the figures above and the sigma over 40 samples came out the same to the last printed digit. The offset without mismatch, 0 mV on the symmetric schematic, now measures the layout's symmetry, and it lies between -1 and 0 mV at every corner. Over 40 mismatch samples at tt the offset has a sigma of 4.48 mV on the extraction and 4.20 mV on the schematic, against the row's 10 mV.

The fault `latch_cross_moved` draws XM4's gate on XN in place of XP, and LVS fails it. `comparator_ring_deleted` leaves out the pair's guard ring, and the layout check fails it. `comparator_swapped` swaps the inputs in the schematic, which the layout follows, so it still fails `comparator_sense`.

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

## Modulator top

`cells/sweda_dsm.spice` is the second-order 1-bit Boser-Wooley loop, fully differential: two delaying, noninverting, parasitic-insensitive integrators of gain C1/C2 = 1/2, the comparator on the second integrator's output, and the clock cell, whose latch holds the comparator's decision for the reference switches. Each integrator is one `sweda_ota_c2p`, C1 as one kit MIM capacitor of 22.2 by 22.2 um (`c1_w_um`, `c1_l_um`) and C2 as two of the same (`c2_units`), and twelve transmission gates. The MIM's top plate, its first terminal, sits on the right plate of C1 and on the OTA's input, the side with no driver. The cell holds no source, controlled source, resistor, ideal capacitor or switch model, and no `m=`; `tests/density.test` reads it for that and for the capacitor sizes of the spec dict.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground |
| INP, INN | input | the differential input |
| VREFP, VREFN | input | the reference, VREF differential, at the input's common mode |
| VCM | input | the OTAs' output common mode, 1.65 V, also the input's and the reference's common mode |
| VCMI | input | the OTAs' input common mode, 1.2 V, on the right plates in phase 1 |
| IBIAS1, IBIAS2 | input | 10 uA into each OTA |
| CLK | input | the 2.56 MHz master clock |
| RST, RSTB | input | the integrators' reset, closed while RST is high |
| BIT, BITB | output | the latched decision, 1 for a positive second integrator |
| OUT1P, OUT1N, OUT2P, OUT2N | output | the two integrators' outputs |
| CMFB1, CMFB2 | inout | the OTAs' CMFB control nodes, brought out for a bench's operating point as on the OTA; open on the chip |

The switches of the first integrator's p side are below; the n side mirrors them with INN, VREFN for VREFP and the OTA's other input, and the second integrator takes OUT1P and OUT1N where the first takes INP and INN.

| switch | gate | joins | phase |
|---|---|---|---|
| XS1in_p | PHI1D | INP to C1's left plate L1P | delayed phase 1: sample the input |
| XS1cm_p | PHI1 | C1's right plate R1P to VCMI | early phase 1, opens first |
| XS1x_p | PHI2 | R1P to X1N, the OTA's inverting input | early phase 2, opens first |
| XS1up_p | UP | VREFP to L1P | delayed phase 2 with the bit at 1 |
| XS1dn_p | DN | VREFN to L1P | delayed phase 2 with the bit at 0 |
| XS1rst_p | RST | X1N to OUT1P, across C2 | reset |

So each cycle u1 grows by (x - y VREF)/2 and u2 by (u1 - y VREF)/2, with y the bit decided in the same cycle's phase 1: the comparator, clocked by PHI1D, decides on the second integrator's held output, the latch takes its decision when phase 1 ends, and the reference switches use it in phase 2. The input and the reference share C1, so their ratio is exact. Because the OTA's input common mode (VCMI) differs from its output's, the summing node's common mode settles to VCMI only when the input and the reference share one common mode; both integrators therefore take VCM as theirs, and the first integrator's output carries it to the second.

## Density bench

The `density` bench (`benches/density.tcl`, `lib/sweda/density.tcl`) runs the whole modulator at a DC input of 3/8 of full scale. Each input is VCM plus or minus 3/16 of VREFP - VREFN, a controlled source on the reference, so the input is an exact ratio of the bench's reference whatever VREF is; VREF is the budget's 1.05 V. The bench resets both integrators for 4 cycles, opening the reset a quarter into cycle 4, in phase 1, runs 64 start-up cycles and counts the latched bit of the next 512, each read in its cycle's phase 2. Each OTA starts from the ideal CMFB's operating point, released at 1 ns, as the OTA's own transient benches start; its clocked CMFB holds the common mode from there. The counts are spec dict keys (`density_input`, `density_reset`, `density_startup`, `density_counted`).

It prints `error_pct`, the relative error of the bitstream's mean against 3/8, which the locked row holds to 1%; `ones`, of 512; `u1_first_v` and `u1_last_v`, the first integrator's differential output late in phase 1 (0.45 of a period into the cycle) before the first counted transfer and after the last; `delta_u1_v`, their difference; `delta`, the implied input error in full-scale units, (n - 352 + delta_u1 / (2 a1 VREF)) / 256 with a1 = 1/2 (the plan's section "Transistor level"); and `u2_peak_v`, the largest of the second integrator's states late in phase 1 of each counted cycle. It also writes `density_record.txt` with the bits, for the numpy check. An undecided bit (between 10% and 90% of the supply where it is read) fails the run.

The transient runs on Sparse at a 10 ns maximum step and the default reltol of 1e-3: 166,063 time points at tt, 4 min 24 s on one core. KLU took 4 min 1 s on the same deck and moved `delta` by 2.0e-6 of full scale; the bench's KLU bound (three times 0.212 points per ns, 144,200 points here) would stop it every time, so the deck keeps Sparse. These two figures and the next come from the bench's tt deck run by ngspice in a copy of its run folder, with the solver line changed or `option reltol=1e-4` put ahead of the transient. At reltol 1e-4 the run took 9 min 7 s and `delta` moved from +3.72e-5 to +3.01e-5; that 0.7e-5 is the transient's own error on `delta`, and the numpy check allows 1e-5 for it.

### Which netlist

signoff gives a cell without a layout its subcells' schematics, even where a subcell has one: `sweda_dsm` has none yet, so the density bench runs on the schematic of `sweda_ota_c2p`, not on its extraction, although `signoff/modulator.toml` lists the OTA with its layout, C-only. The OTA's own sign-off holds its figures after RC extraction. `make density-extracted` runs the same bench with both OTAs as the C-only netlist of the last modulator sign-off, as a study outside CI. On main 7258877 (`make density-extracted JOBS=5`, about 10 minutes a corner on one core, five at once beside a two-core CI run) it read 352 ones at all five corners:

| corner | ones | `error_pct` | `delta`, FS | `u1_first_v` | `u1_last_v` | numpy check |
|---|---|---|---|---|---|---|
| tt | 352 | 0 | +1.43e-5 | -0.00018 | 0.00366 | miss, 0.43e-5 over the band |
| ss_hot | 352 | 0 | -1.01e-5 | -0.00090 | -0.00363 | pass |
| ss_cold | 352 | 0 | +0.57e-5 | -0.00049 | 0.00104 | pass |
| ff_hot | 352 | 0 | +1.41e-5 | -0.00032 | 0.00348 | miss, 0.41e-5 over |
| ff_cold | 352 | 0 | +4.17e-5 | 0.00058 | 0.01178 | miss, 3.17e-5 over |

The extraction's wiring capacitance moves the implied input error towards zero at four corners and below it at ss_hot. The numpy column is `tests/check/density.py` on these records with the c2p `loop` records of the same two-core CI run; the row itself is judged on the schematic run above.

### Figures

`signoff run signoff/modulator.toml -v` on main 7258877, OTAs as schematics; the two-core clean-clone CI of the same commit read the same figures:

| corner | ones | `error_pct` | `delta`, FS | `u1_first_v` | `u1_last_v` | `u2_peak_v` |
|---|---|---|---|---|---|---|
| tt | 352 | 0 | +3.72e-5 | 0.00147 | 0.01147 | 0.880 |
| ss_hot | 352 | 0 | +1.65e-5 | 0.00098 | 0.00542 | 0.876 |
| ss_cold | 351 | 1.0417 | +2.43e-5 | 0.00108 | 1.05760 | 0.881 |
| ff_hot | 352 | 0 | +6.55e-5 | 0.00209 | 0.01971 | 0.898 |
| ff_cold | 352 | 0 | +6.76e-5 | 0.00254 | 0.02072 | 0.896 |

On that commit the row missed at ss_cold only, and `signoff/pending` held `density/schematic` with this analysis. The implied input error is a few 1e-5 of full scale at every corner, of one sign, and ss_cold's is the middle one of the five. Its count is 351 because its window ends with the first integrator one reference step higher than it started: 352 + 256 (2.43e-5) - 1.0565 / 1.05 = 351.0. As the review's DR-2 and DR-10 found, the ideal loop at 3/8 sits on the comparator's threshold at 16 of its 512 decisions, and an input error of +1.7e-6 FS already gives 351, so where the window falls in the loop's limit cycle decides the count once the error is not zero. The start-up count, the window, the input and the OTA are not changed to land a count.

With the comparator's pair and tail split into halves for its layout (main f32ad9b), the density bench, still on the schematics, read:

| corner | ones | `error_pct` | `delta`, FS | `u1_first_v` | `u1_last_v` | `u2_peak_v` |
|---|---|---|---|---|---|---|
| tt | 351 | 1.0417 | +3.74e-5 | 0.00139 | 1.06144 | 0.882 |
| ss_hot | 352 | 0 | +2.08e-5 | 0.00062 | 0.00620 | 0.878 |
| ss_cold | 351 | 1.0417 | +2.80e-5 | 0.00086 | 1.05839 | 0.866 |
| ff_hot | 352 | 0 | +6.07e-5 | 0.00151 | 0.01782 | 0.887 |
| ff_cold | 351 | 1.0417 | +7.34e-5 | 0.00258 | 1.07230 | 0.893 |

The implied input errors moved by at most 0.6e-5 FS, but at tt and ff_cold the window now ends one reference step higher, as at ss_cold, so three corners read 351 where one did. At each of the three, 352 + 256 delta - delta_u1 / 1.05 gives 351.0. The halves load the second integrator's output with the same gate area and change the comparator's kickback a little, which is enough to move where the window falls in the limit cycle. The count was not the reason for the split, and nothing was changed to move it back.

### Input shifts and sign

Three more runs at tt (`signoff sim signoff/modulator.toml density --corner tt --at shift=S`, a study; the bench adds the shift to the input). They ran on the tree of main 7258877 before its commit, whose density bench and deck are the same::

| input, FS | ones | `delta` against that input | `delta` against 3/8 |
|---|---|---|---|
| 3/8 | 352 | +3.72e-5 | +3.72e-5 |
| 3/8 + 5e-4 | 352 | +4.13e-5 | +5.41e-4 |
| 3/8 - 5e-4 | 351 | +3.63e-5 | -4.64e-4 |
| -3/8 | 161 (160 expected) | -3.79e-5 | |

`delta` follows a shift of plus and minus 0.05% of full scale to within 5e-6 of it (DR-2's study), so the bench reads an input error of that size correctly; the 5e-6 spread is its resolution. At -3/8 the error keeps its size and changes its sign, so it scales with the input and is no offset: it acts as a gain difference of about 1e-4 between the input's and the reference's transfer through C1.

### Numpy check

`tests/check/density.py table` runs the ideal loop (gains 1/2 and 1/2, both integrators reset, 64 start-up and 512 counted cycles, the comparator at u2 >= 0 giving +1) and reproduces DR-10's table: 352 ones with no error, 351 at +1.7e-6 and at -9.6e-6 of full scale, 353 at +1.6e-4, and 30 of 120 errors from 1e-7 to 3.2e-3 in both signs off 352.

For each corner, `make density-check` recomputes the count, `error_pct` and `delta` from the record's bits and states (they must match what the bench printed, or the check fails), then runs a linear loop with each integrator's leak p and gain g from the `loop` bench's record of that corner in the last c2p sign-off: the OTA's gain in the first integrator's phase 2 with C1, C2 and the summing node's 0.2 pF, on the own extraction. The gain in that record holds the 1/(fs Cs) load of the clocked CMFB, which a settled integrator does not see at the end of its phase, so the OTA's gain in the loop lies between that figure and infinity; the check takes the model's `delta` at the record's leak and at no leak, and widens the band between them by the transient's 1e-5. The schematic OTA has no offset at a corner, so the model's offset is 0.

| corner | bench `delta` | model at the record's leak | model at no leak | verdict |
|---|---|---|---|---|
| tt | +3.72e-5 | -1.56e-4 | 0 | miss |
| ss_hot | +1.65e-5 | -1.85e-4 | 0 | miss |
| ss_cold | +2.43e-5 | -1.59e-4 | 0 | miss |
| ff_hot | +6.55e-5 | -1.57e-4 | 0 | miss |
| ff_cold | +6.76e-5 | -1.34e-4 | 0 | miss |

The bench's `delta` lies 0.7e-5 to 5.8e-5 over the band at every corner, which the check prints as a miss (exit 3) and `tests/misses` lists; it does not fail CI. A leak can only make `delta` negative at a positive input, and the sign run above shows a term that scales with the input, which a loop of gain, capacitor ratio and offset does not hold. The likely cause, not confirmed by a run, is the channel charge of the right-plate switches: when PHI2 opens, each switch's charge divides between the summing node and C1's right plate, and the right plate's path to ground runs through the reference switch, whose on-resistance differs between VREFP and VREFN, so the share that reaches the summing node changes with the bit.

## Integrator phases at tt

`make study-phases` (`benches/phases.tcl`, `lib/sweda/phases.tcl`) measures each OTA in each phase of the modulator as it is wired, at tt, on the netlist of the last density run (OTAs as schematics), once, as a study (m-3 of the review).

**Loop gain.** The cell's own body is flattened into a deck, the clock's master is held at VDD for phase 1 or at 0 for phase 2, so the XSPICE clock holds that phase's switches closed at the DC point (the latch holds a 0, so phase 2 closes DN), and both resets are open. One OTA's input pins are moved off the summing nodes and joined back through 0 V sources, and the loop gain is measured by Middlebrook's double injection: one AC run drives the sources in antiphase (Tv = -vB / vA), one drives current sources into the summing nodes (Ti = iB / iA), and T = (Tv Ti - 1) / (Tv + Ti + 2). Each summing node gets its DC level through 1 MH from its output, shifted to VCMI and a 0.1 V differential state, enough that the comparator latches; each CMFB node gets the ideal CMFB through 1 MH. On a transconductor loop with a 1 pF amplifier input the method reads a crossover of 35.17 MHz and a margin of 50.951 deg against 50.938 deg in the hand calculation (`tests/phases.test`).

**Settling.** The density deck runs over reset, start-up and 32 more cycles at a 0.5 ns maximum step and reltol 1e-5, and each OTA's differential output is read over each phase of cycles 68 to 99, from the phase's start (PHI1 or PHI2 rising through half the supply) to its right-plate switch starting to open (the same falling through 99.9% of the supply). At half the supply the switch's charge had already moved the held output by 1.5 mV. The excursion is the largest distance from the value at the phase's end: the step with the kick of phase 2's first nanoseconds, or the dip of a held output. The settling times are the last instants outside 1e-3 and 1e-4 of the excursion, and the residue bound is the change over the phase's last 20 ns over the excursion, which bounds the error left at the end for an exponential tail of time constant under 28 ns.

From `make study-phases` on main eaddfd6 (the tree of 7258877 read the same figures); the phase lasts about 186 ns by these marks:

| OTA, phase | crossover | margin | loop gain at 100 kHz | excursion | to 1e-3 | to 1e-4 | residue bound |
|---|---|---|---|---|---|---|---|
| 1, phase 1: holds u1, the second integrator's C1 samples it | 60.0 MHz | 99.6 deg | 54.7 dB | 1.319 V | 42.9 ns | 50.9 ns | 1.4e-6 |
| 1, phase 2: integrates | 57.8 MHz | 99.3 deg | 54.4 dB | 1.401 V | 38.6 ns | 47.3 ns | 4.7e-6 |
| 2, phase 1: holds u2 for the comparator | 163.6 MHz | 70.0 deg | 64.0 dB | 0.026 V | 5.7 ns | 10.5 ns | 1.0e-6 |
| 2, phase 2: integrates | 57.6 MHz | 99.3 deg | 54.4 dB | 1.389 V | 38.1 ns | 94.6 ns | 2.0e-5 |

Every phase settles within the budget's error of 6.1e-5 at its end. The first OTA's output in phase 1 dips by up to 1.32 V when the second integrator's C1, left at a reference level in phase 2, is joined to it, and slews back within about 40 ns. The second OTA's phase 2 has a slow tail: it reaches 1e-3 in 38 ns but 1e-4 only at 95 ns.

The `loop` bench's closed forms, the open loop with the phase's load times a fixed feedback factor on the own extraction (two-core clean-clone CI of main 6043ae3 at tt), give the first OTA 58.6 MHz with 77.4 deg in phase 1 and 54.0 MHz with 79.4 deg in phase 2. The crossovers agree within 7%, but the modulator's loops have 20 deg more margin. The closed forms leave out the closed transmission gates in series with the capacitors (the `loop` bench reads 618 to 736 Ohm at tt): C1 behind two of them has its corner near 120 MHz, above which it falls out of the network, and the first OTA's loop phase in phase 2 rises from -89 deg at 2 MHz to -81 deg at the crossover. That is the likely cause; no run with the switches replaced confirmed it. The review's m-3 estimated the second OTA's phase 1 at 120 to 160 MHz with about 50 deg; the loop as wired crosses at 164 MHz with 70 deg. The nine-corner study with the extracted OTAs is the project's later issue on OTA studies, and `sweda:study:integrator_phases` stays in `signoff/pending` for it.

## Sign-off rows

`signoff/modulator.toml` includes the locked `signoff/modulator.limits.toml`, which holds the corners and the density row. It lists the c2p OTA with its layout, C-only, the transmission gate and the comparator with their layouts and wire resistance, the clock and the modulator top, each of those two with `layout = ""`, and four benches: `tgate`, `comparator`, `clock` and `density`. The locked row is `density` (`density.error_pct`, at most 1%). The project's own rows are:

| row | figure | limit | why |
|---|---|---|---|
| `tgate_ron` | `tgate.ron_max_ohm` | at most 1314 Ohm | the budget's `ron_ohm_max` |
| `comparator_decision` | `comparator.decision_ns` | at most 180 ns | the latch takes the bit 184.9 ns after PHI1D rises |
| `comparator_sense` | `comparator.wrong_bits` | at most 0 | every decision at plus and minus 1 mV in the right sense |
| `comparator_offset` | `comparator.offset_mv` | -10 to 10 mV | the offset without mismatch |
| `comparator_offset_sigma` | `comparator.offset_mv` | sigma at most 10 mV over 40 mismatch samples at tt | three sigma under a tenth of the 325 mV between the second integrator's peak (1.119 VREF, 1.175 V differential) and the OTA's 1.5 V differential peak |
| `nonoverlap` | `clock.nonoverlap_ns` | at least 5 ns | the budget's `nonoverlap_ns` |

The offset limits are the project's own. A comparator offset adds to the second integrator's output and the loop shifts that integrator's state by the same amount, so it costs swing, not resolution.

Where a cell has no layout, signoff holds each of its rows to the schematic as the item ROW/schematic, and each row itself stays in `signoff/pending` until the layout exists. The gate's and the comparator's rows run on their extractions and are off the list. The density row also stays there as `density/schematic`, which misses at ss_cold (above).

### Figures

From `signoff run signoff/modulator.toml -v` on main e037ceb, which ended `SIGNOFF OPEN`, on the schematics, before the comparator's pair and tail were split into halves and before the gate and the comparator were drawn (their extracted figures are in the sections above):

| row | tt | ss_hot | ss_cold | ff_hot | ff_cold | worst |
|---|---|---|---|---|---|---|
| `tgate_ron`, Ohm | 778.3 | 934.4 | 909.5 | 702.1 | 647.6 | 934.4 at ss_hot |
| `comparator_decision`, ns | 0.416 | 0.496 | 0.418 | 0.446 | 0.366 | 0.496 at ss_hot |
| `comparator_sense` | 0 | 0 | 0 | 0 | 0 | 0 |
| `comparator_offset`, mV | 0 | 0 | 0 | 0 | 0 | 0 |
| `nonoverlap`, ns | 5.7 | 5.7 | 5.7 | 5.7 | 5.7 | 5.7 |

The gate's peak lies at 2.0 to 2.2 V at every corner. Without mismatch the comparator is exactly symmetric, so its offset and hysteresis read 0 mV at every corner. Over the 40 mismatch samples at tt the offset has a sigma of 5.46 mV, 55% of the row's 10 mV, a mean of 0.73 mV and a largest sample of 13 mV. The samples' hysteresis lies within one ramp step (-1 to +1 mV), and their longest decision took 0.49 ns. At 1 mV, a sample whose offset is larger decides the same way every cycle, so `wrong_bits` is judged at the corners only.

On that commit the two faults of `signoff/modulator.toml` were caught: `comparator_swapped` (the input pair swapped) failed `comparator_sense/schematic` with 8 wrong decisions at every corner, and `clock_overlap` (`tf` at 4.2 ns) failed `nonoverlap/schematic` with 4.9 ns.

### Times

With the density bench, the whole `signoff run signoff/modulator.toml` of main 7258877 took 5 min 35 s on eight cores (27.3 CPU-minutes) and 13 min 37 s in the two-core clean-clone CI of the same commit (spec 803 s, faults 14 s). There signoff starts the locked density row first, two corners at a time: tt took 4 min 48 s, ss_hot 4 min 29 s, ss_cold 4 min 29 s, ff_hot 4 min 27 s and ff_cold 4 min 25 s, from the run folders' file times, and the cells ran beside ff_cold. Before the density bench, the whole `signoff run signoff/modulator.toml` on main e037ceb took 38 s on eight cores, 4.0 CPU-minutes, most of it the 45 runs of the comparator bench. In a clean-clone `.ci/run` of main 3974a62 under `taskset -c 0,1` it took 114 s (`doc/ci_two_cores.md`). Each bench run takes, at tt on one core with the kit's model load of about 3 s: `tgate` 5 s, `comparator` 7 s (130 cycles) on the schematic, `clock` 9 s, of which about 1 s is reading the 8 MB of traces at a 0.1 ns step. That step keeps the interpolation error on the 1 ns edges under 0.05 ns; at a 2 ns step the non-overlap read 5.6 ns instead of 5.7 ns.
