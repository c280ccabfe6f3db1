driver_overlap: break-before-make of the group 0 and LSB-down drivers
* ==============================================================================
* driver_overlap.sp    leg overlap and decode delay, smallest drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd_src  vdd     0 {vdd}
vref_src vref_s  0 {vref}
rref     vref_s  vref {rref}
vcm_src  vcm_s   0 {vcm}
rcm      vcm_s   vcm {rcm}
vtop     top     0 {vcm}
vcol     col     0 {vcm}
rin      col     vin {rin}
vhalf    half    0 {vdd/2}

* ------------------------------------------------------------------------------
* Control sequence
* ------------------------------------------------------------------------------
* One step every 50 ns, run twice: with 0.3 ns edges, then from 1100 ns with
* 1 ns edges. The code (bu0, bd0) after each step is given below in ns. The
* P-side group 0 driver takes it as (up, dn), the N side exchanged.
*
*     50  sample falls       300  10                650  00, sample rises
*    100  10                 350  00                750  sample falls
*    150  11                 400  01                800  01
*    200  01                 450  00                850  00, sample rises
*    250  11                 500  11                950  sample falls
*                            550  00               1000  sample rises
*                            600  10
*
* The LSB-down request rises at 400 and 600 ns and falls at 450 and 650 ns.
* At 650 and 850 ns the request clears as sampling starts, as the
* controller does at the end of a conversion.

.param e1=0.3n e2=1n t2=1100n

vsample sample_s 0 pwl(0 {vdd}
+ 50n {vdd} {50n+e1} 0 650n 0 {650n+e1} {vdd} 750n {vdd} {750n+e1} 0
+ 850n 0 {850n+e1} {vdd} 950n {vdd} {950n+e1} 0 1000n 0 {1000n+e1} {vdd}
+ {t2+50n} {vdd} {t2+50n+e2} 0 {t2+650n} 0 {t2+650n+e2} {vdd}
+ {t2+750n} {vdd} {t2+750n+e2} 0 {t2+850n} 0 {t2+850n+e2} {vdd}
+ {t2+950n} {vdd} {t2+950n+e2} 0 {t2+1000n} 0 {t2+1000n+e2} {vdd})
vup up_s 0 pwl(0 0
+ 100n 0 {100n+e1} {vdd} 200n {vdd} {200n+e1} 0 250n 0 {250n+e1} {vdd}
+ 350n {vdd} {350n+e1} 0 500n 0 {500n+e1} {vdd} 550n {vdd} {550n+e1} 0
+ 600n 0 {600n+e1} {vdd} 650n {vdd} {650n+e1} 0
+ {t2+100n} 0 {t2+100n+e2} {vdd} {t2+200n} {vdd} {t2+200n+e2} 0
+ {t2+250n} 0 {t2+250n+e2} {vdd} {t2+350n} {vdd} {t2+350n+e2} 0
+ {t2+500n} 0 {t2+500n+e2} {vdd} {t2+550n} {vdd} {t2+550n+e2} 0
+ {t2+600n} 0 {t2+600n+e2} {vdd} {t2+650n} {vdd} {t2+650n+e2} 0)
vdn dn_s 0 pwl(0 0
+ 150n 0 {150n+e1} {vdd} 300n {vdd} {300n+e1} 0 400n 0 {400n+e1} {vdd}
+ 450n {vdd} {450n+e1} 0 500n 0 {500n+e1} {vdd} 550n {vdd} {550n+e1} 0
+ 800n 0 {800n+e1} {vdd} 850n {vdd} {850n+e1} 0
+ {t2+150n} 0 {t2+150n+e2} {vdd} {t2+300n} {vdd} {t2+300n+e2} 0
+ {t2+400n} 0 {t2+400n+e2} {vdd} {t2+450n} {vdd} {t2+450n+e2} 0
+ {t2+500n} 0 {t2+500n+e2} {vdd} {t2+550n} {vdd} {t2+550n+e2} 0
+ {t2+800n} 0 {t2+800n+e2} {vdd} {t2+850n} {vdd} {t2+850n+e2} 0)
vlsb lsb_s 0 pwl(0 0
+ 400n 0 {400n+e1} {vdd} 450n {vdd} {450n+e1} 0
+ 600n 0 {600n+e1} {vdd} 650n {vdd} {650n+e1} 0
+ {t2+400n} 0 {t2+400n+e2} {vdd} {t2+450n} {vdd} {t2+450n+e2} 0
+ {t2+600n} 0 {t2+600n+e2} {vdd} {t2+650n} {vdd} {t2+650n+e2} 0)

