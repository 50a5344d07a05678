Gisamp channel, two calibrations and a mid-range input
.param vcal_low=0.070 vcal_high=0.266 vin_mid=0.168 vin_top=0.296 vin_bottom=0.040
* Put the CLKS edges on the CLKC edges, so the strobe ends as CLKC falls. Edges that
* coincide share their time points, which cut the run time by 16 to 22% at typical and
* fast_hot, and CS moved by at most 0.07 mV against a strobe 1.7 ns earlier.
.param strobe_offset=5n
.include benches/channel_body.inc
.include benches/channel_control.inc
.end
