.subckt clock_delay CLK CLKD VDDD VSS

* The controller reads CMP and drops the core's clock on CLKD, so this delay must outlast
* the strobed latch's resolution twice over at every corner and crossing. Its rc shortens
* with fast passives while the latch does not: one stage gave 6.6 ns at ss, 1.08 V, 0 C with
* bcs passives, against the latch's 4.1 ns from core outputs only half the supply apart. Two
* stages give 13.2 ns there, 23.9 ns at ss_cold, 16.0 ns at tt, 9.9 ns at ff_hot and 18.7 ns
* at ff_hot_wcs (the delay alone behind a kit buffer, no mismatch, scratch runs of the issue
* that made this cell). Rc stages stand in place of kit delay gates, whose
* sub-ns edges tripled the CPU time of the whole-converter runs, and each stage keeps the
* edge of the one-stage delay, about 40 mV/ns, because a buffer on a slower ramp can stop
* the transient.

* first stage
* 200 squares, about 270 kOhm at tt, into 24 fF
XR1 CLK MID1 VSS rhigh w=0.5u l=100u
XC1 MID1 VSS cap_cmim w=4u l=4u
xstage1 STAGE MID1 VDDD VSS sg13g2_buf_1

* second stage, the same
XR2 STAGE MID2 VSS rhigh w=0.5u l=100u
XC2 MID2 VSS cap_cmim w=4u l=4u
xstage2 CLKD MID2 VDDD VSS sg13g2_buf_1
.ends clock_delay
