* Strobe driver with bootstrapped gates
.subckt strobe_driver CLKS ARM CALS VIN VCAL X GS GC GD GH WS WC WX VDD VSS

* invert the sample clock for the latch
xmckn clock_bar CLKS VSS VSS sg13_lv_nmos w=0.74u l=0.13u       ; minimum inverter, one latch gate
xmckp clock_bar CLKS VDD VDD sg13_lv_pmos w=1.12u l=0.13u       ; minimum inverter, one latch gate
xwck clock_bar VSS cparasitic c=1f

* latch ARM while CLKS is low
* The sequencer moves ARM 0.4 ns after a rising CLKS edge, while this latch is closed, so the
* gate passes the whole next high phase and never a runt.
xmlan ARM clock_bar armed VSS sg13_lv_nmos w=0.5u l=0.13u       ; passes a full low, the pFET the high
xmlap ARM CLKS armed VDD sg13_lv_pmos w=0.5u l=0.13u            ; passes a full high
xmlon armed_bar armed VSS VSS sg13_lv_nmos w=0.74u l=0.13u      ; drives the keeper only
xmlop armed_bar armed VDD VDD sg13_lv_pmos w=1.12u l=0.13u      ; drives the keeper only
xmlkn armed armed_bar VSS VSS sg13_lv_nmos w=0.3u l=1u          ; keeper, about a tenth of the input gate
xmlkp armed armed_bar VDD VDD sg13_lv_pmos w=0.3u l=1u          ; keeper, about a tenth of the input gate
xwarm armed VSS cparasitic c=1f

* gate the clock
* The NAND takes CLKS itself, not clock_bar, so CLKS holds the gate shut before the latch
* opens at the falling edge. With ARM low its stack node stays at VSS, and no node after
* this gate moves.
xmgan gated_clock_bar armed gated_stack VSS sg13_lv_nmos w=0.74u l=0.13u  ; series pair, only opens the gate
xmgcn gated_stack CLKS VSS VSS sg13_lv_nmos w=0.74u l=0.13u               ; series pair, only opens the gate
xmgcp gated_clock_bar CLKS VDD VDD sg13_lv_pmos w=1.12u l=0.13u           ; its rise starts the sampling edge
xmgap gated_clock_bar armed VDD VDD sg13_lv_pmos w=1.12u l=0.13u          ; holds the gate shut
xmgbn gated_clock gated_clock_bar VSS VSS sg13_lv_nmos w=1.48u l=0.13u    ; four gate inputs, its fall carries the sampling edge
xmgbp gated_clock gated_clock_bar VDD VDD sg13_lv_pmos w=2.24u l=0.13u    ; four gate inputs
xwgcb gated_clock_bar VSS cparasitic c=1f
xwgc gated_clock VSS cparasitic c=3f

* delay the gated clock
* The delay is uneven on purpose. The select closes 0.3 ns after MX, as it did with the kit
* delay cell, and MX opens 0.14 ns after the select.
xmdan delay_ramp gated_clock VSS VSS sg13_lv_nmos w=0.3u l=0.25u   ; long channel, MX opens 0.14 ns after the select
xmdap delay_ramp gated_clock VDD VDD sg13_lv_pmos w=0.45u l=0.4u   ; longer still, the select closes 0.3 ns after MX
xmdbn gated_late delay_ramp VSS VSS sg13_lv_nmos w=0.74u l=0.13u   ; squares the ramp, three gate inputs
xmdbp gated_late delay_ramp VDD VDD sg13_lv_pmos w=1.12u l=0.13u   ; squares the ramp, three gate inputs
xwdr delay_ramp VSS cparasitic c=1f
xwgl gated_late VSS cparasitic c=3f

