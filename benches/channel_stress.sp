Gisamp channel, terminal voltages of every MOS device
* Sample 0.35 V through both switches, the datasheet's absolute maximum input, where the
* bootstrapped gates rise highest.
.param vcal_low=0.070 vcal_high=0.350 vin_mid=0.350 vin_top=0.350 vin_bottom=0.040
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
