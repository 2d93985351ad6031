hold nodes through a conversion with the comparator firing
.include ../cells/jurel_gauge.spice

.param period=62.5u
.param edge=5n
.param clock_edge=2n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource refsource 0 {vref}
rref refsource vref 200
vinsource insource 0 0.5
rin insource vin 100k

* plate levels 0.4 V above and below the input
va a 0 0.9
vb b 0 0.1

* two cycles of track, then hold
* Track starts with a rising edge, which the gate booster needs.
* The plates sit on A for cycles 3 and 4, on VIN for 5, on B for 6 to 8 and on VIN from 9 on.
* The comparator fires in the second half of every cycle from 3 on, and CK rises and falls
* 250 ns after CLK starts to fall and rise, as from the controller. Every drive into a kit
* buffer has an edge of a few ns, because a kit buffer on a 100 ns ramp can stop the
* transient: with 100 ns plate and sample edges the run at tt stopped where the plates
* moved and CK fell together.
vsample dsample 0 pwl(0 0 5u 0 {5u + edge} {vdd} {2*period} {vdd} {2*period + edge} 0)
vplate_in din 0 pwl(0 {vdd} {3*period} {vdd} {3*period + edge} 0
+ {5*period} 0 {5*period + edge} {vdd} {6*period} {vdd} {6*period + edge} 0
+ {9*period} 0 {9*period + edge} {vdd})
vplate_a da 0 pwl(0 0 {3*period + edge} 0 {3*period + 2*edge} {vdd}
+ {5*period - edge} {vdd} {5*period} 0)
vplate_b db 0 pwl(0 0 {6*period + edge} 0 {6*period + 2*edge} {vdd}
+ {9*period - edge} {vdd} {9*period} 0)
vclock dck 0 pulse(0 {vdd} {3.5*period + 250n} {clock_edge} {clock_edge} {period/2 - clock_edge} {period})
vstrobe dclk 0 pulse(0 {vdd} {period} {clock_edge} {clock_edge} {period/2 - clock_edge} {period})

xdrive_sample sample dsample vddd 0 sg13g2_buf_1
xdrive_ck ck dck vddd 0 sg13g2_buf_1
xdrive_clk clk dclk vddd 0 sg13g2_buf_1
xdrive_in plate_in din vddd 0 sg13g2_buf_1
xdrive_a plate_a da vddd 0 sg13g2_buf_1
xdrive_b plate_b db vddd 0 sg13g2_buf_1

* every unit of the sub-dac switched together
xdac x vin a b
+ plate_in plate_a plate_b 0 plate_in plate_a plate_b 0 plate_in plate_a plate_b 0
+ plate_in plate_a plate_b 0 plate_in plate_a 0 vdda 0 sub_dac

xsample vdda 0 vref sample x xr 0 vcm sample_switch
xbias vdda 0 vbp bias_cell
xcomparator vdda 0 x xr ck outp outn vbp
+ vdda 0 0 0 0 0 0 vdda comparator_core
xlatch vdda vddd 0 outp outn clk ck cmp decision_latch
xreceiver decision cmp vddd 0 sg13g2_buf_1

* operating point with the switches open and x and xr held at vcm, as in the offset bench
* At ff and 70 C it otherwise failed, and so did the transient operating point.
.ic v(x)={vref/2} v(xr)={vref/2} v(cmp)=0

.control
save v(x) v(xr) v(outp) v(outn) v(ck)
tran 0.1u 968.75u 0 50n

* x - xr with the plates on vin and the comparator in reset, after sampling, after the
* excursion to A and after the one to B
meas tran held_x avg v(x) from=168.75u to=187.5u
meas tran held_xr avg v(xr) from=168.75u to=187.5u
meas tran after_a_x avg v(x) from=318.75u to=337.5u
meas tran after_a_xr avg v(xr) from=318.75u to=337.5u
meas tran after_b_x avg v(x) from=943.75u to=962.5u
meas tran after_b_xr avg v(xr) from=943.75u to=962.5u
let held = held_x - held_xr
let after_a = after_a_x - after_a_xr
let after_b = after_b_x - after_b_xr
let drift_a_mv = 1e3*(after_a - held)
let drift_b_mv = 1e3*(after_b - held)
let hold_drift_mv = max(abs(drift_a_mv), abs(drift_b_mv))
let held_mv = 1e3*held
print held_mv drift_a_mv drift_b_mv hold_drift_mv
.endc
.end
