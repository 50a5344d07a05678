# Gisamp datasheet

Gisamp is an 8-bit waveform-capture channel for IHP SG13G2 at 1.2 V, built on
the sg13_lv devices. It digitises a repetitive on-chip waveform, such as supply
droop through a divider or a slow bus edge, by subsampling. A strobe freezes
the waveform in a charge-sharing master-slave sampler whose bandwidth is at
least 2 GHz at every corner, and a successive-approximation converter around a
two-capacitor serial DAC converts the held sample in 68 cycles of a 100 MHz
clock. You move the strobe a little further along the waveform for each
conversion and so trace the waveform in equivalent time. Two conversions of
known levels calibrate offset and gain.

## Block diagram

```
 VIN --50R--[MS]--+
                  +-- X --[MX]--+-- CM --[MT]--+-- CS --[follower]------------ INP
 VCAL -50R--[MC]--+             |              |                              comparator -- COMP --> sequencer
                            [MX dummy]        [MR] to VSS                     |
                                                         VREFL, VREFH         |
                                   serial DAC:  C1 --[dummy follower]         |
                                                C2 --[follower]------------- INN

 CLKS --> strobe_driver (clock gate, CAL steering, three bootstraps, p-well switches, X keeper)
          --> MS or MC, then MX; MX's falling gate is the sampling instant
 CLKC --> dac_driver (P1, P2 and their control latches) --> MT, MR, DAC switches, latch
 IBIAS --> bias (PMOS mirror for the followers, NMOS leg for the comparator)
 RST_N, START, CAL --> sar_sequencer --> ARM, CALS, SRST, XFER, DBIT, DEN, DRST, LATCH; RAW, DONE, ERROR
```

MS (or MC, for a calibration) connects its input to the node X, and MX tracks X
onto the master capacitor CM. The falling gate of MX is the sampling instant for
both paths. After the strobe, MT shares CM with the slave capacitor CS, which MR
has held at VSS, so CS holds half the input. A pFET source follower buffers CS
into the comparator, a matched follower buffers the DAC's C2, and the sequencer
runs nine successive-approximation trials on the serial DAC. MS, MC and MX are
isolated NMOS with bootstrapped gates, whose p-wells follow their inputs while
they conduct.

## Ports

| port | direction | use |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | analog in | 0.040 to 0.296 V, 1 LSB = 1 mV, driven through 50 ohm |
| VCAL | analog in | calibration level, sampled through MC when CAL is set |
| VREFL, VREFH | analog in | DAC references, 0 and 0.17 V, each driven through 50 ohm or less |
| IBIAS | analog in | 10 uA drawn out of the pin by your current sink |
| CLKS | in | sample strobe, up to 100 MHz; the falling edge that ends an armed high phase samples |
| CLKC | in | conversion clock, 100 MHz |
| RST_N | in | asynchronous reset, released into each clock domain through its own synchroniser |
| START, CAL | in | conversion request for one CLKC cycle, and calibration select (CLKC domain) |
| RAW[8:0], DONE, ERROR | out | raw code, conversion done, no strobe within 1024 CLKC cycles of START |

## Operating conditions

| quantity | range |
| --- | --- |
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| input | 0.040 to 0.296 V (codes 0 to 255 after calibration) |
| CLKS | up to 100 MHz, high phase 5 to 10 ns; the head was simulated down to 100 kHz (5 us high phase), and the sequencer needs about 400 kHz or more (its timeout) |
| VIN, VCAL, absolute maximum | 0.33 V |
| CLKC | 100 MHz |
| IBIAS | 10 uA |

## Using the channel

### Converting

Hold START high for one CLKC cycle, at least two CLKC cycles after RST_N has
risen. The sequencer raises a request that reaches the CLKS domain through a
two-flop synchroniser and arms the kit's latch-based clock gate. The gate passes
exactly one whole high phase of CLKS to the sampling head, and the falling edge
that ends it is the sampling instant. That edge comes four or five rising CLKS
edges after START, depending on the phase between the clocks. DONE rises 67 to
68 CLKC cycles after the sampling edge, with the raw code on RAW[8:0]. A START
given while the previous capture handshake is still closing waits for it, and
the wait counts toward the 1024-cycle timeout. If no strobe comes within 1024
CLKC cycles of START, ERROR and DONE rise together.

### Moving the strobe

The strobe position must stay fixed relative to the waveform from START until
DONE, and you may move it only between conversions. The number of CLKS edges
between START and the sample varies by one with the clock phase, so a strobe
moved during a conversion takes its sample at an unknown position. For a
record of N points over one period of the waveform, lock CLKS to the waveform
and move its phase by one N-th of the period after each DONE.

### Calibrating

