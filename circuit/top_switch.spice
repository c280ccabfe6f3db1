* ==============================================================================
* top_switch.spice    top-plate reset to Vcm during sampling
* ==============================================================================

* L = 0.5 holds the off-state leakage of each low-Vt device near 0.1 nA
* at ff, 85 C with 0.6 V across it (0.75 nA at L = 0.15), because the
* floating top plates integrate it over the whole conversion.
* smp_top_b and vdd are not used inside. The injected charge is nearly
* common to both plates and is left uncompensated.

.subckt top_switch top_p top_n vcm smp_top smp_top_b vdd vss

* plates to Vcm
xp top_p smp_top vcm   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+  ad=1.16 as=1.16 pd=8.58 ps=8.58
xn top_n smp_top vcm   vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+  ad=1.16 as=1.16 pd=8.58 ps=8.58

* plate short
xs top_p smp_top top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
+  ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends top_switch
