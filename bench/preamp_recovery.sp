preamp_recovery
* ==============================================================================
* preamp_recovery.sp    preamp overload recovery with the latch clocked
* ==============================================================================

.param vdd=1.8 vcm=0.6 fclk=10e6 rcm=200 rref=200 rclk=100
.param vov=0.59 vres=8.2m

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

vdda   vdda   0      {vdd}
vddl   vddl   0      {vdd}
vcm    vcmsrc 0      {vcm}
rcm    vcmsrc vcm    {rcm}
vclk   clks   0      pulse(0 {vdd} {0.5/fclk-0.5n} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk   clks   clk    {rclk}

* autozero ends before the first step, with the inputs at rest
vzero  zeros  0      pwl(0 {vdd} 3n {vdd} 3.3n 0)
rzero  zeros  autozero {rclk}

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* Bottom-plate steps 6 ns into a low half, 1 ns edges. Periods 0 to 3 hold
* +vov, period 4 steps to -vres and holds it to period 9. Periods 10 to 13
* hold -vov, period 14 steps to +vres. vov and vres are set in the control
* section so that the top plates see 252.5 and 3.5 LSB.

.param tp={1/fclk}
vbp    bsp    vcm    pwl(0 0 6n 0 7n {vov/2}
+                        {4*tp+6n}  {vov/2}  {4*tp+7n}  {-vres/2}
+                        {10*tp+6n} {-vres/2} {10*tp+7n} {-vov/2}
+                        {14*tp+6n} {-vov/2} {14*tp+7n} {vres/2}) ac 0.5
vbn    bsn    vcm    pwl(0 0 6n 0 7n {-vov/2}
+                        {4*tp+6n}  {-vov/2} {4*tp+7n}  {vres/2}
+                        {10*tp+6n} {vres/2} {10*tp+7n} {vov/2}
+                        {14*tp+6n} {vov/2}  {14*tp+7n} {-vres/2}) ac -0.5
rbp    bsp    botp   {rref}
rbn    bsn    botn   {rref}
xcap   inp    botp   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
xcan   inn    botn   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
rdcp   inp    vcm    1g
rdcn   inn    vcm    1g

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xpre   inp    inn    outp   outn   autozero vcm  vdda   0      preamp
xlat   outp   outn   clk    q      vddl   0      strongarm_latch
cwirep outp   0      10f
cwiren outn   0      10f
cwireq q      0      5f

.control
setplot const
let lsb_v    = 2.34375e-3
let coupling = 1

* array coupling, top plate over bottom plate
ac lin 1 1e6 1e6
let const.coupling = mag(v(inp) - v(inn))

setplot const
let ov  = 252.5*lsb_v/coupling
let res = 3.5*lsb_v/coupling
alterparam vov = $&ov
alterparam vres = $&res
reset
tran 0.1n 2u 0 0.2n

* ------------------------------------------------------------------------------
* Recovery at the latch edge against the settled output
* ------------------------------------------------------------------------------
* Edges 44 ns after each step, settled values five periods later at the same
* phase of the clock, so kickback is alike in both.

let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran voe1 find vo at=450n
meas tran vos1 find vo at=950n
meas tran vis1 find vi at=950n
meas tran voe2 find vo at=1450n
meas tran vos2 find vo at=1950n
meas tran vis2 find vi at=1950n
let gain1 = vos1/vis1
let gain2 = vos2/vis2
let err1  = abs((voe1 - vos1)/gain1/lsb_v)
let err2  = abs((voe2 - vos2)/gain2/lsb_v)
let recovery_error_lsb = (err1 + err2 + abs(err1 - err2))/2
let residue1_lsb = vis1/lsb_v
let residue2_lsb = vis2/lsb_v
echo "residue1_lsb = $&residue1_lsb"
echo "residue2_lsb = $&residue2_lsb"
echo "settled_gain = $&gain1"
echo "recovery_error_lsb = $&recovery_error_lsb"
.endc

.end