rsample  sample_s  sample  {rclk}
rup      up_s      up      {rclk}
rdn      dn_s      dn      {rclk}
rlsb     lsb_s     lsb     {rclk}

* ------------------------------------------------------------------------------
* Driver phase and control buffers, loaded as in the converter
* ------------------------------------------------------------------------------
* smp_drv reaches all eighteen drivers. The fifteen not measured here
* stand as 4.6 fF each, their charge over a full swing of smp at tt.

xphase_drv sample smp_drv vdd 0 smp_drv
xbuf_u0    up  bu0 vdd 0 buffer
xbuf_d0    dn  bd0 vdd 0 buffer
xbuf_lp    lsb blp vdd 0 buffer

cw_smp_drv smp_drv 0 60f
cd_smp_drv smp_drv 0 69f
cw_bu0     bu0     0 20f
cw_bd0     bd0     0 20f
cw_blp     blp     0 20f

* ------------------------------------------------------------------------------
* Drivers under test and their plates
* ------------------------------------------------------------------------------
* Each plate is one 2 x 2 um unit, 0.6 fF of estimated plate and route
* load, and the open input switch of units=1.

xdrv_p0 p0 vref vcm smp_drv bu0 bd0 vdd 0 switch_driver units=1
xdrv_n0 n0 vref vcm smp_drv bd0 bu0 vdd 0 switch_driver units=1
xdrv_pl pl vref vcm smp_drv 0   blp vdd 0 switch_driver units=1

xcu_p0  top p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcu_n0  top n0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcu_pl  top pl sky130_fd_pr__cap_mim_m3_1 w=2 l=2
cw_p0   p0  0 0.6f
cw_n0   n0  0 0.6f
cw_pl   pl  0 0.6f
xsw_p0  vin p0 0 vdd vdd 0 sample_switch units=1
xsw_n0  vin n0 0 vdd vdd 0 sample_switch units=1
xsw_pl  vin pl 0 vdd vdd 0 sample_switch units=1

* ------------------------------------------------------------------------------
* Leg thresholds, each device alone
* ------------------------------------------------------------------------------
* Geometry of the units=1 legs, each read at a drain-source voltage of vcm,
* the largest that a leg closes on, where drain lowering leaves the
* threshold lowest. The Vcm leg is read with its source at ground and at
* vcm for the body effect. Between the two its threshold is taken on the
* chord, which lies below the curve.

vb_ref   b_ref   0 {vref}
vb_rd    b_rd    0 {vref-vcm}
vb_cm    b_cm    0 {vcm}

xvth_ref   b_rd  0   b_ref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_cm    b_cm  vdd 0     0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_cmb   b_ref vdd b_cm  0   sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvth_gnd   b_cm  vdd 0     0   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15
+          ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Known answer for the measure
* ------------------------------------------------------------------------------
* Overdrives given directly and measured by the same code as the drivers.
* The steps at 100 and 150 ns overlap the ref and cm legs for 0.70 and
* 0.30 ns, 0.85 and 0.45 ns after the input, with both at 0.5 and 0.3 V
* where they meet. Those at 200 and 250 ns overlap cm and gnd for 0.20 and
* 0.40 ns, 0.85 and 1.35 ns after it, meeting at 0.25 and 0.35 V.

