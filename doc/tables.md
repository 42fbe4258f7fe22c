# Device tables

The device tables hold gm/ID data of the two thick-oxide devices, sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5, at the five process corners tt, ss, ff, sf and fs. The sizer reads nothing else about the devices. Each table is a CSV file of one device at one corner, swept by ngspice from the kit's combined model library.

## Building the tables

    make tables

This writes `build/tables/DEVICE_CORNER.csv`, for example `build/tables/nfet_g5v0d10v5_ss.csv`, ten files in all. The tables are built from source in CI and are never committed. `bin/sweda tables FOLDER` does the same from the command line, and its options narrow the grid (`-corners`, `-temps`, `-lengths`, `-vds`, `-vgs {FIRST LAST STEP}`) or the number of runs at once (`-jobs`, never more than `nproc`).

One worker process is started for each corner. It runs one ngspice deck, which loads the models once, holds every length of both devices as its own instance, and sweeps VGS once for each temperature and VDS. The temperature is changed between sweeps with `option temp`, without a reload. The worker then writes the two tables of its corner. Each worker has its own folder under `build/tables/run/CORNER/` with its deck and logs. A progress line is printed as each corner ends.

On this machine (8 cores) a full build of the five corners took 19.6 s in its first run and 12.3 s inside a clean-clone `.ci/run`, and 34 s under `taskset -c 0,1`. Most of each worker's time is spent in ngspice, the rest reading its sweeps and writing its tables.

## The device and the grid

Every device is one finger 5 um wide (nf = 1), because the kit's models are binned by finger width and a sizer that draws 5 um fingers then reads the same bin. The drain and source each have 0.29 um of contacted diffusion (ad = as = 1.45 um2, pd = ps = 10.58 um), as Magic extracts an unshared end. Source and bulk are tied (VSB = 0).

| axis | values |
|---|---|
| temperature | 0, 27, 70 C |
| L | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 um |
| VDS | 0.2, 0.3, 0.5, 0.8, 1.2, 1.65, 2.2, 2.8, 3.3 V |
| VGS | 0 to 3.3 V in 10 mV steps |

Every value in a PMOS table is a magnitude. Its `vgs_v` is VSG, its `vds_v` is VSD, and its current is the current out of the drain. The deck drives the PMOS gate and drain with the NMOS voltages negated, so one sweep covers both devices.

## Columns

| column | meaning | unit |
|---|---|---|
| temp_c, l_um, vds_v, vgs_v | the grid point | C, um, V, V |
| id_w_ua | drain current per um of width | uA/um |
| gm_id | gm / ID | 1/V |
| gm_gds | intrinsic gain gm / gds | |
| ft_ghz | gm / (2 pi cgg) | GHz |
| vth_v, vdsat_v | threshold and saturation voltage the model reports | V |
| cgg_w_ff | total gate capacitance, overlaps included | fF/um |
| cgs_w_ff, cgd_w_ff | gate-source and gate-drain capacitance, intrinsic and overlap | fF/um |
| cdb_w_ff, csb_w_ff | drain and source junction capacitance of the drawn diffusion | fF/um |

The gm and gds are the model's intrinsic values. The drain and source series resistances of the kit's model reduce the terminal gm by 0.15 to 0.2% at the check point below.

The header of each file names the generator, the command, the model file and section, the simulator and the device geometry.

## Lookups

You read a table through one procedure:

    source lib/sweda/tables.tcl
    ::sweda::tables::lookup nfet_g5v0d10v5 ss vgs_v {temp_c 70 l_um 2 vds_v 0.4 id_w_ua 2.0}
    ::sweda::tables::lookup pfet_g5v0d10v5 tt id_w_ua {temp_c 27 l_um 1 vds_v 0.8 gm_id 12}

The point gives temperature, L and VDS, and exactly one of `vgs_v`, `gm_id` and `id_w_ua`. The value is interpolated linearly in temperature, L and VDS between the grid slices that bracket the point. Within each slice it is read along the VGS axis, or along the branch on which gm/ID falls (or the current rises) with VGS, the current being bracketed by its logarithm. The gm/ID of these devices peaks in weak inversion (18 to 19 for the NMOS at 27 C), so a gm/ID above the peak has no answer. Because every slice is read at the key before the slices are combined, a VGS found from a gm/ID and the gm/ID found from that VGS agree within about 1 mV off the grid and within 0.1 mV on a grid slice.

