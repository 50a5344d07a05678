* Isolation-well junctions of the sampler
* Layout extraction gives no junctions for the isolation boxes of MS, MC and MX, so this
* subcircuit adds them from the kit's isolbox diode model, p-well to deep n-well and deep
* n-well to substrate, each with its area and edge. Connect it to the sampler's p-well nets,
* its isolation-ring supply and the substrate.
* The box sizes are estimates for a first layout, a switch with its p-well tap and the
* kit's 1.05 um ring on every side. The boxes of MS and MC are 10 by 7 um, so the p-well
* inside is 7.9 by 4.9 um and its junction about 48 fF at zero bias. The box of MX and its
* dummy is 9 by 7 um, about 43 fF.
.subckt isolation_wells WS WC WX NW SUB

* p-well of MS
xsignal WS NW SUB isolbox w=10u l=7u

* p-well of MC
xcalibration WC NW SUB isolbox w=10u l=7u

* p-well of MX and its dummy
xsample WX NW SUB isolbox w=9u l=7u
.ends isolation_wells
