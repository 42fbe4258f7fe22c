# Extraction of the OTA

The OTA is signed off on its own extraction. This is signoff's RC netlist of the layout, with every piece of VDD and of VSS merged into the supply's pin. Every other net keeps the wiring resistance that signoff extracts, resistor for resistor. The supplies carry only the block's DC current, so they can be merged without changing the figures, and the simulations run several times faster.

## Why the supplies are merged

Signoff's RC netlist of the c2p layout holds 7,157 wiring resistors. Of these, 5,781 lie on VDD and VSS, most of them on the tap rings, and many are over 1 MOhm after signoff reduces the network. Those pieces carry the supply current and the leakage of the rings, not the signal, but every transient has to solve them. With them merged, 1,376 resistors are left, all on signal nets. At tt on one core, `signoff sim signoff/ota.toml ac` took 16 s on the merged netlist against 46 s on the full one, with the same 12 to 14 s of set-up in each, both with KLU. The `startup` bench, still with its 100 us ramp and KLU, took 62 s against the 176 s (without set-up) of the earlier bench times.

Dropping resistors under a tolerance was not chosen, because it changes signal nets too, and every such net would then need its own justification. Strapping the rings in metal was not tried, because the rings' contacts would stay, and with them most of the pieces.

## How the own extraction is made

`make layout` makes it after the GDS:

1. `signoff extract signoff/ota.toml -D netlist=` writes signoff's full RC netlist to `build/ota/c2p/rc/sweda_ota_c2p.spice`. The empty `netlist` makes signoff use its own extraction, with `parasitics = "rc"`.
2. `bin/sweda extract` reads the merged-net list `layout/merged_nets.tcl`, merges every `VDD__*` and `VSS__*` piece into `VDD` and `VSS`, and drops each resistor and capacitor that then has both ends on one node.
3. The merged netlist is compared with the full one net by net before it is written. Every net other than VDD and VSS must keep its resistor count and its summed resistance within 1%, and VDD and VSS must keep no resistor. The result is `build/ota/c2p/sweda_ota_c2p.rcx.spice`.

`signoff/ota.toml` gives this netlist to signoff as `extracted`. Signoff checks that it matches the schematic and holds at least half of Magic's capacitance, and its `pex` check reports 1,596 fF and 1,376 resistors of wiring.

Because the extraction is part of `make layout`, every fault copy that remakes the layout remakes its own extraction too. A layout that does not match its schematic gets no netlist. `make layout` prints why and still succeeds, so that the LVS faults build, and signoff's `lvs` check fails on such a layout.

The build stops when:

- the list names a net other than VDD and VSS, such as OUTP, foldp or tail;
- an entry of the list has no current, no drop or no point;
- a signal net of the merged netlist lost a resistor or changed its summed resistance by more than 1%, or a merged net kept a resistor. The message names the net.

## Merged nets

Each supply is carried across the block by one metal 3 track, 0.5 um wide, fed from its label at the left end. At 47 mOhm per square the track has 0.094 Ohm/um. The devices draw their current through metal 2 stubs, each through one via 2 and one via 1 (3.41 and 4.5 Ohm), along the track.

| net | largest current | drop, hand calculation | DC run on the full RC netlist, tt | point |
|---|---|---|---|---|
| VDD | 221 uA | 2.7 mV | 3.25 mV | source of the tail instance farthest along the track, x = 223.8 um |
| VSS | 221 uA | 2.4 mV | 3.04 mV | source of the sink farthest along the track, x = 217.9 um |

The largest current is the supply row's worst corner, 231.3 uA, less the 10 uA reference, which enters the block by IBIAS and not by VDD.

The VDD drop is the sum over the stubs of each stub's current times the track length that it shares with the point, from the pin via at x = 1.2 um:

| load | stubs | current | x |
|---|---|---|---|
| PMOS sources | 10 | 10 uA each | 17.4 to 111.5 um |
| VCP diode and the CMFB cluster, by a metal 4 trunk | 1 | 10 uA | 56.2 um |
| tail | 8 | 10 uA each | 158.2 to 223.8 um |
| PMOS bias | 2 | 10 uA each | past 223.8 um |

