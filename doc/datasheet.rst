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
characterised. No device of the converter sees more than vdd.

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
whether it comes from the whole circuit with the extracted array, from the
array alone, from a block's schematic or from the kit's model. Limits are
those of the specification and of the project's own rows.

.. include:: datasheet_characteristics.rst

The stretch energy of 1.5 pJ is met at tt and ff and missed at ss. The
linearity and SNDR rows come from the behavioural model, whose parameters
are simulated at the same corner: the extracted array's unit and wiring
capacitances, the unit's mismatch from the kit's draws, the comparator's
noise and offset, and the input switches' on-resistance against input level.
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
     - Bottom plates track the inputs, top plates held at Vcm. The last code
       is registered at the start of period 1.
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

7. Typical curves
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