Convert two known DC levels on VCAL with CAL set, for example 70 and 266 mV
(keep both at least 30 LSB inside the range). The routine in
`gisamp/calibration.py` takes the two raw codes and their levels and computes
the 8-bit output code of every later conversion from its raw code with one
rounding. The converter resolves 9 raw bits over a span about 25% wider than the
held range, so the offsets of the followers and the comparator stay inside it.
Repeat the calibration when the supply or the temperature has moved.

## Results

The figures come from the clean-clone CI run of commit 93a515f (`.ci/run`, which
runs `signoff run` on every configuration at every corner). Typical is tt,
1.20 V, 27 C; the other corners are slow_cold (ss, 1.08 V, -40 C), slow_hot (ss,
1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C), with resistors and capacitors at
their worst or best case to match. The source column says what was simulated.
"Extracted" means the drawn sampler, follower and serial DAC extracted with
capacitance only, with the other blocks from their schematics. "Transistors"
means the whole channel in ngspice with the drawn cells extracted and the
sequencer in Icarus. "Model" means the real-number model with parameters from
block runs of the same cells at the same corner. Every row named here met its
limit in that run, except three that are not shown met: the two marked open,
and the input-referred noise, whose estimate understates the input noise (see
Noise).

| parameter | limit | typical | worst | at | source |
| --- | --- | --- | --- | --- | --- |
| sampler 3-dB bandwidth | at least 2 GHz | 4.83 GHz | 3.71 GHz | slow_hot | extracted, bandwidth testbench |
| tracking delay across the range, channel strobe | at most 3 ps | 0.61 ps | 2.67 ps | slow_hot | extracted, bandwidth testbench |
| head static nonlinearity, input-referred | at most 1.0 mV | 0.18 mV | 0.53 mV | fast_hot | extracted, linearity testbench |
| held record of a 1 GHz sine at 90% of range, SNDR | at least 48 dB | 60.5 dB | 49.1 dB | slow_hot | extracted, sine testbench |
| held value after a 10 ns CLKS high phase, against 5 ns | at most 0.3 mV | | 0.20 mV | fast_hot | extracted, slow-strobe testbench |
| follower current sources at the top of the range | saturated | | 132 mV of margin | slow_cold | extracted, linearity testbench |
| code error on a mid-range input, after calibration | at most 1 LSB | 0 LSB | | | transistors, channel testbench |
| code error with mismatch, four samples a corner | at most 2 LSB | 0 LSB | 0 LSB | | transistors, channel testbench |
| conversion time from the sampling edge | at most 100 cycles | 67.5 cycles | 67.5 cycles | fast_hot | transistors, channel testbench |
| power, both clocks at 100 MHz | at most 600 uW | 380 uW | | | transistors, channel testbench |
| INL over all 256 codes | at most 1.5 LSB | 0.69 LSB | 0.94 LSB | slow_cold | model |
| SNDR, 1 GHz at 90% of range | at least 40 dB | 42.3 dB | 40.7 dB | slow_hot | model |
| SNDR with 2 dB of margin (open) | at least 42 dB | 42.3 dB | 40.7 dB | slow_hot | model |
| model against transistors, DC conversions | at most 1 LSB | 0 LSB | 0.74 LSB | slow_hot | model and transistors |
| model against the transistor sine (open) | at most 0.3 mV | 1.20 mV | 2.12 mV | slow_hot | model and extracted head |
| input-referred noise (estimate, understated, see Noise) | stretch, 0.5 LSB rms | 0.42 LSB rms | 0.48 LSB rms | fast_hot | estimate, noise testbench |
| signal path against calibration path, with mismatch | at most 0.5 mV | | 0.16 mV | fast_hot sample 1 | extracted, head_match testbench |
| comparator track-mode loop gain | below 1 | 0.72 | 0.75 | fast_hot | schematic, comparator testbench |
| serial-DAC INL, 9-bit LSB | at most 0.4 LSB | | 0.24 LSB | fast_hot | extracted, dac_ratio testbench |
| largest voltage across a thin-oxide device, 0.33 V input | at most 1.65 V | | 1.642 V | fast_hot | transistors, stress testbench |
| code error with the strobe 0.1 ns after a CLKC edge | at most 1 LSB | 0 LSB | | | transistors, channel_edge testbench |
| sequencer logic testbench, failures | 0 | 0 | | | Icarus |
| unknown outputs after reset | 0 | 0 | | | Icarus |
| sequencer routing violations, stock flow | 0 | 0 | | | OpenROAD flow |
| sequencer slack, slow and fast corner, 5% derate | at least 0 ns | | 0.40 and 0.13 ns | | OpenROAD flow |

The bandwidth stretch goal of 5 GHz is met only at fast_hot (5.16 GHz). The
model's SNDR is pessimistic at the slow corners, because it has no term yet for
the head's delay that grows with the input's slope, which the sampling edge
cancels in the transistors (see "What is not yet met"). The full tables, with
every row at every corner, are in the README.

