Gisamp channel, two calibrations and a mid-range input
.param vcal_low=0.070 vcal_high=0.266 vin_mid=0.168 vin_top=0.296 vin_bottom=0.040
.param strobe_offset=3.3n
.include benches/channel_body.inc
.include benches/channel_control.inc
.end
