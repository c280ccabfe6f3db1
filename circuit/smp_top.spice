* ==============================================================================
* smp_top.spice     top-switch phase, fast fall
* ==============================================================================

.subckt smp_top sample smp_top smp_top_b vdd vss

* rise delay, matched to smp
xndelay1   delay_1       sample        vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay1   delay_1       sample        vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay2   delay_2       delay_1       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay2   delay_2       delay_1       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xndelay3   slow          delay_2       vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1.1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdelay3   slow          delay_2       vdd         vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=1.1   ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge restore
xnrestore  delayed       slow          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprestore  delayed       slow          vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample AND delayed sample
* The direct sample input opens the top switch before any other phase moves.
xngatea    open          sample        gate_stack  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngateb    gate_stack    delayed       vss         vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpgatea    open          sample        vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgateb    open          delayed       vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs
xntop      smp_top       open          vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xptop      smp_top       open          vdd         vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58
xntopb1    open_b        open          vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptopb1    open_b        open          vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xntopb2    smp_top_b     open_b        vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xptopb2    smp_top_b     open_b        vdd         vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends smp_top
