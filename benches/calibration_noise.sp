comparator calibration by the controller's majority votes with seeded comparator and kt/c noise
.include ../cells/jurel_gauge.spice

* one comparison from reset, as in the offset bench
.param edge=10n
.param clock_edge=2n
.param track=0.2u
.param open=2.2u
.param fire=3u
.param settle=31.2u
.csparam stop={fire + settle + 0.2u}
* the offset bench's step, whose halving check holds for the same comparison
.csparam maxstep=100n

* noise sizes
* comparator_noise is vn_rms_mv of the noise bench at tt on the extracted core. hold_x and
* hold_xr are the 16 cap_cmim units of 1.8u by 1.8u and the 6 fF wire load on each hold node.
.param comparator_noise=0.545m
.param hold_x=88.4f
.param hold_xr=88.4f
.param boltzmann=1.380649e-23

* The header seeds every run alike, so each noise_seed skips its own block of 1000 draws
* of the generator before the first comparison. A run takes about 120.
.param noise_seed=1
.csparam skipped={1000*noise_seed}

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

* unit gaussian draws, each held through a whole transient
* trrandom draws anew as every transient starts, and its period is far longer than one.
vdraw_comparator draw_comparator 0 dc 0 trrandom(2 1 0 1 0)
vdraw_x draw_x 0 dc 0 trrandom(2 1 0 1 0)
vdraw_xr draw_xr 0 dc 0 trrandom(2 1 0 1 0)
vnoise_on noise_on 0 1

* Comparator and sampled noise of X in series with the X input, and sampled noise of XR
* in series with the XR input, so each reads as noise of a held node and never as a step on one.
* The offset source for the bisection is in series as well.
voffset inp shifted 0
bnoise_x shifted x v = v(noise_on)*(comparator_noise*v(draw_comparator)
+ + sqrt(boltzmann*(temper + 273.15)/hold_x)*v(draw_x))
bnoise_xr inn xr v = v(noise_on)*sqrt(boltzmann*(temper + 273.15)/hold_xr)*v(draw_xr)

xbias vdda 0 vbp bias_cell
xcomparator vdda 0 inp inn ck outp outn vbp
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq comparator_core
xlatch vdda vddd 0 outp outn clkb ck cmp decision_latch
xreceiver decision cmp vddd 0 sg13g2_buf_1

* the analog top's clock buffer and clock delay, last, as in the offset bench
xclock clkb clk vddd 0 sg13g2_buf_1
xdelay clkb clkd vddd 0 clock_delay

.ic v(x)={vref/2} v(xr)={vref/2} v(cmp)=0

.control
option noinit
save ck outp outn clkb clkd cmp xlatch.dp xlatch.dn
setplot const
let skip = sgauss(vector(skipped))
let high = @vdda[dc]
let unsettled_reads = 0
let core_unsettled = 0
let latch_unsettled = 0
let decided = 0
let split_votes = 0
let window = 16m
let steps = 9
let resolution = 2*window/2^steps
let usable = 1

* Calibration as in the controller: three votes for each of trim bits 6 to 2 and seven
* for bits 1 and 0, each comparison resampled with its own noise, the bit cleared on a
* majority of ones, then the quarter leg on. The residual is then bisected without noise.
let phase = 0
let lower = -window
let upper = window
let step = 0
let bit = 6
let votes = 0
let ones = 0
let trim = vector(7)*0
let trim[6] = 1
while phase lt 2
  let middle = (lower + upper)/2
  if phase eq 0
    let middle = 0
  end
  alter voffset dc = $&middle
.include comparison.control
  setplot const
  destroy all

  * votes of one trim bit
  if phase eq 0
    let votes = votes + 1
    let ones = ones + decided
    let needed = 3 + 4*(bit lt 2)
    if votes eq needed
      let majority = ones ge (needed + 1)/2
      let split_votes = split_votes + (ones gt 0 & ones lt needed)
      let trim[bit] = 1 - majority
      let level = trim[bit]*high
      alter vtrim$&bit dc = $&level
      let votes = 0
      let ones = 0
      if bit gt 0
        let bit = bit - 1
        let trim[bit] = 1
        alter vtrim$&bit dc = $&high
      else
        alter vtrimq dc = $&high
        alter vnoise_on dc = 0
        let phase = 1
      end
    end

  * noiseless bisection of the residual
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
        echo "error: residual threshold outside the bisection window"
        let usable = 0
      end
      let phase = 2
    end
  end
end

let trim_code = 64*trim[6] + 32*trim[5] + 16*trim[4] + 8*trim[3] + 4*trim[2] + 2*trim[1] + trim[0]
echo "trim_code = $&trim_code"
echo "split_votes = $&split_votes"
if usable
  let threshold_mv = 1e3*threshold
  let residual_mv = abs(threshold_mv)
  echo "threshold_mv = $&threshold_mv"
  echo "residual_mv = $&residual_mv"
end
echo "unsettled_reads = $&unsettled_reads"
echo "core_unsettled = $&core_unsettled"
echo "latch_unsettled = $&latch_unsettled"
.endc
.end
