Model parameters, tracking delay and bandwidth of the sampler
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/isolation_wells.inc

* Hold reltol at 3e-5 as the bandwidth testbench does, because at 1e-4 the held value scatters
* by 20 uV from one step time to the next.
.option method=gear reltol=3e-5 itl1=500 noopiter

* strobe and sweep timing
* CLKS runs at 100 MHz and ARM lets every other high phase through, as the sequencer arms it.
* Each of the seven levels takes twelve strobes: one at the new level that is not used, ten
* with a 24 mV step walked 40 ps later each time, and one with the input at the top of the step.
* The step's edge lasts one spacing, so the differences of the held values weigh the sampling
* function with triangles whose centres interpolate time exactly. CM is read 260 ps after the
* gate edge for the sweep, and again 4 ns after it at the top of each step, once MS has opened
* and the keeper holds X. That later value is the one that the channel transfers, because the
* input still couples onto CM through MX until MS opens.
.param period=20n clks_rise=6n steps=10 spacing=40p ramp=40p height=24m
.param gate_delay=300p before=280p
.param group={12 * period} strobe={clks_rise + 15.025n}
.param first_step={strobe + period + gate_delay - before - ramp / 2}
.param stop={7 * group + 10n}

* supplies
vdd VDD 0 {vdd}

* sample clock and arm through the channel's timing
vclks clks_source 0 pulse(0 {vdd} {clks_rise} 50p 50p 4.95n 10n)
rclks clks_source CLKS 50
varm ARM 0 pulse(0 {vdd} {clks_rise + 0.4n} 50p 50p 9.95n {period})
vcals CALS 0 0

* input, a base level with the steps in series
* The base sits 12 mV below each level, and 12 mV above it for the last strobe of the level.
vbase base 0 pwl(0 {0.0400 - height / 2}
+ {1 * group - period + 6n} {0.0400 - height / 2} {1 * group - period + 6.1n} {0.0400 + height / 2}
+ {1 * group + 6n} {0.0400 + height / 2} {1 * group + 6.1n} {0.0827 - height / 2}
+ {2 * group - period + 6n} {0.0827 - height / 2} {2 * group - period + 6.1n} {0.0827 + height / 2}
+ {2 * group + 6n} {0.0827 + height / 2} {2 * group + 6.1n} {0.1253 - height / 2}
+ {3 * group - period + 6n} {0.1253 - height / 2} {3 * group - period + 6.1n} {0.1253 + height / 2}
+ {3 * group + 6n} {0.1253 + height / 2} {3 * group + 6.1n} {0.1680 - height / 2}
+ {4 * group - period + 6n} {0.1680 - height / 2} {4 * group - period + 6.1n} {0.1680 + height / 2}
+ {4 * group + 6n} {0.1680 + height / 2} {4 * group + 6.1n} {0.2107 - height / 2}
+ {5 * group - period + 6n} {0.2107 - height / 2} {5 * group - period + 6.1n} {0.2107 + height / 2}
+ {5 * group + 6n} {0.2107 + height / 2} {5 * group + 6.1n} {0.2533 - height / 2}
+ {6 * group - period + 6n} {0.2533 - height / 2} {6 * group - period + 6.1n} {0.2533 + height / 2}
+ {6 * group + 6n} {0.2533 + height / 2} {6 * group + 6.1n} {0.2960 - height / 2}
+ {7 * group - period + 6n} {0.2960 - height / 2} {7 * group - period + 6.1n} {0.2960 + height / 2})
vsweep_0 sweep_0 base pulse(0 {height} {first_step + 0 * group} {ramp} 100p 2n {period + spacing} {steps})
vsweep_1 sweep_1 sweep_0 pulse(0 {height} {first_step + 1 * group} {ramp} 100p 2n {period + spacing} {steps})
vsweep_2 sweep_2 sweep_1 pulse(0 {height} {first_step + 2 * group} {ramp} 100p 2n {period + spacing} {steps})
vsweep_3 sweep_3 sweep_2 pulse(0 {height} {first_step + 3 * group} {ramp} 100p 2n {period + spacing} {steps})
vsweep_4 sweep_4 sweep_3 pulse(0 {height} {first_step + 4 * group} {ramp} 100p 2n {period + spacing} {steps})
vsweep_5 sweep_5 sweep_4 pulse(0 {height} {first_step + 5 * group} {ramp} 100p 2n {period + spacing} {steps})
vsweep_6 input_source sweep_5 pulse(0 {height} {first_step + 6 * group} {ramp} 100p 2n {period + spacing} {steps})
rinput input_source VIN 50
vcal cal_source 0 0.168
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
vconstants_first constant_first 0 {first_step}
vconstants_ramp constant_ramp 0 {ramp}
vconstants_spacing constant_spacing 0 {spacing}
vconstants_period constant_period 0 {period}
vconstants_stop constant_stop 0 {stop}
vconstants_height constant_height 0 {height}

