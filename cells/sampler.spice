* Master-slave sampling switches
.subckt sampler VIN VCAL GS GC GD T TB R CM CS VDD VSS

* input and calibration switches
* MC is an exact copy of MS and lands on CM itself, so a calibration sees the same switch as a sample.
xms VIN GS CM VSS sg13_lv_nmos w=18u l=0.13u ng=6   ; VGS is only 0.7 VDD, so three times the width holds 3 GHz at slow_hot
xmc VCAL GC CM VSS sg13_lv_nmos w=18u l=0.13u ng=6  ; copy of MS

* shared dummy on CM
xmd CM GD CM VSS sg13_lv_nmos w=9u l=0.13u ng=3     ; half of MS, takes the channel charge of either switch

* transfer switch and dummy
* Thick oxide for MT and MR holds the leakage off CS to a few pA at fast_hot.
xmt CM T CS VSS sg13_hv_nmos w=4u l=0.45u ng=1      ; CM and CS within 26 uV at the end of P2 at slow_cold
xmtd CS TB CS VSS sg13_hv_nmos w=2u l=0.45u ng=1    ; half of MT

* slave reset
xmr CS R VSS VSS sg13_hv_nmos w=3u l=1u ng=1        ; L = 1 um for leakage, 3.5 pA at fast_hot

* hold capacitors, bottom plate on VSS
xcm CM VSS cap_cmim w=9.95u l=9.95u                 ; 150 fF
xcs CS VSS cap_cmim w=9.95u l=9.95u                 ; 150 fF

* wire loads
xwvin VIN VSS cparasitic c=5f
xwvcal VCAL VSS cparasitic c=5f
xwcm CM VSS cparasitic c=6f
xwcs CS VSS cparasitic c=4f
xwgs GS VSS cparasitic c=2f
xwgc GC VSS cparasitic c=2f
.ends sampler
