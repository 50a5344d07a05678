Held record of a 1 GHz sine through the sampling head
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/isolation_wells.inc

* Hold the truncation tolerance at 1. On a sine at the delay deck's default of 7, the step
* size moved MX's gate edge by up to 0.5 ps and the held value by up to 0.12 mV against reltol
* 3e-6, and at 1 it stayed within 11 uV.
.option method=gear reltol=3e-5 trtol=1 itl1=500 noopiter

* strobe timing
* ARM lets every other high phase of CLKS through, as the sequencer arms it. CLKS runs 1/64 ns
* slower than 100 MHz, so each strobe lands 31.25 ps later on the sine than the one before and
* the 32 strobes after the leading one cover one period of it.
.param clks_period=10.015625n period={2 * clks_period} clks_rise=2n strobes=33 leading=1
.param level_middle=0.168 amplitude=0.1152 frequency=1g

* supplies
vdd VDD 0 {vdd}

* sample clock and arm through the channel's timing
vclks clks_source 0 pulse(0 {vdd} {clks_rise} 50p 50p 4.95n {clks_period})
rclks clks_source CLKS 50
varm ARM 0 pulse(0 {vdd} {clks_rise + 0.4n} 50p 50p {clks_period - 50p} {period})
vcals CALS 0 0

* input, a sine at 90% of the range
vsine input_source 0 sin({level_middle} {amplitude} {frequency})
rinput input_source VIN 50
vcal cal_source 0 {level_middle}
rcal cal_source VCAL 50

* transfer and reset held idle
vt T 0 0
vtb TB 0 {vdd}
vr R 0 {vdd}

* sampling head
xdriver CLKS ARM CALS VIN VCAL X GS GC GD GH WS WC WX VDD 0 strobe_driver
xsampler VIN VCAL X GS GC GD GH T TB R CM CS WS WC WX VDD 0 sampler
xwells WS WC WX VDD 0 isolation_wells

* operating point of CM
* CM floats while MX is off, and 1 Gohm to VIN defines it in the operating point.
rcm CM VIN 1g

* deck constants for the control section
vsupply_read supply_read 0 {vdd}
vconstant_strobes constant_strobes 0 {strobes}
vconstant_leading constant_leading 0 {leading}
vconstant_rise constant_rise 0 {clks_rise}
vconstant_period constant_period 0 {period}
vconstant_clks_period constant_clks_period 0 {clks_period}
vconstant_dc constant_dc 0 {level_middle}
vconstant_amplitude constant_amplitude 0 {amplitude}
vconstant_frequency constant_frequency 0 {frequency}

.save v(CLKS) v(CM) v(GD) v(supply_read) v(constant_strobes) v(constant_leading) v(constant_rise)
+ v(constant_period) v(constant_clks_period) v(constant_dc) v(constant_amplitude)
+ v(constant_frequency)

.control
set num_threads=1
let failures = 0

* strobe the sine in one transient
* The last of the 33 strobes falls at 658 ns, and CM is read about 4.3 ns after it.
echo "running the sine transient"
tran 20p 675n 0 1n
let half = v(supply_read)[0] / 2
let strobes = v(constant_strobes)[0]
let leading = v(constant_leading)[0]
let rise = v(constant_rise)[0]
let period = v(constant_period)[0]
let clks_period = v(constant_clks_period)[0]
let held_all = vector(strobes) - 1
echo "# strobe k clks_fall_s gate_fall_s held_v, the leading strobes left out" > model_sine.txt

* measure each strobe
* A measure keeps seven digits, which would round a time near 500 ns to 0.1 ps, or 70 uV on the
* sine's slope. The edges are therefore measured from an anchor on a whole nanosecond, 3 to 4 ns
* into the high phase, which passes through echo exactly.
let index = 0
while index < strobes
  let count = index + 1
  let clks_count = 2 * count
  let anchor = floor((rise + clks_period + index * period + 4n) * 1e9) * 1e-9
  let clks_after = -1
  let gate_after = -1
  let held = -1
  meas tran clks_after trig at=$&anchor targ v(CLKS) val=$&half fall=$&clks_count
  meas tran gate_after trig at=$&anchor targ v(GD) val=0.5 fall=$&count
  if clks_after < 0 or gate_after < 0
    let failures = failures + 1
    echo "error: no strobe edge at strobe $&count"
  else
    let clks_fall = anchor + clks_after
    let gate_fall = anchor + gate_after
    let read_at = gate_fall + 4n
    meas tran held find v(CM) at=$&read_at
    if held < 0
      let failures = failures + 1
      echo "error: no read of CM at strobe $&count"
    else
      let held_all[index] = held
    end
  end

  * write the strobe in fixed point
  * Echo prints a number with six digits, so each field is written as its whole and six-digit
  * fractional parts in ps or mV.
  if index >= leading and held_all[index] >= 0
    let k = index - leading
    echo -n "strobe $&k" >> model_sine.txt
    let fields = vector(3)
    let fields[0] = clks_fall * 1e12
    let fields[1] = gate_fall * 1e12
    let fields[2] = held * 1e3
    let field = 0
    while field < 3
      let scaled = fields[field]
      let whole = floor(scaled)
      let fraction = floor((scaled - whole) * 1e6 + 0.5)
      if fraction > 999999
        let whole = whole + 1
        let fraction = 0
      end
      echo -n " $&whole" >> model_sine.txt
      echo -n . >> model_sine.txt
      let limit = 1e5
      while limit > fraction and limit > 1
        echo -n 0 >> model_sine.txt
        let limit = limit / 10
      end
      echo -n $&fraction >> model_sine.txt
      if field < 2
        echo -n e-12 >> model_sine.txt
      else
        echo -n e-3 >> model_sine.txt
      end
      let field = field + 1
    end
    echo "" >> model_sine.txt
  end
  let index = index + 1
end

* compare the leading strobes with those a sine period later
let index = 0
while index < leading
  let later = index + 32
  if later < strobes and held_all[index] >= 0 and held_all[later] >= 0
    let difference = (held_all[index] - held_all[later]) * 1e6
    echo "leading strobe $&index differs from strobe $&later by $&difference uV"
  end
  let index = index + 1
end
let sine_dc_v = v(constant_dc)[0]
let sine_amplitude_v = v(constant_amplitude)[0]
let sine_frequency_hz = v(constant_frequency)[0]
echo "sine_dc_v = $&sine_dc_v"
echo "sine_amplitude_v = $&sine_amplitude_v"
echo "sine_frequency_hz = $&sine_frequency_hz"
echo "sine_failures = $&failures"
.endc
.end
