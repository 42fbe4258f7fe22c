# Small modulator spec for the budget tests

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
    records 2 \
    startup 1024 \
    tone_bin 5 \
    plateau_db 1.0 \
    amplitudes_dbfs {-8 -6 -4}
