comparator offset before trim, at the reset code with the quarter leg off
* The offset bench's circuit, instances and seeds, so sample N here is the offset bench's
* sample N before its trim search. CI's offset bench leaves this bisection out to keep
* within its time; this deck runs outside CI (make offset-before).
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

* bisection over 64 mV to 1 mV at the reset code, each comparison read as in the offset
* bench (comparison.control); an offset at the window's edge is noted
let lower = -32m
let upper = 32m
let step = 0
while step lt 6
  let middle = (lower + upper)/2
  alter voffset dc = $&middle
.include comparison.control
  if comparisons eq 0 or margin lt read_margin
    let const.read_margin = margin
  end
  let const.comparisons = comparisons + 1
  setplot const
  destroy all
  if decided
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let offset_before_mv = -1e3*(lower + upper)/2
if abs(offset_before_mv) gt 31
  echo "note: the offset before trim reached the 32 mV edge of its window"
end
echo "offset_before_mv = $&offset_before_mv"
echo "unsettled_reads = $&unsettled_reads"
echo "read_margin = $&read_margin"
.endc
.end
