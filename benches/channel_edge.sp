Gisamp channel with the strobe edge 0.1 ns after a CLKC edge
.param vcal_low=0.070 vcal_high=0.266 vin_mid=0.168 vin_top=0.296 vin_bottom=0.040
.param strobe_offset=0.1n
.include benches/channel_body.inc
.include benches/channel_control.inc
.end
