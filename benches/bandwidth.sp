Sampler bandwidth from the step response
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* Take 27 step times 20 ps apart from 460 ps ahead of the gate edge. The window starts that
* early because at slow_hot 1.4% of a step 300 ps ahead had not reached CM at the top of the
* range, while MX's bottom plate still settled. On the 10 ps grid of an earlier CI run, every
* other step time gave a bandwidth 0.8 to 4.4% lower at every corner, so this grid reads up to
* 4% low.
.param steps=27 spacing=20p before=460p

.include benches/bandwidth_body.inc
.end
