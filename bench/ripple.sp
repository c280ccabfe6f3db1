ripple: mid-scale conversions with ripple on the supply
* ==============================================================================
* ripple.sp    code spread at mid-scale under supply ripple
* ==============================================================================

.param vdd=1.8 vref=1.2 vcm=0.6 fclk=10e6 rref=200 rcm=200 rin=5000 rclk=100
.param ripple_vpp=0.05 ripple_hz=1.1e6

* centre of code 512 on every conversion
.param lsb={2*vref/1024} vd={(512-511.5)*lsb} tconv={16/fclk}
vcol_p col_p 0 {vcm+vd/2}
vcol_n col_n 0 {vcm-vd/2}

* The ripple is not locked to the clock, so the eight conversions meet it at
* different phases.
vdd_src vdd 0 sin({vdd} {ripple_vpp/2} {ripple_hz})

.include $ROOT/circuit/sar_adc.spice
.include $ROOT/bench/converter.inc

.tran 2n {10*tconv-5/fclk}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9)
run
wrdata ripple.dat v(sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
