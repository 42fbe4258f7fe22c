# Hand sizing of the c2p OTA

The c2p OTA is a fully differential folded cascode with a PMOS input pair, NMOS fold sinks and cascodes, PMOS cascodes and current sources, a wide-swing bias from the 10 uA IBIAS and a switched-capacitor CMFB. This page gives the hand calculation behind the sizes of the first cut, which the sizer (`doc/sizer.md`) has replaced. The first cut's sizes are kept as a test case of the netlist writer in `tests/cases/netlist/first_cut_sizes.tcl`, and you can compare the sizer's results with the figures here.

## Currents

Every PMOS source device is built from one unit, a 4/2 um finger that carries 5 uA, and every NMOS sink from a 3/2 um finger that carries 5 uA. The bias diodes are two fingers each, so each mirror ratio is a finger count.

| device | fingers | current |
|---|---|---|
| tail | 16 | 80 uA |
| fold sink, fixed part, per side | 12 | 60 uA |
| fold sink, CMFB part, per side | 6 | 30 uA |
| PMOS source, per side | 10 | 50 uA |
| cascode branch, per side | | 90 - 40 = 50 uA |
| bias branches (IBIAS, VBP, VCN, VCP) | 2 each | 4 x 10 uA |

The total is 80 + 2 x 50 + 40 = 220 uA, under the 300 uA limit. The sinks carry 90 uA, more than the 80 uA tail, so neither cascode turns off while the pair is fully steered. Each output then slews at about 40 uA into 2.26 pF, or about 18 V/us, which is 35 V/us differential against the 30 V/us stretch row.

A third of each sink is driven by the CMFB. At balance the CMFB part carries exactly its share when its gate sits at the IBIAS voltage, which is the level the switched capacitors are precharged to.

## Input pair and UGF

The UGF row asks for 20 MHz with 2 pF per side. The CMFB capacitors add 0.2 pF (sense) and 0.05 pF (switched), so the load is about 2.26 pF before wiring. For 30 MHz at tt, with room for the 18% loss of gm from 0 C to 70 C and for wiring, the pair needs

    gm = 2 pi x 30 MHz x 2.26 pF = 430 uS per side.

At 40 uA per side that is gm/ID of about 11. The pair is drawn at gm/ID of about 13 (4 instances of 2 x 10/1 um per side, moderate inversion), which gives 527 uS per side at tt (ac.test, operating point at tt) and a hand UGF of 527 uS / (2 pi x 2.25 pF) = 37.3 MHz.

## Gain

The fold node sees the sinks and the pair drains, and each cascode multiplies that resistance by its intrinsic gain. With the device values of the operating point at tt:

| term | value |
|---|---|
| fold node, 1 / (sum of gds) | 85.6 kOhm |
| NMOS side, r6 + R_fold (1 + (gm6 + gmb6) r6) | 54 MOhm |
| PMOS side, r8 + R_src (1 + gm8 r8) | 29 MOhm |
| switched capacitor, 1 / (fs Cs) | 6.8 MOhm |
| output, all in parallel | 5.0 MOhm |

The gain is 527 uS x 5.0 MOhm = 2635, or 68.4 dB. Without the switched-capacitor load it would be about 80 dB, so the clocked CMFB costs about 12 dB. The `ac` bench therefore loads each output with 1/(fs Cs) from the switched capacitance measured at the corner.

The PMOS cascodes sit in their own n-wells with the bulk on the source. With the bulk on VDD the impact-ionisation current of the thick-oxide PMOS cascode flows to the well and bypasses the cascode, and at ff and 0 C the gain fell to 51 dB.

## Cascode bias

VCN comes from a weak NMOS diode (1/4 um) fed by a PMOS mirror, and VCP from a weak PMOS diode (1.3/2 um) fed by an NMOS mirror. They put about 0.5 V across the fold sinks and the PMOS sources. The IBIAS diode and the VBP diode each have a cascode replica with the main cascodes' current density, so the reference devices see nearly the same VDS as the devices they set.

## Switches and capacitors

