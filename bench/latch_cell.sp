latch_cell: clock-to-q delay of strongarm_latch alone for 0.5 LSB, both signs
* ==============================================================================
* latch_cell.sp    latch delay for 0.5 LSB, drawn cell alone
* ==============================================================================

.param vdd=1.8 vcm=0.6 fclk=10e6 rclk=100
.param rpre=10k dvin=5.8m

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------
* Rising edges cross mid-supply at 100, 200 and 300 ns.

vdd    vdd    0      {vdd}
vclk   clks   0      pulse(0 {vdd} {1/fclk-0.5n} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk   clks   clk    {rclk}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* 0.5 LSB at the preamp input times its gain, through resistors that stand for
* the preamp outputs. The sign is negative for the first and third decisions
* and positive for the second, and changes 65 ns after an edge, in the low
* half, so that q must move at both measured edges.

vinp   inps   0      pwl(0 {vcm-dvin} {1.65/fclk} {vcm-dvin} {1.65/fclk+1n} {vcm+dvin}
+                        {2.65/fclk} {vcm+dvin} {2.65/fclk+1n} {vcm-dvin})
vinn   inns   0      pwl(0 {vcm+dvin} {1.65/fclk} {vcm+dvin} {1.65/fclk+1n} {vcm-dvin}
+                        {2.65/fclk} {vcm-dvin} {2.65/fclk+1n} {vcm+dvin})
rinp   inps   inp    {rpre}
rinn   inns   inn    {rpre}

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

xlat   inp    inn    clk    q      vdd    0      strongarm_latch
cwireq q      0      5f

.control
tran 0.01n 350n 0 0.05n
let vmid = 0.5*v(vdd)[0]

* decisions two (q rises) and three (q falls)
meas tran tclk1 when v(clk)=vmid rise=1
meas tran tclk2 when v(clk)=vmid rise=2
meas tran tclk3 when v(clk)=vmid rise=3
meas tran tq2 when v(q)=vmid rise=1 td=$&tclk2
meas tran tq3 when v(q)=vmid fall=1 td=$&tclk3

* q read 45 ns after each edge, while it is held through the reset half
let tread1 = tclk1 + 45n
let tread2 = tclk2 + 45n
let tread3 = tclk3 + 45n
meas tran q1 find v(q) at=$&tread1
meas tran q2 find v(q) at=$&tread2
meas tran q3 find v(q) at=$&tread3

meas tran ivdd avg i(vdd) from=$&tclk2 to=$&tclk3
let current_ua = -ivdd*1e6
echo "supply current over one period, not held: $&current_ua uA"

let rise_ns = (tq2 - tclk2)*1e9
let fall_ns = (tq3 - tclk3)*1e9
echo "q rises $&rise_ns ns and falls $&fall_ns ns after clk"
if q1 < vmid and q2 > vmid and q3 < vmid
  let delay_ns = rise_ns
  if fall_ns > rise_ns
    let delay_ns = fall_ns
  end
  echo "delay_ns = $&delay_ns"
else
  echo "q resolved to the wrong sign, so no delay is printed"
end
.endc

.end
