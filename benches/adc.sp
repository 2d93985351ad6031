whole adc with its controller, calibration and five dc inputs
.include ../cells/jurel_gauge.spice

* charge tolerance a tenth of the default
* With the default 10 fC the run stopped at a comparator decision near 8 ms with timestep
* too small. Tighter current tolerances failed sooner, and 0.01 fC took over 45 minutes.
.option chgtol=1e-15

.param period=62.5u
.param phase={period/2}
.param release={phase + 1.1*period}

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource refsource 0 {vref}
rref refsource vref 200

* input
* The controller ends its calibration at clock edge 62 and samples on edge 64 + 16 n.
* Each new level is applied at edge 13 of the conversion before, in the lsb search,
* where neither the plates nor the buses take charge from vin.
.param step1={phase + 76.5*period}
.param step2={phase + 92.5*period}
.param step3={phase + 108.5*period}
.param step4={phase + 124.5*period}
.param edge=1u
vinsource insource 0 pwl(0 0.05 {step1} 0.05 {step1+edge} 0.27 {step2} 0.27 {step2+edge} 0.50
+ {step3} 0.50 {step3+edge} 0.73 {step4} 0.73 {step4+edge} 0.95)
rin insource vin 100k

* clock through a kit buffer, and reset
vclock clocksource 0 pulse(0 {vdd} {phase} 20n 20n {period/2 - 20n} {period})
rclock clocksource clockslow 1k
cclock clockslow 0 100f
xclock clockpin clockslow vddd 0 sg13g2_buf_1
vreset resetsource 0 pwl(0 0 {release} 0 {release + 100n} {vdd})

.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ainputs [clockpin resetsource cmp] [clk rst_n decision] to_digital

* controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]
acontroller [clk rst_n decision] [ sample in8 in4 in2 in1 int a8 a4 a2 a1 at b8 b4 b2 b1 bt
+ z8 z4 z2 z1 zt pca pcb ck trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq
+ sa15 sa14 sa13 sa12 sa11 sa10 sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0
+ sb15 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cal_done ] controller

* controller outputs to the analog top, on vddd
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n
aoutputs [ sample ck pca pcb in8 a8 b8 z8 in4 a4 b4 z4 in2 a2 b2 z2 in1 a1 b1 z1 int at zt
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq ]
+ [ dsample dck dpca dpcb din8 da8 db8 dz8 din4 da4 db4 dz4 din2 da2 db2 dz2 din1 da1 db1 dz1
+ dint dat dzt dsa0 dsa1 dsa2 dsa3 dsa4 dsa5 dsa6 dsa7 dsa8 dsa9 dsa10 dsa11 dsa12 dsa13
+ dsa14 dsa15 dsb0 dsb1 dsb2 dsb3 dsb4 dsb5 dsb6 dsb7 dsb8 dsb9 dsb10 dsb11 dsb12 dsb13
+ dsb14 dsb15 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimq ] to_analog

* outputs to read
aread [ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cal_done ]
+ [ code7 code6 code5 code4 code3 code2 code1 code0 doneout caldoneout ] to_analog

xadc vdda vddd 0 vref vin cmp
+ dsample dck dpca dpcb din8 da8 db8 dz8 din4 da4 db4 dz4 din2 da2 db2 dz2 din1 da1 db1 dz1 dint
+ dat dzt dsa0 dsa1 dsa2 dsa3 dsa4 dsa5 dsa6 dsa7 dsa8 dsa9 dsa10 dsa11 dsa12 dsa13 dsa14 dsa15
+ dsb0 dsb1 dsb2 dsb3 dsb4 dsb5 dsb6 dsb7 dsb8 dsb9 dsb10 dsb11 dsb12 dsb13 dsb14 dsb15 dtrim6
+ dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimq jurel_gauge

.control
set num_threads=1
* keep the time-step control of the analog blocks, which xspice devices would tighten
set xtrtol=7
save v(vdda) v(vddd) v(resetsource) v(insource) v(refsource) v(dsample) v(dck) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(doneout) v(caldoneout) i(vdda)
+ v(xadc.outp) v(xadc.outn) i(vrefsource)

* 100 ns steps at most, so the latch regenerates near balance (Design failures, latch regeneration)
tran 1u 9.2m 0 100n

* calibration
let cycle = 62.5u
meas tran reset_release when v(resetsource)=0.6 rise=1
meas tran calibrated when v(caldoneout)=0.6 rise=1
echo "adc_calibration $&reset_release $&calibrated $&cycle"

* every decision, read on the clock edge that ends a firing
* One latch output must be within 10% of each rail when the controller reads it.
let high = 0.9*v(vdda)[0]
let low = 0.1*v(vdda)[0]
let above = v(dck) gt 0.6
let points = length(above)
let falling = above[0,points - 2] gt above[1,points - 1]
let reads = mean(falling)*(points - 1)
let unsettled_reads = 0
let index = 1
while index le reads
  meas tran fired when v(dck)=0.6 fall=$&index
  let before = fired - 50n
  meas tran outp find v(xadc.outp) at=$&before
  meas tran outn find v(xadc.outn) at=$&before
  let settled = (outp ge high and outn le low) or (outn ge high and outp le low)
  let unsettled_reads = unsettled_reads + 1 - settled
  let index = index + 1
end
print reads unsettled_reads

* every conversion after calibration
let index = 1
while index le 5
  meas tran sampled when v(dsample)=0.6 fall=$&index td=$&calibrated
  meas tran finished when v(doneout)=0.6 rise=$&index
  let read = finished + cycle/4
  meas tran input find v(insource) at=$&sampled
  meas tran reference find v(refsource) at=$&sampled
  meas tran supply find v(vddd) at=$&read
  meas tran bit7 find v(code7) at=$&read
  meas tran bit6 find v(code6) at=$&read
  meas tran bit5 find v(code5) at=$&read
  meas tran bit4 find v(code4) at=$&read
  meas tran bit3 find v(code3) at=$&read
  meas tran bit2 find v(code2) at=$&read
  meas tran bit1 find v(code1) at=$&read
  meas tran bit0 find v(code0) at=$&read
  echo "adc_conversion $&index $&finished $&input $&reference $&supply $&bit7 $&bit6 $&bit5 $&bit4 $&bit3 $&bit2 $&bit1 $&bit0"
  if index eq 1
    let first = finished
  end
  let index = index + 1
end

* analog power over the four conversion periods between the first and last results
let power_conversions = 4
let last = finished
meas tran analog_current avg i(vdda) from=$&first to=$&last
meas tran reference_current avg i(vrefsource) from=$&first to=$&last
let power_nw = -1e9 * (analog_current * v(vdda)[0] + reference_current * v(refsource)[0])
print power_nw power_conversions
.endc

.end