vchk_pin chk_pin 0 pwl(0 0 110n 0 111n {vdd} 160n {vdd} 161n 0 210n 0 211n {vdd} 260n {vdd} 261n 0)
vchk_ref chk_ref 0 pwl(0 -0.5 110n -0.5 111n 0.5 160.6n 0.5 161.6n -0.5)
vchk_cm  chk_cm  0 pwl(0 0.5 111n 0.5 112n -0.5 160n -0.5 161n 0.5 211n 0.5 212n -0.5
+                      260.8n -0.5 261.8n 0.5)
vchk_gnd chk_gnd 0 pwl(0 -0.5 210.5n -0.5 211.5n 0.5 261.5n 0.5 262.5n -0.5)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Thresholds
* ------------------------------------------------------------------------------

op
let ref_vth_v     = abs(@m.xvth_ref.msky130_fd_pr__pfet_01v8_lvt[vth])
let cm_vth_v      = @m.xvth_cm.msky130_fd_pr__nfet_01v8_lvt[vth]
let cm_vth_body_v = @m.xvth_cmb.msky130_fd_pr__nfet_01v8_lvt[vth]
let gnd_vth_v     = @m.xvth_gnd.msky130_fd_pr__nfet_01v8[vth]
print ref_vth_v cm_vth_v cm_vth_body_v gnd_vth_v
set vth_ref  = "$&ref_vth_v"
set vth_cm   = "$&cm_vth_v"
set vth_cmb  = "$&cm_vth_body_v"
set vth_gnd  = "$&gnd_vth_v"

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

save i(vdd_src) v(vref) v(vcm) v(half) v(b_ref) v(b_cm) v(bu0) v(bd0) v(blp) v(smp_drv) v(p0) v(n0) v(pl)
+ v(xdrv_p0.ref_gate) v(xdrv_p0.cm_gate) v(xdrv_p0.gnd_gate)
+ v(xdrv_n0.ref_gate) v(xdrv_n0.cm_gate) v(xdrv_n0.gnd_gate)
+ v(xdrv_pl.ref_gate) v(xdrv_pl.cm_gate) v(xdrv_pl.gnd_gate)
+ v(chk_pin) v(chk_ref) v(chk_cm) v(chk_gnd)
tran 20p 2200n

define lower(a, b) ((a) + (b) - abs((a) - (b))) / 2
define upper(a, b) ((a) + (b) + abs((a) - (b))) / 2
define excess(a) ((a) + abs(a)) / 2

let level = 0.15
let never = 1
let vth_ref = $vth_ref
let vth_cm  = $vth_cm
let vth_cmb = $vth_cmb
let vth_gnd = $vth_gnd

* segments between time points
let last   = length(time) - 1
let before = last - 1
let t0 = time[0,$&before]
let t1 = time[1,$&last]
let dt = t1 - t0

* ------------------------------------------------------------------------------
* Overdrive of each leg
* ------------------------------------------------------------------------------
* A leg's source is whichever of its terminals is lower (NMOS) or higher
* (PMOS), so that a leg counts as on whichever way its current would flow.

foreach dut p0 n0 pl
  let plate = v({$dut})
  let cm_source = lower(plate, v(vcm))
  let od_ref_{$dut}    = upper(plate, v(vref)) - v(xdrv_{$dut}.ref_gate) - vth_ref
  let od_cm_{$dut}     = v(xdrv_{$dut}.cm_gate) - cm_source - vth_cm - (vth_cmb - vth_cm) * cm_source / v(b_cm)
  let od_ground_{$dut} = v(xdrv_{$dut}.gnd_gate) - lower(plate, 0) - vth_gnd
end
let plate_p0        = v(p0)
let plate_n0        = v(n0)
let plate_pl        = v(pl)
let plate_check     = v(b_cm)
let od_ref_check    = v(chk_ref)
let od_cm_check     = v(chk_cm)
let od_ground_check = v(chk_gnd)

* input edges at vdd/2, as times, or never
foreach pin bu0 bd0 blp smp_drv chk_pin
  let wave  = v({$pin}) - v(half)
  let a0    = wave[0,$&before]
  let a1    = wave[1,$&last]
  let cross = abs((a0 ge 0) - (a1 ge 0))
  let in_{$pin} = cross * (t0 + dt * a0 / (a0 - a1 + 1 - cross)) + (1 - cross) * never
