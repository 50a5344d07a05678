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

The chosen ratio is k = 0.5, with CM = CS = 150 fF (170 fF since the head was
changed). At the bottom of the range at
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

## Switch driver and channel testbench run time

The switch driver (`dac_driver`) is written at transistor level with 96 devices.
The kit-cell version had 224, and in the channel testbench device evaluation
took 91% of the run time. Two NANDs make P1 and P2 from CLKC, and each waits
for a slow, inverted copy of the other phase from an inverter of 0.45 um length, so
the gap at the switch gates is one inverter, one delay inverter and one NAND.
Seven six-device latches hold the controls. Each has a transmission gate in, an
inverter out and a 0.3/1 um keeper back, and all share the four phase nodes.
SRST, DEN, DBIT, DRST and LATCH are transparent while P2 is high, and XFER and
the share latch while P1 is high. P2 falls two inverters and a NAND after the
rising CLKC edge, well before the sequencer's outputs move at 0.4 ns. DEN and
DBIT are latched separately and decoded in the output stage, where every
control is a NOR of the phase complement and the latched complement (three
inputs for CH and CL). TB and SHB are inverters after T and SH as before.
The latches have no reset. In the driver's own deck at typical the share latch
came out of the operating point holding 1, so SH conducted until P2 first fell
at 1.2 ns, where the kit latch had come out holding 0. The DAC is reset before
its first share, so no figure depends on it.

The `dac_ratio` testbench gives the following at every corner
(`signoff sim signoff/gisamp.toml dac_ratio --corner C --samples 0`, schematic).
The kit-cell driver's figures are from the same testbench.

| corner | nonoverlap_ps | dac_inl_lsb | driver_power_uw | kit-cell nonoverlap_ps | kit-cell dac_inl_lsb |
| --- | --- | --- | --- | --- | --- |
| typical | 182.0 | 0.076 | 23.8 | 203.8 | 0.129 |
| slow_cold | 230.1 | 0.061 | 19.0 | | |
| slow_hot | 261.9 | 0.074 | 18.9 | | |
| fast_hot | 144.0 | 0.199 | 30.6 | 136.6 | 0.190 |

### Where the channel testbench spends its time

A 300 ns piece of the channel deck at typical with the kit-cell driver took
4490 accepted and 1067 rejected time points and 21299 iterations on 1436
equations. About 150 points fall in each 10 ns cycle: 45 in the nanosecond
after each CLKC edge, 20 after each CLKS edge and 20 in between. A source edge
costs about 14 points on its own, because ngspice cuts the step after every
breakpoint to a tenth of the step before, and a 50 ps ramp sets two of them.
One inverter on the testbench's sources took 55 points a cycle in a deck of the
driver alone, so the clocks and the sequencer outputs set a floor of about 75
points a cycle in the channel testbench. The rest is truncation error of the
switching logic. Raising itl4 to 30 changed no point, so every rejection was a
truncation rejection, and trtol changed nothing because ngspice lowers it to 1
in any deck with XSPICE devices. The charge tolerance, reltol times chgtol, is
therefore the one that counts. In the deck of the driver alone, the new driver
adds 35 points a cycle to that floor against 48 for its first transistor-level
version.

| channel testbench, 300 ns at typical | accepted | rejected | iterations | equations |
| --- | --- | --- | --- | --- |
| kit-cell driver | 4490 | 1067 | 21299 | 1436 |
| new driver | 3928 | 806 | 17714 | 974 |

### Transient options

No option could be loosened without moving a raw code, so
`benches/transient_options.inc` keeps its options. The charge left on CM by the
strobe of the first calibration (VCAL = 70 mV, held value at 110 ns, typical)
shows why. The runs of this table stop at 112 ns and used the first
transistor-level version of the driver.

| chgtol (reltol 1e-4) | CM after the strobe (mV) | accepted time points |
| --- | --- | --- |
| 1e-15 | 93.66 | 6639 |
| 1e-14 | 93.70 | 3494 |
| 1e-13 (present) | 93.75 | 1636 |
| 2e-13 | 93.88 | 1339 |
| 3e-13 | 93.82 | 1231 |
| 5e-13 | 97.58 | 1083 |
| 1e-12 | 102.3 | |

The bootstrapped gate falls in 15 to 24 ps, and how its channel charge splits
between VCAL and CM depends on the steps taken across that edge. At chgtol
1e-12 the 300 ns piece took 2484 accepted points against 4330, and reltol 1e-3
with chgtol 1e-13 gave the same time points. Gear at 1e-13 took 37% more
points and moved CM by 0.17 mV. With the larger phase NANDs of the next version,
abstol 1e-10 saved 3% of the iterations and moved CM by 0.15 mV, and vntol 1e-4
saved 0.6% with no change. A 5 ns maximum step changed nothing, because the
edges come every 2.5 ns, and 0.2 ns added 15% more points.

Whole channel runs (`signoff sim signoff/gisamp.toml channel --corner C
--samples 0`, schematic) compare as follows. CPU times are the user time of
`signoff sim` on a machine shared with two or three other simulations. Identical
decks varied by up to half in CPU time there, so the iteration counts below are
the firmer measure.

| driver | options | corner | raw_cal_low | raw_cal_high | raw_signal | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- |
| kit cells | present | typical | 157 | 451 | 305 | 396 |
| kit cells | present | fast_hot | 168 | 459 | 315 | 505 |
| new | present | typical | 157 | 451 | 305 | 249 |
| new | present | fast_hot | 168 | 459 | 315 | 285 |
| new | chgtol 3e-13 | typical | 157 | 452 | 305 | 218 |
| new | chgtol 3e-13 | fast_hot | 168 | 459 | 315 | 177 |
| new, larger NANDs | reltol 1e-3 | typical | 172 | 476 | 317 | 148 |
| new, larger NANDs | reltol 1e-3 | fast_hot | 201 | 447 | 303 | 163 |

The reltol 1e-3 runs were made before the phase NANDs were halved, and their
code errors were 5 LSB at typical and 17 LSB at fast_hot.

The same decks, run by hand one after another with `rusage all` added, give the
work of each whole run.

