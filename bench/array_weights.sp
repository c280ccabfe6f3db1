array_weights: normalised differential group weights of the extracted array
* ==============================================================================
* array_weights.sp    group weights of cdac_array against their bounds
* ==============================================================================

.param vdd=1.8 vcm=0.6

* ------------------------------------------------------------------------------
* Two copies of the array
* ------------------------------------------------------------------------------
* Copy a drives top_p and copy b drives top_n, with every other port held.
* The current into a held bottom port is then its capacitance to the driven
* top plate alone, which is C(pk to top) read from the other end.

va_top_p a_top_p 0 dc {vcm} ac 1
va_top_n a_top_n 0 dc {vcm} ac 0
va_p7 a_p7 0 dc {vcm} ac 0
va_p6 a_p6 0 dc {vcm} ac 0
va_p5 a_p5 0 dc {vcm} ac 0
va_p4 a_p4 0 dc {vcm} ac 0
va_p3 a_p3 0 dc {vcm} ac 0
va_p2 a_p2 0 dc {vcm} ac 0
va_p1 a_p1 0 dc {vcm} ac 0
va_p0 a_p0 0 dc {vcm} ac 0
va_pl a_pl 0 dc {vcm} ac 0
va_n7 a_n7 0 dc {vcm} ac 0
va_n6 a_n6 0 dc {vcm} ac 0
va_n5 a_n5 0 dc {vcm} ac 0
va_n4 a_n4 0 dc {vcm} ac 0
va_n3 a_n3 0 dc {vcm} ac 0
va_n2 a_n2 0 dc {vcm} ac 0
va_n1 a_n1 0 dc {vcm} ac 0
va_n0 a_n0 0 dc {vcm} ac 0
va_nl a_nl 0 dc {vcm} ac 0
xa a_top_p a_top_n a_p7 a_p6 a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_pl
+ a_n7 a_n6 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 a_nl 0 cdac_array

vb_top_p b_top_p 0 dc {vcm} ac 0
vb_top_n b_top_n 0 dc {vcm} ac 1
vb_p7 b_p7 0 dc {vcm} ac 0
vb_p6 b_p6 0 dc {vcm} ac 0
vb_p5 b_p5 0 dc {vcm} ac 0
vb_p4 b_p4 0 dc {vcm} ac 0
vb_p3 b_p3 0 dc {vcm} ac 0
vb_p2 b_p2 0 dc {vcm} ac 0
vb_p1 b_p1 0 dc {vcm} ac 0
vb_p0 b_p0 0 dc {vcm} ac 0
vb_pl b_pl 0 dc {vcm} ac 0
vb_n7 b_n7 0 dc {vcm} ac 0
vb_n6 b_n6 0 dc {vcm} ac 0
vb_n5 b_n5 0 dc {vcm} ac 0
vb_n4 b_n4 0 dc {vcm} ac 0
vb_n3 b_n3 0 dc {vcm} ac 0
vb_n2 b_n2 0 dc {vcm} ac 0
vb_n1 b_n1 0 dc {vcm} ac 0
vb_n0 b_n0 0 dc {vcm} ac 0
vb_nl b_nl 0 dc {vcm} ac 0
xb b_top_p b_top_n b_p7 b_p6 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_pl
+ b_n7 b_n6 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 b_nl 0 cdac_array

* ------------------------------------------------------------------------------
* Weights
* ------------------------------------------------------------------------------
* Group k of side P weighs C(pk to top_p) - C(pk to top_n), and of side N
* C(nk to top_n) - C(nk to top_p). Cu is the side's total over 256. Group k
* may be off by min(0.14, 0.015 * 2^k) Cu, the LSB-down unit by 0.15 Cu.

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let worst = 0

* sign of each side's own top plate, ideal weights and bounds (Cu)
let own_p = 1
let own_n = -1
foreach group 7 6 5 4 3 2 1 0
  let ideal_$group = 2 ^ $group
  let bound_$group = 0.015 * ideal_$group
  if bound_$group > 0.14
    let bound_$group = 0.14
  end
end
let ideal_l = 1
let bound_l = 0.15

foreach side p n
  let total = 0
  foreach group 7 6 5 4 3 2 1 0 l
    let c_$group = own_$side * (imag(i(va_$side$group)) - imag(i(vb_$side$group))) / omega
    let total = total + c_$group
  end
  let cu = total / 256
  let unit_ff_$side = abs(cu) * 1e15
  print unit_ff_$side

  foreach group 7 6 5 4 3 2 1 0 l
    let weight_error_$side$group = c_$group / cu - ideal_$group
    print weight_error_$side$group
    let share = abs(weight_error_$side$group) / bound_$group
    if share > worst
      let worst = share
    end
  end
end

let worst_share = worst
print worst_share
.endc
.end
