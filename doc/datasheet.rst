=========================================================
cercapsar: 10-bit 625 kS/s LSB-down SAR ADC for columns
=========================================================

1. Description
==============

cercapsar is a 10-bit, 625 kS/s fully differential successive-approximation
converter in SKY130 for the columns of an image sensor. It runs from the
1.8 V supply of the digital periphery with a 1.2 V reference, a 0.6 V
common-mode level and a 10 MHz clock, 16 periods a conversion. The input is
sampled on the bottom plates of two arrays of 256 cap_mim_m3_1 units while
the top plates are held at Vcm. Decisions D1 to D8 move binary groups 7 to 0
from Vcm to Vref on one side and to ground on the other. After D9 a single
unit on the higher side goes from Vcm to ground (LSB down), which halves the
array of a plain Vcm-based DAC and its reference energy. D10 ends the
conversion.

.. code-block:: text

    vinp --[sample switches]--+-- p7..p0, pl --[array P]-- top_p --+
                              |                                     +--[preamp]--[StrongARM latch]-- comp
    vref, vcm --[drivers]-----+          [top switch] to vcm        |                                  |
    (N side: vinn, n7..n0, nl, top_n) ------------------------------+                                  |
                                                                                                       v
    drivers, switches <--[buffers, clock gate, sample phases]<-- sample, compare, up, down, lsb_down <-- sar_ctrl

2. Pins
=======

The pins of the converter are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 50

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - analog in
     - Differential input, 0 to 1.2 V each, common mode Vcm
   * - vref
     - analog in
     - Reference, 1.2 V
   * - vcm
     - analog in
     - Common-mode level, 0.6 V
   * - clk
     - in
     - Clock, 10 MHz, 50 % duty
   * - rst_n
     - in
     - Asynchronous reset of the controller, active low
   * - code[9:0]
     - out
     - Output code, floor(Vd / LSB) + 512, held through the next conversion
   * - valid
     - out
     - High for one period when a new code is out
   * - vdd, vss
     - supply
     - 1.8 V supply and ground

3. Operating conditions
=======================

The converter is specified under the conditions in the following table. The
source impedances are those of the benches.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Quantity
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V, 1.80 V typical
   * - Temperature
     - -20 to 85 C
   * - Vref
     - 1.2 V through 200 ohm
   * - Vcm
     - 0.6 V through 200 ohm
   * - Inputs
     - 0 to 1.2 V each, through 5 kohm each (column buffer)
   * - Full scale
     - Vd = vinp - vinn from -1.2 V to +1.2 V, LSB 2.344 mV
   * - Clock
     - 10 MHz, 1 ns edges, through 100 ohm

4. Absolute maximum ratings
===========================

The kit characterises its 1.8 V devices up to 1.95 V. The highest supply of
the operating range, 1.98 V, reaches 2.005 V with 25 mV of ripple, so at that
corner the devices run beyond the range in which the kit's models are
characterised. The internal nodes of the long-channel delay inverters in
smp_top, smp and smp_drv swing beyond both rails at each sample edge, while
the inverter's input moves, so those devices see more than vdd.

.. list-table::
   :header-rows: 1
   :widths: 30 20

   * - Quantity
     - Value
   * - vdd, characterised
     - 1.95 V
   * - vdd with ripple at the highest corner
     - 2.005 V
   * - Any pin
     - vss to vdd

5. Electrical characteristics
=============================

The figures below hold at the three corners of the operating range: typical
(tt, 1.80 V, 27 C), slow (ss, 1.62 V, -20 C, resistors and capacitors high)
and fast (ff, 1.98 V, 85 C, resistors and capacitors low). Each figure says
whether it comes from the whole circuit with the extracted array and latch,
from the comparator with the extracted latch, from the array alone, from a
block's schematic or from the kit's model. Limits are
those of the specification and of the project's own rows.

.. include:: datasheet_characteristics.rst

