* Two-capacitor serial DAC
.subckt serial_dac VREFH VREFL CH CL SH SHB RS C1 C2 VDD VSS

* sharing capacitors
* Two 200 fF units each (11.5 um square at 1.516 fF/um2), drawn in one row as C1 C2 C2 C1
* between dummy units, so both capacitors share a centroid.
xc1a C1 VSS cap_cmim w=11.5u l=11.5u
xc1b C1 VSS cap_cmim w=11.5u l=11.5u
xc2a C2 VSS cap_cmim w=11.5u l=11.5u
xc2b C2 VSS cap_cmim w=11.5u l=11.5u

* charge and reset switches
* 2 um settles 400 fF to VREFH from the bottom of the range well inside P1, at minimum length
* for the least channel charge. CL and RS are the same size, so C1 charged to VREFL and C2
* after reset end at the same voltage, and a low zero bit can be skipped.
xmch C1 CH VREFH VSS sg13_lv_nmos w=2u l=0.13u
xmcl C1 CL VREFL VSS sg13_lv_nmos w=2u l=0.13u
xmrs C2 RS VREFL VSS sg13_lv_nmos w=2u l=0.13u

* load match for CH
* An off copy of CH puts the same junction and overlap load on C2 as CH puts on C1.
xmchm C2 VSS VREFH VSS sg13_lv_nmos w=2u l=0.13u

* share switch and dummies
* 1 um shares 200 fF of series capacitance with many time constants to spare in P2.
* The two sides are alike, so the channel charge splits evenly, and each half-width dummy
* takes back its half when SHB rises.
xmsh C1 SH C2 VSS sg13_lv_nmos w=1u l=0.13u
xmd1 C1 SHB C1 VSS sg13_lv_nmos w=0.5u l=0.13u
xmd2 C2 SHB C2 VSS sg13_lv_nmos w=0.5u l=0.13u
.ends serial_dac
