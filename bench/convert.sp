convert: eight differential levels through the whole converter
* ==============================================================================
* convert.sp    eight levels, codes, Vref energy and supply current
* ==============================================================================

.param vdd=1.8 vref=1.2 vcm=0.6 fclk=10e6 rref=200 rcm=200 rin=5000 rclk=100

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
* Code centres, Vd = (c - 511.5) LSB. Conversion 0 takes the centre of 512 to
* start; conversions 1 to 8 take the levels. Each level is set in the bit
* periods of the conversion before it, while the input switches are open.

.param lsb={2*vref/1024}
.param vd0={(512-511.5)*lsb}
.param vd1={(24-511.5)*lsb}  vd2={(150-511.5)*lsb} vd3={(301-511.5)*lsb} vd4={(452-511.5)*lsb}
.param vd5={(571-511.5)*lsb} vd6={(722-511.5)*lsb} vd7={(873-511.5)*lsb} vd8={(999-511.5)*lsb}
.param tconv={16/fclk} tset={7/fclk} tedge=10n

vcol_p col_p 0 pwl(0 {vcm+vd0/2}
+ {tset} {vcm+vd0/2} {tset+tedge} {vcm+vd1/2}
+ {tset+1*tconv} {vcm+vd1/2} {tset+1*tconv+tedge} {vcm+vd2/2}
+ {tset+2*tconv} {vcm+vd2/2} {tset+2*tconv+tedge} {vcm+vd3/2}
+ {tset+3*tconv} {vcm+vd3/2} {tset+3*tconv+tedge} {vcm+vd4/2}
+ {tset+4*tconv} {vcm+vd4/2} {tset+4*tconv+tedge} {vcm+vd5/2}
+ {tset+5*tconv} {vcm+vd5/2} {tset+5*tconv+tedge} {vcm+vd6/2}
+ {tset+6*tconv} {vcm+vd6/2} {tset+6*tconv+tedge} {vcm+vd7/2}
+ {tset+7*tconv} {vcm+vd7/2} {tset+7*tconv+tedge} {vcm+vd8/2})
vcol_n col_n 0 pwl(0 {vcm-vd0/2}
+ {tset} {vcm-vd0/2} {tset+tedge} {vcm-vd1/2}
+ {tset+1*tconv} {vcm-vd1/2} {tset+1*tconv+tedge} {vcm-vd2/2}
+ {tset+2*tconv} {vcm-vd2/2} {tset+2*tconv+tedge} {vcm-vd3/2}
+ {tset+3*tconv} {vcm-vd3/2} {tset+3*tconv+tedge} {vcm-vd4/2}
+ {tset+4*tconv} {vcm-vd4/2} {tset+4*tconv+tedge} {vcm-vd5/2}
+ {tset+5*tconv} {vcm-vd5/2} {tset+5*tconv+tedge} {vcm-vd6/2}
+ {tset+6*tconv} {vcm-vd6/2} {tset+6*tconv+tedge} {vcm-vd7/2}
+ {tset+7*tconv} {vcm-vd7/2} {tset+7*tconv+tedge} {vcm-vd8/2})

vdd_src vdd 0 {vdd}

.include $ROOT/circuit/sar_adc.spice
.include $ROOT/bench/converter.inc

* nine conversions, and the last one's window and code. The step is left to
* the error control up to 10 ns, not the 2 ns that the print step sets by
* default: the same codes and energy, in 10 to 19 % less time (design notes,
* entry 41).
.tran 2n {10*tconv-5/fclk} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) i(vdd_src) i(vref_src) i(vcm_src) i(vcol_p) i(vcol_n)
run
wrdata convert.dat v(sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) i(vdd_src) i(vref_src) i(vcm_src)
+ i(vcol_p) i(vcol_n)
.endc
.end