This gives 26,510 uA um, so 2.49 mV on the track. The last stub's vias add 0.08 mV, and the source contacts of the tail finger about 0.1 mV, so 2.7 mV in all. The VSS track, fed at x = 0.6 um, carries 18 sink stubs of 10 uA from 40.1 to 217.9 um and about 40 uA of bias at x = 2 to 25 um. This gives 23,710 uA um, 2.23 mV on the track and 2.4 mV with the vias and contacts.

The DC run in `tests/extract.test` takes the benches' DC point at tt on the full RC netlist, and reads the largest drop at the source pieces of the tail devices (VDD) and of the sinks (VSS). The hand values lie 17% and 21% under it, within the factor of 1.5 that the test allows. The rest is the metal 1 and local interconnect inside each device, and currents about 5% above the sizer's design values.

## Solver

The DC and AC analyses run with KLU. The transients run with KLU too, each stopped at three times the time points of a clean run and then run again on ngspice's Sparse solver, except the slew stage of the `slew` and `loop` benches, which runs on Sparse from the start (`transient` in `lib/sweda/bench.tcl`). Neither solver alone ran every bench at every corner on the own extraction, and the table below is why. Each attempt is a clean build, so its extraction names and orders its pieces anew.

| main | supplies | solver | what failed |
|---|---|---|---|
| 66b84cc | merged into the pin | KLU | nothing (`make rc-compare` on six cores) |
| dc64060 | merged into the pin | KLU | the `loop` bench at ff_hot and ff_cold: the slew stage, 5 to 8 s at every other corner, took 554 s at ff_hot (6,767 time points in place of about 1,260) and was stopped at ff_cold (clean-clone `.ci/run` on six cores) |
| 25b0b3f | behind one resistor from the pin, 12.2 and 10.9 Ohm | KLU | the swing row at ss_hot (0 Vpp), the `loop` bench at three corners (a clip level of zero at ss_cold), the `slew` bench at sf_cold (an edge under 2 V), three offset samples whose bias did not start (`.ci/run` on two cores, stopped in its faults) |
| c86332a | behind one resistor | Sparse | the swing row at fs_cold (0 Vpp), the `loop` bench at three corners (ngspice errors, not read further), two offset samples whose bias did not start (`make rc-compare`) |
| 3cdf3ef | merged into the pin | Sparse | one offset sample, for which no DC method converged and the transient start found the bias dead (`make rc-compare`) |

The stalled slew deck of dc64060 ran normally with only VDD or only VSS merged, on the full RC netlist, and with Sparse (12 s). In the swing walk of 25b0b3f at ff_cold, KLU found a DC point at +0.25 mV of input with 5 mV of output and 4.5 dB of gain, where Sparse finds 0.69 V and 68.7 dB. The resistor was tried because it ran the stalled deck in 3.1 s with KLU, and it was dropped because both solvers then failed on DC points. KLU converged at every DC point of the two runs that merged into the pin, and Sparse ran every transient of the `ac`, `supply`, `cmfb`, `startup`, `swing`, `slew` and `loop` benches at all nine corners in the 3cdf3ef run (its `idle` runs were not read before the run was stopped), so each analysis takes the solver that held there. Sparse is about 1.6 times slower than KLU on the own extraction's transients, and still faster than KLU on the full RC netlist, so the full RC run of `make rc-compare` takes longer than before the transients moved to KLU. A clean transient takes 82 to 83 time points a clock cycle at every corner, and a stalled one took 5.4 times as many, so the bound of three times the clean count stops a stall before it costs more than three clean runs, and the log of the deck says when it did (`doc/ci_two_cores.md`).

## Slow start-up ramp

The `startup` bench ramps VDD and IBIAS from zero twice: in 1 us and slowly. The slow ramp lasts ten time constants of the block's slowest node, rounded up to whole clock cycles, and `benches/startup.tcl` computes it from the sizes.

The slowest node is the output common mode. The switched-capacitor CMFB corrects it once a cycle, when the switched capacitor Cs is shared with the sense capacitor Cc, so each cycle keeps Cc / (Cc + Cs) of the error. For c2p the MIM areas are 100 um2 (Cc, 10 by 10 um) and 25 um2 (Cs, 5 by 5 um), so the error falls by 0.8 a cycle and the time constant is -1 / ln 0.8 = 4.48 cycles, 1.75 us at 2.56 MHz. This predicts 1% settling in 20.6 cycles, and the `cmfb` bench reads 20 cycles at tt.

