* Channel testbench body, shared by the channel decks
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

* references and timing
.param vref_low=0.0 vref_high=0.17
.param period=10n spacing=760n first=51.4n
.param t2={first + spacing} t3={first + 2 * spacing} stop={first + 3 * spacing}

* supplies and references
vdd VDD 0 {vdd}
vrefl vrefl_source 0 {vref_low}
rrefl vrefl_source VREFL 50
vrefh vrefh_source 0 {vref_high}
rrefh vrefh_source VREFH 50
ibias IBIAS 0 10u

* inputs through 50 ohm
* VIN sits at the bottom of the range while the calibration levels are held,
* and jumps to the top 62 ns after the signal conversion's START, between its
* strobe and its transfer, so the switches leak both ways during the holds.
vin vin_source 0 pwl(0 {vin_bottom} {t3 - 20n} {vin_bottom} {t3 - 19.9n} {vin_mid}
+ {t3 + 62n} {vin_mid} {t3 + 62.1n} {vin_top})
rin vin_source VIN 50
vcal vcal_source 0 pwl(0 {vcal_low} {t2 - 20n} {vcal_low} {t2 - 19.9n} {vcal_high})
rcal vcal_source VCAL 50

* levels for the read-out
vlevel_low level_low 0 {vcal_low}
vlevel_high level_high 0 {vcal_high}
vlevel_signal level_signal 0 {vin_mid}

* clocks through 50 ohm, 50 ps edges
vclkc clkc_source 0 pulse(0 {vdd} 1n 50p 50p 4.95n {period})
rclkc clkc_source CLKC 50
vclks clks_source 0 pulse(0 {vdd} {strobe_offset + 6n} 50p 50p 4.95n {period})
rclks clks_source CLKS 50

* host inputs, changing 0.4 ns after a CLKC edge
vreset reset_n 0 pwl(0 0 21.4n 0 21.45n {vdd})
vstart start 0 pwl(0 0 {first} 0 {first + 50p} {vdd} {first + period} {vdd} {first + period + 50p} 0
+ {t2} 0 {t2 + 50p} {vdd} {t2 + period} {vdd} {t2 + period + 50p} 0
+ {t3} 0 {t3 + 50p} {vdd} {t3 + period} {vdd} {t3 + period + 50p} 0)
vcalmode calmode 0 pwl(0 {vdd} {t3 - 20n} {vdd} {t3 - 19.95n} 0)

* sequencer in Icarus
aclocks [CLKC CLKS reset_n start calmode COMP] [dclkc dclks dreset dstart dcal dcomp] tobits
.model tobits adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
asequencer [dclkc dclks dreset dstart dcal dcomp]
+ [darm dcals dsrst dxfer ddbit dden ddrst dlatch draw0 draw1 draw2 draw3 draw4 draw5 draw6 draw7 draw8 ddone derror]
+ null sequencer
* The 0.4 ns output delay is the slow corner's clock-to-Q of the synthesised
* flops, so the analog blocks see the races that the netlist will have.
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_cosim.vvp"] delay=0.4n
atoanalog [darm dcals dsrst dxfer ddbit dden ddrst dlatch]
+ [ARM CALS SRST XFER DBIT DEN DRST LATCH] toanalog
aresult [draw0 draw1 draw2 draw3 draw4 draw5 draw6 draw7 draw8 ddone derror]
+ [raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 done error] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* channel
xdut VDD 0 VIN VCAL VREFL VREFH IBIAS CLKS CLKC ARM CALS SRST XFER DBIT DEN DRST LATCH COMP gisamp
xwells xdut.ws xdut.wc xdut.wx VDD 0 isolation_wells

.save v(done) v(error) v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8)
.save v(xdut.gd) i(vdd) i(vrefh) i(vrefl) v(xdut.cs) v(xdut.cm) v(xdut.c2) v(xdut.inp) v(xdut.inn)
.save v(VDD) v(vrefh_source) v(vrefl_source) v(level_low) v(level_high) v(level_signal)
.save v(CLKS) v(CLKC) v(reset_n) v(start)
