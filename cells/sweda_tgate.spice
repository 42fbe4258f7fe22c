* sweda_tgate: transmission gate of the modulator's switches
*
* One nfet_g5v0d10v5 and one pfet_g5v0d10v5 in parallel between A and B;
* the switch is closed with G at VDD and GB at VSS. Each body sits on
* its rail. The sizes are the modulator spec dict's switch_wn_um,
* switch_wp_um and switch_l_um (specs/modulator.tcl), which the loop
* bench also takes; doc/modulator.md derives them from ron_ohm_max.

.subckt sweda_tgate A B G GB VDD VSS
XMN A G B VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
XMP A GB B VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5
.ends sweda_tgate