* nest the sampling pulse inside the select pulse
* The select opens with the gated clock and closes one delay after it. MX opens one delay after
* the gated clock, once the select switch conducts, and closes with it, so its falling gate is
* the sampling instant for both paths. Each select pulse comes from one OR-AND-invert gate of
* the gated clock, its late copy and the steering level.
xmian cal_bar CALS VSS VSS sg13_lv_nmos w=0.74u l=0.13u    ; minimum inverter
xmiap cal_bar CALS VDD VDD sg13_lv_pmos w=1.12u l=0.13u    ; minimum inverter
xmsan pulse_s_bar cal_bar select_s VSS sg13_lv_nmos w=1.48u l=0.13u           ; two inputs of the plate logic
xmsbn select_s gated_clock VSS VSS sg13_lv_nmos w=1.48u l=0.13u               ; two inputs of the plate logic
xmscn select_s gated_late VSS VSS sg13_lv_nmos w=1.48u l=0.13u                ; two inputs of the plate logic
xmsap pulse_s_bar cal_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u                ; only holds it high while MC is selected
xmsbp select_s_stack gated_clock VDD VDD sg13_lv_pmos w=3.36u l=0.13u         ; series pair, wide for a quick turn-off of MS
xmscp pulse_s_bar gated_late select_s_stack VDD sg13_lv_pmos w=3.36u l=0.13u  ; series pair, wide for a quick turn-off of MS
xwps pulse_s_bar VSS cparasitic c=2f
xmcan pulse_c_bar CALS select_c VSS sg13_lv_nmos w=1.48u l=0.13u              ; copy of the MS select
xmcbn select_c gated_clock VSS VSS sg13_lv_nmos w=1.48u l=0.13u               ; copy
xmccn select_c gated_late VSS VSS sg13_lv_nmos w=1.48u l=0.13u                ; copy
xmcap pulse_c_bar CALS VDD VDD sg13_lv_pmos w=1.12u l=0.13u                   ; copy
xmcbp select_c_stack gated_clock VDD VDD sg13_lv_pmos w=3.36u l=0.13u         ; copy
xmccp pulse_c_bar gated_late select_c_stack VDD sg13_lv_pmos w=3.36u l=0.13u  ; copy
xwpc pulse_c_bar VSS cparasitic c=2f
xmxan pulse_x_bar gated_late sample_stack VSS sg13_lv_nmos w=1.48u l=0.13u    ; series pair
xmxbn sample_stack gated_clock VSS VSS sg13_lv_nmos w=1.48u l=0.13u           ; series pair
xmxap pulse_x_bar gated_clock VDD VDD sg13_lv_pmos w=2.24u l=0.13u            ; its rise carries the sampling edge
xmxbp pulse_x_bar gated_late VDD VDD sg13_lv_pmos w=1.12u l=0.13u             ; opens MX, not timing critical
xwpx pulse_x_bar VSS cparasitic c=2f

* sequence the MS plates
* At turn-on each bottom plate leaves VSS first, is then switched to its input, and only then does
* the gate drive release, so neither plate floats while the gate charges. At turn-off the input
* switch and the top-plate switch open together, and both plates go back to their rails one buffer
* after the gate discharge starts. The top-plate charge switch opens on the pulse itself, ahead of
* the top-plate switch, so the two never conduct together. Each reset is the inverse of its
* charge_*_bar and is taken from it.
xmqsan charge_s_bar pulse_s_bar charge_s_stack VSS sg13_lv_nmos w=0.74u l=0.13u     ; series pair
xmqsbn charge_s_stack discharge_s_late VSS VSS sg13_lv_nmos w=0.74u l=0.13u         ; series pair
xmqsap charge_s_bar pulse_s_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u                ; one charge switch and an inverter
xmqsbp charge_s_bar discharge_s_late VDD VDD sg13_lv_pmos w=1.12u l=0.13u           ; one charge switch and an inverter
xmrsn reset_s charge_s_bar VSS VSS sg13_lv_nmos w=0.74u l=0.13u                     ; one reset switch and a NOR input
xmrsp reset_s charge_s_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u                     ; one reset switch and a NOR input
xmksan connect_s reset_s VSS VSS sg13_lv_nmos w=1.48u l=0.13u                       ; holds the input switch open in reset
xmksbn connect_s pulse_s_bar VSS VSS sg13_lv_nmos w=2.22u l=0.13u                   ; wider, its pull sets how fast GS falls
xmksap connect_s_stack reset_s VDD VDD sg13_lv_pmos w=2.24u l=0.13u                 ; series pair, input switch and discharge driver
xmksbp connect_s pulse_s_bar connect_s_stack VDD sg13_lv_pmos w=2.24u l=0.13u       ; series pair, input switch and discharge driver
xmlsan late_s_bar discharge_s VSS VSS sg13_lv_nmos w=0.55u l=0.13u                  ; late copy, timing only
xmlsap late_s_bar discharge_s VDD VDD sg13_lv_pmos w=0.84u l=0.13u                  ; late copy, timing only
xmlsbn discharge_s_late late_s_bar VSS VSS sg13_lv_nmos w=0.74u l=0.13u             ; park, keeper and NAND gates
xmlsbp discharge_s_late late_s_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u             ; park, keeper and NAND gates
xwqs charge_s_bar VSS cparasitic c=1f
xwrs reset_s VSS cparasitic c=1f
xwks connect_s VSS cparasitic c=2f
xwls late_s_bar VSS cparasitic c=1f
xwlls discharge_s_late VSS cparasitic c=2f

