* Follower and comparator bias mirror
.subckt bias IBIAS NB VDD VSS

* PMOS reference, 10 uA drawn out of IBIAS by the user's sink
xmp IBIAS IBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1   $ the follower current-source unit
xcw IBIAS VSS cparasitic c=20f

* NMOS leg for the comparator, one 10 uA unit
xmpn NB IBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1     $ copy of the reference
xmn NB NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4        $ the comparator tail unit, wide for a low vdss

* decoupling of the bias lines
* Every follower output swings up to 170 mV in a cycle and kicks IBIAS through
* the current sources' Cgd. With only 150 fF here the recovery from that kick
* entered the DAC's shares as a code-dependent error, so IBIAS gets 2 pF.
xcp VDD IBIAS cap_cmim w=36u l=36u
xcn NB VSS cap_cmim w=10u l=10u
.ends bias
