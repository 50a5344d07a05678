* Track-and-latch comparator
.subckt comparator INP INN LT COMP NB VDD VSS

* tail, thirteen NMOS units off NB
* Separate instances so that each unit draws its own mismatch.
xmt1 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt2 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt3 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt4 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt5 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt6 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt7 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt8 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt9 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4   $ copy of the bias unit, 10 uA
xmt10 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4  $ copy of the bias unit, 10 uA
xmt11 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4  $ copy of the bias unit, 10 uA
xmt12 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4  $ copy of the bias unit, 10 uA
xmt13 TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=4  $ copy of the bias unit, 10 uA

* input pair
* The pair's drain noise sets most of the preamp's share, so it runs at 65 uA a
* side in weak inversion (gm near 1.5 mS).
xm1 OUTM INP TAIL VSS sg13_lv_nmos w=104u l=0.5u ng=26  $ 52 um2, 0.8 mV of pair offset; weak inversion keeps VGS low for the tail
xm2 OUTP INN TAIL VSS sg13_lv_nmos w=104u l=0.5u ng=26  $ 52 um2, 0.8 mV of pair offset; weak inversion keeps VGS low for the tail

* diode and cross-coupled loads
* The cross devices are 85% of the diode width, which gives a track loop gain
* of 0.71 to 0.75 and a preamp gain of 7 to 8.5, so the loads add less noise
* than the pair. A higher loop gain slows the recovery from a large step.
xmd1 OUTM OUTM VDD VDD sg13_lv_pmos w=21.6u l=0.3u ng=10  $ wide for a low VSG, so the pair stays saturated at slow_cold
xmd2 OUTP OUTP VDD VDD sg13_lv_pmos w=21.6u l=0.3u ng=10  $ 0.3 um rather than 0.2 for matching
xmx1 OUTM OUTP VDD VDD sg13_lv_pmos w=18.4u l=0.3u ng=10  $ 85% of the diode
xmx2 OUTP OUTM VDD VDD sg13_lv_pmos w=18.4u l=0.3u ng=10  $ 85% of the diode
xcw1 OUTM VSS cparasitic c=2f
xcw2 OUTP VSS cparasitic c=2f

* preamp bandwidth
* The output capacitors set the noise bandwidth. A larger value lowers the noise
* further but leaves too much of a large DAC step in the preamp when the latch
* fires 15 ns after the last share.
xco1 OUTM VSS cap_cmim w=6.06u l=6.06u  $ 55 fF, pole near 80 MHz
xco2 OUTP VSS cap_cmim w=6.06u l=6.06u  $ 55 fF, pole near 80 MHz

* overload clamp
* A preamp output that the pair no longer pulls down is pushed towards VDD by
* its cross device, and the recovery from there takes most of a track phase.
* A PMOS from each output to VSS, gated one replica VSG below the preamp common
* mode, conducts 1 to 2.5 uA at balance and shunts the node once it rises.
xmk1 REPLICA REPLICA VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1  $ load current density at 5 uA, tracks the common mode
xmk2 LIMIT LIMIT REPLICA REPLICA sg13_lv_pmos w=10u l=0.2u ng=1  $ four times the clamp width
xmk3 LIMIT NB VSS VSS sg13_lv_nmos w=8u l=2u ng=2  $ half a bias unit, 5 uA
xmk4 VSS LIMIT OUTP OUTP sg13_lv_pmos w=2.6u l=0.2u ng=1  $ 1 to 2.5 uA at balance, 15% of the load conductance
xmk5 VSS LIMIT OUTM OUTM sg13_lv_pmos w=2.6u l=0.2u ng=1  $ 1 to 2.5 uA at balance, 15% of the load conductance

* preamp equalizer
* The preamp outputs are shorted once the latch has decided, so every track
* phase starts near zero. The short is held for 1.6 to 2.2 ns after LT falls,
* until the followers have settled a 20 mV step, because the slow preamp would
* otherwise carry their settling tail into the next decision.
xmh1 SHUNTB DONE VDD VDD sg13_lv_pmos w=1u l=1u ng=1       $ weak pull-up sets the hold after LT falls
xmh2 SHUNTB DONE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1    $ fast turn-on after the decision
xch SHUNTB VSS cap_cmim w=2.58u l=2.58u                    $ 10 fF for the hold
xmh3 SHUNT SHUNTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ drives the NMOS switch gate
xmh4 SHUNT SHUNTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ drives the NMOS switch gate
xme1 OUTP SHUNT OUTM VSS sg13_lv_nmos w=8u l=0.5u ng=4     $ under a kilohm, 0.5 um for a lower threshold at slow_cold
xme2 OUTP SHUNTB OUTM VDD sg13_lv_pmos w=8u l=0.5u ng=4    $ carries the short at a high common mode

* regenerative latch, reset while LT is low
xml0 CS LT VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2       $ strong tail switch for a fast start
xml1 XM OUTP CS VSS sg13_lv_nmos w=8u l=0.3u ng=4       $ 2.4 um2, about 0.5 mV input-referred after the preamp
xml2 XP OUTM CS VSS sg13_lv_nmos w=8u l=0.3u ng=4       $ 2.4 um2, about 0.5 mV input-referred after the preamp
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