* sequence the MC plates
xmqcan charge_c_bar pulse_c_bar charge_c_stack VSS sg13_lv_nmos w=0.74u l=0.13u     ; copy of the MS plates
xmqcbn charge_c_stack discharge_c_late VSS VSS sg13_lv_nmos w=0.74u l=0.13u         ; copy
xmqcap charge_c_bar pulse_c_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u                ; copy
xmqcbp charge_c_bar discharge_c_late VDD VDD sg13_lv_pmos w=1.12u l=0.13u           ; copy
xmrcn reset_c charge_c_bar VSS VSS sg13_lv_nmos w=0.74u l=0.13u                     ; copy
xmrcp reset_c charge_c_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u                     ; copy
xmkcan connect_c reset_c VSS VSS sg13_lv_nmos w=1.48u l=0.13u                       ; copy
xmkcbn connect_c pulse_c_bar VSS VSS sg13_lv_nmos w=2.22u l=0.13u                   ; copy
xmkcap connect_c_stack reset_c VDD VDD sg13_lv_pmos w=2.24u l=0.13u                 ; copy
xmkcbp connect_c pulse_c_bar connect_c_stack VDD sg13_lv_pmos w=2.24u l=0.13u       ; copy
xmlcan late_c_bar discharge_c VSS VSS sg13_lv_nmos w=0.55u l=0.13u                  ; copy
xmlcap late_c_bar discharge_c VDD VDD sg13_lv_pmos w=0.84u l=0.13u                  ; copy
xmlcbn discharge_c_late late_c_bar VSS VSS sg13_lv_nmos w=0.74u l=0.13u             ; copy
xmlcbp discharge_c_late late_c_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u             ; copy
xwqc charge_c_bar VSS cparasitic c=1f
xwrc reset_c VSS cparasitic c=1f
xwkc connect_c VSS cparasitic c=2f
xwlc late_c_bar VSS cparasitic c=1f
xwllc discharge_c_late VSS cparasitic c=2f

* sequence the MX plates
* discharge_x_late comes from the first stage of the GH buffer below.
xmqxan charge_x_bar pulse_x_bar charge_x_stack VSS sg13_lv_nmos w=0.74u l=0.13u     ; copy of the MS plates
xmqxbn charge_x_stack discharge_x_late VSS VSS sg13_lv_nmos w=0.74u l=0.13u         ; copy
xmqxap charge_x_bar pulse_x_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u                ; copy
xmqxbp charge_x_bar discharge_x_late VDD VDD sg13_lv_pmos w=1.12u l=0.13u           ; copy
xmrxn reset_x charge_x_bar VSS VSS sg13_lv_nmos w=0.74u l=0.13u                     ; copy
xmrxp reset_x charge_x_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u                     ; copy
xmkxan connect_x reset_x VSS VSS sg13_lv_nmos w=1.48u l=0.13u                       ; copy
xmkxbn connect_x pulse_x_bar VSS VSS sg13_lv_nmos w=1.52u l=0.13u                   ; sets the sampling edge, see below
xmkxap connect_x_stack reset_x VDD VDD sg13_lv_pmos w=2.24u l=0.13u                 ; copy
xmkxbp connect_x pulse_x_bar connect_x_stack VDD sg13_lv_pmos w=2.24u l=0.13u       ; copy
xwqx charge_x_bar VSS cparasitic c=1f
xwrx reset_x VSS cparasitic c=1f
xwkx connect_x VSS cparasitic c=2f
xmkxanb connect_xb reset_x VSS VSS sg13_lv_nmos w=1.48u l=0.13u                  ; copy for the other half of the bottom-plate switch
xmkxbnb connect_xb pulse_x_bar VSS VSS sg13_lv_nmos w=1.52u l=0.13u              ; copy for the other half of the bottom-plate switch
xmkxapb connect_xb_stack reset_x VDD VDD sg13_lv_pmos w=2.24u l=0.13u           ; copy for the other half of the bottom-plate switch
xmkxbpb connect_xb pulse_x_bar connect_xb_stack VDD sg13_lv_pmos w=2.24u l=0.13u ; copy for the other half of the bottom-plate switch
xwkxb connect_xb VSS cparasitic c=2f

