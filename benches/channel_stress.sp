Gisamp channel, terminal voltages of every MOS device
* Sample the top of the range through both switches, where the bootstrapped gates rise highest.
.param vcal_low=0.070 vcal_high=0.296 vin_mid=0.296 vin_top=0.296 vin_bottom=0.040
.param strobe_offset=3.3n
.include benches/channel_body.inc
.save all

.control
tran 50p 2331.4n 0 1n
set filetype=binary
write stress.raw
.endc
.end