The bias nodes are faster. The largest, VBP, holds about 2 pF of PMOS gate (1,030 um2 of tail, PMOS sources and bias) and is pulled 1.5 V under VDD by the 10 uA replica in about 0.3 us.

A node that follows a ramp lags it by its time constant times the slope. Over ten time constants the lag is a tenth of the step, so the block passes through the states of a slowly rising supply, and a longer ramp shows nothing new. The slow ramp is 45 cycles, 17.58 us, in place of the earlier 100 us. At tt on the own extraction, the tail current at the end of the slow ramp read 84.604 uA against 84.605 uA after 100 us, and the output common mode 1.6611 V against 1.6612 V.

## Comparison with the full RC and the C-only netlist

`make rc-compare` runs the specification rows at the nine corners three times, on the own extraction, on signoff's full RC netlist and on its C-only netlist, and writes `build/rc-compare/c2p/compare.md`. It is not part of `make test`. The judged figures are gain, UGF, phase margin, swing, slew, current, the `loop` bench's crossovers and phase margins in both phases, and `noise_v2`. Each must lie within 1% of the full RC figure, and no farther from it than the C-only figure. The `sndr_db` figure scatters by about 0.4 dB from run to run, so it is printed beside the others and not judged, and so are the project's own rows.

The run below is `make rc-compare` on main 7259816, on six cores beside a two-core CI run (spec stages of 458 s on the own extraction, 2,476 s on the full RC netlist and 264 s on the C-only netlist). Every row passed on all three netlists. The table gives each figure's worst corner, as a percentage of the full RC figure.

| figure | own vs full RC | at | C-only vs full RC | at | corners where own is farther than C-only |
|---|---|---|---|---|---|
| gain | -0.017% | sf_cold | +0.121% | ff_cold | 0 |
| UGF | -0.019% | fs_cold | +0.611% | fs_cold | 0 |
| phase margin | -0.017% | ff_cold | +0.502% | ff_cold | 0 |
| swing | +0.435% | fs_hot | +0.820% | ss_hot | 0 |
| slew | -0.027% | ff_cold | -5.696% | fs_hot | 3 |
| supply current | -0.259% | fs_cold | -0.261% | fs_cold | 1 |
| loop crossover, phase 1 | -0.020% | fs_cold | +0.650% | ss_cold | 0 |
| loop phase margin, phase 1 | -0.028% | ff_cold | +0.870% | ff_cold | 0 |
| loop crossover, phase 2 | -0.066% | ff_hot | +0.615% | ff_cold | 0 |
| loop phase margin, phase 2 | -0.026% | ff_cold | +0.740% | ff_cold | 0 |
| `noise_v2` | +0.075% | fs_hot | -1.295% | fs_cold | 0 |
| `sndr_db`, printed only | +1.063% | fs_hot | +1.717% | fs_hot | |

Every judged figure of the own extraction lies within 0.44% of the full RC netlist, and within 0.07% apart from the swing and the supply current. Four corners are farther from the full RC figure than the C-only netlist, and they are listed in `tests/misses`:

- The slew rate at ff_cold, ff_hot and fs_cold reads 0.023 to 0.027% low on the own extraction and 0.017 to 0.022% high on the C-only one. Both are under a thirtieth of the 1% agreement, and the cause was not traced.
- The supply current at sf_hot reads 228.115 uA on the own extraction and 228.116 uA on the C-only one, against 228.627 uA on the full RC netlist. Neither holds the supply wiring, so both miss the same 0.51 uA, which that wiring makes. At every corner the own and C-only currents agree within 0.003%.

The C-only slew at fs_hot, 23.80 V/us against 25.24 V/us, is the one large difference of the C-only netlist and was not traced either. The own rows move by a few percent of small figures: the common-mode error and the start-up common-mode error are 9 to 15 mV, and the own extraction reads them up to 0.6 mV and 1.0 mV lower. `build/rc-compare/c2p/compare.md` gives every corner.

