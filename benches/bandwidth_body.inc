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

* supplies and bias
vdd vdd 0 {vdd}
ibias ibias 0 10u

* sample clock and arm
* ARM is already high when the transient starts, so the first rising CLKS edge opens the strobe.
* The high phase is only 0.9 ns to keep each transient short. MX charges CM to the input level
* within its 0.5 ns on-time, so CM only has to track the step, which comes after the falling edge.
vclock clock_source 0 pulse(0 {vdd} 10p 50p 50p 0.85n 10n)
rclock clock_source clks 50
varm arm 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vcals cals 0 0

* input step and calibration level through 50 ohm
* The step source is rewritten with alter for every point, which avoids a reset of the circuit.
* Each step is 12 mV in 10 ps, because a 1 ps edge left up to 100 uV of timestep noise in the
* held value.
vinput input_source 0 pwl(0 0.168 10n 0.168)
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
* CM floats while MX is off, and the 1 Gohm path to VIN defines it in the operating point. MX
* leaks towards X, which sits on VSS, so CM starts below the input (0.23 V for 0.296 V at
* typical, near VSS at fast_hot). The path moves the held value by less than 0.1 uV.
rcm cm vin 1g
xb ibias nb vdd 0 bias

.save v(clks) v(cm) v(gd)

.control
set num_threads=1
set noinit
echo "# level_v step_time_s held_v" > bandwidth_steps.txt

* find the sampling instant without a step
tran 20p 1.8n
let clock_high = -1
let clock_fall = -1
let gate_fall = -1
meas tran clock_high find v(clks) at=0.5n
let half = clock_high/2
meas tran clock_fall when v(clks)=$&half fall=1
meas tran gate_fall when v(gd)=0.5 fall=1 from=0.8n
if clock_high < 0 or clock_fall < 0 or gate_fall < 0
  echo "error: no clock or gate edge in the timing run"
  quit 1
end
echo "clock fall at $&clock_fall s, gate fall at $&gate_fall s"

* place the grid around the gate edge
* The sampling function ends near the 0.5 V crossing of the gate and reaches about 200 ps
* back at the slow corners, so the step times run from window_start ahead of the edge to
* about 50 ps after it, step_count of them step_spacing apart.
* CM only comes to rest once the dummy is fully on, some 250 ps after the edge at slow_hot.
let first = gate_fall - $window_start
let read_time = gate_fall + 260p
let stop_time = read_time + 10p
let late_step = gate_fall + 200p
let late_end = late_step + 10p
set clock_fall = "$&clock_fall"
set first = "$&first"
set late_step = "$&late_step"
set late_end = "$&late_end"
set read_time = "$&read_time"
set stop_time = "$&stop_time"
destroy all

* sweep the step time at three levels
set steps = 0
set failures = 0
echo "# level_v early_held_v late_held_v" > bandwidth_settled.txt
foreach level 0.045 0.168 0.290

  * hold a step long before and long after the strobe
  * These ends show whether the window below holds the whole sampling function.
  * The late step still comes before the read, 150 ps after the window, because the
  * input couples onto the held CM through the switch that is off, and that share is no tail.
  let top = $level + 12m
  alter @vinput[pwl] = [ 0 $level 1p $&top 10n $&top ]
  tran 20p $stop_time
  let early = -1
  meas tran early find v(cm) at=$read_time
  set early = "$&early"
  destroy all
  alter @vinput[pwl] = [ 0 $level $late_step $level $late_end $&top 10n $&top ]
  tran 20p $stop_time
  let late = -1
  meas tran late find v(cm) at=$read_time
  set late = "$&late"
  destroy all
  if $early < 0 or $late < 0
    let count = $failures + 1
    set failures = "$&count"
    echo "settled measure failed at level $level"
  else
    echo "$level $early $late" >> bandwidth_settled.txt
  end

  set k = 0
  while $k < $step_count
    let start = $first + $k*$step_spacing
    let end = start + 10p
    let top = $level + 12m
    alter @vinput[pwl] = [ 0 $level $&start $level $&end $&top 10n $&top ]
    set start = "$&start"
    tran 20p $stop_time
    let held = -1
    meas tran held find v(cm) at=$read_time
    if held < 0
      let count = $failures + 1
      set failures = "$&count"
      echo "measure failed at level $level, step $k"
    else
      let relative = $start - $clock_fall
      echo "$level $&relative $&held" >> bandwidth_steps.txt
      let count = $steps + 1
      set steps = "$&count"
    end
    destroy all
    let next = $k + 1
    set k = "$&next"
  end
  echo "level $level V done, $steps steps so far"
end

echo "steps_run = $steps"
echo "failed_steps = $failures"
.endc
