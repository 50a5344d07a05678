* Strobe driver with bootstrapped gates
.subckt strobe_driver CLKS ARM CALS VIN VCAL X GS GC GD GH WS WC WX VDD VSS

* buffer the sample clock
xbufclk clock CLKS VDD VSS sg13g2_buf_2

* pass one high phase
* ARM is latched while CLKS is low, so the gate opens for the whole next high phase and never cuts one short.
xgate gated_clock clock ARM VDD VSS sg13g2_lgcp_1

* nest the sampling pulse inside the select pulse
* The select opens with the gated clock and closes one delay cell after it. MX opens one delay
* cell after the gated clock, once the select switch conducts, and closes with it, so its
* falling gate is the sampling instant for both paths.
xdelay gated_late gated_clock VDD VSS sg13g2_dlygate4sd1_1
xselect select gated_clock gated_late VDD VSS sg13g2_or2_2
xsample pulse_x_bar gated_clock gated_late VDD VSS sg13g2_nand2_2

* steer the select
xinvcal cal_bar CALS VDD VSS sg13g2_inv_1
xnands pulse_s_bar select cal_bar VDD VSS sg13g2_nand2_2
xnandc pulse_c_bar select CALS VDD VSS sg13g2_nand2_2

* sequence the plates
* At turn-on each bottom plate leaves VSS first, is then switched to its input, and only then does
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
xresetx reset_x pulse_x_bar discharge_x_late VDD VSS sg13g2_and2_1
xconnectx connect_x reset_x pulse_x_bar VDD VSS sg13g2_nor2_2
xchargex charge_x_bar pulse_x_bar discharge_x_late VDD VSS sg13g2_nand2_1
xdischx discharge_x connect_x VDD VSS sg13g2_inv_8
xdelx discharge_x_late discharge_x VDD VSS sg13g2_buf_1

* hold gate
* GH turns on the dummy of MX and parks MX's p-well once MX is off.
xhold GH discharge_x VDD VSS sg13g2_buf_4

* bootstrap for MS
* While off, the capacitor is charged to VDD between VDD and VSS. While on, its bottom plate
* sits on VIN and its top plate on GS, so GS is VIN plus about 0.95 VDD, and the p-well of MS
* sits on VIN, so VGS stays near 0.95 VDD over the input range. The charge switch has its
* well on the top plate, which rises above VDD while on.
xcbs boot_top_s boot_bottom_s cap_cmim w=27u l=27u                              ; 1.1 pF, twenty times the gate load, so the gate droops half as far over a 5 ns strobe
xchs boot_top_s charge_s_bar VDD boot_top_s sg13_lv_pmos w=2u l=0.13u ng=1  ; recharges the top plate within the low phase
xrbs boot_bottom_s reset_s VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1           ; returns the bottom plate to VSS within the low phase
xins boot_bottom_s connect_s VIN VSS sg13_lv_nmos w=8u l=0.13u ng=4         ; bottom plate within 3 mV of VIN 0.2 ns after GS rises at slow_cold
xtops GS discharge_s boot_top_s boot_top_s sg13_lv_pmos w=6u l=0.13u ng=2     ; well on the top plate, the highest node
xoffs GS discharge_s VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2                 ; gate fall about 20 ps
xwbs boot_top_s VSS cparasitic c=2f

* p-well of MS
xties WS GS VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1          ; ties the p-well to VIN while MS conducts
xparks WS discharge_s_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; parks it on VSS once GS has fallen

* bootstrap for MC, a copy of the one for MS
xcbc boot_top_c boot_bottom_c cap_cmim w=27u l=27u                              ; copy
xchc boot_top_c charge_c_bar VDD boot_top_c sg13_lv_pmos w=2u l=0.13u ng=1  ; copy
xrbc boot_bottom_c reset_c VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1           ; copy
xinc boot_bottom_c connect_c VCAL VSS sg13_lv_nmos w=8u l=0.13u ng=4        ; copy
xtopc GC discharge_c boot_top_c boot_top_c sg13_lv_pmos w=6u l=0.13u ng=2     ; copy
xoffc GC discharge_c VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2                 ; copy
xwbc boot_top_c VSS cparasitic c=2f

* p-well of MC
xtiec WC GC VCAL VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; copy
xparkc WC discharge_c_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   ; copy

* bootstrap for MX
* Its bottom plate follows X, the source side of MX, so VGS of MX is the same for every input.
xcbx boot_top_x boot_bottom_x cap_cmim w=22u l=22u                              ; 730 fF, twenty times the gate load of MX
xchx boot_top_x charge_x_bar VDD boot_top_x sg13_lv_pmos w=2u l=0.13u ng=1  ; recharges the top plate within the low phase
xrbx boot_bottom_x reset_x VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1           ; returns the bottom plate to VSS within the low phase
xinx boot_bottom_x connect_x X VSS sg13_lv_nmos w=6u l=0.13u ng=2           ; bottom plate within 3 mV of X before GD rises at slow_cold
xtopx GD discharge_x boot_top_x boot_top_x sg13_lv_pmos w=4u l=0.13u ng=2     ; well on the top plate
xoffx GD discharge_x VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2                 ; sampling edge, gate fall about 20 ps
xwbx boot_top_x VSS cparasitic c=2f

* p-well of MX
xtiex WX GD X VSS sg13_lv_nmos w=1u l=0.13u ng=1            ; ties the p-well to X while MX conducts
xparkx WX GH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1         ; parks it on VSS in hold

* keeper of X
* Three switches in series hold X on VSS only while MS, MC and MX are all off, so MX leaks
* the same in both paths whatever VIN does after the strobe. The channel charge of MS still
* takes X to about -0.2 V for half a nanosecond after the select opens, before the keeper
* brings it back. MX is already off by then.
xkeeps X discharge_s_late keep_sc VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; weak, 0.5 um
xkeepc keep_sc discharge_c_late keep_cx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xkeepx keep_cx GH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends strobe_driver
