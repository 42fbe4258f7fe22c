# Decimator

The decimator turns the modulator's 1-bit stream at 2.56 MHz into 22-bit words at 20 kHz. It is a sinc3 filter in CIC form, `rtl/sweda_sinc3.v`: three integrators at the bit rate and three combs at the word rate, with a decimation ratio of 128 and a differential delay of one word.

| port | direction | width | function |
|---|---|---|---|
| `clk` | input | 1 | the bit clock, 2.56 MHz; every register takes its value on the rising edge |
| `rst` | input | 1 | synchronous reset, active high; clears every register and the phase counter |
| `bit_in` | input | 1 | the modulator's latched decision, 1 for +1 and 0 for -1 |
| `word` | output | 22, signed | the decimated word, held for 128 clocks |
| `valid` | output | 1 | high for the one clock after each new word |

The integrators add the bit as 0 or 1. After the combs, the filtered stream lies between 0 and 128^3 = 2^21, and the word is that value less 2^20. A word is therefore half of what the same filter gives on the +1/-1 stream: +2^20 (1,048,576) is positive full scale at all ones, -2^20 is negative full scale at all zeros, and 0 is mid-scale. The mean of the +1/-1 stream over the kernel is the word divided by 2^20.

The registers are 22 bits wide and wrap. The filter's output for a 0/1 input spans 2^21 + 1 values, so 22-bit arithmetic modulo 2^22 gives every word exactly, whatever the integrators have wrapped to. A 21-bit build gives every word right except positive full scale, which it wraps to -2^20. The +1/-1 form would need 23 bits, because its extremes, +2^21 and -2^21, are the same number modulo 2^22.

## Timing

After `rst` falls, the first rising edge takes bit 0. The edge that takes bit 128k + 127 also loads word k, and `valid` is high from that edge to the next. Word k is the sinc3 kernel of 382 taps (3 x 128 - 2) applied to the bits up to and including bit 128k + 127. The registers start from zero, which is the same as zeros before reset, so words 0 and 1 cover only the bits since reset. Every word is compared, the two start-up words included.

## Verification

Every word is compared with `tests/check/sinc3.py`, which models the filter twice in exact integers: as the 382-tap kernel applied to the bits, and as the same CIC with registers that wrap at 2^22. The two models must agree before either is used.

| run | what it does |
|---|---|
| `make decimator-exact` | builds the Icarus testbench `tests/rtl/sweda_sinc3_tb.v`, feeds it the 4,096 bits of `tests/cases/decimator/vector.bits` and compares its 32 words |
| `make decimator-cosim` | builds the same Verilog with `ngspice vlnggen`, runs it in ngspice through d_cosim on the same bits with a 2.56 MHz clock, and compares the 32 words it writes to a VCD |
| `make decimator` | both, then the loop's own 4,352 bits at tt through the testbench and the SNDR before and after decimation |

The test vector is the first 4,096 bits that the behavioural loop wrote after start-up at tt at its peak level (-6 dBFS), with 512 ones spliced in from bit 1,536 and 512 zeros from bit 2,048. Each run covers two whole kernels, so words 14 and 15 are +2^20 and words 18 and 19 are -2^20. `loop_tt.bits` holds the loop's 4,352 bits unchanged. Both files were written by `make decimator-bits` on main e88d1c3, which runs the `loop` bench at tt once and cuts its record with `bin/sweda bitstream`. Their headers say so. `trnoise` does not repeat, so the files are committed rather than remade.

`tests/decimator.test` holds the hand calculations. All ones give words 0 and 1 of C(130,3) - 2^20 = -690,816 and C(258,3) - 3 C(130,3) - 2^20 = 707,200, then +2^20. All zeros give -2^20 from the first word. Alternating bits give 0 from word 2 on, because half the bit rate is a null of the sinc3. The same file applies the two deliberate test bugs in `tests/cases/decimator/` to copies. The first, `narrow_register.patch`, makes the registers 21 bits wide, and the comparison rejects words 14 and 15. The second, `comb_late.patch`, makes the combs sample one clock late. A missing bit file, a short one, a garbled bit and a garbled word each fail. The modulator's sign-off runs both patches as faults of `make decimator-exact`, and `comb_late` again through `make decimator-cosim`.

### The d_cosim bench

`bin/sweda cosim` builds the module with `ngspice vlnggen` in its own folder and reads the port order from the `inputs.h` and `outputs.h` files that vlnggen writes. Verilator lists the ports by storage size, not in the module's order, so `valid` comes before `word` on the d_cosim instance. Each bus is connected most significant bit first, which is the order that d_cosim expects. The clock is a 3.3 V pulse at 2.56 MHz through an ADC bridge. A d_source drives `rst` for two clocks and then one bit per clock, a quarter period after each falling edge. The words are read from the VCD that `eprvcd` writes, at each rising edge of `valid`, and the bench fails unless it finds one word for every 128 bits.

### Run times

On an 8-core machine, on main e88d1c3 with other runs going:

| step | time |
|---|---|
| `iverilog` of the testbench | 0.01 s |
| the Icarus run on 4,096 bits | 0.05 s |
| `ngspice vlnggen`, building the Verilator model | 8.6 to 10.4 s |
| the d_cosim run on 4,096 bits | 0.8 to 0.9 s |
| `make decimator`, whole | 10.4 s |

## SNDR before and after decimation

`bin/sweda decimated-sndr` reads the SNDR of the bit stream and of the words over the same span, with the modulator spec's record of 4,096 bits (32 words), tone bin 5 and band edge at bin 16. The words' band edge, 10 kHz, is half their rate. `tests/check/sinc3.py sndr` recomputes both within 0.01 dB.

| record | bit stream | words | change |
|---|---|---|---|
| `loop_tt.bits`, one record (`make decimator` on main e88d1c3) | 80.52 dB | 83.76 dB | +3.25 dB |
| all 64 records of the same loop run (`make decimator-study` on main e88d1c3) | 82.50 dB | 87.25 dB | +4.75 dB |
| linear model | | | +4.51 dB |

The words read higher because the sinc3 weights the band down toward its edge, where the shaped quantization noise lies. Its response falls to -11.8 dB at 10 kHz, while the tone at 3.125 kHz loses only 1.05 dB. The noise around multiples of 20 kHz aliases into the band, but the sinc3's nulls sit there. The linear model of `tests/check/sinc3.py` takes white quantization noise through the NTF (1 - z^-1)^2 and the sinc3, with every alias folded in. It gives -1.05 dB at the tone and -5.57 dB of noise in the band, so +4.51 dB, within 0.24 dB of the 64 records. A single record reads 2 to 3 dB either way, as the loop's own SNDR does.

The gain is the droop's doing and is not resolution. With the droop divided out of each bin, as a compensating filter after the sinc3 would leave it, the 64 records read 79.97 dB, 2.53 dB under the bit stream, and the linear model gives 3.04 dB for the aliases alone. A sinc3 that decimates straight to twice the band folds the noise between 10 and 30 kHz into the band edge with the same weight as the edge itself. A design that needs the bit stream's SNDR after decimation would stop the sinc3 at a higher word rate and finish with a sharper filter. The 80 dB row is read on the bit stream, not on the words.