end
let in_p0    = lower(in_bu0, lower(in_bd0, in_smp_drv))
let in_n0    = in_p0
let in_pl    = lower(in_blp, in_smp_drv)
let in_check = in_chk_pin

* Leg edges at 0.15 V of overdrive, and for each pair the time both legs
* spend above it and the overdrive where the two meet, all interpolated
* linearly within a segment. The lower of the two overdrives is the one
* that decides, so its peak is the pair's simultaneous overdrive. The
* ground leg is keyed ground, because ngspice reads a lone gnd in a list as
* node 0.
set pair_legs = ( ref cm ref ground cm ground )
foreach dut p0 n0 pl check
  foreach leg ref cm ground
    let wave  = od_{$leg}_{$dut} - level
    let a0    = wave[0,$&before]
    let a1    = wave[1,$&last]
    let cross = abs((a0 ge 0) - (a1 ge 0))
    let at_{$leg}_{$dut} = cross * (t0 + dt * a0 / (a0 - a1 + 1 - cross))
  end
  let j = 0
  foreach pair ref_cm ref_gnd cm_gnd
    let j = j + 2
    let i = j - 1
    set one = $pair_legs[$&i]
    set two = $pair_legs[$&j]
    let both_{$pair}_{$dut} = lower(od_{$one}_{$dut}, od_{$two}_{$dut})
    let wave = both_{$pair}_{$dut} - level
    let a0   = wave[0,$&before]
    let a1   = wave[1,$&last]
    let on_{$pair}_{$dut} = dt * (excess(a0) + excess(a1)) / (abs(a0) + abs(a1) + 1e-30)
    let gap  = od_{$one}_{$dut} - od_{$two}_{$dut}
    let d0   = gap[0,$&before]
    let d1   = gap[1,$&last]
    let swap = abs((d0 ge 0) - (d1 ge 0))
    let wave = od_{$one}_{$dut}
    let a0   = wave[0,$&before]
    let a1   = wave[1,$&last]
    let meet_{$pair}_{$dut}  = swap * (a0 + (a1 - a0) * d0 / (d0 - d1 + 1 - swap)) - (1 - swap) * 10
    let peak_{$pair}_{$dut}  = upper(vecmax(both_{$pair}_{$dut}), vecmax(meet_{$pair}_{$dut}))
    let worst_{$pair}_{$dut} = 0
  end
end

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* One row of labels for each of p0, n0, pl and the known answer, with one
* label for each step and - where none of its inputs moves. Both passes
* take the same labels.

compose starts values 50n 100n 150n 200n 250n 300n 350n 400n 450n 500n 550n 600n
+ 650n 750n 800n 850n 950n 1000n
let steps = length(starts)

set labels = (
+ off_to_cm cm_to_ref ref_to_both both_to_gnd gnd_to_both both_to_ref ref_to_cm cm_to_gnd gnd_to_cm
+ cm_to_both both_to_cm cm_to_ref ref_to_off off_to_cm cm_to_gnd gnd_to_off off_to_cm cm_to_off
+ off_to_cm cm_to_gnd gnd_to_both both_to_ref ref_to_both both_to_gnd gnd_to_cm cm_to_ref ref_to_cm
+ cm_to_both both_to_cm cm_to_gnd gnd_to_off off_to_cm cm_to_ref ref_to_off off_to_cm cm_to_off
+ off_to_cm - - - - - - cm_to_gnd gnd_to_cm
+ - - cm_to_gnd gnd_to_off off_to_cm - cm_to_off off_to_cm cm_to_off
+ - check_a check_a check_b check_b - - - -
+ - - - - - - - - - )

set classes = ( off_to_cm cm_to_off cm_to_ref ref_to_cm cm_to_gnd gnd_to_cm ref_to_off gnd_to_off
+ cm_to_both both_to_cm ref_to_both both_to_ref gnd_to_both both_to_gnd )

