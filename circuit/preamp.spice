* ==============================================================================
* preamp.spice    PMOS-input preamplifier with output offset storage
* ==============================================================================

.subckt preamp inp inn outp outn autozero vcm vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* Every current follows (vdd - Vsg)/Rb, and the output common mode follows the
* ratio of load to bias resistor, so the sheet-resistance corner cancels. A
* wide diode keeps Vsg and its corner spread small. L = 4 keeps channel-length
* modulation from skewing the mirrors, because the diode and the tail see very
* different Vsd at the ss and ff corners (with L = 1 the ff to ss spread of the
* output common mode grew from 1.7 to 2.1).

* diode
xmpd   bias  bias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=20  l=4 nf=4
+      ad=2.9   as=4.35  pd=21.16  ps=31.74

* bias resistor, 4 x 62.5 um: 1.6 times the first cut's current, for the
* bandwidth that the drawn drains' wiring takes (design notes, entry 41)
xrb1   bias  rb1   vss   sky130_fd_pr__res_high_po w=0.35 l=62.5
xrb2   rb1   rb2   vss   sky130_fd_pr__res_high_po w=0.35 l=62.5
xrb3   rb2   rb3   vss   sky130_fd_pr__res_high_po w=0.35 l=62.5
xrb4   rb3   vss   vss   sky130_fd_pr__res_high_po w=0.35 l=62.5

* tail, 6 x diode
xmpt   tail  bias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=24
+      ad=17.4  as=18.85 pd=126.96 ps=137.54

* sink bias, 1 x diode into an NMOS diode
xmpb   nbias bias  vdd   vdd   sky130_fd_pr__pfet_01v8_lvt w=20  l=4 nf=4
+      ad=2.9   as=4.35  pd=21.16  ps=31.74
xmnd   nbias nbias vss   vss   sky130_fd_pr__nfet_01v8     w=2   l=4 nf=2
+      ad=0.29  as=0.58  pd=2.58   ps=5.16

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The pair is kept small because its gate capacitance sits on the top plates
* and changes with the residue, which skews the weights of the array. Its
* own offset is stored on the coupling capacitors, so the width is set by
* gain alone. At 1.6 times the first cut's current a 30/1 pair gave 18.1 dB
* at ss, and 42/1 restores about 19 dB. Drawn, each input then takes 148 to
* 183 fF over the corners (preamp_ac, Miller included, limit 240 fF).
* L = 0.5 gave 18.0 dB at ff, because its output resistance came down to the
* order of the load.

* The n-well is tied to vdd, not to the common source. With the well on the
* source the sources sat at 0.92 V at ff, 85 C, which left the pair 0.06 V of
* drain room and 14.8 dB of gain. Body effect lifts the sources and restores
* the room.

xmpp   drain_n inp  tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=42  l=1 nf=6
+      ad=6.09  as=8.12  pd=43.74  ps=58.32
xmpn   drain_p inn  tail  vdd   sky130_fd_pr__pfet_01v8_lvt w=42  l=1 nf=6
+      ad=6.09  as=8.12  pd=43.74  ps=58.32

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* NMOS sinks at 1.5 x the sink bias take about half of each pair current, so
* the poly loads can be 81 kohm at a drain common mode near 0.5 V. Gain
* follows the load, while the common mode follows the load times the
* difference of two mirrored currents, which still tracks the ratio of load
* to bias resistor. L = 4 keeps the sinks above 5 Mohm.

xmbp   drain_p nbias vss   vss   sky130_fd_pr__nfet_01v8     w=3   l=4 nf=2
+      ad=0.435 as=0.87  pd=3.58   ps=7.16
xmbn   drain_n nbias vss   vss   sky130_fd_pr__nfet_01v8     w=3   l=4 nf=2
+      ad=0.435 as=0.87  pd=3.58   ps=7.16

xrlp   drain_p vss   vss   sky130_fd_pr__res_high_po w=0.35 l=81
xrln   drain_n vss   vss   sky130_fd_pr__res_high_po w=0.35 l=81

* ------------------------------------------------------------------------------
* Output clamp
* ------------------------------------------------------------------------------
* Anti-parallel low-Vt diodes limit the differential swing in overload, so the
* drain of the on side stays well below the pair's source and less charge is
* kicked back onto the floating top plates. They take the recovery error at ff
* from 0.016 to 0.003 LSB for about a fifth of the bandwidth. At the 0.1 V of
* a small residue they leave the gain unchanged.

xmcp   drain_p drain_p drain_n vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5
+      ad=0.29  as=0.29  pd=2.58   ps=2.58
xmcn   drain_n drain_n drain_p vss   sky130_fd_pr__nfet_01v8_lvt w=1   l=0.5
+      ad=0.29  as=0.29  pd=2.58   ps=2.58

* ------------------------------------------------------------------------------
* Output offset storage
* ------------------------------------------------------------------------------
* While autozero is high the top switch shorts the inputs, and each coupling
* capacitor stores its drain's offset against vcm. autozero ends one period
* before sampling does, so the top switch opens on a stored offset. The latch
* side then floats at vcm plus the amplified residue.

* 75 fF metal 1 and 2 finger capacitors, c1 (2 fF to substrate) on the drains
xccp   outp   drain_p vss  sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield
xccn   outn   drain_n vss  sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield

* Standard-Vt and L = 0.5 for low leakage over a conversion at ff, 85 C.
* The latch side swings about 0.3 V either way of vcm, which keeps the gate 0.3 V
* or more below both ends when off.
xazp   outp   autozero vcm  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xazn   outn   autozero vcm  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends preamp
