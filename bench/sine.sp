sine: differential sine through the whole converter
* ==============================================================================
* sine.sp    differential sine through the whole converter
* ==============================================================================

.param vdd=1.8 vref=1.2 vcm=0.6 fclk=10e6 rref=200 rcm=200 rin=5000 rclk=100

* ------------------------------------------------------------------------------
* Column buffers
* ------------------------------------------------------------------------------
* vd = amplitude sin(2 pi fin t + phase), the phase in degrees (phase_deg),
* 10 mV inside full scale. The defaults are the short record: 7/16 of the
* sample rate over eight conversions after the first, which is not used,
* and a rising zero crossing at the clock edge that ends the first kept
* sampling, (16 + 6) / fclk.

.param amplitude=1.19 conversions=8
.param fin={7/16*fclk/16} phase_deg={-360*fin*22/fclk}
.param tconv={16/fclk}

vcol_p col_p 0 sin({vcm} {amplitude/2} {fin} 0 0 {phase_deg})
vcol_n col_n 0 sin({vcm} {-amplitude/2} {fin} 0 0 {phase_deg})

vdd_src vdd 0 {vdd}

.include $ROOT/circuit/sar_adc.spice
.include $ROOT/bench/converter.inc

* ------------------------------------------------------------------------------
* Tracked charge
* ------------------------------------------------------------------------------
* Differential charge on the two sides' units over one side's 256 units, in
* volts: what the top switch freezes as it opens.

btrack track 0 v = (128*(v(xadc.p7)-v(xadc.n7)) + 64*(v(xadc.p6)-v(xadc.n6))
+ + 32*(v(xadc.p5)-v(xadc.n5)) + 16*(v(xadc.p4)-v(xadc.n4)) + 8*(v(xadc.p3)-v(xadc.n3))
+ + 4*(v(xadc.p2)-v(xadc.n2)) + 2*(v(xadc.p1)-v(xadc.n1)) + (v(xadc.p0)-v(xadc.n0))
+ + (v(xadc.pl)-v(xadc.nl))) / 256 - (v(xadc.top_p) - v(xadc.top_n))

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The last code turns valid as its conversion ends and is read a quarter
* period later, so the run stops one period after that end. The step is
* left to the error control up to 10 ns, as in the convert bench.

.tran 2n {(conversions+1)*tconv + 1/fclk} 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(xadc.smp_top) v(track)
+ i(vdd_src) i(vref_src) i(vcm_src)
run
wrdata sine.dat v(sample) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9) v(xadc.smp_top) v(track)
+ i(vdd_src) i(vref_src) i(vcm_src)
.endc
.end
