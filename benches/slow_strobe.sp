Sampling head held value after a long strobe
.include cells/sampler.spice
.include cells/strobe_driver.spice
.include cells/follower.spice
.include cells/bias.spice
.include benches/isolation_wells.inc

* Hold reltol at 3e-5 as the bandwidth testbench does, because at 1e-4 the held value scatters
* by 20 uV from one step size to the next.
.option method=gear reltol=3e-5 itl1=500 noopiter

* strobe timing
* CLKS runs at 100 MHz for three cycles and then stays high for long_high. ARM lets the second
* and the fourth high phase through, so the second one gives the 5 ns reference. The datasheet
* allows a high phase of up to 10 ns. After 50 ns the held value at fast_hot had moved by
* 0.95 mV, because the top-plate charge switches conduct while their plates are boosted.
.param short_high=5n long_high=10n period=10n first_rise=2n edge=50p
.param second_rise={first_rise + period} third_rise={first_rise + 2 * period}
.param long_rise={first_rise + 3 * period} long_fall={long_rise + long_high} stop={long_fall + 6n}

* top of the range, where the gates droop most
.param level=0.296

* supplies and bias
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xb IBIAS NB VDD 0 bias

* sample clock through 50 ohm, 50 ps edges
vclks clks_source 0 pwl(0 0 {first_rise} 0 {first_rise + edge} {vdd}
+ {first_rise + short_high} {vdd} {first_rise + short_high + edge} 0
+ {second_rise} 0 {second_rise + edge} {vdd} {second_rise + short_high} {vdd} {second_rise + short_high + edge} 0
+ {third_rise} 0 {third_rise + edge} {vdd} {third_rise + short_high} {vdd} {third_rise + short_high + edge} 0
+ {long_rise} 0 {long_rise + edge} {vdd} {long_fall} {vdd} {long_fall + edge} 0)
rclks clks_source CLKS 50

* arm as the sequencer does, 0.4 ns after a rising CLKS edge for one period
varm ARM 0 pwl(0 0 {first_rise + 0.4n} 0 {first_rise + 0.4n + edge} {vdd}
+ {second_rise + 0.4n} {vdd} {second_rise + 0.4n + edge} 0
+ {third_rise + 0.4n} 0 {third_rise + 0.4n + edge} {vdd} {long_rise + 0.4n} {vdd} {long_rise + 0.4n + edge} 0)
vcals CALS 0 0

* DC input and calibration level through 50 ohm
vin input_source 0 {level}
rinput input_source VIN 50
vcal cal_source 0 0.168
rcal cal_source VCAL 50

* transfer and reset held idle
vt T 0 0
vtb TB 0 {vdd}
vr R 0 {vdd}

* sampling head with the follower on CS
xdriver CLKS ARM CALS VIN VCAL X GS GC GD GH WS WC WX VDD 0 strobe_driver
xsampler VIN VCAL X GS GC GD GH T TB R CM CS WS WC WX VDD 0 sampler
xwells WS WC WX VDD 0 isolation_wells
xf CS INP IBIAS VDD 0 follower

* operating point of CM
* CM floats while MX is off, and 1 Gohm to VIN defines it in the operating point.
rcm CM VIN 1g

* deck constants for the control section
vconstant_rise constant_rise 0 {long_rise}
vconstant_fall constant_fall 0 {long_fall}
vconstant_supply constant_supply 0 {vdd}

* Keep the step at 1 ns or less over the long high phase. Halving it moved the held value by
* under 10 uV.
.tran 20p {stop} 0 1n

.save v(CLKS) v(CM) v(GD) v(X) v(constant_rise) v(constant_fall) v(constant_supply)

.control
set num_threads=1
let failures = 0

echo "running the transient"
run

* read CM 4 ns after each gate edge, once MS has opened, as the channel transfers it
echo "reading the second and the long strobe"
let half = v(constant_supply)[0] / 2
let held = vector(2)
let index = 0
while index < 2
  let count = index + 1
  let gate_fall = -1
  let value = -1
  meas tran gate_fall when v(GD)=0.5 fall=$&count
  if gate_fall < 0
    let failures = failures + 1
    echo "error: no gate edge at strobe $&count"
  else
    let read_at = gate_fall + 4n
    meas tran value find v(CM) at=$&read_at
    if value < -0.5
      let failures = failures + 1
      echo "error: no read of CM at strobe $&count"
    end
  end
  let held[index] = value
  let index = index + 1
end

* take the gate drive early and late in the long strobe
* The late read is at the CLKS fall at the port, before the gate discharge starts.
let early_at = v(constant_rise)[0] + 2n
let clks_fall = -1
let gate_early = -1
let gate_late = -1
let x_early = -9
let x_late = -9
meas tran clks_fall when v(CLKS)=$&half fall=4
meas tran gate_early find v(GD) at=$&early_at
meas tran x_early find v(X) at=$&early_at
if clks_fall < 0
  let failures = failures + 1
  echo "error: no CLKS fall at the long strobe"
else
  meas tran gate_late find v(GD) at=$&clks_fall
  meas tran x_late find v(X) at=$&clks_fall
end
if gate_early < 0 or gate_late < 0 or x_early < -1 or x_late < -1
  let failures = failures + 1
  echo "error: no read of GD or X in the long strobe"
end

if failures > 0
  echo "error: $&failures reads failed"
  quit 1
end

let short_mv = held[0] * 1000
let long_mv = held[1] * 1000
let drive_mv = (gate_late - x_late) * 1000
let shift_mv = (held[1] - held[0]) * 1000
let droop_mv = ((gate_early - x_early) - (gate_late - x_late)) * 1000
echo "* CM $&short_mv mV after the 5 ns strobe, $&long_mv mV after the long one"
echo "* GD above X by $&drive_mv mV at the long strobe's CLKS fall"
echo "slow_strobe_shift_mv = $&shift_mv"
echo "slow_strobe_gate_droop_mv = $&droop_mv"
.endc
.end
