* sweda_clock: two-phase non-overlapping clock and the bit latch, XSPICE
*
* CLK is the 2.56 MHz master, 0 to VDD. Phase 1 runs while CLK is high,
* phase 2 while it is low. A cross-coupled NOR pair makes the two phases;
* each phase's delayed copy (PHI1D, PHI2D) follows it by the delay td and
* feeds the other NOR through tf, so the next phase starts tf + tnor + tbuf
* after the delayed copy ends. The early phases drive the right-plate
* switches and open first. Every output and its complement come from one
* node through equal delays, so their edges coincide, and dac_bridge takes
* them to 0 and VDD with a finite edge.
*
* The latch takes the comparator's decision CMP (high for INP over INN)
* when phase 1 ends and holds it as BIT for phase 2. UP and DN are the
* reference switches' controls: phase 2's delayed copy while BIT is 1 and
* while it is 0, through the same output stage as PHI2D. The comparator is
* clocked by PHI1D, so it still holds its decision when the latch takes it.
*
* doc/modulator.md gives the timing as a table.

.subckt sweda_clock CLK CMP PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB
+ UP UPB DN DNB BIT BITB
+ params: tnor=1n tbuf=0.5n td=2n tf=5n tout=0.5n tedge=1n

* master and decision into the digital domain at half the supply
Ain [CLK CMP] [clk_d cmp_d] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

* true and complement of the master with equal delays
Aclk_t clk_d clk_t clock_gate
Aclk_b clk_d clk_b clock_not
.model clock_gate d_buffer(rise_delay={tnor} fall_delay={tnor})
.model clock_not d_inverter(rise_delay={tnor} fall_delay={tnor})

* cross-coupled NOR pair: phase 1 while CLK is high
Anor1 [clk_b back2] n1 clock_nor
Anor2 [clk_t back1] n2 clock_nor
.model clock_nor d_nor(rise_delay={tnor} fall_delay={tnor})
Ap1 n1 p1 clock_buf
Ap2 n2 p2 clock_buf
.model clock_buf d_buffer(rise_delay={tbuf} fall_delay={tbuf})

* delayed copies and the feedback
Ap1d p1 p1d clock_late
Ap2d p2 p2d clock_late
.model clock_late d_buffer(rise_delay={td} fall_delay={td})
Aback1 p1d back1 clock_back
Aback2 p2d back2 clock_back
.model clock_back d_buffer(rise_delay={tf} fall_delay={tf})

* latch: the decision when phase 1 ends, held through phase 2
Aend p1 p1_end clock_ends
.model clock_ends d_inverter(rise_delay=0.1n fall_delay=0.1n)
Alatch cmp_d p1_end NULL NULL bit_d bitb_d clock_latch
.model clock_latch d_dff(clk_delay=0.1n set_delay=0.1n reset_delay=0.1n ic=0 rise_delay=0.1n fall_delay=0.1n)

* reference switch controls: the delayed phase 2 gated by the bit
Aup [p2d bit_d] up_d clock_and
Adn [p2d bitb_d] dn_d clock_and
.model clock_and d_and(rise_delay=0.1n fall_delay=0.1n)

* output stage: true and complement through equal delays. The gated
* controls carry the AND's delay, so each phase gets one more buffer.
Aeq1 p1 p1_e clock_even
Aeq1d p1d p1d_e clock_even
Aeq2 p2 p2_e clock_even
Aeq2d p2d p2d_e clock_even
Aeqb bit_d bit_e clock_even
.model clock_even d_buffer(rise_delay=0.1n fall_delay=0.1n)
Ao1 p1_e o1 clock_out
Ao1b p1_e o1b clock_outb
Ao1d p1d_e o1d clock_out
Ao1db p1d_e o1db clock_outb
Ao2 p2_e o2 clock_out
Ao2b p2_e o2b clock_outb
Ao2d p2d_e o2d clock_out
Ao2db p2d_e o2db clock_outb
Aoup up_d oup clock_out
Aoupb up_d oupb clock_outb
Aodn dn_d odn clock_out
Aodnb dn_d odnb clock_outb
Aobit bit_e obit clock_out
Aobitb bit_e obitb clock_outb
.model clock_out d_buffer(rise_delay={tout} fall_delay={tout})
.model clock_outb d_inverter(rise_delay={tout} fall_delay={tout})

* to 0 and VDD with a finite edge
Adrive [o1 o1b o1d o1db o2 o2b o2d o2db oup oupb odn odnb obit obitb]
+ [PHI1 PHI1B PHI1D PHI1DB PHI2 PHI2B PHI2D PHI2DB UP UPB DN DNB BIT BITB] clock_drive
.model clock_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12 t_rise={tedge} t_fall={tedge})
.ends sweda_clock
