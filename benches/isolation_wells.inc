* Isolation-well junctions of the sampler
* Layout extraction gives no junctions for the isolation boxes of MS, MC and MX, so this
* subcircuit adds them from the kit's isolbox diode model, p-well to deep n-well and deep
* n-well to substrate, each with its area and edge. Connect it to the sampler's p-well nets,
* its isolation-ring supply and the substrate.
* The sizes are the isolboxes of the drawn sampler: 10.08 by 7.39 um for MS and for MC, and
* 8.94 by 7.39 um for MX with its dummy. The drawn boxes share their walls and so one deep
* n-well, whose junction to the substrate this counts three times. That junction only loads
* VDD, so the surplus does not reach a signal node.
.subckt isolation_wells WS WC WX NW SUB

* p-well of MS
xsignal WS NW SUB isolbox w=10.08u l=7.39u

* p-well of MC
xcalibration WC NW SUB isolbox w=10.08u l=7.39u

* p-well of MX and its dummy
xsample WX NW SUB isolbox w=8.94u l=7.39u
.ends isolation_wells
