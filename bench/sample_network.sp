sample_network: resistance and capacitance of the P-side sampling network against input level
* ==============================================================================
* sample_network.sp    sampling-network resistance and capacitance by level
* ==============================================================================

.param vdd=1.8 vref=1.2 vcm=0.6 fclk=10e6 rref=200 rcm=200 rin=5000 rclk=100

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* at the trough of a 50 mVpp supply ripple
vdd_src  vdd      0 {vdd - 0.025}
vref_src vref_s   0 {vref}
rref     vref_s   vref {rref}
vcm_src  vcm_s    0 {vcm}
rcm      vcm_s    vcm {rcm}

* ------------------------------------------------------------------------------
* Column buffers
* ------------------------------------------------------------------------------
* The N side sits at the mirror level and takes the opposite ac drive, so
* that the top plates carry the differential current as they do in
* operation. The admittance is read at vinp behind rin.
vcol_p col_p 0 dc {vcm} ac 1
vcol_n col_n 0 dc {vcm} ac 1 180
rin_p  col_p vinp {rin}
rin_n  col_n vinn {rin}

* ------------------------------------------------------------------------------
* Core, held in its sample phase
* ------------------------------------------------------------------------------
* sample and autozero high, every group at Vcm, latch clock low, so the
* input switches are on and every driver has its legs off.
vsample  sample_s 0 {vdd - 0.025}
rsample  sample_s sample {rclk}
vzero    zero_s   0 {vdd - 0.025}
rzero    zero_s   autozero {rclk}
vclk     clk      0 0
vcompare compare  0 0
vctrl    ctrl     0 0

.include $ROOT/circuit/sar_adc.spice

xadc vinp vinn vref vcm clk sample autozero compare
+ ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl
+ ctrl ctrl comp vdd 0 sar_adc

* ------------------------------------------------------------------------------
* Held charge
* ------------------------------------------------------------------------------
* Charge on the P side's units over its 256 units, in volts: what the top
* switch freezes. Its lag behind vinp is the plates' own delay.
btrack track 0 v = (128*v(xadc.p7) + 64*v(xadc.p6) + 32*v(xadc.p5) + 16*v(xadc.p4)
+ + 8*v(xadc.p3) + 4*v(xadc.p2) + 2*v(xadc.p1) + v(xadc.p0) + v(xadc.pl)) / 256 - v(xadc.top_p)

* ------------------------------------------------------------------------------
* On-resistance probe, nine switches closed as in operation
* ------------------------------------------------------------------------------
* The far ends sit 1 mV above the input, so the current through vprobe
* gives the resistance of all nine switches in parallel.
vlevel probe_in  0        dc 0.6
vprobe probe_out probe_in dc 1m
xs7 probe_in probe_out vdd 0 vdd 0 sample_switch units=128
xs6 probe_in probe_out vdd 0 vdd 0 sample_switch units=64
xs5 probe_in probe_out vdd 0 vdd 0 sample_switch units=32
xs4 probe_in probe_out vdd 0 vdd 0 sample_switch units=16
xs3 probe_in probe_out vdd 0 vdd 0 sample_switch units=8
xs2 probe_in probe_out vdd 0 vdd 0 sample_switch units=4
xs1 probe_in probe_out vdd 0 vdd 0 sample_switch units=2
xs0 probe_in probe_out vdd 0 vdd 0 sample_switch units=1
xsl probe_in probe_out vdd 0 vdd 0 sample_switch units=1

* ------------------------------------------------------------------------------
* Curves
* ------------------------------------------------------------------------------
* At each level, at 1 MHz: cap is imag(Y) / omega, where Y is the P side's
* admittance at vinp, and delay is the held charge's lag behind vinp, the
* time constant of a single pole H = 1 / (1 + j omega delay), from the
* imaginary part of 1 / H. Where the plates no longer follow (less than half
* of H in phase, as with a switch cut off) the other side's coupling sets
* the phase, so the time constant is taken from the loss of the pole
* instead, which stays positive. path is delay / cap, the resistance that
* puts that lag in series with rin. It takes in the top switch and the
* wiring as well as the input switches, whose on-resistance alone is ron.

.control
set num_threads=1
set wr_singlescale

* levels, 20 mV apart
setplot new
set curves = $curplot
let points = 61
let step = 1.2 / (points - 1)
let level = vector(points) * step
let ron = vector(points)
let cap = vector(points)
let delay = vector(points)

dc vlevel 0 1.2 $&step
set dcplot = $curplot
setplot $curves
let ron = abs(1m / {$dcplot}.i(vprobe))

op
set opplot = $curplot
setplot $curves
let middle = {$opplot}.v(vcm_s)

let index = 0
while index < points
  let level_p = level[index]
  let level_n = 2 * middle - level_p
  alter vcol_p dc = $&level_p
  alter vcol_n dc = $&level_n
  ac lin 1 1meg 1meg
  let admittance = -i(vcol_p) / v(vinp)
  let transfer = v(track) / v(vinp)
  let cap_now = real(imag(admittance)) / (2 * pi * 1meg)
  let in_phase = real(transfer)
  if in_phase > 0.5
    let delay_now = real(imag(1 / transfer)) / (2 * pi * 1meg)
  else
    let delay_now = sqrt(1 / mag(transfer)^2 - 1) / (2 * pi * 1meg)
  end
  set acplot = $curplot
  setplot $curves
  let cap[index] = {$acplot}.cap_now
  let delay[index] = {$acplot}.delay_now
  destroy $acplot
  let index = index + 1
end
setscale level
let path = delay / cap

let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let path_max_ohm = vecmax(path)
let path_min_ohm = vecmin(path)
let cap_max_pf = vecmax(cap) * 1e12
let cap_min_pf = vecmin(cap) * 1e12
let delay_max_ns = vecmax(delay) * 1e9
print ron_max_ohm ron_min_ohm path_max_ohm path_min_ohm cap_max_pf cap_min_pf delay_max_ns
.endc

.end
