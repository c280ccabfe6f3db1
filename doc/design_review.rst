=============
Design review
=============

The plan of the converter was reviewed before design by reading and
arithmetic, with no circuit simulated. A second reading of the plan and the
specification added R1 and R2, and a reading of the plan for the layout, the
model and the logic added LR1 to LR5, a reading of the plan for the
comparator's offset added CR1 to CR5, and a reading of the plan for the
sampling network added IR1 to IR7. Each fault is listed in the following table
with its failing case, its severity, the fix and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A dead LSB-down unit or a dead group 0 moves each of the eight codes
       by 1 LSB at most, while hundreds of codes go missing. The 2 LSB limit
       and the model cannot see it.
     - serious
     - The array's every step is measured on transistors.
     - Bench dac_steps at every corner, with rows on each group's weight
       (within 2 %) and on both LSB-down steps (0.8 to 1.2 LSB toward zero).
       The planted fault nl_exchanged must fail it. A model test holds the
       missing codes of a dead LSB-down unit (256, design notes entry 24).
   * - DR2
     - With "up and dn together as Vcm", a controller written to its port
       names drives 00, every leg turns off and the plates float. An nl
       driver wired as the mirror of pl steps up.
     - serious
     - One driver code: 00 Vcm, 10 Vref, 01 ground, 11 read as Vcm. The
       LSB-down units take up = 0 and dn = lsb_down_p or lsb_down_n on both
       sides. Buffers do not invert.
     - dac_steps, and the planted fault nl_exchanged. Bench controller
       checks up, down and lsb_down in every state against the driver code
       (row controller_bench).
   * - DR3
     - Read as "the eight decisions after D1 move the groups", the sequence
       gives codes 12 to 1011 for the eight levels, and a reference model
       built the same way agrees with it.
     - moderate
     - D1 to D8 move groups 7 to 0, D9 selects the LSB-down unit, D10 ends
       the conversion.
     - Row function_typ on the whole circuit. Bench controller holds the
       known answers (code 571, group k at the end of period 14 - k,
       lsb_down_n at the start of period 16 for 571), and the planted fault
       group_off_by_one must fail it.
   * - DR4
     - A 9.5 fF unit and weight-scaled legs put 0.47 pJ or more of junction
       charge on Vref, so the stretch energy is missed at tt and ss.
     - moderate
     - Energy budgeted at each corner with the kit's unit. Each group's
       driver legs are sized for its own settling, with the kit's least
       width as the floor.
     - Row vref_energy at every corner with the extracted array, and the
       energy accounts of the design notes (entries 18 and 21), whose parts
       add up to convert's figure.
   * - DR5
     - Capacitance from a group's bottom route to its own top plate adds to
       that group alone. 1 Cu of it on group 7 moves levels 452 and 571 by
       2 LSB.
     - moderate
     - 0.25 LSB layout term (0.14 Cu beyond a group's share). Bottom trunks
       run parallel to the top straps or cross every unit equally.
     - Row array_weights in signoff/cdac_array.toml and levels_error with
       the extracted array, at every corner. A model test holds the known
       answer (1 Cu more on group 7 moves level 571 by 2 codes).
   * - DR6
     - A standard-Vt gate passes almost nothing from 0.7 to 1.05 V at ss,
       1.62 V, -20 C, so three levels are sampled 20 to 50 LSB wrong while
       typical passes.
     - serious
     - Low-Vt input switches sized at 0.85 V, ss, -20 C and 1.595 V, with
       low-Vt Vcm legs and top switch.
     - Bench sample_settling at every corner (0.1 LSB row), tracking at
       every corner, and convert at ss_1v62_m20c.
   * - DR7
     - At ss, 1.62 V, -20 C the preamp tail is left with 0.16 to 0.25 V and
       a resistor bias falls to 0.64 of typical, so the output common mode
       drops to 0.26 V and the gain to 6 or 7.
     - moderate
     - Tail saturated with 0.15 V at 1.595 V, output common mode of 0.3 V
       or more at ss, low-Vt bias diode on a resistor ratio. The pair's
       n-well is tied to vdd rather than to its common source, because at
       ff, 85 C the well-on-source pair leaves too little drain room for a
       gain of 8.
     - Bench preamp_ac at every corner (gain, bandwidth, tail margin) and
       comparator_noise at every corner.
   * - DR8
     - At the start of sampling the input switches close while the driver
       legs are still on, so Vref reaches ground through two switches for
       0.5 to 1 ns.
     - moderate
     - A third phase, smp_drv, turns the legs off before the input switches
       close and on after they open.
     - convert prints vref_sample_fc, the Vref charge in the 10 ns after
       sampling starts.
   * - DR9
     - At ff, 1.98 V with 25 mV of ripple the 1.8 V devices see 2.005 V,
       above the 1.95 V up to which the kit characterises them.
     - moderate
     - None in the design, because the supply range is fixed. The internal
       nodes of the long-channel delay inverters in smp_top, smp and smp_drv
       swing beyond both rails at each sample edge, so those devices see more
       than vdd.
     - The datasheet's absolute-maximum table states it.
   * - R1
     - A group 5 LSB short of its step passes dac_steps, and the eight
       levels leave wide residuals, so a code near quarter scale (259) can
       end 4 LSB low without any row failing. Slow recovery of the preamp
       from overload acts the same way.
     - moderate
     - Preamp recovery is budgeted: from a large residual to near zero, the
       preamp's input-referred output at the latch edge is within 0.25 LSB
       of its settled value.
     - Bench preamp_recovery at every corner (0.25 LSB row), and the
       settling row of dac_steps, which holds the top-plate difference 1 ns
       before each latch edge within 0.25 LSB of its settled value.
   * - R2
     - A sampling switch that is weak only near 0.8 V settles DC inputs, so
       sample_settling passes, but distorts a near-Nyquist sine. The model
       sees only mismatch, noise and offset.
     - moderate
     - The switch's on-resistance is measured against input level, and the
       signal-dependent tracking error is held by a row. The model takes
       the measured resistance curve into its near-Nyquist SNDR.
     - Bench tracking at every corner (harmonics 2 to 5 of the tracked
       charge through rin), with its own row, and the model bench, which
       takes the network's resistance and capacitance from
       sample_network. The planted fault input_switch_phase (the input switches'
       PMOS on the wrong phase) must take the model's SNDR below its row.
   * - LR1
     - A bound of 0.14 Cu on every group lets one metal 3 route that crosses
       about seven top straps (0.076 Cu) onto group 0, which then fails
       dac_weight by 6 to 9 %. A Cu taken from the kit or from p0 alone
       reads exact ratios 0.24 Cu off, and coupling to the other side's top
       plate goes unseen.
     - serious
     - Normalised differential weights, C_k = C(pk to top_p) - C(pk to
       top_n), Cu = (sum of C_k + C_l) / 256, each group within
       min(0.14, 0.015 x 2^k) Cu and the LSB-down unit within 0.15 Cu. The
       small groups sit at the foot of the middle columns, next to their
       trunks.
     - Row array_weights on the extracted array in signoff/cdac_array.toml,
       and dac_weight with the extracted array in the whole circuit.
   * - LR2
     - Once the array is simulated from its layout, a slip in its schematic
       reaches only LVS, and LVS passes one unit more or less on a group of
       128.
     - serious
     - The layout fault is placed on a group of 64 units or fewer. The
       array row, not LVS, guards groups 6 and 7. The circuit fault that
       must move a model figure goes into a cell that stays schematic.
     - Fault layout_unit_regrouped (a group 2 unit routed to group 1),
       caught by LVS, and row array_weights. Fault input_switch_phase on
       the input switch, which the model reads through the sampling
       network's resistance and capacitance, caught by row sndr.
   * - LR3
     - The eight levels are pairs c and 1023 - c, so weight errors cancel in
       the mean code error, and a model that ignores the array's parasitics
       agrees with the transistors.
     - serious
     - An own row on the worst per-level code difference of model and
       transistors, 1 LSB or less.
     - Row model_worst_gap of the agreement bench at every corner.
   * - LR4
     - Six whole-circuit runs of 6.5 to 7 minutes, three more for the
       agreement, and the array's extraction, LVS and fault put CI at 24 to
       42 minutes against 30.
     - moderate
     - A switch driver with a lean decode, the configurations run side by
       side, and a model that takes the comparator's offset without
       mismatch.
     - The one-core time of convert and the CI time on a clean clone, given
       in the README.
   * - LR5
     - With every register on the falling edge and no port constraints,
       setup slack is about 97 ns and hold is positive by construction, so
       the flow rows cannot fail.
     - moderate
     - Clock of 100 ns with waveform {50 100}, comp arriving 10 ns after the
       rising edge and every output required within 5 ns of the falling
       edge. The bridges take the flow's slow-corner delay.
     - Rows flow_setup and flow_hold of the flow bench, and convert with
       the bridges at the flow's slow-corner delay (2.48 ns).
   * - CR1
     - The plan's 1.6 mV for the preamp alone came from a low-reading set of
       seeds. By the kit's constant the 40/0.75 um pair alone gives 2.8 mV,
       and sizing down to a sigma of 1.56 mV needs 0.5 pF or more on each
       top plate, which fails dac_weight.
     - serious
     - Offset storage on coupling capacitors between preamp and latch while
       the top switch shorts the inputs, in every conversion, and a latch
       sized for matching (design notes, entries 34 and 35). The input
       capacitance is preamp_ac's figure at the worst corner, held at
       240 fF.
     - Rows comparator_offset_3sigma and its stretch row at every corner,
       preamp_input_cap and dac_weight at every corner, comparator_memory
       and comparator_hold at every corner, and the offset by source in the
       design notes (entry 33).
   * - CR2
     - The sign-off command's 3sigma figure is mean - 3 sigma and mean + 3
       sigma, 30 draws leave sigma 13 % uncertain, and a samples row without
       corners runs at typical alone.
     - serious
     - The row holds \|mean\| + 3 sigma within 5.86 mV and lists the three
       corners, and the design aims at about 5 mV.
     - Row comparator_offset_3sigma, read by ``signoff validate``, at its
       three corners (worst 4.47 mV at ff_1v98_85c, entry 36).
   * - CR3
     - preamp_ac reads the tail's vdsat by device name and comparator_noise
       reads the loads' resistor noise by name, so both fail once extracted
       devices are renumbered. The noise bench held a typed-in copy of the
       latch's front end.
     - serious
     - The noise bench takes the latch's front end from strongarm_latch
       itself, through its hierarchical nodes. preamp_ac reads the tail's
       saturation voltage from a replica at the tail's voltages, and
       comparator_noise checks a replica load's noise (design notes, entry
       39). The layouts label the inner nets that the benches reach.
     - preamp_ac, comparator_noise and model at every corner with the
       latch's layout key set (CI run of commit 319584b), and with the
       preamp's too (the CI run named in the README's results table).
   * - CR4
     - Five whole-circuit mismatch draws are met by the old comparator too,
       so they cannot show the offset goal, and they cost 18 core-minutes of
       CI.
     - moderate
     - levels_mismatch with 3 draws checks that the converter works under
       mismatch. The column yield comes from the model over 10,000 columns.
     - Row levels_mismatch, and ``make column-yield`` (entry 37).
   * - CR5
     - Three sets of 30 consecutive seeds gave 3.64, 2.05 and 2.24 mV, so a
       by-source table cannot be checked against one set of 30.
     - moderate
     - The table is built from the kit's per-device constants and checked
       against a pooled run of 100 draws at typical.
     - The by-source table and the pooled runs before and after, design
       notes entry 33.
   * - IR1
     - A bootstrapped switch bounded on its gate-source and gate-drain
       voltages alone fails on its clock inverter and the NMOS that grounds
       the boost capacitor, whose gates sit at vdd (2.005 V at the ripple
       crest).
     - serious
     - No bootstrap was built. The input switch stays a low-Vt transmission
       gate, narrowed for the source, whose gates swing between vss and vdd
       like every other gate of the converter.
     - Not applicable while the switch has no boosted node. The tracking
       bench's row at every corner shows that the gate meets the bound
       without one (design notes, entry 42).
   * - IR2
     - The controller holds sample high in reset, so a bootstrap's capacitor
       is never charged before the first sample after power-up.
     - serious
     - No bootstrap was built, so nothing must be charged before period 1.
     - Not applicable while the switch has no boosted node.
   * - IR3
     - The low-Vt PMOS is already at the kit's shortest length, so halving
       its width about doubles the peak on-resistance at 0.85 V, ss.
     - moderate
     - The PMOS shrank in width only, to a third (0.25 um a unit), and the
       NMOS to a quarter (0.07 um). The side peaks at 499 ohm at ss.
     - sample_settling at every corner (0.85 V among its levels) and
       switch_tracking at every corner, ss the worst (0.121 LSB).
   * - IR4
     - A short sine at half the sample rate samples two phases near the
       peaks, where a model whose instant is 1 ns off still agrees.
     - moderate
     - The short sine runs at 7/16 of the sample rate with one sample at a
       rising zero crossing. The model takes its instant from the phases
       bench at the corner (top_open_delay_ns).
     - Row short_sine_gap at typical, the printed sampling_delay_gap_ns,
       and the pytest case that moves the instants by 1 ns and must read a
       1 ns gap (tests/test_sine.py).
   * - IR5
     - Charge measured at the phase drivers misses what the column buffer
       supplies through rin.
     - moderate
     - The converter's whole vdd charge per conversion and each column
       buffer's charge are printed by convert.
     - convert's vdd_charge_pc, input_p_charge_fc and input_n_charge_fc
       before and after (design notes, entry 42).
   * - IR6
     - If the switch changed in kind, input_switch_phase would no longer
       apply.
     - moderate
     - The switch kept its kind, so the fault still takes the PMOS's gate
       to smp. The model now sees it through the network's resistance and
       capacitance curves.
     - The fault check of ``signoff run`` (fails = spec:sndr).
   * - IR7
     - SNDR within 1 dB of the 1 kohm record and HD3 at -70 dBc disagree,
       since a 64-point record carries its own pattern.
     - moderate
     - Each record's SNDR and harmonics are set beside an ideal quantiser's
       on the same instants.
     - ``make sine`` (design notes, entry 42).

The drawn preamp brought a finding of its own (design notes, entry 41).
Its drains first ran out to trunks at the cell's edges and carried 27 to 32
fF of wiring against about 25 fF of devices, which halved the bandwidth to
22.4 MHz at typical, under the preamp_bandwidth row's 30 MHz. The fix is
1.6 times the preamp current with a 42/1 pair and 81 kohm loads, and the
drain trunks beside the pair, held by preamp_ac's rows (gain, bandwidth,
input capacitance, tail, current) and dac_weight at every corner on the
extracted preamp.

A further fault was found while the smallest switch drivers were tested
(design notes, entry 32). Code 11 after code 01 is not read as Vcm: at tt
and ss the driver stays at ground, and at ff its Vcm and ground legs conduct
together for 0.86 ns. The controller never drives code 11, which its bench
checks in every state (row controller_bench), so the converter is not
affected and the driver was not changed. A driver that decoded 11 from
either side would need a pull-down of the ground gate on up, which has not
been tried.
