comparator memory across consecutive comparisons near the threshold
.include ../cells/jurel_gauge.spice

* one comparison from reset, as in the offset bench
.param edge=10n
.param clock_edge=2n
.param track=0.2u
.param open=2.2u
.param fire=3u
.param settle=31.2u
.csparam stop={fire + settle + 0.2u}
* the offset bench's step: halved, it left the threshold (0.515625 mV), the disagreements (0)
* and the decision charge (0.01977 pC) at tt as they were
.csparam maxstep=100n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* the strobed latch on a supply of its own, for its charge a decision
vlatch latchsupply 0 {vdd}
vref vrefsource 0 {vref}
rref vrefsource vref 200

* The drives are pulses so that the calibration timing can be set with alter later.
vsample sampledrive 0 pulse(0 {vdd} {track} {edge} {edge} {open - track - edge} 1)
vclock clockdrive 0 pulse(0 {vdd} {fire} {clock_edge} {clock_edge} 1 2)
vstrobe strobedrive 0 pulse(0 {vdd} {fire + settle} {clock_edge} {clock_edge} 1 2)
rclock strobedrive clockslow 1k
cclock clockslow 0 100f
xdrive_sample sample sampledrive vddd 0 sg13g2_buf_1
xdrive_ck ck clockdrive vddd 0 sg13g2_buf_1
xdrive_clk clk clockslow vddd 0 sg13g2_buf_1

* reset code 1000000 with the quarter leg on
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimq trimq 0 {vdd}

* x load: the sub-dac's top plate with every plate on vss
xload1 x 0 cap_cmim w=1.8u l=1.8u
xload2 x 0 cap_cmim w=1.8u l=1.8u
xload3 x 0 cap_cmim w=1.8u l=1.8u
xload4 x 0 cap_cmim w=1.8u l=1.8u
xload5 x 0 cap_cmim w=1.8u l=1.8u
xload6 x 0 cap_cmim w=1.8u l=1.8u
xload7 x 0 cap_cmim w=1.8u l=1.8u
xload8 x 0 cap_cmim w=1.8u l=1.8u
xload9 x 0 cap_cmim w=1.8u l=1.8u
xload10 x 0 cap_cmim w=1.8u l=1.8u
xload11 x 0 cap_cmim w=1.8u l=1.8u
xload12 x 0 cap_cmim w=1.8u l=1.8u
xload13 x 0 cap_cmim w=1.8u l=1.8u
xload14 x 0 cap_cmim w=1.8u l=1.8u
xload15 x 0 cap_cmim w=1.8u l=1.8u
xload16 x 0 cap_cmim w=1.8u l=1.8u
xloadwire x 0 cparasitic c=6f

xsample vdda 0 vref sample x xr 0 vcm sample_switch

voffset inp x 0
xbias vdda 0 vbp bias_cell
xcomparator vdda 0 inp xr ck outp outn vbp
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq comparator_core
xlatch latchsupply vddd 0 outp outn clkb ck cmp decision_latch
xreceiver decision cmp vddd 0 sg13g2_buf_1

* the analog top's clock buffer and clock delay, last, as in the offset bench
xclock clkb clk vddd 0 sg13g2_buf_1
xdelay clkb clkd vddd 0 clock_delay

* operating point with the switches open, as in the offset bench
.ic v(x)={vref/2} v(xr)={vref/2} v(cmp)=0

.control
option noinit
save ck outp outn clkb clkd cmp xlatch.dp xlatch.dn i(vlatch)
setplot const
let high = @vdda[dc]
let decided = 0
let unsettled_reads = 0
let core_unsettled = 0
let latch_unsettled = 0
let disagreements = 0
let charge_1 = 0
let charge_0 = 0

* threshold by bisection, one transient a comparison, read at its end
* Without mismatch the reset code leaves the threshold well inside 8 mV at every corner, so
* the window is 16 mV and nine steps keep the 31.25 uV grid of the 128 mV window that it
* replaced. A threshold at the window's edge is noted.
let lower = -8m
let upper = 8m
let step = 0
while step lt 9
  let middle = (lower + upper)/2
  alter voffset dc = $&middle
