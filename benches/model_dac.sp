Model parameters, serial DAC share and reference levels
* The DAC parameters of the channel model come from this deck. The DAC driver runs three 9-bit
* trials as the sequencer does (DRST with the first share, the trial bit first, an idle cycle
* and a latch cycle), with the words 511, 256 and 341, and both followers attached.
* Just before each share, once the charge and reset switches are off, C1 and C2 are read,
* which gives C1's level after a charge to VREFH or VREFL and C2's level after a reset. C2 is
* read again in the P1 where the comparator would latch, and the post-processing fits the
* share ratio to those three levels with the measured levels fixed. At typical the fitted model
* puts every word within 0.04 mV of its simulated level, about a tenth of an LSB.
* The references come through 50 ohm without decoupling, as in the channel testbench.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* solver
* Keep the channel's reltol, because at 1e-3 the shared voltages moved by about one LSB.
* Give every node 1 Tohm to ground, because the extracted DAC's floating plates stop the
* operating point at slow_cold without it.
.option method=trap reltol=1e-4 rshunt=1e12

* supplies, bias and references
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xbias IBIAS NB VDD 0 bias
vrefh vrefh_source 0 0.17
rrefh vrefh_source VREFH 50
vrefl vrefl_source 0 0
rrefl vrefl_source VREFL 50

* conversion clock through 50 ohm, 50 ps edges
vclkc clkc_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclkc clkc_source CLKC 50

* sequencer outputs, 0.4 ns after each rising CLKC edge
* Each trial takes cycles 1 to 11 after the previous one, starting at the edge at 11 ns.
vsrst SRST 0 0
vxfer XFER 0 0
vden DEN 0 pwl(
+ 0 0 11.400n 0 11.450n {vdd} 101.400n {vdd} 101.450n 0 121.400n 0 121.450n {vdd} 211.400n {vdd}
+ 211.450n 0 231.400n 0 231.450n {vdd} 321.400n {vdd} 321.450n 0)
vdbit DBIT 0 pwl(
+ 0 0 11.400n 0 11.450n {vdd} 101.400n {vdd} 101.450n 0 201.400n 0 201.450n {vdd} 211.400n {vdd}
+ 211.450n 0 231.400n 0 231.450n {vdd} 241.400n {vdd} 241.450n 0 251.400n 0 251.450n {vdd}
+ 261.400n {vdd} 261.450n 0 271.400n 0 271.450n {vdd} 281.400n {vdd} 281.450n 0 291.400n 0
+ 291.450n {vdd} 301.400n {vdd} 301.450n 0 311.400n 0 311.450n {vdd} 321.400n {vdd} 321.450n 0)
vdrst DRST 0 pwl(
+ 0 0 11.400n 0 11.450n {vdd} 21.400n {vdd} 21.450n 0 121.400n 0 121.450n {vdd} 131.400n {vdd}
+ 131.450n 0 231.400n 0 231.450n {vdd} 241.400n {vdd} 241.450n 0)
vlatch LATCH 0 pwl(
+ 0 0 111.400n 0 111.450n {vdd} 121.400n {vdd} 121.450n 0 221.400n 0 221.450n {vdd}
+ 231.400n {vdd} 231.450n 0 331.400n 0 331.450n {vdd} 341.400n {vdd} 341.450n 0)

* driver, DAC and followers
* The comparator latch net is ltc, because lt is an operator in ngspice expressions.
xdriver CLKC SRST XFER DBIT DEN DRST LATCH R T TB CH CL SH SHB RS ltc VDD 0 dac_driver
xdac VREFH VREFL CH CL SH SHB RS C1 C2 VDD 0 serial_dac
xdummy C1 DUMMY IBIAS VDD 0 follower
xreference C2 INN IBIAS VDD 0 follower

* wire loads of the top cell, and the sampler and comparator gates on the driver
cwire_c1 C1 0 5f
cwire_c2 C2 0 5f
cwire_dummy DUMMY 0 5f
cwire_inn INN 0 5f
cgate_r R 0 10f
cgate_t T 0 10f
cgate_tb TB 0 10f
cgate_lt ltc 0 10f

* start both DAC nodes at VREFL
* They float in the operating point, and a large first reset would upset the bias line.
.ic v(C1)=0 v(C2)=0

.save v(CLKC) v(SH) v(C1) v(C2) v(vrefh_source) v(vrefl_source) v(VDD)

.control
set num_threads=1
echo "running the DAC transient"
tran 50p 343n 0 1n
let failures = 0
let high = v(vrefh_source)[0]
let low = v(vrefl_source)[0]
let supply = v(VDD)[0]
let threshold = 0.1 * supply
let start_threshold = 0.01 * supply
compose words values 511 256 341

* read C1 and C2 before each share
* SH's rising gate lifts both nodes through its overlap and gives the charge back when it
* falls, so each read comes 20 ps before SH passes 1% of VDD, after the charge and reset
* switches are off.
echo "# share word index bit c1_v c2_v, read word c2_v, references high_v low_v" > model_dac.txt
let word_index = 0
while word_index < 3
  let word = words[word_index]
  let share = 0
  while share < 9
    let count = word_index * 9 + share + 1
    let share_at = -1
    let share_start = -1
    let c1_level = -1
    let c2_level = -1
    meas tran share_at when v(SH)=$&threshold rise=$&count
    if share_at > 0
      let search_from = share_at - 200p
      meas tran share_start when v(SH)=$&start_threshold rise=1 td=$&search_from
    end
    if share_start > 0
      let read_at = share_start - 20p
      meas tran c1_level find v(C1) at=$&read_at
      meas tran c2_level find v(C2) at=$&read_at
    end
    if share_start < 0 or c1_level < -0.5 or c2_level < -0.5
      let failures = failures + 1
      echo "error: no read before share $&count"
    end
    let bit = floor(word / 2 ^ share + 1e-9) - 2 * floor(word / 2 ^ (share + 1) + 1e-9)
    echo "share $&word $&share $&bit $&c1_level $&c2_level" >> model_dac.txt
    let share = share + 1
  end

  * read C2 where the comparator latches, 0.5 ns into the P1 after the latch cycle
  let read_at = 121.5n + word_index * 110n
  let c2_level = -1
  meas tran c2_level find v(C2) at=$&read_at
  if c2_level < -0.5
    let failures = failures + 1
    echo "error: no read of C2 after word $&word"
  end
  echo "read $&word $&c2_level" >> model_dac.txt
  let word_index = word_index + 1
end
echo "references $&high $&low" >> model_dac.txt
echo "dac_failures = $&failures"
.endc
.end
