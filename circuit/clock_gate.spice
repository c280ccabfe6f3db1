* ==============================================================================
* clock_gate.spice  latch clock, clk AND compare
* ==============================================================================

.subckt clock_gate clk compare clk_latch vdd vss

* clk NAND compare
* compare changes only while clk is low, so the static gate cannot glitch.
* clk drives the device next to the output for the shortest rising delay.
xngatea    clk_latch_b   clk           gate_stack  vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xngateb    gate_stack    compare       vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgatea    clk_latch_b   clk           vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgateb    clk_latch_b   compare       vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, 20 fF of latch gates and wire
xnout      clk_latch     clk_latch_b   vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout      clk_latch     clk_latch_b   vdd         vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends clock_gate