The stretch energy of 1.5 pJ is met at tt and ff and missed at ss. The
linearity and SNDR rows come from the behavioural model, whose parameters
are simulated at the same corner: the extracted array's unit and wiring
capacitances, the unit's mismatch from the kit's draws, the comparator's
noise and offset, and the sampling network's capacitance and path
resistance against input level, through which it tracks the sine over the
sample phase (section 7).
SNDR is taken with a coherent sine of 311.13 kHz (2039 cycles in 4096
samples) and 1.19 V peak differential, the worst of the same 200 draws. The
agreement rows compare the eight levels on the model and on the whole
circuit with the extracted array.

6. Timing
=========

A conversion takes 16 clock periods. Each period starts with its low half,
in which the controller's registers change and the array settles, and ends
with its high half, in which the latch decides. The states are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 50

   * - Periods
     - State
     - Circuit
   * - 1 to 6
     - SAMPLE
     - Bottom plates track the inputs, top plates held at Vcm and shorted.
       The last code is registered at the start of period 1. autozero is
       high in periods 1 to 5, and the coupling capacitors store the
       preamp's offset against Vcm.
   * - 7 to 14
     - BIT
     - At the start of period 7 the top switch opens, then the input
       switches, then every bottom plate goes to Vcm. D1 to D8 in the high
       halves, and at each period's end group 7 to 0 moves.
   * - 15
     - LSB_DOWN
     - D9, and at its end the LSB-down unit of the higher side goes to
       ground.
   * - 16
     - LAST
     - D10, and at its end the code is valid and sampling starts again.

The controller also holds autozero high while in reset, so the offset is
stored before the first decision after power-up, and the first code is
valid. No amplifier of the converter has feedback and no block biases
itself. The preamp's current is set by a diode-connected low-Vt PMOS on a
poly resistor to ground, the one solution of I = (vdd - Vsg(I)) / Rb, since
Vsg rises with I, so the converter needs no start-up circuit and has no
stability figure.

7. Input
========

Each input drives one side's nine groups of bottom plates through low-Vt
transmission gates whose widths follow the group weight (0.07 um of NMOS
and 0.25 um of PMOS a unit). The side presents the source with the
capacitance and path resistance in the following table over inputs of 0
to 1.2 V, from the bench sample_network of ``make datasheet``. The path resistance is the lag of the sampled charge behind
the input over that capacitance, so it includes the top switch's path.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16

   * - Quantity
     - tt_1v80_27c
     - ss_1v62_m20c
     - ff_1v98_85c
   * - Capacitance of one side (pF)
     - 2.83 to 3.03
     - 3.34 to 3.54
     - 2.38 to 2.59
   * - Path resistance (ohm)
     - 310 to 389
     - 414 to 837
     - 277 to 305
   * - Harmonics 2 to 5 of the tracked charge through 5 kohm, 312.5 kHz (LSB)
     - 0.093
     - 0.121
     - 0.114
   * - Largest source impedance within 0.25 LSB of tracking error (kohm)
     - above 12.5
     - about 8
     - about 10

The curves are shown in the following figure.

.. image:: datasheet_network.png

The capacitance rises by about 0.2 pF from 0.4 to 1.0 V, where the NMOS
cuts off and the wider PMOS takes the whole path, and at ss the path
resistance peaks near 0.8 V, where both devices of the gate are weak. The tracking error against the source's impedance comes from
``signoff sim signoff/cercapsar.toml tracking --at rin=200,...,12500`` on
commit 5528615 (design notes, entry 42). At the eight test levels each
column buffer supplies 416 fC a conversion at typical (P side; N side 418
fC, convert of ``make datasheet``).

