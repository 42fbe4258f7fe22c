# Spec dict of the second-order modulator

# The loop is Boser-Wooley, 1-bit, two delaying integrators with gains 1/2
# and 1/2, fully differential, full scale plus or minus VREF. VREF is not
# set here, so the budget derives it from the OTA swing; give vref_v to fix it.
#
# C1 is drawn as one kit MIM capacitor of c1_w_um by c1_l_um, 1.00 pF at
# tt (2.0 fF/um2 and 0.16 fF/um of edge from the kit's model), and C2 as
# two of the same, so the ratio holds whatever the cap corner. The switch
# is a transmission gate of one nfet and one pfet of the thick-oxide kind,
# drawn at these sizes by cells/sweda_tgate.spice; the loop bench takes
# its on-resistance for the kT/C run. The pfet is three times the nfet
# because the gate's resistance peaks where the nfet is near cut-off, at
# 2.0 to 2.2 V, and at twice the nfet it read 1369 Ohm at ss_hot, over
# ron_ohm_max (doc/modulator.md).
#
# The density bench holds the input at density_input of full scale, an
# exact ratio of the reference, resets both integrators for density_reset
# cycles, lets the loop run density_startup cycles and counts the ones of
# the next density_counted (the locked row's 3/8 over 512 cycles after
# start-up).
dict create \
    fs_hz 2.56e6 \
    band_hz 10e3 \
    order 2 \
    bits 1 \
    gains {0.5 0.5} \
    c1_pf 1.0 \
    c2_pf 2.0 \
    nonoverlap_ns 5 \
    temp_max_c 70 \
    cap_low_ratio 0.88 \
    cap_high_ratio 1.12 \
    cin_pf 0.2 \
    cout_pf 0.3 \
    c_next_pf 1.0 \
    sndr_db 80 \
    noise_share 0.5 \
    leak_loss_db 0.1 \
    slew_share 0.25 \
    switch_share 0.2 \
    record 4096 \
    records 8 \
    startup 1024 \
    tone_bin 5 \
    plateau_db 1.0 \
    amplitudes_dbfs {-12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2} \
    c1_w_um 22.2 \
    c1_l_um 22.2 \
    c2_units 2 \
    switch_wn_um 6 \
    switch_wp_um 18 \
    switch_l_um 0.5 \
    density_input 0.375 \
    density_reset 4 \
    density_startup 64 \
    density_counted 512
