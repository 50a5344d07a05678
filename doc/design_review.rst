Design review
=============

The plan was reviewed before design work, and again later from the plan and the
specification alone. Each finding is listed with its failing case, its severity,
the fix taken and the run that covers it. Status gives the state of the design
at the last whole sign-off run; a run named as pending is listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - ARM gated by a phase never reaches the CLKS synchroniser when both clocks
       run at 100 MHz, and a gate after the synchroniser makes a P1 edge the
       sampling instant.
     - serious
     - ARM is an ungated CLKS-domain level from a four-phase handshake; CLKS
       reaches MS through the kit's latch-based clock gate.
     - Logic testbench sweeping the strobe phase (0, 4.9, 5.0, 7.0 and 9.95 ns
       against CLKC); channel run ``channel_edge`` with the strobe edge 0.1 ns
       after a CLKC edge.
     - channel_edge run at typical; logic testbench run (strobe phases 0,
       0.1, 2.5, 4.9, 5.0, 5.1, 7.0, 9.9 and 9.95 ns, no failure).
   * - 2
     - MC joined to the node before MS leaves CM at the previous sample during
       calibration.
     - serious
     - MC connects VCAL straight to CM, with VCAL driven through 50 ohm.
     - ``channel``: the two calibration raw codes must follow VCAL.
     - run at every corner
   * - 3
     - Independent injection of MS and its dummy gives an MS to MC difference
       that calibration cannot see (0.85 LSB sigma).
     - serious
     - MC is a copy of MS with the same bootstrapped drive, one shared
       half-width dummy opens with either, and MS and MC will be interdigitated.
     - ``code_error_mismatch``, four fixed-seed samples at every corner.
     - run at every corner with mismatch; layout pending
   * - 4
     - 256 codes over exactly k times 256 mV clip at the range ends with
       follower and comparator offsets, and double rounding costs 1 LSB.
     - serious
     - Nine raw bits over a span about 25% wider, offset sigma at most 2 mV
       in the held domain, one rounding from the calibrated value, calibration
       levels 30 LSB inside the range.
     - ``code_error_typical`` and ``code_error_mismatch``.
     - run at every corner
   * - 5
     - A plain MS gate makes the tracking delay move 28 ps across the input at
       slow_hot, so a 1 GHz sine shows -28 to -33 dBc of second harmonic.
     - serious
     - Bootstrapped MS and MC gates, a 3 ps budget on the delay spread, a
       level-dependent delay in the model.
     - ``bandwidth`` at three input levels (``tracking_delay_spread`` at the
       slow corners); model SNDR.
     - open: the spread is 14.8 ps at slow_cold against 3 ps; model pending
   * - 6
     - Controls gated by P1 change on the edge that starts P1, and a slow
       clock-to-Q stretches SRST or DRST into the next phase.
     - serious
     - ``dac_driver`` holds every control in a latch that is closed while its
       phase is high; the channel testbench gives the sequencer 0.4 ns of
       output delay.
     - ``channel`` at every corner.
     - run at every corner
   * - 7
     - The dummy follower's gate at the full VIN leaves its current source
       98 mV out of saturation at slow_cold.
     - serious
     - Long-channel followers, the top-headroom budget written for the worst
       follower, and the saturation margin taken over all three sources.
     - ``linearity`` (``follower_saturation`` at slow_cold).
     - met, 183 mV at slow_cold; the dummy follower now loads C1
   * - 8
     - kT/C of a 60 fF sampler and the DAC leave the SNDR row at 39.7 to
       40.9 dB.
     - serious
     - CM = CS = 150 fF and 400 fF DAC capacitors.
     - ``noise`` (estimate) and the model's SNDR.
     - noise run at every corner; model pending
   * - 9
     - A low-voltage MR leaks 0.3 nA at fast_hot, 3 LSB at mid range.
     - serious
     - MR is a thick-oxide device, CS is reset while idle, the model has a
       droop term.
     - ``channel`` at fast_hot with the mid-range input.
     - run at every corner; model pending
   * - 10
     - The channel testbench alone is 20 runs of about 3 CPU minutes, and the
       agreement row named a figure that no testbench printed.
     - serious
     - The model testbench prints ``agreement_lsb`` itself, planted circuit
       faults aim at short rows, and the CPU time of every testbench is
       recorded.
     - CPU times in the README.
     - recorded; model pending
   * - 11
     - A slow or stopped strobe stretches or hangs the conversion, and CAL
       changing while armed gives MS and MC partial pulses.
     - minor
     - Conversion counted from the sampling edge, ERROR and DONE after 1024
       cycles without a strobe, CAL registered in the CLKS domain at arming.
     - Logic testbench cases: CLKS at 37 ns, 230 ns and 1 us periods, CLKS
       stopped low, high, while ARM stands and while the last handshake
       closes, CAL toggled every 2.3 ns while armed.
     - logic testbench run, no failure; it found the hang with CLKS stopped
       during the closing handshake, mended by counting the timeout from START