SNDR and HD3 against the source impedance are given in the following
table. The model's figures are the worst and median SNDR of 200 mismatch
draws and the median HD3 for the sine of section 5 (``signoff sim
signoff/cercapsar.toml model --corner tt_1v80_27c,ss_1v62_m20c --at
rin=200,1000,5000`` on commit 1727bd1, out folder build/runs/model_rin).
The transistors' figures are those of ``make sine`` on commit 6436856 (64
conversions of a 283.2 kHz sine of 1.19 V peak, without mismatch; design
notes, entry 42), a record whose own pattern of phases moves its SNDR by
about 2 dB.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 22

   * - Source
     - Model, tt: SNDR worst / median (dB), HD3 (dBc)
     - Model, ss: SNDR worst / median (dB), HD3 (dBc)
     - Transistors, tt: SNDR (dB), HD3 (dBc)
     - Transistors, ss: SNDR (dB), HD3 (dBc)
   * - 200 ohm
     - 60.77 / 61.10, -85.4
     - 60.36 / 60.55, -72.0
     - not recorded
     - not recorded
   * - 1 kohm
     - 60.79 / 61.09, -83.8
     - 60.39 / 60.65, -73.7
     - not recorded
     - 61.27, -74.0
   * - 5 kohm
     - 60.68 / 61.01, -78.2
     - 60.33 / 60.55, -86.1
     - 61.31, -74.5
     - 61.23, -77.3

8. Comparator offset
====================

The comparator stores the preamp's offset in every conversion, on a 75 fF
finger capacitor between each preamp output and the latch, while the top
switch shorts the inputs. What remains is the latch's offset divided by the
gain to its inputs, about 9.5 at typical (comparator_noise on the drawn
preamp). Its parts at typical, with the latch and the first preamp (30/1
pair, 23 uA) on their schematics and each device moved by one sigma of the kit's
matching constant, are given in the following table (``make offset-sources``, out folder build/runs/src_after).

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Part
     - Offset sigma (mV)
   * - Latch input pair, low-Vt PMOS 5/0.6 um
     - 0.897
   * - Latch cross-coupled PMOS 4/0.5 um
     - 0.570
   * - Latch cross-coupled NMOS 1.5/0.3 um
     - 0.178
   * - Autozero switches, top switch, preamp and the rest of the latch
     - 0.020
   * - Root-sum-square
     - 1.077

100 draws at typical (seeds 1 to 100, out folder build/runs/pooled_after)
gave a mean of +0.14 mV and a sigma of 0.92 mV with the latch on its
schematic, none beyond 2.5 LSB. The
mean and 3 sigma over 30 draws at each corner are in section 5. A column
whose eight levels convert within 2 LSB is counted as good. Over 10,000
model columns, each with its own offset drawn from its corner's mean and
sigma and its own units, the share of good columns is given in section 5
(``make column-yield``).

9. Typical curves
=================

The Vref energy per conversion at the three corners is shown in the
following figure, from the same runs as section 5.

.. image:: datasheet_energy.png

The conversion of level 571 at typical on the extracted array is shown in
the following figure (bench waveform of ``make datasheet``). The residue
top_p - top_n starts at -Vd when sampling ends and moves toward zero with
every decision.

.. image:: datasheet_waveform.png

DNL and INL of the worst of 200 mismatch draws at typical are shown in the
following figure, from the model bench of ``make datasheet``.

.. image:: datasheet_linearity.png

The output spectrum of the same draw for the sine of section 5 is shown in
the following figure.

.. image:: datasheet_spectrum.png

The drawn array is shown in the following figure (``make png``). It measures
216.7 x 77.6 um, holds 612 units with the dummy ring, and passes DRC in the
kit's KLayout deck and in Magic's full rules and LVS.

.. image:: cdac_array.png

The drawn latch is shown in the following figure (``make png``). It measures
21.2 x 43.9 um (934 um2), passes DRC and LVS, and is simulated from its
extracted netlist in every bench of section 5. Its rows stack along the
current path, with each pair side by side about the centre line between
dummies.

.. image:: strongarm_latch.png

The drawn preamp is shown in the following figure (``make png``). It measures
88.4 x 76.2 um (6736 um2) and passes DRC. The sign-off extraction of the
flattened layout finds no finger capacitor, so its LVS is open, and section
5 takes the preamp from Magic's extraction with the kit's capacitor cells
kept as devices, which matches the schematic (design notes, entry 41). The
pair, the sinks and the loads are common-centroid, and the drain trunks run
beside the pair to keep the drains' wiring near 20 fF.

.. image:: preamp.png
