whole adc driven out of range, with its clock stopped and its reset asserted mid-conversion
.include ../cells/jurel_gauge.spice

.option chgtol=1e-15

.param period=62.5u
.param phase={period/2}
.param release={phase + 1.1*period}

* input
* Conversions 1 to 3 take -0.1 V, 1.1 V and 0.5 V. Conversion 4 takes 0.5 V again with the
* clock held high for 32 periods from its first msb trial. Conversion 5 takes 0.73 V and
* is cut by a reset in its lsb search. Conversion 6, after the new calibration, takes 0.27 V.
.param edge=1u
.param level2={phase + 76.5*period}
.param level3={phase + 92.5*period}
.param level5={phase + 157.5*period}
.param level6={phase + 200.5*period}
vinsource insource 0 pwl(0 -0.1 {level2} -0.1 {level2+edge} 1.1 {level3} 1.1 {level3+edge} 0.5
+ {level5} 0.5 {level5+edge} 0.73 {level6} 0.73 {level6+edge} 0.27)
rin insource vin 100k

* clock, held high from just after edge 115 to just after edge 147
.param hold_start={phase + 115.1*period}
.param hold_end={phase + 147.1*period}
vfree freeclock 0 pulse(0 {vdd} {phase} 20n 20n {period/2 - 20n} {period})
bclock clocksource 0 v = time > hold_start && time < hold_end ? vdd : v(freeclock)

* reset, asserted for one period in the lsb search of conversion 5
.param assert={phase + 168.3*period}
vreset resetsource 0 pwl(0 0 {release} 0 {release + 100n} {vdd} {assert} {vdd} {assert + 100n} 0
+ {assert + period} 0 {assert + period + 100n} {vdd})

.include adc_circuit.spice

.csparam stop={phase + 252*period}
.csparam cycle={period}
.csparam hold_start={hold_start}
.csparam hold_end={hold_end}

.control
set num_threads=1
save v(vdda) v(vddd) v(resetsource) v(insource) v(refsource) v(dsample) v(dck) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(doneout) v(caldoneout)
+ v(xadc.outp) v(xadc.outn) v(xadc.x) v(xadc.xr)
+ v(clockpin) v(clkd) v(cmp) v(xadc.xlatch.dp) v(xadc.xlatch.dn)
tran 1u $&stop 0 100n

* calibrations
meas tran first_release when v(resetsource)=0.6 rise=1
meas tran first_calibrated when v(caldoneout)=0.6 rise=1
meas tran reset_asserted when v(resetsource)=0.6 fall=1
meas tran second_release when v(resetsource)=0.6 rise=2
meas tran second_calibrated when v(caldoneout)=0.6 rise=2
let first_cal_cycles = (first_calibrated - first_release)/cycle
let second_cal_cycles = (second_calibrated - second_release)/cycle
meas tran cal_done_in_reset find v(caldoneout) when v(resetsource)=0.6 rise=2
print first_cal_cycles second_cal_cycles cal_done_in_reset

* every result, with the input one cycle after its sampling edge
* Both are taken at the first point from their time on.
let points = length(time)
let index = 1
while index le 5
  meas tran finished when v(doneout)=0.6 rise=$&index
  let read_index = floor(mean(time lt finished + cycle/4)*points + 0.5)
  let input_index = floor(mean(time lt finished - 14.5*cycle)*points + 0.5)
  let input = v(insource)[input_index]
  let supply = v(vddd)[read_index]
  let bit7 = v(code7)[read_index]
  let bit6 = v(code6)[read_index]
  let bit5 = v(code5)[read_index]
  let bit4 = v(code4)[read_index]
  let bit3 = v(code3)[read_index]
  let bit2 = v(code2)[read_index]
  let bit1 = v(code1)[read_index]
  let bit0 = v(code0)[read_index]
  let code = 128*(bit7 gt supply/2) + 64*(bit6 gt supply/2) + 32*(bit5 gt supply/2) + 16*(bit4 gt supply/2)
  let code = code + 8*(bit3 gt supply/2) + 4*(bit2 gt supply/2) + 2*(bit1 gt supply/2) + (bit0 gt supply/2)
  let error = code + 0.5 - 256*input/v(refsource)[0]
  echo "misuse_result $&index $&finished $&input $&code $&error"
  let index = index + 1
end

* hold nodes through the stopped clock
let start_index = floor(mean(time lt hold_start)*points + 0.5)
let end_index = floor(mean(time lt hold_end - 1u)*points + 0.5)
let held_start = v(xadc.x)[start_index]
let held_start_r = v(xadc.xr)[start_index]
let held_end = v(xadc.x)[end_index]
let held_end_r = v(xadc.xr)[end_index]
let hold_droop_mv = 1e3*((held_end - held_end_r) - (held_start - held_start_r))
print hold_droop_mv
.endc

.end
