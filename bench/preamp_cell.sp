preamp_cell
* ==============================================================================
* preamp_cell.sp    preamp gain at the latch inputs, drawn cell
* ==============================================================================

.param vdd=1.8 vcm=0.6 rcm=200 rref=200

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vdda   vdda   0      {vdd-0.025}
vcm    vcmsrc 0      {vcm}
rcm    vcmsrc vcm    {rcm}
vaz    az     0      0

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* Each input is a top plate of about 257 units, driven through the
* reference impedance. 1 Gohm only sets the DC level.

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
* clat is the latch's input in reset, 4.6, 5.5 and 4.4 fF at tt, ss and ff
* from an AC run of circuit/strongarm_latch.spice alone, rounded up. cwire
* is the estimated routing to it. autozero is low, as in a conversion, and
* 1 Tohm to vcm stands for the level that it leaves on the floating outputs.

xdut   inp    inn    outp   outn   az     vcm    vdda   0      preamp
clatp  outp   0      6f
clatn  outn   0      6f
cwirep outp   0      10f
cwiren outn   0      10f
rholdp outp   vcm    1t
rholdn outn   vcm    1t

.control
op
ac dec 40 1e3 1e10
let gain = mag((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac g0 find gain at=100e3
let gain_db = 20*log10(g0)
echo "gain_db = $&gain_db"
.endc

.end
