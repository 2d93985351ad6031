sar controller through d_cosim, calibration and two conversions

* run from the project root after
* iverilog -g2012 -o build/rtl/sar_cosim.vvp rtl/sar_controller.sv rtl/sar_cosim.sv

.param vdd=1.2 period=62.5u

* clock and reset with real edges
vclk clk_in 0 pulse(0 {vdd} 31.25u 100n 100n {period/2 - 100n} {period})
rclk clk_in clk_v 1k
cclk clk_v 0 10p
vrst rst_in 0 pwl(0 0 100u 0 100.1u {vdd})
rrst rst_in rst_v 1k
crst rst_v 0 10p

.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ainputs [clk_v rst_v] [clk rst_n] to_digital

* controller
.model controller d_cosim simulation="ivlng" sim_args=["build/rtl/sar_cosim.vvp"]
adut [clk rst_n cmp] [ sample plate_in4 plate_in3 plate_in2 plate_in1 plate_in0 plate_a4
+ plate_a3 plate_a2 plate_a1 plate_a0 plate_b4 plate_b3 plate_b2 plate_b1 plate_b0 plate_z4
+ plate_z3 plate_z2 plate_z1 plate_z0 pc_a pc_b cmp_clk trim6 trim5 trim4 trim3 trim2 trim1
+ trim0 trim_q sel_a15 sel_a14 sel_a13 sel_a12 sel_a11 sel_a10 sel_a9 sel_a8 sel_a7 sel_a6
+ sel_a5 sel_a4 sel_a3 sel_a2 sel_a1 sel_a0 sel_b15 sel_b14 sel_b13 sel_b12 sel_b11 sel_b10
+ sel_b9 sel_b8 sel_b7 sel_b6 sel_b5 sel_b4 sel_b3 sel_b2 sel_b1 sel_b0 dout7 dout6 dout5
+ dout4 dout3 dout2 dout1 dout0 done cal_done ] controller

* comparator and latch stand-in, decided at the rising edge of cmp_clk. A trim
* code above 79 reads as OUTP = 1, so the search must end at 1001111. The
* conversion sees an input at code 150: a trial tap above T9, unit 8 on bus b,
* or units 4, 2 and 1 on bus b together read as above the input.
.model or2 d_or
.model or4 d_or
.model or6 d_or
.model and2 d_and
.model and3 d_and
.model latch d_dff
atrim_mid [trim5 trim4] trim_mid or2
atrim_high [trim6 trim_mid] trim_high and2
atap_high [sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15] tap_high or6
aunits_high [plate_b3 plate_b2 plate_b1] units_high and3
aabove [trim_high tap_high plate_b4 units_high] above or4
adecision above cmp_clk null null cmp cmp_n latch

* outputs to voltages
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n
aoutputs [sample plate_in4 plate_a4 plate_b4 pc_a pc_b cmp_clk trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 trim_q dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cal_done]
+ [sample_v plate_in4_v plate_a4_v plate_b4_v pc_a_v pc_b_v cmp_clk_v trim6_v trim5_v
+ trim4_v trim3_v trim2_v trim1_v trim0_v trim_q_v dout7_v dout6_v dout5_v dout4_v dout3_v
+ dout2_v dout1_v dout0_v done_v cal_done_v] to_analog

.control
set num_threads=1
tran 1u 6.2m

* calibration
meas tran release when v(rst_v)=0.6 rise=1
meas tran first_edge when v(clk_v)=0.6 rise=1 td=$&release
meas tran cal_end when v(cal_done_v)=0.6 rise=1
meas tran first_fire when v(cmp_clk_v)=0.6 rise=1
let cycle = 62.5u
let cal_edges = (cal_end - first_edge) / cycle + 1
let cal_cycles = (cal_end - release) / cycle
let first_fire_cycles = (first_fire - first_edge) / cycle + 1

* trims at the first point 10 us after calibration ends
let after = floor(mean(time lt cal_end + 10u)*length(time) + 0.5)
let t6 = v(trim6_v)[after]
let t5 = v(trim5_v)[after]
let t4 = v(trim4_v)[after]
let t3 = v(trim3_v)[after]
let t2 = v(trim2_v)[after]
let t1 = v(trim1_v)[after]
let t0 = v(trim0_v)[after]
let tq = v(trim_q_v)[after]
let trim_code = (64*t6 + 32*t5 + 16*t4 + 8*t3 + 4*t2 + 2*t1 + t0) / 1.2
let trim_quarter = tq / 1.2

* first conversion
meas tran sample_up when v(sample_v)=0.6 rise=1 td=$&cal_end
meas tran sample_down when v(sample_v)=0.6 fall=1 td=$&cal_end
meas tran plates_off_vin when v(plate_in4_v)=0.6 fall=1 td=$&cal_end
meas tran msb_fire when v(cmp_clk_v)=0.6 rise=1 td=$&cal_end
meas tran bus_setup when v(pc_b_v)=0.6 rise=1 td=$&cal_end
meas tran unit8_to_b when v(plate_b4_v)=0.6 rise=1 td=$&cal_end
meas tran done_up when v(done_v)=0.6 rise=1
meas tran done_down when v(done_v)=0.6 fall=1
meas tran done_up2 when v(done_v)=0.6 rise=2
let sample_up_cycles = (sample_up - cal_end) / cycle
let sample_down_cycles = (sample_down - cal_end) / cycle
let plates_off_vin_cycles = (plates_off_vin - cal_end) / cycle
let msb_fire_cycles = (msb_fire - cal_end) / cycle
let bus_setup_cycles = (bus_setup - cal_end) / cycle
let unit8_to_b_cycles = (unit8_to_b - cal_end) / cycle
let done_cycles = (done_up - cal_end) / cycle
let done_width_cycles = (done_down - done_up) / cycle
let done_period_cycles = (done_up2 - done_up) / cycle

let read = done_up + 10u
meas tran d7 find v(dout7_v) at=$&read
meas tran d6 find v(dout6_v) at=$&read
meas tran d5 find v(dout5_v) at=$&read
meas tran d4 find v(dout4_v) at=$&read
meas tran d3 find v(dout3_v) at=$&read
meas tran d2 find v(dout2_v) at=$&read
meas tran d1 find v(dout1_v) at=$&read
meas tran d0 find v(dout0_v) at=$&read
let code = (128*d7 + 64*d6 + 32*d5 + 16*d4 + 8*d3 + 4*d2 + 2*d1 + d0) / 1.2

echo "cal_edges = $&cal_edges"
echo "cal_cycles = $&cal_cycles"
echo "first_fire_cycles = $&first_fire_cycles"
echo "trim_code = $&trim_code"
echo "trim_quarter = $&trim_quarter"
echo "sample_up_cycles = $&sample_up_cycles"
echo "sample_down_cycles = $&sample_down_cycles"
echo "plates_off_vin_cycles = $&plates_off_vin_cycles"
echo "msb_fire_cycles = $&msb_fire_cycles"
echo "bus_setup_cycles = $&bus_setup_cycles"
echo "unit8_to_b_cycles = $&unit8_to_b_cycles"
echo "done_cycles = $&done_cycles"
echo "done_width_cycles = $&done_width_cycles"
echo "done_period_cycles = $&done_period_cycles"
echo "code = $&code"
.endc

.end
