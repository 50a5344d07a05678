* pFET source follower
.subckt follower IN OUT PB VDD VSS

* follower device
* Own n-well tied to OUT, so the body effect is gone and the gain is near one.
* Its noise reaches the comparator filtered only by the preamp, so it runs at
* 40 uA. The gate area is kept small because gate leakage droops CS, and
* 30/0.2 um leaks less at 40 uA than 20/0.7 um did at 20 uA.
xmf VSS IN OUT OUT sg13_lv_pmos w=30u l=0.2u ng=6

* current source, four bias units of 10 uA
* Narrow units for a low gm per uA, which lowers their share of the follower
* noise; their vdss still leaves over 100 mV of margin at slow_cold with the
* gate at VREFH.
xmc1 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xmc2 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xmc3 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xmc4 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
.ends follower
