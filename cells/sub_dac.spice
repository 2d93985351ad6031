.subckt sub_dac X VIN A B IN8 A8 B8 Z8 IN4 A4 B4 Z4 IN2 A2 B2 Z2 IN1 A1 B1 Z1 INT AT ZT VDDA VSS

* unit caps, 1.8 um square for 5.15 fF
XC8_1 X P8 cap_cmim w=1.8u l=1.8u
XC8_2 X P8 cap_cmim w=1.8u l=1.8u
XC8_3 X P8 cap_cmim w=1.8u l=1.8u
XC8_4 X P8 cap_cmim w=1.8u l=1.8u
XC8_5 X P8 cap_cmim w=1.8u l=1.8u
XC8_6 X P8 cap_cmim w=1.8u l=1.8u
XC8_7 X P8 cap_cmim w=1.8u l=1.8u
XC8_8 X P8 cap_cmim w=1.8u l=1.8u
XC4_1 X P4 cap_cmim w=1.8u l=1.8u
XC4_2 X P4 cap_cmim w=1.8u l=1.8u
XC4_3 X P4 cap_cmim w=1.8u l=1.8u
XC4_4 X P4 cap_cmim w=1.8u l=1.8u
XC2_1 X P2 cap_cmim w=1.8u l=1.8u
XC2_2 X P2 cap_cmim w=1.8u l=1.8u
XC1_1 X P1 cap_cmim w=1.8u l=1.8u
XCT_1 X PT cap_cmim w=1.8u l=1.8u

* top-plate wire load
XCX X VSS cparasitic c=6f

* input reservoir, 4 pF
* The sampling switch opens in about a nanosecond, and without this the plates and VIN
* followed the kick of X through the source impedance and lifted X as they recovered.
* A 0.9 V plate step at track start moves it by 18 mV, settling with 0.4 us through 100 kOhm.
XCIN VIN VSS cap_cmim w=52u l=52u

* bottom-plate switches, unit 8
* input switches of units 8 and 4 are 4 and 2 times wider, so no plate lags x at the sampling edge
XMIIN8 IN8N IN8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIIN8 IN8N IN8 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNIN8 P8 IN8 VIN VSS sg13_lv_nmos w=0.6u l=0.13u
XMPIN8 P8 IN8N VIN VDDA sg13_lv_pmos w=0.6u l=0.13u
XMIA8 A8N A8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIA8 A8N A8 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNA8 P8 A8 A VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA8 P8 A8N A VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIB8 B8N B8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIB8 B8N B8 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNB8 P8 B8 B VSS sg13_lv_nmos w=0.15u l=0.13u
XMPB8 P8 B8N B VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIZ8 Z8N Z8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIZ8 Z8N Z8 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNZ8 P8 Z8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPZ8 P8 Z8N VSS VDDA sg13_lv_pmos w=0.15u l=0.13u

* bottom-plate switches, unit 4
XMIIN4 IN4N IN4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIIN4 IN4N IN4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNIN4 P4 IN4 VIN VSS sg13_lv_nmos w=0.3u l=0.13u
XMPIN4 P4 IN4N VIN VDDA sg13_lv_pmos w=0.3u l=0.13u
XMIA4 A4N A4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIA4 A4N A4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNA4 P4 A4 A VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA4 P4 A4N A VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIB4 B4N B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIB4 B4N B4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNB4 P4 B4 B VSS sg13_lv_nmos w=0.15u l=0.13u
XMPB4 P4 B4N B VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIZ4 Z4N Z4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIZ4 Z4N Z4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNZ4 P4 Z4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPZ4 P4 Z4N VSS VDDA sg13_lv_pmos w=0.15u l=0.13u

* bottom-plate switches, unit 2
XMIIN2 IN2N IN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIIN2 IN2N IN2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNIN2 P2 IN2 VIN VSS sg13_lv_nmos w=0.15u l=0.13u
XMPIN2 P2 IN2N VIN VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIA2 A2N A2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIA2 A2N A2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNA2 P2 A2 A VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA2 P2 A2N A VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIB2 B2N B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIB2 B2N B2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNB2 P2 B2 B VSS sg13_lv_nmos w=0.15u l=0.13u
XMPB2 P2 B2N B VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIZ2 Z2N Z2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIZ2 Z2N Z2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNZ2 P2 Z2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPZ2 P2 Z2N VSS VDDA sg13_lv_pmos w=0.15u l=0.13u

* bottom-plate switches, unit 1
XMIIN1 IN1N IN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIIN1 IN1N IN1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNIN1 P1 IN1 VIN VSS sg13_lv_nmos w=0.15u l=0.13u
XMPIN1 P1 IN1N VIN VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIA1 A1N A1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIA1 A1N A1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNA1 P1 A1 A VSS sg13_lv_nmos w=0.15u l=0.13u
XMPA1 P1 A1N A VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIB1 B1N B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIB1 B1N B1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNB1 P1 B1 B VSS sg13_lv_nmos w=0.15u l=0.13u
XMPB1 P1 B1N B VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIZ1 Z1N Z1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIZ1 Z1N Z1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNZ1 P1 Z1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPZ1 P1 Z1N VSS VDDA sg13_lv_pmos w=0.15u l=0.13u

* bottom-plate switches, unit T
XMIINT INTN INT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIINT INTN INT VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNINT PT INT VIN VSS sg13_lv_nmos w=0.15u l=0.13u
XMPINT PT INTN VIN VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIAT ATN AT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIAT ATN AT VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNAT PT AT A VSS sg13_lv_nmos w=0.15u l=0.13u
XMPAT PT ATN A VDDA sg13_lv_pmos w=0.15u l=0.13u
XMIZT ZTN ZT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPIZT ZTN ZT VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XMNZT PT ZT VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMPZT PT ZTN VSS VDDA sg13_lv_pmos w=0.15u l=0.13u

.ends sub_dac
