Gisamp input noise estimate, followers and comparator in track mode
.include cells/bias.spice
.include cells/follower.spice
.include cells/comparator.spice
.include cells/sampler.spice
.include cells/serial_dac.spice
.include benches/isolation_wells.inc

* supplies and bias
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xbias IBIAS NB VDD 0 bias

* held sample and DAC level at mid range, the sample carrying the test signal
vsignal held 0 dc 0.084 ac 1
vreference dac 0 dc 0.084
xsignal held INP IBIAS VDD 0 follower
xreference dac INN IBIAS VDD 0 follower

* hold capacitors as simulated, every switch open
* The sampler and the DAC sit on the held and DAC nodes as in the channel, so the
* capacitances read below include their switches, wiring and the follower gates.
vinput input_source 0 0.168
rinput input_source VIN 50
vcal cal_source 0 0.168
rcal cal_source VCAL 50
vmaster master 0 dc 0.168 ac 0
* X and the p-wells sit on VSS and the dummy of MX is on, as in hold.
xsampler VIN VCAL 0 0 0 0 VDD 0 VDD 0 master held 0 0 0 VDD 0 sampler
xwells 0 0 0 VDD 0 isolation_wells
vrefh VREFH 0 0.17
vrefl VREFL 0 0
vshare share 0 dc 0.084
xdac VREFH VREFL 0 0 0 VDD 0 share dac VDD 0 serial_dac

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

* read the sampled capacitances at 1 MHz
ac lin 1 1meg 1meg
let slave = abs(imag(i(vsignal))) / (2 * pi * 1e6) * 1e15
set slave = "$&slave"
alter @vsignal[acmag] = 0
alter @vmaster[acmag] = 1
ac lin 1 1meg 1meg
let master = abs(imag(i(vmaster))) / (2 * pi * 1e6) * 1e15
set master = "$&master"
alter @vmaster[acmag] = 0
alter @vreference[acmag] = 1
ac lin 1 1meg 1meg
let dac = abs(imag(i(vreference))) / (2 * pi * 1e6) * 1e15
set dac = "$&dac"

* sampled capacitances, in fF
echo "master_ff = $master"
echo "slave_ff = $slave"
echo "dac_ff = $dac"
.endc
.end
