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
process to the 1.2 V sg13_lv devices.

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

Every figure below is from the schematic, with estimated wire loads and the
kit's junction areas. Nothing is drawn or extracted yet. The table is the one
that `signoff run signoff/gisamp.toml` wrote (build/signoff/gisamp/spec/table.md)
in a clean-clone `.ci/run` of commit 10e60f9, which ended SIGNOFF OPEN. Worst is
the worst value over the corners (and mismatch samples) the row is judged at,
and Least and Greatest give the range. The model, logic and flow rows are not
built yet, and every missed binding row stands in `signoff/pending` with its
reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sampler 3-dB bandwidth, from the Fourier transform of the derivative of its step response | at least 2 | 2.489 | GHz | slow_cold | 2.489 | 7.325 | met on the schematic |
| Sampler 3-dB bandwidth, stretch goal | at least 5 | 2.489 | GHz | slow_cold | 2.489 | 7.325 | missed on the schematic (stretch) |
| Sampling-head static nonlinearity, endpoint fit, input-referred | at most 1 | 1.17 | mV | fast_hot | 0.2765 | 1.17 | missed on the schematic |
| Follower current sources saturated at the top of the input range | at least 0 | 182.97 | mV | slow_cold | 182.97 | 182.97 | met on the schematic |
| Whole-channel code error on one mid-range input, after calibration | at most 1 | 1 | LSB | typical | 1 | 1 | met on the schematic |
| Whole-channel code error on one mid-range input, after calibration, with mismatch | at most 2 | 2 | LSB | fast_hot sample 3 | 0 | 2 | met on the schematic |
| Conversion time of 8 bits, from the sampling edge, in conversion-clock cycles | at most 100 | 67.691 | cycles | fast_hot | 67.668 | 67.691 | met on the schematic |
| Power of the analog blocks and clock drivers, both clocks at 100 MHz | at most 600 | 189.68 | uW | typical | 189.68 | 189.68 | met on the schematic |
| Track-mode gain around the comparator's positive-feedback loop (below unity) | at most 1 | 0.58746 |  | fast_hot | 0.56833 | 0.58746 | met on the schematic |
| INL over all 256 codes, from the model with the corner's parameters | at most 1.5 |  | LSB |  |  |  | not measured |
| SNDR of a subsampled 1 GHz sine at 90% of range, from the model with ideal strobe timing | at least 40 |  | dB |  |  |  | not measured |
| Model against transistors, on every input that the transistor bench converts | at most 1 |  | LSB |  |  |  | not measured |
| Input-referred noise, an estimate from .noise and kT/C | at most 0.5 | 0.9518 | LSB rms | slow_hot | 0.7181 | 0.9518 | missed on the schematic (stretch) |
| Self-checking bench of the SAR sequencer around the channel model | at most 0 |  |  |  |  |  | not measured |
| Outputs that are unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Routing violations of the SAR sequencer in the stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Whole-channel code error with the strobe edge 0.1 ns after a CLKC edge | at most 1 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Overshoot of the swept step response, from charge reaching the floating CM after the strobe | at most 2 | 0.3031 | % | fast_hot | 0 | 0.3031 | met on the schematic |
| Change of the sampler's tracking delay across the input range | at most 3 | 14.82 | ps | slow_cold | 11.28 | 14.82 | missed on the schematic |
| Wrong decisions of the comparator on 0.2 mV inputs that follow 20 mV ones of the other sign | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Smallest gap between P1 and P2 at the switch gates | at least 100 | 136.6 | ps | fast_hot | 136.6 | 333.8 | met on the schematic |
| Serial-DAC INL over the words converted, in 9-bit LSB, with the followers attached | at most 0.4 | 0.19035 | LSB | fast_hot | 0.088496 | 0.19035 | met on the schematic |

The sampling head's budgets from the plan that are not met yet (the 3 ps
tracking-delay spread, the 7 pA slave leakage and edge overshoots above VDD)
are listed in `signoff/pending` as well.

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
  input. Their gates are bootstrapped to about 0.9 VDD above the input, which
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

The host holds START for one CLKC cycle. The sequencer arms the strobe through a
two-flop synchroniser in the CLKS domain, and the kit's latch-based clock gate
passes exactly one whole high phase of CLKS to the sampling head. MS (or MC when
CAL is set) connects its input to X, and MX tracks it onto CM. The falling edge
that ends the high phase turns MX off and is the sampling instant. The
conversion then runs on CLKC, and DONE rises 68 cycles after the sampling edge
with RAW[8:0].

The bootstraps are charged in the low phases of CLKS and hold the switch gates
up on their capacitors through the high phase. The testbenches run CLKS at
100 MHz, with a 5 ns high phase. Slower strobes have not been simulated, and the
review of the changed head estimated that a high phase of up to about 1.5 us
keeps the gate droop negligible.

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
| VREFL, VREFH | analog in | DAC references, 0 and 0.17 V |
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
- Run the tests (unit tests of the measurement code, then the whole sign-off
  run at every corner): `make test`
- Run one testbench at one corner while designing:
  `make bench BENCH=bandwidth CORNER=slow_hot`

### Run times

Each testbench run is one single-threaded ngspice process. The times below are
the wall times of the typical-corner runs inside the clean-clone CI run listed
under Results, with eight runs sharing the 8 cores; the processes used 85 to 95%
of a core, so their CPU time is a little lower.

| testbench | runs per sign-off | time of one run at typical |
| --- | --- | --- |
| channel | 4 corners and 16 mismatch samples | 1058 s |
| channel_edge | typical only | about the same as channel |
| linearity | 4 corners | 312 s |
| bandwidth | 4 corners | 216 s |
| dac_ratio | 4 corners | 80 s |
| comparator | 4 corners | 13 s |
| noise | 4 corners | under 2 s |

The whole `.ci/run` (unit tests and the sign-off run) took 52 minutes of wall time
on 8 cores, over the 30 minutes aimed at, because the 21 channel runs alone need
about 6 CPU hours. The headroom testbench, which gives the operating points in
the design notes, has no row and runs only through `make bench BENCH=headroom`.

## Files

| path | contents |
| --- | --- |
| cells/ | one subcircuit per block, and the top gisamp |
| rtl/sar_sequencer.sv | the SAR sequencer |
| benches/ | ngspice testbenches and their post-processing scripts |
| gisamp/ | calibration, bandwidth, linearity and noise measurement code |
| tests/ | unit tests of that code, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the copy of the locked limits, and the pending list |
| doc/ | design review and design notes |
