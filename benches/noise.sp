comparator input-referred noise in the integration phase

* the core's own configuration lists no bias cell
.include ../cells/bias_cell.spice

* klu breaks .noise
.option sparse

vdda vdda 0 {vdd}
vinp inp 0 dc {vref/2} ac 1
vinn inn 0 {vref/2}

* clock high at the operating point, one rising edge in the transients
vclock clockdrive 0 dc {vdd} pulse(0 {vdd} 2u 10n 10n 1 2)
xdrive_ck ck clockdrive vdda 0 sg13g2_buf_1

* trim at the reset code 1000000
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimq trimq 0 0

* holds for the operating point, noiseless and open in the transients
vlevel level 0 0
gholdp xcomparator.p 0 xcomparator.p level 0
gholdq xcomparator.q 0 xcomparator.q level 0
gclampp outp 0 outp 0 0
gclampn outn 0 outn 0 0

xbias vdda 0 vbp bias_cell
xcomparator vdda 0 inp inn ck outp outn vbp
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq comparator_core

.control
* latch trip of the free core, inputs balanced
* The step stays at 20 ns, well under the regeneration time constant, so the latch regenerates.
save vdda inn ck outp outn xcomparator.p xcomparator.q
setplot const
let trip_time = 0
tran 10n 40u 0 20n
let supply = vdda[0]
let balanced = v(inn)[0]
let edge_level = supply/2
let trip_level = supply/10
let spread = abs(v(outp) - v(outn))
let edge = 0
let trip = 0
meas tran edge when v(ck)=$&edge_level rise=1
meas tran trip when spread=$&trip_level rise=1
let stop = trip + 1u
set balanced = $&balanced
set edge = $&edge
set trip = $&trip
set stop = $&stop
* The trip time is kept as a vector, because $& would round it to six digits. Each later
* run reads at it between the two points either side.
let const.trip_time = trip

* Integration gain to P - Q at the trip, with the outputs clamped to vss. In the free core
* the latch already steers P and Q at the trip, and its gain must not count as integration.
alter gclampp gain = 1m
alter gclampn gain = 1m
tran 10n $stop 0 20n
let difference = v(xcomparator.p) - v(xcomparator.q)
let common = (v(xcomparator.p) + v(xcomparator.q))/2
let after = floor(mean(time lt trip_time)*length(time) + 0.5)
let before = after - 1
let share = (trip_time - time[before])/(time[after] - time[before])
let difference_trip = difference[before] + share*(difference[after] - difference[before])
let common_trip = common[before] + share*(common[after] - common[before])
set difference_trip = $&difference_trip
set level = $&common_trip

let stepped = $balanced + 5m
alter vinp dc = $&stepped
tran 10n $stop 0 20n
let difference = v(xcomparator.p) - v(xcomparator.q)
let after = floor(mean(time lt trip_time)*length(time) + 0.5)
let before = after - 1
let share = (trip_time - time[before])/(time[after] - time[before])
let difference_step = difference[before] + share*(difference[after] - difference[before])
set difference_step = $&difference_step

* integration phase, with P and Q held halfway to the trip and the outputs clamped
let level = $level/2
alter vinp dc = $balanced
alter vlevel dc = $&level
alter gholdp gain = 1u
alter gholdq gain = 1u
* drop the transient save list, which would leave .noise without data
delete all
op
let current = 1u*(v(xcomparator.p) - v(level))
set current = $&current

* transconductance and node capacitance from the held nodes' admittance
ac lin 1 100k 100k
let admittance = 1/(v(xcomparator.p) - v(xcomparator.q))
let transconductance = 1u/real(admittance)
let capacitance = transconductance*imag(admittance)/(2*pi*frequency)
let transconductance = real(transconductance)
let capacitance = real(capacitance)
set transconductance = $&transconductance
set capacitance = $&capacitance

noise v(xcomparator.p,xcomparator.q) vinp dec 20 1 1g
* the spectra sit in the plot before the integrated noise
setplot previous
let gain = (($difference_step) - ($difference_trip))/5m
let transconductance = $transconductance
let capacitance = $capacitance
let ratio = transconductance/$current

* Window that gives the held core's transconductance the integration gain at the trip.
* The time from the clock edge would overstate it, because the legs' common-mode current
* and the latch's own start both shorten the integration that the signal sees.
let window = gain*capacitance/transconductance
let density = inoise_spectrum
let f = frequency

* density times the window's sinc squared, with the lobes past the first null
* replaced by their mean, integrated by trapezoids
let argument = pi*f*window
let far = argument gt pi
let weight = (1 - far)*(sin(argument)/argument)^2 + far/(2*argument^2)
let power = density^2*weight
let points = length(f)
let lower = power[0,points - 2]
let upper = power[1,points - 1]
let steps = f[1,points - 1] - f[0,points - 2]
let total = mean((lower + upper)/2*steps)*(points - 1)

let trip_us = 1e6*($trip - $edge)
let window_us = 1e6*window
let gain_at_trip = abs(gain)
let capacitance_ff = 1e15*capacitance
let transconductance_ns = 1e9*abs(transconductance)
* input-referred density at 1 MHz
let density_nv = 1e9*density[120]
print trip_us gain_at_trip capacitance_ff transconductance_ns density_nv window_us

* an estimate from .noise, not a periodic noise analysis
let usable = 1
if $trip le $edge
  echo "error: the latch did not trip"
  let usable = 0
end
* the input pair pulls P down against Q as inp rises
if gain ge 0 or transconductance ge 0
  echo "error: no input gain to P - Q"
  let usable = 0
end
* weak inversion bounds gm/I by q/kT, 42.5 /V at 0 C
if abs(ratio) gt 42.5 or abs(ratio) lt 1
  echo "error: gm/I of $&ratio /V"
  let usable = 0
end
* P alone carries its 2.2 fF integration capacitor, 0.9 times at bcs
if capacitance_ff lt 2
  echo "error: $&capacitance_ff fF on P"
  let usable = 0
end
* the band up to 1 GHz has to cover the window's main lobe many times over
if window lt 10n
  echo "error: window of $&window_us us"
  let usable = 0
end
if usable
  let vn_rms_mv = 1e3*sqrt(total)
  print vn_rms_mv
end
.endc
.end