Second review
-------------

A second reading of the plan and the specification gave three more cases. Each
was checked by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - The off switches leak, so a sample held on CM and then on CS drifts
       towards the later waveform, which calibration cannot remove, and DC
       testbenches put no voltage across the switches during the holds. At
       fast_hot the block run showed CM moving by up to 0.7 mV in the 40 ns
       before the transfer and CS by up to 0.9 mV in 600 ns, most of the
       latter through the follower's gate.
     - serious
     - MT and MR are thick-oxide devices, the transfer follows the strobe by
       three cycles, and the follower gate was shortened to 0.7 um to halve
       its gate leakage.
     - ``channel`` at every corner: VIN sits at the bottom of the range while
       the calibration levels are held and jumps to the top between the
       signal's strobe and its transfer.
     - run at every corner
   * - 13
     - A dummy follower on CM keeps settling after the strobe and pushes
       charge through its Cgs into the floating CM. A block run at typical
       with a 100 mV step 200 ps before the strobe gave 3.0 mV of error that
       depends on the step time and 8 to 10 mV of drift after the strobe.
     - serious
     - The dummy follower loads C1 of the DAC, where it matches the DAC
       follower on C2. The bandwidth testbench reports the overshoot of the
       swept step response.
     - ``bandwidth`` (``bandwidth_overshoot``, at most 2%).
     - run at every corner
   * - 14
     - With asynchronous clocks the armed strobe comes a variable number of
       CLKS edges after START, and neither RAW nor DONE names the edge, so a
       strobe moved during a conversion puts samples in the wrong place.
     - serious
     - The strobe position must stay fixed relative to the waveform from
       START until DONE and may move only between conversions. The datasheet
       states this rule.
     - Logic testbench with that sequence: a sine locked to CLKS sampled at
       32 strobe phases, moved only between conversions.
     - rule in the README and the datasheet; logic testbench run, no failure

Review of the changed sampling head
-----------------------------------

