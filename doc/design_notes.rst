============
Design notes
============

Each design failure met while building the converter is kept here with its
cause and its fix. The figures name the bench, corner and run that gave them.

1. Array steps compressed by the preamp's input pair
=====================================================

The first dac_steps run at tt_1v80_27c measured an LSB of 1.54 mV where 2.27 mV
was expected, with group 7 at +3.9 % and the lower groups near -5 % of their
binary shares. The preamp's first input pair (W = 200 um, L = 1.5 um on each
side) put about 1.2 pF of gate capacitance on each top plate, against 2.4 pF of
array. The capacitance changes with the top-plate voltage, so steps taken far
from Vcm are weighted differently from those near it. With the preamp replaced
by 30 fF on each plate, the same bench gave an LSB of 2.27 mV and every group
within 0.001 %.

The control sequence of dac_steps was also changed. It first left the residual
near -170 LSB for the whole run, so that the top plates sat 0.2 V from Vcm. It
now samples Vd = -170 LSB, so that the fixed sequence brings the residual to
zero as a conversion does. With the first preamp this reduced the worst weight
error to 2.9 %, which is still above the 2 % row. The fix is a preamp with a
small input capacitance.

2. Controller stepping twice in each period
===========================================

In the first co-simulation the controller advanced two periods on every
clock. An adc_bridge with in_low below in_high gives an unknown state between
its thresholds, and Icarus takes both 1 to X and X to 0 as falling edges. The
bridges now have a single threshold at vdd/2.

3. Controller vectors in reverse order
======================================

With clk listed first on the d_cosim instance nothing toggled. d_cosim gives
the first net of each list to the most significant bit of the vector. The
wrapper reverses both vectors, so that the instance lists bits from 0 up.

4. Controller outputs unknown without a reset edge
==================================================

With rst_n high from time zero the registers stayed unknown, because a
rising edge from X is no reset. The benches hold rst_n low for the first
20 ns.

5. Driver phase gap too short at ff
===================================

The first smp_drv delay chain (three stages at L = 1.5 um) gave a gap of
1.00 ns after smp at ff_1v98_85c, at the edge of the 1 ns that the phase order
needs. The chain now uses L = 1.7 um, and the smp and smp_top chains L = 1.1
um, which gives at least 1.33 ns for every gap at ff.

6. Top-switch kick read as a sampling error
===========================================

sample_settling first read the plates when smp fell and found 14 mV (6 LSB)
of error on the P side. The top switch opens 2 ns before smp and kicks top_p
by 26 mV, which couples onto plates that cannot settle back through 5 kohm in
2 ns. With bottom-plate sampling the charge is fixed when the top switch
opens, so the bench now reads the plates when smp_top falls.

7. Low overdrive and leakage of the low-Vt devices at L = 0.15 um
=================================================================

At L = 0.15 um the low-Vt NMOS has a threshold near 0.77 V at ss, -20 C,
which left the Vcm leg only 0.23 V of overdrive, and at ff, 85 C the top
switch leaked about 0.75 nA for each device, about 1 LSB over a conversion.
Both now use L = 0.5 um (threshold 0.68 V, 0.32 V of overdrive at 1.595 V,
and about 0.1 nA of leakage).

8. First preamp sizing
======================

An input pair at L = 0.35 um had an Early voltage near 0.7 V and gave a gain
of 4.6. The pair went to L = 1.5 um. With its n-well on its common source the
pair reached at most 6.7 to 7.9 of gain at ff_1v98_85c, because its sources
sat only 0.2 V above the 0.6 V input. The well is tied to vdd, and body
effect lifts the sources by about 0.2 V. A bias mirror at L = 1 um widened
the spread of output common mode between ss and ff to a ratio of 2.1, and the
mirror went to L = 4 um (ratio 1.67). Overload recovery at ff was 0.84 LSB,
because the side that took the whole tail current rose above the pair's
sources and shifted the floating top plates by about 0.1 V in common mode.
Two anti-parallel clamp devices across the outputs brought it to 0.079 LSB.

9. SR latch start-up in the offset bench
========================================

At ss the operating point can leave the NAND SR latch at mid-rail, so that q
rose 4.8 ns into the run and the first delay came out negative. The offset
bench measures q only after 140 ns, once the latch has been clocked.

10. Net Vref charge at the start of sampling
============================================

convert at tt_1v80_27c gave a net Vref charge of -89 fC in the 10 ns after
sampling starts. The current shows a pulse into Vref 0.2 to 0.5 ns after
sample rises, when the Vref legs' gates go to vdd and their gate charge
returns to the source. The same charge is drawn again when the legs turn on,
so it nets to zero over a conversion. The shoot-through that the driver phase
prevents would be charge delivered by Vref, which is 1.7 fC in the same
window. The bench prints both figures, and the own row holds the delivered
charge.

11. Preamp input capacitance
============================

The first preamp met its own rows but loaded each top plate with 0.62 to 0.74
pF of gate, which gave dac_steps weight errors of -2.3 %, -1.8 % and +6.1 % at
tt, ss and ff against the 2 % row (entry 1). The second cut uses a 40/0.75 um
pair (79 fF per input at tt) and keeps the gain with NMOS current sinks
beside the loads. The sinks are mirrored from the same resistor branch and
take about half of each pair current, so the loads can be 130 kohm at the
same output common mode. Sinks of 2.5 times the bias (83 % of the pair
current) first dropped the output common mode to 0.14 V at ss, because it is
then the small difference of two currents, and 1.5 times was kept. A 20/0.5
um pair gave only 16.2 dB at ff, because of its low output resistance at
0.3 V of drain room, so L went to 0.75 um. W = 20 um halved the capacitance
but raised the offset sigma to 4.9 mV over 10 draws at tt, so W = 40 um was
kept (3.8 mV). The weight errors are now -0.49 %, -0.31 % and +0.29 %.

12. Whole-circuit run time on one core
======================================

The plan budgets one whole-circuit run of nine conversions at 5 minutes on
one core. An earlier session measured 4 min 25 s on another machine. On
2026-12-25, on this machine with nothing else running, `signoff sim
signoff/cercapsar.toml convert --corner tt_1v80_27c -j 1` took 7 min 11 s and
then 6 min 27 s, and ngspice alone on the same deck took 5 min 14 s. The
budget is missed here. ngspice's rusage shows the cause: 35225 accepted and
10396 rejected timepoints with 153 thousand Newton iterations, and 214 s of
the 312 s of analysis spent loading the matrix of about 870 BSIM4 devices,
666 of them in the eighteen switch drivers (37 each, for the interlock). The
bench already saves only the nodes that it measures.

Attempt 1 raised the transient's largest step from 2 ns to 10 ns and to 20 ns
(the deck unchanged otherwise). Accepted timepoints fell by 15 % only (to
30028 and 29821), since the steps are set by the controller's edges and the
switching that follows, not by the largest step; the change was not kept.
The two runs were made side by side, so their wall times (8 min) are not
comparable. Not tried yet: a driver with fewer devices that keeps the
break-before-make interlock. The miss stands in the open items.

13. Start-of-sampling gap at ff
===============================

The new bench phases measures the three sample phases with the whole core as
their load, at vdd/2. At ff_1v98_85c it gave 1.054 ns from smp_drv rising to
smp_b falling, at the edge of the 1 ns that the phase order needs (the
earlier figure of 1.33 ns in entry 5 was taken on smp, not on smp_b, which
switches one stage later). Lengthening the smp delay chain from L = 1.1 um to
1.25 um would have taken the margin from the gap at the end of sampling, so
the smp_drv chain went from L = 1.7 um to 1.85 um as well. The shortest gap
at ff is now 1.35 ns (signoff sim sweep/crossings.toml phases, out folder
build/runs/lead_ph, 2026-12-25), and phase_gap is a row at every corner.

14. Mirrored dummies with floating top plates
=============================================

The first LVS of the drawn array found 54 nets against the schematic's 21,
with 33 dummies appearing as bottom plates only, and DRC reported 924 Magic
and 66 KLayout metal 4 spacing errors. The metal 4 bar that ties a dummy's
top plate to its bottom contact had been widened by 0.1 um in a fixed x
direction, so on mirrored dummies it stopped 0.1 um short of the contact.
The offsets are now taken along each column's facing side.

15. Row 0 short of strap overlap
================================

In the first extraction each unit's bottom plate coupled 0.597 fF to its own
top plate in row 0 against 0.693 fF elsewhere, because the metal 4 straps
started at row 0's top plate while every other row had strap over its metal 3
border above and below. Group 0 and the LSB-down unit sit only in row 0, so
group 0 read -0.0097 Cu, 0.65 of its bound at tt and 0.78 at ff. The straps
now start half a row below row 0, which gives -0.0023 Cu. A metal 4 shield
over the trunk channels changed p7's coupling by less than 0.5 % and broke
the wide-metal spacing rule, so it was dropped.

16. Floating substrate under the array
======================================

The array first had no tap, so Magic extracted a node untied_substrate
coupled to every net (45 fF to p7, 19 fF to each top plate). A p+ tap strip
along the left side, joined to the vss ring in metal 3, now makes the
substrate extract as vss.

17. Switch driver decode and run time
=====================================

The eighteen switch drivers held 666 of the core's 868 transistors, because
each used a 37-device decode of full static gates with four-device stacks for
the interlock. One whole-circuit run took 6.5 to 7 minutes on one core
(entry 12). The decode now has 20 devices and keeps break-before-make by
where each gate draws its charge rather than by delay. The Vref gate is
discharged only through the Vcm gate, and the Vcm gate is charged only from
the Vref gate, so neither leg can turn on while the other conducts. The
ground and Vcm gates hold each other down through NMOS devices of the ground
leg's type. The request pull-downs of the Vcm gate sink up into dn and dn
into up, which gives 11 = Vcm with two devices. The core now has 616
transistors. A scratch bench of a group 7 driver at the three corners showed
no two legs conducting at once (taken as 0.15 V of gate overdrive), and at
most 0.34 ns for decode and interlock at ss. It was not repeated for the
smaller groups.

The run time of convert at tt_1v80_27c on one core is given in the following
table. The machine was shared, so each pair was run side by side with the
load named.

.. list-table::
   :header-rows: 1

   * - Runs
     - Array
     - Before
     - After
     - Other load
   * - driver_20, driver_21
     - schematic, estimated loads
     - 7 min 25 s
     - 4 min 08 s
     - one other ngspice run
   * - driver_1, driver_16
     - schematic, estimated loads
     - 9 min 14 s
     - 4 min 37 s
     - 3 to 6 other ngspice runs
   * - time_schematic, time_extracted
     - bare schematic, extracted (before its routes were spaced)
     -
     - 3 min 51 s, 4 min 02 s
     - none, the two side by side
   * - time2_schematic, time2_extracted
     - bare schematic, extracted (commit 87d54aa)
     -
     - 3 min 34 s, 3 min 40 s
     - none, the two side by side

