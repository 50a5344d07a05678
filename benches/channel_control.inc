* Channel testbench control, shared by the channel decks
.control
* Limit the step to 1 ns only: the default limit of one print step would
* triple the run time, and every edge sets its own breakpoints.
tran 50p 2331.4n 0 1n

* read the three conversions
let raws = vector(3)
let cycles = vector(3)
let failures = 0
let n = 1
while n <= 3

  * find DONE, or count the conversion as failed
  * A failed measure leaves its vector as it was, so each one starts from -1.
  let done_at = -1
  meas tran done_at when v(done)=0.6 rise=$&n
  if done_at < 0
    let failures = failures + 1
    break
  end
  let read_at = done_at + 2n
  let raw = 0
  foreach bit 0 1 2 3 4 5 6 7 8
    let level = -1
    meas tran level find v(raw$bit) at=$&read_at
    if level < -0.5
      let failures = failures + 1
    end
    if level > 0.6
      let raw = raw + 2 ^ $bit
    end
  end
  let raws[n - 1] = raw

  * count from the strobe edge that took this sample
  * MX closes at every strobe, so its n-th falling gate is the n-th sampling instant.
  let sampled_at = -1
  meas tran sampled_at when v(xdut.gd)=0.6 fall=$&n
  if sampled_at < 0
    let failures = failures + 1
  end
  let cycles[n - 1] = (done_at - sampled_at) / 10n
  let n = n + 1
end

* power over whole conversions, supplies and references
let supply = v(VDD)[0]
let reference_high = v(vrefh_source)[0]
let reference_low = v(vrefl_source)[0]
meas tran supply_current avg i(vdd) from=51.4n to=2331.4n
meas tran high_current avg i(vrefh) from=51.4n to=2331.4n
meas tran low_current avg i(vrefl) from=51.4n to=2331.4n
let power = -(supply_current * supply + high_current * reference_high + low_current * reference_low) * 1e6

* edges that the channel model repeats
let clock_half = supply / 2
let clkc_rise_s = -1
let clks_rise_s = -1
let reset_release_s = -1
meas tran clkc_rise_s when v(CLKC)=$&clock_half rise=1
meas tran clks_rise_s when v(CLKS)=$&clock_half rise=1
meas tran reset_release_s when v(reset_n)=$&clock_half rise=1
echo "clkc_rise_s = $&clkc_rise_s"
echo "clks_rise_s = $&clks_rise_s"
echo "reset_release_s = $&reset_release_s"
let start_first_s = -1
let start_second_s = -1
let start_third_s = -1
meas tran start_first_s when v(start)=$&clock_half rise=1
meas tran start_second_s when v(start)=$&clock_half rise=2
meas tran start_third_s when v(start)=$&clock_half rise=3
echo "start_first_s = $&start_first_s"
echo "start_second_s = $&start_second_s"
echo "start_third_s = $&start_third_s"

let vcal_low_v = v(level_low)[0]
let vcal_high_v = v(level_high)[0]
let vin_sampled_v = v(level_signal)[0]
echo "vcal_low_v = $&vcal_low_v"
echo "vcal_high_v = $&vcal_high_v"
echo "vin_sampled_v = $&vin_sampled_v"
let raw_cal_low = raws[0]
let raw_cal_high = raws[1]
let raw_signal = raws[2]
let conversion_cycles = vecmax(cycles)
echo "raw_cal_low = $&raw_cal_low"
echo "raw_cal_high = $&raw_cal_high"
echo "raw_signal = $&raw_signal"
echo "conversion_cycles = $&conversion_cycles"
echo "power_uw = $&power"
echo "read_failures = $&failures"
.endc
