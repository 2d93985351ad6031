whole adc with its controller, calibration and five dc inputs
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
.param step1={phase + 76.5*period}
.param step2={phase + 92.5*period}
.param step3={phase + 108.5*period}
.param step4={phase + 124.5*period}
.param edge=1u
vinsource insource 0 pwl(0 0.05 {step1} 0.05 {step1+edge} 0.27 {step2} 0.27 {step2+edge} 0.50
+ {step3} 0.50 {step3+edge} 0.73 {step4} 0.73 {step4+edge} 0.95)
rin insource vin 100k

* clock and reset
vclock clocksource 0 pulse(0 {vdd} {phase} 20n 20n {period/2 - 20n} {period})
vreset resetsource 0 pwl(0 0 {release} 0 {release + 100n} {vdd})

.include adc_circuit.spice

.control
set num_threads=1
* keep the time-step control of the analog blocks, which xspice devices would tighten
set xtrtol=7
save v(vdda) v(vddd) v(resetsource) v(insource) v(refsource) v(dsample) v(dck) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(doneout) v(caldoneout) i(vdda)
+ v(xadc.outp) v(xadc.outn) i(vrefsource) i(vddd)

* 100 ns steps at most, so the latch regenerates near balance (Design failures, latch regeneration)
tran 1u 9.2m 0 100n

let conversions = 5
.include adc_reads.control

* analog power over the four conversion periods between the first and last results
let power_conversions = 4
let last = finished
meas tran analog_current avg i(vdda) from=$&first to=$&last
meas tran reference_current avg i(vrefsource) from=$&first to=$&last
let power_nw = -1e9 * (analog_current * v(vdda)[0] + reference_current * v(refsource)[0])
print power_nw power_conversions
* VDDD over the same periods: the kit buffers, the clock buffer and the decision latch,
* whose inverters draw a crowbar current while the winning output climbs through their
* threshold. The controller is logic in Icarus and draws nothing here. No row judges
* this figure.
meas tran digital_current avg i(vddd) from=$&first to=$&last
let vddd_power_nw = -1e9 * digital_current * v(vddd)[0]
print vddd_power_nw
.endc

.end
