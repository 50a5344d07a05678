* pFET source follower
.subckt follower IN OUT PB VDD VSS

* follower device
* Own n-well tied to OUT, so the body effect is gone and the gain is near one.
* L = 0.7 um: gate leakage onto CS is 43 pA at fast_hot (64 pA at 1 um), and
* VSG is 0.54 V at slow_cold and 0.39 V at fast_hot.
xmf VSS IN OUT OUT sg13_lv_pmos w=20u l=0.7u ng=4

* current source, two bias units of 10 uA
* Long channel for output resistance; vdss is 0.2 V at slow_cold.
xmc1 OUT PB VDD VDD sg13_lv_pmos w=8u l=2u ng=2
xmc2 OUT PB VDD VDD sg13_lv_pmos w=8u l=2u ng=2

* wire load of the output run to the comparator
xcw OUT VSS cparasitic c=5f
.ends follower
