* Master-slave sampling switches
.subckt sampler VIN VCAL X GS GC GD GH T TB R CM CS WS WC WX VDD VSS

* select switches onto X
* MS and MC are isolated NMOS, each in its own p-well (WS, WC), which the strobe driver ties
* to the switch's input while it conducts and to VSS otherwise. With no body effect their
* resistance no longer changes across the input. VDD biases the isolation rings.
xms VIN GS X WS sg13_lv_nmos w=20u l=0.13u ng=10   ; with MX, settles CM to 1% within 260 ps at slow_hot
xmc VCAL GC X WC sg13_lv_nmos w=20u l=0.13u ng=10  ; copy of MS

* sampling switch and its dummy
* MX turns off before the select switch, so its falling gate sets the sampling instant for
* both paths, and a calibration sees the same switch and charge injection as a sample.
xmx X GD CM WX sg13_lv_nmos w=12u l=0.13u ng=4     ; narrower than MS, since its channel charge lands on CM
xmxd CM GH CM WX sg13_lv_nmos w=6u l=0.13u ng=2    ; half of MX, in MX's p-well, on in hold

* transfer switch and dummy
* Thick oxide for MT and MR holds the leakage off CS to a few pA at fast_hot.
xmt CM T CS VSS sg13_hv_nmos w=4u l=0.45u ng=1      ; as for 150 fF, shares CM onto CS within P2
xmtd CS TB CS VSS sg13_hv_nmos w=2u l=0.45u ng=1    ; half of MT

* slave reset
xmr CS R VSS VSS sg13_hv_nmos w=3u l=1u ng=1        ; L = 1 um for leakage, narrow because its channel charge pushes CS below VSS at turn-off

* hold capacitors, bottom plate on VSS
xcm CM VSS cap_cmim w=10.6u l=10.6u                 ; 170 fF, above the 150 fF that kT/C needs, for bandwidth
xcs CS VSS cap_cmim w=10.6u l=10.6u                 ; 170 fF, k = 0.5

.ends sampler
