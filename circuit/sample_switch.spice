* ==============================================================================
* sample_switch.spice    low-Vt transmission gate, input to one group
* ==============================================================================

* units is the group weight. Width follows it so that every group tracks
* with about the same time constant, with a floor at the minimum width.
* The column buffer's 5 kohm sets the width, not the switch's own
* resistance. The junctions and channels load the source with a
* capacitance that moves with the input, and the current through rin then
* distorts the tracked charge, so the gate is as narrow as the swing of its
* on-resistance allows: about 0.12 LSB of harmonics 2 to 5 at ss for a
* full-scale 312.5 kHz sine, where four times these widths gave 0.68 LSB.
* The whole side peaks near 600 ohm at 0.85 V, ss, -20 C, 1.595 V, which
* still settles the 600 ns window many times over. The PMOS takes 3.6 times
* the NMOS width because it carries the upper half of the range, where the
* NMOS is cut off, and its low-Vt device is already at its shortest L.
* Drains are the inner strips and face the bottom plates, because that
* junction is charged from Vref in every conversion.

.subckt sample_switch in bot smp smp_b vdd vss units=1

* geometry
.param wn  = {max(0.42, 0.07 * units)}
.param wp  = {max(0.42, 0.25 * units)}
.param nf  = {units >= 16 ? units / 8 : 1}
.param nd  = {floor((nf + 1) / 2)}
.param ns  = {floor((nf + 2) / 2)}
.param wnf = {wn / nf}
.param wpf = {wp / nf}

* switch pair
xn bot smp   in vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf={nf}
+  ad={nd * wnf * 0.29} as={ns * wnf * 0.29}
+  pd={2 * nd * (wnf + 0.29)} ps={2 * ns * (wnf + 0.29)}
xp bot smp_b in vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nf}
+  ad={nd * wpf * 0.29} as={ns * wpf * 0.29}
+  pd={2 * nd * (wpf + 0.29)} ps={2 * ns * (wpf + 0.29)}

.ends sample_switch
