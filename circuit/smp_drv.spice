* ==============================================================================
* smp_drv.spice     driver phase, delayed fall
* ==============================================================================

.subckt smp_drv sample smp_drv vdd vss

* fall delay
* L = 1.85 um keeps the fall 1.3 ns or more behind smp at ff_1v98_85c.
xndelay1   delay_1       sample        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.85  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay1   delay_1       sample        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.85  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay2   delay_2       delay_1       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.85  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay2   delay_2       delay_1       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.85  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay3   slow          delay_2       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.85  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay3   slow          delay_2       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.85  ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge restore
xnrestore  delayed       slow          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprestore  delayed       slow          vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample OR delayed sample
xngatea    release_b     sample        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xngateb    release_b     delayed       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgatea    release_b     sample        gate_stack  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xpgateb    gate_stack    delayed       vdd         vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* output, 0.2 pF of driver inputs
xnout      smp_drv       release_b     vss         vss  sky130_fd_pr__nfet_01v8  w=1.5   l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
xpout      smp_drv       release_b     vdd         vdd  sky130_fd_pr__pfet_01v8  w=4     l=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends smp_drv
