Sampler bandwidth from the step response, on a 20 ps grid
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* Take 19 step times 20 ps apart from 300 ps ahead of the gate edge, at about
* 60% of the cost of the 10 ps grid. The window starts 40 ps earlier than the
* fine grid's, because at fast_hot 0.84% of the step came before -260 ps on the
* coarse grid and the check allows 1% at both ends together. On the 10 ps grid
* of one CI run, every other step time gave a bandwidth 0.8 to 4.4% lower at
* every corner, so the coarse grid reads low.
.control
set step_count = 19
set step_spacing = 20p
set window_start = 300p
.endc

.include benches/bandwidth_body.inc
.end
