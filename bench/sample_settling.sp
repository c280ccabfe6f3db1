sample_settling: bottom-plate tracking error of one side at the end of sampling
* ==============================================================================
* sample_settling.sp    P-side bottom-plate error at the end of sampling
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd  vdd      0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref {rref}
vcm  vcm_src  0 {vcm}
rcm  vcm_src  vcm {rcm}

* ------------------------------------------------------------------------------
* Input, column buffer through rin
* ------------------------------------------------------------------------------
* levels 0, 0.3, 0.6, 0.85 and 1.2 V, changed while the switches are open
vsrc src 0 pwl(0 0.6 300n 0.6 301n 0 1300n 0 1301n 0.3 2300n 0.3 2301n 0.6
+              3300n 0.6 3301n 0.85 4300n 0.85 4301n 1.2)
rin  src in {rin}

* ------------------------------------------------------------------------------
* Phases, 1 us frame
* ------------------------------------------------------------------------------
* smp is high from 500 ns to 1100 ns of each frame (and before 100 ns).
* smp_top falls 2 ns ahead of smp and smp_drv 2 ns after it. At the start
* of sampling smp_drv rises 2 ns ahead of smp and smp_top.
vsmp     smp_s     0 pulse({vdd} 0 100n 1n 1n 399n 1u)
vsmpb    smp_b_s   0 pulse(0 {vdd} 100n 1n 1n 399n 1u)
vtop     top_s     0 pulse({vdd} 0 98n  1n 1n 401n 1u)
vtopb    top_b_s   0 pulse(0 {vdd} 98n  1n 1n 401n 1u)
vdrv     drv_s     0 pulse({vdd} 0 102n 1n 1n 395n 1u)
rsmp     smp_s     smp       {rclk}
rsmpb    smp_b_s   smp_b     {rclk}
rtop     top_s     smp_top   {rclk}
rtopb    top_b_s   smp_top_b {rclk}
rdrv     drv_s     smp_drv   {rclk}

* Before each window the P plates are left at Vref or ground, so that
* every switch starts from a large step. Odd frames send groups 7, 5, 3
* and 1 to Vref and the others to ground, even frames the reverse (the
* LSB-down unit to Vcm).
vpa      pa_s      0 pulse(0 {vdd} 200n  1n 1n 309n 2u)
vpb      pb_s      0 pulse(0 {vdd} 1200n 1n 1n 309n 2u)
rpa      pa_s      pa        {rclk}
rpb      pb_s      pb        {rclk}

* ------------------------------------------------------------------------------
* Array and top plates
* ------------------------------------------------------------------------------
xdac top_p top_n p7 p6 p5 p4 p3 p2 p1 p0 pl n7 n6 n5 n4 n3 n2 n1 n0 nl 0 cdac_array
xtop top_p top_n vcm smp_top smp_top_b vdd 0 top_switch

* ------------------------------------------------------------------------------
* P side, sample switches and drivers
* ------------------------------------------------------------------------------
xs7 in p7 smp smp_b vdd 0 sample_switch units=128
xs6 in p6 smp smp_b vdd 0 sample_switch units=64
xs5 in p5 smp smp_b vdd 0 sample_switch units=32
xs4 in p4 smp smp_b vdd 0 sample_switch units=16
xs3 in p3 smp smp_b vdd 0 sample_switch units=8
xs2 in p2 smp smp_b vdd 0 sample_switch units=4
xs1 in p1 smp smp_b vdd 0 sample_switch units=2
xs0 in p0 smp smp_b vdd 0 sample_switch units=1
xsl in pl smp smp_b vdd 0 sample_switch units=1

xd7 p7 vref vcm smp_drv pa pb vdd 0 switch_driver units=128
xd6 p6 vref vcm smp_drv pb pa vdd 0 switch_driver units=64
xd5 p5 vref vcm smp_drv pa pb vdd 0 switch_driver units=32
xd4 p4 vref vcm smp_drv pb pa vdd 0 switch_driver units=16
xd3 p3 vref vcm smp_drv pa pb vdd 0 switch_driver units=8
xd2 p2 vref vcm smp_drv pb pa vdd 0 switch_driver units=4
xd1 p1 vref vcm smp_drv pa pb vdd 0 switch_driver units=2
xd0 p0 vref vcm smp_drv pb pa vdd 0 switch_driver units=1
xdl pl vref vcm smp_drv 0  pa vdd 0 switch_driver units=1

* ------------------------------------------------------------------------------
* N side, drivers held at Vcm
* ------------------------------------------------------------------------------
xe7 n7 vref vcm 0 0 0 vdd 0 switch_driver units=128
xe6 n6 vref vcm 0 0 0 vdd 0 switch_driver units=64
xe5 n5 vref vcm 0 0 0 vdd 0 switch_driver units=32
xe4 n4 vref vcm 0 0 0 vdd 0 switch_driver units=16
xe3 n3 vref vcm 0 0 0 vdd 0 switch_driver units=8
xe2 n2 vref vcm 0 0 0 vdd 0 switch_driver units=4
xe1 n1 vref vcm 0 0 0 vdd 0 switch_driver units=2
xe0 n0 vref vcm 0 0 0 vdd 0 switch_driver units=1
xel nl vref vcm 0 0 0 vdd 0 switch_driver units=1

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------
* Weighted plate error of the side, in volts. A common error e on every
* plate is a code error of e, and the weights sum to one.
besum esum 0 v = (128*v(p7) + 64*v(p6) + 32*v(p5) + 16*v(p4) + 8*v(p3)
+                + 4*v(p2) + 2*v(p1) + v(p0) + v(pl)) / 256 - v(src)
betop etop 0 v = max(abs(v(top_p) - v(vcm_src)), abs(v(top_n) - v(vcm_src)))

* Bottom-plate sampling: the sample is taken as smp_top starts to fall,
* 2 ns ahead of smp. The plate voltages after that instant do not enter
* the sampled charge, and the kick of the opening top switch has not
* settled by the time smp falls, so the errors are read at smp_top.
vlsb lsb 0 {2*vref/1024}
.save v(esum) v(etop) v(lsb)

.control
set num_threads=1
tran 0.5n 5105n

* one measure per level, 0, 0.3, 0.6, 0.85 and 1.2 V
meas tran lsb_v   find v(lsb)  at=10n
meas tran plate_1 find v(esum) at=1098n
meas tran plate_2 find v(esum) at=2098n
meas tran plate_3 find v(esum) at=3098n
meas tran plate_4 find v(esum) at=4098n
meas tran plate_5 find v(esum) at=5098n
meas tran top_1   find v(etop) at=1098n
meas tran top_2   find v(etop) at=2098n
meas tran top_3   find v(etop) at=3098n
meas tran top_4   find v(etop) at=4098n
meas tran top_5   find v(etop) at=5098n

* A measure that fails leaves its -1 in place, so no figure is printed.
let plate = vector(5) * 0 - 1
let plate[0] = abs(plate_1)
let plate[1] = abs(plate_2)
let plate[2] = abs(plate_3)
let plate[3] = abs(plate_4)
let plate[4] = abs(plate_5)
let top = vector(5) * 0 - 1
let top[0] = top_1
let top[1] = top_2
let top[2] = top_3
let top[3] = top_4
let top[4] = top_5
if vecmin(plate) >= 0
  let error_lsb = vecmax(plate) / lsb_v
  print error_lsb
else
  echo "sample_settling: a plate measure failed"
end
if vecmin(top) >= 0
  let top_error_lsb = vecmax(top) / lsb_v
  print top_error_lsb
else
  echo "sample_settling: a top-plate measure failed"
end
.endc

.end
