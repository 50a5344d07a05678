* Serial DAC and sampler switch drivers
.subckt dac_driver CLKC SRST XFER DBIT DEN DRST LATCH R T TB CH CL SH SHB RS LT VDD VSS

* non-overlapping phases
* The loop closes on the buffered phases, so the gap is the delay cell, one NOR and one
* buffer (about 200 ps at typical). The _2 buffers each drive eight gate loads.
xclkb CLKB CLKC VDD VSS sg13g2_inv_1
xnor1 P1N CLKB P2D VDD VSS sg13g2_nor2_1
xnor2 P2N CLKC P1D VDD VSS sg13g2_nor2_1
xbuf1 P1 P1N VDD VSS sg13g2_buf_2
xbuf2 P2 P2N VDD VSS sg13g2_buf_2
xdly1 P1D P1 VDD VSS sg13g2_dlygate4sd1_1
xdly2 P2D P2 VDD VSS sg13g2_dlygate4sd1_1

* decode the bit before latching
xand0 CHD DEN DBIT VDD VSS sg13g2_and2_1
xnor0 CLD DBIT DEN VDD VSS sg13g2_nor2b_1

* latch the P1 controls while P2 is high
* P2 rather than CLKC gates these latches, so their outputs settle before P1 starts and
* never move during P1 or its gaps. They still close well ahead of the 0.4 ns register delay.
xlsrst SRSTL SRST P2 VDD VSS sg13g2_dlhq_1
xlch CHL CHD P2 VDD VSS sg13g2_dlhq_1
xlcl CLL CLD P2 VDD VSS sg13g2_dlhq_1
xldrst DRSTL DRST P2 VDD VSS sg13g2_dlhq_1
xllatch LATCHL LATCH P2 VDD VSS sg13g2_dlhq_1

* latch the P2 controls while P1 is high
xlxfer XFERL XFER P1 VDD VSS sg13g2_dlhq_1
xor0 SHD CHL CLL VDD VSS sg13g2_or2_1
xlsh SHL SHD P1 VDD VSS sg13g2_dlhq_1

* gate each control with its phase
* One gate type for every output keeps the gaps equal at the switch gates.
xandr R P1 SRSTL VDD VSS sg13g2_and2_1
xandch CH P1 CHL VDD VSS sg13g2_and2_1
xandcl CL P1 CLL VDD VSS sg13g2_and2_1
xandrs RS P1 DRSTL VDD VSS sg13g2_and2_1
xandlt LT P1 LATCHL VDD VSS sg13g2_and2_1
xandt T P2 XFERL VDD VSS sg13g2_and2_1
xandsh SH P2 SHL VDD VSS sg13g2_and2_1

* dummy-switch complements
* Taken after the main gate so that the dummies turn on just after the main switch turns off.
xinvt TB T VDD VSS sg13g2_inv_1
xinvsh SHB SH VDD VSS sg13g2_inv_1

* wire loads
xcwr R VSS cparasitic c=3f
xcwt T VSS cparasitic c=3f
xcwtb TB VSS cparasitic c=3f
xcwch CH VSS cparasitic c=3f
xcwcl CL VSS cparasitic c=3f
xcwsh SH VSS cparasitic c=3f
xcwshb SHB VSS cparasitic c=3f
xcwrs RS VSS cparasitic c=3f
xcwlt LT VSS cparasitic c=3f
.ends dac_driver
