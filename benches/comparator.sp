Comparator track loop gain and decisions
.lib cornerMOSlv.lib mos_tt
.include cells/comparator.spice
.include cells/follower.spice
.include cells/bias.spice
.option method=gear reltol=1e-4

* supplies, comparator on its own source for power
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}

* bias and input followers
* The followers set the input common mode of the corner, about 0.08 V plus VSG.
xb IBIAS NB VDD 0 bias
ibias IBIAS 0 10u
xfp GP INP IBIAS VDD 0 follower
xfn GN INN IBIAS VDD 0 follower

* follower gates, balanced for the operating point
* Steps land as each latch phase ends. The small inputs are 0.2 mV at the
* gates, and each follows a 20 mV one of the other sign to show overload
* recovery within one track phase. The last case copies a trial's last DAC
* share: the gates sit 85 mV apart with no latch phase for 25 ns, then step to
* 0.25 mV of the other sign 14.5 ns before the latch, with no equalizer
* between them.
vgp SP 0 pwl(0 0.08 0.5n 0.08 0.55n 0.07 14.5n 0.07 14.55n 0.0801 24.5n 0.0801 24.55n 0.09 34.5n 0.09 34.55n 0.0799
+ 44.5n 0.0799 44.55n 0.1225 55.5n 0.1225 55.55n 0.079875)
vgn SN 0 pwl(0 0.08 0.5n 0.08 0.55n 0.09 14.5n 0.09 14.55n 0.0799 24.5n 0.0799 24.55n 0.07 34.5n 0.07 34.55n 0.0801
+ 44.5n 0.0801 44.55n 0.0375 55.5n 0.0375 55.55n 0.080125)
rgp SP GP 50
rgn SN GN 50

* latch control through a kit buffer, high 4.5 ns at 10, 20, 30, 40 and 70 ns
vlt LTIN 0 pwl(0 0 10n 0 10.05n {vdd} 14.5n {vdd} 14.55n 0 20n 0 20.05n {vdd} 24.5n {vdd} 24.55n 0
+ 30n 0 30.05n {vdd} 34.5n {vdd} 34.55n 0 40n 0 40.05n {vdd} 44.5n {vdd} 44.55n 0
+ 70n 0 70.05n {vdd} 74.5n {vdd} 74.55n 0)
xlt LT LTIN VDD 0 sg13g2_buf_2

xdut INP INN LT COMP NB VDDC 0 comparator

.save v(VDD) v(xdut.TAIL) v(LT) v(COMP) v(INP) v(INN) i(vddc) v(xdut.OUTP) v(xdut.OUTM)

.control
set num_threads=1

* find the track loop gain at the operating point
* The figure is the differential half-circuit gain at each preamp output, gm of
* the cross device over the diode gm plus every output conductance on the node.
* The loop through both cross devices is its square, so this reading is the
* stricter one.
op
let gmx1 = @n.xdut.xmx1.nsg13_lv_pmos[gm]
let gmx2 = @n.xdut.xmx2.nsg13_lv_pmos[gm]
let gsum1 = @n.xdut.xmd1.nsg13_lv_pmos[gm] + @n.xdut.xmd1.nsg13_lv_pmos[gds] + @n.xdut.xmx1.nsg13_lv_pmos[gds] + @n.xdut.xm1.nsg13_lv_nmos[gds]
let gsum2 = @n.xdut.xmd2.nsg13_lv_pmos[gm] + @n.xdut.xmd2.nsg13_lv_pmos[gds] + @n.xdut.xmx2.nsg13_lv_pmos[gds] + @n.xdut.xm2.nsg13_lv_nmos[gds]
let loop1 = gmx1 / gsum1
let loop2 = gmx2 / gsum2
let track_loop_gain = loop1
if loop2 > loop1
  let track_loop_gain = loop2
end
let gain = @n.xdut.xm1.nsg13_lv_nmos[gm] / (gsum1 - gmx1)
let vcm = v(INP)
let vtail = v(xdut.TAIL)
let vout = v(xdut.OUTP)
echo "op: input $&vcm V, tail $&vtail V, preamp out $&vout V, preamp gain $&gain"
echo "track_loop_gain = $&track_loop_gain"

* run five latch phases
echo "running transient"
tran 5p 75n
let half = v(VDD)[0] / 2

* read decisions just before each latch phase ends
meas tran comp1 find v(COMP) at=14.4n
meas tran comp2 find v(COMP) at=24.4n
meas tran comp3 find v(COMP) at=34.4n
meas tran comp4 find v(COMP) at=44.4n
meas tran comp5 find v(COMP) at=74.4n
let decision_errors = 0
if comp1 > half
  let decision_errors = decision_errors + 1
end
if comp2 < half
  let decision_errors = decision_errors + 1
end
if comp3 < half
  let decision_errors = decision_errors + 1
end
if comp4 > half
  let decision_errors = decision_errors + 1
end
if comp5 > half
  let decision_errors = decision_errors + 1
end
echo "decision_errors = $&decision_errors"

* time the two small-input decisions from LT rising
* A comparator that decided wrongly has no such edge, and then no time is printed.
let out2 = -1
let out4 = -1
meas tran lt2 when v(LT)=$&half rise=2
meas tran lt4 when v(LT)=$&half rise=4
meas tran out2 when v(COMP)=$&half rise=1 from=20n
meas tran out4 when v(COMP)=$&half fall=1 from=40n
if out2 > 0 and out4 > 0
  let decision_ns = (out2 - lt2) * 1e9
  if out4 - lt4 > out2 - lt2
    let decision_ns = (out4 - lt4) * 1e9
  end
  echo "decision_ns = $&decision_ns"
else
  echo "no decision edge after the second or fourth latch phase, decision time not measured"
end

* average comparator power over the last three cycles
meas tran icomp avg i(vddc) from=15n to=45n
let power_uw = -icomp * v(VDD)[0] * 1e6
echo "power_uw = $&power_uw"
.endc
.end
