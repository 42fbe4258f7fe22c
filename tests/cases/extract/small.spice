* small extracted block: two supplies in pieces, one signal net in pieces
.subckt small VDD VSS OUT IN
X0 OUT__a1 IN VSS__a1 VSS__a2 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X1 OUT__a2 IN VDD__a1 VDD__a2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
Rw0 VDD VDD__a1 1.5
Rw1 VDD__a1 VDD__a2 2.5
Rw2 VSS VSS__a1 3
Rw3 VSS__a1 VSS__a2 4
Rw4 OUT OUT__a1 10
Rw5 OUT OUT__a2 20
Cw0 OUT__a1 VSS__a2 1e-15
Cw1 OUT VDD__a2 2e-15
.ends
