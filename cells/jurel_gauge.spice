.subckt jurel_gauge VDDA VDDD VSS VREF VIN CLK CLKD CMP
+ SAMPLE CK PCA PCB IN8 A8 B8 Z8 IN4 A4 B4 Z4 IN2 A2 B2 Z2 IN1 A1 B1 Z1 INT
+ AT ZT SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 TRIM6
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMQ

* The control inputs are driven by the controller's own output cells on VDDD. Each block
* buffers what it needs locally on VDDA, so the top has no second row of drivers.

* reference ladder and multiplexer
xstack VREF T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VSS tap_stack
xmux VIN A B VREF T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VSS
+ SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15 SB0 SB1 SB2 SB3 SB4 SB5 SB6
+ SB7 SB8 SB9 SB10 SB11 SB12 SB13 SB14 SB15 PCA PCB VDDA tap_mux

* capacitive sub-dac
xdac X VIN A B
+ IN8 A8 B8 Z8 IN4 A4 B4 Z4 IN2 A2 B2 Z2 IN1 A1 B1 Z1 INT AT ZT VDDA VSS sub_dac

* sampling switches and replica hold node
xsample VDDA VSS VREF SAMPLE X XR VSS VCM sample_switch

* comparator and its bias
xbias VDDA VSS VBP bias_cell
xcomparator VDDA VSS X XR CK OUTP OUTN VBP
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMQ comparator_core

* decision latch, strobed by CLK, and the controller's clock after it
xlatch VDDA VDDD VSS OUTP OUTN CLK CK CMP decision_latch
xdelay CLK CLKD VDDD VSS clock_delay
.ends jurel_gauge

* The controller reads CMP on the rising edge of CLKD, and its comparator clock falls only
* after that edge, so this delay must outlast the strobed latch's resolution at ss_cold, 4.1 ns
* from core outputs only half the supply apart, the least separation that a read accepts.
* It gives 11.9 ns at ss_cold, 7.9 ns at tt and 4.8 ns at ff_hot. An rc into one kit buffer
* stands in place of a chain of kit delay gates, because twelve gates in sequence, each with
* a sub-ns edge, tripled the CPU time of the whole-converter runs. The buffer sees a 7 ns edge
* twice a cycle, a few fC of crowbar charge.
.subckt clock_delay CLK CLKD VDDD VSS
* 200 squares, about 270 kOhm at tt
XRDELAY CLK MID VSS rhigh w=0.5u l=100u
* 24 fF
XCDELAY MID VSS cap_cmim w=4u l=4u
xrestore CLKD MID VDDD VSS sg13g2_buf_1
.ends clock_delay