| driver | corner | accepted | rejected | iterations | equations | load time (s) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| kit cells | typical | 35116 | 8278 | 167335 | 1436 | 427.4 | 465.3 |
| new | typical | 30635 | 6520 | 139566 | 974 | 178.6 | 194.7 |
| kit cells | fast_hot | 36497 | 8976 | 174206 | 1436 | 389.5 | 423.6 |
| new | fast_hot | 31094 | 6847 | 144002 | 974 | 198.1 | 215.5 |

The new driver saves 17% of the iterations, and in these runs a whole run
took 2.0 to 2.4 times less CPU. The strobe driver's 90
kit-cell devices are now the largest group in the channel, and the CLKS edges
still cost about 45 points a cycle while no strobe is armed.

### Head nonlinearity and the linearity testbench

The linearity testbench shares these options but has no XSPICE devices, so with
the first head it ran at trtol 7. Its nonlinearity_mv at typical was 0.568 mV with the new driver
against 0.867 mV with the kit-cell driver. With trtol 1 in both runs the
figures are 0.799 and 1.127 mV (the driver before the NANDs were halved), the
outputs of the 0.2 to 0.296 V levels differ between the drivers by the same
pattern of up to 0.24 mV, and every level's output drops by 0.8 to 1.2 mV
against trtol 7. The head nonlinearity at trtol 7 therefore carries integration
error of a few tenths of a millivolt. With the shared sampling switch it grew
to several millivolts, so the linearity testbench now runs at trtol 1 (see
"Linearity staircase bent by integration error").

## Sampling head with one sampling switch

The first head put MS and MC straight onto CM with bootstrapped gates charged to
VDD - 0.3 VDD. Its tracking delay moved 14.8 ps across the input at slow_cold,
because body effect lowered the gate overdrive at high VIN, and its nonlinearity
reached 1.17 mV at fast_hot. The head now works as follows.

- One switch, MX (12/0.13 um), joins an internal node X to CM. Its bootstrapped
  gate GD falls first, so its edge is the sampling instant for both paths, and a
  calibration sees the same switch and the same charge injection as a sample.
- MS (VIN to X) and MC (VCAL to X) select the path. They are isolated NMOS
  (20/0.13 um) in their own p-wells, which a small switch ties to the switch's
  input while it conducts and parks on VSS about one buffer after its gate
  falls. With no body effect the switch resistance is the same across the input.
- MX's p-well (WX) is tied to X while MX conducts, floats once GD falls and is
  parked on VSS by the hold signal GH, which also turns on MX's half-width dummy.
- A keeper of three 0.5 um switches in series holds X on VSS only while MS, MC
  and MX are all off.
- Each of the three bootstraps is charged to VDD, so each gate sits about 0.95 VDD
  above its input (0.9 VDD before the capacitors were doubled, see the channel
  model below). The SG13G2 Process Specification (sections 2.1 to 2.3) rates
  thin-oxide and isolated NMOS for 1.65 V between any two terminals, and the
  stress testbench holds every pair below that at fast_hot, edges included.
- CM and CS are 170 fF, so k stays 0.5.

With two switches in series, the plan's bandwidth budget becomes
(50 ohm + Ron of MS + Ron of MX) times (CM + parasitics), and the bandwidth
testbench measures the whole path from the 50 ohm source to CM.

The select switch opens with the gated clock and closes one delay cell after it.
MX opens one delay cell after the gated clock, once the select switch conducts,
and closes with the gated clock. Extraction gives no junctions for the
isolboxes, so `benches/isolation_wells.inc` adds them from the kit's isolbox
diode model at the drawn box sizes (about 30 fF per p-well at zero bias).

### Trials of the head, schematic

| corner | bandwidth (GHz) | delay spread (ps) | overshoot (%) | nonlinearity (mV) | head_match (mV) |
| --- | --- | --- | --- | --- | --- |
| typical | 4.695 | 2.865 | 0.418 | 0.349 | 0.105 |
| slow_cold | 3.961 | 1.237 | 0.061 | 0.277 | 0.141 |
| slow_hot | 3.623 | 2.137 | 0.045 | 0.245 | 0.112 |
| fast_hot | 4.951 | 1.286 | 0.091 | 0.430 | 0.189 |

These come from single-corner `signoff sim` runs of the bandwidth, linearity and
head_match testbenches on the schematic sampler with estimated wire loads, before
the cell was drawn and before the head_match testbench's reset was moved (see
below). The figures of the drawn cell are in the README.

### MS and MC are not interdigitated
The plan asked for MS and MC interdigitated with the shared dummy between them.
Their p-wells are now different nets, so each needs its own isolbox. They are
drawn as mirror images about MX, whose dummy now sits beside it in its own
p-well, and X to VIN and X to VCAL extract equal to 0.1 aF. MS and MC no
longer set the sampling instant, so their mismatch reaches CM only through the
settling of X.

## SNDR budget

The model's SNDR row takes a subsampled 1 GHz sine at 90% of the range
(115.2 mV amplitude, 81.5 mV rms) with ideal strobe timing. Before the model was
built, this budget estimated it at each corner from the block figures. The
model (below) came out lower at the slow corners, because the bandwidth
testbench's short strobe had hidden most of the tracking-delay spread. Each
error term is taken in mV rms at the input and added in power:

- quantisation, 1 LSB / sqrt(12) = 0.289 mV;
- the input noise estimate of the noise testbench;
- the tracking-delay spread dt across the range, taken as a delay that is linear
  in the input level, which gives a second harmonic of amplitude
  A^2 w dt / (2 R), with A the amplitude, w = 2 pi 1 GHz and R = 256 mV;
- the head nonlinearity b, taken as a parabolic bow of peak b over the range,
  which gives a second harmonic of amplitude b (2A/R)^2 / 2;
- the bandwidth f3 as a single pole, which lowers the signal by
  1 / sqrt(1 + (1 GHz / f3)^2).

The two second-harmonic terms are in quadrature and add in power. With the
plan's figures (3 ps, 0.5 mV, 0.5 LSB, 2.5 GHz) the estimate is 40.8 dB.

