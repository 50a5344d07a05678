# Design notes

These notes hold the operating points behind the first sizing and every design
failure met on the way, each with its cause and its fix. Figures come from the
schematic, with the run that made them named beside them.

## Headroom operating points and the charge-sharing ratio

The headroom budget was checked before k and the follower and comparator sizes
were fixed, and again after the follower device was shortened to 0.7 um (see
"Follower gate leakage" below). The figures here come from the second check,
`signoff sim signoff/gisamp.toml headroom --corner C` (deck
`benches/headroom.sp`, schematic): one follower with its gate at the top of the
input range (0.296 V), and a comparator fed by two followers whose gates sit at
k times 40 mV (0.020 V).

| corner | follower VSG (V) | source VSD (V) | source vdss (V) | pair VGS (V) | tail VDS (V) | tail vdss (V) | bottom input (V) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| slow_cold | 0.535 | 0.249 | 0.193 | 0.393 | 0.165 | 0.124 | 0.559 |
| slow_hot | 0.488 | 0.296 | 0.255 | 0.314 | 0.198 | 0.182 | 0.512 |
| typical | 0.469 | 0.435 | 0.225 | 0.299 | 0.193 | 0.154 | 0.492 |
| fast_hot | 0.392 | 0.632 | 0.249 | 0.206 | 0.209 | 0.181 | 0.415 |

The chosen ratio is k = 0.5, with CM = CS = 150 fF. At the bottom of the range at
fast_hot the follower output (0.415 V) lies 209 mV above the comparator pair's
VGS, against the 100 mV that the plan's budget gives the tail; the tail's own
vdss there is 181 mV, so the margin left is 28 mV. At the top, a follower whose
gate sees the full 0.296 V keeps 56 mV between its source's VSD and vdss at
slow_cold but only 41 mV at slow_hot, short of the 50 mV budget. In the first
check, with a 1 um follower device, these margins were 37 and 14 mV. For that
reason no follower gate sees VIN: the dummy follower was moved from CM to C1 of
the DAC, where its gate stays below VREFH (0.17 V). The highest follower gate is
then VREFH, and the linearity testbench takes the margin there (183 mV at
slow_cold in `signoff sim signoff/gisamp.toml linearity --corner slow_cold`).

## Design failures

### Dummy follower on CM
Cause: with its gate on CM, the dummy follower's gate follows VIN during
tracking. Its source settles in about 0.5 ns, far slower than CM, and after the
strobe it keeps moving and pushes charge through Cgs into the floating CM. It
also set the top headroom at 0.296 V plus VSG. Fix: the dummy follower loads C1
of the DAC, where it matches the DAC follower on C2, and CM carries no follower.

### Channel testbench too slow
Cause: ngspice limits the step to the print step when no maximum is given, so a
50 ps print step gave 22 points per nanosecond even with both clocks stopped,
and every point evaluates about 400 PSP devices. Fix: the channel and linearity
testbenches give a 1 ns maximum step and let the edges set the breakpoints.

### DAC follower settling before the compare
Cause: the last share of a trial happens in P2, and the comparator latches at
the start of the next P1, so the DAC follower (about 200 MHz with the comparator
as its load) had under 5 ns to settle 85 mV to 0.1 mV. Fix: the sequencer leaves
one idle cycle between the last share and LATCH. A conversion takes 68 cycles
from the sampling edge instead of 59.

### Bias line kicked by the followers
Cause: C1 swings up to 170 mV in every P1, and the dummy follower's output
kicks IBIAS through the current sources' Cgd. With 150 fF of decoupling the line
was still recovering when the DAC switches opened, which gave 0.45 LSB of DAC
INL at typical (`dac_ratio` testbench). Fix: 2 pF of cap_cmim on IBIAS, which
gave 0.16 LSB in the same testbench at typical.

### Comparator loop gain read at a saturated point
Cause: the first comparator testbench applied its large input from time zero,
so the operating point was unbalanced and the loop gain read 0.11. Fix: both
inputs start balanced and the steps come in the transient.

### Comparator wrong on small inputs after overload
Cause: the first preamp (40/0.5 um pair, loads of 0.3 um, gain 7, pole near
81 MHz) did not recover from a large step within one track phase. Fix: a
smaller pair, shorter loads and an equaliser that shorts the preamp outputs once
the latch has decided. With cross devices at three quarters of the diodes the
recovery still failed at slow_hot, so they are two thirds (track loop gain
0.57).

### Comparator offset from unequal latch loads
Cause: the NAND output latch and the decision detector loaded the two latch
outputs unequally, depending on state, which gave more than 0.4 mV of
systematic offset. Fix: identical inverters on both outputs, a NOR output latch
and a decision NOR fed from the inverters.

### Phase gap too small at the switch gates
Cause: with one buffer as the loop delay of the non-overlap generator, the
P2-to-P1 gap was 214 ps at the phase nodes but 129 ps at the loaded switch gates
(10% crossings). Fix: a delay cell in the loop, which gave 204 ps at typical and
137 ps at fast_hot at the switch gates.

### A net named lt
Cause: `lt` is ngspice's less-than operator, so measurement vectors built from a
net of that name were never made. Fix: the testbench net is `ltc`.

### DAC testbench start-up and reference kick
Cause: the operating point left C1 and C2 floating at 274 mV, and CL and RS
turning off together through one 50 ohm source moved VREFL. Fix: initial
conditions on C1 and C2 and decoupling on both references in the testbench.

### Bootstrap discharge before the top-plate switch opened
Cause: the gate discharge was driven one gate ahead of the top-plate switch's
control, so the bottom plate went to -0.25 V and the switch from VIN to the
bottom plate turned on. Fix: the discharge follows the strobe through one
inverter.

