* ==============================================================================
* converter.inc    references, clock, controller and core for whole-circuit benches
* ==============================================================================
* The deck that includes this gives the supply vdd_src and the column buffers
* (nodes col_p, col_n), and sets tstop.

* ------------------------------------------------------------------------------
* References and clock through their source impedances
* ------------------------------------------------------------------------------

vref_src vref_s 0 {vref}
rref vref_s vref {rref}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm {rcm}

vclk_src clk_s 0 pulse(0 {vdd} {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_s clk {rclk}
vrst_src rst_s 0 pwl(0 0 20n 0 21n {vdd})

* column buffers, one for each side
rin_p col_p vinp {rin}
rin_n col_n vinn {rin}

* ------------------------------------------------------------------------------
* Controller through its bridges
* ------------------------------------------------------------------------------
* The input bridge, the model's delay and half of a full-swing output ramp add
* up to the controller's clock to output: 0.2 + 1.98 + 0.59 / 2 = 2.48 ns.
* The ramp is the 20-80 % edge of 0.35 ns stretched to the full swing.

* slow corner of the routed controller: ctrl_figures.rpt of make flow
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl.vvp"] delay=1.98n
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.59n t_fall=0.59n

abridge_in [clk rst_s comp] [clk_d rst_d comp_d] to_logic
actrl [clk_d rst_d comp_d]
+ [sample_d compare_d up0_d up1_d up2_d up3_d up4_d up5_d up6_d up7_d
+  dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d dn7_d lsbp_d lsbn_d
+  code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d valid_d
+  autozero_d] ctrl
abridge_out [sample_d autozero_d compare_d up0_d up1_d up2_d up3_d up4_d up5_d up6_d up7_d
+  dn0_d dn1_d dn2_d dn3_d dn4_d dn5_d dn6_d dn7_d lsbp_d lsbn_d]
+ [sample autozero compare up0 up1 up2 up3 up4 up5 up6 up7 dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 lsbp lsbn] to_analog

* code and valid only to the bench's record
abridge_code [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d valid_d]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid] to_analog

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

xadc vinp vinn vref vcm clk sample autozero compare
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ lsbp lsbn comp vdd 0 sar_adc
