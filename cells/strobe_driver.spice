* Strobe driver with bootstrapped gates
.subckt strobe_driver CLKS ARM CALS VIN VCAL GS GC GD VDD VSS

* buffer the sample clock
xbufclk clock CLKS VDD VSS sg13g2_buf_2

* pass one high phase
* ARM is latched while CLKS is low, so the gate opens for the whole next high phase and never cuts one short.
xgate gated_clock clock ARM VDD VSS sg13g2_lgcp_1

* steer the pulse
xinvcal cal_bar CALS VDD VSS sg13g2_inv_1
xnands pulse_s_bar gated_clock cal_bar VDD VSS sg13g2_nand2_2
xnandc pulse_c_bar gated_clock CALS VDD VSS sg13g2_nand2_2

* sequence the plates
* At turn-on each bottom plate leaves VB first, is then switched to its input, and only then does
* the gate drive release, so neither plate floats while the gate charges. At turn-off the input
* switch and the top-plate switch open together, and both plates go back to their rails one buffer
* after the gate discharge starts. The top-plate charge switch opens on the pulse itself, ahead of
* the top-plate switch, so the two never conduct together.
xresets reset_s pulse_s_bar discharge_s_late VDD VSS sg13g2_and2_1
xconnects connect_s reset_s pulse_s_bar VDD VSS sg13g2_nor2_2
xcharges charge_s_bar pulse_s_bar discharge_s_late VDD VSS sg13g2_nand2_1
xdischs discharge_s connect_s VDD VSS sg13g2_inv_8
xdels discharge_s_late discharge_s VDD VSS sg13g2_buf_1
xresetc reset_c pulse_c_bar discharge_c_late VDD VSS sg13g2_and2_1
xconnectc connect_c reset_c pulse_c_bar VDD VSS sg13g2_nor2_2
xchargec charge_c_bar pulse_c_bar discharge_c_late VDD VSS sg13g2_nand2_1
xdischc discharge_c connect_c VDD VSS sg13g2_inv_8
xdelc discharge_c_late discharge_c VDD VSS sg13g2_buf_1

* dummy gate
* A separate inverter drives the dummy, because the slow rise of an and2 output left CM
* moving for 300 ps after the strobe.
xgdn dummy_bar discharge_s discharge_c VDD VSS sg13g2_nand2_2
xgd GD dummy_bar VDD VSS sg13g2_inv_4

* bottom-plate reference
* VB = 0.3 VDD is at least 0.324 V, above the top of the input range at every supply.
* Each strobe returns its gate charge into VB at the plate reset, so VB rises with the strobe
* rate. A strobe in every 100 MHz cycle lifts it from 0.36 V to 0.43 V within 40 ns at typical.
xrvbt VDD vb VSS rhigh w=0.5u l=70u                             ; 7 of 10 parts, about 4.4 uA
xrvbb vb VSS VSS rhigh w=0.5u l=30u                             ; 3 of 10 parts
xcvb vb VSS cap_cmim w=26u l=26u                                ; 1 pF holds VB through one plate reset

* bootstrap for MS
* While off, the capacitor is charged to VDD - VB between VDD and VB. While on, its bottom plate
* sits on VIN and its top plate on GS, so GS is VIN plus most of VDD - VB. VB is above VIN, so
* neither plate settles above VDD or below VSS, and no device holds more than VDD, bulk
* included, beyond edge coupling of a few tens of mV. The plates then need only logic-level
* drive and the pulldown no cascode.
xcbs boot_top_s boot_bottom_s cap_cmim w=17.2u l=17.2u                      ; 450 fF, ten times the gate load, keeps VGS of MS near 0.9 (VDD - VB)
xchs boot_top_s charge_s_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; recharges the top plate within the low phase
xrbs boot_bottom_s reset_s vb VSS sg13_lv_nmos w=2u l=0.13u ng=1        ; returns the bottom plate to VB within the low phase
xins boot_bottom_s connect_s VIN VSS sg13_lv_nmos w=4u l=0.13u ng=2     ; VIN stays below VB, so a logic-level gate is enough
xtops GS discharge_s boot_top_s boot_top_s sg13_lv_pmos w=6u l=0.13u ng=2 ; well on the top plate, which never exceeds VDD
xoffs GS discharge_s VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2             ; gate fall 15 to 24 ps, 90 to 10 %
xwbs boot_top_s VSS cparasitic c=2f

* bootstrap for MC, a copy of the one for MS
xcbc boot_top_c boot_bottom_c cap_cmim w=17.2u l=17.2u                      ; copy
xchc boot_top_c charge_c_bar VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; copy
xrbc boot_bottom_c reset_c vb VSS sg13_lv_nmos w=2u l=0.13u ng=1        ; copy
xinc boot_bottom_c connect_c VCAL VSS sg13_lv_nmos w=4u l=0.13u ng=2    ; copy
xtopc GC discharge_c boot_top_c boot_top_c sg13_lv_pmos w=6u l=0.13u ng=2 ; copy
xoffc GC discharge_c VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2             ; copy
xwbc boot_top_c VSS cparasitic c=2f
.ends strobe_driver
