Sampler bandwidth from the step response
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* Take 32 step times 10 ps apart from 260 ps ahead of the gate edge.
.control
set step_count = 32
set step_spacing = 10p
set window_start = 260p
.endc

.include benches/bandwidth_body.inc
.end
