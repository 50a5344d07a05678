Gisamp input noise estimate, followers and comparator in track mode
.include cells/bias.spice
.include cells/follower.spice
.include cells/comparator.spice

* supplies and bias
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xbias IBIAS NB VDD 0 bias

* held sample and DAC level at mid range, the sample carrying the test signal
vsignal held 0 dc 0.084 ac 1
vreference dac 0 dc 0.084
xsignal held INP IBIAS VDD 0 follower
xreference dac INN IBIAS VDD 0 follower

* comparator tracking, LT held low by a kit buffer
vlatch latch_in 0 0
xlatch LT latch_in VDD 0 sg13g2_buf_2
xcomparator INP INN LT COMP NB VDD 0 comparator

.control
op

* gain from the held node to the preamp outputs
ac dec 1 1meg 1meg
let gain = mag(v(xcomparator.outp) - v(xcomparator.outm))
let gain_dc = gain
set preamp_gain = "$&gain_dc"
echo "* preamp gain from the held node: $preamp_gain"

* output noise from 1 MHz up, referred to the held node
* Below 1 MHz the noise changes too little within one conversion to count
* as noise; it acts as offset, which calibration removes.
noise v(xcomparator.outp, xcomparator.outm) vsignal dec 20 1meg 100g
setplot noise2
let buffer_rms = onoise_total / $preamp_gain
let buffer_uv = buffer_rms * 1e6
echo "buffer_noise_uv = $&buffer_uv"

* sampled capacitors of the design
echo "master_ff = 150"
echo "slave_ff = 150"
echo "dac_ff = 400"
.endc
.end