## Noise

The input-referred noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient. The noise testbench adds
the kT/C noise of CM, CS and the DAC capacitors to the .noise output of the
followers and the comparator. The estimate is 0.35 to 0.48 LSB rms over the
corners (0.42 LSB at typical). It is referred to the input through
CM/(CM + CS), which is higher than the channel's gain from VIN to CS, so it
understates the input noise and does not show the stretch goal of 0.5 LSB met.
The channel model draws the same estimate as a Gaussian error on each sample
and on each comparator decision, with fixed seeds, in its SNDR run.

## What changed from the 2.5 V design

The channel keeps the architecture of the 2.5 V on-chip sampling oscilloscope of
"On-chip oscilloscopes for noninvasive time-domain measurement of waveforms in
digital integrated circuits" (IEEE Transactions on VLSI Systems, 2003). At
1.2 V the following had to change.

- The charge-sharing ratio k = CM/(CM + CS) is 0.5 with CM = CS = 170 fF, so
  the held range is 20 to 148 mV and every follower current source stays
  saturated at the slow, cold, 1.08 V corner.
- One switch, MX, sets the sampling instant for both the signal and the
  calibration path. MS and MC only select which input reaches MX, so a
  calibration sees the same switch and the same charge injection as a sample.
- MS, MC and MX are isolated NMOS whose p-wells follow the switch's input while
  it conducts, so body effect does not change their resistance across the
  input. Their gates are bootstrapped to about 0.95 VDD above the input, within
  the 1.65 V that the SG13G2 Process Specification (sections 2.1 to 2.3) allows
  between any two terminals of a thin-oxide device.
- MT and MR are thick-oxide devices, because thin-oxide ones leak too much
  onto the held node at 85 C.
- The dummy follower loads C1 of the DAC, so both DAC capacitors see the same
  load, and CM sees no follower.
- The converter resolves 9 raw bits over a span about 25% wider than k times
  256 mV, so follower and comparator offsets stay inside it, and your software
  computes the 8-bit code with one rounding after calibration.

## What is not yet met

These items are open, each with its reason in `signoff/pending`.

- The sampling edge moves with the input level by 2.5 ps at slow_cold and
  2.7 ps at slow_hot (bandwidth testbench), within the 3 ps limit but over the
  2 ps aimed at. The edge's load cancels most of a tracking delay that grows
  with the input's slope, so on a 1 GHz sine the head's held record reaches
  50.2 dB at slow_cold and 49.1 dB at slow_hot.
- The model has no term yet for the slope-dependent delay. It differs from the
  transistor sine by 1.2 to 2.1 mV, against the 0.3 mV aimed at, and its SNDR
  (40.7 to 41.5 dB at slow_hot, slow_cold and fast_hot) is pessimistic against
  the 42 dB aimed at, because it counts the level-dependent edge as distortion.
- The follower's gate leaks 35 pA from CS at fast_hot, against the plan's 7 pA
  budget. The channel rows hold, because the droop is nearly the same in the
  calibration and the signal conversions.
- X dips about 0.17 V below VSS for 0.5 ns when MS or MC opens, which forward-
  biases its junctions briefly.
- The extraction leaves out the isolbox junctions of MS, MC and MX, which the
  testbenches add from the kit's diode model.
- CLKS high phases over 10 ns move the held value by more than 0.3 mV at
  fast_hot, because the top-plate charge switches conduct while their plates
  are boosted. CLKS below about 400 kHz ends a conversion in ERROR, because the
  sequencer's timeout counts 1024 CLKC cycles from START.

## Plots

The plots are drawn by `scripts/datasheet_plots.py` (`make plots`) from the
output folders of the clean-clone CI run named under Results, and the layout
pictures by `make pictures`.

![Sampling function and frequency response](sampling_function.png)

The sampling function of the extracted sampler at mid-range and its frequency
response at each corner, from the bandwidth testbench (the step response swept
in 20 ps steps with the channel's strobe, its derivative and its Fourier
transform).

![Head transfer and nonlinearity](head_linearity.png)

The head's static transfer to the follower output and its deviation from the
endpoint line, referred to the input, from the linearity testbench at each
corner (extracted sampler and follower).

![Model INL](model_inl.png)

The INL of every code transition after the two-point calibration, from the
model with each corner's parameters.

![Model spectrum](model_spectrum.png)

The spectrum of the model's 8000 output codes for a 1 GHz sine at 90% of the
range, sampled coherently in equivalent time, at the corner with the lowest
SNDR.

| cell | picture |
| --- | --- |
| sampler, 27.4 x 28.7 um | ![sampler](sampler_layout.png) |
| follower, 192.6 um2 | ![follower](follower_layout.png) |
| serial DAC, 5237 um2 | ![serial DAC](serial_dac_layout.png) |
