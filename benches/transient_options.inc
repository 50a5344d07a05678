* Transient options of the channel and linearity testbenches
* Hold nodes float between off switches, so give every node 1 Tohm to ground:
* without it the operating point fails at slow_cold, and its drift on 150 fF is
* about 1 uV per microsecond. Trapezoidal steps with a looser charge tolerance
* took a third of the time of gear at reltol 1e-4 in a 150 ns trial. Skip the
* plain Newton pass and allow 500 iterations, because one mismatch sample's
* operating point at slow_cold failed without them.
* Keep reltol at 1e-4 and chgtol at 1e-13. Their product sets the step at the
* strobe, and the charge that MS and MC leave on CM moves with it. At chgtol
* 3e-13 a raw code of the channel testbench changed at typical, and at reltol
* 1e-3 the code error reached 17 LSB at fast_hot. ngspice lowers trtol to 1 in
* a deck with XSPICE devices, so the channel testbench runs at trtol 1, and the
* linearity testbench, which has none, sets it to 1 itself.
.option method=trap reltol=1e-4 vntol=1e-5 chgtol=1e-13 rshunt=1e12 itl1=500 noopiter