The CMFB switches are transmission gates. The NMOS is the 0.42/0.5 um minimum, because the right-plate switches work near 1.05 V, where the PMOS is nearly off and the NMOS channel charge sets the injection. A 1/0.5 um NMOS moved the settled output common mode 34 mV above VCM, the minimum NMOS 19 mV. The PMOS is 2/0.5 um.

| capacitor | size | value at tt |
|---|---|---|
| sense, C_sense | 10 x 10 um MIM | 206 fF |
| switched, C_switch | 5 x 5 um MIM | 53 fF |

The output common mode settles within 1% of a VCM step in about 20 clock cycles.

## Simulated figures of the first cut

These figures belong to the first cut's hand sizes, not to the sizer's. The schematic figures come from `signoff sim signoff/ota.toml BENCH --schematic` and the extracted ones from `signoff run signoff/ota.toml` with a capacitance-only extraction, both at all nine corners. Each entry is the worst corner.

| figure | schematic | extracted |
|---|---|---|
| gain | 66.2 dB (ss_hot) | 65.2 dB (ss_hot) |
| UGF | 31.7 MHz (ss_hot) | 30.8 MHz (ss_hot) |
| phase margin | 84.1 deg (ff_hot) | 80.1 deg (ff_hot) |
| supply current | 234 uA (ff_cold) | 234 uA (fs_cold) |
| settled output common mode error | 20.9 mV (fs_hot) | 11.1 mV (fs_hot) |
| CMFB settling | 21 cycles (ff_hot) | 26 cycles (sf_hot) |

The extracted common-mode error is smaller than the schematic's. A likely cause is the wiring on the CMFB node (about 80 fF), which shares the charge that the right-plate switches inject, but no separate run has isolated it.

## Figures of the sized block, before and after RC extraction

The block that `make size` writes from `specs/ota_c2p.tcl` was first signed off on a capacitance-only extraction and is now signed off with wire resistance (`parasitics = "rc"`, 7,157 wiring resistors). Each entry is the worst of the nine corners from `signoff run signoff/ota.toml`.

| figure | extracted, C only, first benches | extracted, C only, lean benches | extracted, RC, lean benches |
|---|---|---|---|
| gain | 66.18 dB (ss_hot) | 66.18 dB (ss_hot) | 66.11 dB (ss_hot) |
| UGF | 36.01 MHz (ss_hot) | 36.01 MHz (ss_hot) | 35.82 MHz (ss_hot) |
| phase margin | 81.85 deg (ff_cold) | 81.85 deg (ff_cold) | 81.45 deg (ff_cold) |
| supply current | 230.71 uA (fs_cold) | 230.71 uA (fs_cold) | 231.31 uA (fs_cold) |
| settled output common mode error | 14.49 mV (fs_hot) | 14.79 mV (fs_hot) | 14.92 mV (fs_hot) |
| CMFB settling | 21 cycles (ff_hot) | 21 cycles (ff_hot) | 21 cycles (ff_hot) |
| start-up tail current error | | 0.28% (ff_cold) | 0.28% (ff_cold) |
| start-up output common mode error | | 14.71 mV (fs_hot) | 14.88 mV (fs_hot) |

The first column is the run on main fa6f573, with the benches as they were (1 ns steps, Sparse solver, 128, 64 and 160 cycles). The second is the same extraction with the benches of this release (KLU, 10 ns maximum step, 96, 48 and 160 cycles, and the `startup` bench), run with `signoff run signoff/ota.toml --only spec` on a copy without `parasitics = "rc"`. The third is `signoff run signoff/ota.toml` on main 6c662a3, the first commit with the lean benches and `parasitics = "rc"`. The lean benches move the common-mode error by 0.3 mV and leave the other figures unchanged. Wire resistance costs 0.07 dB of gain and 0.5% of UGF at ss_hot and 0.4 deg of phase margin at ff_cold, and adds 0.6 uA of supply current and 0.13 mV of common-mode error. The worst VGS prediction error grows from 68.1 to 72.0 mV (ss_hot, VCN net), under the 75 mV bar.