| corner | bandwidth (GHz) | delay spread (ps) | nonlinearity (mV) | noise (LSB rms) | delay term (mV rms) | bow term (mV rms) | roll-off (dB) | SNDR (dB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 4.81 | 3.32 | 0.27 | 0.42 | 0.382 | 0.076 | -0.18 | 41.9 |
| slow_cold | 4.02 | 1.71 | 0.74 | 0.35 | 0.197 | 0.212 | -0.26 | 43.3 |
| slow_hot | 3.69 | 2.28 | 0.27 | 0.46 | 0.262 | 0.076 | -0.31 | 42.3 |
| fast_hot | 5.08 | 1.83 | 0.51 | 0.48 | 0.211 | 0.146 | -0.17 | 42.2 |

The bandwidth, delay spread and nonlinearity come from the extracted sampler
and the noise from the noise testbench, all in the clean-clone CI run whose
results the README lists. The worst corner is typical, at 41.9 dB, where the
delay spread of 3.32 ps is over the plan's 3 ps (the row judges it at the slow
corners only, where it is 1.71 and 2.28 ps). The estimate leaves out droop,
kickback and the DAC's INL, which the model will add.

## Channel model

The real-number model in `model/` puts the analog blocks around the real
sequencer (`rtl/sar_sequencer.sv`) as events on the clock edges, each written as
its equation.

- The clock gate takes ARM at the rising CLKS edge, and the falling edge that
  ends the pulse is the sampling instant t_s.
- The sampler holds v = vdc + A / sqrt(1 + (f / f3(v))^2) sin(2 pi f (t_s - d(v))),
  with the tracking delay d and the bandwidth f3 interpolated in tables over the
  input level v, found in two passes. A DC input and VCAL are held as they are.
- At the transfer, CS takes the head table of the path that sampled,
  h(v + m (t_x - t_s - t_hold)), where m is the drift of CM while it holds and
  t_hold the hold time of the head run. CS then drifts at its own rate from the
  time of the head run's read.
- In P1, C2 is reset to VREFL plus an offset, and C1 is charged to VREFH or
  VREFL plus an offset. In P2, C2 becomes (1 - s) C2 + s C1, with the share s
  from the DAC run.
- In the P1 after LATCH, COMP is set when CS - C2 - offset + noise > 0, and it is
  held until the next latch.
- Each sample takes a Gaussian error of the sampler's kT/C noise (CM, CS and the
  share, referred to VIN), and each decision one of the followers' and
  comparator's .noise with the kT/C of C2, from `$dist_normal` with fixed seeds.
  Together they are the estimate of the noise testbench. The agreement and the
  INL run with the noise switched off.

The parameters come from four short block runs of the extracted sampler,
follower and serial DAC and the schematic comparator, at the same corner
(`model/characterise.py`): a five-level staircase through both paths for the
head tables and the drifts, one transient that walks a step across 36 strobes
of the channel's 5 ns high phase at three levels for the delay and bandwidth
tables, a DAC run for the share and the levels, and a comparator run with
.noise for its offset and noise. The model testbench (`model/run_model.py`)
runs them beside one transistor channel with the channel testbench, then the
model in Icarus: the three conversions of the channel testbench, a DC sweep of
2145 levels 0.125 mV apart for the INL, and 8000 samples of the sine for each
of two seeds. A run of the channel testbench at slow_hot with its waveforms
saved put CS within 0.05 mV of the head tables at every first latch, and C2
within 0.09 mV of the fitted DAC at every latch.

The model testbench gave the following in the final clean-clone CI run (from
the model, with parameters from the extracted sampler, follower and serial DAC
and the schematic comparator). Raw codes are those of the channel testbench's
three conversions (VCAL 70 and 266 mV, VIN 168 mV). The CPU time is the model
testbench's own, transistor channel and block runs included.

