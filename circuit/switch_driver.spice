* ==============================================================================
* switch_driver.spice    bottom-plate driver, Vref, Vcm or ground
* ==============================================================================

* Break-before-make is an interlock. The Vref and ground legs are enabled
* only by the Vcm gate having fallen (cmb high, cm low), and their gates
* are pulled through four-device stacks, so that they move after the Vcm
* leg has gone off. The Vcm leg turns off once cm falls below about
* 1.3 V, well ahead of the interlock threshold near vdd/2.

.subckt switch_driver bot vref vcm smp up dn vdd vss

* ------------------------------------------------------------------------------
* Input inverters
* ------------------------------------------------------------------------------
xsn  sb  smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp  sb  smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xun  upb up  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup  upb up  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn  dnb dn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp  dnb dn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Vcm gate, cm = not (smp or up.dnb or dn.upb)
* ------------------------------------------------------------------------------
xcn1 cm  smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn2 cm  up  ca  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn3 ca  dnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn4 cm  dn  cb  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn5 cb  upb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcp1 cc  smp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcp2 cd  up  cc  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcp3 cd  dnb cc  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcp4 cm  dn  cd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcp5 cm  upb cd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xin  cmb cm  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip  cmb cm  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Vref gate, ref_b = not (sb.up.dnb.cmb)
* ------------------------------------------------------------------------------
xrn1 ref_b sb  ra  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrn2 ra    up  rb  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrn3 rb    dnb rc  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrn4 rc    cmb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrp1 ref_b sb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2 ref_b up  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp3 ref_b dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp4 ref_b cmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Ground gate, gnd_on = not (smp or up or dnb or cm)
* ------------------------------------------------------------------------------
xgp1 ga     smp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgp2 gb     up  ga  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgp3 gc     dnb gb  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgp4 gnd_on cm  gc  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xgn1 gnd_on smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 gnd_on up  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3 gnd_on dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn4 gnd_on cm  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------
* Vref leg, about 650 ohm at ss. Low-Vt at L = 0.35 gives less drain
* junction per ohm than standard-Vt at L = 0.15, which has only 0.2 V of
* overdrive from Vref at ss. Gate at vdd keeps it off by 0.395 V or more.
xlr bot ref_b  vref vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2
+   ad=1.74 as=3.48 pd=12.58 ps=25.16

* Vcm leg, about 600 ohm at ss. L = 0.5 because the short-channel
* threshold of the low-Vt device at L = 0.15 reaches 0.77 V at ss, -20 C
* with the source at 0.6 V, which leaves only 0.23 V of overdrive at
* 1.595 V. At L = 0.5 the threshold is 0.68 V.
xlc bot cm     vcm  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2
+   ad=1.16 as=2.32 pd=8.58 ps=17.16

* ground leg, about 400 ohm at ss
xlg bot gnd_on vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2
+   ad=0.29 as=0.58 pd=2.58 ps=5.16

.ends switch_driver
