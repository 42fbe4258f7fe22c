# Spec dict of the c2p OTA

dict create \
    variant c2p \
    cl_pf 2.0 \
    gain_db 60 \
    ugf_mhz 20 \
    pm_deg 60 \
    swing_vpp 3.0 \
    current_ua 300 \
    slew_vus 30 \
    vdd 3.3 \
    vcm 1.65 \
    vicm 1.2 \
    ibias_ua 10 \
    fs_mhz 2.56
