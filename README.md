# Gisamp

Gisamp is an 8-bit waveform-capture channel for IHP SG13G2 at 1.2 V. It
digitises a repetitive on-chip waveform, such as supply droop through a divider
or a slow bus edge, by subsampling. A sample strobe freezes the waveform in a
charge-sharing master-slave sampler, a pFET source follower carries the held
sample to a track-and-latch comparator, and a successive-approximation loop
around a two-capacitor serial DAC converts it. You move the strobe from one
repetition of the waveform to the next to step through it in equivalent time.
The architecture is the on-chip sampling oscilloscope of "On-chip oscilloscopes
for noninvasive time-domain measurement of waveforms in digital integrated
circuits" (IEEE Transactions on VLSI Systems, 2003), carried from a 2.5 V
process to the 1.2 V sg13_lv devices. The datasheet,
[doc/datasheet.md](doc/datasheet.md), is the user's guide to the IP.

```
 VIN --50R--[MS]--+
                  +-- X --[MX]--+-- CM --[MT]--+-- CS --[follower]------------ INP
 VCAL -50R--[MC]--+             |              |                              comparator -- COMP --> sequencer
                            [MX dummy]        [MR] to VSS                     |
 MS, MC, MX: isolated NMOS, p-wells switched             VREFL, VREFH         |
                                   serial DAC:  C1 --[dummy follower]         |
                                                C2 --[follower]------------- INN

 CLKS --> strobe_driver (clock gate, CAL steering, three bootstraps, p-well switches, X keeper)
          --> MS or MC, then MX; MX's falling gate is the sampling instant
 CLKC --> dac_driver (P1, P2 and their control latches) --> MT, MR, DAC switches, latch
 IBIAS --> bias (PMOS mirror for the followers, NMOS leg for the comparator)
```

## Results

