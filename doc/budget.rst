Loop budget
===========

The loop budget turns the modulator's specification into limits on the OTA.
The modulator is the Boser-Wooley second-order loop: a 1-bit quantizer, two
delaying integrators with gains 1/2 and 1/2 (C1 = 1 pF sampling, C2 = 2 pF
integrating), fs = 2.56 MHz and a 10 kHz band, so OSR = 128. Full scale is
the differential reference, plus or minus VREF. The budget simulates the ideal
loop, takes its peak SQNR and integrator swing, and derives the gain, UGF,
slew rate, swing, switch on-resistance and noise that the OTA and the switches
must reach. The sizer reads the limits from ``build/budget/ota_limits.tcl``.

Every figure of the budget in this guide was printed by ``make budget``
(which runs ``bin/sweda budget build/budget``) on the commit that added the
guide. The budget is deterministic, so the same inputs print the same figures.
The MIM figures come from ``tests/budget_sim.test``, run on the same commit.

Running the budget
------------------

.. code-block:: sh

   make budget
   bin/sweda budget -modulator specs/modulator.tcl -ota specs/ota_c2p.tcl -vref 1.0 build/budget

The command prints the budget and writes two files:

========================== ===================================================
file                       holds
========================== ===================================================
``ota_limits.tcl``         a spec-dict fragment: ``vref_v``, the noise band
                           (``band_hz``, and ``noise_low_hz``, the lower edge
                           of the lowest noise bin) and every limit, with a
                           header naming the command and its inputs
``budget.txt``             the printed budget
========================== ===================================================

``-vref`` fixes the differential reference. Without it, VREF is derived from
the OTA swing (see Swing and VREF below). A missing spec file, a missing key,
a value that is not a number, a negative OSR, an order other than 2 or a
quantizer of more than 1 bit stops the command with a message that names the
key, and nothing is written.

The modulator spec dict
-----------------------

``specs/modulator.tcl`` holds the loop and the estimates that the budget
needs. The OTA spec dict (``specs/ota_c2p.tcl``) gives the swing row
(``swing_vpp``), the load per side (``cl_pf``) and the UGF row (``ugf_mhz``).

==================== ========== ==================================================
key                  value      meaning
==================== ========== ==================================================
fs_hz, band_hz       2.56e6,    sample rate and signal band; OSR = fs/(2 f_B)
                     10e3
order, bits, gains   2, 1,      the loop; only this loop is simulated
                     1/2 1/2
c1_pf, c2_pf         1, 2       sampling and integrating capacitors
nonoverlap_ns        5          time lost to the non-overlap in each half period
temp_max_c           70         hottest corner, for kT/C
cap_low_ratio        0.88       MIM capacitance at the low and high cap corners
cap_high_ratio       1.12       over tt (checked by ``tests/budget_sim.test``)
cin_pf               0.2        OTA input capacitance at the virtual ground
cout_pf              0.3        OTA output capacitance with the CMFB capacitors
c_next_pf            1.0        the next integrator's C1, sampled in phase 1
sndr_db              80         the SNDR row; sets the settling error
noise_share          0.5        circuit noise at most this share of the
                                quantization noise
leak_loss_db         0.1        SQNR lost to integrator leakage
slew_share           0.25       share of the settling time spent slewing
switch_share         0.2        share of the linear time constant given to
                                the switches
record, records,     4096, 8,   spectrum: coherent records averaged after
startup, tone_bin    1024, 5    start-up, tone on an odd bin
plateau_db           1.0        width of the SQNR plateau
amplitudes_dbfs      -12 to -2  fixed amplitude grid, 1 dB steps
==================== ========== ==================================================

``cin_pf`` and ``cout_pf`` are estimates from the first cut. The input pair
(80 um of 1 um PMOS per side) gives about 0.15 pF of gate capacitance
(1.83 fF/um from a lookup of ``cgg_w_ff`` in the tt table at 27 C, L = 1 um,
VDS = 0.8 V and gm/ID 15), and the CMFB capacitors and the two drains give
about 0.3 pF on each output. The sizer replaces them once it has sized the
block.

The loop
--------

The simulated loop is normalised to VREF, with y = sign(u2) and both
integrators updated from the previous state:

.. code-block:: text

   u1[n+1] = u1[n] + a1 (x[n] - y[n])
   u2[n+1] = u2[n] + a2 (u1[n] - y[n])

With a linear quantizer of gain k = 1/(a1 a2) = 4, this loop has the NTF
(1-z^-1)^2 of the textbook and an STF of z^-2, one delay more than the
textbook's z^-1 (Oversampling Converters and PLLs, 14.2, second-order noise
shaping). The budget gives all three forms and also derives the NTF and STF
from the gains, so you can see that the loop's own STF is z^-2:

================================= ============ ============
at 10 kHz                         magnitude    phase
================================= ============ ============
NTF (1-z^-1)^2                    -64.4 dB     178.59 deg
STF z^-1 (textbook)               0 dB         -1.41 deg
STF z^-2 (this loop)              0 dB         -2.81 deg
NTF from the gains                -64.4 dB     178.59 deg
STF from the gains                0 dB         -2.81 deg
================================= ============ ============

