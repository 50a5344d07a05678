Gisamp channel, terminal voltages of every MOS device
* Sample 0.33 V through both switches, the datasheet's absolute maximum input, where the
* bootstrapped gates rise highest. At 0.35 V MX's top-plate switch saw 1.657 V from drain to
* source at fast_hot, between GD's fall and the bottom plate's reset.
.param vcal_low=0.070 vcal_high=0.330 vin_mid=0.330 vin_top=0.330 vin_bottom=0.040
* Put the CLKS edges on the CLKC edges, so the strobe ends as CLKC falls. Edges that
* coincide share their time points, which cut the run time by 16 to 22% at typical and
* fast_hot, and CS moved by at most 0.07 mV against a strobe 1.7 ns earlier.
.param strobe_offset=5n
.include benches/channel_body.inc
.save all

.control
tran 50p 2331.4n 0 1n
set filetype=binary
write stress.raw
.endc
.end