18. Vref energy: one leg size for every group
=============================================

Every driver first had group 7's legs (12/0.35 um Vref PMOS, 8/0.5 um Vcm
NMOS and 2/0.15 um ground NMOS). At tt the Vref legs' channel charge cost
0.114 pJ (157 fC formed, 62 fC returned when sampling starts), and the Vcm
legs cost 0.150 pJ, because their channel charge (161 fC) is left on the
floating plates as they turn off and is made up from Vref. The legs now
scale with the units parameter at about 220 kohm per unit at ss and
1.595 V (2.5 ns with an 11.24 fF unit, 12 time constants in the 30 ns
allowance where 0.25 LSB of the largest step needs 7), with the kit's least
width as the floor.

The energy account of the following table was made by
``python3 -m cercapsar.energy_parts`` on the schematic with its estimated
loads of 0.6 fF per unit, before the array was drawn. The ideal, top-plate
and wire parts come from the array network in Python with the corner's unit
(the ideal part is 81.06 Cu Vref^2), the top-plate load from the LSB that
dac_steps measured. The device parts come from a plate bench in three
variants (full, input switches replaced by ideal switches, and leg
junctions set to zero), and the Vref legs' channel charge from the device
model. Figures are in pJ, before and after the driver change, and the
measured row is convert (runs driver_1 to driver_3 before, driver_16 to
driver_18 after).

.. list-table::
   :header-rows: 1

   * - Part
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Ideal switching of the units
     - 1.080, 1.080
     - 1.312, 1.312
     - 0.878, 0.878
   * - Top-plate load
     - 0.028, 0.028
     - 0.027, 0.027
     - 0.034, 0.034
   * - Estimated bottom-plate loads
     - 0.110, 0.110
     - 0.110, 0.110
     - 0.110, 0.110
   * - Input switches, junctions and overlaps
     - 0.063, 0.062
     - 0.068, 0.067
     - 0.059, 0.057
   * - Leg drain junctions and overlaps
     - 0.010, 0.003
     - 0.013, 0.004
     - 0.008, 0.003
   * - Vref legs' channel charge
     - 0.114, 0.014
     - 0.082, 0.010
     - 0.146, 0.018
   * - Rest of the driver, mostly Vcm legs' channel charge
     - 0.150, 0.021
     - 0.128, 0.017
     - 0.171, 0.026
   * - Sum
     - 1.555, 1.319
     - 1.740, 1.547
     - 1.406, 1.126
   * - Measured by convert
     - 1.524, 1.316
     - 1.714, 1.544
     - 1.377, 1.136
   * - Sum against measured
     - +2.1 %, +0.2 %
     - +1.5 %, +0.2 %
     - +2.2 %, -1.0 %

Gate-drain overlaps are small in these models (0.02 fF/um) and sit inside
the junction figures. The Vref source resistance adds no charge. The
LSB-down unit is inside the ideal part. Shoot-through at the start of
sampling is held by the row vref_sample_charge. At ss the estimated loads,
the top plate and the input switches already took 0.204 pJ against the
0.19 pJ that the stretch row leaves there, so the driver alone could not
meet it at ss.

19. Plain ngspice runs of the kit
=================================

The first runs of the energy benches used plain ngspice. At ff_1v98_85c they
stopped with "Pclm = -0.0019 is not positive" in the low-Vt NMOS of the group
4 input switch. signoff starts ngspice with a .spiceinit that sets
ngbehavior=hsa and ng_nomodcheck, so energy_parts writes the same file in
its run folder.

20. Crossing corners
====================

Each block's shortest bench and convert were run once outside CI at the
crossings that the specification's ranges allow, with ``make crossings`` on
the circuits and layout of commit 87d54aa (extracted array, out folder
build/crossings, 2026-12-25). Slow and cold is the ss_1v62_m20c corner of CI.
The crossing corners are defined in sweep/crossings.toml. No block stopped
working and no row was missed, so nothing was mended. The stretch energy of
1.5 pJ is missed at ff with res and cap high, where the unit is 11.24 fF. An
earlier run on the array before its routes were spaced (commit fd37442) gave
the same codes and no miss either. The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Row (unit)
     - ff, 1.62 V, 85 C, res and cap low
     - ss, 1.62 V, -20 C, res and cap low
     - ff, 1.98 V, 85 C, res and cap high
   * - levels_error, eight codes exact (LSB)
     - 0
     - 0
     - 0
   * - vref_energy (pJ)
     - 1.250
     - 1.239
     - 1.703
   * - supply_current (uA)
     - 30.9
     - 24.0
     - 33.5
   * - vref_sample_charge (fC)
     - 0.55
     - 0.86
     - 0.62
   * - phase_gap (ns)
     - 2.00
     - 2.30
     - 1.39
   * - dac_weight (%)
     - -0.61
     - -0.70
     - +0.76
   * - dac_lsb_down (LSB)
     - 0.994
     - 0.993
     - 1.001
   * - dac_settling (LSB)
     - 0.00005
     - 0.00017
     - 0.00351
   * - sample_settling (LSB)
     - 0.0009
     - 0.0001
     - 0.0006
   * - switch_tracking (LSB)
     - 0.035
     - 0.145
     - 0.025
   * - preamp_gain (dB)
     - 19.99
     - 19.89
     - 20.81
   * - preamp_bandwidth (MHz)
     - 67.0
     - 66.3
     - 62.6
   * - preamp_tail (V)
     - 0.39
     - 0.18
     - 0.70
   * - preamp_current (uA)
     - 25.2
     - 20.5
     - 25.0
   * - preamp_recovery (LSB)
     - 0.0003
     - 0.0034
     - 0.0188
   * - comparator_noise (mV)
     - 0.224
     - 0.172
     - 0.214
   * - latch_delay (ns)
     - 0.59
     - 1.05
     - 0.39

21. Vref energy on the extracted array
======================================

With the array drawn, convert at tt_1v80_27c took 1.549 pJ from Vref against
1.196 pJ on the bare schematic array (runs time_extracted and
time_schematic). ``python3 -m cercapsar.array_energy`` splits an array
netlist's share by a linear charge model of the eight levels, with the top
plates floating after their reset. The device load on each top plate
(72.4, 68.0 and 101.2 fF at tt, ss and ff) is taken from the LSB that
dac_steps measured on the bare schematic array (out folder
build/runs/lead_lsb_bare). It goes in first, because a top-plate load changes
what every later part costs. The model showed that coupling between
different groups' bottom routes cost most, 237 fF and 0.177 pJ at tt. The
columns had alternated 7, 6, 7, 5, so every channel between units put two
groups side by side, the metal 2 buses ran at 0.4 um spacing, and the
middle channel put p7 next to n7. The columns of one group now stand
together with group 5 on the outer edge, so that every channel but the middle
one carries a single group's trunks. The trunks in a column are 1.2 um apart,
the P and N trunks of the middle channel 2.0 um, and the buses are on a
1.6 um pitch. The top straps went from 0.8 um to 0.4 um wide. Group-to-group
coupling fell to 89 fF, while capacitance to vss rose from 249 fF to 279 fF,
and the energy at tt fell to 1.446 pJ. Extra space where neighbouring
columns differ in group lengthened the top bus and gained nothing. Trunks of
0.3 um failed DRC, because the via 2 at each drop then had no metal 3
enclosure (96 errors in each deck), and were not kept. The array grew from
199.9 x 71.2 um to 216.7 x 77.6 um, and its worst share in array_weights
rose from 0.38 to 0.47 of the bound (group 3 at ff).

