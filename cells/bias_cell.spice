.subckt bias_cell VDDA VSS VBP

* pmos mirror
* fingers as narrow as the comparator units, so Iu tracks the branch at every corner
XMP1 VBP VBP VDDA VDDA sg13_lv_pmos w=14.4u l=4u ng=24
XMP2 VN VBP VDDA VDDA sg13_lv_pmos w=14.4u l=4u ng=24

* nmos pair, 1 to 8
* hv devices, because lv nmos thresholds near 0.1 V leave the diode unsaturated at ff_hot
XMN1 VN VN VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMN2 VBP VN VR VSS sg13_hv_nmos w=16u l=2u ng=8

* n UT ln 8 across about 12 MOhm sets 6 nA
* 6 nA rather than 5, so the comparator's winning output clears half the supply at the
* strobe at ff, 70 C with slow passives, where this resistor is largest
XR1 VR VSS VSS rhigh w=0.5u l=343u b=7

* start-up
* the capacitor lifts SU with the supply ramp and the stack holds it up from DC, so the
* zero-current state is no operating point; XMS2 clears SU once VN is up
XCS VDDA SU cap_cmim w=8u l=8u
XMU1 SU1 SU1 VDDA VDDA sg13_hv_pmos w=0.3u l=10u ng=1
XMU2 SU2 SU2 SU1 SU1 sg13_hv_pmos w=0.3u l=10u ng=1
XMU3 SU SU SU2 SU2 sg13_hv_pmos w=0.3u l=10u ng=1
XMS2 SU VN VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMS1 VBP SU VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1
.ends bias_cell
