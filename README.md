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
 VIN --50R--[MS]--+-- CM --[MT]--+-- CS --[follower]------------ INP
                  |              |                              comparator -- COMP --> sequencer
 VCAL -50R--[MC]--+   [dummy]   [MR] to VSS                      |
                                         VREFL, VREFH            |
                    serial DAC:  C1 --[dummy follower]           |
                                 C2 --[follower]--------------- INN

 CLKS --> strobe_driver (clock gate, CAL steering, bootstraps) --> MS, MC, dummy
 CLKC --> dac_driver (P1, P2 and their control latches) --> MT, MR, DAC switches, latch
 IBIAS --> bias (PMOS mirror for the followers, NMOS leg for the comparator)
```

## Results

RESULTS_TABLE

## What changed from the 2.5 V design

- The charge-sharing ratio k = CM/(CM + CS) is 0.5 with CM = CS = 150 fF, so
  the held range is 20 to 148 mV and every follower stays saturated at the slow,
  cold, 1.08 V corner. The operating points behind this choice are in
  [doc/design_notes.md](doc/design_notes.md).
- MS and MC have bootstrapped gates. At 1.2 V a plain gate lets the switch
  resistance change 2.5 times across the input at the slow corners.
- MC is a copy of MS that lands on CM itself, and one half-width dummy serves
  both, so the calibration sees the same switch as a sample.
- MT and MR are thick-oxide devices, because the thin-oxide devices leak
  nanoamperes at 85 C.
- The dummy follower loads C1 of the DAC instead of CM. On CM its source kept
  settling after the strobe and moved the held sample.
- The converter resolves 9 raw bits over a span about 25% wider than k times
  256 mV, so follower and comparator offsets stay inside it, and the host
  computes the 8-bit code from the raw code with one rounding.

## Using the channel

The host holds START for one CLKC cycle. The sequencer arms the strobe through a
two-flop synchroniser in the CLKS domain, and the kit's latch-based clock gate
passes exactly one whole high phase of CLKS to MS (or to MC when CAL is set).
The falling edge that ends it is the sampling instant. The conversion then runs
on CLKC, and DONE rises 68 cycles after the sampling edge with RAW[8:0].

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

CPU_TIMES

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
