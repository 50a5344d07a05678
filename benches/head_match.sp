Sampling head, signal path against calibration path
.include cells/sampler.spice
.include cells/strobe_driver.spice
.include cells/follower.spice
.include cells/bias.spice
.include benches/isolation_wells.inc
.include benches/transient_options.inc

* Hold the truncation tolerance at 1, where ngspice holds it in the channel testbenches,
* because at the default of 7 the charge that MX leaves on CM depends on the steps taken.
.option trtol=1

* Each of eight 70 ns slots takes one sample of a DC level and transfers it to CS. The first
* four sample 0.040, 0.125, 0.211 and 0.296 V through MS with CALS low, the last four the same
* levels through MC with CALS high. In every slot the strobe falls at 21 ns, VIN jumps to the
* other end of the range at 30 ns, MT shares CM onto CS from 50 to 55 ns, and CS is read at
* 65 ns. CS is reset from 66 ns until 45 ns into the next slot, as the sequencer resets it
* while idle, because a reset after the strobe couples the previous slot's CS onto CM.

* supplies and bias
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xb IBIAS NB VDD 0 bias

* input and calibration levels through 50 ohm
* VCAL carries the slot's level in every slot, and VIN carries it until 30 ns into the slot.
vin vin_source 0 pwl(0 0.040 30n 0.040 30.1n 0.296 70n 0.296 70.1n 0.125 100n 0.125 100.1n 0.296
+ 140n 0.296 140.1n 0.211 170n 0.211 170.1n 0.040 210n 0.040 210.1n 0.296 240n 0.296 240.1n 0.040
+ 280n 0.040 280.1n 0.040 310n 0.040 310.1n 0.296 350n 0.296 350.1n 0.125 380n 0.125 380.1n 0.296
+ 420n 0.296 420.1n 0.211 450n 0.211 450.1n 0.040 490n 0.040 490.1n 0.296 520n 0.296 520.1n 0.040)
rin vin_source VIN 50
vcal vcal_source 0 pwl(0 0.040 70n 0.040 70.1n 0.125 140n 0.125 140.1n 0.211 210n 0.211 210.1n 0.296
+ 280n 0.296 280.1n 0.040 350n 0.040 350.1n 0.125 420n 0.125 420.1n 0.211 490n 0.211 490.1n 0.296)
rcal vcal_source VCAL 50

* sample clock through 50 ohm, 50 ps edges
* The high phase from 16 to 21 ns into each slot is the one that ARM lets through.
vclks clks_source 0 pulse(0 {vdd} 6n 50p 50p 4.95n 10n)
rclks clks_source CLKS 50
varm ARM 0 pulse(0 {vdd} 8n 50p 50p 9.95n 70n)
vcals CALS 0 pwl(0 0 280n 0 280.05n {vdd})

* slave reset and transfer
* Give R its edges as a PWL, because at the eighth fall of an equivalent PULSE source one
* mismatch sample at fast_hot and one at typical stopped with a timestep too small.
vr R 0 pwl(0 {vdd} 45n {vdd} 45.05n 0 66n 0 66.05n {vdd} 115n {vdd} 115.05n 0 136n 0 136.05n {vdd}
+ 185n {vdd} 185.05n 0 206n 0 206.05n {vdd} 255n {vdd} 255.05n 0 276n 0 276.05n {vdd}
+ 325n {vdd} 325.05n 0 346n 0 346.05n {vdd} 395n {vdd} 395.05n 0 416n 0 416.05n {vdd}
+ 465n {vdd} 465.05n 0 486n 0 486.05n {vdd} 535n {vdd} 535.05n 0 556n 0 556.05n {vdd})
vt T 0 pulse(0 {vdd} 50n 50p 50p 4.95n 70n)
vtb TB 0 pulse({vdd} 0 50n 50p 50p 4.95n 70n)

* sampling head with the follower on CS
xdriver CLKS ARM CALS VIN VCAL X GS GC GD GH WS WC WX VDD 0 strobe_driver
xsampler VIN VCAL X GS GC GD GH T TB R CM CS WS WC WX VDD 0 sampler
xwells WS WC WX VDD 0 isolation_wells
xf CS INP IBIAS VDD 0 follower

.save v(CS) v(CM) v(GD)

.control
tran 50p 560n 0 1n

* read CS once per slot
let levels = vector(4)
let levels[0] = 0.040
let levels[1] = 0.125
let levels[2] = 0.211
let levels[3] = 0.296
let held = vector(8)
let failures = 0
let slot = 0
while slot < 8
  let at = slot * 70n + 65n
  let value = -1
  meas tran value find v(CS) at=$&at
  if value < -0.5
    let failures = failures + 1
  end
  let held[slot] = value
  let slot = slot + 1
end
if failures > 0
  echo "error: $&failures reads of CS failed"
  quit 1
end

* refer the differences to the input
* k is the end-point gain of the signal path from VIN to CS.
let gain = (held[3] - held[0]) / (levels[3] - levels[0])
let worst = 0
let slot = 0
while slot < 4
  let difference = (held[slot] - held[slot + 4]) / gain * 1000
  let level = levels[slot]
  let signal_mv = held[slot] * 1000
  let calibration_mv = held[slot + 4] * 1000
  echo "* level $&level V: CS $&signal_mv mV through MS, $&calibration_mv mV through MC, $&difference mV at the input"
  if abs(difference) > worst
    let worst = abs(difference)
  end
  let slot = slot + 1
end
echo "* head gain to CS $&gain"
echo "head_match_mv = $&worst"
.endc
.end
