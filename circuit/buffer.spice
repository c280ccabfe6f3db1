* ==============================================================================
* buffer.spice      non-inverting control buffer
* ==============================================================================

.subckt buffer in out vdd vss

* input stage
xnin       mid           in            vss         vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpin       mid           in            vdd         vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, 40 fF of driver gates and wire
xnout      out           mid           vss         vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpout      out           mid           vdd         vdd  sky130_fd_pr__pfet_01v8  w=2.5   l=0.15  ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends buffer
