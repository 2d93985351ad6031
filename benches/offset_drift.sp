comparator offset calibrated cold, then warmed without a recalibration, then recalibrated hot
.include ../cells/jurel_gauge.spice

* one comparison from reset, as in the offset bench
.param edge=10n
.param clock_edge=2n
.param track=0.2u
.param open=2.2u
.param fire=3u
.param settle=31.2u
.csparam stop={fire + settle + 0.2u}
.csparam maxstep=50n

* calibration and warm temperatures, the ends of the specified range
.csparam cold=0
.csparam hot=70

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vrefsource 0 {vref}
rref vrefsource vref 200

vsample sampledrive 0 pwl(0 0 {track} 0 {track + edge} {vdd} {open} {vdd} {open + edge} 0)
vclock clockdrive 0 pwl(0 0 {fire} 0 {fire + clock_edge} {vdd})
vstrobe strobedrive 0 pwl(0 0 {fire + settle} 0 {fire + settle + clock_edge} {vdd})
rclock strobedrive clockslow 1k
cclock clockslow 0 100f
xdrive_sample sample sampledrive vddd 0 sg13g2_buf_1
xdrive_ck ck clockdrive vddd 0 sg13g2_buf_1
xdrive_clk clk clockslow vddd 0 sg13g2_buf_1

* trim bits at logic levels, changed between transients
vtrim6 trim6 0 {vdd}
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vtrimq trimq 0 0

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
xlatch vdda vddd 0 outp outn clkb ck cmp decision_latch
xreceiver decision cmp vddd 0 sg13g2_buf_1

* the analog top's clock buffer and clock delay, last, as in the offset bench
xclock clkb clk vddd 0 sg13g2_buf_1
xdelay clkb clkd vddd 0 clock_delay

.ic v(x)={vref/2} v(xr)={vref/2} v(cmp)=0

.control
option noinit
save ck outp outn clkb clkd cmp xlatch.dp xlatch.dn vbp i(vdda)
setplot const
let high = @vdda[dc]
let unsettled_reads = 0
let core_unsettled = 0
let latch_unsettled = 0
let decided = 0
let bias = 0
let supply = 0
let window = 16m
let steps = 9
let resolution = 2*window/2^steps
let usable = 1

* Phases: 0 trim search cold, 1 residual cold, 2 residual warm with the cold trim,
* 3 trim search warm from the reset code, 4 residual warm. The temperature is changed
* with option temp, and the bias readings at each temperature show that the models follow.
* The calibrated residuals are bisected within 16 mV and the kept one within 64 mV, both to
* 62.5 uV, and a threshold at the edge of its window voids the run.
option temp=$&cold
let phase = 0
let first = 1
let lower = -window
let upper = window
let step = 0
let bit = 6
let trim = vector(7)*0
let trim[6] = 1
while phase lt 5
  let middle = (lower + upper)/2
  if phase eq 0 or phase eq 3
    let middle = 0
  end
  alter voffset dc = $&middle
.include comparison.control
  let const.bias = v(vbp)[strobe_index]
  let const.supply = -i(vdda)[strobe_index]
  setplot const
  destroy all

  * bias readings of the first comparison at each temperature
  if first
    if phase eq 0
      let vbp_cold_mv = 1e3*bias
      let idd_cold_na = 1e9*supply
    else
      let vbp_hot_mv = 1e3*bias
      let idd_hot_na = 1e9*supply
    end
    let first = 0
  end

  * trim search, MSB first, one comparison for each bit as in the offset bench
  if phase eq 0 or phase eq 3
    let trim[bit] = 1 - decided
    let level = trim[bit]*high
    alter vtrim$&bit dc = $&level
    if bit gt 0
      let bit = bit - 1
      let trim[bit] = 1
      alter vtrim$&bit dc = $&high
    else
      alter vtrimq dc = $&high
      let code = 64*trim[6] + 32*trim[5] + 16*trim[4] + 8*trim[3] + 4*trim[2] + 2*trim[1] + trim[0]
      if phase eq 0
        let trim_cold = code
      else
        let trim_hot = code
      end
      let lower = -window
      let upper = window
      let step = 0
      let phase = phase + 1
    end

  * bisection of the residual threshold
  else
    if decided
      let upper = middle
    else
      let lower = middle
    end
    let step = step + 1
    if step eq steps
      let threshold = (lower + upper)/2
      if abs(threshold) gt window - resolution
        echo "error: threshold of phase $&phase outside the bisection window"
        let usable = 0
      end
      if phase eq 1
        let threshold_cold = threshold
        option temp=$&hot
        let first = 1
        let window = 64m
        let steps = 11
      end
      if phase eq 2
        let threshold_kept = threshold
        let window = 16m
        let steps = 9
        let bit = 6
        let trim = vector(7)*0
        let trim[6] = 1
        alter vtrim6 dc = $&high
        alter vtrim5 dc = 0
        alter vtrim4 dc = 0
        alter vtrim3 dc = 0
        alter vtrim2 dc = 0
        alter vtrim1 dc = 0
        alter vtrim0 dc = 0
        alter vtrimq dc = 0
      end
      if phase eq 4
        let threshold_recal = threshold
      end
      let lower = -window
      let upper = window
      let step = 0
      let phase = phase + 1
    end
  end
end

* the bias readings must differ, or the warm runs never saw the new temperature
if abs(vbp_hot_mv - vbp_cold_mv) lt 1 and abs(idd_hot_na - idd_cold_na) lt 0.01*idd_cold_na
  echo "error: bias unchanged between $&cold C and $&hot C"
  let usable = 0
end

if usable
  let residual_cold_mv = 1e3*abs(threshold_cold)
  let residual_hot_kept_mv = 1e3*abs(threshold_kept)
  let residual_hot_recal_mv = 1e3*abs(threshold_recal)
  let threshold_cold_mv = 1e3*threshold_cold
  let threshold_hot_kept_mv = 1e3*threshold_kept
  let threshold_hot_recal_mv = 1e3*threshold_recal
  let drift_mv = threshold_hot_kept_mv - threshold_cold_mv
  echo "trim_cold = $&trim_cold"
  echo "trim_hot = $&trim_hot"
  echo "residual_cold_mv = $&residual_cold_mv"
  echo "residual_hot_kept_mv = $&residual_hot_kept_mv"
  echo "residual_hot_recal_mv = $&residual_hot_recal_mv"
  echo "threshold_cold_mv = $&threshold_cold_mv"
  echo "threshold_hot_kept_mv = $&threshold_hot_kept_mv"
  echo "threshold_hot_recal_mv = $&threshold_hot_recal_mv"
  echo "drift_mv = $&drift_mv"
  echo "vbp_cold_mv = $&vbp_cold_mv"
  echo "vbp_hot_mv = $&vbp_hot_mv"
  echo "idd_cold_na = $&idd_cold_na"
  echo "idd_hot_na = $&idd_hot_na"
end
echo "unsettled_reads = $&unsettled_reads"
echo "core_unsettled = $&core_unsettled"
echo "latch_unsettled = $&latch_unsettled"
.endc
.end