.include comparison.control
  setplot const
  destroy all

  if decided
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let threshold = (lower + upper)/2
let threshold_mv = 1e3*threshold
if abs(threshold_mv) gt 7.9
  echo "note: the threshold reached the 8 mV edge of its window"
end

* calibration timing: CLK at 16 kHz, one cycle with SAMPLE high, then one with the switches
* open and CK high in its second half, six times
* CK crosses half the supply 31.2 us before the strobe, as in one comparison, and falls,
* with SAMPLE rising, 250 ns after CLK starts to rise, past the read on CLKD. The strobe of
* each sampling cycle finds CK low and must leave CMP as it was.
alter @vstrobe[pulse] = [ 0 $&high 62.5u 2n 2n 31.248u 62.5u ]
alter @vsample[pulse] = [ 0 $&high 250n 10n 10n 62.24u 125u ]
alter @vclock[pulse] = [ 0 $&high 93.8u 2n 2n 31.448u 125u ]
let period = 125u
let duration = 6*period + 0.3u

* six comparisons 0.25 mV beyond the threshold on the OUTP side, then six on the OUTN side,
* each side from reset; six keep CI within its time and still repeat each decision after
* its own sampling cycle
* Each is read as in one comparison, the core's outputs at the strobe that ends its cycle and
* the strobed latch and CMP at the controller's read on CLKD. A read the transient never
* reached counts as unsettled and as a disagreement.
foreach side 1 0
  let level = threshold + (2*$side - 1)*0.25m
  alter voffset dc = $&level
  tran 10n $&duration 0 $&maxstep
  let points = length(time)

  * charge from the latch's supply over the six decisions and the cycles between them
  meas tran latch_charge integ i(vlatch) from=100u to=$&duration
  let const.charge_$side = -latch_charge

  let comparison = 1
  while comparison le 6
    let moment = comparison*period

    * strobe and read, each the first point at or past its clock's rising crossing
    * CLK and CLKD rise once between 1 us before the strobe and 0.2 us after it, before CK
    * falls, so the points of that window before each crossing are counted.
    let opened = floor(mean(time lt moment - 1u)*points + 0.5)
    let closed = floor(mean(time lt moment + 0.2u)*points + 0.5)
    let inside = (time ge moment - 1u)*(time lt moment + 0.2u)
    let strobe_index = opened + floor(mean(inside*(v(clkb) lt 0.5*high))*points + 0.5)
    let read_index = opened + floor(mean(inside*(v(clkd) lt 0.5*high))*points + 0.5)
    let strobed = strobe_index lt closed
    let reached = read_index lt closed
    let strobe_index = strobe_index - 1 + strobed
    let read_index = read_index - 1 + reached

    let separated = strobed*(abs(v(outp)[strobe_index] - v(outn)[strobe_index]) ge 0.5*high)
    let dp_read = v(xlatch.dp)[read_index]
    let dn_read = v(xlatch.dn)[read_index]
    let cmp_read = v(cmp)[read_index]
    let outp_won = dp_read le 0.1*high & dn_read ge 0.9*high & cmp_read ge 0.9*high
    let outn_won = dn_read le 0.1*high & dp_read ge 0.9*high & cmp_read le 0.1*high
    let latched = reached*(outp_won + outn_won)
    let const.core_unsettled = const.core_unsettled + 1 - separated
    let const.latch_unsettled = const.latch_unsettled + 1 - latched
    let const.unsettled_reads = const.unsettled_reads + 1 - separated*latched
    let agreed = reached*((cmp_read gt high/2) eq $side)
    let const.disagreements = const.disagreements + 1 - agreed
    let comparison = comparison + 1
  end
  setplot const
  destroy all
end
let decision_charge_pc = 1e12*(charge_1 + charge_0)/12

echo "threshold_mv = $&threshold_mv"
echo "disagreements = $&disagreements"
echo "unsettled_reads = $&unsettled_reads"
echo "core_unsettled = $&core_unsettled"
echo "latch_unsettled = $&latch_unsettled"
echo "decision_charge_pc = $&decision_charge_pc"
.endc
.end
