comparator_offset
* ==============================================================================
* comparator_offset.sp    comparator offset after autozero, latch delay
* ==============================================================================

.param vdd=1.8 vcm=0.6 fclk=10e6 rcm=200 rref=200 rclk=100
.param vx=0 vneg=-20m decision=2 sampling=1

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* The latch edges rise at 100 ns and every 100 ns after, with sampling over
* in the low half before the first, as compare rises in the converter once
* sampling has ended.

vdda   vdda   0      {vdd}
vddl   vddl   0      {vdd}
vcm    vcmsrc 0      {vcm}
rcm    vcmsrc vcm    {rcm}
vclk   clks   0      pulse(0 {vdd} {1/fclk-0.5n} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk   clks   clk    {rclk}

* ------------------------------------------------------------------------------
* Sampling
* ------------------------------------------------------------------------------
* The first 50 ns sample. autozero ends at 25 ns, through the buffer that
* drives it in the converter, and the top switch opens at 50 ns on edges like
* those of its phase cell. sampling=0 holds both open for the coupling
* measurement.

vzero  zeros  0      pwl(0 {sampling*vdd} {0.25/fclk} {sampling*vdd} {0.25/fclk+0.3n} 0)
rzero  zeros  zero   {rclk}
xbuf   zero   autozero vdda  0      buffer
vtop   tops   0      pwl(0 {sampling*vdd} {0.5/fclk} {sampling*vdd} {0.5/fclk+0.3n} 0)
rtop   tops   smp_top {rclk}
vtopb  topbs  0      pwl(0 {(1-sampling)*vdd} {0.5/fclk} {(1-sampling)*vdd} {0.5/fclk+0.3n} {vdd})
rtopb  topbs  smp_top_b {rclk}
xtop   inp    inn    vcm    smp_top smp_top_b vdda 0 top_switch

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* The residue reaches the top plates through the array, as a bottom-plate step
* 6 ns into a low half. The edges before edge number decision see vneg, and
* that edge sees vx.

vbp    bsp    vcm    pwl(0 0 {0.5/fclk+6n} 0 {0.5/fclk+7n} {vneg/2}
+                        {(decision-0.5)/fclk+6n} {vneg/2} {(decision-0.5)/fclk+7n} {vx/2}) ac 0.5
vbn    bsn    vcm    pwl(0 0 {0.5/fclk+6n} 0 {0.5/fclk+7n} {-vneg/2}
+                        {(decision-0.5)/fclk+6n} {-vneg/2} {(decision-0.5)/fclk+7n} {-vx/2}) ac -0.5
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
* The search keeps its vectors in the const plot, which every run can see.
* A vector must exist there before a run can assign to it.
setplot const
let lsb_v    = 2.34375e-3
let tp       = 100e-9
let decision = 2
let lo       = -15e-3
let hi       = 15e-3
let vlo      = 0
let vhi      = 0
let n        = 0
let nhi      = 0
let nlo      = 0
let coupling = 1
let tedge    = decision*tp
let tread    = (decision + 0.45)*tp
let tstop    = (decision + 0.5)*tp
let tmax     = 0.05e-9

* array coupling, top plate over bottom plate, with the top switch open
alterparam sampling = 0
reset
ac lin 1 1e6 1e6
let const.coupling = mag(v(inp) - v(inn))
setplot const
alterparam decision = $&decision
alterparam sampling = 1
reset

* ------------------------------------------------------------------------------
* Offset search
* ------------------------------------------------------------------------------
* Bisection on the bottom-plate step, each run from the start of sampling. The
* threshold is read at the top plates at the latch edge, so the array coupling
* drops out. The step is held at 50 ps because regeneration takes a few
* hundred ps. At 0.2 ns the decisions near the threshold came out in no
* order, and 20 ps moved the offset of four draws by 0.13 mV at most for twice
* the run time.

while const.n < 12
  setplot const
  let x = (lo + hi)/2
  alterparam vx = $&x
  reset
  tran 0.01n $&tstop 0 $&tmax
  meas tran qv find v(q) at=$&const.tread
  let vdif = v(inp) - v(inn)
  meas tran vt find vdif at=$&const.tedge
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
  echo "offset search never bracketed the threshold within +-15 mV"
end

* ------------------------------------------------------------------------------
* Latch delay and current
* ------------------------------------------------------------------------------
* 0.5 LSB above the threshold, referred to the top plates

let xd = hi + 0.5*lsb_v/coupling
alterparam vx = $&xd
alterparam vneg = -0.02
reset
tran 0.01n $&tstop 0 $&tmax
let vmid = 0.5*v(vddl)[0]
meas tran tclk when v(clk)=vmid rise=$&decision
meas tran tq when v(q)=vmid rise=1 td=$&const.tedge
let latch_delay_ns = (tq - tclk)*1e9
echo "latch_delay_ns = $&latch_delay_ns"
let tfrom = tread - tp
meas tran ilat avg i(vddl) from=$&tfrom to=$&tread
let comparator_current_ua = -ilat*1e6
echo "comparator_current_ua = $&comparator_current_ua"
.endc

.end