The sampling head was changed to one shared sampling switch behind two select
switches, with isolated p-wells (see the README's block diagram and the design notes). A fresh
reading of the specification and the changed plan worked concrete cases through
it and reported the faults below. Cases that it worked through and found sound:
the calibration and signal sequence, one sampling path for both, device voltages
at most 1.62 V, no forward-biased well junction, the p-well switching, the delay
spread, kT/C of 0.31 mV at 85 C, a CAL change between conversions, and power-up.
Its SNDR estimate from the first-cut figures was 40.4 to 41.0 dB.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 15
     - CS drifts while the DAC converts, through the follower's gate tunnelling
       and the transfer switch's leakage, about 0.18 LSB at fast_hot with the
       follower's 35 pA.
     - serious
     - MT and MR are thick oxide. The follower's gate leakage stays over the
       plan's 7 pA budget and is listed.
     - ``channel`` at fast_hot with the mid-range input; headroom testbench
       prints the follower gate leakage.
     - open: ``slave_leakage`` in the pending list
   * - 16
     - VIN moves far between the strobe and the transfer. X follows VIN
       through the select switch and its keeper, and the off sampling switch
       leaks a signal-dependent charge onto CM, about 0.5 LSB at fast_hot.
     - serious
     - The keeper holds X on VSS once MS, MC and MX are all off, so the off MX
       sees the same voltage across it after a sample and after a
       calibration, whatever VIN does.
     - ``head_match`` (VIN jumps to the other end of the range after the
       strobe) and ``channel`` at every corner.
     - run at every corner with four mismatch samples (figures in the README)
   * - 17
     - The plan's bandwidth budget, (50 ohm + Ron) times CM, was written for a
       single switch and no longer holds with a select switch in series.
     - minor
     - The budget counts both switches in series; the bandwidth testbench
       measures the whole path.
     - ``bandwidth`` at every corner.
     - run at every corner, extracted
   * - 18
     - A select latch of the wrong polarity would leave both keepers or none on
       X in hold.
     - minor
     - Does not apply to the head as built: there is no select latch. CALS,
       registered at arming, steers the select pulse through two NANDs, so
       exactly one of MS and MC opens.
     - ``head_match`` and ``channel``: both paths convert at every corner.
     - run at every corner
   * - 19
     - A strobe that stops after arming leaves a stale selection when CAL
       changes before the next arm.
     - minor
     - CAL is registered at arming, and the sequencer's timeout ends the
       conversion with ERROR.
     - Logic testbench, stopped strobe and CAL toggled while armed.
     - open: logic testbench pending
   * - 20
     - A very slow strobe lets the bootstrap capacitors droop during a long
       high phase (estimated limit about 1.5 us).
     - minor
     - The README states the strobe rate that was simulated and the
       estimated longest high phase.
     - README usage limits.
     - stated in the README; not simulated

Corners and mismatch of the channel
-----------------------------------

The whole channel converted at every corner on the schematic, and the first
sign-off run then showed the cases below. Each was worked to its cause with
short runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 21
     - The tracking delay moved 14.8 ps across the input at slow_cold and
       11.3 ps at slow_hot against 3 ps, because body effect lowered the
       overdrive of MS at high VIN. With the other head figures, a numerical
       SNDR estimate gave 33 to 37 dB.
     - serious
     - Isolated select and sampling switches whose p-wells follow the input
       while they conduct, and gates bootstrapped to about 0.9 VDD above it.
     - ``bandwidth`` (``tracking_delay_spread``), extracted.
     - met, extracted: 1.71 ps at slow_cold and 2.28 ps at slow_hot (3.32 ps at
       typical, where the row does not judge it)
   * - 22
     - The head nonlinearity reached 1.17 mV at fast_hot against 1.0 mV.
     - serious
     - One sampling switch for both paths, and the linearity testbench at
       trtol 1, where the held value no longer depends on the steps taken
       across the sampling edge.
     - ``linearity`` (``head_nonlinearity``), extracted.
     - met, extracted: at most 0.74 mV (slow_cold)
   * - 23
     - The input noise estimate was 0.72 to 0.95 LSB rms against the 0.5 LSB
       that the SNDR budget needs.
     - serious
     - Followers at 40 uA with narrow source units, a 130 uA preamp with
       55 fF output capacitors, CM and CS at 170 fF.
     - ``noise`` (``input_noise_stretch``).
     - not shown met: the estimate, 0.35 to 0.48 LSB rms, is referred through
       CM/(CM + CS), which is above the gain from VIN to CS, so it
       understates the input noise
   * - 24
     - Device voltages above VDD at switching edges had no measured row.
     - serious
     - The row ``device_stress`` takes the largest voltage across any
       thin-oxide MOS terminal pair in a channel run at fast_hot against the
       kit's 1.65 V rating.
     - ``stress`` at fast_hot.
     - met: 1.532 V at fast_hot
   * - 25
     - Conversions came out 0.7 to 1.3 mV high after calibration at typical,
       so the 1 LSB row held only where rounding helped. MS and MC each
       injected their own charge onto CM, which calibration through MC does
       not see for a sample through MS.
     - serious
     - One sampling switch for both paths. A new testbench samples the same
       levels through both paths with VIN moved after the strobe, and the
       channel testbench prints its calibrated input error.
     - ``head_match`` at every corner with four mismatch samples;
       ``channel`` (``input_error_mv``, unjudged).
     - ``head_match`` met at every corner with four mismatch samples;
       calibrated input error within 0.74 mV in every channel run
   * - 26
     - A fast, hot, 1.08 V crossing converted the mid-range input 2 LSB off
       without mismatch, while the head nonlinearity there was 0.16 mV.
     - serious
     - The cause was not isolated on the first head. With one sampling switch
       the same crossing converts with 0 LSB error.
     - ``channel`` at fast_hot with vdd = 1.08, run by hand.
     - 0 LSB with the drawn sampler (extracted) at fast_hot, 1.08 V
   * - 27
     - Crossed corners: each block's shortest testbench at ss 1.32 V -40 C,
       ff 1.08 V 85 C, ff 1.32 V -40 C, and with resistors and capacitors at
       the other extreme from the transistors (ss with bcs, ff with wcs).
     - minor
     - None needed: no row failed at a crossing.
     - ``make crossings`` (comparator, dac_ratio, head_match, noise), outside
       CI.
     - no failure (see the design notes for the figures)

Review of the sampling instant on transistors
---------------------------------------------

A later review of the landed channel found that the head's dynamic figures rested
on testbenches whose strobe differed from the channel's and on a model that no
testbench compared with transistors on a moving input. Each finding was rerun,
and the table gives the result of the clean-clone sign-off run listed in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 28
     - The bandwidth testbench strobed for 0.85 ns, a runt pulse at the slow
       corners, so its delay spread read 1.11 and 2.82 ps where the channel's
       5 ns high phase gave 4.68 ps at slow_cold and 4.10 ps at slow_hot. Its
       bandwidth and overshoot came from the same runt.
     - serious
     - Every head testbench strobes with the channel's CLKS and ARM timing.
       The spread itself came from the sampling edge's driver, whose input
       also switched MX's bottom plate; half of that switch now has a gate of
       its own.
     - ``bandwidth`` (both configurations) and ``tracking_delay_spread`` at
       every corner.
     - met at every corner, at most 2.67 ps (slow_hot)
   * - 29
     - The model's delay table had three levels, which cannot pin a cubic
       term, and came from settled steps, while under a 1 GHz sine the
       bootstrap plates and p-wells cannot follow the input.
     - serious
     - Seven levels from the delay deck with the channel's strobe, a static
       transfer read as the channel transfers it, and a model roll-off that
       matches the sampling function's gain at 1 GHz.
     - ``model`` at every corner (``sine_model_error``).
     - the model has no term yet for a delay that follows the input's
       slope, so ``sine_model_error`` is pending
   * - 30
     - A transistor sine through the extracted head gave a second harmonic
       10 dB below what the model's delay table implied at slow_cold, so the
       SNDR row was judged on a figure that was not the head's.
     - serious
     - A sine testbench of the extracted sampler (32 strobes over one period,
       the channel's strobe) with two rows: the held record's SNDR and the
       model's largest difference from it. The head now has a slope-dependent
       delay that the old edge had partly cancelled, see the design notes.
     - ``model`` at every corner (``head_sine_sndr``,
       ``sine_model_error``).
     - ``head_sine_sndr`` met at every corner (49.1 dB worst, slow_hot);
       ``sine_model_error`` pending
   * - 31
     - The agreement row used DC inputs only, and the model testbench typed
       the channel's CLKS and START times a second time (CLKS rising at
       9.325 ns against 11.025 ns in the channel testbench).
     - minor
     - The model testbench takes its edges, START times and levels from the
       transistor channel run's log, and the sine comparison adds a moving
       input.
     - ``model`` at every corner (``model_agreement``, ``sine_model_error``).
     - agreement met at every corner (at most 0.74 LSB)
   * - 32
     - High phases over 5 ns had never been simulated, and the bootstrapped
       gates droop while CLKS is high (0.98 mV at 50 ns and 12.1 mV at 5 us
       at fast_hot, 0.296 V).
     - serious
     - A datasheet limit of 10 ns on the high phase. Stacked charge switches
       held 50 ns but slowed the step response at slow_hot, see the design
       notes.
     - ``slow_strobe`` at fast_hot (10 ns against 5 ns, at most 0.3 mV).
     - met, 0.20 mV
   * - 33
     - The slow_cold head bow moved by 0.44 mV with reltol, and the model's
       head tables copied the channel's options.
     - minor
     - The transfer through MT was shown complete, so the error is at MX's
       falling gate and mostly an offset. ``make convergence`` reruns chosen
       testbenches with tighter tolerances and prints each figure against
       its margin.
     - ``make convergence``, outside CI.
     - linearity at slow_cold within a tenth of its margin; the model
       testbench's head deck stops at fast_hot when tightened, pending