A lookup outside the table fails with the device, the corner and the value, on every axis and for the gm/ID and current keys. It never extrapolates. An unknown device or corner, a missing file, a garbled row (a word, nan or inf, a field too many or too few, a negative current), a missing column line and a grid with a slice missing all fail with a message that names the file and the line. `::sweda::tables::folder PATH` points the lookups at another folder, and `::sweda::tables::grid DEVICE CORNER` returns the axes of a table.

## Charts

    make charts

This draws the charts below into `build/charts/` from the tt tables at 27 C and VDS = 0.8 V, one curve per length, with gnuplot. `make doc-charts` copies them here. Each chart names in its title the data it was drawn from and the command that drew it.

![gm/ID against ID/W, nfet](charts/nfet_g5v0d10v5_gmid_idw.png)
![gm/gds against gm/ID, nfet](charts/nfet_g5v0d10v5_gmgds_gmid.png)
![fT against gm/ID, nfet](charts/nfet_g5v0d10v5_ft_gmid.png)
![gm/ID against ID/W, pfet](charts/pfet_g5v0d10v5_gmid_idw.png)
![gm/gds against gm/ID, pfet](charts/pfet_g5v0d10v5_gmgds_gmid.png)
![fT against gm/ID, pfet](charts/pfet_g5v0d10v5_ft_gmid.png)

## Checks against a direct simulation

`tests/tables_sim.test` builds tables at tt, ss and ff and compares each kind of table figure, at one point, with a direct ngspice deck of one device written apart from the generator. The point is L = 1 um and VDS = 0.8 V, with VGS = 0.95 V for the NMOS and VSG = 1.15 V for the PMOS. The direct deck reads the currents at the terminals, takes gm and gds as central differences of small DC sweeps, takes cgg, cgd and cgs from AC currents at 1 MHz into copies of the device driven at one terminal, finds fT where the AC current gain crosses one, and reads the junctions, threshold and saturation voltage from the model at an operating point. The PMOS source sits at 3.3 V there, not at ground.

| figure | bar | tt 27 C, nfet | tt 27 C, pfet |
|---|---|---|---|
| ID/W | 1% | 0.00% | 0.00% |
| gm/ID | 1% | 0.15% | 0.21% |
| gm/gds | 1% | 0.01% | 0.00% |
| fT | 10% | 7.14% | 6.14% |
| cgg, cgd, cgs | 1% | 0.12% at most | 0.18% at most |
| cdb, csb, vth, vdsat | 1% | 0.00% | 0.00% |

The figures are from one run of `tclsh tests/tables_sim.test`. The same bars hold at ss and ff at 27 C and at tt at 70 C, where the table deck sets the temperature with `option temp` and the direct deck with `.temp`. The fT of the table lies 6 to 7% under the current-gain crossing because the drain current also carries the transcapacitance cdg, which gm / (2 pi cgg) leaves out. A set of tables with the PMOS current written as the current into the drain (negative, with a negative gm/ID), or with the ss and ff files exchanged, fails these comparisons, and both are planted in the same test.

The junction columns include the sidewall along the gate edge, which the kit's model counts even with no drawn diffusion. In one direct AC run made for this guide, which compared copies with and without drawn diffusion, that part was about a third of the PMOS junction and a twelfth of the NMOS one.

## Spread between ss and ff

A 10/1 um NMOS drawn as two 5 um fingers at 20 uA and 27 C needs 1.0108 V of VGS at ss and 0.9367 V at ff (VDS = 0.8 V), 74.1 mV apart. The shift is 73.9 mV at VDS = 0.3 V and 74.4 mV at 1.65 V. Its gm is 189.3 uS at ss and 193.8 uS at ff, 207.1 uS at tt and 0 C and 171.1 uS at tt and 70 C. A single 10 um finger gives 198.5 uS and 202.4 uS at ss and ff in a direct DC sweep made for this guide, so the finger width moves gm by about 5% at a fixed current through the model's bins. A lookup with ss and ff exchanged therefore moves VGS by about 74 mV and gm by about 2%.
