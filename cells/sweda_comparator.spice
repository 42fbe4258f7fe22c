* sweda_comparator: StrongARM latch comparator of thick-oxide devices
*
* CLK high evaluates, CLK low resets. In reset the PMOS switches pull the
* latch nodes XP and XN and the pair's drains DP and DN to VDD, so no
* decision carries into the next one, and both outputs sit low. When CLK
* rises the tail discharges the pair's drains at rates set by INP and INN,
* the cross-coupled inverters regenerate, and OUTP goes high for INP over
* INN, OUTN for INN over INP. Each output is a latch node through an
* inverter, which also loads both latch nodes alike.
*
* Sizes in um; doc/modulator.md gives the reasons.

.subckt sweda_comparator INP INN CLK OUTP OUTN VDD VSS
* tail and input pair, each drawn as mirrored halves
XMTA TAIL CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMTB TAIL CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XM1A DP INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM1B DP INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2A DN INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XM2B DN INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
* cross-coupled NMOS on the pair's drains
XM3 XP XN DP VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XM4 XN XP DN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
* cross-coupled PMOS
XM5 XP XN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XM6 XN XP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
* reset switches
XMR1 XP CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMR2 XN CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMR3 DP CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMR4 DN CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
* output inverters: XP falls when INP is over INN, so OUTP = not XP
XMOPN OUTP XP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMOPP OUTP XP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMONN OUTN XN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMONP OUTN XN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends sweda_comparator
