Sampler bandwidth from the step response
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* Take 19 step times 20 ps apart from 300 ps ahead of the gate edge. On the 10 ps grid of an
* earlier CI run, every other step time gave a bandwidth 0.8 to 4.4% lower at every corner, so
* this grid reads up to 4% low, at 60% of the 10 ps grid's strobes.
.param steps=19 spacing=20p before=300p

.include benches/bandwidth_body.inc
.end
