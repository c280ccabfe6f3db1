comparator_noise
* ==============================================================================
* comparator_noise.sp    comparator input-referred noise estimate
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise is estimated from .noise in two parts, both referred
* to the preamp input (the top plates):
*   preamp  output noise of the preamp, loaded by the latch in reset,
*           integrated from 1 kHz to 10 GHz and divided by its gain
*   latch   noise of the latch input pair at the start of evaluation, referred
*           to the latch input, over the bandwidth 1/(2 T) of an integrator that
*           runs for T (clk edge to the outputs reaching 0.4 V, from a
*           transient), then divided by the preamp gain
* The two add in power.

.param vdd=1.8 vcm=0.6 fclk=10e6 rcm=200 rref=200 rclk=100
.param vlcm=0.65

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vddl   vddl   0      {vdd}
vcm    vcmsrc 0      {vcm}
rcm    vcmsrc vcm    {rcm}
vclk   clks   0      pulse(0 {vdd} {0.5/fclk-0.5n} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk   clks   clk    {rclk}

* ------------------------------------------------------------------------------
* Preamp on its top plates, latch in reset
* ------------------------------------------------------------------------------

vbp    bsp    vcm    dc 0 ac 0.5
vbn    bsn    vcm    dc 0 ac -0.5
rbp    bsp    botp   {rref}
rbn    bsn    botn   {rref}
xcap   inp    botp   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
xcan   inn    botn   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
rdcp   inp    vcm    1g
rdcn   inn    vcm    1g

xpre   inp    inn    outp   outn   vdda   0      preamp
xlat   outp   outn   0      q      vddl   0      strongarm_latch
cwirep outp   0      10f
cwiren outn   0      10f

* ------------------------------------------------------------------------------
* Latch front end at the start of evaluation
* ------------------------------------------------------------------------------
* Tail and input pair exactly as in strongarm_latch, tail on, drains held at
* ground where reset left them. The drain currents are read as voltages.

.subckt latch_front inp inn dp dn vdd
xmt    tl   0    vdd  vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1    dp   inp  tl   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2    dn   inn  tl   vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+      ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends latch_front

vlcm   lcm    0      {vlcm}
vlp    lip    lcm    dc 0 ac 0.5
elin   lin    lcm    lip  lcm  -1
xfr    lip    lin    dp   dn   vddl   latch_front
vsp    dp     0      0
vsn    dn     0      0
hsp    odp    0      vsp  1k
hsn    odn    0      vsn  1k

* same inputs on a clocked latch, for the integration time
xlc    lip    lin    clk  qc     vddl   0      strongarm_latch

.control
* results kept in the const plot, created before any run assigns them
setplot const
let vlcm_op = 0.65
let tint    = 1n
let gpre0   = 1
let gm100   = 1
let vpre    = 0
let slat    = 0
let quiet   = 0

* ------------------------------------------------------------------------------
* Operating point and gains
* ------------------------------------------------------------------------------
* The front end sits at the output common mode of the preamp.

op
let const.vlcm_op = (v(outp) + v(outn))/2
setplot const
alterparam vlcm = $&vlcm_op
reset

ac dec 10 1e3 1e10
let gpre = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let gfr  = mag(v(odp) - v(odn))/1k
meas ac gp find gpre at=1e3
meas ac gf find gfr at=100e6
let const.gpre0 = gp
let const.gm100 = gf

tran 0.01n 100n 0 0.005n
let vmid = 0.5*v(vddl)[0]
meas tran tclk when v(clk)=vmid rise=1
meas tran tout when v(xlc.sp)=0.4 rise=1
let const.tint = tout - tclk

* ------------------------------------------------------------------------------
* Poly resistor noise
* ------------------------------------------------------------------------------
* Single-ended, so that the bias resistors show up. A resistor whose thermal
* noise is zero at 1 kHz is counted, and the figure is then withheld.

noise v(outp) vbp dec 20 1e3 1e10 1
setplot noise1
let const.quiet = 0
if onoise_r.xpre.xrlp.rbody_thermal[0] <= 0
  let const.quiet = const.quiet + 1
end
if onoise_r.xpre.xrln.rbody_thermal[0] <= 0
  let const.quiet = const.quiet + 1
end
if onoise_r.xpre.xrb1.rbody_thermal[0] <= 0
  let const.quiet = const.quiet + 1
end
if onoise_r.xpre.xrb2.rbody_thermal[0] <= 0
  let const.quiet = const.quiet + 1
end
if onoise_r.xpre.xrb3.rbody_thermal[0] <= 0
  let const.quiet = const.quiet + 1
end
if onoise_r.xpre.xrb4.rbody_thermal[0] <= 0
  let const.quiet = const.quiet + 1
end

* ------------------------------------------------------------------------------
* Preamp and latch noise
* ------------------------------------------------------------------------------

* each noise run leaves a spectrum plot and an integrated plot, noise1 to noise6
noise v(outp,outn) vbp dec 20 1e3 1e10
setplot noise4
let const.vpre = onoise_total/gpre0

* white noise of the front end, well above its flicker corner
noise v(odp,odn) vlp lin 1 100e6 100e6
setplot noise5
let const.slat = onoise_spectrum/1k/gm100
setplot const
let vlat = slat*sqrt(1/(2*tint))/gpre0

let noise_mv        = 1e3*sqrt(vpre^2 + vlat^2)
let preamp_noise_mv = 1e3*vpre
let latch_noise_mv  = 1e3*vlat
let tint_ns         = 1e9*tint
echo "quiet_resistors = $&quiet"
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "latch_noise_mv = $&latch_noise_mv"
echo "integration_ns = $&tint_ns"
if quiet = 0
  echo "noise_mv = $&noise_mv"
else
  echo "a poly resistor made no noise"
end
.endc

.end