The tables are the ones that `signoff run` wrote (build/signoff/NAME/spec/table.md)
in a clean-clone `.ci/run` of commit 93a515f with an empty HOME. The sampler, the
follower and the serial DAC were simulated from their extracted layouts
(capacitance only, with the sampler's isolbox junctions added from the kit's
diode model), and the bias, strobe driver, DAC driver and comparator from their
schematics with estimated wire loads. The channel's configuration labels every
row "on the schematic", because part of the channel is still schematic. The
INL, SNDR, agreement and sine-comparison rows come from the real-number model,
whose parameters the model testbench takes from block runs of the same cells at
the same corner, and the held sine record from a transistor run of the
extracted head in the same testbench; the logic rows from Icarus runs of the
sequencer; the flow rows from the stock OpenROAD flow. Worst is the worst value
over the corners (and mismatch samples) the row is judged at, and Least and
Greatest give the range.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampler 3-dB bandwidth, from the Fourier transform of the derivative of its step response | at least 2 | 3.706 | GHz | slow_hot | 3.706 | 5.155 | met on the schematic |
| Sampler 3-dB bandwidth, stretch goal | at least 5 | 3.706 | GHz | slow_hot | 3.706 | 5.155 | missed on the schematic (stretch) |
| Sampling-head static nonlinearity, endpoint fit, input-referred | at most 1 | 0.5306 | mV | fast_hot | 0.1753 | 0.5306 | met on the schematic |
| Follower current sources saturated at the top of the input range | at least 0 | 132.18 | mV | slow_cold | 132.18 | 132.18 | met on the schematic |
| Whole-channel code error on one mid-range input, after calibration | at most 1 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Whole-channel code error on one mid-range input, after calibration, with mismatch | at most 2 | 0 | LSB | typical sample 1 | 0 | 0 | met on the schematic |
| Conversion time of 8 bits, from the sampling edge, in conversion-clock cycles | at most 100 | 67.522 | cycles | fast_hot | 67.499 | 67.522 | met on the schematic |
| Power of the analog blocks and clock drivers, both clocks at 100 MHz | at most 600 | 380.48 | uW | typical | 380.48 | 380.48 | met on the schematic |
| Track-mode gain around the comparator's positive-feedback loop (below unity) | at most 1 | 0.75312 |  | fast_hot | 0.71489 | 0.75312 | met on the schematic |
| INL over all 256 codes, from the model with the corner's parameters | at most 1.5 | 0.9375 | LSB | slow_cold | 0.5625 | 0.9375 | met on the schematic |
| SNDR of a subsampled 1 GHz sine at 90% of range, from the model with ideal strobe timing | at least 40 | 40.74 | dB | slow_hot | 40.74 | 42.27 | met on the schematic |
| Model against transistors, on every input that the transistor bench converts | at most 1 | 0.7368 | LSB | slow_hot | 0 | 0.7368 | met on the schematic |
| Input-referred noise, an estimate from .noise and kT/C | at most 0.5 | 0.4818 | LSB rms | fast_hot | 0.3544 | 0.4818 | met on the schematic (stretch) |
| Self-checking bench of the SAR sequencer around the channel model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs that are unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing violations of the SAR sequencer in the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.396 | ns | typical | 0.396 | 0.396 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1338 | ns | typical | 0.1338 | 0.1338 | met |
| Whole-channel code error with the strobe edge 0.1 ns after a CLKC edge | at most 1 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Overshoot of the swept step response, from charge reaching the floating CM after the strobe | at most 2 | 0.999 | % | typical | 0.277 | 0.999 | met on the schematic |
| Change of the sampler's tracking delay across the input range, with the channel's strobe | at most 3 | 2.666 | ps | slow_hot | 0.6071 | 2.666 | met on the schematic |
| Wrong decisions of the comparator on 0.2 mV inputs that follow 20 mV ones of the other sign | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Smallest gap between P1 and P2 at the switch gates | at least 100 | 144.9 | ps | fast_hot | 144.9 | 262.1 | met on the schematic |
| Serial-DAC INL over the words converted, in 9-bit LSB, with the followers attached | at most 0.4 | 0.23509 | LSB | fast_hot | 0.17696 | 0.23509 | met on the schematic |
| Largest voltage across any thin-oxide MOS terminal pair in a channel run sampling 0.33 V, the absolute maximum input, edges included | at most 1.65 | 1.642 | V | fast_hot | 1.642 | 1.642 | met on the schematic |
| Change of the held value at the top of the range after a 10 ns CLKS high phase, the longest the datasheet allows, against a 5 ns one | at most 0.3 | 0.1972 | mV | fast_hot | 0.1972 | 0.1972 | met on the schematic |
| Difference between the signal and calibration paths on the same DC levels, VIN moved after the strobe, input-referred, with mismatch | at most 0.5 | 0.16252 | mV | fast_hot sample 1 | 0.033513 | 0.16252 | met on the schematic |
| SNDR of a subsampled 1 GHz sine at 90% of range, from the model, with 2 dB of margin | at least 42 | 40.74 | dB | slow_hot | 40.74 | 42.27 | missed on the schematic |
| SNDR of the held record of a 1 GHz sine at 90% of range, 32 strobes through the extracted sampler | at least 48 | 49.11 | dB | slow_hot | 49.11 | 60.46 | met on the schematic |
| Largest difference between the held record of the transistor sine and the model's tracked input through the static transfer | at most 0.3 | 2.115 | mV | slow_hot | 1.196 | 2.115 | missed on the schematic |
| SNDR of a subsampled 1 GHz sine at 90% of range, from the model with ideal strobe timing, at slow_hot | at least 40 | 40.74 | dB | slow_hot | 40.74 | 40.74 | met on the schematic |
| SNDR of the held record of a 1 GHz sine through the extracted sampler, at slow_hot | at least 48 | 49.11 | dB | slow_hot | 49.11 | 49.11 | met on the schematic |

The noise row's estimate is referred to the input through CM/(CM + CS) rather
than the lower gain from VIN to CS, so it understates the input noise, and the
stretch goal is not shown to be met.

Each drawn cell also has its own configuration, which checks DRC and LVS and
judges one row on the extracted cell alone. The sampler's configuration runs
the same bandwidth testbench as the channel's, so its figures are the same.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampler 3-dB bandwidth, from the Fourier transform of the derivative of its step response, extracted | at least 2 | 3.706 | GHz | slow_hot | 3.706 | 5.155 | met |
| Follower current sources saturated at the top of the input range, extracted follower | at least 0 | 133.06 | mV | slow_cold | 133.06 | 133.06 | met |
| Whole-channel code error on one mid-range input, after calibration, extracted serial DAC | at most 1 | 0 | LSB | typical | 0 | 0 | met |

