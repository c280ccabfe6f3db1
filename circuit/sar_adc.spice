* ==============================================================================
* sar_adc.spice    converter core without its controller
* ==============================================================================
* The level above the leaf cells. Benches include it; it is not a cell of its own.

.subckt sar_adc vinp vinn vref vcm clk sample autozero compare
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ lsbp lsbn comp vdd vss

* ------------------------------------------------------------------------------
* Sample phases and latch clock
* ------------------------------------------------------------------------------

xphase_top sample smp_top smp_top_b vdd vss smp_top
xphase_smp sample smp smp_b vdd vss smp
xphase_drv sample smp_drv vdd vss smp_drv
xclock_gate clk compare clk_latch vdd vss clock_gate

* ------------------------------------------------------------------------------
* Control buffers
* ------------------------------------------------------------------------------

xbuf_u7 up7 bu7 vdd vss buffer
xbuf_u6 up6 bu6 vdd vss buffer
xbuf_u5 up5 bu5 vdd vss buffer
xbuf_u4 up4 bu4 vdd vss buffer
xbuf_u3 up3 bu3 vdd vss buffer
xbuf_u2 up2 bu2 vdd vss buffer
xbuf_u1 up1 bu1 vdd vss buffer
xbuf_u0 up0 bu0 vdd vss buffer
xbuf_d7 dn7 bd7 vdd vss buffer
xbuf_d6 dn6 bd6 vdd vss buffer
xbuf_d5 dn5 bd5 vdd vss buffer
xbuf_d4 dn4 bd4 vdd vss buffer
xbuf_d3 dn3 bd3 vdd vss buffer
xbuf_d2 dn2 bd2 vdd vss buffer
xbuf_d1 dn1 bd1 vdd vss buffer
xbuf_d0 dn0 bd0 vdd vss buffer
xbuf_lp lsbp blp vdd vss buffer
xbuf_az autozero baz vdd vss buffer
xbuf_ln lsbn bln vdd vss buffer

* ------------------------------------------------------------------------------
* Input switches, scaled with group weight
* ------------------------------------------------------------------------------

xsw_p7 vinp p7 smp smp_b vdd vss sample_switch units=128
xsw_p6 vinp p6 smp smp_b vdd vss sample_switch units=64
xsw_p5 vinp p5 smp smp_b vdd vss sample_switch units=32
xsw_p4 vinp p4 smp smp_b vdd vss sample_switch units=16
xsw_p3 vinp p3 smp smp_b vdd vss sample_switch units=8
xsw_p2 vinp p2 smp smp_b vdd vss sample_switch units=4
xsw_p1 vinp p1 smp smp_b vdd vss sample_switch units=2
xsw_p0 vinp p0 smp smp_b vdd vss sample_switch units=1
xsw_pl vinp pl smp smp_b vdd vss sample_switch units=1
xsw_n7 vinn n7 smp smp_b vdd vss sample_switch units=128
xsw_n6 vinn n6 smp smp_b vdd vss sample_switch units=64
xsw_n5 vinn n5 smp smp_b vdd vss sample_switch units=32
xsw_n4 vinn n4 smp smp_b vdd vss sample_switch units=16
xsw_n3 vinn n3 smp smp_b vdd vss sample_switch units=8
xsw_n2 vinn n2 smp smp_b vdd vss sample_switch units=4
xsw_n1 vinn n1 smp smp_b vdd vss sample_switch units=2
xsw_n0 vinn n0 smp smp_b vdd vss sample_switch units=1
xsw_nl vinn nl smp smp_b vdd vss sample_switch units=1

* ------------------------------------------------------------------------------
* Switch drivers, legs scaled with group weight
* ------------------------------------------------------------------------------
* P group k takes (up, dn), N group k takes (dn, up). The LSB-down units
* take up = 0 on both sides, with nothing exchanged.

xdrv_p7 p7 vref vcm smp_drv bu7 bd7 vdd vss switch_driver units=128
xdrv_p6 p6 vref vcm smp_drv bu6 bd6 vdd vss switch_driver units=64
xdrv_p5 p5 vref vcm smp_drv bu5 bd5 vdd vss switch_driver units=32
xdrv_p4 p4 vref vcm smp_drv bu4 bd4 vdd vss switch_driver units=16
xdrv_p3 p3 vref vcm smp_drv bu3 bd3 vdd vss switch_driver units=8
xdrv_p2 p2 vref vcm smp_drv bu2 bd2 vdd vss switch_driver units=4
xdrv_p1 p1 vref vcm smp_drv bu1 bd1 vdd vss switch_driver units=2
xdrv_p0 p0 vref vcm smp_drv bu0 bd0 vdd vss switch_driver units=1
xdrv_pl pl vref vcm smp_drv vss blp vdd vss switch_driver units=1
xdrv_n7 n7 vref vcm smp_drv bd7 bu7 vdd vss switch_driver units=128
xdrv_n6 n6 vref vcm smp_drv bd6 bu6 vdd vss switch_driver units=64
xdrv_n5 n5 vref vcm smp_drv bd5 bu5 vdd vss switch_driver units=32
xdrv_n4 n4 vref vcm smp_drv bd4 bu4 vdd vss switch_driver units=16
xdrv_n3 n3 vref vcm smp_drv bd3 bu3 vdd vss switch_driver units=8
xdrv_n2 n2 vref vcm smp_drv bd2 bu2 vdd vss switch_driver units=4
xdrv_n1 n1 vref vcm smp_drv bd1 bu1 vdd vss switch_driver units=2
xdrv_n0 n0 vref vcm smp_drv bd0 bu0 vdd vss switch_driver units=1
xdrv_nl nl vref vcm smp_drv vss bln vdd vss switch_driver units=1

