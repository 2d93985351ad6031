two firings of the decision path from pwl sources, read by the adc bench's own control file
.option method=gear reltol=1e-4 trtol=1 gmin=1e-15

* first read settled, second read as the test sets it
* The second strobe and CLKD sit where $& rounds a time by tens of ns, as near 12 ms.
.param vdd=1.32
.param first=6.000437m
.param strobe=12.000449m
.param delay=20n
.param resolution=18n
.param separation=0.70
.param clkd_high=1.32
.param edge=2n

.param first_fired={first + 24n}
.param fired={strobe + delay + 4n}

vvdda vdda 0 {vdd}

* ck, fired for 31 us before each strobe and dropped just after clkd
vck dck 0 pwl(0 0 {first - 31u} 0 {first - 31u + edge} {vdd} {first_fired - edge/2} {vdd}
+ {first_fired + edge/2} 0 {strobe - 31u} 0 {strobe - 31u + edge} {vdd} {fired - edge/2} {vdd}
+ {fired + edge/2} 0)

* clkd, 20 ns after the first strobe and delay after the second
vclkd clkd 0 pwl(0 0 {first + 20n - edge/2} 0 {first + 20n + edge/2} {vdd} {first + 31u} {vdd}
+ {first + 31u + edge} 0 {strobe + delay - edge/2} 0 {strobe + delay + edge/2} {clkd_high}
+ {strobe + 31u} {clkd_high} {strobe + 31u + edge} 0)

* cmp, set once dp has fallen through half the supply
vcmp cmp 0 pwl(0 0 {first + 5n} 0 {first + 6n} {vdd} {first + 1m} {vdd} {first + 1m + edge} 0
+ {strobe + resolution*5/9} 0 {strobe + resolution*5/9 + 1n} {vdd})

.subckt decision_latch
* dp reaches 10% of the supply 10 ns after the first strobe and resolution after the second,
* both falling straight from the rail, and dn stays at the rail
vdp dp 0 pwl(0 {vdd} {first} {vdd} {first + 100n/9} 0 {first_fired + 5n} 0 {first_fired + 10n} {vdd}
+ {strobe} {vdd} {strobe + resolution/0.9} 0 {fired + 5n} 0 {fired + 10n} {vdd})
vdn dn 0 {vdd}
.ends

.subckt analog_top
xlatch decision_latch
vclkb clkb 0 pwl(0 0 {first - edge/2} 0 {first + edge/2} {vdd} {first + 31u} {vdd} {first + 31u + edge} 0
+ {strobe - edge/2} 0 {strobe + edge/2} {vdd} {strobe + 31u} {vdd} {strobe + 31u + edge} 0)
voutp outp 0 {vdd}
voutn outn 0 pwl(0 {vdd} {first - 20u} {vdd} {first - 19u} 0 {first_fired + 5n} 0 {first_fired + 10n} {vdd}
+ {strobe - 20u} {vdd} {strobe - 19u} {vdd - separation})
.ends
xadc analog_top

.control
set num_threads=1
tran 1u 12.1m
.include ../../benches/decision_reads.control
.endc

.end