The channel's configuration ended SIGNOFF OPEN: every row met its limit except
the model's SNDR with 2 dB of margin and the model's difference from the
transistor sine, both listed in `signoff/pending` because the model has no
term yet for the head's slope-dependent delay. The three cells' configurations
ended SIGNOFF PASS. The channel's planted faults were all caught: the
comparator's cross-coupled loads typed 28.4 um for 18.4 um (loop-gain row), the
sequencer's capture flag set on the rising CLKS edge (logic testbench), and the
tie of MX's p-well typed with its source on VSS (the held sine record at
slow_hot, 47.82 dB against 48 dB in a run by hand). The serial DAC's
configuration caught its planted layout fault (a strap drawn to the wrong bus)
in LVS.

## What changed from the 2.5 V design

- The charge-sharing ratio k = CM/(CM + CS) is 0.5 with CM = CS = 170 fF, so
  the held range is 20 to 148 mV and every follower stays saturated at the slow,
  cold, 1.08 V corner. The operating points behind this choice are in
  [doc/design_notes.md](doc/design_notes.md).
- One switch, MX, sets the sampling instant for both the signal and the
  calibration path. MS and MC only select which input reaches MX, so a
  calibration sees the same switch and the same charge injection as a sample.
- MS, MC and MX are isolated NMOS whose p-wells follow the switch's input while
  it conducts, so body effect no longer changes their resistance across the
  input. Their gates are bootstrapped to about 0.95 VDD above the input, which
  the SG13G2 Process Specification (sections 2.1 to 2.3) allows up to 1.65 V
  between any two terminals.
- MT and MR are thick-oxide devices. A thin-oxide NMOS leaked 0.55 nA per um
  of width at fast_hot with 0.15 V across it in an operating-point run, against
  7 pA per um for the thick-oxide one.
- The dummy follower loads C1 of the DAC instead of CM. On CM its source kept
  settling after the strobe and moved the held sample.
- The converter resolves 9 raw bits over a span about 25% wider than k times
  256 mV, so follower and comparator offsets stay inside it, and the host
  computes the 8-bit code from the raw code with one rounding.
- The strobe driver is hand-written transistors (90 devices of logic instead of
  116 inside kit cells). Half of MX's bottom-plate switch loads the gate that
  times the sampling edge, which cancels most of a tracking delay that grows
  with the input's slope (see the design notes).

## Layout

The sampler, the follower and the serial DAC are drawn with the klayout.db
scripts in `layout/` (`make layout` writes the GDS to `build/layout/`, and
`make pictures` renders the pictures below). Each passes the kit's DRC and LVS
and is extracted with capacitance only, and the sign-off runs simulate the
extracted cells. Magic extracts no junctions for the sampler's isolboxes, so the
testbenches add them from the kit's isolbox diode model at the drawn sizes
(`benches/isolation_wells.inc`).

| cell | size | picture |
| --- | --- | --- |
| sampler | 27.4 x 28.7 um | [doc/sampler_layout.png](doc/sampler_layout.png) |
| follower | 192.6 um2 | [doc/follower_layout.png](doc/follower_layout.png) |
| serial_dac | 5237 um2 | [doc/serial_dac_layout.png](doc/serial_dac_layout.png) |

## Using the channel

The host holds START for one CLKC cycle, at least two CLKC cycles after RST_N
has risen (RST_N is released into each clock domain through its own
synchroniser). The sequencer arms the strobe through a
two-flop synchroniser in the CLKS domain, and the kit's latch-based clock gate
passes exactly one whole high phase of CLKS to the sampling head. MS (or MC when
CAL is set) connects its input to X, and MX tracks it onto CM. The falling edge
that ends the high phase turns MX off and is the sampling instant. The
conversion then runs on CLKC, and DONE rises 68 cycles after the sampling edge
with RAW[8:0]. A START given while the previous capture handshake is still
closing waits for it, and the wait counts toward the 1024-cycle timeout, which
runs from START.

The bootstraps are charged in the low phases of CLKS and hold the switch gates
up on their capacitors through the high phase, so keep the CLKS high phase
between 5 and 10 ns. At fast_hot the held value at the top of the range moved by
0.20 mV after a 10 ns high phase against a 5 ns one, 0.42 mV after 20 ns and
0.95 mV after 50 ns (slow-strobe testbench), and 12 mV after 5 us (head run by
hand), so a slower CLKS needs a short high pulse rather than a 50% duty cycle. The sequencer's
timeout of 1024 CLKC cycles from START also needs the armed edge to come within
about 10 us, which CLKS below about 400 kHz does not meet.

