* ==============================================================================
* switch_driver.spice    bottom-plate driver, Vref, Vcm or ground
* ==============================================================================

* Break-before-make comes from where the gates draw their charge, not from
* delays. The Vref gate is pulled down only through the Vcm gate (ref_gate
* never falls below cm_gate), and the Vcm gate is pulled up only from the
* Vref gate (cm_gate never rises above ref_gate). The ground gate and the
* Vcm gate each hold the other down through an NMOS of the ground leg's own
* type, so neither rises before the other has fallen below that threshold.

.subckt switch_driver bot vref vcm smp up dn vdd vss units=1

* ------------------------------------------------------------------------------
* Leg geometry
* ------------------------------------------------------------------------------
* Widths follow units, so that every group's legs have about 220 kohm per
* unit at ss, -20 C, 1.595 V: 2.5 ns with an 11.24 fF unit, 12 time
* constants in the 30 ns allowance where 0.25 LSB of the largest step needs
* 7. The floor is the kit's minimum width. Groups 7 and 6 fold into two
* fingers around one drain strip on bot.

.param wref = {max(0.42, 0.042 * units)}
.param wcm  = {max(0.42, 0.026 * units)}
.param wgnd = {max(0.42, 0.0042 * units)}
.param nf   = {units >= 64 ? 2 : 1}
.param nd   = {floor((nf + 1) / 2)}
.param ns   = {floor((nf + 2) / 2)}

* ------------------------------------------------------------------------------
* Request gating
* ------------------------------------------------------------------------------

* dn_free = not (dn or smp)
xdfp1 dfa     dn     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdfp2 dn_free smp    dfa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdfn1 dn_free dn     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdfn2 dn_free smp    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Vref gate, low for up and dn_free, discharged into cm_gate
* ------------------------------------------------------------------------------

xrp1 ref_gate up      vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2 ref_gate dn_free vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn1 ref_gate up      ra       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2 ra       dn_free cm_gate  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Vcm gate, charged from ref_gate
* ------------------------------------------------------------------------------
* The pull-up is left weak (two minimum PMOS in series) so that each
* pull-down wins at once when a request arrives. The request pull-downs
* take their low from the other control input: up sinks into dn and dn
* into up, which is an exclusive OR of two devices. For 11 both pass a
* high, and cm_gate stays at vdd through the pull-up. The smp pull-down is
* wider so that it wins over both passes if 11 ever came with smp high:
* cm_gate then sits at 0.17 to 0.33 V, below the Vcm leg's threshold.

xcp1 cca     smp      ref_gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2 cm_gate gnd_gate cca      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn1 cm_gate smp      vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn2 cm_gate up       dn       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn3 cm_gate dn       up       vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn4 cm_gate gnd_gate vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Ground gate, charged from dn
* ------------------------------------------------------------------------------

xgp1 gga      up      dn       vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 ggb      smp     gga      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp3 gnd_gate cm_gate ggb      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1 gnd_gate smp     vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 gnd_gate cm_gate vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3 gnd_gate dn_free vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------

* Vref leg, low-Vt at L = 0.35 for less drain junction per ohm; gate at vdd
* keeps it off by 0.395 V or more
xlr bot ref_gate vref vdd sky130_fd_pr__pfet_01v8_lvt w={wref} l=0.35 nf={nf}
+   ad={nd * wref / nf * 0.29} as={ns * wref / nf * 0.29}
+   pd={2 * nd * (wref / nf + 0.29)} ps={2 * ns * (wref / nf + 0.29)}

* Vcm leg, L = 0.5 for 0.68 V of threshold and 0.3 V of overdrive at ss
xlc bot cm_gate vcm vss sky130_fd_pr__nfet_01v8_lvt w={wcm} l=0.5 nf={nf}
+   ad={nd * wcm / nf * 0.29} as={ns * wcm / nf * 0.29}
+   pd={2 * nd * (wcm / nf + 0.29)} ps={2 * ns * (wcm / nf + 0.29)}

* ground leg
xlg bot gnd_gate vss vss sky130_fd_pr__nfet_01v8 w={wgnd} l=0.15
+   ad={wgnd * 0.29} as={wgnd * 0.29} pd={2 * (wgnd + 0.29)} ps={2 * (wgnd + 0.29)}

.ends switch_driver