The account of the final array is given in the following table, in pJ. The
array parts come from array_energy on the extracted netlist at each corner's
unit (unit_cap's unit_ff). The device parts are those of entry 18 after the
driver change, measured with the undrawn array's estimated plate loads. The
measured row is convert on the extracted array in the CI run on a clean
clone of commit 87d54aa (2026-12-25).

.. list-table::
   :header-rows: 1

   * - Part
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Ideal switching of the units
     - 1.079
     - 1.312
     - 0.877
   * - Device load on the top plates
     - 0.018
     - 0.017
     - 0.025
   * - Bottom routes to their own top plate (345 fF)
     - 0.079
     - 0.079
     - 0.079
   * - Bottom plates and routes to vss (279 fF)
     - 0.097
     - 0.097
     - 0.097
   * - Between different groups (89 fF)
     - 0.067
     - 0.067
     - 0.067
   * - Top plates to vss (63 fF)
     - 0.008
     - 0.008
     - 0.007
   * - Input switches, legs and driver (entry 18)
     - 0.100
     - 0.098
     - 0.104
   * - Sum
     - 1.447
     - 1.677
     - 1.256
   * - Measured by convert
     - 1.446
     - 1.674
     - 1.267
   * - Sum against measured
     - +0.1 %
     - +0.2 %
     - -0.9 %

The stretch energy of 1.5 pJ is met at tt and ff and missed at ss by
0.174 pJ. Three changes were made for it: the legs sized by group (entry 18),
the columns grouped and the routes spaced (this entry), and the narrower
straps (this entry). At ss the units alone take 1.312 pJ, so every other part
together would have to stay under 0.188 pJ against 0.365 pJ now. The
largest remaining parts, the bottom routes under their own straps and the
plates' capacitance to vss, are set by the unit and its routing, so the miss
is not expected to close without a smaller unit, which the kit's generator
does not draw.

22. Mismatch at the three corners
=================================

``make mc SEED=7`` gave the comparator offset and the unit mismatch at each
corner over 30 draws (seeds 70001 to 70030, out folder
build/signoff/cercapsar.sim.comparator_offset+unit_cap). The comparator
offset was also run with signoff's own seeds 1 to 30, the draws that CI takes
at typical (out folder build/runs/mc_default). Both runs were made on
2026-12-25 with the preamp, latch and array unit of this tree, before the
driver change, which neither bench contains. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Comparator offset, seeds 1 to 30, mean and sigma (mV)
     - -0.02, 3.64
     - 0.23, 3.93
     - -0.22, 3.67
   * - Comparator offset, seeds 70001 to 70030, mean and sigma (mV)
     - 0.43, 2.05
     - 0.34, 2.31
     - 0.51, 2.06
   * - Unit capacitor mismatch, seeds 70001 to 70030, sigma (%)
     - 0.219
     - 0.209
     - 0.229

The two sets of 30 draws differ in offset sigma by a factor of 1.8, more than
sampling alone would usually give, so the datasheet quotes the larger set.
The offset is reported untrimmed.

The whole converter was run at tt_1v80_27c with three mismatch draws of every
device (``make mc-convert``, seeds 1 to 3, extracted array, circuits and
layout of commit 87d54aa, out folder build/mc_convert). The codes of the
eight levels are given in the following table.

.. list-table::
   :header-rows: 1

   * - Level
     - Nominal
     - Draw 1
     - Draw 2
     - Draw 3
   * - 24
     - 24
     - 25
     - 24
     - 24
   * - 150
     - 150
     - 151
     - 150
     - 150
   * - 301
     - 301
     - 301
     - 301
     - 300
   * - 452
     - 452
     - 453
     - 452
     - 452
   * - 571
     - 571
     - 571
     - 571
     - 570
   * - 722
     - 722
     - 723
     - 723
     - 722
   * - 873
     - 873
     - 874
     - 873
     - 873
   * - 999
     - 999
     - 1000
     - 999
     - 999

Draw 1 shifts six codes by +1 and leaves two exact, so its common shift is
+1 LSB. Draws 2 and 3 keep a common shift of 0 with one or two codes 1 LSB
off. No code differs from ideal by more than its draw's common shift plus or
minus 1 LSB, so the draws give no finding. An earlier run on the array before
its routes were spaced (commit fd37442) gave the same picture.

23. Small groups off the centre
===============================

Groups 4 to 7 fill whole columns or the middle of the two middle columns, so
their centroids lie on the centre of each side. Groups 0 to 3 sit at the ends
of the two middle columns to keep their routes short, so their centroids lie
off the centre in y by 27 um (group 0), 23 um (group 1), 18 um (group 2) and
22 um (group 3). Only the mirror in x is common to every group. A linear
gradient of the unit capacitance of 1 % per 100 um, taken as an example,
would move the groups by 0.003, 0.005, 0.007 and 0.017 Cu, which is 12 to
18 % of their bounds in array_weights (0.015, 0.03, 0.06 and 0.12 Cu). No
gradient is simulated, since the mismatch runs draw each unit on its own.

24. Dead LSB-down unit in the model
===================================

The model's known-answer test of a dead LSB-down unit was first written for
about 488 lost codes, the figure of the design review (DR1). The model loses
256. With the P-side unit open, a D9 that finds the P side higher moves
nothing, so D10 repeats its decision and every code that ends in binary 01 is
missing, which is a quarter of the range. With both units open, 514 codes are
missing. No reading of the switching sequence gave 488, so the test holds
256 for one dead unit, with this derivation, and the review's figure is taken
as an estimate.

25. Model tests against the sequence
====================================

Two first tests of the model were wrong, not the model. An offset test
expected the transfer curve to move by +offset, but it moves by -offset,
because the comparator's threshold is on top_p - top_n, which starts at -Vd.
A tracking test used an on-resistance linear in input level, which cancels
between the two sides of a differential input, so it saw no distortion. The
test now uses a peaked resistance curve and checks the lag of each side.

26. Controller missing from the agreement's transistor run
==========================================================

In the first agreement run the controller never loaded. ngspice lowercases an
included file's lines before it expands $ROOT, so converter.inc looked for
$root/build/rtl/sar_ctrl.vvp. The agreement bench now writes copies of the
included files with the path filled in and copies the controller beside its
deck.

27. Icarus and unknown values in automatic functions
====================================================

The controller's bench first reported every legal driver pair, 00 included,
as illegal. In Icarus 13 ``$isunknown({a, b})`` over the arguments of an
automatic function returns 1 even when both are known. The pair is copied
into a local two-bit vector before the test.

28. Clock waveform lost after global routing
============================================

The flow's global-routing step writes the clock again with its period alone,
so from that step on the clock had the waveform {0 50} in place of
{50 100}, and the falling-edge registers were timed against the wrong edge.
A hook after global routing and one before the final report read the
constraints again, and the final figures are taken in the flow's own session
with both corners and the extracted parasitics. The flow itself is
unchanged.

29. Flow under a parallel make
==============================

The flow bench passed when run alone, but in the first CI run with it the
stock flow stopped at once with "No rule to make target 2_1_floorplan.sdc".
CI starts the two configurations from one make with -j 2, and the flow's
make inherited that make's -j and jobserver, under which its stages are not
safe. flow/run.sh now starts the flow with MAKEFLAGS, MFLAGS and MAKELEVEL
removed from its environment.

30. Estimated routes between the blocks
=======================================

The nets between the drawn array and the blocks around it had no wire load
in circuit/sar_adc.spice. Their loads are now estimated from a floorplan
sketch of the converter around the array as drawn (216.7 x 77.6 um). The
P side is described here, and the N side is its mirror image.

The bottom-plate pins p7 to pl are on metal 2 at the left end of their
buses, on a 1.6 um pitch from 13.0 um (p7) down to 0.2 um (pl) above the
bottom edge, below the substrate tap. The sample switch and driver of each
group are placed side by side in one row, and the nine rows are stacked up
the left edge beyond the tap, from the bottom edge, in the order LSB-down
unit, 0, 1 and so on up to 7. Each row is 6 um high, except 8 um for group 6
and 11 um for group 7, whose switch holds 96 um of PMOS in 16 fingers of
6 um, so the stack reaches 61 um up the 77.6 um edge. Each net leaves its pin
in metal 2 and turns up in metal 3 on the buses' 1.6 um pitch, p7 first, so
that the stubs and risers form a staircase without crossings. The riser ends
at the middle of the group's row, and the net enters the row in metal 2 and
runs 10 um along it from the switch to the driver.

The top-plate pins top_p and top_n are on metal 4 at the outer ends of the
top buses, 3.1 um below the top edge. The buses themselves end 8.5 um
apart near the middle of the top edge. The preamp is centred above the
middle of the top edge with its input pair over the two bus ends, and the
top switch is placed to its left. Each top net is taken from the inner end
of its bus up over the dummy row in metal 5, because metal 4 there would
meet the dummies' top plates, and then in metal 3 to the preamp input and
on to the top switch. The drawn pin labels would have to be moved to the
inner ends when the converter is drawn as one macro. A route from the labels
as drawn would add about 103 um of metal 3 along the top edge, or 9 fF on
each plate, which is 0.4 % of the plate's 2.37 pF at tt.

The capacitance per um was taken from Magic's default extraction with the
kit's sky130A technology file, on test wires 100 um long. The wires were 0.4 um wide in
metal 2 and metal 3, as the array's buses and trunks, and 1.6 um wide in
metal 5, the layer's least width. Neighbours were 1.2 um apart. The figures
are given in the following table, in fF/um.

.. list-table::
   :header-rows: 1

   * - Wire
     - To vss, alone
     - To vss, beside one wire
     - To vss, between two
     - To each neighbour
   * - Metal 2, 0.4 um
     - 0.083
     - 0.055
     - 0.026
     - 0.033
   * - Metal 3, 0.4 um
     - 0.087
     - 0.054
     - 0.020
     - 0.046
   * - Metal 5, 1.6 um
     - 0.089
     -
     -
     -
   * - Metal 5, 1.6 um, over a metal 4 and metal 3 plate at vss
     - 0.316
     -
     -
     -

The bottom-plate routes are given in the following table. Stub and riser
lengths are those of the staircase, and the length beside the next group is
where the net runs next to the net of the next smaller group in the stub and
riser. The p7 riser also runs beside the tap's metal 3 for 41.5 um, which is
counted to vss at the neighbour's figure. As an example, p7 takes 0.20 fF in
its stub (3.7 um beside one wire), 1.21 fF in its riser to the substrate
(32.0 um between two wires and 10.5 um beside one), 1.92 fF to the tap and
2.06 fF in its row, 5.4 fF in all. Each figure applies to the P net and to
its N mirror alike.

.. list-table::
   :header-rows: 1

   * - Net
     - Stub, metal 2 (um)
     - Riser, metal 3 (um)
     - Row, metal 2 (um)
     - Beside the next group, metal 2 and metal 3 (um)
     - To vss (fF)
     - To the next group (fF)
   * - p7, n7
     - 3.7
     - 42.5
     - 24.8
     - 3.7, 33.0
     - 5.4
     - 1.7
   * - p6, n6
     - 5.3
     - 34.6
     - 23.2
     - 5.3, 27.6
     - 3.1
     - 1.5
   * - p5, n5
     - 6.9
     - 29.2
     - 21.6
     - 6.9, 23.2
     - 2.9
     - 1.3
   * - p4, n4
     - 8.5
     - 24.8
     - 20.0
     - 8.5, 18.8
     - 2.7
     - 1.2
   * - p3, n3
     - 10.1
     - 20.4
     - 18.4
     - 10.1, 14.4
     - 2.5
     - 1.0
   * - p2, n2
     - 11.7
     - 16.0
     - 16.8
     - 11.7, 10.0
     - 2.3
     - 0.9
   * - p1, n1
     - 13.3
     - 11.6
     - 15.2
     - 13.3, 5.6
     - 2.2
     - 0.7
   * - p0, n0
     - 14.9
     - 7.2
     - 13.6
     - 14.9, 1.2
     - 2.0
     - 0.6
   * - pl, nl
     - 16.5
     - 2.8
     - 12.0
     -
     - 2.2
     -

Each side's bottom routes add 446 um of wire, 25.2 fF to vss and 8.7 fF
between groups. The top-plate routes are given in the following table.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Layer
     - Length (um)
     - To vss (fF)
     - To the other top plate (fF)
   * - top_p
     - Over the dummy row, then clear
     - Metal 5
     - 2.7, 2.0
     - 0.85, 0.18
     -
   * -
     - To the preamp and the top switch, 5 um of it beside top_n
     - Metal 3
     - 8
     - 0.53
     - 0.23
   * - top_n
     - Over the dummy row, then clear
     - Metal 5
     - 2.7, 2.0
     - 0.85, 0.18
     -
   * -
     - To the preamp and the top switch, 5 um of it beside top_p
     - Metal 3
     - 17
     - 1.31
     - the same 0.23

In sar_adc these are 1.6 fF (top_p) and 2.3 fF (top_n) to vss and 0.2 fF
between the plates. The bottom routes stay clear of the top plates, and
their loads are held by the drivers, so they add no weight error. They cost
Vref charge and load the drivers and switches. The sketch leaves out the
cells' own wiring and the input, phase and control lines, whose loads in
sar_adc are unchanged.

The benches that carry the new loads were run on the extracted array with
``signoff sim signoff/cercapsar.toml BENCH --corner C --out
build/runs/wires_BENCH_C -j 2`` (2026-12-25). sample_settling builds its own
P side from cdac_array without sar_adc, so it does not see these loads. Its
run decks were therefore also run in plain ngspice with the plate and top
loads of sar_adc added after the array (vss taken as ground), which gave
0.00011, 0.00009 and 0.00062 LSB at tt, ss and ff, the same as without them.
The figures are compared in the following table with those of the CI run
named in the README's results, given in parentheses.

.. list-table::
   :header-rows: 1

   * - Row (unit)
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - levels_error, eight codes exact (LSB)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - vref_energy (pJ)
     - 1.476 (1.446)
     - 1.704 (1.674)
     - 1.296 (1.266)
   * - supply_current (uA)
     - 27.2 (27.2)
     - 19.4
     - 41.0
   * - vref_sample_charge (fC)
     - 0.76 (0.78)
     - 0.75 (0.75)
     - 0.63 (0.64)
   * - dac_weight (%)
     - -0.67 (-0.67)
     - -0.47 (-0.47)
     - +0.97 (+0.98)
   * - dac_lsb_down (LSB)
     - 0.993 (0.993)
     - 0.995 (0.995)
     - 1.000 (1.000)
   * - dac_settling (LSB)
     - 0.0001 (0.0001)
     - 0.0008 (0.0011)
     - 0.0011 (0.0010)
   * - sample_settling (LSB)
     - 0.0001 (0.0001)
     - 0.0001 (0.0001)
     - 0.0006 (0.0006)

Every row is still met. The energy rose by 0.030 pJ at each corner, and the
stretch energy of 1.5 pJ is still met at tt and ff and missed at ss, now by
0.204 pJ. The ripple, phases and agreement benches also include sar_adc and
were not run with the new loads.

31. Vref energy with the routes between the blocks
==================================================

The account of entry 21 was made again with the routes of entry 30 as parts
of their own, and this account supersedes it. ``python3 -m
cercapsar.array_energy NETLIST UNIT_FF --device-top-ff DEVICE_FF --routes
circuit/sar_adc.spice`` reads the capacitors of sar_adc on the plate and top
nets and adds them after the array's own parts. It was run on the extracted
array of the convert runs of entry 30 (netlists/cdac_array.spice, the same
file at every corner), with the unit of unit_cap (9.25, 11.24 and 7.52 fF)
and the device load on each top plate of entry 21 (72.4, 68.0 and 101.2 fF).
That load was measured before sar_adc held any top-plate route, so the
routes are not counted twice. The device parts come from ``python3 -m
cercapsar.energy_parts C RUN_DECK LSB_MV`` with the run deck of each convert
run and the LSB of each dac_steps run of entry 30 (2.2497, 2.2680 and
2.2022 mV). Only its device parts are taken, and they differ from those of
entry 18 by at most 0.001 pJ. The outputs are kept in
build/runs/wires_array_energy and build/runs/wires_energy_parts
(2026-12-25).

The account is given in the following table, in pJ. The sums are taken
before rounding. The measured row is vref_energy_pj of the convert runs
build/runs/wires_convert_tt_1v80_27c, wires_convert_ss_1v62_m20c and
wires_convert_ff_1v98_85c.

.. list-table::
   :header-rows: 1

   * - Part
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Ideal switching of the units
     - 1.0797
     - 1.3120
     - 0.8777
   * - Device load on the top plates
     - 0.0184
     - 0.0174
     - 0.0251
   * - Array, bottom routes to their own top plate (345 fF)
     - 0.0786
     - 0.0786
     - 0.0787
   * - Array, bottom plates and routes to vss (279 fF)
     - 0.0966
     - 0.0966
     - 0.0966
   * - Array, between different groups (89 fF)
     - 0.0668
     - 0.0668
     - 0.0668
   * - Array, top plates to vss (63 fF)
     - 0.0077
     - 0.0078
     - 0.0074
   * - Routes between the blocks, bottom plates to vss (50.6 fF)
     - 0.0166
     - 0.0166
     - 0.0166
   * - Routes between the blocks, between groups (17.8 fF)
     - 0.0127
     - 0.0127
     - 0.0127
   * - Routes between the blocks, top plates (4.1 fF)
     - 0.0006
     - 0.0006
     - 0.0005
   * - Input switches, legs and driver
     - 0.1006
     - 0.0979
     - 0.1034
   * - Sum
     - 1.4783
     - 1.7070
     - 1.2857
   * - Measured by convert
     - 1.4761
     - 1.7038
     - 1.2963
   * - Sum against measured
     - +0.15 %
     - +0.19 %
     - -0.82 %

The routes between the blocks add 0.0299 pJ at each corner, and convert
measured 0.030 pJ more at each corner than in the CI run. The routes of the
LSB-down units cost nothing, because those units never go to Vref. The
bottom-plate routes to vss cost about 0.33 pJ/pF and those between groups
about 0.71 pJ/pF, close to the 0.36 and 0.72 pJ/pF of a plate that goes to
Vref in half the conversions, so a shorter stack of rows, or risers spaced
wider than 1.2 um, is the way to cut this part when the converter is drawn.

32. Break-before-make of the smallest drivers
=============================================

Entry 17 showed break-before-make on a group 7 driver only. The bench
driver_overlap repeats it for the smallest drivers at the kit's least
widths: the P-side and N-side group 0 drivers (units=1, with up and down
exchanged on the N side) and the P-side LSB-down driver (units=1, up at vss).
Each drives one 2 x 2 um cap_mim_m3_1 unit with its top plate at Vcm, 0.6 fF
of estimated plate and route load and the open input switch of units=1.
Vref and Vcm come through 200 ohm. The requests come from bench sources
through 100 ohm and a control buffer with 20 fF of wire. smp comes from the
smp_drv cell, as in the converter, loaded with 60 fF of wire and 69 fF for
the fifteen other drivers (4.6 fF each, their charge over a full swing of smp
at tt, scratch run build/runs/cap_smp). The sequence takes each driver
through every step that the controller makes and through every step into
and out of code 11, once with 0.3 ns source edges and once with 1 ns edges.

A leg is taken as conducting while its gate-source voltage exceeds its
threshold by 0.15 V, the criterion of entry 17, with its source at the lower
terminal of an NMOS and the higher of a PMOS. The thresholds come from an
operating point of each leg device alone at the corner, at 0.6 V between
drain and source. The Vcm leg is read with its source at ground and at Vcm,
and in between on the straight line. The thresholds are given in the
following table, in V.

.. list-table::
   :header-rows: 1

   * - Leg
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Vref, low-Vt PMOS 0.42/0.35 um, source at Vref
     - 0.379
     - 0.567
     - 0.166
   * - Vcm, low-Vt NMOS 0.42/0.5 um, source at ground
     - 0.512
     - 0.579
     - 0.431
   * - Vcm, the same, source at Vcm
     - 0.610
     - 0.674
     - 0.532
   * - Ground, NMOS 0.42/0.15 um
     - 0.782
     - 0.873
     - 0.697

For each step the bench measures the time that each pair of legs spends
above the criterion together, the delay from the driver's first input edge
at vdd/2 to its last leg edge at 0.15 V of overdrive, and the highest
overdrive that both legs of a pair reach at once. It also checks that the
legs and the plate end in the state of the decode table. Crossings are
interpolated linearly between time points. Given overdrives with known
answers pass through the same code in every run (figure check_misses). With
the sign of the delay changed, the overlap halved or the last step kept in
place of the worst, the check reported 2, 4 and 1 misses (plain ngspice on
the tt run deck, build/runs/overlap_mutant_*).

The figures come from ``make driver-overlap JOBS=2`` on commit 13898e9,
which runs ``signoff sim sweep/driver_overlap.toml driver_overlap --corner
tt_1v80_27c,ss_1v62_m20c,ff_1v98_85c --out build/driver_overlap -j 2``
(2026-12-25, schematic). The same decks with a 10 ps time step in place of
20 ps (plain ngspice at ss and ff, build/runs/overlap_step10_*) moved no
delay or overlap by more than 5 ps and no overdrive by more than 20 mV. The
results are given in the following table, the worst of the three drivers
and both edge rates. Each cell holds the overlap (ns), the delay (ns) and the
highest overdrive reached by both legs of a pair at once (V).

.. list-table::
   :header-rows: 1

   * - Step
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Off to Vcm, smp_drv falling
     - 0, 0.37, -0.69
     - 0, 0.78, -0.80
     - 0, 0.20, -0.63
   * - Vcm to off, smp_drv rising
     - 0, 0.03, -0.78
     - 0, 0.06, -0.87
     - 0, 0.02, -0.70
   * - Vcm to Vref
     - 0, 0.17, -0.58
     - 0, 0.27, -0.73
     - 0, 0.12, -0.36
   * - Vref to Vcm
     - 0, 0.39, -0.76
     - 0, 0.80, -0.86
     - 0, 0.22, -0.67
   * - Vcm to ground
     - 0, 0.23, -0.51
     - 0, 0.41, -0.58
     - 0, 0.16, -0.43
   * - Ground to Vcm
     - 0, 0.26, -0.39
     - 0, 0.52, -0.50
     - 0, 0.15, -0.26
   * - Vref to off, request cleared as smp_drv rises
     - 0, 0.04, -0.78
     - 0, 0.07, -0.87
     - 0, 0.03, -0.68
   * - Ground to off, the same
     - 0, 0.23, -0.49
     - 0, 0.39, -0.56
     - 0, 0.12, -0.32
   * - Vcm (00) to 11
     - 0, no leg moves, -0.78
     - 0, no leg moves, -0.87
     - 0, no leg moves, -0.70
   * - 11 to Vcm (00)
     - 0, no leg moves, -0.77
     - 0, no leg moves, -0.86
     - 0, no leg moves, -0.68
   * - Vref (10) to 11
     - 0, 0.26, -0.37
     - 0, 0.59, -0.64
     - 0, 0.13, -0.12
   * - 11 to Vref (10)
     - 0, 0.18, -0.11
     - 0, 0.29, -0.29
     - 0, 0.14, -0.48
   * - Ground (01) to 11
     - stays at ground, -0.11
     - stays at ground, -0.29
     - 0.86, 3.22, +0.40
   * - 11 to ground (01)
     - 0, 0.19, -0.51
     - 0, 0.33, -0.58
     - 0, 0.14, -0.43

For codes 00, 10 and 01 and both sampling edges no two legs conducted at
once at any corner, and at every instant one leg of each pair stayed at
least 0.26 V below its threshold (ground to Vcm at ff). The longest decode
and interlock took 0.80 ns (Vref to Vcm at ss), inside the 2 ns that the
timing budget of the plan (section 4.4) gives to break-before-make. Entry 17
does not say between which edges its 0.34 ns was taken, so the two figures
are not compared. The sweep's own rows for these codes are met at every
corner, and those for code 11 and for the end states are missed, for the
reason below.

Code 11, which the controller never drives, is read as Vcm after 00 or 10
but not after 01. In 01 the ground gate is high and holds the Vcm gate low
through xcn4. When up rises, xcn2 and xcn3 pass up and dn into the Vcm gate
against xcn4, while nothing can discharge the ground gate, because smp,
dn_free and the Vcm gate are all low. At tt and ss the Vcm gate settles
below the threshold of xgn2 (0.40 V at tt), so the driver stays at ground,
with the plate 600 mV from the Vcm of the decode table and the ground gate
floating at 1.90 V. The up and down buffers then drive 137 uA (tt) and
85 uA (ss) into xcn4, and their outputs sag to 1.70 V at tt. At ff the Vcm
gate rises far enough to turn on xgn2, and the driver reaches Vcm 3.2 ns
after the input. The Vcm and ground legs then conduct together for 0.86 ns,
both at 0.40 V of overdrive at the peak, and 7.3 fC passes through the
ground leg. The gate voltages and the charge were read in probe runs of the
same decks (build/runs/overlap_probe_tt_1v80_27c and _ff_1v98_85c). The
following step, 11 to Vref (10), is then a direct step from ground to Vref,
and its row carries the stuck state's overdrive of -0.11 V at tt. The driver
was not changed. A pull-down of the ground gate on up, so that 11 clears the
ground gate from either side, has not been tried.

The first cut of the bench keyed the ground leg as gnd in a list, and
ngspice read the lone gnd as node 0, so every ground-leg figure failed to
evaluate. The leg is now keyed ground. Not covered here are the extracted
array, mismatch, the crossing corners, groups 1 to 7 and the N-side
LSB-down driver, which is the same cell on its own buffer.

33. Comparator offset by source
===============================

The untrimmed offset was 3.25 mV sigma at typical over 100 draws, and 6 of
the 100 draws lay beyond the 2.5 LSB (5.86 mV) at which a level at a code
centre still converts within 2 LSB. The tool cercapsar/offset_sources.py
(``make offset-sources``) splits the offset into the parts of the
comparator. It moves one device at a time by one sigma of the kit's own
matching constant, with every other device at nominal, and runs the offset
bench again at typical. A threshold is moved by a source in series with the
gate, which is what the kit's delvto does. Sigma is the constant over
sqrt(W L): 10.89 mV um for pfet_01v8_lvt, 5.856 for pfet_01v8, 3.356 for
nfet_01v8 and 5.456 for nfet_01v8_lvt, and 2.06 % um for res_high_po (the
``sw_mm_`` constants of the kit's continuous models_global.spice, the same that
its Monte Carlo draws use). The finger capacitors take 2.83 % um over the
root of twice their area. Each part's figure is the root-sum-square of its
devices' shifts, referred to the preamp input.

Before the offset work the tool was run on the comparator of commit 3f9bae0
(the preamp pair 40/0.75 um, the latch pair 2/0.35 um, cross-coupled PMOS
and NMOS 1/0.15 um, no offset storage), in a worktree of that commit with
the tool copied in (out folder build/runs/src_before, 2026-12-25). After it,
the tool ran on this tree (``OFFSET_CELLS="preamp strongarm_latch
top_switch"``, out folder build/runs/src_after). Both are at tt_1v80_27c on
the schematic. The pooled runs are ``signoff sim signoff/cercapsar.toml
comparator_offset --corner tt_1v80_27c --samples 100``, seeds 1 to 100, on
the same two trees (out folders build/runs/pooled_before and
build/runs/pooled_after). The results are given in the following table, in
mV.

.. list-table::
   :header-rows: 1

   * - Part
     - Before
     - After
   * - Preamp input pair
     - 2.813
     - 0.005
   * - Preamp loads
     - 0.137
     - 0.000
   * - Preamp sinks
     - 0.369
     - 0.000
   * - Preamp tail and bias
     - 0.000
     - 0.000
   * - Latch input pair
     - 1.596
     - 0.897
   * - Latch cross-coupled PMOS
     - 1.245
     - 0.570
   * - Latch cross-coupled NMOS
     - 0.177
     - 0.178
   * - Latch, rest
     - 0.036
     - 0.016
   * - Autozero switches
     - none
     - 0.010
   * - Top switch
     - not run
     - 0.005
   * - Coupling capacitors
     - none
     - 0.000
   * - Root-sum-square
     - 3.493
     - 1.077
   * - Pooled run, 100 draws, mean and sigma
     - -0.27, 3.25
     - +0.14, 0.92
   * - Pooled run, draws beyond 5.86 mV
     - 6
     - 0

The table reads 7 % above the pooled sigma before and 18 % above it after.
Over 100 draws the sample sigma is uncertain by about 7 %, so the figure
after lies just outside its range, and the cause was not found: the tool
takes each device's sensitivity from one step of +1 sigma, and it was not
run with the step reversed or halved. The tail and bias devices move both
sides alike and give nothing to the offset. Before the work the preamp's
input pair gave 65 % of the variance and the latch 34 %. After it the
latch gives all but a few microvolts.

34. Offset storage on the coupling capacitors
=============================================

Sizing alone could not meet the offset rows. By the kit's constant a low-Vt
pair gives 15.4 mV um over sqrt(W L), and the pair's input capacitance must
stay at 240 fF or less on each top plate, where a pair of about 30 um2 sits
(an earlier cut of 0.62 to 0.74 pF failed dac_weight). Within that the pair
alone stays near 2.8 mV. Offset storage at the preamp's output takes the
pair, loads and sinks out of the offset in every conversion, and leaves
the latch, whose share is divided by the preamp gain.

Each preamp output now drives the latch through a metal 1 and 2 finger
capacitor (cap_vpp_11p5x11p7_m1m2_noshield, 75 fF), and the latch side of
each is held at Vcm by an NMOS switch (0.42/0.5 um, standard-Vt for low
leakage) while autozero is high. The controller drives autozero in periods 1
to 5 and in reset, so it ends one period before sampling does. While it is
high the top switch shorts both top plates to Vcm, so the preamp's inputs
are equal and each capacitor stores its drain's offset against Vcm. When it
falls the latch side floats at Vcm, and then carries the amplified residue
alone. The order is autozero off, then top switch open, then input switches
open, then the bottom plates to Vcm. The phases bench prints the gap from
autozero falling at the preamp to the top switch opening as zero_gap_ns.

The offset bench now runs the sampling phase before each search: for 50 ns
the top switch shorts the inputs and autozero, through the buffer cell that
drives it in the converter, ends at 25 ns, and the search takes the
threshold at the latch edge named by decision after the earlier decisions on
a residue vneg. The threshold after a high decision against after a low one
(memory_mv), and at the twelfth decision against the second (hold_mv, the
last decision of a conversion comes 11.5 periods after autozero ends), are
printed by the comparator_memory bench, with a row each of 0.25 LSB.

The storage costs no static current. The latch grew for matching (entry
35), and its current in the offset bench rose from 0.68 to 1.30 uA at
typical (comparator_current_ua of the two pooled runs).

35. Latch sized for matching
============================

With the preamp's share stored, the offset was the latch's, divided by the
gain from the preamp input to the latch inputs, about 9.9. With the latch of commit 3f9bae0 the tool gave
2.39 mV (input pair 1.92, cross-coupled PMOS 1.42, NMOS 0.20 mV; out folder
build/runs/src_oos1 of an earlier session). The input pair's share is higher
than before because the coupling capacitors divide the preamp's output
against the latch's input capacitance: the gain to the latch inputs is 9.9
at typical against 12.4 at the drains (gp, gd and coupling 0.80 that the
comparator_noise run of the datasheet prints, entry 36). The latch was then sized in three steps,
with the input pair and the cross-coupled PMOS larger each time: 3/0.5 and
2/0.3 um gave 1.59 mV, 4/0.5 and 3/0.4 um gave 1.32 mV, and 5/0.6 and
4/0.5 um with the NMOS at 1.5/0.3 um gave 1.08 mV, the tree's sizes (out
folders build/runs/src_latA, src_latB and src_latC of that session, latch
only). The run folders of that session were lost when its machine was
restarted, and the last step was made again for entry 33. Larger devices
load the preamp's output through the coupling capacitors and slow the latch,
which the rows below hold.

36. The comparator at the three corners
=======================================

The comparator's rows and its part of the converter's rows after the
offset work are given in the following table. They come from ``make
datasheet`` on commit 7eb1e7a (2026-12-25, out folder build/datasheet), with
the array extracted wherever the whole circuit runs. The offset is the
mean and sigma over 30 draws (seeds 1 to 30) at each corner, from the
``make column-yield`` that the datasheet runs first (out folder
build/column_yield/offset).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Offset, mean and sigma (mV)
     - reported
     - +0.31, 0.97
     - +0.18, 1.00
     - +0.63, 1.28
   * - Offset, \|mean\| + 3 sigma (mV)
     - 5.86 (stretch 4.69)
     - 3.21
     - 3.16
     - 4.47
   * - Preamp input capacitance (fF)
     - 240
     - 89.1
     - 78.5
     - 101.8
   * - Preamp gain (dB)
     - 18.06
     - 19.83
     - 18.98
     - 19.19
   * - Preamp bandwidth (MHz)
     - 30
     - 51.6
     - 40.9
     - 68.4
   * - Preamp tail margin (V)
     - 0
     - 0.38
     - 0.16
     - 0.61
   * - Preamp current (uA)
     - 60
     - 23.2
     - 15.7
     - 32.6
   * - Preamp overload recovery (LSB)
     - 0.25
     - 0.0007
     - 0.0042
     - 0.0026
   * - Latch delay for 0.5 LSB (ns)
     - 10
     - 1.69
     - 4.79
     - 1.00
   * - Comparator noise (mV rms)
     - 0.6
     - 0.209
     - 0.186
     - 0.251
   * - Threshold after a high against a low decision (mV)
     - 0.586
     - +0.005
     - +0.005
     - +0.019
   * - Threshold at the twelfth against the second decision (mV)
     - 0.586
     - -0.005
     - +0.001
     - +0.003
   * - Autozero off to top switch open (ns)
     - reported
     - 100.1
     - 100.1
     - 100.1
   * - Top switch open to input switches open (ns)
     - reported
     - 1.68
     - 3.05
     - 2.10
   * - Worst group weight error, dac_weight (%)
     - 2
     - -0.75
     - -0.54
     - +0.91
   * - Supply, Vref and Vcm current (uA)
     - 250 at tt
     - 27.6
     - 19.6
     - 41.7
   * - Eight levels, worst code error (LSB)
     - 2
     - 0
     - 0
     - 0

Every row is met at every corner, and the offset meets its stretch row at
every corner too. The offset search steps in 7.3 uV at its finest, so the
memory and hold figures stand for no measurable shift. The larger latch is
slower: its delay at ss went from 1.05 to 4.79 ns, against 10 ns, and at
typical from 0.56 to 1.69 ns. The supply current at typical went from 27.2
to 27.6 uA, the latch's larger devices being charged in every decision. The
preamp current is set by its bias alone and is unchanged.

The whole converter was run at typical with three mismatch draws (seeds 1
to 3, every device and unit drawing its own mismatch, out folder
build/datasheet/levels_mismatch). The first draw converted the eight levels
exactly. The second gave 151, 453 and 723 for 150, 452 and 722, and the third
25, 151, 453, 723, 874 and 1000 for 24, 150, 452, 722, 873 and 999, the rest
exact. The worst errors are 0, 1 and 1 LSB against the row's 2 LSB.

37. Column yield
================

``make column-yield`` runs the offset bench over 30 draws at each corner,
then the model over 10,000 columns at each corner (model/column_yield.py,
sweep/column_yield.toml). Each column draws its offset from the normal
distribution of its corner's mean and sigma, every unit of both arrays from
the kit's unit mismatch, and the corner's comparator and kT/C noise in every
decision. A column is good when its eight levels all convert within 2 LSB of
their ideal codes. The offset alone column gives the normal share within 2.5
LSB, the window of a code centre without mismatch or noise. The tests hold
two known answers: zero offset with ideal units gives 100 %, and an offset
sigma of 1 LSB gives the share that the normal distribution predicts. The
results are given in the following table (the run of ``make datasheet`` on
commit 7eb1e7a, out folder build/column_yield).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Offset mean and sigma (mV)
     - +0.31, 0.97
     - +0.18, 1.00
     - +0.63, 1.28
   * - Unit mismatch (%)
     - 0.228
     - 0.218
     - 0.238
   * - Comparator noise (mV rms)
     - 0.209
     - 0.186
     - 0.251
   * - Offset alone (%)
     - 100.00
     - 100.00
     - 100.00
   * - Good columns (%)
     - 100.00
     - 100.00
     - 99.98
   * - Worst code error (LSB)
     - 2
     - 2
     - 3

At ff two columns of 10,000 missed. Their offsets were +5.19 and +4.71 mV,
3.6 and 3.2 sigma above the corner's mean, so every level came out 2 LSB high
and level 722, where the units' mismatch added to it, 3 LSB high. With the offset of the plan (3.25 mV
sigma) about one column in fifteen would have missed at a code centre.

