.subckt comparator_core VDDA VSS INP INN CK OUTP OUTN VBP
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMQ

* clock inverter
XMCKN CKB CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMCKP CKB CK VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u

* tail, 68 units
* unit is 0.6u by 8u; the ratio to the unit legs sets the 2.5 mV step
* The tail is not clocked. In reset its current flows through the pair into the reset
* devices, so TAIL rests at its operating level and the pair conducts from the clock edge,
* together with the legs. A clocked tail took 7 us to lift TAIL and its well, and the
* legs alone decided before the pair turned on.
XMT TAIL VBP VDDA VDDA sg13_lv_pmos w=40.8u l=8u ng=68

* input pair
* Thick oxide, because an lv gate of 1 um2 leaks 1.5 to 3.7 pA at ff and 70 C, which walks
* the 86 fF hold nodes by 2 mV a cycle. Bulk on the tail and w/l = 20 keep |vgs| near
* 0.48 V at ss and 0 C, leaving 0.1 V for the tail at 1.08 V. About 11 fF of input.
XMIP P INP TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=2
XMIN Q INN TAIL TAIL sg13_hv_pmos w=10u l=0.5u ng=2

* integration capacitors, about 2 fF each, near the kit's smallest cap_cmim
* The drawn legs add about 70 fF of wiring to each node, so the node holds about 120 fF in all
* and the explicit part only tops it up. At 24 fF each the winning output reached only 0.64 V
* of 1.32 V at the strobe at ff, 70 C with slow passives, where the bias is least, and at
* 12 fF the core still took up to 15.7 us there to set its outputs half the supply apart at
* 1 mV of overdrive, more than half of the 31.2 us from CK to the strobe. The core's noise
* estimate at ss_cold went from 0.66 mV at 24 fF to 0.73 mV here.
XCP P VSS cap_cmim w=1.2u l=1.2u
XCQ Q VSS cap_cmim w=1.2u l=1.2u

* latch
XMLP OUTN OUTP P VDDA sg13_lv_pmos w=0.5u l=0.2u
XMLQ OUTP OUTN Q VDDA sg13_lv_pmos w=0.5u l=0.2u
XMLN OUTN OUTP VSS VSS sg13_lv_nmos w=0.5u l=0.2u
XMLM OUTP OUTN VSS VSS sg13_lv_nmos w=0.5u l=0.2u

* reset to vss
* l = 1u keeps the leakage in evaluation near 1% of the tail at ff and 70 C
XMRP P CKB VSS VSS sg13_lv_nmos w=0.3u l=1u
XMRQ Q CKB VSS VSS sg13_lv_nmos w=0.3u l=1u
XMRON OUTN CKB VSS VSS sg13_lv_nmos w=0.3u l=1u
XMROP OUTP CKB VSS VSS sg13_lv_nmos w=0.3u l=1u

* trim legs
* Every leg has a mirror on each side, with its drain right on P or Q, and a switch in its
* source picks the one that conducts. Both drains stay on their node whatever the code,
* so the node capacitance does not move with the trim. TRIMx = 1 turns on the Q side,
* which favours OUTP. Switch widths follow the leg current for equal drops.
* The switch sources sit on VDDA, unclocked like the tail, and the legs' current flows into
* the reset devices in reset. Drawn, the source wiring of leg 6 couples 16 fF into its own
* integration node, and a clocked supply swung it by the full supply at every clock edge.
* That kick made the step from code 64 to 63 three and a half times the others.
* The switches are lv at l = 1u. With hv switches every transient of the core stopped
* with timestep too small at a clock edge, so the core has no hv device. An off switch
* leaks about 5% of its leg at ff and 70 C into the other side, which scales every step alike.
XSP6 SP6 TRIM6 VDDA VDDA sg13_lv_pmos w=4.8u l=1u
XMP6 P VBP SP6 VDDA sg13_lv_pmos w=19.2u l=8u ng=32
XSQ6 SQ6 TRIM6B VDDA VDDA sg13_lv_pmos w=4.8u l=1u
XMQ6 Q VBP SQ6 VDDA sg13_lv_pmos w=19.2u l=8u ng=32
XIN6 TRIM6B TRIM6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP6 TRIM6B TRIM6 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

XSP5 SP5 TRIM5 VDDA VDDA sg13_lv_pmos w=2.4u l=1u
XMP5 P VBP SP5 VDDA sg13_lv_pmos w=9.6u l=8u ng=16
XSQ5 SQ5 TRIM5B VDDA VDDA sg13_lv_pmos w=2.4u l=1u
XMQ5 Q VBP SQ5 VDDA sg13_lv_pmos w=9.6u l=8u ng=16
XIN5 TRIM5B TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP5 TRIM5B TRIM5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

XSP4 SP4 TRIM4 VDDA VDDA sg13_lv_pmos w=1.2u l=1u
XMP4 P VBP SP4 VDDA sg13_lv_pmos w=4.8u l=8u ng=8
XSQ4 SQ4 TRIM4B VDDA VDDA sg13_lv_pmos w=1.2u l=1u
XMQ4 Q VBP SQ4 VDDA sg13_lv_pmos w=4.8u l=8u ng=8
XIN4 TRIM4B TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP4 TRIM4B TRIM4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

XSP3 SP3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.6u l=1u
XMP3 P VBP SP3 VDDA sg13_lv_pmos w=2.4u l=8u ng=4
XSQ3 SQ3 TRIM3B VDDA VDDA sg13_lv_pmos w=0.6u l=1u
XMQ3 Q VBP SQ3 VDDA sg13_lv_pmos w=2.4u l=8u ng=4
XIN3 TRIM3B TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP3 TRIM3B TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

XSP2 SP2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=1u
XMP2 P VBP SP2 VDDA sg13_lv_pmos w=1.2u l=8u ng=2
XSQ2 SQ2 TRIM2B VDDA VDDA sg13_lv_pmos w=0.3u l=1u
XMQ2 Q VBP SQ2 VDDA sg13_lv_pmos w=1.2u l=8u ng=2
XIN2 TRIM2B TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP2 TRIM2B TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

XSP1 SP1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XMP1 P VBP SP1 VDDA sg13_lv_pmos w=0.6u l=8u
XSQ1 SQ1 TRIM1B VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XMQ1 Q VBP SQ1 VDDA sg13_lv_pmos w=0.6u l=8u
XIN1 TRIM1B TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP1 TRIM1B TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* half and quarter legs, one unit width at twice and four times the length
* switches of the three smallest legs at 0.15u by 2u, for leakage under 10% of a quarter leg
* A series stack of units would leave inner nodes that its own few tens of pA must
* charge at every evaluation, which took most of their weight.
XSP0 SP0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XMP0 P VBP SP0 VDDA sg13_lv_pmos w=0.6u l=16u
XSQ0 SQ0 TRIM0B VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XMQ0 Q VBP SQ0 VDDA sg13_lv_pmos w=0.6u l=16u
XIN0 TRIM0B TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIP0 TRIM0B TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

XSPQ SPQ TRIMQ VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XMPQ P VBP SPQ VDDA sg13_lv_pmos w=0.3u l=16u
XSQQ SQQ TRIMQB VDDA VDDA sg13_lv_pmos w=0.15u l=2u
XMQQ Q VBP SQQ VDDA sg13_lv_pmos w=0.3u l=16u
XINQ TRIMQB TRIMQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XIPQ TRIMQB TRIMQ VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
.ends comparator_core
