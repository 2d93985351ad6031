* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource refsource 0 {vref}
rref refsource vref 200

* clock through a kit buffer, from the deck's clocksource and resetsource
* The controller takes its clock from the analog top's delayed CLKD, and CMP through a kit
* gate on VDDD, as its input cell would load it.
rclock clocksource clockslow 1k
cclock clockslow 0 100f
xclock clockpin clockslow vddd 0 sg13g2_buf_1
xreceiver decisionin cmp vddd 0 sg13g2_buf_1

.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
ainputs [clkd resetsource decisionin] [clk rst_n decision] to_digital

* controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"]
acontroller [clk rst_n decision] [ sample in8 in4 in2 in1 int a8 a4 a2 a1 at b8 b4 b2 b1 bt
+ z8 z4 z2 z1 zt pca pcb ck trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq
+ sa15 sa14 sa13 sa12 sa11 sa10 sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0
+ sb15 sb14 sb13 sb12 sb11 sb10 sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cal_done ] controller

* controller outputs to the analog top, as its output cells on vddd drive them
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100n t_fall=100n
aoutputs [ sample pca pcb in8 a8 b8 z8 in4 a4 b4 z4 in2 a2 b2 z2 in1 a1 b1 z1 int at zt
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 trimq ]
+ [ dsample dpca dpcb din8 da8 db8 dz8 din4 da4 db4 dz4 din2 da2 db2 dz2 din1 da1 db1 dz1
+ dint dat dzt dsa0 dsa1 dsa2 dsa3 dsa4 dsa5 dsa6 dsa7 dsa8 dsa9 dsa10 dsa11 dsa12 dsa13
+ dsa14 dsa15 dsb0 dsb1 dsb2 dsb3 dsb4 dsb5 dsb6 dsb7 dsb8 dsb9 dsb10 dsb11 dsb12 dsb13
+ dsb14 dsb15 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimq ] to_analog

* ck drives the strobe gate, a kit and2, and a kit gate on a slow ramp can stop the transient
.model to_strobe dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
astrobe [ ck ] [ dck ] to_strobe

* outputs to read
aread [ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done cal_done ]
+ [ code7 code6 code5 code4 code3 code2 code1 code0 doneout caldoneout ] to_analog

xadc vdda vddd 0 vref vin clockpin clkd cmp
+ dsample dck dpca dpcb din8 da8 db8 dz8 din4 da4 db4 dz4 din2 da2 db2 dz2 din1 da1 db1 dz1 dint
+ dat dzt dsa0 dsa1 dsa2 dsa3 dsa4 dsa5 dsa6 dsa7 dsa8 dsa9 dsa10 dsa11 dsa12 dsa13 dsa14 dsa15
+ dsb0 dsb1 dsb2 dsb3 dsb4 dsb5 dsb6 dsb7 dsb8 dsb9 dsb10 dsb11 dsb12 dsb13 dsb14 dsb15 dtrim6
+ dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dtrimq jurel_gauge

* nodes that float in the operating point
* The bridges give 0 at the operating point and the controller's reset state only from the
* first time step, so the op sees the hold switches open and every plate switch off. X, XR
* and the plates are held where reset puts them, so the reset state takes no charge from
* VCM or the stack; the buses float in reset too and get a starting guess only.
.ic v(xadc.x)={vref/2} v(xadc.xr)={vref/2}
.ic v(xadc.xdac.p8)=0 v(xadc.xdac.p4)=0 v(xadc.xdac.p2)=0 v(xadc.xdac.p1)=0 v(xadc.xdac.pt)=0
.nodeset v(xadc.a)={vref/2} v(xadc.b)={vref/2}
