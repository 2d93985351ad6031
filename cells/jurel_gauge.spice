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

* decision latch and the controller's clock delay
* One kit buffer takes the product clock for both, so a slow CLK edge cannot split the
* thresholds of the strobe gate and the delay.
xclock CLKB CLK VDDD VSS sg13g2_buf_1
xlatch VDDA VDDD VSS OUTP OUTN CLKB CK CMP decision_latch
xdelay CLKB CLKD VDDD VSS clock_delay
.ends jurel_gauge
