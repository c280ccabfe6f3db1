preamp_ac
* ==============================================================================
* preamp_ac.sp    preamp gain, bandwidth and headroom, loaded by the latch
* ==============================================================================

.param vdd=1.8 vcm=0.6 rcm=200 rref=200

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The preamp runs at the ripple trough, 25 mV below the corner supply.

vdda   vdda   0      {vdd-0.025}
vddl   vddl   0      {vdd-0.025}
vcm    vcmsrc 0      {vcm}
rcm    vcmsrc vcm    {rcm}

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* Each input is a top plate of about 257 units. The test signal drives the
* bottom plates through the reference impedance; 1 Gohm only sets the DC level.

vbp    bsp    vcm    dc 0 ac 0.5
vbn    bsn    vcm    dc 0 ac -0.5
rbp    bsp    botp   {rref}
rbn    bsn    botn   {rref}
xcap   inp    botp   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
xcan   inn    botn   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
rdcp   inp    vcm    1g
rdcn   inn    vcm    1g

* ------------------------------------------------------------------------------
* Preamp and its load
* ------------------------------------------------------------------------------
* The latch is held in reset; cwire is the estimated routing to its inputs.
* vsp and vsn carry the input currents for the input capacitance. autozero
* is low, as in a conversion. rhold stands for the level that autozero leaves
* on the latch side, which the operating point cannot know.

vsp    inp    inpd   0
vsn    inn    innd   0
xdut   inpd   innd   outp   outn   0      vcm    vdda   0      preamp
xlat   outp   outn   0      q      vddl   0      strongarm_latch
cwirep outp   0      10f
cwiren outn   0      10f
rholdp outp   vcm    1t
rholdn outn   vcm    1t

* ------------------------------------------------------------------------------
* Tail replica
* ------------------------------------------------------------------------------
* The tail's own size at the tail's gate and drain voltages, on a supply of
* its own, read for its saturation voltage. An extracted netlist renumbers
* the preamp's devices, so the tail itself cannot be probed.

vrep   vrep   0      {vdd-0.025}
erg    rg     0      xdut.bias 0 1
erd    rd     0      xdut.tail 0 1
xrep   rd     rg     vrep   vrep   sky130_fd_pr__pfet_01v8_lvt w=120 l=4 nf=24
+      ad=17.4  as=18.85 pd=126.96 ps=137.54

.control
op
let vsd    = v(vdda) - v(xdut.tail)
let vdsat  = abs(@m.xrep.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = vsd - vdsat
let vdcm   = (v(xdut.drain_p) + v(xdut.drain_n))/2
echo "tail_margin_v = $&margin"
echo "drain_cm_v = $&vdcm"

* gain at the latch inputs, read at 100 kHz, above the corner that the off
* autozero switches set
ac dec 40 1e3 1e10
let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac g0 find gain at=100e3
let g3 = g0/sqrt(2)
meas ac f3 when gain=g3 fall=1
let gain_db = 20*log10(g0)
let bandwidth_mhz = f3/1e6
echo "gain_db = $&gain_db"
echo "bandwidth_mhz = $&bandwidth_mhz"

* input capacitance, each input under the differential drive, Miller included
let cin = imag(i(vsp)/v(inp))/(2*pi*frequency)
meas ac cinp find cin at=1e6
let input_cap_ff = cinp*1e15
echo "input_cap_ff = $&input_cap_ff"

* idle current from a transient, in case the operating point fell back to one
tran 1n 300n
meas tran ipre avg i(vdda) from=100n to=300n
let preamp_current_ua = -ipre*1e6
echo "preamp_current_ua = $&preamp_current_ua"
.endc

.end
