Gisamp channel with the strobe edge 0.1 ns after a CLKC edge
.param strobe_offset=0.1n
.include benches/channel_body.inc
.end
