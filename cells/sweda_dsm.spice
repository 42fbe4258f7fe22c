* sweda_dsm: second-order 1-bit Boser-Wooley modulator, fully differential
*
* Two delaying, noninverting, parasitic-insensitive integrators of gain
* C1/C2 = 1/2, each a c2p OTA with C1 = 1 pF and C2 = 2 pF of kit MIM
* capacitors at their drawn sizes (specs/modulator.tcl: one unit of
* c1_w_um by c1_l_um for C1, c2_units of the same for C2), a StrongARM
* comparator on the second integrator's output, and the XSPICE clock and
* latch. Every switch is a sweda_tgate.
*
* Each integrator, p side (the n side is its mirror image):
*   phase 1: left plate L to the input through PHI1D, right plate R to
*            VCMI through PHI1; R opens first (bottom-plate sampling)
*   phase 2: R to the OTA's inverting input X through PHI2, L to VREFP
*            through UP (latched bit 1) or to VREFN through DN (bit 0)
*   C2 from X to the output, the MIM's top plate on X; a reset switch
*   across C2, closed while RST is high
* The first integrator samples INP and INN, the second the first's
* outputs, so u1 += (x - y VREF) / 2 and u2 += (u1 - y VREF) / 2 each
* cycle, with y the bit decided in the same cycle's phase 1. The
* comparator decides on the second integrator's output during PHI1D, and
* the clock cell latches its OUTP when phase 1 ends.
*
* The MIM's top plate (first terminal) sits on the right plate and on
* the OTA's input, the side with no driver. Each OTA's CMFB control node
* is brought out, as on the OTA itself, for a bench's operating point;
* the chip leaves it open. The OTA's output common-mode reference VCM is
* also the common mode of the input and of VREFP and VREFN, so that the
* OTAs' input common mode settles at VCMI.

.subckt sweda_dsm VDD VSS INP INN VREFP VREFN VCM VCMI IBIAS1 IBIAS2 CLK RST RSTB
+ BIT BITB OUT1P OUT1N OUT2P OUT2N CMFB1 CMFB2

* clock, latch and comparator
Xclock CLK CMP PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB UP UPB DN DNB BIT BITB sweda_clock
Xcomparator OUT2P OUT2N PHI1D CMP CMPN VDD VSS sweda_comparator

* first integrator
Xota1 VDD VSS X1P X1N OUT1P OUT1N IBIAS1 VCM PHI1 PHI1B PHI2 PHI2B CMFB1 sweda_ota_c2p
XS1in_p INP L1P PHI1D PHI1DB VDD VSS sweda_tgate
XS1in_n INN L1N PHI1D PHI1DB VDD VSS sweda_tgate
XS1cm_p R1P VCMI PHI1 PHI1B VDD VSS sweda_tgate
XS1cm_n R1N VCMI PHI1 PHI1B VDD VSS sweda_tgate
XS1x_p R1P X1N PHI2 PHI2B VDD VSS sweda_tgate
XS1x_n R1N X1P PHI2 PHI2B VDD VSS sweda_tgate
XS1up_p VREFP L1P UP UPB VDD VSS sweda_tgate
XS1up_n VREFN L1N UP UPB VDD VSS sweda_tgate
XS1dn_p VREFN L1P DN DNB VDD VSS sweda_tgate
XS1dn_n VREFP L1N DN DNB VDD VSS sweda_tgate
XS1rst_p X1N OUT1P RST RSTB VDD VSS sweda_tgate
XS1rst_n X1P OUT1N RST RSTB VDD VSS sweda_tgate
XC1s_p R1P L1P sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1s_n R1N L1N sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1i_p1 X1N OUT1P sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1i_p2 X1N OUT1P sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1i_n1 X1P OUT1N sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC1i_n2 X1P OUT1N sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* second integrator
Xota2 VDD VSS X2P X2N OUT2P OUT2N IBIAS2 VCM PHI1 PHI1B PHI2 PHI2B CMFB2 sweda_ota_c2p
XS2in_p OUT1P L2P PHI1D PHI1DB VDD VSS sweda_tgate
XS2in_n OUT1N L2N PHI1D PHI1DB VDD VSS sweda_tgate
XS2cm_p R2P VCMI PHI1 PHI1B VDD VSS sweda_tgate
XS2cm_n R2N VCMI PHI1 PHI1B VDD VSS sweda_tgate
XS2x_p R2P X2N PHI2 PHI2B VDD VSS sweda_tgate
XS2x_n R2N X2P PHI2 PHI2B VDD VSS sweda_tgate
XS2up_p VREFP L2P UP UPB VDD VSS sweda_tgate
XS2up_n VREFN L2N UP UPB VDD VSS sweda_tgate
XS2dn_p VREFN L2P DN DNB VDD VSS sweda_tgate
XS2dn_n VREFP L2N DN DNB VDD VSS sweda_tgate
XS2rst_p X2N OUT2P RST RSTB VDD VSS sweda_tgate
XS2rst_n X2P OUT2N RST RSTB VDD VSS sweda_tgate
XC2s_p R2P L2P sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2s_n R2N L2N sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2i_p1 X2N OUT2P sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2i_p2 X2N OUT2P sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2i_n1 X2P OUT2N sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XC2i_n2 X2P OUT2N sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends sweda_dsm
