one comparison from pwl sources, read by the comparator benches' own control file
.option method=gear reltol=1e-4 trtol=1 gmin=1e-15

* CK fires at 3 us and CLK strobes 31.2 us after it; every other edge as the test sets it
.param vdd=1.2
.param fire=3u
.param strobe=34.2u
.param apart=10u
.param delay=20n
.param resolution=5n
.param clkd_high=1.2
.param edge=2n
.csparam stop={strobe + 0.2u}
.csparam maxstep=100n

* ck crosses half the supply at fire, clkb at strobe and clkd delay after it
vck ck 0 pwl(0 0 {fire - edge/2} 0 {fire + edge/2} {vdd})
vclkb clkb 0 pwl(0 0 {strobe - edge/2} 0 {strobe + edge/2} {vdd})
vclkd clkd 0 pwl(0 0 {strobe + delay - edge/2} 0 {strobe + delay + edge/2} {clkd_high})

* outp climbs straight from vss and stands half the supply above outn apart after ck
voutp outp 0 pwl(0 0 {fire} 0 {fire + 2*apart} {vdd})
voutn outn 0 0

* cmp rises once dp has fallen through half the supply
vcmp cmp 0 pwl(0 0 {strobe + resolution*5/9} 0 {strobe + resolution*5/9 + 1n} {vdd})

* dp falls straight from the rail and reaches 10% of the supply resolution after the strobe
.subckt decision_latch
vdp dp 0 pwl(0 {vdd} {strobe} {vdd} {strobe + resolution/0.9} 0)
vdn dn 0 {vdd}
.ends
xlatch decision_latch

.control
set num_threads=1
option noinit
setplot const
let high = 1.2
let unsettled_reads = 0
let core_unsettled = 0
let latch_unsettled = 0
let decided = 0
.include ../../benches/comparison.control
print margin decision_time
print const.unsettled_reads const.core_unsettled const.latch_unsettled const.decided
.endc

.end
