phases: break-before-make gaps of the three sample phases
* ==============================================================================
* phases.sp    sample-phase gaps with the whole core as load
* ==============================================================================

.param vdd=1.8 vref=1.2 vcm=0.6 fclk=10e6 rref=200 rcm=200 rin=5000 rclk=100

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

vdd_src vdd 0 {vdd}
vref_src vref_s 0 {vref}
rref vref_s vref {rref}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm {rcm}
vcol_p col_p 0 {vcm}
vcol_n col_n 0 {vcm}
rin_p col_p vinp {rin}
rin_n col_n vinn {rin}

* sample as the controller's bridge gives it: 0.59 ns ramps through rclk
.param tfall=200n trise=400n
vsample sample_s 0 pwl(0 {vdd} {tfall} {vdd} {tfall+0.59n} 0 {trise} 0 {trise+0.59n} {vdd})
rsample sample_s sample {rclk}

* autozero ends one period before sample and starts again with it
vzero zero_s 0 pwl(0 {vdd} {tfall-1/fclk} {vdd} {tfall-1/fclk+0.59n} 0 {trise} 0 {trise+0.59n} {vdd})
rzero zero_s autozero {rclk}

* every group at Vcm, latch idle
vclk clk 0 0
vcompare compare 0 0
vctrl ctrl 0 0

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.include $ROOT/circuit/sar_adc.spice

xadc vinp vinn vref vcm clk sample autozero compare
+ ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl
+ ctrl ctrl comp vdd 0 sar_adc

vhalf half 0 {vdd/2}
.save v(sample) v(xadc.smp_top) v(xadc.smp) v(xadc.smp_b) v(xadc.smp_drv) v(xadc.baz) v(half)

* ------------------------------------------------------------------------------
* Gaps
* ------------------------------------------------------------------------------
* An input switch is on while either of its gates is. At the end of sampling
* the comparator's autozero must end before the top switch opens, the top
* switch must open before either gate turns its device off, and the
* legs may turn on only once both have. At the start the legs must be off
* before either gate turns its device on.

.control
set num_threads=1
tran 1n 500n

meas tran sample_off when v(sample)=v(half)      fall=1
meas tran zero_off  when v(xadc.baz)=v(half)     fall=1
meas tran top_off   when v(xadc.smp_top)=v(half) fall=1
meas tran n_off     when v(xadc.smp)=v(half)     fall=1
meas tran p_off     when v(xadc.smp_b)=v(half)   rise=1
meas tran legs_on   when v(xadc.smp_drv)=v(half) fall=1
meas tran legs_off  when v(xadc.smp_drv)=v(half) rise=1
meas tran n_on      when v(xadc.smp)=v(half)     rise=1
meas tran p_on      when v(xadc.smp_b)=v(half)   fall=1

let off = vector(2)
let off[0] = n_off
let off[1] = p_off
let on = vector(2)
let on[0] = n_on
let on[1] = p_on
let gaps = vector(3)
let gaps[0] = (vecmin(off) - top_off) * 1e9
let gaps[1] = (legs_on - vecmax(off)) * 1e9
let gaps[2] = (vecmin(on) - legs_off) * 1e9
let top_gap_ns = gaps[0]
let legs_gap_ns = gaps[1]
let start_gap_ns = gaps[2]
let phase_gap_ns = vecmin(gaps)
let zero_gap_ns = (top_off - zero_off) * 1e9
print zero_gap_ns top_gap_ns legs_gap_ns start_gap_ns phase_gap_ns

* the top switch's opening is the sampling instant
let top_open_delay_ns = (top_off - sample_off) * 1e9
print top_open_delay_ns
.endc

.end
