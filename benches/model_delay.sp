Model parameters, tracking delay and bandwidth of the sampler
* The delay and bandwidth tables of the channel model come from this deck. It sweeps a 24 mV
* input step across the sampling instant at the bottom, middle and top of the range, as the
* bandwidth testbench does, but takes every step time from one strobe of a single transient
* instead of a transient each, and strobes with the channel's 5 ns high phase. A timing run
* finds MX's falling gate first. Each level then has twelve strobes 15 ns apart: one at the new
* level whose held value is not used, because the previous level's strobe still moves it by
* 0.14 mV at fast_hot, ten with the step 40 ps later than the one before, from 280 ps ahead of
* the gate edge to 80 ps after it, and one with the input at the top of the step throughout.
* The held value has settled 40 ps after the gate edge at every corner, so the last step of
* the window stands for a step after the sampling instant. The step source runs 40 ps slower
* than the strobe, so one pulse train walks the step across the sampling instant.
* The step's edge lasts one grid spacing, so the differences of the held values weigh the
* sampling function with overlapping triangles that sum to one and whose centres interpolate
* time exactly. The centroid then has no error from the grid, and the post-processing divides
* the transform by the triangles' own, which leaves the bandwidth of a single pole within 7%.
* The held values scatter by under 10 uV, which moves the centroid by well under 0.1 ps,
* against spreads of 2 to 5 ps across the range. Three levels keep the deck within its share
* of the run time, at about 1.9 CPU s a strobe.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/isolation_wells.inc

* Hold reltol at 3e-5 as the bandwidth testbench does, because at 1e-4 the held value scatters
* by 20 uV from one step time to the next.
.option method=gear reltol=3e-5 itl1=500 noopiter

* sweep timing
* gate_delay is MX's falling gate after the CLKS fall at the port, found by the timing run.
.param period=15n clks_rise=2n strobes=12 steps=10 spacing=40p ramp=40p height=24m
.param gate_delay=300p before=280p
.param group={strobes * period} strobe={clks_rise + 5.025n}
.param first_step={strobe + gate_delay - before - ramp / 2}
.param stop={3 * group}
.param level_low=0.040 level_middle=0.168 level_high=0.296

* supplies
vdd VDD 0 {vdd}

* sample clock, 5 ns high phases as in the channel, armed before each
* ARM falls 0.4 ns after the rising CLKS edge, as the sequencer drops it, because the clock
* gate's latch shapes the gated clock's falling edge.
* A shorter high phase leaves the p-wells, which their tie switches charge in a few hundred
* picoseconds, short of the input at the strobe. The bootstraps recharge in the 10 ns between.
vclks clks_source 0 pulse(0 {vdd} {clks_rise} 50p 50p 4.95n {period} {3 * strobes})
rclks clks_source CLKS 50
varm ARM 0 pulse(0 {vdd} {clks_rise - 1.5n} 50p 50p 1.85n {period} {3 * strobes})
vcals CALS 0 0

* input, a base level with the steps in series
* The base sits 12 mV below each level, and 12 mV above it for the last strobe of the level.
vbase base 0 pwl(0 {level_low - height / 2}
+ {group - 18n} {level_low - height / 2} {group - 17.9n} {level_low + height / 2}
+ {group - 5n} {level_low + height / 2} {group - 4.9n} {level_middle - height / 2}
+ {2 * group - 18n} {level_middle - height / 2} {2 * group - 17.9n} {level_middle + height / 2}
+ {2 * group - 5n} {level_middle + height / 2} {2 * group - 4.9n} {level_high - height / 2}
+ {3 * group - 18n} {level_high - height / 2} {3 * group - 17.9n} {level_high + height / 2})
vsweep_low sweep_low base pulse(0 {height} {first_step + period} {ramp} 100p 2n {period + spacing} {steps})
vsweep_middle sweep_middle sweep_low pulse(0 {height} {first_step + period + group} {ramp} 100p 2n
+ {period + spacing} {steps})
vsweep_high input_source sweep_middle pulse(0 {height} {first_step + period + 2 * group} {ramp} 100p 2n
+ {period + spacing} {steps})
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

.save v(CLKS) v(CM) v(GD) v(supply_read) v(constant_first) v(constant_ramp)
+ v(constant_spacing) v(constant_period)

.control
set num_threads=1
let failures = 0

* find MX's falling gate in a timing run of one strobe
echo "timing run"
tran 20p 8n
let half = v(supply_read)[0] / 2
let clks_fall = -1
let gate_fall = -1
meas tran clks_fall when v(CLKS)=$&half fall=1
meas tran gate_fall when v(GD)=0.5 fall=1
if clks_fall < 0 or gate_fall < 0
  echo "error: no CLKS or gate edge in the timing run"
  quit 1
end
let gate_delay = gate_fall - clks_fall
echo "gate edge $&gate_delay s after the CLKS fall"
alterparam gate_delay = $&gate_delay
reset

* sweep the three levels in one transient
echo "running the sweep transient"
tran 20p 540n 0 1n
let half = v(supply_read)[0] / 2
let first = v(constant_first)[0]
let ramp = v(constant_ramp)[0]
let spacing = v(constant_spacing)[0]
let period = v(constant_period)[0]
compose levels values 0.040 0.168 0.296
echo "# step level_v step_s held_v, early level_v 0 held_v, ramp s" > model_delay.txt
echo "ramp $&ramp" >> model_delay.txt
let group_index = 0
while group_index < 3
  let index = 0
  while index < 12
    let count = group_index * 12 + index + 1
    let clks_fall = -1
    let gate_fall = -1
    let held = -1
    meas tran clks_fall when v(CLKS)=$&half fall=$&count
    meas tran gate_fall when v(GD)=0.5 fall=$&count
    if clks_fall < 0 or gate_fall < 0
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
      let start = (count - 1) * period
      if index = 11
        echo "early $&level 0 $&held" >> model_delay.txt
      end
      if index > 0 and index < 11
        let step_at = first + start + (index - 1) * spacing - clks_fall + ramp / 2
        echo "step $&level $&step_at $&held" >> model_delay.txt
      end
    end
    let index = index + 1
  end
  let group_index = group_index + 1
end
echo "delay_failures = $&failures"
.endc
.end
