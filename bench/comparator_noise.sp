comparator_noise
* ==============================================================================
* comparator_noise.sp    comparator input-referred noise estimate
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the noise is estimated from .noise in three parts, each
* referred to the preamp input (the top plates):
*   preamp  noise at the latch inputs in a conversion, loaded by the latch in
*           reset, integrated from 1 kHz to 10 GHz and divided by the gain
*   stored  noise held on the coupling capacitors when autozero ends, from
*           the preamp and the autozero switches, taken as the noise of
*           v(out) - k v(drain) with autozero on (k is the coupling from the
*           drains to the latch inputs), and divided by the same gain
*   latch   noise of the latch input pair at the start of evaluation, referred
*           to the latch input, over the bandwidth 1/(2 T) of an integrator that
*           runs for T (clk edge to the outputs reaching 0.4 V, from a
*           transient), then divided by the gain
* The three add in power.

.param vdd=1.8 vcm=0.6 fclk=10e6 rcm=200 rref=200 rclk=100
.param vlcm=0.6 zero=0 coupling=1

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vddl   vddl   0      {vdd}
vcm    vcmsrc 0      {vcm}
rcm    vcmsrc vcm    {rcm}
vclk   clks   0      pulse(0 {vdd} {0.5/fclk-0.5n} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk   clks   clk    {rclk}
vzero  autozero 0    {zero}

* ------------------------------------------------------------------------------
* Preamp on its top plates, latch in reset
* ------------------------------------------------------------------------------
* rhold stands for the level that autozero leaves on the latch side, which
* the operating point cannot know. At 1 Tohm its noise above 1 kHz is under
* 2 uV at the input.

vbp    bsp    vcm    dc 0 ac 0.5
vbn    bsn    vcm    dc 0 ac -0.5
rbp    bsp    botp   {rref}
rbn    bsn    botn   {rref}
xcap   inp    botp   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
xcan   inn    botn   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
rdcp   inp    vcm    1g
rdcn   inn    vcm    1g

xpre   inp    inn    outp   outn   autozero vcm  vdda   0      preamp
xlat   outp   outn   0      q      vddl   0      strongarm_latch
cwirep outp   0      10f
cwiren outn   0      10f
rholdp outp   vcm    1t
rholdn outn   vcm    1t

* load replica for the resistor noise check
vrq    rqs    0      dc 0 ac 1
crq    rqs    rq     1p
xrq    rq     0      0      sky130_fd_pr__res_high_po w=0.35 l=130

* stored differential, a probe only
bstore stored 0      v = v(outp) - v(outn) - coupling*(v(xpre.drain_p) - v(xpre.drain_n))

* ------------------------------------------------------------------------------
* Latch front end at the start of evaluation
* ------------------------------------------------------------------------------
* The latch itself with clk high, so its tail is on, and the drains of its
* input pair held at ground where reset left them. The drain currents are
* read as voltages.

vlcm   lcm    0      {vlcm}
vlp    lip    lcm    dc 0 ac 0.5
elin   lin    lcm    lip  lcm  -1
xfr    lip    lin    vddl qfr    vddl   0      strongarm_latch
vsp    xfr.dp 0      0
vsn    xfr.dn 0      0
hsp    odp    0      vsp  1k
hsn    odn    0      vsn  1k

* same inputs on a clocked latch, for the integration time
xlc    lip    lin    clk  qc     vddl   0      strongarm_latch

.control
* results kept in the const plot, created before any run assigns them
setplot const
let vlcm_op  = 0.6
let tint     = 1n
let gpre0    = 1
let kc       = 1
let gm100    = 1
let vpre     = 0
let vstore   = 0
let slat     = 0
let quiet    = 0
let vdd_op   = 1.8

* ------------------------------------------------------------------------------
* Operating point and gains
* ------------------------------------------------------------------------------
* The front end sits at the common mode of the latch inputs. Gains are read
* at 100 kHz, above the corner that the off autozero switches set.

op
let const.vlcm_op = (v(outp) + v(outn))/2
let const.vdd_op = v(vddl)
setplot const
alterparam vlcm = $&vlcm_op
reset

ac dec 10 1e3 1e10
let gpre = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
let gdrain = mag((v(xpre.drain_p) - v(xpre.drain_n))/(v(inp) - v(inn)))
let gfr  = mag(v(odp) - v(odn))/1k
meas ac gp find gpre at=100e3
meas ac gd find gdrain at=100e3
meas ac gf find gfr at=100e6
let const.gpre0 = gp
let const.kc = gp/gd
let const.gm100 = gf

tran 0.01n 100n 0 0.005n
let vmid = 0.5*v(vddl)[0]
meas tran tclk when v(clk)=vmid rise=1
meas tran tout when v(xlc.sp)=0.4 rise=1
let const.tint = tout - tclk

* ------------------------------------------------------------------------------
* Poly resistor noise
* ------------------------------------------------------------------------------
* A replica of the preamp's load on a noiseless capacitor. A resistor model
* whose thermal noise is zero at 1 kHz is counted, and the figure is then
* withheld. The replica stands in for the preamp's own resistors, which an
* extracted netlist renumbers.

noise v(rq) vrq lin 1 1e3 1e3
let const.quiet = 0
if onoise_spectrum <= 0
  let const.quiet = 1
end

* ------------------------------------------------------------------------------
* Preamp and latch noise
* ------------------------------------------------------------------------------

* a swept noise run leaves its spectrum plot and then its integrated plot, a
* one-point run its spectrum alone, and each run ends on the last plot it made,
* which is read here rather than a plot number
noise v(outp,outn) vbp dec 20 1e3 1e10
let const.vpre = onoise_total/gpre0

* white noise of the front end, well above its flicker corner
noise v(odp,odn) vlp lin 1 100e6 100e6
let const.slat = onoise_spectrum/1k/gm100

* ------------------------------------------------------------------------------
* Stored noise
* ------------------------------------------------------------------------------

setplot const
alterparam zero = $&vdd_op
alterparam coupling = $&kc
reset
noise v(stored) vbp dec 20 1e3 1e10
let const.vstore = onoise_total/gpre0

setplot const
let vlat = slat*sqrt(1/(2*tint))/gpre0
let noise_mv        = 1e3*sqrt(vpre^2 + vstore^2 + vlat^2)
let preamp_noise_mv = 1e3*vpre
let stored_noise_mv = 1e3*vstore
let latch_noise_mv  = 1e3*vlat
let tint_ns         = 1e9*tint
echo "quiet_resistors = $&quiet"
echo "coupling = $&kc"
echo "preamp_noise_mv = $&preamp_noise_mv"
echo "stored_noise_mv = $&stored_noise_mv"
echo "latch_noise_mv = $&latch_noise_mv"
echo "integration_ns = $&tint_ns"
if quiet = 0
  echo "noise_mv = $&noise_mv"
else
  echo "a poly resistor made no noise"
end
.endc

.end
