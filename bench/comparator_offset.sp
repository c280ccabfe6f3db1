comparator_offset
* ==============================================================================
* comparator_offset.sp    comparator offset, latch delay and latch current
* ==============================================================================

.param vdd=1.8 vcm=0.6 fclk=10e6 rcm=200 rref=200 rclk=100
.param vx=0 vneg=-20m

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* Each period starts with its low half; the latch evaluates in the high half.

vdda   vdda   0      {vdd}
vddl   vddl   0      {vdd}
vcm    vcmsrc 0      {vcm}
rcm    vcmsrc vcm    {rcm}
vclk   clks   0      pulse(0 {vdd} {0.5/fclk-0.5n} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk   clks   clk    {rclk}

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* The residue reaches the top plates through the array, as a bottom-plate step
* 6 ns into the low half. Period 0 decides low, period 1 sees vx and period 2
* decides low again.

vbp    bsp    vcm    pwl(0 0 5n 0 6n {vneg/2} {1/fclk+6n} {vneg/2} {1/fclk+7n} {vx/2}
+                        {2/fclk+6n} {vx/2} {2/fclk+7n} {vneg/2}) ac 0.5
vbn    bsn    vcm    pwl(0 0 5n 0 6n {-vneg/2} {1/fclk+6n} {-vneg/2} {1/fclk+7n} {-vx/2}
+                        {2/fclk+6n} {-vx/2} {2/fclk+7n} {-vneg/2}) ac -0.5
rbp    bsp    botp   {rref}
rbn    bsn    botn   {rref}
xcap   inp    botp   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
xcan   inn    botn   sky130_fd_pr__cap_mim_m3_1 w=32.06 l=32.06
rdcp   inp    vcm    1g
rdcn   inn    vcm    1g

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------

xpre   inp    inn    outp   outn   vdda   0      preamp
xlat   outp   outn   clk    q      vddl   0      strongarm_latch
cwirep outp   0      10f
cwiren outn   0      10f
cwireq q      0      5f

.control
* The search keeps its vectors in the const plot, which every run can see.
* A vector must exist there before a run can assign to it.
setplot const
let lsb_v  = 2.34375e-3
let lo     = -30e-3
let hi     = 30e-3
let vlo    = 0
let vhi    = 0
let n      = 0
let nhi    = 0
let nlo    = 0
let coupling = 1

* array coupling, top plate over bottom plate
ac lin 1 1e6 1e6
let const.coupling = mag(v(inp) - v(inn))

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Bisection on the bottom-plate step. The threshold is read at the top plates
* at the latch edge, so the array coupling drops out. The step is held at
* 20 ps because regeneration takes a few hundred ps, and at 0.2 ns the
* decisions near the threshold came out in no order.

while const.n < 14
  setplot const
  let x = (lo + hi)/2
  alterparam vx = $&x
  reset
  tran 0.01n 200n 0 0.02n
  meas tran qv find v(q) at=195n
  let vdif = v(inp) - v(inn)
  meas tran vt find vdif at=150n
  if qv > 0.5*v(vddl)[0]
    let const.hi = const.x
    let const.vhi = vt
    let const.nhi = const.nhi + 1
  else
    let const.lo = const.x
    let const.vlo = vt
    let const.nlo = const.nlo + 1
  end
  let const.n = const.n + 1
end
* An offset outside the search range leaves one side never decided, and
* then no figure is printed.
setplot const
if nhi > 0 and nlo > 0
  let offset_mv = 1e3*(vlo + vhi)/2
  echo "offset_mv = $&offset_mv"
else
  echo "offset search never bracketed the threshold within +-30 mV"
end

* ------------------------------------------------------------------------------
* Latch delay and current
* ------------------------------------------------------------------------------
* 0.5 LSB above the threshold, referred to the top plates

let xd = hi + 0.5*lsb_v/coupling
alterparam vx = $&xd
reset
tran 0.01n 300n 0 0.02n
let vmid = 0.5*v(vddl)[0]
meas tran tclk when v(clk)=vmid rise=2
meas tran tq when v(q)=vmid rise=1 td=140n
let latch_delay_ns = (tq - tclk)*1e9
echo "latch_delay_ns = $&latch_delay_ns"
meas tran ilat avg i(vddl) from=100n to=300n
let comparator_current_ua = -ilat*1e6
echo "comparator_current_ua = $&comparator_current_ua"
.endc

.end
