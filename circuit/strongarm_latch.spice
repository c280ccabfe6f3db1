* ==============================================================================
* strongarm_latch.spice    PMOS-input StrongARM latch with SR output latch
* ==============================================================================

.subckt strongarm_latch inp inn clk q vdd vss

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
* One inverted clock drives both the tail (on while clk is high) and the reset
* switches (on while clk is low).

xmci   clkb clk  vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmcp   clkb clk  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15
+      ad=0.435  as=0.435  pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
* The inputs sit at vcm (0.6 V), where the autozero switches of the preamp
* leave them, which gives a standard-Vt PMOS little overdrive at 1.62 V, -20 C,
* so the input pair is low-Vt. The latch's offset is not stored: it reaches the
* preamp input divided by the gain to the latch inputs (about 9.9 at typical),
* so its devices are sized for matching. By-source runs at typical, referred to the preamp input:
* input pair 2/0.35 1.92 mV, 5/0.6 0.90 mV; cross-coupled PMOS 1/0.15
* 1.42 mV, 4/0.5 0.57 mV; NMOS 1/0.15 0.20 mV, 1.5/0.3 0.18 mV.

* tail
xmt    tl   clkb vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 5/0.6: sigma(Vth) 10.89 mV um / sqrt(3 um2) = 6.3 mV each
xm1    dp   inp  tl   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.6
+      ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2    dn   inn  tl   vdd  sky130_fd_pr__pfet_01v8_lvt w=5 l=0.6
+      ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled pair, sp rises when inp is above inn; PMOS 4/0.5 for
* matching, NMOS 1.5/0.3 adds little
xm3    sn   sp   dp   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4    sp   sn   dn   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.5
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5    sn   sp   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3
+      ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6    sp   sn   vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.3
+      ad=0.435 as=0.435 pd=3.58 ps=3.58

* reset
xmr1   dp   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2   dn   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr3   sp   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr4   sn   clkb vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* SR latch
* ------------------------------------------------------------------------------
* The buffers have a high threshold (wide PMOS, narrow NMOS), so the common-mode
* rise of sp and sn before regeneration does not reach the NAND latch.

xmbp1  spb  sp   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15
+      ad=0.29   as=0.29   pd=2.58 ps=2.58
xmbn1  spb  sp   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp2  snb  sn   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15
+      ad=0.29   as=0.29   pd=2.58 ps=2.58
xmbn2  snb  sn   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+      ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* q = nand(spb, qb)
xmqp1  q    spb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqp2  q    qb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqn1  q    spb  nq   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqn2  nq   qb   vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* qb = nand(snb, q)
xmbp3  qb   snb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbp4  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbn3  qb   snb  nqb  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbn4  nqb  q    vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+      ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends strongarm_latch