38. Failures met in the offset work
===================================

The offset bench runs the sampling phase and a 12-step search at every
draw, so its time step sets the time of the offset rows. With a largest step
of 0.02 ns a run took 52 s, and with 0.05 ns about 24 s, while no offset of
the runs compared moved by more than 0.13 mV (0.06 LSB). The bench keeps
0.05 ns.

Once autozero opens, the latch side of each coupling capacitor has no DC
path, and the operating point of preamp_ac and comparator_noise put it
wherever the junction leakage of the autozero switch took it, far from Vcm,
which moved the latch's input pair and its load on the
preamp. Both benches now hold the latch side at Vcm through 1 Tohm, which
stands for the level that autozero leaves and changes nothing above a few
hertz. preamp_ac reads the gain at 100 kHz, above the corner that the off
switches and the coupling capacitors set.

The first rewrite of the noise bench selected its noise plots by number
(noise4, noise5, noise8). A one-point noise run makes a spectrum plot but no
integrated plot, so from the third run on the numbers were one lower than
written, and the bench failed at every corner with no such plot named
noise8. It now reads each figure from the plot that its run ends on.

The model bench and the column-yield bench run the offset bench among their
block runs, and their cell lists lacked the top switch and the buffer that
the offset bench now uses, so each stopped with an unknown subcircuit. The
lists now hold both cells.