Peak SQNR
~~~~~~~~~

The formula of the linear model, 6.02N + 1.76 - 12.9 + 50 log(OSR), gives
100.2 dB at OSR 128. The simulated 1-bit loop peaks at 83.5 dB (at -7 dBFS),
more than 16 dB lower, because a 1-bit quantizer overloads well before full
scale and its gain is not the linear model's. The budget is therefore sized
against the simulated figure and never against the formula.

Each amplitude of the grid is one run of the loop: 1024 start-up cycles, then
eight coherent records of 4096 points with the tone on bin 5 (3.125 kHz). The
spectrum of each record is taken with ``math::fourier`` from tcllib under a
periodic Hann window, and the eight power spectra are averaged. The signal
is bins 3 to 7, and the noise is every other bin of the band (bins 2 to 16,
up to 10 kHz), leaving out bins 0 and 1 where a Hann window spreads DC. A
symmetric window is not coherent with the record and reads low.

============ ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
dBFS         -12     -11     -10     -9      -8      -7      -6      -5      -4      -3      -2
SQNR (dB)    80.47   81.66   82.64   81.70   83.36   83.47   82.53   83.32   81.60   78.61   76.05
============ ======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

From -8 to -5 dBFS the SQNR lies on a plateau about 1 dB wide, and an
averaged spectrum of eight records still scatters by about that much. Which
point of the plateau reads highest is therefore chance. The budget takes the
peak for the noise budget, and the plateau edge (the largest amplitude within
``plateau_db`` of the peak, -5 dBFS at 83.3 dB) for the swing and the slew
rate, so that the OTA does not clip anywhere on the plateau.

Swing and VREF
~~~~~~~~~~~~~~

At the plateau edge the first integrator reaches 1.421 VREF and the second
1.119 VREF, so the first integrator sets the swing. VREF is the OTA swing row
over twice that state, rounded down to 50 mV: 3.0 / (2 x 1.421) = 1.056, so
VREF = 1.05 V differential, and the OTA must swing 2 x 1.421 x 1.05 = 2.98 Vpp.
A VREF given with ``-vref`` or as ``vref_v`` in the spec dict is used as it
is, and the swing limit follows from it.

OTA limits
----------

======================== =============== ======================= =====================
limit                    value           from                    specification row
======================== =============== ======================= =====================
gain_db_min              47.8 dB         integrator leakage      gain, 60 dB
ugf_mhz_min              11.1 MHz        settling                ugf, 20 MHz
slew_vus_min             15.3 V/us       largest step            slew, 30 V/us
                                                                 (stretch)
swing_vpp_min            2.98 Vpp        integrator swing        swing, 3.0 Vpp
ron_ohm_max              1314 Ohm        RC settling             none (switches)
noise_v2_max             7.9e-11 V2      noise share less kT/C   sndr, 80 dB
noise_nv_max             89.0 nV/rtHz    the same over 10 kHz
white_nv_max             13.5 nV/rtHz    the same, white, folded
======================== =============== ======================= =====================

Every row of the specification lies at or beyond the budget's limit, so the
specification binds for gain, UGF, slew rate and swing, and the budget adds
the on-resistance and the noise. The sizer takes the tighter of the two.

Gain
~~~~

With a finite gain A, each integrator's pole moves from 1 to about
1 - (C1/C2)/A. With both integrators leaking by e, the in-band NTF becomes
about (w^2 + e^2)^2, and integrating it to pi/OSR raises the quantization
noise by 1 + (10/3) x^2 + 5 x^4, with x = e OSR/pi. A loss of 0.1 dB gives
x = 0.0832, e = 2.04e-3 and A = 0.5/e = 245, or 47.8 dB.

UGF
~~~

The settling time is half a period less the non-overlap,
195.3 - 5 = 190.3 ns. The settling error is half an LSB at the resolution
of the SNDR row: (80 - 1.76)/6.02 = 13.0 bits, so e = 6.1e-5, which takes
ln(1/e) = 9.70 time constants. Slewing takes 25% of the time and the
switches 20% of the time constant, so the OTA's closed-loop time constant
must be at most 0.8 x 0.75 x 190.3 / 9.70 = 11.8 ns.

The OTA settles in two phases. In phase 2 it integrates, with a feedback
factor beta = C2/(C1 + C2 + Cin) = 0.625 and a load of
C2 (C1 + Cin)/(C1 + C2 + Cin) + Cout = 1.05 pF. In phase 1 the next
integrator samples its output, with beta = C2/(C2 + Cin) = 0.909 and a load
of C1 + C2 Cin/(C2 + Cin) + Cout = 1.48 pF. Both loads are taken at the high
cap corner (x 1.12). The needed gm = C_L/(beta tau) is 160 uS in phase 2 and
155 uS in phase 1. Into the specification's load of 2 pF per side plus Cout,
160 uS is a UGF of 11.1 MHz.

Slew rate
~~~~~~~~~

