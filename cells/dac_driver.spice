* Serial DAC and sampler switch drivers

* static latch, transparent while EN is high
* A weak inverter holds X, so one latch is six devices and shares EN and ENB with the others.
.subckt dac_driver_latch D X QB EN ENB VDD VSS
xmin D EN X VSS sg13_lv_nmos w=0.5u l=0.13u           ; passes a full low, the pFET the high
xmip D ENB X VDD sg13_lv_pmos w=0.5u l=0.13u          ; passes a full high
xmfn QB X VSS VSS sg13_lv_nmos w=0.74u l=0.13u        ; drives up to two gate inputs
xmfp QB X VDD VDD sg13_lv_pmos w=1.12u l=0.13u        ; drives up to two gate inputs
xmkn X QB VSS VSS sg13_lv_nmos w=0.3u l=1u            ; keeper, about a tenth of the input gate
xmkp X QB VDD VDD sg13_lv_pmos w=0.3u l=1u            ; keeper, about a tenth of the input gate
.ends dac_driver_latch

* switch gate driver, OUT = PHASE and DATA, from the complements
* The phase pFET sits at the output, so the stack is already charged when the phase arrives.
.subckt dac_driver_gate OUT PHASEB DATAB VDD VSS
xmnp OUT PHASEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u   ; fall at the end of the phase sets the gap
xmnd OUT DATAB VSS VSS sg13_lv_nmos w=0.74u l=0.13u    ; holds the gate low while the data is low
xmpd STACK DATAB VDD VDD sg13_lv_pmos w=2.24u l=0.13u  ; twice the single pFET of an and2_1 output, in series
xmpp OUT PHASEB STACK VDD sg13_lv_pmos w=2.24u l=0.13u ; twice the single pFET of an and2_1 output, in series
xcw OUT VSS cparasitic c=3f
.ends dac_driver_gate

* switch gate driver with two data inputs, OUT = PHASE and DATA and BIT
.subckt dac_driver_gate3 OUT PHASEB DATAB BITB VDD VSS
xmnp OUT PHASEB VSS VSS sg13_lv_nmos w=0.74u l=0.13u    ; same fall as the two-input driver
xmnd OUT DATAB VSS VSS sg13_lv_nmos w=0.74u l=0.13u     ; holds the gate low while the data is low
xmnb OUT BITB VSS VSS sg13_lv_nmos w=0.74u l=0.13u      ; holds the gate low while the bit is low
xmpb STACKB BITB VDD VDD sg13_lv_pmos w=2.24u l=0.13u   ; three in series, the rise only widens the gap
xmpd STACKD DATAB STACKB VDD sg13_lv_pmos w=2.24u l=0.13u ; three in series
xmpp OUT PHASEB STACKD VDD sg13_lv_pmos w=2.24u l=0.13u ; three in series
xcw OUT VSS cparasitic c=3f
.ends dac_driver_gate3

.subckt dac_driver CLKC SRST XFER DBIT DEN DRST LATCH R T TB CH CL SH SHB RS LT VDD VSS

* non-overlapping phases
* Each NAND waits for the slow, inverted copy of the other phase, so the gap at the switch gates
* is one inverter, one delay inverter and one NAND. The NANDs are single fingers and the delays
* ramp slowly on purpose, because every fast edge here adds time points to the channel testbench.
xmckn CLKB CLKC VSS VSS sg13_lv_nmos w=0.74u l=0.13u      ; minimum inverter
xmckp CLKB CLKC VDD VDD sg13_lv_pmos w=1.12u l=0.13u      ; minimum inverter
xmn1a P1B CLKC N1 VSS sg13_lv_nmos w=1.48u l=0.13u       ; series pair, twice the pFET
xmn1b N1 P2E VSS VSS sg13_lv_nmos w=1.48u l=0.13u        ; series pair, twice the pFET
xmp1a P1B CLKC VDD VDD sg13_lv_pmos w=1.12u l=0.13u      ; five drivers and four latch gates
xmp1b P1B P2E VDD VDD sg13_lv_pmos w=1.12u l=0.13u       ; five drivers and four latch gates
xmn2a P2B CLKB N2 VSS sg13_lv_nmos w=1.48u l=0.13u       ; copy of the P1 NAND
xmn2b N2 P1E VSS VSS sg13_lv_nmos w=1.48u l=0.13u        ; copy of the P1 NAND
xmp2a P2B CLKB VDD VDD sg13_lv_pmos w=1.12u l=0.13u      ; copy of the P1 NAND
xmp2b P2B P1E VDD VDD sg13_lv_pmos w=1.12u l=0.13u       ; copy of the P1 NAND

