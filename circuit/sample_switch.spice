* ==============================================================================
* sample_switch.spice    low-Vt transmission gate, input to one group
* ==============================================================================

* units is the group weight. Width follows it so that every group tracks
* with about the same time constant, with a floor at the minimum width.
* The widths per unit hold the peak resistance of the whole side to
* about 150 ohm near 0.85 V at ss, -20 C, 1.595 V. The PMOS takes 2.7 times the NMOS width
* because it carries the upper half of the range, where the NMOS is cut off.
* Drains are the inner strips and face the bottom plates, because that
* junction is charged from Vref in every conversion.

.subckt sample_switch in bot smp smp_b vdd vss units=1

* geometry
.param wn  = {max(0.42, 0.28 * units)}
.param wp  = {max(0.42, 0.75 * units)}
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