### Bottom-plate reset shorting VIN
Cause: the bottom-plate reset was timed from the strobe and could come on while
GS was still high. Fix: the reset is the AND of the discharge signal and a
delayed copy of it.

### Dummy gate opened early
Cause: GD came from an inverted gated clock and rose 60 ps before MS opened, so
the dummy drew its charge from VIN and the held offset was -17 to -20 mV. Fix:
GD is the AND of the two discharge signals, and the offset became +1 to +8 mV.

### Held value scattered in the bandwidth sweep
Cause: at reltol 1e-4 the held value moved by about 20 uV (0.5% of the 4 mV
step) from one step time to the next. Fix: the bandwidth testbench runs at
reltol 3e-5.

### Sweep window ended too early
Cause: the held value settles about 30 ps after GS passes 0.7 V, and the
bandwidth post-script refused a window with 2.3% of the step in its outer
tenths. Fix: the grid runs from 200 ps before the gate edge to 60 ps after it.

### Bootstrapped gates above VDD
Cause: the first bootstrap charged its capacitor to VDD and put it between VIN
and the gate, so MS, MC and the bootstrap input switches saw VDD + VIN (up to
1.62 V at fast_hot) from gate to substrate while on. Fix: the bottom plates are
charged to VB = 0.3 VDD from an rhigh divider with 1 pF of decoupling, so the
boosted gate is VIN + VDD - VB and stays below VDD over the input range. MS and
MC were widened to 18 um to keep the bandwidth with the lower gate drive. The
half-width dummy, driven to full VDD, now over-cancels the charge of an MS that
gets only 0.7 VDD of gate drive, so the held pedestal on CM is about -15 mV at
typical and -30 mV at slow_hot (block runs of the sampling head). Calibration
removes it, but it moves the bottom of the held range towards VREFL.

### Top-plate pFET gated by GS
Cause: with VB the top plate sits below VDD while on, so a pFET gated by GS
leaked and the top plate rose. Fix: a logic signal turns it off before the
top-plate switch conducts.

### Bottom plate floating at turn-on
Cause: the bottom plate floated while the gate charged and was dragged to
-0.38 V, which put 1.68 V across the control devices. Fix: a logic-gated nFET
connects the bottom plate to VIN before the gate drive is released.

### Diode-connected VB
Cause: a diode-connected VB fell to 0.27 V at fast_hot, below the top of the
input range. Fix: a 0.3 VDD resistor divider.

### GS below ground at turn-on
Cause: the pulldown's edge pushed GS to -0.16 V. Fix: the pulldown and the
top-plate switch share one gate, as an inverter supplied from the top plate.

### Slow strobe turn-on at slow_hot
Cause: a chain of nand2_1, and2 and nor2_1 took about 0.9 ns to turn the switch
on, longer than the testbench's high phase. Fix: nand2_2 and nor2_2.

### Held value read while the dummy turned on
Cause: CM was read about 300 ps after the strobe while the dummy, driven through
an and2, was still turning on, which scattered the held value by up to 240 uV.
Fix: GD comes from a nand2_2 and an inv_4, and the testbench reads CM 260 ps
after the gate edge. A 1 ps input edge also left up to 100 uV of timestep noise,
so the step is 12 mV with a 10 ps edge.

### Operating point of the channel at slow_cold
Cause: CM, CS, C1 and C2 float between off switches, and at -40 C the leakage
alone does not define them, so gmin and source stepping failed and the
transient operating point stopped with a timestep too small. Fix: rshunt of
1 Tohm in the channel and linearity testbenches, whose drift on 150 fF is about
1 uV per microsecond.

### Follower gate leakage
Cause: the follower device (20/1 um) leaked 58 to 64 pA from its gate onto CS at
fast_hot, eight times the plan's 7 pA budget for the slave. Fix, in part: the
device is 20/0.7 um, which leaks 43 pA and lowers VSG by 20 to 30 mV. The
budget stays open in `signoff/pending`.

### Coupling between C1 and C2 in the first DAC layout
Cause: the first drawing placed C1 and C2 plates side by side and ran the C1
bus 2.5 um above the C2 plates. The extracted cell had 3.3 fF from C1 to C2, so
every charge of C1 kicked the held C2 by 0.8% of C1's swing, which acts as a
ratio error of about 1.6%. Fix: a grounded TopMetal1 shield in every gap of the
row and between each bus and the other node's plates, which left 0.17 fF.

### Floating shield pieces
Cause: the shields between the buses and the plates are cut where the straps
pass, and two of the pieces were tied to nothing. Each floating piece coupled
C1 or C2 to its neighbours (2.6 fF on C1). Fix: every piece sits on a Metal5
extension of the bottom-plate sheet with its own via stack.

### Unequal neighbours of C1 and C2
Cause: with shields only between C1 and C2 plates, each C1 plate also stood
beside a grounded dummy while the two C2 plates stood beside each other. C1
had 0.85 fF more to ground than C2, and `signoff sim signoff/gisamp.toml
dac_ratio --corner fast_hot` on the extracted DAC gave a ratio of 1.0024 and
0.54 LSB of INL. Fix: a shield in every gap of the row, which gave 0.9995 and
0.36 LSB in the same run.

### Operating point of the extracted DAC at slow_cold
Cause: C1 and C2 float between off switches, and the extracted cell's
operating point at slow_cold stopped with a timestep too small. Fix: the DAC
testbench gives every node 1 Tohm to ground, as the channel testbench does.
