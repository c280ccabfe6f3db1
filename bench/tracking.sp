tracking: distortion of the tracked charge, full-scale sine through the column buffer
* ==============================================================================
* tracking.sp    tracked-charge harmonics through rin, switches held on
* ==============================================================================

.param vdd=1.8 vref=1.2 vcm=0.6 fclk=10e6 rref=200 rcm=200 rin=5000 rclk=100

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* at the trough of a 50 mVpp supply ripple
vdd_src  vdd      0 {vdd - 0.025}
vref_src vref_s   0 {vref}
rref     vref_s   vref {rref}
vcm_src  vcm_s    0 {vcm}
rcm      vcm_s    vcm {rcm}

* ------------------------------------------------------------------------------
* Column buffers
* ------------------------------------------------------------------------------
* Full-scale differential sine at fclk/32. Two periods: the first settles
* the network from its operating point, the second is analysed.
.param fin={fclk/32} amplitude={vref}
vcol_p col_p 0 sin({vcm} {amplitude/2} {fin})
vcol_n col_n 0 sin({vcm} {-amplitude/2} {fin})
rin_p  col_p vinp {rin}
rin_n  col_n vinn {rin}

* ------------------------------------------------------------------------------
* Core, held in its sample phase
* ------------------------------------------------------------------------------
* sample and autozero high, every group at Vcm, latch clock low. The sample
* phases and the top switch come from the core's own cells.
vsample  sample_s 0 {vdd - 0.025}
rsample  sample_s sample {rclk}
vzero    zero_s   0 {vdd - 0.025}
rzero    zero_s   autozero {rclk}
vclk     clk      0 0
vcompare compare  0 0
vctrl    ctrl     0 0

.include $ROOT/circuit/sar_adc.spice

xadc vinp vinn vref vcm clk sample autozero compare
+ ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl ctrl
+ ctrl ctrl comp vdd 0 sar_adc

* ------------------------------------------------------------------------------
* Tracked charge
* ------------------------------------------------------------------------------
* Differential charge on the two sides' units over one side's 256 units, in
* volts: what the top switch would freeze at this instant.
btrack track 0 v = (128*(v(xadc.p7)-v(xadc.n7)) + 64*(v(xadc.p6)-v(xadc.n6))
+ + 32*(v(xadc.p5)-v(xadc.n5)) + 16*(v(xadc.p4)-v(xadc.n4)) + 8*(v(xadc.p3)-v(xadc.n3))
+ + 4*(v(xadc.p2)-v(xadc.n2)) + 2*(v(xadc.p1)-v(xadc.n1)) + (v(xadc.p0)-v(xadc.n0))
+ + (v(xadc.pl)-v(xadc.nl))) / 256 - (v(xadc.top_p) - v(xadc.top_n))

* P side alone, whose even harmonics the N side cancels in the difference
bside side 0 v = (128*v(xadc.p7) + 64*v(xadc.p6) + 32*v(xadc.p5) + 16*v(xadc.p4)
+ + 8*v(xadc.p3) + 4*v(xadc.p2) + 2*v(xadc.p1) + v(xadc.p0) + v(xadc.pl)) / 256 - v(xadc.top_p)

vlsb lsb 0 {2*vref/1024}
vfin fin 0 {fin}
.save v(track) v(side) v(lsb) v(fin)

.tran 1n {64/fclk} 0 1n

.control
set num_threads=1
run

* harmonics 2 to 5 over the last whole period. fourierNM holds call N's
* vector M, as rows of frequency, magnitude and phase.
let fin = v(fin)[0]
let lsb = v(lsb)[0]
set nfreqs=6
set fourgridsize=4096
set polydegree=2
fourier $&fin v(track)
let track_mag = fourier11[1]
let fundamental_v = track_mag[1]
let hd2_lsb = track_mag[2] / lsb
let hd3_lsb = track_mag[3] / lsb
let hd4_lsb = track_mag[4] / lsb
let hd5_lsb = track_mag[5] / lsb
let tracking_error_lsb = hd2_lsb + hd3_lsb + hd4_lsb + hd5_lsb
let hd2_dbc = 20 * log10(track_mag[2] / fundamental_v)
let hd3_dbc = 20 * log10(track_mag[3] / fundamental_v)

fourier $&fin v(side)
let side_mag = fourier21[1]
let side_hd2_dbc = 20 * log10(side_mag[2] / side_mag[1])
print fundamental_v
print hd2_lsb
print hd3_lsb
print hd4_lsb
print hd5_lsb
print hd2_dbc
print hd3_dbc
print side_hd2_dbc
print tracking_error_lsb
.endc

.end