Keep VIN and VCAL at or below 0.33 V, the absolute maximum input. The stress
testbench samples 0.33 V on both and holds every thin-oxide terminal pair within
the 1.65 V of the SG13G2 Process Specification. At 0.35 V MX's top-plate switch
saw 1.657 V at fast_hot, between GD's fall and the bottom plate's reset.

The strobe position must stay fixed relative to the waveform from START until
DONE, and you may move it only between conversions. The number of CLKS edges
between START and the strobe varies by one with the clock phase, so a strobe
moved during a conversion takes a sample at an unknown position.

Two conversions of known levels on VCAL give offset and gain. The routine in
`gisamp/calibration.py` computes the 8-bit code from RAW and the two calibration
codes, and the testbenches use the same routine. Keep the calibration levels at
least 30 LSB inside the range (the testbenches use 70 and 266 mV).

| port | direction | use |
| --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | analog in | 0.040 to 0.296 V, 1 LSB = 1 mV, driven through 50 ohm |
| VCAL | analog in | calibration level, sampled by MC when CAL is set |
| VREFL, VREFH | analog in | DAC references, 0 and 0.17 V, each driven through 50 ohm or less |
| IBIAS | analog in | 10 uA drawn out of the pin by your current sink |
| CLKS | in | sample strobe, up to 100 MHz |
| CLKC | in | conversion clock, 100 MHz |
| RST_N, START, CAL | in | sequencer reset, conversion request, calibration select |
| RAW[8:0], DONE, ERROR | out | raw code, conversion done, no strobe within 1024 CLKC cycles |

## Running it

