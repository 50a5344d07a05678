Model parameters, comparator offset and noise
* The comparator and noise parameters of the channel model come from this deck. The held
* sample and the DAC level reach the comparator through their followers, with the sampler
* and the DAC in hold on those nodes, as the noise testbench has them.
* The .noise run and the capacitances give the noise estimates as the noise testbench does.
* A transient then searches the trip point as the converter does. After each decision a
* behavioural integrator moves the DAC side up when the comparator decided 1 and down when it
* decided 0, by 2 mV first and by half as much each time, and the next latch comes 10 ns
* after the move, as the last share comes before the latch in the channel. After ten
* decisions the DAC side lies within 4 uV of the trip point, about a hundredth of an LSB.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/isolation_wells.inc

* buffer for the latch phase, as the DAC driver's gate drives LT
* The netlist of a command bench holds only the kit cells that its blocks use, so the
* buffer is written out here.
.subckt latch_buffer OUT IN VDD VSS
xfirst_n middle IN VSS VSS sg13_lv_nmos w=0.74u l=0.13u
xfirst_p middle IN VDD VDD sg13_lv_pmos w=1.12u l=0.13u
xsecond_n OUT middle VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
xsecond_p OUT middle VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends latch_buffer
.option method=gear reltol=1e-4

* supplies and bias
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xbias IBIAS NB VDD 0 bias

* held sample and DAC level at mid range
* The held node carries the test signal of the noise run. The DAC side follows the search.
.param held_level=0.084
vsignal held 0 dc {held_level} ac 1
vreference dac search dc 0 ac 0
esearch search 0 trial 0 1
xsignal held INP IBIAS VDD 0 follower
xreference dac INN IBIAS VDD 0 follower

* sampler and DAC in hold on those nodes
* X and the p-wells sit on VSS and the dummy of MX is on, as in hold.
vinput input_source 0 0.168
rinput input_source VIN 50
vcal cal_source 0 0.168
rcal cal_source VCAL 50
vmaster master 0 dc 0.168 ac 0
xsampler VIN VCAL 0 0 0 0 VDD 0 VDD 0 master held 0 0 0 VDD 0 sampler
xwells 0 0 0 VDD 0 isolation_wells
vrefh VREFH 0 0.17
vrefl VREFL 0 0
vshare share 0 dc {held_level}
xdac VREFH VREFL 0 0 0 VDD 0 share dac VDD 0 serial_dac

* wire loads of the top cell
cwire_inp INP 0 5f
cwire_inn INN 0 5f

* comparator, LT from a kit buffer, high for 5 ns every 20 ns from 20 ns, ten times
vlatch latch_in 0 pulse(0 {vdd} 20n 50p 50p 4.95n 20n 10)
xlatch LT latch_in VDD 0 latch_buffer
xcomparator INP INN LT COMP NB VDD 0 comparator

* trial level of the search
* The integrator starts at the held level. Each 1 ns window moves it by the window's height,
* up when COMP is high and down when it is low.
.param capacitor=1n
ctrial trial 0 {capacitor}
rtrial trial start 1t
vstart start 0 {held_level}
vwindow window 0 pwl(0 0 29n 0 29.01n 2m 29.99n 2m 30n 0
+ 49n 0 49.01n 1m 49.99n 1m 50n 0 69n 0 69.01n 500u 69.99n 500u 70n 0
+ 89n 0 89.01n 250u 89.99n 250u 90n 0 109n 0 109.01n 125u 109.99n 125u 110n 0
+ 129n 0 129.01n 62.5u 129.99n 62.5u 130n 0 149n 0 149.01n 31.25u 149.99n 31.25u 150n 0
+ 169n 0 169.01n 15.625u 169.99n 15.625u 170n 0 189n 0 189.01n 7.8125u 189.99n 7.8125u 190n 0
+ 209n 0 209.01n 3.90625u 209.99n 3.90625u 210n 0)
vsupply_read supply_read 0 {vdd}
btrial 0 trial i={capacitor / 0.99n} * (2 * v(COMP) / v(supply_read) - 1) * v(window)

.control
set num_threads=1
let failures = 0
op

* gain from the held node to the preamp outputs
ac dec 1 1meg 1meg
let gain = mag(v(xcomparator.outp) - v(xcomparator.outm))
let gain_dc = gain
set preamp_gain = "$&gain_dc"
echo "* preamp gain from the held node: $preamp_gain"

* output noise from 1 MHz up, referred to the held node
* Below 1 MHz the noise changes too little within one conversion to count as noise.
noise v(xcomparator.outp, xcomparator.outm) vsignal dec 20 1meg 100g
setplot noise2
let buffer_rms = onoise_total / $preamp_gain
set buffer_rms = "$&buffer_rms"

* read the sampled capacitances at 1 MHz
ac lin 1 1meg 1meg
let slave = abs(imag(i(vsignal))) / (2 * pi * 1e6)
set slave = "$&slave"
alter @vsignal[acmag] = 0
alter @vmaster[acmag] = 1
ac lin 1 1meg 1meg
let master = abs(imag(i(vmaster))) / (2 * pi * 1e6)
set master = "$&master"
alter @vmaster[acmag] = 0
alter @vreference[acmag] = 1
ac lin 1 1meg 1meg
let dac = abs(imag(i(vreference))) / (2 * pi * 1e6)
set dac = "$&dac"

* search the trip point
echo "running the trip-point search"
save v(held) v(dac) v(COMP) v(trial) v(supply_read)
tran 20p 222n 0 1n
let held_v = -1
let trip_v = -1
meas tran held_v find v(held) at=221n
meas tran trip_v find v(dac) at=221n
if held_v < -0.5 or trip_v < -0.5
  let failures = failures + 1
  echo "error: no read of the search's end"
end

* check that the search kept deciding both ways
* A search that ran into its end only ever moved one way.
let ups = 0
let index = 0
while index < 10
  let decide_at = 24.5n + index * 20n
  let decision = -1
  meas tran decision find v(COMP) at=$&decide_at
  if decision < -0.5
    let failures = failures + 1
  end
  if decision > v(supply_read)[0] / 2
    let ups = ups + 1
  end
  let index = index + 1
end
echo "# comparator buffer_noise_v master_f slave_f dac_f held_v trip_v ups, decisions count" > model_comparator.txt
echo "comparator $buffer_rms $master $slave $dac $&held_v $&trip_v $&ups" >> model_comparator.txt
echo "decisions 10" >> model_comparator.txt
echo "comparator_failures = $&failures"
.endc
.end