* drive the select gates
xmdsn discharge_s connect_s VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8    ; eight fingers, GS falls in about 16 ps
xmdsp discharge_s connect_s VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8    ; eight fingers, GS falls in about 16 ps
xmdcn discharge_c connect_c VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8    ; copy
xmdcp discharge_c connect_c VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8    ; copy
xwds discharge_s VSS cparasitic c=3f
xwdc discharge_c VSS cparasitic c=3f

* drive the sampling edge
* xoffx pulls GD down as discharge_x rises, so this inverter and the pulse side of the connect_x
* NOR set the sampling edge. With the wire loads they give discharge_x the rise it had from the
* kit cells, and GD falls in about 14 ps at typical. The held CM moves with this edge, by 0.5 mV
* for a GD fall 0.6 ps faster at typical, so check it after resizing either one.
* connect_x also drives half of MX's bottom-plate switch, whose gate charge follows the plate.
* On a moving input the plate lags X, so the edge comes later on a rising input, which offsets
* the head's own delay that grows with the input's slope. On a settled level the same load moves
* the edge with the level. At slow_cold a 1 GHz sine at 90% of the range gave a second harmonic
* of -40.6 dBc with the whole switch on its own NOR and -50.4 dBc with half of it here, where the
* delay across seven settled levels spread by 3.4 ps. With all of it here the kit-cell driver gave
* -52.2 dBc and 4.7 ps. A narrower switch kept here alone settled the plate too slowly for the
* sweep window.
xmdxn discharge_x connect_x VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8    ; eight fingers, as the kit inverter it replaces
xmdxp discharge_x connect_x VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8    ; eight fingers, as the kit inverter it replaces
xwdx discharge_x VSS cparasitic c=3f

* hold gate
* GH turns on the dummy of MX and parks MX's p-well once MX is off. discharge_x_late shares
* the first stage of its buffer.
xmhan hold_bar discharge_x VSS VSS sg13_lv_nmos w=0.74u l=0.13u          ; first stage of a four-times buffer
xmhap hold_bar discharge_x VDD VDD sg13_lv_pmos w=1.68u l=0.13u          ; first stage of a four-times buffer
xmhbn GH hold_bar VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4              ; dummy of MX, park and keeper gates
xmhbp GH hold_bar VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4              ; dummy of MX, park and keeper gates
xmlxn discharge_x_late hold_bar VSS VSS sg13_lv_nmos w=0.74u l=0.13u     ; two NAND gates
xmlxp discharge_x_late hold_bar VDD VDD sg13_lv_pmos w=1.12u l=0.13u     ; two NAND gates
xwhb hold_bar VSS cparasitic c=1f
xwgh GH VSS cparasitic c=3f
xwlx discharge_x_late VSS cparasitic c=1f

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
xinx boot_bottom_x connect_x X VSS sg13_lv_nmos w=3u l=0.13u ng=1           ; half of the bottom-plate switch, on the NOR that times the sampling edge
xinxb boot_bottom_x connect_xb X VSS sg13_lv_nmos w=3u l=0.13u ng=1         ; other half, on a NOR of its own, so the plate settles as with 6 um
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
