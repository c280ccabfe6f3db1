switch_ron: on-resistance of the P-side sampling path against input level
* ==============================================================================
* switch_ron.sp    sampling-path resistance and its tracking error
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and conditions
* ------------------------------------------------------------------------------
* at the trough of a 50 mVpp supply ripple
vdd  vdd 0 {vdd - 0.025}
vlsb lsb 0 {2*vref/1024}
vfin fin 0 {fclk/32}

* ------------------------------------------------------------------------------
* Sampling path, nine switches closed as in operation
* ------------------------------------------------------------------------------
* The plates sit 1 mV above the input, so the current through vprobe gives
* the resistance of all nine switches in parallel.
vin    in     0  dc 0.6
vprobe plates in dc 1m
xs7 in plates vdd 0 vdd 0 sample_switch units=128
xs6 in plates vdd 0 vdd 0 sample_switch units=64
xs5 in plates vdd 0 vdd 0 sample_switch units=32
xs4 in plates vdd 0 vdd 0 sample_switch units=16
xs3 in plates vdd 0 vdd 0 sample_switch units=8
xs2 in plates vdd 0 vdd 0 sample_switch units=4
xs1 in plates vdd 0 vdd 0 sample_switch units=2
xs0 in plates vdd 0 vdd 0 sample_switch units=1
xsl in plates vdd 0 vdd 0 sample_switch units=1

* ------------------------------------------------------------------------------
* Array, P-side capacitance at the corner
* ------------------------------------------------------------------------------
* The P bottom plates are driven and the current is taken at top_p, so
* that the wire loads to vss do not enter.
vbot   bot_p  0 dc {vcm} ac 1
vtop_p top_p  0 dc {vcm}
xdac top_p 0 bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p bot_p
+    0 0 0 0 0 0 0 0 0 0 cdac_array

.control
set num_threads=1

ac lin 1 1meg 1meg
let c_side = abs(imag(i(vtop_p))) / (2 * pi * 1e6)
let c_side_re = real(c_side)

dc vin 0 1.2 0.01
let ron = abs(1m / i(vprobe))
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let lsb = v(lsb)[0]
let fin = v(fin)[0]

* near-Nyquist sine of full-scale amplitude, 256 LSB on each side
let tracking_error_lsb = 2 * pi * fin * 256 * lsb * ac1.c_side_re * (ron_max_ohm - ron_min_ohm) / lsb
let c_side_pf = ac1.c_side_re * 1e12
print ron_max_ohm
print ron_min_ohm
print tracking_error_lsb
print c_side_pf
.endc

.end
