whole adc converting ten times back to back across three levels
.include ../cells/jurel_gauge.spice

.option chgtol=1e-15

.param period=62.5u
.param phase={period/2}
.param release={phase + 1.1*period}

* input
* Ten conversions back to back, cycling through 0.49 V, 1 mV above tap 4 and 1 mV below
* tap 12. The taps are the sample's own, so those inputs sit on msb boundaries whatever the
* mismatch, and every conversion follows one of another level. Levels change at edge 13 of
* the conversion before, as in the adc bench.
.param first={phase + 60.5*period}
.param span={16*period}
.param stop={phase + 226*period}
.func turn(t) {floor((t - first)/span) + 1 - 3*floor((floor((t - first)/span) + 1)/3)}
binput insource 0 v = time < first ? 0.49 : turn(time) == 0 ? 0.49 :
+ turn(time) == 1 ? v(xadc.t4) + 1m : v(xadc.t12) - 1m
rin insource vin 100k

* clock and reset
vclock clocksource 0 pulse(0 {vdd} {phase} 20n 20n {period/2 - 20n} {period})
vreset resetsource 0 pwl(0 0 {release} 0 {release + 100n} {vdd})

.include adc_circuit.spice

.csparam stop={stop}

.control
set num_threads=1
save v(vdda) v(vddd) v(resetsource) v(insource) v(refsource) v(dsample) v(dck) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(doneout) v(caldoneout)
+ v(xadc.outp) v(xadc.outn)
+ v(xadc.clkb) v(clkd) v(cmp) v(xadc.xlatch.dp) v(xadc.xlatch.dn)
+ v(xadc.t1) v(xadc.t2) v(xadc.t3) v(xadc.t4) v(xadc.t5) v(xadc.t6) v(xadc.t7) v(xadc.t8)
+ v(xadc.t9) v(xadc.t10) v(xadc.t11) v(xadc.t12) v(xadc.t13) v(xadc.t14) v(xadc.t15)
tran 1u $&stop 0 100n

let conversions = 10
.include adc_reads.control
.include decision_reads.control
.endc

.end
