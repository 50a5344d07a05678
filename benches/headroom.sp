Follower and comparator operating points for the headroom budget
.include cells/bias.spice
.include cells/follower.spice
.include cells/comparator.spice

* supplies and bias
vdd VDD 0 {vdd}
ibias IBIAS 0 10u
xbias IBIAS NB VDD 0 bias

* follower with its gate at VREFH, the highest follower gate
vtop top 0 0.17
xtop top top_out IBIAS VDD 0 follower

* replica of one current-source unit
* The follower may be simulated from its extracted layout, whose devices carry no
* schematic names, so the source's vdss is read from a copy of its 4/2 um unit.
breplica replica_drain 0 v=v(top_out)
xreplica replica_drain IBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* comparator at the bottom of the held range, k times 40 mV
vbottom bottom 0 0.020
xsignal bottom INP IBIAS VDD 0 follower
xreference bottom INN IBIAS VDD 0 follower
vlatch latch_in 0 0
xlatch LT latch_in VDD 0 sg13g2_buf_2
xcomparator INP INN LT COMP NB VDD 0 comparator

.control
op
let follower_vsg_v = v(top_out) - v(top)
let source_vsd_v = v(VDD) - v(top_out)
let source_vdss_v = abs(@n.xreplica.nsg13_lv_pmos[vdss])
let pair_vgs_v = v(INP) - v(xcomparator.tail)
let tail_vds_v = v(xcomparator.tail)
let tail_vdss_v = abs(@n.xcomparator.xmt1.nsg13_lv_nmos[vdss])
let bottom_input_v = v(INP)
echo "follower_vsg_v = $&follower_vsg_v"
echo "source_vsd_v = $&source_vsd_v"
echo "source_vdss_v = $&source_vdss_v"
echo "pair_vgs_v = $&pair_vgs_v"
echo "tail_vds_v = $&tail_vds_v"
echo "tail_vdss_v = $&tail_vdss_v"
echo "bottom_input_v = $&bottom_input_v"

* gate leakage of one follower onto its hold capacitor, the larger of the two gate levels
let top_leak_pa = abs(i(vtop)) * 1e12
let bottom_leak_pa = abs(i(vbottom)) / 2 * 1e12
let follower_gate_leak_pa = top_leak_pa
if bottom_leak_pa > top_leak_pa
  let follower_gate_leak_pa = bottom_leak_pa
end
echo "follower_gate_leak_pa = $&follower_gate_leak_pa"
.endc
.end