The largest charge that the OTA moves in one phase is the next integrator's
C1 charged to the first integrator's state in phase 1:
1.421 x 1.05 V x 1.12 pF = 1.67 pC. The steps of phase 2 (0.78 and
0.82 VREF into 1.18 pF) move less. Moving 1.67 pC in 25% of the settling time
(47.6 ns) takes 35.1 uA, which slews the specification's load at 15.3 V/us
differential.

Switch on-resistance
~~~~~~~~~~~~~~~~~~~~

C1 is charged through two switches in series in each phase. Their time
constant 2 Ron C1 may take 20% of the 11.8 ns budget of the OTA, at the high
cap corner: Ron = 0.2 x 0.75 x 190.3 ns / 9.70 / (2 x 1.12 pF) = 1314 Ohm.
The limit belongs to the switches of the modulator, not to the OTA.

Noise
~~~~~

All noise is referred to the modulator input, differential, in the band.
At VREF = 1.05 V the peak (-7 dBFS, 83.47 dB) leaves a quantization noise of
4.95e-10 V2. Circuit noise may add half of that, 2.47e-10 V2, so that
quantization and circuit noise together are 1.76 dB above quantization alone.
With the 0.1 dB of leakage, the loop reads 83.5 - 0.1 - 1.76 = 81.6 dB with
the budget spent, 1.6 dB over the 80 dB row.

kT/C is sampled in both phases on both sides, 4kT/(C1 OSR) at 70 C on the
low-corner C1 (0.88 pF): 1.68e-10 V2. The OTA may add the rest, 7.9e-11 V2,
or 89 nV/rtHz averaged over the band. White noise of the OTA folds into the
band from its closed-loop bandwidth: at the UGF row (20 MHz into 2.3 pF, so
39 MHz into the phase-2 load) the fold is
(pi/2) beta f_u ((C1 + Cin)/C1)^2/(fs/2) = 43.2, and the white density may be
at most 89/sqrt(43.2) = 13.5 nV/rtHz if the OTA has no 1/f noise. The fold
grows with the UGF, so the sizer evaluates the white noise at the UGF it
predicts.

The 90 dB stretch row is out of reach with this loop. Even with no circuit
noise at all, the ideal 1-bit loop peaks at 83.5 dB.

The lecture's example
---------------------

Oversampling Converters and PLLs, 14.2, Ex. 14.5 asks for the sample rate
that gives 96 dB in a 25 kHz band from a 1-bit converter. The budget
recomputes it from the same formulas and prints it beside the quoted rates.
It is compared and not gated.

===================== ================ =============== =============
order                 from 6.02N+1.76  from 6 dB       quoted
===================== ================ =============== =============
plain oversampling    33.2 THz         50 THz          54 MHz
first order           64.9 MHz         74.4 MHz        75 MHz
second order          5.26 MHz         5.71 MHz        5.8 MHz
===================== ================ =============== =============

The example starts from a 6 dB SNR for the 1-bit converter, not the
7.78 dB of 6.02N + 1.76, and rounds its OSR up (2^30 for plain oversampling),
and its 54 MHz can only be 54 THz, because 96 dB from 3 dB per octave needs an
OSR near 10^9.

Checks
------

``tests/budget.test`` holds each procedure against a hand calculation at one
point: the NTF at 10 kHz, the -12.9 and -5.17 dB terms, the second-order
formula at OSR 128, kT/C at 300 K, the leakage loss at 40 dB, and the UGF,
Ron and kT/C limits written out in typed numbers. It also holds every limit
just past its value through the forward model that it was derived from, and
the garbled inputs that must fail.

The numpy checker ``tests/check/sqnr.py`` simulates the same loop and the
same spectrum on its own. The test hands it the budget's SQNR at every
amplitude and the bitstream and spectrum of the peak amplitude. It fails when
the bitstream differs from its ideal loop in any sample, when the spectrum
differs from a periodic-Hann average of the same bits (and says so when a
symmetric window explains the difference), and when the two peaks differ by
more than 1 dB. Two deliberate test bugs in ``tests/cases/budget/`` are
applied to a copy of the budget, a symmetric window and a second integrator
fed from the first one's new state, and the checker rejects both.

``tests/budget_sim.test`` runs a 22 x 22 um MIM capacitor in ngspice at tt,
at the low cap corner and at the high one (0.9825, 0.8648 and 1.1036 pF), and
holds ``cap_low_ratio`` and ``cap_high_ratio`` to the ratios within 1%. It
also runs ``.noise`` on 1 kOhm into 1 pF at 300 K, which reads 64.35 uV
against the budget's kT/C of 64.4 uV, and a 2 pF network that must miss that
figure.

What the budget leaves out
--------------------------

- The noise of the second integrator, which the first integrator's gain
  shapes out of the band.
- The common-mode step when the next C1 is switched from its phase-2
  reference onto the output; the CMFB and the output stage carry it.
- Distortion, and settling that is not a single pole. The ``loop`` bench
  measures both on the extracted OTA.
- The cap corner in the loop itself. The ``loop`` bench uses each corner's
  extracted C1.