39. Benches that probed devices by name
=======================================

Extracted devices are renumbered, so a bench that reads a device by its
instance name fails at every corner once the cell has a layout key.
preamp_ac read the tail's saturation voltage as a parameter of xmpt, and
comparator_noise checked the thermal noise of each of the preamp's poly
resistors by name. preamp_ac now places a replica of the tail (low-Vt PMOS
120/4 um, 24 fingers) on a supply of its own, with its gate and drain
following the tail's through unity-gain sources, and reads the replica's
saturation voltage. At tt_1v80_27c the tail margin came out 0.382 V, as
before. comparator_noise now runs a one-point noise analysis on a replica of
the load (res_high_po 0.35 x 130 um on a 1 pF capacitor) and withholds its
figure if that resistor is silent. The replica gave 46.5 nV per root hertz
at 1 kHz at tt_1v80_27c, the 4kTR of 130 kohm, and the noise figure stayed
at 0.209 mV. The benches still read the nets bias, tail, drain_p and
drain_n of the preamp and dp, dn and sp of the latch, so the layouts must
label those nets.

40. Comparator cells drawn
==========================

The preamp and the latch are drawn by layout/preamp.tcl and
layout/strongarm_latch.tcl from the kit's own Magic device generators, with
their own routing in metal 1 and 2, and are signed off alone by
signoff/preamp.toml and signoff/strongarm_latch.toml. Neither cell has a
layout key in the converter's configuration yet, so every converter figure
above still comes from their schematics.

