Sampler bandwidth from the step response, on a 20 ps grid
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* Take 16 step times 20 ps apart over the same window, at half the cost of the
* 10 ps grid. On the 10 ps grid of one CI run, every other step time gave a
* bandwidth 0.8 to 4.4% lower at every corner, so the coarse grid reads low.
.control
set step_count = 16
set step_spacing = 20p
.endc

.include benches/bandwidth_body.inc
.end
