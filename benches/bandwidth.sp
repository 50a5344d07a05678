Sampler bandwidth from the step response
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* Take 32 step times 10 ps apart.
.control
set step_count = 32
set step_spacing = 10p
.endc

.include benches/bandwidth_body.inc
.end