* ------------------------------------------------------------------------------
* Array, top switch and comparator
* ------------------------------------------------------------------------------

xarray top_p top_n p7 p6 p5 p4 p3 p2 p1 p0 pl n7 n6 n5 n4 n3 n2 n1 n0 nl vss cdac_array
xtop top_p top_n vcm smp_top smp_top_b vdd vss top_switch
xpre top_p top_n pre_p pre_n baz vcm vdd vss preamp
xlatch pre_p pre_n clk_latch comp vdd vss strongarm_latch

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------

cw_vinp vinp vss 30f
cw_vinn vinn vss 30f
cw_smp smp vss 40f
cw_smp_b smp_b vss 40f
cw_smp_drv smp_drv vss 60f
cw_pre_p pre_p vss 10f
cw_pre_n pre_n vss 10f
cw_comp comp vss 5f
cw_baz baz vss 20f
cw_bu7 bu7 vss 20f
cw_bu6 bu6 vss 20f
cw_bu5 bu5 vss 20f
cw_bu4 bu4 vss 20f
cw_bu3 bu3 vss 20f
cw_bu2 bu2 vss 20f
cw_bu1 bu1 vss 20f
cw_bu0 bu0 vss 20f
cw_bd7 bd7 vss 20f
cw_bd6 bd6 vss 20f
cw_bd5 bd5 vss 20f
cw_bd4 bd4 vss 20f
cw_bd3 bd3 vss 20f
cw_bd2 bd2 vss 20f
cw_bd1 bd1 vss 20f
cw_bd0 bd0 vss 20f
cw_blp blp vss 20f
cw_bln bln vss 20f

* Bottom plates from the array's pins to their group's switch and driver,
* the nine groups stacked up the array's outer edge (N side the mirror
* image). From group 7 to the LSB-down unit: m2 stub 3.7 to 16.5 um, m3
* riser 42.5 to 2.8 um, m2 into and along the row 24.8 to 12.0 um. Magic's
* sky130A extraction of 0.4 um test wires gives 0.083 (m2) and 0.087 (m3)
* fF/um alone, 0.055 and 0.054 beside one wire at 1.2 um, 0.026 and 0.020
* between two.

cw_p7  p7  vss 5.4f
cw_p6  p6  vss 3.1f
cw_p5  p5  vss 2.9f
cw_p4  p4  vss 2.7f
cw_p3  p3  vss 2.5f
cw_p2  p2  vss 2.3f
cw_p1  p1  vss 2.2f
cw_p0  p0  vss 2.0f
cw_pl  pl  vss 2.2f
cw_n7  n7  vss 5.4f
cw_n6  n6  vss 3.1f
cw_n5  n5  vss 2.9f
cw_n4  n4  vss 2.7f
cw_n3  n3  vss 2.5f
cw_n2  n2  vss 2.3f
cw_n1  n1  vss 2.2f
cw_n0  n0  vss 2.0f
cw_nl  nl  vss 2.2f

* Neighbouring groups side by side in the stubs and risers at 1.2 um:
* 0.033 (m2) and 0.046 (m3) fF/um.

cw_p7_p6  p7 p6  1.7f
cw_p6_p5  p6 p5  1.5f
cw_p5_p4  p5 p4  1.3f
cw_p4_p3  p4 p3  1.2f
cw_p3_p2  p3 p2  1.0f
cw_p2_p1  p2 p1  0.9f
cw_p1_p0  p1 p0  0.7f
cw_p0_pl  p0 pl  0.6f
cw_n7_n6  n7 n6  1.7f
cw_n6_n5  n6 n5  1.5f
cw_n5_n4  n5 n4  1.3f
cw_n4_n3  n4 n3  1.2f
cw_n3_n2  n3 n2  1.0f
cw_n2_n1  n2 n1  0.9f
cw_n1_n0  n1 n0  0.7f
cw_n0_nl  n0 nl  0.6f

* Top plates from the inner ends of their buses to the preamp above the
* middle of the top edge and the top switch to its left. m5 rises 4.7 um,
* 2.7 um of it over the dummy row's m4 and m3 (0.32 fF/um) and 2.0 um
* clear (0.089). m3 runs 8 um (top_p) and 17 um (top_n) at 0.087 fF/um,
* 5 um of it as a pair at 1.2 um (0.054 each to vss, 0.046 between).

cw_top_p    top_p    vss   1.6f
cw_top_n    top_n    vss   2.3f
cw_top_pn   top_p    top_n 0.2f

.ends sar_adc
