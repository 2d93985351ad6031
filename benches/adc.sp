whole adc with its controller, calibration and five dc inputs rising
.include ../cells/jurel_gauge.spice

* charge tolerance a tenth of the default
* With the default 10 fC the run stopped at a comparator decision near 8 ms with timestep
* too small. Tighter current tolerances failed sooner, and 0.01 fC took over 45 minutes.
.option chgtol=1e-15

.param period=62.5u
.param phase={period/2}
.param release={phase + 1.1*period}

* input
* The controller ends its calibration at clock edge 62 and samples on edge 64 + 16 n.
* Each new level is applied at edge 13 of the conversion before, in the lsb search,
* where neither the plates nor the buses take charge from vin.
* The same five inputs falling, ten conversions in all, ran in the CI run of commit c192a33;
* that half took CI past its time and is left out (Design failures, CI past its time).
.param change={phase + 76.5*period}
.param span={16*period}
.param edge=1u
vinsource insource 0 pwl(0 0.05 {change} 0.05 {change+edge} 0.27 {change+span} 0.27
+ {change+span+edge} 0.50 {change+2*span} 0.50 {change+2*span+edge} 0.73 {change+3*span} 0.73
+ {change+3*span+edge} 0.95)
rin insource vin 100k

* clock and reset
vclock clocksource 0 pulse(0 {vdd} {phase} 20n 20n {period/2 - 20n} {period})
vreset resetsource 0 pwl(0 0 {release} 0 {release + 100n} {vdd})

.include adc_circuit.spice

.csparam stop={phase + 147*period}

.control
set num_threads=1
save v(vdda) v(vddd) v(resetsource) v(insource) v(vin) v(refsource) v(dsample) v(dck) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(doneout) v(caldoneout)
+ i(vdda) i(vrefsource) i(vddd) v(xadc.outp) v(xadc.outn)
+ v(xadc.clkb) v(clkd) v(cmp) v(xadc.xlatch.dp) v(xadc.xlatch.dn)
+ v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8)
+ v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15)

* 100 ns steps at most, so the latch regenerates near balance (Design failures, latch regeneration)
tran 1u $&stop 0 100n

let conversions = 5
.include adc_reads.control
.include decision_reads.control

* input on the plates at each sampling edge
let index = 1
let input_settle_mv = 0
while index le conversions
  meas tran held find v(vin) when v(dsample)=0.6 fall=$&index td=$&calibrated
  meas tran source find v(insource) when v(dsample)=0.6 fall=$&index td=$&calibrated
  let distance = 1e3*abs(held - source)
  if distance gt input_settle_mv
    let input_settle_mv = distance
  end
  let index = index + 1
end
print input_settle_mv

* power over the four conversion periods between the first and last results
let power_conversions = conversions - 1
let last = finished
meas tran analog_current avg i(vdda) from=$&first to=$&last
meas tran reference_current avg i(vrefsource) from=$&first to=$&last
meas tran digital_current avg i(vddd) from=$&first to=$&last
let power_nw = -1e9 * (analog_current * v(vdda)[0] + reference_current * v(refsource)[0])
* VDDD feeds the clock buffer, the clock delay, the strobe gate and NAND2 latch of the
* decision path and the CMP receiver. The controller is logic in Icarus and draws nothing here.
let vddd_power_nw = -1e9 * digital_current * v(vddd)[0]
let total_power_nw = power_nw + vddd_power_nw
print power_nw vddd_power_nw total_power_nw power_conversions
.endc

.end
