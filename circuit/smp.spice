* ==============================================================================
* smp.spice         input-switch phase, both edges delayed
* ==============================================================================

.subckt smp sample smp smp_b vdd vss

* delay
* Three inverters of L = 1.25 um set the delay that separates the
* phases. Delay grows with L squared, so this length trims the gaps.
xndelay1   delay_1       sample        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.25  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay1   delay_1       sample        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay2   delay_2       delay_1       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.25  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay2   delay_2       delay_1       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay3   slow          delay_2       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.25  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay3   slow          delay_2       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.25  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge restore
xnrestore  delayed       slow          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprestore  delayed       slow          vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* smp driver
* Sized for the first switches' 1.5 pF of gates. The narrow switches leave
* about 0.1 pF on smp and 0.45 pF on smp_b, and halving both output
* stages saved only 0.03 pC a conversion, so the phase timing was kept.
xnsmp1     smp_drive     delayed       vss         vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsmp1     smp_drive     delayed       vdd         vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsmp2     smp           smp_drive     vss         vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpsmp2     smp           smp_drive     vdd         vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.15  nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* smp_b driver, one stage more for the polarity
xnsmpb1    smp_b_drive1  delayed       vss         vss  sky130_fd_pr__nfet_01v8  w=0.7   l=0.15  ad=0.203 as=0.203 pd=1.98 ps=1.98
xpsmpb1    smp_b_drive1  delayed       vdd         vdd  sky130_fd_pr__pfet_01v8  w=1.8   l=0.15  ad=0.522 as=0.522 pd=4.18 ps=4.18
xnsmpb2    smp_b_drive2  smp_b_drive1  vss         vss  sky130_fd_pr__nfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsmpb2    smp_b_drive2  smp_b_drive1  vdd         vdd  sky130_fd_pr__pfet_01v8  w=5     l=0.15  ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsmpb3    smp_b         smp_b_drive2  vss         vss  sky130_fd_pr__nfet_01v8  w=8     l=0.15  nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpsmpb3    smp_b         smp_b_drive2  vdd         vdd  sky130_fd_pr__pfet_01v8  w=20    l=0.15  nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends smp
