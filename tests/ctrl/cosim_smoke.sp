cal_ctrl through d_cosim: smoke test of the wrapper and its bridges

* 4 MHz clock and reset at 1.2 V, 2 ns edges, comparator input tied low
vclk clk 0 pulse(0 1.2 125n 2n 2n 123n 250n)
vrst rst_n 0 pwl(0 0 1.06u 0 1.062u 1.2)
vcmp cmp 0 0

.option noinit

* one threshold, so no input passes through x (a second posedge in Icarus)
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model logic_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1p
+ t_rise=2n t_fall=2n
.model ctrl d_cosim simulation="ivlng" sim_args=["build/rtl/cal_ctrl.vvp"]

ain [cmp rst_n clk] [cmp_d rst_n_d clk_d] logic_in

* vectors are listed most significant bit first: din[2:0], dout[17:0]
actrl [cmp_d rst_n_d clk_d]
+ [rclk_d done_d cclk_d arm_d tap4_d tap3_d tap2_d tap1_d tap0_d
+  smp_d en_d vcm_fast_d code5_d code4_d code3_d code2_d code1_d code0_d] ctrl

aout [rclk_d done_d cclk_d arm_d tap4_d tap3_d tap2_d tap1_d tap0_d
+     smp_d en_d vcm_fast_d code5_d code4_d code3_d code2_d code1_d code0_d]
+    [rclk done cclk arm tap4 tap3 tap2 tap1 tap0
+     smp en vcm_fast code5 code4 code3 code2 code1 code0] logic_out

* code and the tap select as numbers; a reversed bit order shows as code 1 in reset
bcode code 0 v=(v(code5)*32+v(code4)*16+v(code3)*8+v(code2)*4+v(code1)*2+v(code0))/1.2
btap tap_index 0 v=(v(tap1)+2*v(tap2)+3*v(tap3)+4*v(tap4))/1.2

.control
set num_threads=1
tran 1n 20u
meas tran code_settle find v(code) at=5u
meas tran vcm_fast_low_us when v(vcm_fast)=0.6 fall=1
meas tran smp_reset find v(smp) at=2.9u
meas tran tap_sample find v(tap_index) at=6.5u
meas tran code_max max v(code) from=1u to=20u
meas tran code_min min v(code) from=13u to=18u
meas tran done_us when v(done)=0.6 rise=1
meas tran en_low_us when v(en)=0.6 fall=1
meas tran code_final find v(code) at=19.5u
let vcm_fast_low_us = vcm_fast_low_us * 1e6
let done_us = done_us * 1e6
let en_low_us = en_low_us * 1e6
print vcm_fast_low_us smp_reset done_us en_low_us
* with cmp low, pass one climbs to 63, pass two falls to 1, and the mean is 32
let smoke_failures = (abs(code_settle - 32) gt 0.01) + (abs(tap_sample) gt 0.01) + (smp_reset lt 0.6)
+ + (abs(code_max - 63) gt 0.01) + (abs(code_min - 1) gt 0.01)
+ + (abs(code_final - 32) gt 0.01) + (done_us gt 19) + (abs(en_low_us - done_us) gt 0.2)
print smoke_failures
.endc
.end
