Gisamp channel, two calibrations and a mid-range input
.param strobe_offset=3.3n
.include benches/channel_body.inc
.end
