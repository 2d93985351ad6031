.subckt jurel_gauge VDDA VDDD VSS VREF VIN CLK CLKD CMP
+ DSAMPLE DCK DPCA DPCB DIN8 DA8 DB8 DZ8 DIN4 DA4 DB4 DZ4 DIN2 DA2 DB2 DZ2 DIN1 DA1 DB1 DZ1 DINT
+ DAT DZT DSA0 DSA1 DSA2 DSA3 DSA4 DSA5 DSA6 DSA7 DSA8 DSA9 DSA10 DSA11 DSA12 DSA13 DSA14 DSA15
+ DSB0 DSB1 DSB2 DSB3 DSB4 DSB5 DSB6 DSB7 DSB8 DSB9 DSB10 DSB11 DSB12 DSB13 DSB14 DSB15 DTRIM6
+ DTRIM5 DTRIM4 DTRIM3 DTRIM2 DTRIM1 DTRIM0 DTRIMQ

* control drivers on the logic supply
xdrive_sample SAMPLE DSAMPLE VDDD VSS sg13g2_buf_1
xdrive_ck CK DCK VDDD VSS sg13g2_buf_1
xdrive_pca PCA DPCA VDDD VSS sg13g2_buf_1
xdrive_pcb PCB DPCB VDDD VSS sg13g2_buf_1
xdrive_in8 IN8 DIN8 VDDD VSS sg13g2_buf_1
xdrive_a8 A8 DA8 VDDD VSS sg13g2_buf_1
xdrive_b8 B8 DB8 VDDD VSS sg13g2_buf_1
xdrive_z8 Z8 DZ8 VDDD VSS sg13g2_buf_1
xdrive_in4 IN4 DIN4 VDDD VSS sg13g2_buf_1
xdrive_a4 A4 DA4 VDDD VSS sg13g2_buf_1
xdrive_b4 B4 DB4 VDDD VSS sg13g2_buf_1
xdrive_z4 Z4 DZ4 VDDD VSS sg13g2_buf_1
xdrive_in2 IN2 DIN2 VDDD VSS sg13g2_buf_1
xdrive_a2 A2 DA2 VDDD VSS sg13g2_buf_1
xdrive_b2 B2 DB2 VDDD VSS sg13g2_buf_1
xdrive_z2 Z2 DZ2 VDDD VSS sg13g2_buf_1
xdrive_in1 IN1 DIN1 VDDD VSS sg13g2_buf_1
xdrive_a1 A1 DA1 VDDD VSS sg13g2_buf_1
xdrive_b1 B1 DB1 VDDD VSS sg13g2_buf_1
xdrive_z1 Z1 DZ1 VDDD VSS sg13g2_buf_1
xdrive_int INT DINT VDDD VSS sg13g2_buf_1
xdrive_at AT DAT VDDD VSS sg13g2_buf_1
xdrive_zt ZT DZT VDDD VSS sg13g2_buf_1
xdrive_sa0 SA0 DSA0 VDDD VSS sg13g2_buf_1
xdrive_sa1 SA1 DSA1 VDDD VSS sg13g2_buf_1
xdrive_sa2 SA2 DSA2 VDDD VSS sg13g2_buf_1
xdrive_sa3 SA3 DSA3 VDDD VSS sg13g2_buf_1
xdrive_sa4 SA4 DSA4 VDDD VSS sg13g2_buf_1
xdrive_sa5 SA5 DSA5 VDDD VSS sg13g2_buf_1
xdrive_sa6 SA6 DSA6 VDDD VSS sg13g2_buf_1
xdrive_sa7 SA7 DSA7 VDDD VSS sg13g2_buf_1
xdrive_sa8 SA8 DSA8 VDDD VSS sg13g2_buf_1
xdrive_sa9 SA9 DSA9 VDDD VSS sg13g2_buf_1
xdrive_sa10 SA10 DSA10 VDDD VSS sg13g2_buf_1
xdrive_sa11 SA11 DSA11 VDDD VSS sg13g2_buf_1
xdrive_sa12 SA12 DSA12 VDDD VSS sg13g2_buf_1
xdrive_sa13 SA13 DSA13 VDDD VSS sg13g2_buf_1
xdrive_sa14 SA14 DSA14 VDDD VSS sg13g2_buf_1
xdrive_sa15 SA15 DSA15 VDDD VSS sg13g2_buf_1
xdrive_sb0 SB0 DSB0 VDDD VSS sg13g2_buf_1
xdrive_sb1 SB1 DSB1 VDDD VSS sg13g2_buf_1
xdrive_sb2 SB2 DSB2 VDDD VSS sg13g2_buf_1
xdrive_sb3 SB3 DSB3 VDDD VSS sg13g2_buf_1
xdrive_sb4 SB4 DSB4 VDDD VSS sg13g2_buf_1
xdrive_sb5 SB5 DSB5 VDDD VSS sg13g2_buf_1
xdrive_sb6 SB6 DSB6 VDDD VSS sg13g2_buf_1
xdrive_sb7 SB7 DSB7 VDDD VSS sg13g2_buf_1
xdrive_sb8 SB8 DSB8 VDDD VSS sg13g2_buf_1
xdrive_sb9 SB9 DSB9 VDDD VSS sg13g2_buf_1
xdrive_sb10 SB10 DSB10 VDDD VSS sg13g2_buf_1
xdrive_sb11 SB11 DSB11 VDDD VSS sg13g2_buf_1
xdrive_sb12 SB12 DSB12 VDDD VSS sg13g2_buf_1
xdrive_sb13 SB13 DSB13 VDDD VSS sg13g2_buf_1
xdrive_sb14 SB14 DSB14 VDDD VSS sg13g2_buf_1
xdrive_sb15 SB15 DSB15 VDDD VSS sg13g2_buf_1
xdrive_trim6 TRIM6 DTRIM6 VDDD VSS sg13g2_buf_1
xdrive_trim5 TRIM5 DTRIM5 VDDD VSS sg13g2_buf_1
xdrive_trim4 TRIM4 DTRIM4 VDDD VSS sg13g2_buf_1
xdrive_trim3 TRIM3 DTRIM3 VDDD VSS sg13g2_buf_1
xdrive_trim2 TRIM2 DTRIM2 VDDD VSS sg13g2_buf_1
xdrive_trim1 TRIM1 DTRIM1 VDDD VSS sg13g2_buf_1
xdrive_trim0 TRIM0 DTRIM0 VDDD VSS sg13g2_buf_1
xdrive_trimq TRIMQ DTRIMQ VDDD VSS sg13g2_buf_1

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
* after that edge, so this delay must outlast the strobed latch's resolution at ss_cold.
* Twenty stages give 9.2 ns there, twice the 4.1 ns that the latch takes to settle from
* core outputs only half the supply apart, the least separation that a read accepts.
.subckt clock_delay CLK CLKD VDDD VSS
xstage1 STAGE1 CLK VDDD VSS sg13g2_dlygate4sd3_1
xstage2 STAGE2 STAGE1 VDDD VSS sg13g2_dlygate4sd3_1
xstage3 STAGE3 STAGE2 VDDD VSS sg13g2_dlygate4sd3_1
xstage4 STAGE4 STAGE3 VDDD VSS sg13g2_dlygate4sd3_1
xstage5 STAGE5 STAGE4 VDDD VSS sg13g2_dlygate4sd3_1
xstage6 STAGE6 STAGE5 VDDD VSS sg13g2_dlygate4sd3_1
xstage7 STAGE7 STAGE6 VDDD VSS sg13g2_dlygate4sd3_1
xstage8 STAGE8 STAGE7 VDDD VSS sg13g2_dlygate4sd3_1
xstage9 STAGE9 STAGE8 VDDD VSS sg13g2_dlygate4sd3_1
xstage10 STAGE10 STAGE9 VDDD VSS sg13g2_dlygate4sd3_1
xstage11 STAGE11 STAGE10 VDDD VSS sg13g2_dlygate4sd3_1
xstage12 STAGE12 STAGE11 VDDD VSS sg13g2_dlygate4sd3_1
xstage13 STAGE13 STAGE12 VDDD VSS sg13g2_dlygate4sd3_1
xstage14 STAGE14 STAGE13 VDDD VSS sg13g2_dlygate4sd3_1
xstage15 STAGE15 STAGE14 VDDD VSS sg13g2_dlygate4sd3_1
xstage16 STAGE16 STAGE15 VDDD VSS sg13g2_dlygate4sd3_1
xstage17 STAGE17 STAGE16 VDDD VSS sg13g2_dlygate4sd3_1
xstage18 STAGE18 STAGE17 VDDD VSS sg13g2_dlygate4sd3_1
xstage19 STAGE19 STAGE18 VDDD VSS sg13g2_dlygate4sd3_1
xstage20 CLKD STAGE19 VDDD VSS sg13g2_dlygate4sd3_1
.ends clock_delay
