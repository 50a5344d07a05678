Gisamp sampling head, input staircase through sample and transfer
.include cells/sampler.spice
.include cells/strobe_driver.spice
.include cells/follower.spice
.include cells/serial_dac.spice
.include cells/dac_driver.spice
.include cells/comparator.spice
.include cells/bias.spice
.include cells/gisamp.spice
.include benches/isolation_wells.inc
.include benches/transient_options.inc

* Hold the truncation tolerance at 1, where ngspice holds it in the channel testbenches. The
* charge that MX leaves on CM at its falling gate depends on the steps taken across that edge.
* In a nine-level run of the sampling head alone at slow_cold, the held values bowed 1.4 mV
* from their end-point line at the default of 7, and 0.08 mV at 1.
.option trtol=1

* supplies and references
vdd VDD 0 {vdd}
vrefl vrefl_source 0 0.0
rrefl vrefl_source VREFL 50
vrefh vrefh_source 0 0.17
rrefh vrefh_source VREFH 50
ibias IBIAS 0 10u

* staircase of nine levels, 100 ns each, changed between samples
vin vin_source 0 pwl(0 0.040 199.9n 0.040 200n 0.072 299.9n 0.072 300n 0.104 399.9n 0.104 400n 0.136
+ 499.9n 0.136 500n 0.168 599.9n 0.168 600n 0.200 699.9n 0.200 700n 0.232 799.9n 0.232 800n 0.264
+ 899.9n 0.264 900n 0.296)
rin vin_source VIN 50
vcal vcal_source 0 0.168
rcal vcal_source VCAL 50

* clocks through 50 ohm, 50 ps edges
vclkc clkc_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclkc clkc_source CLKC 50
* CLKS edges fall on CLKC edges, which saves the time points of separate edges.
vclks clks_source 0 pulse(0 {vdd} 11n 50p 50p 4.95n 10n)
rclks clks_source CLKS 50

* sequencer levels, 0.4 ns after their clock edges
* Each level arms one strobe (sampled at 26 ns into its window), transfers
* at 56 ns and leaves CS unreset until 91 ns; INP is read at 85 ns.
varm ARM 0 pulse(0 {vdd} 111.4n 50p 50p 9.95n 100n 9)
vcals CALS 0 0
vsrst SRST 0 pulse({vdd} 0 151.4n 50p 50p 29.95n 100n 9)
vxfer XFER 0 pulse(0 {vdd} 151.4n 50p 50p 9.95n 100n 9)
* Charge C1 and C2 to VREFH at the end for the followers' top headroom
vden DEN 0 pwl(0 0 1001.4n 0 1001.45n {vdd} 1101.4n {vdd} 1101.45n 0)
vdbit DBIT 0 pwl(0 0 1001.4n 0 1001.45n {vdd} 1101.4n {vdd} 1101.45n 0)
vdrst DRST 0 pwl(0 0 1001.4n 0 1001.45n {vdd} 1011.4n {vdd} 1011.45n 0)
vlatch LATCH 0 0

* channel
xdut VDD 0 VIN VCAL VREFL VREFH IBIAS CLKS CLKC ARM CALS SRST XFER DBIT DEN DRST LATCH COMP gisamp
xwells xdut.ws xdut.wc xdut.wx VDD 0 isolation_wells

* replicas of one follower current-source unit
* The follower may be simulated from its extracted layout, whose devices carry no
* schematic names, so each source's vdss is read from a bench copy of its 4/2 um unit
* with the same gate and drain voltages. The copies draw no mismatch.
breplica_gate replica_gate 0 v=v(IBIAS)
breplica_signal replica_signal 0 v=v(xdut.inp)
breplica_reference replica_reference 0 v=v(xdut.inn)
breplica_dummy replica_dummy 0 v=v(xdut.dummy)
xreplica_signal replica_signal replica_gate VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xreplica_reference replica_reference replica_gate VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xreplica_dummy replica_dummy replica_gate VDD VDD sg13_lv_pmos w=4u l=2u ng=1

.save v(xdut.inp) v(xdut.cs) v(xdut.inn) v(xdut.dummy) v(VDD)
.save @n.xreplica_signal.nsg13_lv_pmos[vdss] @n.xreplica_dummy.nsg13_lv_pmos[vdss]
.save @n.xreplica_reference.nsg13_lv_pmos[vdss]

.control
tran 50p 1150n 0 1n

* read each level after its transfer
echo "# input_v output_v" > linearity_levels.txt
let level = 0
while level < 9
  let at = 185n + level * 100n
  let input = 0.040 + 0.032 * level
  meas tran output find v(xdut.inp) at=$&at
  echo "$&input $&output" >> linearity_levels.txt
  let level = level + 1
end

* saturation margin of each follower's current source
* The signal follower is read at the top level, the DAC and dummy followers
* with C1 and C2 charged to VREFH.
meas tran supply find v(VDD) at=985n
meas tran signal_out find v(xdut.inp) at=985n
meas tran signal_sat find @n.xreplica_signal.nsg13_lv_pmos[vdss] at=985n
meas tran reference_out find v(xdut.inn) at=1140n
meas tran reference_sat find @n.xreplica_reference.nsg13_lv_pmos[vdss] at=1140n
meas tran dummy_out find v(xdut.dummy) at=1140n
meas tran dummy_sat find @n.xreplica_dummy.nsg13_lv_pmos[vdss] at=1140n
let margins = vector(3)
let margins[0] = supply - signal_out - abs(signal_sat)
let margins[1] = supply - reference_out - abs(reference_sat)
let margins[2] = supply - dummy_out - abs(dummy_sat)
let signal_margin_mv = margins[0] * 1000
let reference_margin_mv = margins[1] * 1000
let dummy_margin_mv = margins[2] * 1000
echo "signal_margin_mv = $&signal_margin_mv"
echo "reference_margin_mv = $&reference_margin_mv"
echo "dummy_margin_mv = $&dummy_margin_mv"
let margin = vecmin(margins) * 1000
echo "saturation_margin_mv = $&margin"
.endc
.end