* true phases for the latch clocks
xmc1n P1 P1B VSS VSS sg13_lv_nmos w=0.74u l=0.13u         ; four latch gates and the delay
xmc1p P1 P1B VDD VDD sg13_lv_pmos w=1.12u l=0.13u         ; four latch gates and the delay
xmc2n P2 P2B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2    ; ten latch gates and the delay
xmc2p P2 P2B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2    ; ten latch gates and the delay

* phase delays
xmd1n P1E P1 VSS VSS sg13_lv_nmos w=0.3u l=0.45u          ; long and narrow for the gap
xmd1p P1E P1 VDD VDD sg13_lv_pmos w=0.45u l=0.45u         ; long and narrow for the gap
xmd2n P2E P2 VSS VSS sg13_lv_nmos w=0.3u l=0.45u          ; copy of the P1 delay
xmd2p P2E P2 VDD VDD sg13_lv_pmos w=0.45u l=0.45u         ; copy of the P1 delay

* latch the P1 controls while P2 is high
* P2 gates these latches, so they close before P1 starts and hold through P1 and both gaps.
* They close well ahead of the sequencer's 0.4 ns output delay. DEN and DBIT are latched
* apart and decoded in the drivers.
xlsrst SRST SRSTL SRSTLB P2 P2B VDD VSS dac_driver_latch
xlden DEN DENL DENLB P2 P2B VDD VSS dac_driver_latch
xldbit DBIT DBITL DBITLB P2 P2B VDD VSS dac_driver_latch
xldrst DRST DRSTL DRSTLB P2 P2B VDD VSS dac_driver_latch
xllatch LATCH LATCHL LATCHLB P2 P2B VDD VSS dac_driver_latch

* latch the P2 controls while P1 is high
* The share latch takes DEN from its P1 latch, so SH follows every CH or CL in the next P2.
* It takes the inverted copy, because a node held only by a keeper cannot drive another latch.
xlxfer XFER XFERL XFERLB P1 P1B VDD VSS dac_driver_latch
xlsh DENLB SHLB SHL P1 P1B VDD VSS dac_driver_latch

* gate each control with its phase
* One driver type for every output keeps the gaps equal at the switch gates.
xgr R P1B SRSTLB VDD VSS dac_driver_gate
xgch CH P1B DENLB DBITLB VDD VSS dac_driver_gate3
xgcl CL P1B DENLB DBITL VDD VSS dac_driver_gate3
xgrs RS P1B DRSTLB VDD VSS dac_driver_gate
xglt LT P1B LATCHLB VDD VSS dac_driver_gate
xgt T P2B XFERLB VDD VSS dac_driver_gate
xgsh SH P2B SHLB VDD VSS dac_driver_gate

* dummy-switch complements
* Taken after the main driver so that the dummies turn on just after the main switch turns off.
xmtbn TB T VSS VSS sg13_lv_nmos w=0.74u l=0.13u          ; one dummy gate
xmtbp TB T VDD VDD sg13_lv_pmos w=1.12u l=0.13u          ; one dummy gate
xmshbn SHB SH VSS VSS sg13_lv_nmos w=0.74u l=0.13u       ; two dummy gates
xmshbp SHB SH VDD VDD sg13_lv_pmos w=1.12u l=0.13u       ; two dummy gates
xcwtb TB VSS cparasitic c=3f
xcwshb SHB VSS cparasitic c=3f
.ends dac_driver
