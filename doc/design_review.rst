Design review findings
======================

This table follows the findings of the Design review of the SWEDA plan, one
row per finding. Each row gives the case that failed, how the plan was changed
for it, and the test or run that must show the change holds. You can read the
status column to see which findings are settled. A row is updated when the
test that covers it lands in the repository. Figures in the status column
come from the ``signoff run signoff/ota.toml`` of the OTA first cut, except
the DR-8 shift, which comes from a lookup in the tables that ``make tables``
builds, and the DR-1, DR-3 and m-2 figures, which ``make budget`` and
``tests/budget_sim.test`` print. The swing, slew and clocked-level figures
of m-1 and of the second review's cases come from the ``signoff run`` of a
clean-clone ``.ci/run`` of main 09d7956, on the RC extraction. The loop
figures of DR-1, DR-3, DR-4, DR-9 and DR-11 come from the ``signoff run``
and ``make loop-check`` of a clean-clone ``.ci/run`` of main fb713d5 on six
cores, on the RC extraction, and from ``make loop-repeat`` in the same
clone, unless a row names another commit.

The review names a covering test for each serious finding only. For the minor
findings, the test or run given here is taken from the SWEDA architecture,
sections Verification and Studies outside CI.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 28 18 6

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR-1, kT/C check on switch noise
     - The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so
       ``.noise`` of a closed transmission gate into 1 pF reads only 0.52 to
       0.79 of the kT/C power over the corners (46.5 uV against 64.4 uV at tt
       27 C). The hand value also counted one phase on a drawn 1 pF, while the
       integrator samples noise in both phases and the MIM capacitance moves
       by 11 to 13% with the cap corner. The 10% check would fail at every
       corner and no SNDR figure would be produced.
     - Serious
     - Every ``.noise`` deck replaces each closed switch with a resistor
       equal to its on-resistance from an ``.op`` at the same corner and
       signal level, and keeps the kit MIM capacitor. The hand value is
       4kT/C1 differential with that corner's extracted C1. The OTA noise run
       opens the CMFB switches, and the 10% check is kept.
     - A tcltest on a 1 kOhm and 1 pF network (64.3 uV), with a doubled
       capacitor case that must fail. The ``loop`` bench printing its kT/C
       ratio at all nine corners.
     - Covered: ``ktc-noise`` in ``tests/budget_sim.test`` and
       ``ktc-network`` in ``tests/loop.test`` read 64.4 uV from ngspice, and
       the 2 pF cases fail. The ``loop`` bench replaces each closed
       transmission gate with its on-resistance from an operating point
       (512 to 1,206 Ohm over the corners) and reads a kT/C ratio of 0.9994
       at all nine corners, with C1 from the kit at 0.882, 0.999 and
       1.123 pF.
   * - DR-2, exact count in the density row
     - The row passes only at 352 ones of 512, and the count is
       352 + 256 delta - delta_u1. In a numpy model of the loop, a gain of
       60 dB gives 351, as do 24 of 67 gains between 60 and 93 dB and an
       input error of 5e-4 FS. Two-phase switching adds a sampling error of
       -0.19% at 0.3 V. Only about 11 to 15% of correct designs would pass at
       all five corners, and a later 1 dB change could flip the row.
     - Serious
     - Both integrators are reset before the start-up cycles, the 3/8 input
       is an exact ratio of the bench reference, and delayed phases (phi1d,
       phi2d) open the right-plate switches first. The bench prints the first
       integrator's state at the first and last counted decision. A numpy
       model predicts each corner's count from the extracted gain, a_eff and
       offset and must agree with the transistor-level count. The OTA is not
       tuned to land a count. If 352 cannot be held, the row goes to the
       pending list as out of reach, with its analysis and three recorded
       attempts.
     - The ``density`` bench at five corners with the predicted count beside
       it. A tcltest in which a bitstream of 351 ones fails the row. The
       density robustness study at input shifts of plus and minus 0.05% FS.
     - Run on main 7258877, with both OTAs as schematics, because signoff
       gives a top without a layout its subcells' schematics. 352 ones at
       tt, ss_hot, ff_hot and ff_cold, 351 at ss_cold (1.04%), which stays in
       ``signoff/pending`` with its analysis; the implied input error is
       +1.65e-5 to +6.76e-5 FS. ``count-under`` and ``count-over`` in
       ``tests/density.test`` fail the row at 351 and 353 ones. The shifts of
       plus and minus 0.05% FS move the error by +5.04e-4 and -5.01e-4 at
       tt. The numpy model gives the error, not the count (DR-10). On main
       f32ad9b, with the comparator's pair and tail in halves for its
       layout, tt and ff_cold also read 351, while the implied errors moved
       by under 0.6e-5 FS (+2.08e-5 to +7.34e-5 FS).
   * - DR-3, SNDR budget from the linear formula
     - The ideal second-order 1-bit loop at OSR 128 peaks at 83.5 to 83.8 dB
       near -6 dBFS, with the first integrator at 1.37 VREF, while the linear
       formula gives about 100 dB. With VREF near 1.0 to 1.1 V differential
       and the hand cut's noise, most of it 1/f noise of the NMOS fold sinks,
       about 81 dB is left before settling and distortion. The 90 dB stretch
       row cannot be reached.
     - Serious
     - The budget prints the peak SQNR of a simulated 1-bit loop beside the
       formula and sizes noise against the simulated figure. Circuit noise in
       band is held at or below half the quantization noise (about 82 dB in
       all). The fold sinks and PMOS sources get large gate area at low
       gm/ID, and VREF is set as large as the simulated integrator swing and
       the OTA's measured swing allow. The stretch row is recorded as out of
       reach by analysis.
     - The budget's simulated SQNR within 1 dB of the numpy loop. The
       ``loop`` bench printing its noise shares and its SNDR at ss_hot.
     - Covered: ``make budget`` prints the formula (100.2 dB) beside the
       simulated loop (83.5 dB at -7 dBFS, 81.6 dB with the noise budget
       spent), and the numpy checker matches it at every amplitude
       (``checker-peak`` in ``tests/budget.test``). The ``loop`` bench
       prints its noise shares and SNDR at every corner: 82.68 dB at
       ss_hot, with 1.317e-10 V2 of kT/C, 0.944e-10 V2 of folded white
       and 0.187e-10 V2 of flicker noise; the worst corner is sf_cold at
       81.69 dB. The stretch row stays out of reach.
   * - DR-4, SNDR from a single record
     - A 4096-point record has 16 bins in the 10 kHz band. Over 200 start
       offsets the ideal loop at -6 dBFS reads 83.9 +- 2.6 dB, and the peak
       of a nine-level sweep reads 87.0 dB against a true 83.5 dB. The
       symmetric window of ``np.hanning`` reads 78.9 dB and fails the 80 dB
       row on a perfect loop. The trnoise sources differ between runs, so the
       figure also moves from run to run.
     - Serious
     - Each coherent 4096-point record gets a periodic Hann window, and the
       power spectra of eight consecutive records after start-up are
       averaged (now 64 records, read in 127 half-overlapping ones). The tone is placed on an odd bin, the signal takes bins k-2
       to k+2, and the amplitude grid is fixed. The numpy checker is anchored
       on the ideal bitstream and flags a symmetric window.
     - Ten repeated tt runs of ``loop`` agreeing within 0.5 dB. The numpy
       checker matching the Tcl spectrum within 0.5 dB and rejecting a
       symmetric window.
     - Partly covered: every record is read to within 0.001 dB by
       ``tests/check/loop.py``, which rejects the symmetric window
       (``check-symmetric`` in ``tests/loop.test``), and the ideal loop in
       the bench's deck reads 83.47 dB at -7 dBFS. The bench now reads one
       fixed level, -6 dBFS, over 64 records in 127 half-overlapping ones,
       instead of picking the best of five eight-record readings. Ten
       runs at tt with ``make loop-repeat`` on main 3c698fa read 81.91 to
       82.73 dB, a sigma of 0.25 dB and a spread of 0.82 dB, and ten at
       sf_hot read 82.16 to 82.79 dB (0.20 dB, 0.63 dB). That meets 0.3 dB
       of sigma and 1 dB under the mean, but not this row's 0.5 dB of
       spread, which would need a sigma of about 0.16 dB, about 160
       records. Ten runs of the old method on the same netlist spread
       1.09 dB (tt) and 2.02 dB (sf_hot). The miss is listed in
       ``tests/misses``; ``doc/loop.md`` has both tables.
   * - DR-5, CI time on two cores
     - A model load takes 3.2 s and a transient behavioural loop of 4608
       cycles takes 19 s. With nine corners, two variants and nine amplitude
       levels, ``loop`` alone needs 51 CPU-minutes and the whole run about
       124, which is over 62 minutes on 2 cores even with perfect packing.
       The stage budgets also summed to 47 minutes, not 45.
     - Serious
     - The behavioural loop is sampled-data. It evaluates settling, slew and
       clipping in closed form once per phase with a coarse time step. The
       amplitude sweep was coarse-to-fine with five levels; since main
       3c698fa one fixed level is read over 64 records. Every bench is
       timed once at tt and its time is kept in the user guide.
     - ``make test`` under ``taskset -c 0,1`` ending within 60 minutes, with
       its time recorded.
     - ``.ci/run`` on two cores took 43 min 31 s on main 09d7956, with
       the swing, slew and offset benches, and 56 min 16 s on main
       fb713d5 with the sampled-data ``loop`` bench at nine corners and
       ``idle`` twice (``doc/ci_two_cores.md``). The ``loop`` bench takes
       99 s at tt on one core. With the unit tests run a file per core,
       main cd915f7 took 49 min 16 s on two cores. c5p is not run yet.
   * - DR-6, cascode length fault
     - With 0.5 um cascodes at the hand cut, gm/gds falls to 31 to 42 and the
       gain drops from 89 dB to 65 to 67 dB at tt, ss 70 C and ff 70 C. A
       second estimate gives 58 to 62.5 dB. An honest sizing can therefore
       stay above the 60 dB gain row, and the higher gain that DR-2 asks for
       makes the fault harder to catch.
     - Serious
     - Lengths are chosen on gain, swing, offset and 1/f noise alone and not
       to catch the fault. The sizer writes the fault-case gain at each
       corner into its prediction file. The fault is planted as specified,
       and if it is not caught it stays on the pending list with the gain
       seen.
     - The sign-off run with ``cascode_min_l``, with the predicted fault-case
       gain beside it.
     - Sized OTA: not caught. The extracted gain with 0.5 um cascodes is
       60.96 dB at fs_hot, and the sizer's predicted fault-case gain
       (``gain_short_db``) is 61.9 dB there. The fault stays on the pending
       list. The first cut's hand sizes were caught at 59.2 dB (ss_hot).
   * - DR-7, cell names of the two variants
     - Both variants and the modulator used the cell name ``sweda_ota``. The
       extracted netlists and reports of one variant would overwrite the
       other's, and the modulator could simulate the 5 pF OTA.
     - Serious
     - Cell names carry the variant (``sweda_ota_c2p``, ``sweda_ota_c5p``).
       The OTA sign-off configuration takes the variant from its variables
       and names the design ``ota-$variant``. CI runs both variants in full,
       and the modulator uses ``sweda_ota_c2p``.
     - Two report.json files, one per variant, each with its own extracted
       netlist.
     - c2p only
   * - DR-8, VGS bar without a VDS axis
     - Without a VDS axis in the tables, a clean design's VGS differs by 11
       to 20 mV (nfet) and 18 to 30 mV (pfet) between VDS of 0.4 V and
       1.65 V, which misses a bar well under 15 mV. The ss and ff swap that
       the bar has to catch moves VGS by 59 to 98 mV. At L = 2 um, gm/gds
       changes by up to four times between 0.45 V and 1.0 V, so the gain
       predicted at the swing edge would be optimistic.
     - Serious
     - The tables carry a VDS axis (at least 0.3, 0.8 and 1.65 V), and each
       lookup interpolates at the device's predicted VDS. The bar on
       ``vgs_err_mv`` is set from the prediction error measured at all nine
       corners and is written down with that measurement.
     - The ``predict`` bench at nine corners. The ``swap_ss_ff`` fault
       caught by the VGS prediction row.
     - Tables built with VDS from 0.2 to 3.3 V. The ``predict`` bench on the
       extracted sized OTA gives a worst VGS error of 68.1 mV (ss_hot, the
       VCN diode, 1.39 um wide against the tables' 5 um finger) and 12 to
       26 mV on the other nets, so the ``vgs_prediction`` bar is 75 mV.
       ``swap_ss_ff`` is caught at 126.9 mV (ss_hot). The gm and UGF
       errors stay under 2.9% and 5.8%.
   * - DR-9, trnoise does not repeat
     - One deck run twice with the same seed gives the same trrandom value
       but different trnoise values, so the eight-record SNDR at -6 dBFS
       reads 82.3 dB with a sigma of 0.70 dB. With about 2 dB over the row
       at nine corners, a row once met could fail CI on an unchanged
       commit.
     - Serious
     - trnoise stays, as the specification names it. ``sndr_db`` is read
       at a fixed level on the plateau, -6 dBFS, over 64 records in
       half-overlapping ones, and printed with its level and record count.
       (At first the level that a five-level sweep picked was run again
       over 32 records; that pick could land on a level 1 dB under the
       plateau.)
     - The loop bench run three times at tt on one commit, agreeing within
       1 dB.
     - Met on main 3c698fa: ten runs at tt with ``make loop-repeat``
       spread 0.82 dB, so any three of them agree within 1 dB, and ten at
       sf_hot spread 0.63 dB. The level is fixed at -6 dBFS and read over
       64 records, so the figure's spread is set by its record count; the
       runs' sigma is 1.01 and 0.95 times the numpy model's over 24 seeds
       (0.252 and 0.212 dB). ``noise_v2`` repeats to the
       last digit. Before, on main fb713d5, three runs read 81.71, 82.46
       and 81.95 dB, and on main 585ca56 83.09, 81.78 and 82.11 dB (1.31 dB
       apart). ``make loop-repeat`` is not part of CI, because ten runs at
       one corner take about 12 CPU-minutes.
   * - DR-10, exact density count
     - In the ideal loop the second integrator sits on the threshold at 16
       of 512 decisions, so input errors of a few microvolts per volt move
       the count to 351 or 353.
     - Serious
     - The row is measured as locked, the bench prints the count, the first
       integrator's state and the implied input error, and numpy must agree
       on that error within the tolerance of the extracted figures.
     - The density bench and its numpy model.
     - ``tests/check/density.py table`` reproduces the table: 352, 351 at
       +1.7e-6 and -9.6e-6, 353 at +1.6e-4, 30 of 120 errors off 352. The
       bench's error lies over the linear model's band at all five corners
       (main 7258877): +1.65e-5 to +6.76e-5 FS against -1.85e-4 to 0 plus the
       transient's 1e-5. It changes sign with the input, so it is a gain
       difference of about 1e-4 between the input's and the reference's
       transfer, which the model of gain, ratio and offset does not hold;
       ``tests/misses`` lists it.
   * - DR-11, SNDR cannot judge the gain and tail trade
     - A 9% rise of the OTA noise moves the expected SNDR by 0.13 dB, while
       the SNDR of one run moves by more than that from seed to seed.
     - Serious
     - Two sizings are compared on ``noise_v2``, which comes from ``.noise``
       runs only, and on the margins that the plan gives.
     - A repeat run of the unchanged design giving the same ``noise_v2``
       within 0.1%, and the gm/ID 12 attempt raising it by the predicted
       amount.
     - Repeat covered: three runs at tt read 2.39678e-10, 2.39657e-10 and
       2.39657e-10 V2. The attempts are not run yet.
   * - DR-12, CMFB load left out of the gain bench
     - With the phase-2 switches held closed, an AC deck sees the switched
       capacitance but not its resistance, so a 64.3 dB reading falls to
       about 61 dB in operation.
     - Serious
     - The ``ac`` bench adds 1/(fs Cs) from each output to VCM, and the
       sizer counts the same load.
     - The ``ac`` bench against a clocked transient at tt.
     - Covered, see case 1 of the second review below
   * - m-1, slew rate of the hand cut
     - The fold sinks carry less current than the tail, so the hand cut
       slews at about 19 to 21 V/us, short of the 30 V/us stretch row.
     - Minor
     - The spec dict gets a slew entry. A tail of about 80 uA and sinks of
       about 85 uA, about 210 uA in all, reach 33 V/us.
     - The ``slew`` bench against the 30 V/us stretch row.
     - Not met. The ``slew`` bench reads 24.84 V/us at ss_hot and ss_cold
       and 25.16 V/us at tt on the RC extraction. The sizer took the 80 uA tail from
       30 V/us on the OTA's own 2.4 pF per output, but the first
       integrator's stage adds Cf in series with Cin and the pair's gate,
       which makes 3.0 pF. ``tests/slew.test`` holds the schematic's 26.73
       V/us within 0.85 to 1.05 of the tail current over that load
       (28.09 V/us).
   * - m-2, signal transfer function
     - A Boser-Wooley loop with two delaying integrators has an STF of z^-2,
       not the textbook z^-1 that the specification names.
     - Minor
     - The budget gives the textbook NTF (1-z^-1)^2 and STF z^-1 beside the
       loop's own z^-2, and the loop uses z^-2.
     - The budget printed by ``make budget``.
     - Covered: ``make budget`` prints NTF (1-z^-1)^2, STF z^-1 and the
       loop's z^-2, and derives the loop's own NTF and STF from its gains
       (``transfer-gains`` in ``tests/budget.test``). The loop of the budget
       uses z^-2, which the numpy checker confirms bit for bit.
   * - m-3, second integrator in phase 1
     - In phase 1 the second OTA drives about 0.5 pF with a feedback factor
       near 0.9. The loop then crosses over at 120 to 160 MHz with about
       50 deg of phase margin, which is below the open-loop row.
     - Minor
     - No change to the design, because the margin and settling in each
       phase are measured as a study and not gated as a row.
     - The integrator phases study.
     - Run once at tt on the schematic OTAs (``make study-phases``, main
       eaddfd6): the second OTA in phase 1 crosses over at 164 MHz with
       70 deg, and every phase of both OTAs has at least 70 deg and settles
       within 2.0e-5 of its excursion at the phase's end. The nine-corner
       study on the extracted OTAs is still open.
   * - m-4, via fault on a via array
     - If the tail reaches the input pair through a via array, deleting one
       cut leaves the net connected and LVS still passes.
     - Minor
     - The ``tail_via_removed`` patch deletes the whole via site where the
       tail reaches the pair's common source.
     - The sign-off run with ``tail_via_removed``, which must fail LVS.
     - caught by LVS
   * - m-5, language of the layout check
     - A layout check written in Python would share its language with the
       independent numpy checker, which the project keeps apart.
     - Minor
     - The layout check is written in Magic Tcl or in KLayout's DRC
       language.
     - The layout check, with the ``guard_ring_deleted`` fault that it must
       catch.
     - Covered: ``layout/check.drc`` is written in KLayout's DRC language
       and runs as ``make layout-check``. On the built c2p layout both rings
       are closed, the centroids are 0.0000 um apart, and seven rows have
       their end dummies. ``guard_ring_deleted`` fails it with ``n-tap ring
       missing``. The planted layouts are in ``tests/layout_check.test``.
   * - m-6, tail headroom and switch resistance
     - No case failed. At ss 0 C with the input common mode at 1.2 V, the
       thick-oxide tail keeps 0.72 V of headroom, and a 4/8 um transmission
       gate stays below 1.93 kOhm from 0.3 to 3.0 V.
     - Minor
     - None, because both cases hold.
     - The OTA sign-off benches and ``density`` at ss_cold, and the crossings
       study at slow and cold. The switch is held by the ``tgate`` bench of
       ``signoff/modulator.toml`` at the five modulator corners.
     - Switch: run. The gate's resistance peaks at 2.0 to 2.2 V, where the
       nfet is near cut-off, not at mid-supply. The spec dict's 6/12 um gate
       read 1369 Ohm at ss_hot and 1328 Ohm at ss_cold over 0.9 to 2.4 V,
       over the budget's 1314 Ohm, so the pfet became 18 um, which reads
       934 Ohm at ss_hot (``doc/modulator.md``). Tail headroom: not run yet.
   * - Minor finding of the loop review, decimator test vector
     - A test vector from the loop near its peak never holds a run of ones
       long enough to reach full scale, so a decimator one bit too narrow
       passes it.
     - Minor
     - The test vector holds a run of 512 ones and one of 512 zeros, each
       covering two whole kernels of 382 bits.
     - The bit-exact comparison with the 21-bit registers planted
       (``narrow_register``).
     - Covered: on the committed vector the 21-bit build gives every word
       right except words 14 and 15, which read -2^20 in place of +2^20,
       and the comparison rejects it (``tests/decimator.test`` and the
       modulator's sign-off faults, ``doc/decimator.md``).
   * - Finding outside the review, idle tone at one input
     - At VREF/256 the band-edge limit cycle lies over -90 dBFS, with and
       without dither.
     - Minor
     - The loop guide narrows its claim to VREF/512.
     - None, documents only.
     - open; ``idle`` runs VREF/512 alone

Cases from the second review
============================

Each case is entered here once its shortest simulation has been run.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 22 6

   * - Case
     - What the shortest run showed
     - Fix
     - Covered by
     - Status
   * - 1, clocked CMFB load hidden from gain and swing
     - The case holds. At tt the switched capacitor (57 fF on each output,
       with its wiring) loads each output with 6.8 MOhm. The open-loop gain
       with the phase-2 switches held closed is about 76 dB and falls to
       68.2 dB with that load. A clocked open-loop transient of two copies of
       the block at plus and minus 0.1 mV gives 68.4 dB.
     - The ``ac`` bench measures the switched capacitance at each corner from
       the VCM current in phase 1 less that in phase 2, and loads each output
       with 1/(fs C) to VCM. The hand sizing counts the same load. The layout
       keeps the switched plates inside a compact CMFB cluster, because a
       first layout put 100 fF of wiring on each left plate and took the
       extracted gain down to 59.7 dB.
     - ``tests/ac.test`` (bench against the clocked transient within 1 dB,
       and against the hand calculation); the ``ac`` bench at nine corners.
       The ``swing`` bench loads each output with the same 1/(fs C).
     - passed at tt; extracted gain 65.2 to 68.4 dB over nine corners.
       Swing with the same load 3.169 to 3.751 Vpp over nine corners on the
       RC extraction, worst at ss_hot
   * - 2, real CMFB level never held to a limit
     - The case holds. With the CMFB clocked, the output common mode settles
       18 to 21 mV above VCM over the nine corners. About 13 mV comes from the
       sink and source currents at the bias point, the rest from the charge
       of the right-plate switches. A 1/0.5 um NMOS switch gave 34 mV at tt.
     - The right-plate switches use the minimum NMOS. The ``ac`` bench holds
       its ideal CMFB to the clocked level of the same corner. The ``cmfb``
       bench measures the settled level and the settling after a 100 mV VCM
       step, with the project's own rows ``cm_error`` (at most 30 mV) and
       ``cm_settle`` (at most 32 cycles).
     - The ``cmfb`` bench at nine corners. The ``swing`` bench holds its
       ideal CMFB to the clocked level of its corner, 1.659 to 1.665 V, and
       the ``loop`` bench takes its clipping level from the same walk at
       the same level.
     - passed; extracted error 5.7 to 11.1 mV, settling 20 to 26 cycles

Repairs of the first cut
========================

The first cut was signed off on a capacitance-only extraction, every bench
started from a hint on the DC point, and three of its figures were held to
nothing but themselves. Each row gives the case that showed the gap, the
repair, and the run or test that covers it. Figures come from the
``signoff run signoff/ota.toml`` on main 6c662a3 and from the tcltest
files named.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 28 18 6

   * - Point
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - RC extraction
     - The specification asks for RC extraction, but the cell set no
       ``parasitics``, so the extracted netlist held 1596 fF of wiring and no
       resistor. With ``parasitics = "rc"`` it holds 7,157 wiring resistors,
       and the unchanged benches took 936 s (``ac``), 449 s (``supply``) and
       1,189 s (``cmfb``) at tt, with other runs on the same machine, against
       56 s, 28 s and 61 s on the C-only netlist, so the nine corners and the gain and tail faults could not
       run within the CI budget.
     - Serious
     - ``parasitics = "rc"`` in ``signoff/ota.toml``, with every resistor
       kept. The decks use the KLU solver, every clocked transient has a
       10 ns maximum step, and two transients are shortened by cycles
       (``ac`` 128 to 96, ``supply`` 64 to 48). Operating points and AC runs
       use ``reltol=1e-4``, because at 1e-3 the RC operating point moved the
       UGF at tt by 1.4%.
     - The sign-off run at nine corners on the RC netlist; the bench times
       in the README.
     - passed; worst over nine corners on the RC netlist: gain 66.11 dB,
       UGF 35.82 MHz, phase margin 81.45 deg, current 231.31 uA
   * - Power-up
     - Every bench gave ``.nodeset v(ibias)=1.0``, and nothing showed that
       the block starts on its own. Without the hint, the Sparse solver
       found a starved point at ss_cold on the C-only extraction (IBIAS at
       0.1 mV, the CMFB port at -23.7 V) at the first point of a clocked
       bench. With the ideal CMFB kept connected, a 10 us transient from it
       stays starved. Released to the clocked CMFB, the block recovers to
       IBIAS = 1.2464 V, so the point is a solution of the bench's unbounded
       ideal CMFB, not of the block.
     - Serious
     - The ``startup`` bench ramps VDD and IBIAS from zero in 1 us and in
       100 us, with the references and clocks taken from the ramped supply,
       and runs 64 clock cycles after each ramp from every node at 0 V. Own
       rows ``startup_bias`` (at most 2%) and ``startup_cm`` (at most
       30 mV). The block starts at every corner, so the bias needs no
       start-up circuit and the hint stays in the other benches.
     - The ``startup`` bench at nine corners. ``tests/startup.test`` holds
       its tail current within 0.5% of an ammeter in the tail at DC and
       within 1% after the ramps, and its common mode within 2 mV of a
       clocked run from the ideal CMFB's point. ``tests/bench.test`` holds
       the worst pick in both orders and the failures on a starved DC
       point, a missing figure and a moving level.
     - passed; tail error 0.28% (ff_cold), common-mode error 14.88 mV
       (fs_hot) on the RC netlist
   * - Figures taken as printed
     - signoff takes ``supply``, ``cmfb`` and ``ac`` figures as printed, and
       only ``ac`` was compared with a hand calculation. A probe on the wrong
       source or a swapped sign in the common-mode error would have passed.
     - Minor
     - Tcltest cases that run each bench at tt on the schematic against an
       independent figure: the supply current against the sum of the
       mirror-ratio branch currents within 10%, the settling against the
       charge-sharing estimate Cs/(Cs + Csense) with the kit MIM values
       within 30%, and the signed common-mode error against a charge
       balance of a copy of the CMFB switches and switched capacitor within
       30%, which a factor of 2 or a sign flip falls outside.
     - ``tests/supply.test`` and ``tests/cmfb.test``.
     - passed at tt: 229.4 against 220.0 uA, 20 against 20.1 cycles,
       +22.39 against +24.75 mV

Findings of the review of the CI cuts
=====================================

The third review read the plan, the built project and the sign-off
command's help before the sign-off was made cheaper. Its findings DR-18 to
DR-20 are entered here with the runs of issue 34 that cover them, and DR-22
with the run of the layout library. DR-21 belongs to the stretch rows,
which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 12 28 8 28 18 6

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - DR-18, cycle counts from the clean block
     - ``settled_cm`` stops a bench when its last two 16-cycle means differ
       by more than 0.5 mV. With 64 cycles the ``ac`` bench stopped in the
       ``tail_half`` copy at sf_cold, still moving 0.6 mV, and a count from
       the clean CMFB's 4.48-cycle constant gives about 40 cycles.
     - Serious
     - The clocked common mode of ``ac``, ``swing``, ``loop`` and ``idle``
       settles for as long as it takes: the run pauses at 32 cycles and
       every 4 after, up to a ceiling of 96, and ends at the first pause
       that passes the same check; the bench then judges the run's data
       with ``settled_cm`` and fails with a message when the ceiling is
       reached unsettled. ``cmfb`` steps VCM at cycle 64 of 128, from a
       hand calculation for a block at both own rows' limits.
     - The fault stage printing ``tail_half``'s UGF at every corner within
       0.5% of its 96-cycle figure. ``tests/bench.test`` runs a settling
       RC node in ngspice (it stops at the first pause past the hand count,
       and runs to a ceiling it cannot settle within and fails) and a test
       bug that gives the ``ac`` bench 4 cycles. ``tests/cmfb.test`` holds
       the counts before and after the step at tt within 1.5 times their
       hand calculation.
     - passed; on main 09c2850 the clean block stops at 44 cycles at every
       corner and ``tail_half`` at 52 to 56, whose UGF lies within 0.17% of
       the 96-cycle figure (ff_hot); at tt on the schematic the settling
       took 44 cycles before the step against the hand calculation's 42.7,
       and 50 after it against 49.2
   * - DR-19, a solver choice carried to the next extraction
     - KLU ran every bench at nine corners on main 66b84cc, and on dc64060
       the ``loop`` bench's slew stage took 554 s at ff_hot (6,767 time
       points against about 1,260) and was stopped at ff_cold.
     - Serious
     - Every transient but the slew stage runs on KLU and is stopped at
       three times the time points of a clean run (0.212 a ns at a 10 ns
       maximum step); it then runs again on Sparse, and the bench's log
       says so. The slew stage stays on Sparse.
     - ``tests/bench.test`` runs a small RC deck whose bound is set below
       what it needs: it runs again on Sparse, says so, keeps the KLU run's
       files, and reads the same level as a Sparse run, 0.0965 V, which is
       the hand value. The same holds for a settling run. The timed
       clean-clone ``.ci/run`` with its fault stage.
     - passed; no transient reached its bound in the two-core runs of main
       711e243, 64a4443 and 09c2850, spec rows and faults; at reltol 1e-5 in
       the cut comparison, 7 of 18 start-up ramps did and ran again on
       Sparse
   * - DR-20, a before-and-after bar under solver tolerance
     - When the lean benches came in, ``cm_error_mv`` moved from 14.49 to
       14.79 mV at fs_hot with every other figure in place, and
       ``cm_settle_cycles`` is an integer near 20, where one cycle is 5%.
     - Serious
     - ``make cut-compare`` runs both sides with transient reltol 1e-5 on
       one layout, the ``cmfb`` bench also reads its settling in
       fractional cycles, and the comparison is first run twice on one
       unchanged commit. CI keeps its own tolerance.
     - The null comparison and then the comparison of the cuts, in
       ``doc/ci_two_cores.md``. ``tests/compare.test`` holds each bar just
       inside and just past in both orders, and fails a missing corner, a
       missing figure and a garbled table.
     - null comparison of main b4abde1 passed (296 rows, none over); the
       cut comparison against main 09c2850 moved every figure within its
       bar but the interpolated settling at sf_cold (-0.76%) and sf_hot
       (+0.59%), which is the tolerance of the transient at 1e-5 and is
       listed in ``tests/misses``
   * - DR-22, a ring moved into a layout library disarms its fault
     - ``guard_ring_deleted`` empties ``PairGuardRing`` in ``layout/ota.tcl``.
       Moved into a library and rebased there, it would change nothing
       built, because the GDS rule listed only ``sizes.tcl``,
       ``layout/ota.tcl`` and ``lib/sweda/netlist.tcl``, and the layout
       check would pass on the clean ring.
     - Serious
     - Every layout target depends on ``lib/sweda/layout.tcl``, and the four
       OTA patches that touch ``layout/ota.tcl`` are rebased in the same
       change. ``PairGuardRing`` stays in ``layout/ota.tcl`` as the OTA's
       own, on the library's ``TapRing``.
     - The OTA's fault stage on the changed layout, and
       ``tests/layout_lib.test``, where touching the library makes
       ``make -n layout`` rebuild every GDS and the own extraction.
     - passed: the fault stage on the library's first commit caught the
       same five faults as before (``guard_ring_deleted`` by the layout
       check, ``spacing_cut`` by DRC, the two LVS faults and
       ``swap_ss_ff``) and left ``cascode_min_l`` and ``tail_half``
       listed; ``strmxor`` found no difference in the OTA's GDS, and its
       own extraction kept every device and, net by net, the same 1,376
       resistors and summed resistance