The preamp (88.4 x 75.2 um, 6648 um2) has its input pair in one row of 12
fingers (ABBA three times) with a dummy at each end, the tail and bias mirror
in two rows mirror-symmetric about the pair's axis with the diode and the
sink bias device exchanged between them, the sinks as ABBA on 0.5 um fingers,
the loads as ABBAABBA segments between dummies, and the clamps, autozero
switches and coupling capacitors mirror-symmetric. DRC is clean in the
kit's KLayout deck and in Magic's full rules. LVS matches every device but
the two coupling capacitors: signoff extracts the flattened GDS with Magic,
and the kit's Magic technology extracts no cap_vpp device, because it keeps
them as script-generated subcells. Magic sees their fingers as 97.3 fF of
wiring from each drain to its output, where the kit's model gives 74.6 fF.
The LVS check and the planted fault preamp_pair_drain_swapped (the pair's
drain stripes taken one finger to the right) therefore stay open in
signoff/pending with a reason that starts with tool. Applied by hand to a
copy, the fault gave 6 PMOS devices against 5 in LVS. The cell's gain row
(bench preamp_cell, 6 fF of latch input and 10 fF of wire on each output)
gave 19.68, 18.63 and 19.55 dB at tt_1v80_27c, ss_1v62_m20c and
ff_1v98_85c on that extraction, against 19.68, 18.88 and 19.00 dB on the
schematic with the same bench. The signoff run reported the row met even
though LVS failed. Routes that remain open are signoff's own extraction
route for kit cells that Magic does not extract, or a coupling capacitor
that Magic extracts.

The latch (21.2 x 43.9 um, 934 um2) stacks its rows along the current
path: the tail and clock inverter, the input pair, the PMOS cross-coupled
pair under it and the NMOS pair under that, each pair side by side about
the centre line between dummies, and the reset switches in a short row of
their own with their clock gates facing away from sp and sn. dp, dn, sp
and sn rise inside the core, and a vdd line on the centre line runs between
the sp and sn risers. DRC is clean in both decks, LVS matches, and the
planted fault strongarm_latch_reset_phase (the dp and dn reset switches on
clk) is caught by LVS. The cell's row, latch_cell_delay (bench latch_cell,
11.6 mV at the latch inputs, both polarities), is met at every corner.

The first cut (27.0 x 54.8 um) ran full-width metal 2 tracks in channels
between the rows with risers at the cell edges. sp and sn carried 21 fF of
wiring each and dp and dn 13 fF, and its delay was 3.97, 9.37 and 2.60 ns at
tt_1v80_27c, ss_1v62_m20c and ff_1v98_85c against 1.82, 4.71 and 1.09 ns on
the schematic. In the comparator it gave a nominal offset of +3.72, +3.25
and +4.23 mV, referred to the preamp input (``signoff sim`` of
comparator_offset with a layout key for the latch, --samples 0). The clock
track clkb coupled 0.95 fF to inp and 0.05 fF to inn. The latch inputs float
on the coupling capacitors after autozero, so clkb's edge kicks inp alone.
With that one capacitor made equal to its partner in the extracted netlist,
the offset at tt fell from +3.72 to -0.73 mV. The compact cut keeps every
track to the devices that it joins, and its worst mirror mismatch on sp and
sn is about 0.05 fF. Its wiring is 6.7 fF on sp and sn and 4.1 fF on dp and
dn, its cell delay 2.85, 6.54 and 1.75 ns, and its current at tt 2.50 uA
against 1.34 uA on the schematic.

With the compact latch drawn and the preamp and the other blocks on their
schematics, the comparator gave the figures in the following table. The
nominal offset comes from ``signoff sim signoff/cercapsar.toml
comparator_offset --samples 0`` at each corner on commit 715a008 with the
layout key added, the column yield from the ``make column-yield`` that
``make datasheet`` ran first on commit 16f195c, and the rest from the CI run
of commit 319584b, which holds that key (seeds 1 to 30 for the draws).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Nominal offset (mV)
     - +0.08
     - +0.06
     - +0.11
   * - Offset over 30 draws, mean and sigma (mV)
     - +0.32, 0.78
     - +0.25, 0.89
     - +0.40, 1.03
   * - Offset, \|mean\| + 3 sigma (mV)
     - 2.67
     - 2.92
     - 3.49
   * - Latch delay for 0.5 LSB (ns)
     - 2.70
     - 6.89
     - 1.63
   * - Comparator noise (mV rms)
     - 0.205
     - 0.183
     - 0.246
   * - Preamp gain at the latch inputs (dB)
     - 19.62
     - 18.81
     - 18.94
   * - Preamp overload recovery (LSB)
     - 0.046
     - 0.043
     - 0.067
   * - Threshold after a high against a low decision (mV)
     - -0.114
     - -0.094
     - -0.161
   * - Supply, Vref and Vcm current (uA)
     - 28.5
     -
     -
   * - Column yield, 10,000 model columns (%)
     - 100.00
     - 100.00
     - 100.00

Every row holds. Against the schematic latch, the drawn one gave a lower
offset sigma at every corner, a slower decision (6.89 against 4.79 ns at
ss), a larger recovery error at the latch edge (0.067 against 0.003 LSB at
ff, against 0.25 LSB), a threshold after a high decision that differs by up
to 0.16 mV from that after a low one (against 0.02 mV), and 0.9 uA more
supply current at typical. The causes of the lower sigma and of the larger
memory were not traced. The three whole-circuit mismatch draws gave the
worst code errors 1, 1 and 0 LSB.

The drawn latch added about 6 to 10 s to one whole-circuit run on one core:
5 min 4 s against 4 min 54 s and 4 min 58 s with its schematic (README,
section 2). The run's netlist then holds 203 wiring capacitors in all, the
array's and the latch's, and the latch's couple its clock to its inner
nets. Where the extra time goes was not measured. The run is 4 s over the
plan's 5 minutes in this one measurement, and nothing was tuned for it.

41. The preamp drawn into the converter
=======================================

