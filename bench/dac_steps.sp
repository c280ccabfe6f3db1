dac_steps: every group step and both LSB-down steps of the array
* ==============================================================================
* dac_steps.sp    group and LSB-down steps through the control buffers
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
vclk_src clk_s 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_s clk {rclk}

* Vd = -170 LSB, so that the fixed sequence below takes the residual to zero
* as a conversion would: 170, -86, 42, -22, 10, -6, 2, -2, 0, -1, 0 LSB.
.param vd={-170*2*vref/1024}
vcol_p col_p 0 {vcm+vd/2}
vcol_n col_n 0 {vcm-vd/2}
rin_p col_p vinp {rin}
rin_n col_n vinn {rin}

* ------------------------------------------------------------------------------
* Control sequence
* ------------------------------------------------------------------------------
* Sampling ends after six periods, and autozero one period earlier. One
* period later group 7 goes down on the P side, then groups 6 to 0 alternate,
* then the P-side and the N-side LSB-down units switch, one edge at each
* falling clock edge. The comparator is idle: compare stays low.

.param tp={1/fclk} ts={6/fclk} te=1n
vsample sample 0 pwl(0 {vdd} {ts} {vdd} {ts+te} 0)
vautozero autozero 0 pwl(0 {vdd} {ts-tp} {vdd} {ts-tp+te} 0)
vcompare compare 0 0
vdn7 dn7 0 pwl(0 0 {ts+1*tp} 0 {ts+1*tp+te} {vdd})
vup6 up6 0 pwl(0 0 {ts+2*tp} 0 {ts+2*tp+te} {vdd})
vdn5 dn5 0 pwl(0 0 {ts+3*tp} 0 {ts+3*tp+te} {vdd})
vup4 up4 0 pwl(0 0 {ts+4*tp} 0 {ts+4*tp+te} {vdd})
vdn3 dn3 0 pwl(0 0 {ts+5*tp} 0 {ts+5*tp+te} {vdd})
vup2 up2 0 pwl(0 0 {ts+6*tp} 0 {ts+6*tp+te} {vdd})
vdn1 dn1 0 pwl(0 0 {ts+7*tp} 0 {ts+7*tp+te} {vdd})
vup0 up0 0 pwl(0 0 {ts+8*tp} 0 {ts+8*tp+te} {vdd})
vlsbp lsbp 0 pwl(0 0 {ts+9*tp} 0 {ts+9*tp+te} {vdd})
vlsbn lsbn 0 pwl(0 0 {ts+10*tp} 0 {ts+10*tp+te} {vdd})
vup7 up7 0 0
vdn6 dn6 0 0
vup5 up5 0 0
vdn4 dn4 0 0
vup3 up3 0 0
vdn2 dn2 0 0
vup1 up1 0 0
vdn0 dn0 0 0

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

.include $ROOT/circuit/sar_adc.spice

xadc vinp vinn vref vcm clk sample autozero compare
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ lsbp lsbn comp vdd 0 sar_adc

.tran 2n {ts+11*tp+10n}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(xadc.top_p) v(xadc.top_n)
run
wrdata dac_steps.dat v(sample) v(xadc.top_p) v(xadc.top_n)
.endc
.end
