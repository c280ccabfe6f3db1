unit_cap: capacitance and mismatch of the array unit
* ==============================================================================
* unit_cap.sp    unit capacitance and pair mismatch
* ==============================================================================

.param vdd=1.8 vcm=0.6

* two units as placed in the array, top plates on a common node
vtop top 0 dc {vcm} ac 1
va bot_a 0 dc 0
vb bot_b 0 dc 0
xa top bot_a sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb top bot_b sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1
ac lin 1 1meg 1meg
let ca = imag(i(va)) / (2 * pi * 1e6)
let cb = imag(i(vb)) / (2 * pi * 1e6)
let unit = abs(0.5 * (ca + cb)) * 1e15
* a pair difference has sqrt(2) times the spread of one unit
let mismatch = (ca - cb) / (0.5 * (ca + cb)) / sqrt(2) * 100
let unit_re = real(unit)
let mismatch_re = real(mismatch)
echo "unit_ff = $&unit_re"
echo "unit_mismatch_pct = $&mismatch_re"
.endc
.end
