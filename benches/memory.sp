comparator memory across consecutive comparisons near the threshold
.include ../cells/jurel_gauge.spice

* one comparison from reset, as in the offset bench
.param edge=10n
.param track=0.2u
.param open=2.2u
.param fire=3u
.param settle=25u
.csparam strobe={fire + settle}
.csparam stop={fire + settle + 0.2u}
.csparam maxstep=50n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* the strobed latch on a supply of its own, for its charge a decision
vlatch latchsupply 0 {vdd}
vref vrefsource 0 {vref}
rref vrefsource vref 200

* Both drives are pulses so that the calibration timing can be set with alter later.
vsample sampledrive 0 pulse(0 {vdd} {track} {edge} {edge} {open - track - edge} 1)
vclock clockdrive 0 pulse(0 {vdd} {fire} {edge} {edge} 1 2)
vstrobe strobedrive 0 pulse(0 {vdd} {fire + settle} 100n 100n 1 2)
xdrive_sample sample sampledrive vddd 0 sg13g2_buf_1
xdrive_ck ck clockdrive vddd 0 sg13g2_buf_1
xdrive_clk clk strobedrive vddd 0 sg13g2_buf_1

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
xlatch latchsupply vddd 0 outp outn clk ck cmp decision_latch
* the controller's clock edge, 3.5 ns after CLK crosses half the supply, earlier than the
* clock delay of the analog top gives it at any corner (4.8 ns at ff_hot)
vread clkd 0 pulse(0 {vdd} {fire + settle + 53.5n} 1n 1n 1 2)
xreceiver decision cmp vddd 0 sg13g2_buf_1

* operating point with the switches open, as in the offset bench
.ic v(x)={vref/2} v(xr)={vref/2} v(cmp)=0

.control
option noinit
save outp outn cmp clkd xlatch.dp xlatch.dn i(vlatch)
setplot const
let high = @vdda[dc]
let decided = 0
let unsettled_reads = 0
let disagreements = 0
let charge_1 = 0
let charge_0 = 0

* threshold by bisection, one transient a comparison, read at its end
let lower = -64m
let upper = 64m
let step = 0
while step lt 12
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

* calibration timing: CLK at 16 kHz, one cycle with SAMPLE high, then one with the switches
* open and CK high in its second half, ten times
* As from the controller, CK rises 250 ns after CLK starts to fall and falls, with SAMPLE
* rising, 250 ns after CLK starts to rise, past the read on CLKD. The strobe of each
* sampling cycle finds CK low and must leave CMP as it was.
alter @vstrobe[pulse] = [ 0 $&high 62.5u 100n 100n 31.15u 62.5u ]
alter @vread[pulse] = [ 0 $&high 62.5535u 1n 1n 31.2u 62.5u ]
alter @vsample[pulse] = [ 0 $&high 250n 10n 10n 62.24u 125u ]
alter @vclock[pulse] = [ 0 $&high 94u 10n 10n 31.24u 125u ]
let period = 125u
let duration = 10*period + 0.3u

* ten comparisons 0.25 mV beyond the threshold on the OUTP side, then ten on the OUTN side
* Each is read as in one comparison, the core's outputs at the strobe that ends its cycle and
* the strobed latch and CMP at the first time point after CLKD rises. A read the transient
* never reached counts as unsettled and as a disagreement.
foreach side 1 0
  let level = threshold + (2*$side - 1)*0.25m
  alter voffset dc = $&level
  tran 10n $&duration 0 $&maxstep
  let points = length(time)

  * charge from the latch's supply over the ten decisions and the cycles between them
  meas tran latch_charge integ i(vlatch) from=100u to=$&duration
  let const.charge_$side = -latch_charge

  let comparison = 1
  while comparison le 10
    let moment = comparison*period
    let strobe_index = floor(mean(time lt moment)*points + 0.5)
    let strobe_index = strobe_index - (strobe_index ge points)*(strobe_index - points + 1)
    let read_count = floor(mean((time gt moment)*(time lt moment + 0.2u)*(v(clkd) ge 0.5*high))*points + 0.5)
    let reached = read_count gt 0
    let read_index = floor(mean(time lt moment + 0.2u)*points + 0.5) - read_count*reached - 1*(1 - reached)
    let separated = abs(v(outp)[strobe_index] - v(outn)[strobe_index]) ge 0.5*high
    let dp_read = v(xlatch.dp)[read_index]
    let dn_read = v(xlatch.dn)[read_index]
    let cmp_read = v(cmp)[read_index]
    let outp_won = dp_read le 0.1*high & dn_read ge 0.9*high & cmp_read ge 0.9*high
    let outn_won = dn_read le 0.1*high & dp_read ge 0.9*high & cmp_read le 0.1*high
    let const.unsettled_reads = const.unsettled_reads + 1 - reached*separated*(outp_won + outn_won)
    let agreed = reached*((cmp_read gt high/2) eq $side)
    let const.disagreements = const.disagreements + 1 - agreed
    let comparison = comparison + 1
  end
  setplot const
  destroy all
end
let decision_charge_pc = 1e12*(charge_1 + charge_0)/20

echo "threshold_mv = $&threshold_mv"
echo "disagreements = $&disagreements"
echo "unsettled_reads = $&unsettled_reads"
echo "decision_charge_pc = $&decision_charge_pc"
.endc
.end
