comparator offset after the trim search
.include ../cells/jurel_gauge.spice

* one comparison from reset
* CK crosses half the supply 31.2 us before the strobe, as in the analog top. The controller
* fires the core through its bridge on a falling edge of CLKD, and the latch is strobed on
* the next rising edge of CLK, a half period less the clock delay and CK's own edge later.
.param edge=10n
.param clock_edge=2n
.param track=0.2u
.param open=2.2u
.param fire=3u
.param settle=31.2u
.csparam stop={fire + settle + 0.2u}

* The core's latch regenerates in tens of ns, so the step is held to this through the whole
* transient. Longer steps damp the regeneration near balance. Halved, it moved neither the
* offset before trim, the trim code nor the residual of samples 1 and 2 at tt and ss_cold,
* at 1 mV and 62.5 uV resolution, and the read margin and decision time by under 0.1%.
.csparam maxstep=100n

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vrefsource 0 {vref}
rref vrefsource vref 200

* track from a rising edge, which the gate booster needs, then open and fire
vsample sampledrive 0 pwl(0 0 {track} 0 {track + edge} {vdd} {open} {vdd} {open + edge} 0)
vclock clockdrive 0 pwl(0 0 {fire} 0 {fire + clock_edge} {vdd})
* CLK through the rc and kit buffer of the adc bench's clock input
* Every kit cell of the decision path sees an edge of a few ns, because a kit buffer on a
* 100 ns ramp stopped the transient at ss_cold.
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

* x load: the sub-dac's top plate with every plate on vss, which is its 16 units and wire
* load to vss, so the plates and their switches are left out to halve the run time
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

* The offset is a dc source in series with the comparator's X input, set before each
* transient, so it reads as an offset of the comparator and never as a step on a held node.
voffset inp x 0
xbias vdda 0 vbp bias_cell
xcomparator vdda 0 inp xr ck outp outn vbp
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq comparator_core
xlatch vdda vddd 0 outp outn clkb ck cmp decision_latch
xreceiver decision cmp vddd 0 sg13g2_buf_1

* the analog top's clock buffer and clock delay, whose CLKD is the controller's read edge
* They come last, because mismatch draws follow the instance order and a cell placed
* before the blocks under test would give those blocks new draws.
xclock clkb clk vddd 0 sg13g2_buf_1
xdelay clkb clkd vddd 0 clock_delay

* operating point with the switches open and x and xr held at vcm
* With SAMPLE high the booster's pump and gate float at the operating point, which failed
* at ss_cold and fell back to a transient one with vcm 150 mV low. The latch is set, because
* a balanced nand latch is a valid operating point.
.ic v(x)={vref/2} v(xr)={vref/2} v(cmp)=0

.control
option noinit
save ck outp outn clkb clkd cmp xlatch.dp xlatch.dn
setplot const
let high = @vdda[dc]
let unsettled_reads = 0
let core_unsettled = 0
let latch_unsettled = 0
let decided = 0
let comparisons = 0
let read_margin = 0
let slowest_decision = 0

* Every phase below runs one transient a comparison (comparison.control) and reads it at
* its end: the controller's trim search from the reset code, then the residual bisected
* over 4 mV to 125 uV, then the core's decision time 1 mV to each side of the residual
* threshold. The window reaches past the 1.9 mV limit, and a residual in its outer step
* (above 1.875 mV) is printed as the 2 mV edge, which fails the row.
* The offset before trim is not bisected here: six more comparisons in each of the 120 runs
* would take CI past its 90 minutes. benches/offset_before.sp, with this circuit and its
* draws, bisects it outside CI (make offset-before).
let phase = 1
let lower = -2m
let upper = 2m
let steps = 5
let step = 0
let bit = 6
let trim = vector(7)*0
let trim[6] = 1
while phase lt 5
  let middle = (lower + upper)/2
  if phase eq 1
    let middle = 0
  end
  if phase eq 3
    let middle = threshold + 1m
  end
  if phase eq 4
    let middle = threshold - 1m
  end
  alter voffset dc = $&middle
.include comparison.control

  * read margin of every comparison, decision time of the last two
  if comparisons eq 0 or margin lt read_margin
    let const.read_margin = margin
  end
  let const.comparisons = comparisons + 1
  if phase ge 3
    if not apart
      echo "note: the core's outputs never stood half the supply apart, so the decision time is the run's length after CK"
    end
    if decision_time gt slowest_decision
      let const.slowest_decision = decision_time
    end
  end
  setplot const
  destroy all

  * trim search, MSB first, the bit under test set to 1
  * The run is noiseless, so every vote of a bit would read the same, and one comparison
  * stands for the three or seven votes the controller takes.
  if phase eq 1
    let trim[bit] = 1 - decided
    let level = trim[bit]*high
    alter vtrim$&bit dc = $&level
    if bit gt 0
      let bit = bit - 1
      let trim[bit] = 1
      alter vtrim$&bit dc = $&high
    else
      alter vtrimq dc = $&high
      let step = 0
      let phase = 2
    end

  * bisection of the residual with the quarter leg on, then the two decision-time comparisons
  else
    if phase ge 3
      let phase = phase + 1
    else
      if decided
        let upper = middle
      else
        let lower = middle
      end
      let step = step + 1
      if step eq steps
        let threshold = (lower + upper)/2
        let residual_mv = 1e3*abs(threshold)
        if residual_mv gt 1.9
          echo "note: the residual reached the 2 mV edge of its window"
          let residual_mv = 2
        end
        let phase = 3
      end
    end
  end
end

let trim_code = 64*trim[6] + 32*trim[5] + 16*trim[4] + 8*trim[3] + 4*trim[2] + 2*trim[1] + trim[0]
let decision_time_us = 1e6*slowest_decision
echo "trim_code = $&trim_code"
echo "residual_mv = $&residual_mv"
echo "unsettled_reads = $&unsettled_reads"
echo "core_unsettled = $&core_unsettled"
echo "latch_unsettled = $&latch_unsettled"
echo "read_margin = $&read_margin"
echo "decision_time_us = $&decision_time_us"
.endc
.end
