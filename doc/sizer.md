# Sizer

The sizer turns the OTA spec dict and the loop budget's OTA limits into the sizes of the fully differential folded-cascode OTA. It works in the gm/ID method from the device tables and predicts the block's figures at each of the nine sign-off corners, so you can compare them with the extracted block.

    make size                     # build/ota/c2p/sizes.tcl, sweda_ota_c2p.spice, predicted.csv
    bin/sweda size -limits build/budget/ota_limits.tcl specs/ota_c2p.tcl build/ota/c2p
    make signoff report           # build/ota/c2p/report.md, predicted beside simulated

Nothing is written when the spec dict or the limits miss a key, hold a word where a number belongs, or ask for what the tables cannot give. The message names the key, for example `sizer: ugf_mhz: 200 MHz needs gm/ID 77.9 in the pair at 40 uA, which the tables cannot give; it needs more current than current_ua 300 allows`.

## Inputs

| spec key | meaning |
|---|---|
| cl_pf | load per side in pF |
| gain_db, ugf_mhz, pm_deg | open-loop rows |
| swing_vpp | differential output swing |
| current_ua | supply current, bias included |
| slew_vus | differential slew rate |
| vdd, vcm, vicm | supply, output and input common mode |
| ibias_ua, fs_mhz | reference current and clock rate |

Each target is the stricter of the spec dict's value and the budget's limit (`gain_db_min`, `ugf_mhz_min`, `slew_vus_min`, `swing_vpp_min`). The budget's noise limit `noise_v2_max`, with `band_hz` and `noise_low_hz`, sets the lengths of the sinks and sources.

## Method

Every mirror is built of unit fingers that carry half of IBIAS (5 uA), so each ratio is a finger count and the bias diodes have two fingers each.

1. The tail is sized for the slew rate into the load at the high MIM corner (CL, the CMFB capacitors, 0.1 pF of drains and 0.08 pF of wiring), in fours of fingers. The sinks carry 12.5% more than the tail, in sixes of fingers, a third of them on the CMFB, so neither cascode turns off while the pair is fully steered. The PMOS sources carry the rest.
2. The pair is sized at gm/ID 13 at its worst corner, or higher if the UGF needs it, with L = 1 um and four instances of two fingers per side.
3. The cascodes run at gm/ID 10 (NMOS) and 8 (PMOS). The swing leaves vcm - swing/4 of headroom under each output (0.9 V at 3.0 Vpp). The cascode's vdsat and a 0.1 V margin for each device are taken off, and the rest sets the least gm/ID of the sinks and sources, never under 4.
4. The sinks and sources take the shortest length of 1, 1.5, 2, 3 and 4 um that keeps the noise in band under `noise_v2_max`, or the longest.
5. The cascodes take the shortest length that gives the gain row plus 3 dB at the centre and at the swing edge, at every corner.
6. The VCN and VCP diodes (L = 4 um) are sized at tt so that the sinks and sources sit at their planned VDS.

Each worst corner is picked over the process tables apart from the MIM corner, so a mix-up of two tables moves the predictions, never the sizes.

## Predictions

For each corner the sizer finds the DC point from the tables, with every mirror at its own VDS and the output common mode at VCM, and writes one row of `predicted.csv`.

| column | meaning |
|---|---|
| gm_us | pair gm times the share of the fold-node current that reaches the held outputs |
| gain_db, gain_edge_db | open-loop gain with the 1/(fs Cs) load, at the centre and at the swing edge |
| ugf_mhz, pm_deg | gm over the output load; margin from the fold-node and PMOS cascode-source poles |
| current_ua, slew_vus | supply current with IBIAS; tail current over the output load |
| vgs_ibias_v, vsg_vbp_v, vgs_cmfb_v, vgs_vcn_v, vsg_vcp_v | gate voltages of the rail-sourced devices |
| gain_short_db | the gain with every cascode at 0.5 um |
| noise_v2, white_nv | OTA noise in band at the input; white density |

The tables hold no body effect. The NMOS cascodes use gamma 0.70 V^0.5 and 2 phi_F 0.8 V, fitted to the VGS shift of a 10/2 um nfet at 30 uA (tt, 27 C) for VSB of 0 to 1 V. The flicker estimate uses the gate-referred density at 1 Hz times W L, 5.5e-10 V2 um2 for the nfet and 9.0e-11 for the pfet, from `.noise` of a 3/2 um nfet and a 4/2 um pfet at 5 uA (tt, 27 C). It varies by about 30% with bias, so the noise column is an estimate. The white noise folds as the budget folds it, scaled by the predicted UGF against the UGF row.

## Results on c2p

`make size` on the committed spec gives a tail of 80 uA, sinks of 90 uA and branches of 50 uA per side (231 uA in all at fs_cold), sinks and sources at L = 4 um and cascodes at L = 1 um. The predicted worst corners are 67.0 dB of gain and 34.6 MHz of UGF at ss_hot, 81.0 deg of phase margin at fs_cold and a slew rate of 34.3 V/us.

The noise in band is predicted at 1.08e-10 V2 (ff_hot), over the budget's 7.9e-11 V2 even with the longest sinks and sources. About two thirds of it is white noise, which the closed-loop bandwidth folds into the band, and the rest is flicker noise of the sinks. The sizer prints the miss. The SNDR row judges it once the loop bench exists.

The `predict` bench on the extracted block (`signoff sim signoff/ota.toml predict`) gave these worst errors: gm 2.9% (tt), UGF 5.8% (fs_cold) and VGS 68.1 mV (ss_hot). The VGS error is largest on the VCN net, whose 1.39 um diode is much narrower than the 5 um finger of the tables, and is 20 to 25 mV on the other nets.