The sign-off command `signoff` is a tool this project needs; it is installed on
the project's machines and is not part of this repository. Only its last line
`SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which CI prints.

- Run the channel at the typical corner: `make channel`
- Install what the tests need (Debian tools where missing, numpy and pytest),
  then run them (unit tests of the measurement code, then the whole sign-off
  run of every configuration at every corner): `make test`
- Run one testbench at one corner while designing:
  `make bench BENCH=bandwidth CORNER=slow_hot`
- Rerun testbenches with reltol and chgtol three times tighter and compare
  every figure with its margin, outside CI:
  `make convergence CONVERGENCE="--benches linearity --corners slow_cold"`
  (by default linearity, head_match, channel and model at slow_cold and
  fast_hot)
- Run the sequencer's own checks: `make lint` (Verilator), `make logic` (the
  Icarus reset test and the self-checking logic testbench around the channel
  model), `make flow` (the stock OpenROAD flow, below)

### The sequencer in the stock flow

`make flow` runs the SAR sequencer through the stock OpenROAD flow with the
kit's sg13g2 standard cells. Both clocks run at 100 MHz, at the slow and fast
corners, with a 5% derate (`flow/config.mk` and `flow/constraint.sdc`). The flow
writes its work folders to `build/flow`, or to `FLOW_RUN` if you set it. It
prints the detailed router's final violation count and the worst setup or hold
slack at each corner, and the sign-off run does the same as the flow testbench.
Paths between CLKC and CLKS are bounded to one clock period of data delay
without clock latency, and have no hold check, because the two clocks are
unrelated and every crossing goes through a two-flop synchroniser or is held
steady by one. The block has 450 cells, 63 of them flops, in 6884 um2, which is
70% of a 100 x 100 um core in a 150 x 150 um die.

### The channel model

`model/` holds a real-number SystemVerilog model of the channel around the real
`rtl/sar_sequencer.sv`, run in Icarus. The model testbench of the sign-off run
(`model/run_model.py`) takes the model's parameters at each corner from short
block simulations of the extracted sampler, follower and serial DAC and the
schematic comparator (`model/characterise.py` and `benches/model_*.sp`), runs
one transistor channel with the channel testbench, and a transistor run of a
1 GHz sine at 90% of the range through the extracted head (`benches/model_sine.sp`,
32 strobes that walk over one period of the sine with the channel's strobe). It
then runs the model: the three conversions of the channel testbench for the
agreement, with the edges, START times and levels read from the transistor
run, the sine deck's instants for the model's tracked input, a DC sweep of
every code for the INL, and a coherently subsampled 1 GHz sine at 90% of the
range with two noise seeds for the SNDR. It prints the held record's SNDR from
a sine fit (`gisamp/sine_fit.py`) and the model's largest difference from it. The model's noise is the estimate of
the noise testbench, drawn with fixed seeds.

### Run times

Each deck run is one single-threaded ngspice process. The times below are the
wall times of the runs inside the clean-clone CI run of commit 93a515f, with
eight runs sharing the 8 cores, which is close to the CPU time of a deck. The
model testbench runs its transistor channel beside its block runs and its
transistor sine, so its CPU time is higher than its wall time (1114 to 1186 CPU s
a corner), and the flow runs on 2 cores.

| configuration | testbench | runs | one run | all runs (min) |
| --- | --- | --- | --- | --- |
| gisamp | channel | 20 | 396 s (typical) | 139.8 |
| gisamp | model | 4 | 963 s (typical) | 63.4 |
| gisamp | bandwidth | 4 | 344 s (typical) | 23.1 |
| sampler | bandwidth | 4 | 337 s (typical) | 22.4 |
| gisamp | linearity | 4 | 203 s (typical) | 13.6 |
| gisamp | model (planted fault) | 1 | 687 s (slow_hot) | 11.5 |
| gisamp | channel_edge | 1 | 599 s (typical) | 10.0 |
| gisamp | stress | 1 | 525 s (fast_hot) | 8.8 |
| gisamp | flow | 1 | 511 s (typical) | 8.5 |
| gisamp | head_match | 16 | 44 s (typical sample 1) | 8.3 |
| serial_dac | channel | 1 | 377 s (typical) | 6.3 |
| follower | linearity | 1 | 188 s (slow_cold) | 3.1 |
| gisamp | dac_ratio | 4 | 41 s (typical) | 2.6 |
| gisamp | comparator | 4 | 32 s (typical) | 2.3 |
| gisamp | comparator (planted fault) | 4 | 71 s (all corners) | 1.2 |
| gisamp | noise | 4 | 4 s (typical) | 0.2 |
| gisamp | slow_strobe | 1 | 11 s (fast_hot) | 0.2 |
| gisamp | logic and its planted fault | 2 | 7 s (typical) | 0.2 |

The whole `.ci/run` (install check, unit tests, the sequencer's lint and the four
sign-off runs) took 63.0 minutes of wall time and 333.8 CPU minutes (19914 s
user and 115 s system) on 8 cores. Two channel runs by hand, one of commit
3e24682 and one of this design, ran beside each other during the last ten
minutes of it. That is over the 220 CPU minutes aimed at and over what CI's
120 minutes hold on 2 cores, and it is listed in `signoff/pending`. The same two
channel runs at typical took 500 CPU s (3e24682) and 435 CPU s (this design) on
this machine, so the transistor strobe driver saves about 13% of a channel run,
but the whole run of 3e24682 was not repeated here. Against the earlier README
run, the model testbench (seven delay levels and the transistor sine) adds
about 45 CPU minutes with its fault run, and the two bandwidth testbenches
(channel strobe, longer window) about 20. The channel runs took 396 s each at
typical here against 330 s in the earlier README run, which is this machine's
speed and load rather than the design, as the side-by-side runs show.
A later clean-clone `.ci/run` of commit cda94c2, which changed documents only,
took 57.1 minutes of wall time and 304.8 CPU minutes (18183 s user and 103 s
system) on the same 8 cores, still over the 220 CPU minutes aimed at.
The headroom testbench, which gives the operating points in the design notes,
has no row and runs only through `make bench BENCH=headroom`; `make crossings`
runs the crossed corners and `make convergence` the tolerance study outside CI.

## Files

| path | contents |
| --- | --- |
| cells/ | one subcircuit per block, and the top gisamp |
| rtl/sar_sequencer.sv | the SAR sequencer |
| model/ | the real-number channel model, its testbench, its parameter extraction and the model testbench's driver |
| flow/ | the sequencer's stock-flow configuration, constraints and run script |
| benches/ | ngspice testbenches and their post-processing scripts |
| layout/ | klayout.db scripts of the sampler, the follower and the serial DAC |
| gisamp/ | calibration, bandwidth, linearity, noise, stress, INL, SNDR, sine-fit and flow-report measurement code |
| tests/ | unit tests of that code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the copies of the locked limits, and the pending list |
| scripts/ | installation, layout pictures, datasheet plots, the crossed-corner runs and the tolerance study |
| doc/ | datasheet, design review, design notes, plots and layout pictures |