foreach class $classes check_a check_b
  let worst_{$class}_overlap = -1
  let worst_{$class}_delay   = -1
  let worst_{$class}_peak    = -10
  let worst_{$class}_wrong   = 0
  let worst_{$class}_plate   = 0
end

* legs that each class must leave on (ref, cm, ground)
foreach class off_to_cm ref_to_cm gnd_to_cm cm_to_both both_to_cm ref_to_both gnd_to_both check_b
  let goal_{$class}_ref    = 0
  let goal_{$class}_cm     = 1
  let goal_{$class}_ground = 0
end
foreach class cm_to_ref both_to_ref check_a
  let goal_{$class}_ref    = 1
  let goal_{$class}_cm     = 0
  let goal_{$class}_ground = 0
end
foreach class cm_to_gnd both_to_gnd
  let goal_{$class}_ref    = 0
  let goal_{$class}_cm     = 0
  let goal_{$class}_ground = 1
end
foreach class cm_to_off ref_to_off gnd_to_off
  let goal_{$class}_ref    = 0
  let goal_{$class}_cm     = 0
  let goal_{$class}_ground = 0
end

* Every step: the earliest input edge of the driver starts it, the last leg
* edge ends its delay. In its last nanosecond the legs must match the goal
* of its class and the plate its level (an off plate is not read).
let row = 0
let measured = 0
foreach dut p0 n0 pl check
  foreach shift 0 1100n
    let k = 0
    while k < steps
      let opening = starts[$&k] + $shift
      let closing = opening + 50n
      let window  = (t0 ge opening) * (t0 lt closing)
      let spot    = (time ge opening) * (time lt closing)
      let first   = never - vecmax(window * (never - in_{$dut}))
      if first < closing
        let index = row * steps + k + 1
        set label = $labels[$&index]
        let overlap = 0
        let peak    = -10
        foreach pair ref_cm ref_gnd cm_gnd
          let span = mean(window * on_{$pair}_{$dut}) * length(window)
          let worst_{$pair}_{$dut} = upper(worst_{$pair}_{$dut}, span)
          let overlap = upper(overlap, span)
          let peak = upper(peak, vecmax(spot * both_{$pair}_{$dut} - (1 - spot) * 10))
          let peak = upper(peak, vecmax(window * meet_{$pair}_{$dut} - (1 - window) * 10))
        end
        let settled = 0
        foreach leg ref cm ground
          let settled = upper(settled, vecmax(window * at_{$leg}_{$dut}))
        end
        let delay = (settled gt 0) * (settled - first)
        let tail  = (time ge closing - 1n) * (time lt closing)
        let wrong = 0
        foreach leg ref cm ground
          let low   = vecmin(tail * od_{$leg}_{$dut} + (1 - tail) * 10)
          let high  = vecmax(tail * od_{$leg}_{$dut} - (1 - tail) * 10)
          let wrong = wrong + goal_{$label}_{$leg} * (low lt level) + (1 - goal_{$label}_{$leg}) * (high ge level)
        end
        let target = goal_{$label}_ref * v(b_ref) + goal_{$label}_cm * v(b_cm)
        let driven = goal_{$label}_ref + goal_{$label}_cm + goal_{$label}_ground
        let plate_error = driven * vecmax(tail * abs(plate_{$dut} - target))
        let worst_{$label}_overlap = upper(worst_{$label}_overlap, overlap)
        let worst_{$label}_delay   = upper(worst_{$label}_delay, delay)
        let worst_{$label}_peak    = upper(worst_{$label}_peak, peak)
        let worst_{$label}_wrong   = worst_{$label}_wrong + (wrong gt 0)
        let worst_{$label}_plate   = upper(worst_{$label}_plate, plate_error)
        let measured = measured + 1
      end
      let k = k + 1
    end
  end
  let row = row + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let measured_steps = measured
print measured_steps

