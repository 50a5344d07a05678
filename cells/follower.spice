* pFET source follower
.subckt follower IN OUT PB VDD VSS

* follower device
* Own n-well tied to OUT, so the body effect is gone and the gain is near one.
* Its noise reaches the comparator unfiltered by anything but the preamp, so it
* runs at 50 uA. The gate area is kept small because gate leakage droops CS,
* and 30/0.2 um leaks 39 pA at fast_hot (20/0.7 um at 20 uA leaked 44 pA).
xmf VSS IN OUT OUT sg13_lv_pmos w=30u l=0.2u ng=6

* current source, five bias units of 10 uA
* Narrow units for a low gm per uA, which halves their share of the follower
* noise; vdss still leaves 119 mV of margin at slow_cold with the gate at VREFH.
xmc1 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xmc2 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xmc3 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xmc4 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1
xmc5 OUT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* wire load of the output run to the comparator
xcw OUT VSS cparasitic c=5f
.ends follower
