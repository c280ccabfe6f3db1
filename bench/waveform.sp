waveform: one conversion of level 571 for the datasheet
* ==============================================================================
* waveform.sp    top plates and controls through one conversion
* ==============================================================================

.param vdd=1.8 vref=1.2 vcm=0.6 fclk=10e6 rref=200 rcm=200 rin=5000 rclk=100

* ------------------------------------------------------------------------------
* Level
* ------------------------------------------------------------------------------
* Conversion 0 takes the centre of 512, conversion 1 the centre of 571.

.param lsb={2*vref/1024}
.param vd0={(512-511.5)*lsb} vd1={(571-511.5)*lsb}
.param tconv={16/fclk} tset={7/fclk} tedge=10n

vcol_p col_p 0 pwl(0 {vcm+vd0/2} {tset} {vcm+vd0/2} {tset+tedge} {vcm+vd1/2})
vcol_n col_n 0 pwl(0 {vcm-vd0/2} {tset} {vcm-vd0/2} {tset+tedge} {vcm-vd1/2})

vdd_src vdd 0 {vdd}

.include $ROOT/circuit/sar_adc.spice
.include $ROOT/bench/converter.inc

vlsb lsb 0 {lsb}
vhalf half 0 {vdd/2}
bresidue residue 0 v = v(xadc.top_p) - v(xadc.top_n)

.tran 1n {3*tconv}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(sample) v(comp) v(xadc.top_p) v(xadc.top_n) v(valid) i(vref_src) v(lsb) v(half) v(residue)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run
wrdata waveform.dat v(clk) v(sample) v(comp) v(xadc.top_p) v(xadc.top_n) v(valid) i(vref_src)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

* residue 1 ns before the last decision of conversion 1 (32nd rising edge)
meas tran lsb_v find v(lsb) at=10n
meas tran last_edge when v(clk)=v(half) rise=32
let read_at = last_edge - 1e-9
meas tran residue find v(residue) at=$&read_at
let residue_lsb = residue / lsb_v
print residue_lsb
.endc
.end
