.subckt decision_latch VDDA VDDD VSS OUTP OUTN CLK CK CMP

* strobe
* The latch evaluates only while CLK and CK are both high, from the rising edge of CLK in a
* cycle where the core fired until the core's clock falls after the controller's read.
* Held in reset through a cycle where the core did not fire, it cannot resolve on the
* leakage of its off inputs, which over a half period at ff and 70 C would empty SP and SN.
xstrobe STROBE CLK CK VDDD VSS sg13g2_and2_1

* tail
* twice an input width, so the tail node falls within the input edge
XMTAIL TAIL STROBE VSS VSS sg13_lv_nmos w=2u l=0.13u

* input pair
* The gates are the only load on OUTP and OUTN, and in reset every node above them is
* precharged, so both sides load the core alike whatever was last decided. Minimum size
* keeps that load near 1 fF against the core's nA outputs. The inputs are nmos, so an
* output left at VSS cannot discharge its side.
XMINP SP OUTP TAIL VSS sg13_lv_nmos w=1u l=0.13u
XMINN SN OUTN TAIL VSS sg13_lv_nmos w=1u l=0.13u

* regeneration
XMNP DP DN SP VSS sg13_lv_nmos w=0.3u l=0.13u
XMNN DN DP SN VSS sg13_lv_nmos w=0.3u l=0.13u
XMPP DP DN VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMPN DN DP VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* precharge to vdda while the strobe is low
* SP and SN are precharged too, so neither side shares charge with its input node at the strobe
XMRDP DP STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMRDN DN STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMRSP SP STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u
XMRSN SN STROBE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u

* nand2 latch, held while DP and DN rest high in reset
xlatch_set CMP DP QB VDDD VSS sg13g2_nand2_1
xlatch_reset QB DN CMP VDDD VSS sg13g2_nand2_1
.ends decision_latch