**Its extraction.** Signoff extracts the flattened GDS, where the kit's
Magic technology sees the two cap_vpp capacitors only as wiring (entry
40). The kit's own cell of the capacitor carries the property "device
primitive", so layout/preamp.tcl now also extracts the cell it has just
drawn: every generated transistor and resistor cell is flattened into the
preamp, the two capacitor cells stay the kit's subcells, and ext2spice
(blackbox on) writes them as cap_vpp instances beside the wiring. It writes
build/layout/preamp.spice beside the GDS, with parallel fingers merged into
one instance with m (merge conservative, which keeps their total areas).
Both configurations name that netlist with ``extracted =``, and signoff's
pex check matches it to the schematic and holds it to at least half of
Magic's capacitance. The flat LVS still finds every device but the two
capacitors, so preamp:lvs stays in signoff/pending with a reason that
starts with tool, and the match of the project's own extraction stands in.
The inner nets that benches reach (drain_p, drain_n, tail) and the two bias
nets carry labels, so the netlist keeps the schematic's names.

The planted fault preamp_pair_drain_swapped is now found by that match (6
PMOS devices against 5), but signoff reports a netlist that does not match
as an error of the check, and its fault check counts only a pass turned to
a fail, so the fault stays open (preamp:faults). A second fault,
preamp_load_segment_short (each load segment one fifth short), was added to
see whether the gain row would catch a slip that a match of resistor sizes
might pass. The match compares resistor lengths too (64.8 against 81 um)
and ends in the same error, so it stays in as a second listed miss.

**Bandwidth.** On the first drawn cut (commit 0b47339 with the route above)
preamp_ac gave 22.4 MHz at tt_1v80_27c against the row's 30 MHz, with 19.3
dB and 124 fF of input capacitance. Taking the drains' wiring capacitors out
of that netlist gave 44.2 MHz, so the wiring alone halved the bandwidth:
27.4 fF on drain_p and 31.6 fF on drain_n, 5.1 fF of it between them,
against about 25 fF of device capacitance. The drains ran in m2 bars from
the pair and from a 51 um wide sink row out to m1 trunks at the cell's
edges, 40 um from the centre. Three attempts, each run with ``signoff sim
signoff/cercapsar.toml preamp_ac`` at the three corners (bandwidth in MHz,
tt/ss/ff):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bandwidth
     - Gain (dB)
     - Drain wiring, p/n (fF)
   * - First cut: 23 uA at tt, 30/1 pair, 130 kohm loads (tt only)
     - 22.4
     - 19.3
     - 27.4 / 31.6
   * - 1.6 times the current (bias 4 x 62.5 um), 42/1 pair, 81 kohm loads,
       same floorplan
     - 31.8 / 27.1 / 38.3
     - 19.3 / 18.4 / 18.9
     - 29.1 / 34.1
   * - As above, drain trunks 14.5 um from the centre, sinks as four
       fingers of 1.5/4, capacitors moved in to meet the trunks
     - 39.0 / 32.8 / 47.3
     - 19.4 / 18.5 / 19.2
     - 18.3 / 22.8

The circuit change was sized on the schematic with the first cut's wiring
added as capacitors in a copy of the preamp (22 fF to ground on each drain
and 5 fF between them, 25.4 MHz at tt against 22.4 drawn). With that
wiring, 1.6 times the current with the 30/1 pair gave 18.1 dB at ss, so
the pair grew to 42/1 (a 48/1 pair gave 153 fF on the schematic at ff). The
current of 34.6, 23.2 and 48.5 uA stays inside the 60 uA budget, and the
converter's supply current at typical rose from 28.5 to 40.0 uA (limit
250). Merging the parallel fingers moved the bandwidth at tt from 39.0 to
39.7 MHz. The figures with every block in place are those of the README's
results table.

What the larger preamp changed elsewhere, at tt_1v80_27c with ``signoff
sim`` on commit 8f0e894: input capacitance 165 fF (89 before; the wider
pair, and the drawn drain-to-gate coupling of 2.5 fF, times the gain),
dac_weight -1.52 % (-0.75 before; -1.07 % at ss and -1.06 % at ff, limit
2 %), comparator noise 0.156 mV (0.205), offset \|mean\| + 3 sigma 2.41 mV
over 30 draws (2.67), threshold after a high against a low decision -0.110
mV (-0.114), overload recovery 0.063 LSB (0.046). The drain common mode at
ss fell from 0.41 to 0.34 V, because the sinks went from 0.5 um to 1.5 um
fingers, whose narrow-width shift is smaller.

drain_n then carried 4.5 fF more wiring than drain_p, because the pair's
and the sinks' ABBA rows both put drain_n's stripes at the ends, so its bars
ran the whole rows. The sinks are now BAAB, which gives drain_p the ends of
the sink row: 19.5 against 21.5 fF, and 39.7, 33.3 and 48.2 MHz at
tt_1v80_27c, ss_1v62_m20c and ff_1v98_85c (``signoff sim`` of preamp_ac,
with the layout of commit 177ee36). Of the 2 fF left, 1.9 fF is
drain_n's coupling to vdd, whose place in the layout was not found.

The comparator on its schematics and drawn is compared in the following
table, at tt_1v80_27c, ss_1v62_m20c and ff_1v98_85c: the schematic figures
from ``signoff sim signoff/cercapsar.toml comparator_offset comparator_noise
--schematic`` on commit cf3176e (out folders outside the project, not
kept), the drawn ones from ``make datasheet`` on the same commit (README,
section 2). Seeds 1 to 30 in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Drawn preamp and latch
   * - Offset, mean and sigma of 30 draws (mV)
     - +0.31, 0.99 / +0.18, 1.02 / +0.60, 1.22
     - +0.25, 0.80 / +0.15, 0.81 / +0.49, 1.11
   * - Offset, \|mean\| + 3 sigma (mV)
     - 3.27 / 3.24 / 4.25
     - 2.64 / 2.56 / 3.81
   * - Comparator noise (mV rms)
     - 0.199 / 0.178 / 0.231
     - 0.156 / 0.144 / 0.178

The drawn cells give the lower offset sigma and noise at every corner, as
the drawn latch alone did (entry 40). The drawn latch is slower (2.67
against 1.69 ns at typical), which lengthens the noise bench's integration
window from 0.50 to 0.84 ns there, and a longer window takes in less of the
noise. Whether that accounts for the whole difference, and what lowers the
offset sigma, was not traced.

**Run time.** With the preamp extracted, one whole-circuit run took 324 s
of ngspice time with its fingers unmerged and 316 s merged (convert at
tt_1v80_27c, --samples 0, nothing else running, out folders outside the
project, not kept), against 304 s
with the latch alone drawn (entry 40). Merging took the preamp's instances
from 92 to 38. The bench's transient had its largest step set by the 2 ns
print step, ngspice's default. Left to the error control up to 10 ns
(reltol 1e-4 throughout), the same run gave the same eight codes, the same
energy (1.4863 pJ) and supply current (40.049 against 40.048 uA), in 257 s
against 285 s for the 2 ns run repeated beside it. The sample charge read
0.688 against 0.698 fC (limit 10), but it moved by as much between runs
whose preamp had been drawn again (0.674 and 0.698 fC at 2 ns, 0.688 and
0.664 fC at 10 ns); see the next paragraph. With nothing else running, the run on commit
1e41253 took 257 s of ngspice time, 4 min 17 s (out folder
build/runs/time6_drawn_preamp), within the plan's 5 minutes and its
4.5-minute aim. The time is read as the span from the run's command file
to its last data file, as for entry 40.

**Reproducibility.** The CI run of commit 710a999 and the ``make
datasheet`` run of commit b98ae33, whose circuits are the same, gave 79 of
their 87 shared figures alike and 8 slightly apart: the sample charge
0.638 against 0.722 fC at tt_1v80_27c (0.681 against 0.625 at ff), the
recovery at ff 0.0620 against 0.0624 LSB, the DAC settling in its fifth
digit and the supply current in its sixth. The two builds' preamp netlists
held the same elements in another order: ext2spice writes the wiring
capacitors in an order that changes from one run to the next (two draws in
a row differ), and ngspice's result moves slightly with the order of the
elements. The array's and the latch's extractions, which signoff makes,
keep one order, and earlier CI runs matched exactly. layout/preamp.tcl now
sorts the capacitors by their nodes and numbers them again, so that two
draws give the same file. The sample charge, a difference of charges taken
in the few nanoseconds after the sampling edge, is the figure most
sensitive to it.


42. The sampling network sized for the column buffer
=====================================================

**Symptom.** The column buffer drives each input through 5 kohm, and the
first input switches were transmission gates sized for about 150 ohm at ss
(0.28 um of NMOS and 0.75 um of PMOS a unit, 72 and 192 um a side). Their
junctions and channels give the side a capacitance that moves with the
input, so the current through rin is not linear in the input and the
tracked charge is distorted. The old switch_ron figure, 2 pi fin 256 LSB C
(ron_max - ron_min), left out both the source and the capacitance's
voltage dependence and read 0.04 to 0.21 LSB.

**Tracking measured through the source.** The bench tracking (it replaces
switch_ron) holds the whole core in its sample phase at the ripple trough,
drives both sides through rin from a differential sine of 1.2 V peak at
fclk/32, and forms the differential charge on the units, group by group,
less the top-plate difference. ngspice's fourier over the second period
gives harmonics 2 to 5, summed in amplitude as tracking_error_lsb. The
first cut measured as follows (``signoff sim signoff/cercapsar.toml
tracking`` on a copy of the tree with the first cut's widths, which is the
planted fault sample_switch_old_width), in LSB.

.. list-table::
   :header-rows: 1

   * - Source
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - 5 kohm, harmonics 2 to 5 (HD3)
     - 0.331 (0.207)
     - 0.682 (0.437)
     - 0.280 (0.165)
   * - 1 kohm, harmonics 2 to 5
     - 0.079
     - 0.145
     - 0.055

Every corner missed the row's 0.25 LSB through 5 kohm. HD2 of the
differential charge stays below 1e-5 LSB, since the sides are mirror
images, while the P side alone carries -58 dBc of it.

**Widths.** The capacitance term grows with the width and the swing of the
on-resistance with its inverse, so the widths were swept on copies of the
tree (tracking at each corner, harmonics 2 to 5 in LSB, widths in um a
unit).

.. list-table::
   :header-rows: 1

   * - NMOS / PMOS
     - tt
     - ss
     - ff
   * - 0.28 / 0.75 (first cut)
     - 0.331
     - 0.682
     - 0.280
   * - 0.14 / 0.375
     - 0.123
     - 0.314
     - 0.172
   * - 0.093 / 0.25
     - 0.106
     - 0.200
     - 0.112
   * - 0.07 / 0.1875
     - 0.103
     - 0.149
     - 0.081
   * - 0.056 / 0.15
     - 0.106
     - 0.207
     -
   * - 0.056 / 0.1875
     - 0.089
     - 0.171
     -
   * - 0.07 / 0.25 (chosen)
     - 0.093
     - 0.121
     - 0.114