.save v(CLKS) v(CM) v(GD) v(supply_read) v(constant_first) v(constant_ramp)
+ v(constant_spacing) v(constant_period) v(constant_stop) v(constant_height)

.control
set num_threads=1
let failures = 0

* find MX's falling gate in a timing run of one strobe
echo "timing run"
tran 20p 24n
let half = v(supply_read)[0] / 2
let clks_fall = -1
let gate_fall = -1
meas tran clks_fall when v(CLKS)=$&half fall=2
meas tran gate_fall when v(GD)=0.5 fall=1
if clks_fall < 0 or gate_fall < 0
  echo "error: no CLKS or gate edge in the timing run"
  quit 1
end
let gate_delay = gate_fall - clks_fall
echo "gate edge $&gate_delay s after the CLKS fall"
alterparam gate_delay = $&gate_delay
reset

* sweep the seven levels in one transient
echo "running the sweep transient"
let stop = v(constant_stop)[0]
tran 20p $&stop 0 1n
let half = v(supply_read)[0] / 2
let first = v(constant_first)[0]
let ramp = v(constant_ramp)[0]
let spacing = v(constant_spacing)[0]
let period = v(constant_period)[0]
compose levels values 0.0400 0.0827 0.1253 0.1680 0.2107 0.2533 0.2960

* take every CLKS fall from the first one
* A measure keeps seven digits, about 1 ps at 2 us, while CLKS is exactly periodic.
let first_fall = -1
meas tran first_fall when v(CLKS)=$&half fall=2
if first_fall < 0
  echo "error: no CLKS fall in the sweep transient"
  quit 1
end
echo "# step level_v step_s held_v, early level_v 0 held_v, settled level_v input_v held_v, ramp s" > model_delay.txt
echo "ramp $&ramp" >> model_delay.txt
let group_index = 0
while group_index < 7
  let index = 0
  while index < 12
    let count = group_index * 12 + index + 1
    let clks_fall = first_fall + (count - 1) * period
    let gate_fall = -1
    let held = -1
    meas tran gate_fall when v(GD)=0.5 fall=$&count
    if gate_fall < 0
      let failures = failures + 1
      echo "error: no strobe edge at strobe $&count"
    else
      let read_at = gate_fall + 260p
      meas tran held find v(CM) at=$&read_at
      if held < -0.5
        let failures = failures + 1
        echo "error: no read of CM at strobe $&count"
      end
      let level = levels[group_index]
      if index = 11
        echo "early $&level 0 $&held" >> model_delay.txt
        let input = level + v(constant_height)[0] / 2
        let settled_at = gate_fall + 4n
        let settled = -1
        meas tran settled find v(CM) at=$&settled_at
        if settled < -0.5
          let failures = failures + 1
          echo "error: no settled read of CM at strobe $&count"
        end
        echo "settled $&level $&input $&settled" >> model_delay.txt
      end
      if index > 0 and index < 11
        let start = first + group_index * 12 * period + (index - 1) * (period + spacing)
        let step_at = start + ramp / 2 - clks_fall
        echo "step $&level $&step_at $&held" >> model_delay.txt
      end
    end
    let index = index + 1
  end
  echo "level $&level V done"
  let group_index = group_index + 1
end
echo "delay_failures = $&failures"
.endc
.end