let wrong_steps = 0
let missing     = 0
foreach class $classes
  let {$class}_overlap_ns  = worst_{$class}_overlap * 1e9
  let {$class}_delay_ns    = worst_{$class}_delay * 1e9
  let {$class}_peak_v      = worst_{$class}_peak
  let {$class}_wrong_steps = worst_{$class}_wrong
  let {$class}_plate_mv    = worst_{$class}_plate * 1e3
  print {$class}_overlap_ns {$class}_delay_ns {$class}_peak_v {$class}_wrong_steps {$class}_plate_mv
  let wrong_steps = wrong_steps + {$class}_wrong_steps
  let missing     = missing + (worst_{$class}_delay lt 0)
end

* the controller's codes and sampling edges apart from code 11
let overlap_ns = 0
let delay_ns   = 0
let peak_v     = -10
foreach class off_to_cm cm_to_off cm_to_ref ref_to_cm cm_to_gnd gnd_to_cm ref_to_off gnd_to_off
  let overlap_ns = upper(overlap_ns, {$class}_overlap_ns)
  let delay_ns   = upper(delay_ns, {$class}_delay_ns)
  let peak_v     = upper(peak_v, {$class}_peak_v)
end
let both_overlap_ns = 0
let both_delay_ns   = 0
let both_peak_v     = -10
foreach class cm_to_both both_to_cm ref_to_both both_to_ref gnd_to_both both_to_gnd
  let both_overlap_ns = upper(both_overlap_ns, {$class}_overlap_ns)
  let both_delay_ns   = upper(both_delay_ns, {$class}_delay_ns)
  let both_peak_v     = upper(both_peak_v, {$class}_peak_v)
end

foreach dut p0 n0 pl
  foreach pair ref_cm ref_gnd cm_gnd
    let {$dut}_{$pair}_overlap_ns = worst_{$pair}_{$dut} * 1e9
    let {$dut}_{$pair}_peak_v     = peak_{$pair}_{$dut}
    print {$dut}_{$pair}_overlap_ns {$dut}_{$pair}_peak_v
  end
end

* supply current late in the 11 holds of the first pass, entered from 01
* by p0 and from 10 by n0 at 250 ns, and from 00 by both at 500 ns
let hold = (time ge 290n) * (time lt 299n)
let both_from_gnd_supply_ua = -mean(hold * i(vdd_src)) / mean(hold) * 1e6
let hold = (time ge 540n) * (time lt 549n)
let both_from_cm_supply_ua  = -mean(hold * i(vdd_src)) / mean(hold) * 1e6
print both_from_gnd_supply_ua both_from_cm_supply_ua

* known answer, within 1 ps and 1 mV: 0.70, 0.85, 0.40 and 1.35 ns and
* 0.5 and 0.35 V by class, 0.70, 0 and 0.40 ns by pair, one wrong step in
* each class, and check_a's plate 0.6 V from Vref
let check_misses = (abs(worst_check_a_overlap * 1e9 - 0.70) gt 1m) + (abs(worst_check_a_delay * 1e9 - 0.85) gt 1m)
+ + (abs(worst_check_b_overlap * 1e9 - 0.40) gt 1m) + (abs(worst_check_b_delay * 1e9 - 1.35) gt 1m)
+ + (abs(worst_ref_cm_check * 1e9 - 0.70) gt 1m) + (abs(worst_ref_gnd_check * 1e9) gt 1m)
+ + (abs(worst_cm_gnd_check * 1e9 - 0.40) gt 1m)
+ + (abs(worst_check_a_peak - 0.5) gt 1m) + (abs(worst_check_b_peak - 0.35) gt 1m)
+ + (worst_check_a_wrong ne 1) + (worst_check_b_wrong ne 1)
+ + (abs(worst_check_a_plate - 0.6) gt 1m) + (abs(worst_check_b_plate) gt 1m)
print check_misses

* the worst figures only once every step class has been measured
if missing eq 0
  print overlap_ns delay_ns peak_v both_overlap_ns both_delay_ns both_peak_v wrong_steps
else
  echo "driver_overlap: step classes never measured: $&missing"
end
.endc

.end
