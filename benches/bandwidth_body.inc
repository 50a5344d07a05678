* Sampler bandwidth testbench body, shared by the bandwidth decks
.include cells/sampler.spice
.include cells/strobe_driver.spice
.include cells/follower.spice
.include cells/bias.spice
.include benches/isolation_wells.inc
* Hold reltol at 3e-5, because at 1e-4 the held value scatters by 20 uV from one step time to the next.
* Allow 500 operating-point iterations, because gmin and source stepping both fail at slow_cold.
* Skip the first plain Newton pass of the operating point, because it fails at every corner
* on the floating CM and gmin stepping then finds the point in a fifth of the time.
.option method=gear reltol=3e-5 itl1=500 noopiter

* The step-response method follows "On-chip oscilloscopes for noninvasive time-domain measurement
* of waveforms in digital integrated circuits" (IEEE Trans. VLSI Systems, 2003), Section III.

* strobe and sweep timing
* CLKS runs at 100 MHz and ARM lets every other high phase through, as the sequencer arms it.
* Each level takes a group of strobes: one at the new level that is not used, the walking
* steps, a late step 200 ps after the gate edge and an early one before the strobe.
* gate_delay, MX's falling gate after the CLKS fall, comes from the timing run.
.param period=20n clks_rise=6n height=12m ramp=10p gate_delay=300p
.param level_low=0.045 level_middle=0.168 level_high=0.290
.param group={(steps + 3) * period} strobe={clks_rise + 15.025n}
.param first_step={strobe + period + gate_delay - before - ramp / 2}
.param late_step={strobe + (steps + 1) * period + gate_delay + 200p - ramp / 2}
.param stop={3 * group + 10n}

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 10u
xb ibias nb vdd 0 bias

* sample clock and arm through the channel's timing
vclock clock_source 0 pulse(0 {vdd} {clks_rise} 50p 50p 4.95n 10n)
rclock clock_source clks 50
varm arm 0 pulse(0 {vdd} {clks_rise + 0.4n} 50p 50p 9.95n {period})
vcals cals 0 0

* input, a base level with the steps in series
* Each level's walking steps run one spacing later at every strobe, and its late step
* stays up through the early strobe that follows it.
vbase base 0 pwl(0 {level_low} {group + 6n} {level_low} {group + 6.1n} {level_middle}
+ {2 * group + 6n} {level_middle} {2 * group + 6.1n} {level_high})
vsweep_low sweep_low base pulse(0 {height} {first_step} {ramp} 100p 2n {period + spacing} {steps})
vsweep_middle sweep_middle sweep_low pulse(0 {height} {first_step + group} {ramp} 100p 2n
+ {period + spacing} {steps})
vsweep_high sweep_high sweep_middle pulse(0 {height} {first_step + 2 * group} {ramp} 100p 2n
+ {period + spacing} {steps})
vsettled input_source sweep_high pulse(0 {height} {late_step} {ramp} 100p {period + 2n} {group} 3)
rinput input_source vin 50
vcal cal_source 0 0.168
rcal cal_source vcal 50

* transfer and reset held idle
vt t 0 0
vtb tb 0 {vdd}
vr r 0 {vdd}

xdriver clks arm cals vin vcal x gs gc gd gh ws wc wx vdd 0 strobe_driver
xsampler vin vcal x gs gc gd gh t tb r cm cs ws wc wx vdd 0 sampler
xwells ws wc wx vdd 0 isolation_wells
xf cs inp ibias vdd 0 follower

* operating point of CM
* CM floats while MX is off, and the 1 Gohm path to VIN defines it in the operating point.
rcm cm vin 1g

* deck constants for the control section
vsupply_read supply_read 0 {vdd}
vconstant_first constant_first 0 {first_step}
vconstant_spacing constant_spacing 0 {spacing}
vconstant_period constant_period 0 {period}
vconstant_steps constant_steps 0 {steps}
vconstant_ramp constant_ramp 0 {ramp}
vconstant_stop constant_stop 0 {stop}

.save v(clks) v(cm) v(gd) v(supply_read) v(constant_first) v(constant_spacing) v(constant_period)
+ v(constant_steps) v(constant_ramp) v(constant_stop)

.control
set num_threads=1

* find MX's falling gate in a timing run of one strobe
echo "timing run"
tran 20p 24n
let half = v(supply_read)[0] / 2
let clock_fall = -1
let gate_fall = -1
meas tran clock_fall when v(clks)=$&half fall=2
meas tran gate_fall when v(gd)=0.5 fall=1
if clock_fall < 0 or gate_fall < 0
  echo "error: no clock or gate edge in the timing run"
  quit 1
end
let gate_delay = gate_fall - clock_fall
echo "gate edge $&gate_delay s after the CLKS fall"
alterparam gate_delay = $&gate_delay
reset

* sweep the three levels in one transient
echo "running the sweep transient"
let stop = v(constant_stop)[0]
tran 20p $&stop 0 1n
let half = v(supply_read)[0] / 2
let first = v(constant_first)[0]
let spacing = v(constant_spacing)[0]
let period = v(constant_period)[0]
let steps = v(constant_steps)[0]
let ramp = v(constant_ramp)[0]
compose levels values 0.045 0.168 0.290

* take every CLKS fall from the first one
* A measure keeps seven digits, about 1 ps at 2 us, while CLKS is exactly periodic.
let first_fall = -1
meas tran first_fall when v(clks)=$&half fall=2
if first_fall < 0
  echo "error: no CLKS fall in the sweep transient"
  quit 1
end
echo "# level_v step_time_s held_v" > bandwidth_steps.txt
echo "# level_v early_held_v late_held_v" > bandwidth_settled.txt
let failures = 0
let count = 0
let group_index = 0
while group_index < 3
  let level = levels[group_index]
  let late = -1
  let index = 0
  while index < steps + 3
    let strobe_index = group_index * (steps + 3) + index + 1
    let clock_fall = first_fall + (strobe_index - 1) * period
    let gate_fall = -1
    let held = -1
    meas tran gate_fall when v(gd)=0.5 fall=$&strobe_index
    if gate_fall < 0
      let failures = failures + 1
      echo "error: no strobe edge at strobe $&strobe_index"
    else
      let read_at = gate_fall + 260p
      meas tran held find v(cm) at=$&read_at
      if held < 0
        let failures = failures + 1
        echo "error: no read of CM at strobe $&strobe_index"
      end
    end

    * keep the walking steps, then the late and early ends
    if index > 0 and index <= steps
      let start = first + group_index * (steps + 3) * period + (index - 1) * (period + spacing)
      let step_at = start + ramp / 2 - clock_fall
      echo "$&level $&step_at $&held" >> bandwidth_steps.txt
      let count = count + 1
    end
    if index = steps + 1
      let late = held
    end
    if index = steps + 2
      echo "$&level $&held $&late" >> bandwidth_settled.txt
    end
    let index = index + 1
  end
  echo "level $&level V done, $&count steps so far"
  let group_index = group_index + 1
end

echo "steps_run = $&count"
echo "failed_steps = $&failures"
.endc