| corner | transistor raw codes | model raw codes | agreement (LSB) | INL (LSB) | SNDR, seeds 1 and 2 (dB) | delay spread (ps) | CPU (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 88, 353, 220 | 88, 353, 220 | 0 | 0.69 | 41.91, 41.92 | 2.46 | 521 |
| slow_cold | 94, 360, 227 | 94, 360, 227 | 0 | 0.81 | 40.46, 40.42 | 4.68 | 562 |
| slow_hot | 92, 357, 224 | 92, 358, 225 | 0.74 | 0.69 | 40.48, 40.53 | 4.10 | 523 |
| fast_hot | 81, 342, 211 | 81, 341, 211 | 0.75 | 0.69 | 41.47, 41.38 | 2.05 | 546 |

The two seeds agree within 0.1 dB with 8000 samples (within 0.19 dB with 4000,
which is why the record is 8000 long). The planted bootstrap fault (a quarter of
MS's bootstrap capacitor) gave 39.68 dB at slow_hot in a run by hand, and the
fault check of the CI run caught it.

### Tracking delay with the channel's strobe

The delay run strobes with the channel's 5 ns high phase, while the bandwidth
testbench uses a 0.85 ns one to keep its 102 transients short, which the strobe
driver turns into a runt pulse at the slow corners (MX conducts for about
300 ps at slow_cold). With the 5 ns phase the tracking delay spread 5.06 ps at
slow_cold and 4.99 ps at slow_hot, against 1.71 and 2.28 ps in the bandwidth
testbench (the bandwidth testbench with a 4.95 ns high phase gave 5.16 ps at
slow_cold). That is over the plan's 3 ps, and it gave a second harmonic of
-43.5 dBc at slow_hot in the model. With the delay table made flat in a copy of
the slow_hot parameters, the model's SNDR without noise rose from 41.8 to
46.9 dB.

The SNDR row at slow_hot was then missed, in these recorded attempts:

| attempt | change | SNDR at slow_hot (dB) | run |
| --- | --- | --- | --- |
| 1 | design as drawn, DAC kT/C left out of the model's noise | 40.05 | `signoff sim ... model --corner slow_hot`, 4000 samples |
| 1 | the same, with the DAC kT/C in the decision noise | 39.85 | the model in Icarus on that run's parameters, 8000 samples, two seeds 0.02 dB apart |
| 2 | bootstrap capacitors doubled (MS and MC 27 um, MX 22 um square) | 40.48 | `signoff sim ... model --corner slow_hot` |

Doubling the bootstrap capacitors halves the gate's droop over the high phase,
which cut the delay spread at slow_hot from 4.99 to 4.10 ps and raised the
sampler's mid-range bandwidth there from 3.81 to 4.06 GHz in the delay run. The same
change gave 40.42 dB at slow_cold, a device stress of 1.574 V at fast_hot
(1.532 V before; limit 1.65 V) and a bandwidth testbench that still ran at
slow_cold (runs by hand). The spread at the slow corners stays over the plan's
3 ps and is listed in `signoff/pending`, and the tracking-delay row of the
bandwidth testbench does not see it.

## Sampling instant with the channel's strobe

Every head testbench now strobes as the channel does. CLKS runs at 100 MHz with
its 5 ns high phase and 50 ps edges through 50 ohm, and ARM rises 0.4 ns after a
rising CLKS edge and falls one period later, so the clock gate passes every
other high phase (the bandwidth, delay, sine and slow-strobe decks). The
bandwidth testbench walks its step across the sampling instant within one
transient, as the delay deck does, instead of one transient a step.

### Level-dependent sampling edge

The delay spread with the channel's strobe did not come from the shape of GD's
fall. Two runs of the head at slow_cold with 0.040 and 0.296 V on VIN (kit-cell
driver, 2 ps step) gave GD minus X trajectories that agree within 0.1 ps once
discharge_x rises, while discharge_x itself rose 4.0 ps earlier at 0.296 V.
discharge_x was driven from connect_x, which also switches the bottom plate of
MX's bootstrap onto X through xinx, and that gate's charge falls as X rises.
With the discharge inverter on a NOR of its own the spread fell to 0.55 ps at
slow_cold, 0.82 ps at slow_hot and 0.33 ps at fast_hot (delay deck, three
levels, runs by hand).

### Delay that follows the input's slope

A 1 GHz sine through the head showed that the old connection had also been
cancelling a second error. With the separate NOR the held record had a second
harmonic of -41.7 dBc at slow_cold and -41.4 dBc at slow_hot. The harmonic sits
in quadrature with the one that a level-dependent delay gives, as a delay that
grows with the input's slope does. On a moving input the bottom plate lags X,
the gate charge of xinx follows the plate, and the old edge came later on a
rising input by about what the head's own delay grows there. The table gives
the variants tried, all with the held record read 4 ns after GD falls (16
strobes 62.5 ps apart at slow_cold, the delay deck's seven levels for the
spread, runs by hand).

| driver | xinx | second harmonic (dBc) | delay spread (ps) |
| --- | --- | --- | --- |
| kit cells, xinx on connect_x as landed | 6 um | -52.2 | 4.68 (three levels) |
| kit cells, discharge on its own NOR | 6 um | -41.7 | 0.55 (three levels) |
| the same, MX's bottom-plate switch 24 um (typical) | 24 um | -51.4 against -49.3 | |
| the same, MX's p-well tie 4 um (typical) | 6 um | -50.7 against -49.3 | |
| the same, faster GD pull-down (12 um, two inverters) | 6 um | -39.4 | |
| transistor driver with stacked charge switches, half of xinx on connect_x | 3 + 3 um | -48.3 | 3.37 |
| the same, two thirds of xinx on connect_x | 4 + 2 um | -52.9 | |
| the same, xinx on its own NOR | 6 um | -40.6 | 1.92 at slow_hot |
| the same with MX doubled in the netlist | 6 um | -40.2 | |
| the same, xinx on connect_x | 2 um | -44.0 | 1.33 |
| the same, xinx on connect_x | 3 um | -47.0 | 2.11 |
| the same, xinx on connect_x | 4 um | -49.2 | sweep refused, 1.5% of the step beyond the window |
| transistor driver, half of xinx on connect_x, single charge switches (kept) | 3 + 3 um | -50.4 | 3.36 (3.73 at slow_hot) |

The narrower switch lags more, so its slope term grows relative to its level
term, but below 3 um the head's own slope error is no longer cancelled. A
narrow switch alone also settles the plate slowly, so a step 300 ps ahead of the
sampling instant was no longer held in full: with 3 um alone the bandwidth
sweep at slow_hot found 1.7% of the step beyond its window, and with 4 um alone
the delay sweep at slow_cold 1.5%, against the 1% that the post-processing
allows. The driver therefore keeps the whole 6 um switch, half of it on
connect_x and half on a NOR of its own. That trades a delay spread of 3.4 ps at
slow_cold and 3.7 ps at slow_hot, over the 3 ps aimed at, for a second harmonic
of -50.4 dBc at slow_cold (16 strobes, by hand), and the spread is listed in
`signoff/pending`. Doubling MX changed nothing, so the slope term does not come
from MX's own drain-side overdrive. Even with the whole switch, 1.4% of a step
300 ps ahead had not reached CM at the top of the range at slow_hot, so the
bandwidth testbench starts its window 460 ps ahead of the gate edge.

### Gate droop in long high phases

While CLKS is high the three bootstrapped gates float on their capacitors. At
fast_hot with 0.296 V on VIN the held value moved by 0.98 mV after a 50 ns high
phase, 4.6 mV after 500 ns and 12.1 mV after 5 us, against a 5 ns phase
(extracted sampler, kit-cell driver, runs by hand). The top-plate charge switch
has its gate on VDD while the top plate stands at VDD plus the input, and
conducts 0.2 to 0.6 uA at 0.2 to 0.25 V of VSG. A stack whose upper device is
gated by the switch's own bootstrapped gate (GS for MS, GC for MC, GD for MX)
keeps that VSG at zero, and held the shift to 0.14 mV at 50 ns and 0.22 mV at
100 ns.

| high phase | 10 ns | 20 ns | 50 ns | 100 ns | 500 ns | 5 us |
| --- | --- | --- | --- | --- | --- | --- |
| fast_hot, 0.296 V, single charge switch (mV) | 0.20 | 0.42 | 0.95 | | 4.40 | 11.6 |
| fast_hot, 0.296 V, stacked charge switch (mV) | | | 0.14 | 0.22 | 0.97 | 8.24 |
| slow_hot, 0.296 V, stacked charge switch (mV) | | | 0.06 | | 0.10 | 0.34 |

The stack was not kept. With half of MX's bottom-plate switch on the sampling
edge's NOR, the node between the two charge devices of MX let the top plate
follow a step slowly, and at slow_hot 3.8% of the bandwidth sweep's step and
3.2% of the delay sweep's step at 0.296 V arrived before their windows, against
the 1% that the post-processing allows (runs by hand). With MX's switch on a NOR
of its own the windows held, but the slope error above came back. The
datasheet therefore allows a CLKS high phase of up to 10 ns, and the
slow-strobe testbench holds that phase at fast_hot (the 10 and 20 ns figures
above come from it, the others from head runs by hand). The rest of the droop
with the stack, about 45 mV/us on GD at fast_hot, was the off pull-down's
subthreshold current and MX's gate current (about 14 and 1 to 2 nA in a DC
check); a footer under the pull-down halved it but delayed GD's fall by 8 to
15 ps.

### Strobe driver at transistor level

The driver's logic is now 86 hand-written devices instead of 116 inside kit
cells. The clock gate is a static latch of ARM, transparent while CLKS is low,
and a NAND of CLKS and the latch, so CLKS itself shuts the gate before the latch
opens. In the channel testbench at typical the raw codes stayed 88, 353 and 220,
CS moved by at most 0.045 mV, the time points fell from 22512 accepted and 5135
rejected to 21480 and 4831, and the Newton iterations from 106867 to 99864
(copies of the channel deck with `rusage all`, run by hand). Idle CLKS cycles
cost 34 time points instead of 40, because most of an idle edge's points come
from the 50 ps source breakpoints. The sampling edge comes 31 to 49 ps earlier
after the CLKS fall than with the kit cells.

### Model against the transistor sine

The sine deck reads CM 4 ns after GD falls, once MS has opened and the keeper
holds X, because that is the value that the channel transfers. Reads at 260 ps,
500 ps, 1 ns, 2 ns and 15 ns gave second harmonics within 0.2 dB of each other
at typical. The delay deck writes the settled held value of each level at the
same 4 ns, and the model's tracked input is taken through that static
transfer. The model's roll-off is now the single pole whose gain at 1 GHz is the
sampling function's, since a pole placed at the 3-dB point gave 0.4% more
amplitude than the transistors at typical. The model still has no term for the
delay that follows the input's slope, so the largest difference from the
transistor record was 1.21 mV at typical in the first run of the new model
testbench (kit-cell driver, separate discharge NOR), and 1.87 mV at slow_cold
and 2.12 mV at slow_hot with the driver as kept (`signoff sim ... model`, by
hand). For the same reason the model counts the level-dependent edge as
distortion: its SNDR was 41.26 dB at slow_cold and 40.74 dB at slow_hot, while
the transistor sine's held record gave 50.2 and 49.1 dB there. Both rows are
listed in `signoff/pending`. A run of the sine deck with its input switched on only
around each armed high phase gave held values within 53 uV of the continuous
sine, but no saving in CPU time, so the sine runs throughout.

### Solver tolerance

`make convergence` reruns chosen testbenches at chosen corners with reltol and
chgtol three times tighter and prints each figure, its change and the row's
margin. At slow_cold the head's held values in the linearity testbench move by
0.32 to 0.48 mV on CM when the tolerances tighten, almost all of it as an
offset, while the transfer through MT is complete by half of P2 (CM minus CS
under 0.1 mV at 50% of P2 and 3 uV at 95%, every level). The error is therefore
integration error at MX's falling gate, and calibration removes its common
part. With the separate discharge NOR the linearity figure at slow_cold moved
from 0.175 to 0.185 mV (a tenth of its margin is 0.08 mV). On the landed head it
moved from 0.537 to 0.142 mV, so that earlier figure was mostly solver error.
The model testbench's head deck stops with a timestep too small at fast_hot
when both tolerances are tightened together (either alone runs), so the model's
figures have no convergence check yet, and that is listed in
`signoff/pending`.

| testbench, corner, driver | figure | as run | three times tighter | a tenth of the margin |
| --- | --- | --- | --- | --- |
| linearity, slow_cold, landed kit-cell driver (`make convergence`) | nonlinearity_mv | 0.537 | 0.142 | 0.046 |
| linearity, slow_cold, kit cells with the discharge on its own NOR (by hand) | nonlinearity, input-referred (mV) | 0.175 | 0.185 | 0.083 |
| head_match, fast_hot, landed driver (`make convergence`) | head_match_mv | 0.1309 | 0.1271 | 0.037 |
| model, fast_hot, landed driver (`make convergence`) | all | run | stopped in the head deck | |

The study of the kept driver at slow_cold and fast_hot for the linearity,
head_match, sine and channel testbenches has not been run yet; the target is
there (`make convergence`), and it takes about two CPU hours.


## CPU time of the sign-off run

The model testbench adds one transistor channel run and about 2.5 CPU minutes
of block runs at each corner, the flow about 3.8 CPU minutes, and the planted
model fault reruns the model at slow_hot. To stay within the 240 CPU minutes of
a whole run, three testbenches were made cheaper without moving their figures
by more than their numerical scatter.

- The channel testbenches (channel, stress and the model's channel) put the CLKS
  edges on the CLKC edges. In the channel testbench about 40% of the time points
  followed the CLKS edges, and coinciding edges share them. A whole run took
  280 s instead of 359 s at typical and 331 s instead of 395 s at fast_hot (runs
  on their own), with the same raw codes, and CS after each transfer moved by at
  most 0.014 mV at typical and 0.066 mV at fast_hot. A truncation tolerance of
  2 for the XSPICE deck (`set xtrtol=2`) would have cut another 15%, but it
  moved CS by up to 0.2 mV and a raw code by one, so it was not taken.
- The linearity testbench puts its CLKS edges on the CLKC edges too. It took
  131 CPU s at typical instead of about 155 s. Its levels moved by at most
  0.06 mV at the follower output (at the top level), which lowered its
  nonlinearity at typical from 0.27 to 0.19 mV.
- The sampler's own configuration takes its bandwidth on a 20 ps step grid
  (then its own deck), 19 steps from 300 ps ahead of the gate
  edge, against 32 steps of 10 ps from 260 ps ahead. Taking every other step of
  the 10 ps grid of an earlier CI run gave a bandwidth 0.8 to 4.4% lower at
  every corner, so the coarse grid reads low. With 16 steps it gave 4.63 GHz
  at typical against 4.82 GHz on the fine grid, in 146 CPU s.

The clean-clone CI run before the last change took 210.2 CPU minutes (12524 s
user, 88 s system) and 41.9 minutes of wall time, and the final one (commit
920167a) 238.5 CPU minutes and 48.2 minutes of wall time, with the same figures
in the channel's configuration. The CI runs' CPU time moves by more than 10%
from one run to the next on this machine.

## Sequencer

The sequencer releases RST_N into each clock domain through its own two-flop
synchroniser, and its Verilator lint (`make lint`) is clean. The self-checking
logic testbench (`benches/sequencer_bench.sv`) runs it around the channel model
with the ideal parameters (`model/ideal.params`), and computes every expected
code from the input at the sampling instant on its own, not from the RTL. Every
conversion is checked for one sample and one gate pulse, a sample on a falling
CLKS edge four or five rising CLKS edges after START, DONE 67 to 68 cycles after
the sample, the code, ARM and CALS changing only at rising CLKS edges, and no
unknown output. The Icarus reset test (`benches/sequencer_reset.sv`) looks for
unknown outputs in ten phases around reset.

The SAR sequencer, with its reset synchronisers, went through the stock OpenROAD
flow at 100 MHz on both clocks at the first attempt. It routed with no
violations and met setup and hold at the slow and fast corners with a 5%
derate. The smallest margin is a hold slack of 0.13 ns at the fast corner, from
req_sync to arm. The flow's hold repair added delay cells on the host inputs
against their 0.1 ns minimum input delay. The flow's own LVS and KLayout DRC were
not run, and its fill cells are placed after detailed routing, so no check has
looked at them.

## Crossed corners

`make crossings` runs each block's shortest testbench once at three crossed
conditions that the specification's ranges allow, and with resistors and
capacitors at the other extreme from the transistors. It is not part of CI. The
table gives the figures of one run of it (comparator and DAC before the sampler
was drawn, head_match and noise with the drawn sampler), with no mismatch.

| testbench | figure | ss, 1.32 V, -40 C | ff, 1.08 V, 85 C | ff, 1.32 V, -40 C | ss, 85 C, 1.08 V, res and cap bcs | ff, 85 C, 1.32 V, res and cap wcs |
| --- | --- | --- | --- | --- | --- | --- |
| comparator | track loop gain | 0.754 | 0.732 | 0.764 | 0.715 | 0.753 |
| comparator | decision errors | 0 | 0 | 0 | 0 | 0 |
| dac_ratio | DAC INL (LSB) | 0.178 | 0.249 | 0.200 | 0.230 | 0.207 |
| dac_ratio | non-overlap (ps) | 141.1 | 201.9 | 125.4 | 284.3 | 133.2 |
| head_match | largest difference (mV) | 0.280 | 0.147 | 0.325 | 0.131 | 0.140 |
| noise | input noise (LSB rms, estimate) | 0.354 | 0.484 | 0.378 | 0.484 | 0.455 |

Every figure meets its row's limit, so no crossing was added as a row. The
channel at fast_hot with vdd = 1.08 V, run once by hand with the drawn sampler,
converted with 0 LSB error. The head_match figures come from the testbench
before R was given its PWL edges.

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

### Testbenches reading a drawn cell's devices
Once the follower was drawn, the linearity and headroom testbenches found no
current-source device to read, because the extracted follower names its devices
X0, X1 and so on. Both now read vdss from a testbench copy of one 4/2 um source
unit whose gate and drain voltages follow the follower's, so they work on the
schematic and on the extracted cell alike.

### Late settled step after the read in the bandwidth testbench
The bandwidth testbench compared the window's last held value with a run that
had no step at all, so the input's coupling onto the held CM through the switch
that is off counted as a missing tail (2.0% at slow_cold). The late run now steps
150 ps after the window and before the read, like every point of the sweep.

### Sweep window too short for the first shared-switch head
Cause: with MS 16 um, MX 10 um and CM 200 fF, 1.1% of the settled step lay more
than 260 ps before the gate edge at slow_hot, and the bandwidth post-script
refused the window. Fix: MS and MC 20 um, MX 12 um, CM and CS 170 fF and larger
bootstraps, which give 3.62 GHz at slow_hot with the whole sampling function
inside the window.

### Linearity staircase bent by integration error
Cause: at ngspice's default trtol of 7, the split of MX's channel charge between
X and CM depended on the steps taken across its 20 ps gate fall, and the top
level came out 4 mV low (3.27 mV of nonlinearity at typical). A nine-level run
of the head alone gave 1.4 mV at trtol 7, 0.08 mV at trtol 1 and 0.006 mV with
gear at a 5 ps step. Fix: the linearity and head_match testbenches run at trtol
1, the value that ngspice already uses in the channel testbenches.

### MX's p-well wired to X
Cause: a step on X after MX was off coupled into CM through the junctions of
MX's drain and its dummy, and 3 to 5% of the step arrived after the window at
every corner. Fix: the p-well floats once GD falls and is then parked on VSS.

### Hold signal delayed by a buffer
Cause: GH was delayed by one buffer to keep the dummy off until GD was low, but
the dummy was then still turning on at the read time, 260 ps after the gate
edge, and the held values scattered (typical spread 3.52 ps). Fix: GH is driven
from the discharge signal itself. This costs about 0.2 mV of nonlinearity at
slow_cold (0.28 against 0.1 mV in a trial run).

### Reset charge pushed CS below VSS
Cause: MR at 6/1 um left -42 mV on CS, so at fast_hot a 0.040 V input gave CS
below VREFL. Fix: MR at 3/1 um, which leaves CS at 14 mV there.

### X below VSS when the select switch opens
MS's channel charge takes X to about -0.16 to -0.19 V for about 0.5 ns after MX
opens, before the keeper acts, which forward-biases X's junctions by about
0.2 V. Select-gate pulldowns of 1 um cut the dip to -0.07 V but raised the
fast_hot nonlinearity from 0.43 to 0.59 mV and the typical spread to 3.28 ps,
so the 8 um pulldowns stay. This is left open, as the sampled value is taken
later and the rows hold.

### Slave reset in the head_match testbench
Cause: the first head_match testbench reset CS from 4 to 24 ns after the
strobe, and on the extracted sampler the drop of CS from the previous slot's
value coupled onto the held CM through MT and 0.27 fF of wiring. The first
slot, whose CS started from the operating point, came out 0.61 mV off at
typical. Fix: CS is reset from each read until just before the transfer, as the
sequencer resets it while idle, and the extracted typical figure is 0.055 mV.

### Isolated switches in the layout
Isolboxes that share a 1.05 um wall put their contact rings 30 nm apart, where
the contacts merged into illegal contact bars, so the walls overlap to 1.08 um
between p-wells. The isolbox's deep n-well reaches only 0.65 um past the p-well
but must enclose every diffusion inside by 1.24 um, so every device and tap sits
0.59 um inside the p-well. The isolbox's contact ring closes Metal1 around the
p-well, so every net leaves on Metal2. The kit's ntap1 draws its own deep
n-well, so an isolbox keeps 2.8 um from a foreign n-well.

### Coupling in the sampler layout
The X bar on Metal2 crossed every CM strip of MX and its dummy; on Metal3 and
0.3 um wide it couples 0.15 fF less. The first CM drop ran beside MT's gate and
coupled CM to CS by 0.33 fF; taken from MX's outermost source strip, with MT's
strips turned outward, it is 0.27 fF, of which about 0.21 fF is MT's own facing
strips. CM and CS sit on one Metal5 sheet with a grounded TopMetal1 shield
between them.

### Timestep too small in the head_match testbench
Cause: at the eighth fall of the PULSE source that drives R, one fast_hot
mismatch sample of the head_match testbench stopped with a timestep too small,
and gear integration only moved the failure to a typical sample. Fix: R gets
the same edges from a PWL source, and the failing samples then run under the
trapezoidal rule like the others.

### Reset released without synchronisers
Cause: RST_N cleared and released the CLKS-domain flops directly, the falling-edge capture flop included, so its release could land anywhere in a CLKS cycle and miss a flop's recovery or removal time. Fix: each clock domain has its own two-flop reset synchroniser, with assertion straight from RST_N and release on the domain's second rising edge. The capture flop shares the CLKS release, which comes half a period before its falling edge. The Icarus reset test (`make logic-reset`) finds no unknown output in ten phases, and the logic bench converts correctly after releases 1 ps before, on and 1 ps after each clock edge.

### Width warnings in the sequencer
Cause: the trial and wait counters were compared with and subtracted from 32-bit parameters, and Verilator's lint stopped on nine width-extension warnings. Fix: the sequencer sizes its limits to the counters and indexes the trial bit and the previous bit through two counter-wide signals. `verilator --lint-only -Wall` is clean, and the channel testbench still converts at typical with 0 LSB of error and 67.68 cycles.

### START held without a timeout
Cause: a START given while the last capture handshake was still closing was held in a flag outside the wait state, and the 1024-cycle timeout counted only from the request. The capture flag drops only at CLKS edges, so a CLKS that stopped in that window left the sequencer with neither DONE nor ERROR. The logic bench met it when it stopped a 1 us CLKS just after a conversion. Fix: START enters the wait state at once and the timeout counts from START. The request rises on the START edge, as before, or later once the last capture flag has dropped. ERROR and DONE now rise 1024 cycles after START.

### Unknown checks always true in Icarus
Cause: Icarus 13 gives `$isunknown` of a concatenation, or of a bit-select at a computed index, as true even for known values, so the first reset test saw every output as unknown. Fix: the tests copy each bit and compare it with 0 and 1, or reduce the outputs with XOR and compare the result with x.

### Strobe phases of the first logic bench
Cause: the first logic bench raised CLKC half a period late, so each strobe phase of the sweep lay 5 ns from the one named. Fix: CLKC rises at whole multiples of its period. The conversion times now confirm the phases, 68.0 cycles with the strobe on a rising CLKC edge and 67.5 cycles at 5 ns.

### Model head tables with ARM held high
Cause: with ARM held high, the clock gate's latch stays high when CLKS falls. That changes the gated clock's falling edge, and CS came out 0.15 mV low at slow_hot. Fix: ARM falls 0.4 ns after the rising CLKS edge in the model's head deck, as the sequencer drops it.

### Follower loaded by a capacitor
Cause: the comparator's input loads the follower differently from a capacitor, and CS differed by 0.14 mV at slow_hot. Fix: the model's head deck loads the follower with the tracking comparator.

### Runt strobe in the bandwidth testbench
Cause: the bandwidth testbench's 0.85 ns CLKS high phase is shorter than the strobe driver's turn-on at slow_cold allows for, so MX conducted for only about 300 ps. With the channel's 5 ns high phase the delay spread at slow_cold is 5.2 ps against 1.7 ps. Fix: the model's delay deck strobes for 5 ns. The bandwidth testbench is unchanged, and the gap is listed in `signoff/pending`.

### Centroid moved by the sweep grid
Cause: with a 10 ps step edge on a 25 ps grid, the delay spread changed by 0.7 ps when the grid moved by 12.5 ps. Fix: the step's edge in the model's delay deck is as long as the grid spacing, which makes the centroid exact, and the transform is corrected by the matching sinc squared.

### First strobe at a new level
Cause: the previous level's strobe moved the first held value at a new level by 0.14 mV at fast_hot. Fix: the first strobe at each new level is not used.

### DAC levels read on the share switch's edge
Cause: reading C1 and C2 when SH passed 10% caught SH's overlap lifting both by 0.15 mV. Fix: they are read 20 ps before SH passes 1%.

### Held values bowed by integration error at slow_cold
Cause: at reltol 1e-4 the held CS moves by up to 0.44 mV against 3e-5, which gives the slow_cold head table a bow of 0.8 mV input-referred. Fix: none yet. The head deck keeps the channel's options so that the model follows the channel testbench, and a reltol of 3e-5 would cost about 25 CPU s a corner. It is listed in `signoff/pending`.

### Measure names and saved vectors in ngspice
Cause: `let c1 = -1` overwrote the node vector c1, and a `.save` line left `onoise_total` out of the noise plot. Fix: result vectors have names of their own, and the comparator deck saves its transient vectors with a `save` command in the control section, after the noise run.

### Model fault that voided the model run
Cause: the first planted model fault tied the input device of MS's bootstrap to VSS, which made the tracking slow enough that the delay run's window no longer held the sampling function. The block runs then stopped, and a fault that stops its testbench is no catch. A bootstrap capacitor of a quarter of its area stopped it the same way at the middle level, and a serial DAC drawn with one C1 unit as a dummy stopped the comparator run. Fix: with the capacitors doubled, the fault gives MS's bootstrap a quarter of its area (back below the first design's), which keeps the delay run's window and lowers the model's SNDR at slow_hot from 40.48 to 39.68 dB in a run by hand. Halving it gave 40.08 dB, which the row does not catch.

### Model SNDR under 40 dB at the slow corners
Cause: the bootstrapped gates droop over the channel's 5 ns strobe by an amount that depends on the input, so the tracking delay spread about 5 ps at the slow corners, and with the DAC's kT/C in its noise the model gave 39.85 dB at slow_hot. Fix: the three bootstrap capacitors are doubled, which gave 40.48 dB at slow_hot and 40.42 dB at slow_cold in runs by hand.

### Sampler bandwidth window at fast_hot
Cause: with the doubled bootstrap capacitors, 0.84% of the step at mid-range came before the coarse grid's first step 260 ps ahead of the gate edge at fast_hot, and 0.29% after its last, so the window check (1% at both ends together) failed the sampler's configuration in a CI run. A 17th step at the end did not help. Fix: the coarse grid starts 300 ps ahead of the gate edge with 19 steps, which gave 4.97 GHz at fast_hot. The fine grid of the channel's configuration kept its window, where the same ends came to 0.87%.


### Sampling edge timed through the bottom-plate switch
Cause: the inverter that discharges GD took its input from connect_x, whose NOR
also drives MX's bottom-plate switch, and that switch's gate charge falls as X
rises, so MX opened 4 ps earlier at the top of the range at slow_cold. Fix, in
two steps: a NOR of its own for the discharge removed the spread but uncovered
the slope error below, so half of the switch stays on connect_x, which gives
3.4 ps at slow_cold and 3.7 ps at slow_hot.

### Second harmonic from the input's slope
Cause: the head's tracking delay grows with the input's slope, and the
level-dependent edge above had been cancelling it on a moving input. Fix: half of
the switch on connect_x keeps most of the cancellation (see "Delay that follows
the input's slope").

### Top-plate charge switch conducting in long strobes
Cause: the charge pFET's gate sits on VDD while its top plate is boosted to VDD
plus the input, so it conducts at up to 0.25 V of VSG and GD droops by about
0.5 mV per ns at fast_hot. Fix: a stacked charge switch gated by the
bootstrapped gate held 50 ns, but it left a slow step response at slow_hot with
the sampling edge's load (see "Gate droop in long high phases"), so the
datasheet limits the high phase to 10 ns instead.

### Charge stack gated by the wrong bootstrap
Cause: gating MX's upper charge device by GS and GC left it 20 to 30 mV of VSG,
because GS sits below GD and droops faster. Fix: in the stack that was tried,
it was gated by GD.

### Clock gate race in the first transistor driver
Cause: the first gate was a NOR of the inverted clock and the latch, whose pFET
was clocked by CLKS itself, so at a falling CLKS edge the latch could open
before the gate shut, and the sequencer moves ARM during the high phase. Fix: a
NAND of CLKS and the latch output, so CLKS shuts the gate first.

### Select delay too long in the transistor driver
Cause: a symmetric delay inverter closed the select 430 ps after MX instead of
300 ps. Fix: an uneven long-channel ramp inverter, which closes it 299 ps after
MX and opens MX 139 ps after the select.

### Held value sensitive to the edge driver
Cause: widening the pulse side of the connect_x NOR made GD fall 0.65 ps faster
and moved CM by -0.5 mV at typical, and one width between flipped a raw code.
Fix: its nFET is 1.52 um, which gives discharge_x the rise it had from the kit
cells.

### Sine held values that moved with the step size
Cause: at the delay deck's truncation tolerance of 7 the step size moved MX's
gate edge by up to 0.5 ps on a sine and the held value by up to 0.12 mV against
reltol 3e-6. Fix: the sine deck runs at a truncation tolerance of 1, which held
it within 11 uV.

### Times printed with six digits
Cause: echo and substituted meas results keep six or seven digits, which
rounded edge times near 500 ns to 0.1 ps (70 uV on the sine's slope) and, in the
long-strobe runs beyond 10 us, put reads 10 to 100 ps off. Fix: the sine deck
measures each edge from an anchor on a whole nanosecond and writes fixed-point
fields, and the long-strobe study interpolated its reads from the vectors.

### Vectors read before the first transient
Cause: the first version of the sine deck read its constants before any
analysis had run, so its transient got no stop time. Fix: the stop time is
written in the tran line.

### Tightened model testbench stopping at fast_hot
Cause: with reltol and chgtol both three times tighter, the model's head deck
stops with a timestep too small at the transfer of its fourth slot at fast_hot.
Fix: none yet, listed in `signoff/pending`.

### Top-plate switch over its rating at 0.35 V
Cause: with 0.35 V on VIN and VCAL at fast_hot, MX's top plate stays at the input
plus the bootstrap voltage until its bottom plate is reset, while GD has already
fallen to VSS, so the top-plate pFET saw 1.657 V from drain to source against
the 1.65 V rating. Fix: the datasheet's absolute maximum input is 0.33 V, and the
stress testbench samples that level.

### Planted head fault no longer caught by the model's SNDR
Cause: the quarter-area bootstrap capacitor of MS no longer applied to the new
driver, and its replacement, MX's p-well tie typed with its source on VSS,
lowered the model's SNDR at slow_hot only from 40.74 to 40.00 dB, which the
40 dB row does not catch. The same fault lowered the held sine record at
slow_hot from 49.11 to 47.82 dB (model testbench runs by hand). Fix: the fault is
aimed at a row on the held sine record at slow_hot, against 48 dB.
