* Master-slave sampling switches
.subckt sampler VIN VCAL GS GC GD GH T TB R X CM CS BS BC BX VDD VSS

* select switches onto X
* Each sits in its own isolated p-well, whose bulk (BS, BC) is switched from outside the cell.
* MC is an exact copy of MS, so a calibration sees the same switch as a sample.
xms VIN GS X BS sg13_lv_nmos w=16u l=0.13u ng=8     ; selects the input path
xmc VCAL GC X BC sg13_lv_nmos w=16u l=0.13u ng=8    ; copy of MS, selects the calibration path

* sampling switch and its dummy, one isolated p-well on BX
xmx X GD CM BX sg13_lv_nmos w=10u l=0.13u ng=4      ; sets the sampling instant for both paths
xmxd CM GH CM BX sg13_lv_nmos w=5u l=0.13u ng=2     ; half of MX

* transfer switch and dummy
* Thick oxide for MT and MR keeps their leakage off CS.
xmt CM T CS VSS sg13_hv_nmos w=4u l=0.45u ng=1      ; moves the CM charge onto CS in P2
xmtd CS TB CS VSS sg13_hv_nmos w=2u l=0.45u ng=1    ; half of MT

* slave reset
xmr CS R VSS VSS sg13_hv_nmos w=6u l=1u ng=2        ; L = 1 um for leakage

* hold capacitors, bottom plate on VSS
xcm CM VSS cap_cmim w=11.5u l=11.5u                 ; 200 fF
xcs CS VSS cap_cmim w=11.5u l=11.5u                 ; 200 fF
.ends sampler
