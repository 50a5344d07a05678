* Track-and-latch comparator
.subckt comparator INP INN LT COMP NB VDD VSS

* tail, four NMOS units off NB
* Separate instances so that each unit draws its own mismatch.
xmt1 TAIL NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2   $ copy of the bias unit, 10 uA
xmt2 TAIL NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2   $ copy of the bias unit, 10 uA
xmt3 TAIL NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2   $ copy of the bias unit, 10 uA
xmt4 TAIL NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2   $ copy of the bias unit, 10 uA

* input pair
xm1 OUTM INP TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ wide, so the tail keeps 170 mV at a 0.37 V input
xm2 OUTP INN TAIL VSS sg13_lv_nmos w=20u l=0.5u ng=4   $ 10 um2, a larger pair slows the follower too much

* diode and cross-coupled loads
* The cross devices are two thirds of the diodes, which holds the track loop
* gain near 0.57 at every corner. More feedback gives gain and less noise but
* slows recovery from a large input step.
xmd1 OUTM OUTM VDD VDD sg13_lv_pmos w=6u l=0.2u ng=6   $ low VSG keeps the pair saturated at slow_cold
xmd2 OUTP OUTP VDD VDD sg13_lv_pmos w=6u l=0.2u ng=6   $ short, for a fast preamp
xmx1 OUTM OUTP VDD VDD sg13_lv_pmos w=4u l=0.2u ng=4   $ 4 of the 6 diode fingers
xmx2 OUTP OUTM VDD VDD sg13_lv_pmos w=4u l=0.2u ng=4   $ 4 of the 6 diode fingers
xcw1 OUTM VSS cparasitic c=2f
xcw2 OUTP VSS cparasitic c=2f

* preamp equalizer
* The preamp outputs are shorted once the latch has decided, so every track
* phase starts near zero and the preamp recovers from overload in time.
xme1 OUTP DONE OUTM VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ a few kohm with its partner
xme2 OUTP DONEB OUTM VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ carries the short at 0.94 V common mode

* regenerative latch, reset while LT is low
xml0 CS LT VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       $ strong tail switch for a fast start
xml1 XM OUTP CS VSS sg13_lv_nmos w=4u l=0.3u ng=2       $ 1.2 um2, about 1 mV input-referred after the preamp
xml2 XP OUTM CS VSS sg13_lv_nmos w=4u l=0.3u ng=2       $ 1.2 um2, about 1 mV input-referred after the preamp
xml3 QM QP XM VSS sg13_lv_nmos w=2u l=0.13u ng=1        $ minimum length for regeneration speed
xml4 QP QM XP VSS sg13_lv_nmos w=2u l=0.13u ng=1        $ minimum length for regeneration speed
xml5 QM QP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       $ minimum length for regeneration speed
xml6 QP QM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       $ minimum length for regeneration speed
xmr1 QM LT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ reset well inside the track phase
xmr2 QP LT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ reset well inside the track phase
xmr3 XM LT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ reset well inside the track phase
xmr4 XP LT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       $ reset well inside the track phase

* latch output inverters
* Equal loads on QM and QP keep the output latch state out of the offset.
xmi1 SETP QM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ minimum inverter
xmi2 SETP QM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum inverter
xmi3 SETM QP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ minimum inverter
xmi4 SETM QP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum inverter

* decision detect for the equalizer
xmd3 DONEB SETP DN VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ minimum NOR
xmd4 DN SETM VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ minimum NOR
xmd5 DONEB SETP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum NOR
xmd6 DONEB SETM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum NOR
xmd7 DONE DONEB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ minimum inverter
xmd8 DONE DONEB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ minimum inverter

* output latch, NOR pair set by SETP and reset by SETM
xms1 SN SETM VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ series pair, twice the NMOS
xms2 Q QB SN VDD sg13_lv_pmos w=2u l=0.13u ng=1         $ series pair, twice the NMOS
xms3 Q SETM VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ minimum gate
xms4 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ minimum gate
xms5 RN SETP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ series pair, twice the NMOS
xms6 QB Q RN VDD sg13_lv_pmos w=2u l=0.13u ng=1         $ series pair, twice the NMOS
xms7 QB SETP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum gate
xms8 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ minimum gate

* output driver
xmo1 COMP QB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ drives the logic input and its wire
xmo2 COMP QB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     $ drives the logic input and its wire
xcw3 COMP VSS cparasitic c=5f
.ends comparator