At ss the PMOS carries the upper half of the range alone, so it keeps
relatively more width than the NMOS. With the chosen widths the two terms
of HD3 nearly cancel at ss through 5 kohm (HD3 0.009 LSB, HD5 0.112 LSB),
and the residue is mostly HD5 from the sharp change of the gate's channel
as each device cuts off. A bootstrapped NMOS switch was not built, because
the narrow transmission gate meets the row with twice its margin at every
corner, keeps every gate between vss and vdd and needs no boost capacitor
charged before the first sample after reset. The switch drivers take no
part in it: removed from a copy, they moved the figure by less than 0.001
LSB.

**Against the source.** With the chosen widths (``signoff sim
signoff/cercapsar.toml tracking --at rin=200,...,12500`` on commit 5528615,
out folder build/runs/tracking_rin), in LSB:

.. list-table::
   :header-rows: 1

   * - rin (ohm)
     - tt
     - ss
     - ff
   * - 200
     - 0.033
     - 0.172
     - 0.006
   * - 1000
     - 0.043
     - 0.161
     - 0.019
   * - 5000
     - 0.093
     - 0.121
     - 0.114
   * - 7500
     - 0.123
     - 0.226
     - 0.173
   * - 10000
     - 0.152
     - 0.326
     - 0.231
   * - 12500
     - 0.180
     - 0.422
     - 0.287

At ss the on-resistance alone gives 0.13 LSB of HD3 from a stiff source,
and the source's own term cancels it near 5 kohm. The largest source that
keeps the row at every corner is about 8 kohm, set by ss.

**The network against input level.** sample_network, the block run from
which the model takes its curves, gives the P side's capacitance seen from
the source and the resistance of its path (the lag of the held charge
behind the input over that capacitance, which includes the top switch's
differential path). Before (first-cut widths, on a copy) and after, at
the three corners:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Capacitance over 0 to 1.2 V, before (pF)
     - 3.01 to 3.61
     - 3.53 to 4.11
     - 2.56 to 3.17
   * - Capacitance over 0 to 1.2 V, after (pF)
     - 2.83 to 3.03
     - 3.34 to 3.54
     - 2.38 to 2.59
   * - Nine switches in parallel, largest on-resistance, before (ohm)
     - 44
     - 148
     - 27
   * - Nine switches in parallel, largest on-resistance, after (ohm)
     - 150
     - 499
     - 92
   * - Path resistance, after (ohm)
     - 310 to 389
     - 414 to 837
     - 277 to 305

The swing of the capacitance fell from 0.6 to 0.2 pF at every corner. The
slowest time constant after the change is (5 kohm + 837 ohm) x 3.54 pF =
20.7 ns at ss, so the 600 ns window holds 29 of them where a full-scale
step needs 9.2 to settle to 0.1 LSB. sample_settling reads 1.1e-4, 9.4e-5
and 6.1e-4 LSB at tt, ss and ff (out folder build/runs/sz_final). At the
crossing corners of ``make crossings`` (fast and hot at 1.62 V, slow and
cold with the passives low, fast and hot with the passives high) tracking
gives 0.142, 0.151 and 0.112 LSB and sample_settling at most 9.1e-4 LSB
(``signoff sim sweep/crossings.toml`` on commit bb51ad1, out folder
build/runs/crossings_sampling).

**Charge.** convert at typical, before on a copy with the first cut's
widths and after on commit 5528615. The switches' gate drive was measured
on copies whose smp and smp_b output stages draw from a supply of their
own.

.. list-table::
   :header-rows: 1

   * - Figure at tt_1v80_27c
     - Before
     - After
   * - vdd charge per conversion (pC)
     - 62.28
     - 61.71
   * - of which the smp and smp_b output stages (pC)
     - 1.026
     - 0.462
   * - Charge from each column buffer per conversion, P / N (fC)
     - 449 / 484
     - 416 / 418
   * - Vref energy per conversion (pJ)
     - 1.486
     - 1.444
   * - Vcm current (uA)
     - 0.35
     - 0.25

The switches' share fell to 45 % of what it was. The rest of the vdd
charge is the preamp's static current. Halving both output stages of smp
as well saved only 0.03 pC more and was not kept. The Vref energy fell at
every corner with the smaller bottom-plate junctions, to 1.444, 1.668 and
1.269 pJ (tt, ss, ff).

**The phases bench's edge.** The model's sampling instant is the delay from
sample falling to the top switch opening, taken from the phases bench at
the corner (top_open_delay_ns). That bench drove sample with a 0.3 ns edge,
while the controller's bridge gives a 0.59 ns ramp, and the delay read 0.236
ns at tt against 0.291 ns in the whole converter. The bench now uses the
bridge's ramp and reads 0.289, 0.389 and 0.226 ns, with phase gaps of 1.67,
2.27 and 1.40 ns.

**The model's sampled node.** The model took a constant side capacitance
and a lag of (rin + ron(v)) C, which put its SNDR about 3 dB above the
transistors' and its sampled sine 3.4 ns early at ss. It now integrates
each side's C(v) dv/dt = (vs - v) / (rin + R(v)) over the track phase (RK4
over the last 12 slowest time constants before the top switch opens), with
C(v) and R(v) from sample_network and the opening from the phases bench at
the same corner. With R(v) taken as the nine switches' on-resistance from a
1 mV probe, the model trailed the transistors by 0.74 ns at tt and 1.20 ns
at ss and overstated the harmonics by about 5 %, because the held charge
also lags through the top switch's differential path and the wiring. The
path resistance defined above closed the gap, and a model of two nodes gave
the same figures, so the single node stays. On the tracking bench's own
sine, model against transistors:

.. list-table::
   :header-rows: 1

   * - Corner and source
     - HD3 (LSB)
     - HD5 (LSB)
     - Harmonics 2 to 5 (LSB)
     - Lag of the fundamental (ns)
   * - tt, 5 kohm
     - 0.0566 / 0.0568
     - 0.0357 / 0.0358
     - 0.0923 / 0.0926
     - 15.59 / 15.59
   * - ss, 5 kohm
     - 0.0081 / 0.0088
     - 0.1117 / 0.1124
     - 0.1199 / 0.1212
     - 18.88 / 18.88
   * - ss, 1 kohm
     - 0.1063 / 0.1058
     - 0.0546 / 0.0547
     - 0.1609 / 0.1605
     - 5.27 / 5.27

**Sine on the transistors.** The short sine of CI converts eight samples of
a 273.4 kHz sine of 1.19 V peak (7/16 of the sample rate, a rising zero
crossing at the first sample) on the whole circuit and on the model at the
same instants. At tt (``make datasheet`` on commit b98e897) three of the
eight codes differ by 1 LSB and the others agree, and the model's sampling
delay is 0.005 ns from the transistors' (-12.221 against -12.216 ns from the
clock edge, each fitted to its sampled values). With the phases bench's old
0.3 ns edge the gap was 0.059 ns. ``make sine`` converts 64 coherent samples
of a 283.2 kHz sine. The record with the first cut's widths was made at ss
on a copy of commit 1727bd1 with the planted fault's patch applied, and its
figures at the sampling delay were computed afterwards from that run's
saved output by the code of commit 6436856. The other three are ``make
sine`` on commit 6436856.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 5 kohm, first widths
     - tt, 5 kohm
     - ss, 5 kohm
     - ss, 1 kohm
   * - SNDR, transistors (dB)
     - 58.57
     - 61.31
     - 61.23
     - 61.27
   * - SNDR, model (dB)
     - 57.81
     - 61.21
     - 61.17
     - 61.39
   * - SNDR, ideal quantiser at the transistors' sampling delay (dB)
     - 63.97
     - 61.42
     - 63.28
     - 62.80
   * - HD3, transistors (dBc)
     - -63.4
     - -74.5
     - -77.3
     - -74.0
   * - Harmonics 2 to 5, transistors (LSB)
     - 0.601
     - 0.225
     - 0.321
     - 0.180
   * - Sampling delay, model less transistors (ns)
     - -0.057
     - -0.009
     - -0.096
     - -0.095
   * - Worst code gap, model against transistors (LSB)
     - 1
     - 1
     - 2
     - 1

The model meets its aims at tt and ss, within 1 dB of the transistors' SNDR
(0.10 and 0.07 dB) and within 0.3 and 1 ns of their sampling instant. At
ss through 5 kohm the two aims on the record itself are missed. Harmonics 2
to 5 of the codes read 0.321 LSB against 0.25, and the SNDR is 2.05 dB under
an ideal quantiser at the same sampling delay against 1 dB. The record
cannot resolve either figure. An ideal 10-bit quantiser on 64 points shows
0.08 to 0.35 LSB of harmonics 2 to 5 in the ideal columns of these runs, and
about 0.24 LSB on average over random phases and offsets. A pure delay alone
moves its SNDR from 61.4 to 63.4 dB, as the ideal column at tt and ss shows.
An ideal quantiser applied to the transistors' own sampled values at ss
gives 61.73 dB, 0.5 dB above the transistors, so most of the 2.05 dB is the
record's quantisation pattern under the sampled values' sub-LSB changes. The
sampled charge itself carries 0.121 LSB of harmonics 2 to 5 at that corner
(row switch_tracking). Both aims stay open in signoff/pending with these
figures. The ideal quantiser of the record was first taken at the
top-switch openings, which trail the sampled instant by the network's 15 to
19 ns of lag and so share none of the record's pattern. The one at the
transistors' fitted sampling delay was added for that reason, and both are
printed.

**The planted input-switch fault at ss.** The first CI run with the new
model (commit bb51ad1) reported input_switch_phase as not caught. With
the PMOS of every input switch on the wrong phase, the NMOS alone cuts off
above about 0.9 V at ss, and sample_network read a negative path
resistance there (-1.1e9 ohm at 1.2 V), because the P plates no longer
follow the input and the held charge's phase comes from the N side's
coupling through the top plates. The model then stopped on its own check of
the curve, so the row sndr had no value at ss and counted as an error, not
as a failure, although the fault took the SNDR to 38.4 dB at tt. The bench
now takes the pole's time constant from the imaginary part of 1 / H, and
from its loss where less than half of H is in phase, so a cut-off path reads
as a large positive resistance (1.95e9 ohm at 1.2 V). The model also
tracks over no more than the six periods of the sample phase, so a network
too slow for them is not given a longer window than the converter gives
it. With the switches as designed the path resistance moved by less than
0.03 % (414 to 837 ohm at ss).
