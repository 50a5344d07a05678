// Sequencer logic bench around the channel model
// Runs the sequencer inside the real-number channel model with its ideal
// parameters and checks every conversion against the bench's own arithmetic.
// Prints one line for each case and then failures, the number of failed cases.
`timescale 1ns / 1fs

module sequencer_bench;

    localparam real PI = 3.14159265358979;
    localparam real CLKC_PERIOD = 10.0;
    localparam real HOST_DELAY = 0.4;      // START and CAL change this long after a rising CLKC edge
    localparam real VREFL = 0.0;
    localparam real VREFH = 0.17;
    localparam int  TIMEOUT = 1024;        // CLKC cycles without a strobe before ERROR
    localparam int  WAIT_LIMIT = 1200;     // CLKC cycles the bench waits for DONE
    localparam real FEWEST_CYCLES = 67.0;  // conversion time from the sampling edge
    localparam real MOST_CYCLES = 68.0;
    localparam int  FEWEST_RISES = 4;      // rising CLKS edges from START to the sampling edge
    localparam int  MOST_RISES = 5;

    logic clkc, clks, rst_n, start, cal;
    real vin_dc = 0.0, vin_amplitude = 0.0, vin_frequency = 0.0, vcal = 0.0;
    real vrefh = VREFH, vrefl = VREFL;
    logic [8:0] raw;
    logic done, error;
    real sampled_at;

    gisamp_model channel (
        .clkc, .clks, .rst_n, .start, .cal,
        .vin_dc, .vin_amplitude, .vin_frequency, .vcal, .vrefh, .vrefl,
        .raw, .done, .error, .sampled_at
    );

    // Run CLKC at 100 MHz, rising at whole multiples of its period
    initial begin
        clkc = 1'b0;
        #(CLKC_PERIOD / 2);
        forever begin
            #(CLKC_PERIOD / 2) clkc = 1'b1;
            #(CLKC_PERIOD / 2) clkc = 1'b0;
        end
    end

    // Run CLKS on a grid of falling edges at clks_phase + n * clks_period
    // A new grid takes effect from the next rising edge, so the bench moves it
    // only between conversions. A stopped CLKS holds its level.
    real clks_period = 10.0;
    real clks_high = 5.0;
    real clks_phase = 3.3;
    bit  clks_run = 1'b1;
    bit  clks_stop_high = 1'b0;
    real clks_rises [$];
    real clks_falls [$];

    initial begin
        real first_rise, next_rise;
        clks = 1'b0;
        forever begin
            first_rise = clks_phase - clks_high;
            next_rise = first_rise + clks_period * $ceil(($realtime - first_rise) / clks_period + 1.0e-9);
            #(next_rise - $realtime);
            if (!clks_run && !clks_stop_high) begin
                wait (clks_run);
                continue;
            end
            clks = 1'b1;
            clks_rises.push_back($realtime);
            #(clks_high);
            if (!clks_run && clks_stop_high)
                wait (clks_run);
            clks = 1'b0;
            clks_falls.push_back($realtime);
        end
    end

    // Drop edge records older than the longest wait
    always #1000
        begin
            while (clks_rises.size() > 2 && clks_rises[0] < $realtime - 4 * WAIT_LIMIT * CLKC_PERIOD)
                void'(clks_rises.pop_front());
            while (clks_falls.size() > 2 && clks_falls[0] < $realtime - 4 * WAIT_LIMIT * CLKC_PERIOD)
                void'(clks_falls.pop_front());
        end

    // Count samples, strobe pulses and DONE pulses
    // The bench's own clock gate passes a high phase of CLKS when ARM stands
    // at its rising edge. It reads ARM and CALS inside the model's top.
    int  samples = 0;
    real last_sample = -1.0;
    int  gate_pulses = 0;
    int  done_rises = 0;
    always @(sampled_at) begin
        samples++;
        last_sample = sampled_at * 1.0e9;
    end
    always @(posedge clks)
        if (channel.arm === 1'b1)
            gate_pulses++;
    always @(posedge done)
        done_rises++;

    // Check that ARM and CALS change only at rising CLKS edges or in reset
    // They then settle while the latch-based clock gate is closed, and never
    // change near the edge where it closes or inside a strobe pulse.
    int arm_changes_off_edge = 0;
    always @(channel.arm or channel.cals)
        if (rst_n === 1'b1 && (clks_rises.size() == 0 || clks_rises[clks_rises.size() - 1] != $realtime))
            arm_changes_off_edge++;

    // Check the outputs for unknowns out of reset
    // The reduction gives x for any unknown bit. Icarus 13 gives $isunknown of
    // a concatenation as always true, so it is not used.
    int unknown_outputs = 0;
    always #0.5
        if (rst_n === 1'b1 && $realtime > 100.0 && ^{raw, done, error} === 1'bx)
            unknown_outputs++;

    // Input that the channel sees at a time in ns
    function automatic real input_at(real t);
        real turns;
        turns = vin_frequency * t * 1.0e-9;
        turns = turns - $floor(turns);
        return vin_dc + vin_amplitude * $sin(2.0 * PI * turns);
    endfunction

    // Raw code of a level
    function automatic int code_of(real level);
        real position;
        int code;
        position = 0.5 * level * 512.0 / (vrefh - vrefl) - vrefl * 512.0 / (vrefh - vrefl);
        code = int'($floor(position));
        return code < 0 ? 0 : (code > 511 ? 511 : code);
    endfunction

    // Tell whether a level lies within rounding of a code edge
    function automatic bit near_code_edge(real level);
        real position;
        position = 0.5 * level * 512.0 / (vrefh - vrefl) - vrefl * 512.0 / (vrefh - vrefl);
        return position - $floor(position) < 1.0e-6 || $ceil(position) - position < 1.0e-6;
    endfunction

    // Accept the code of a level, or either neighbour at a code edge
    function automatic bit code_matches(int seen, real level);
        int expected;
        expected = code_of(level);
        if (seen == expected)
            return 1'b1;
        return near_code_edge(level) && (seen == expected - 1 || seen == expected + 1);
    endfunction

    // Case bookkeeping
    string case_name;
    string case_notes;
    int    case_failed_checks;
    int    case_arm_changes, case_unknowns;
    int    failures = 0;
    int    cases = 0;

    task automatic begin_case(string name);
        case_name = name;
        case_notes = "";
        case_failed_checks = 0;
        case_arm_changes = arm_changes_off_edge;
        case_unknowns = unknown_outputs;
    endtask

    task automatic check(bit ok, string what);
        if (!ok) begin
            case_failed_checks++;
            case_notes = {case_notes, case_notes == "" ? "" : "; ", "FAILED ", what};
        end
    endtask

    task automatic note(string what);
        case_notes = {case_notes, case_notes == "" ? "" : "; ", what};
    endtask

    task automatic end_case();
        check(arm_changes_off_edge == case_arm_changes,
              $sformatf("ARM or CALS changed %0d times off a rising CLKS edge", arm_changes_off_edge - case_arm_changes));
        check(unknown_outputs == case_unknowns, "RAW, DONE or ERROR unknown out of reset");
        cases++;
        if (case_failed_checks == 0)
            $display("%-40s pass  %s", case_name, case_notes);
        else begin
            failures++;
            $display("%-40s FAIL  %s", case_name, case_notes);
        end
    endtask

    // Count rising CLKS edges after one time and up to another
    function automatic int rises_between(real since, real up_to);
        int count;
        count = 0;
        foreach (clks_rises[i])
            if (clks_rises[i] > since + 1.0e-6 && clks_rises[i] <= up_to + 1.0e-6)
                count++;
        return count;
    endfunction

    // Find the recorded CLKS fall at a time, or -1
    function automatic real fall_at(real t);
        foreach (clks_falls[i])
            if (clks_falls[i] > t - 1.0e-6 && clks_falls[i] < t + 1.0e-6)
                return clks_falls[i];
        return -1.0;
    endfunction

    // Results of the last conversion
    real taken_at;          // rising CLKC edge that takes START
    real done_at;           // -1 when DONE did not rise
    real sample_at;         // -1 when no sample was taken
    int  conversion_code;
    bit  conversion_error;
    int  conversion_samples, conversion_pulses;

    // Wait for a rising CLKC edge and the host delay after it
    task automatic wait_host_slot();
        @(posedge clkc);
        #(HOST_DELAY);
    endtask

    // Give START for one CLKC cycle, with CAL set alongside
    task automatic give_start(bit calibrate);
        wait_host_slot();
        cal = calibrate;
        start = 1'b1;
        taken_at = $realtime - HOST_DELAY + CLKC_PERIOD;
        #(CLKC_PERIOD);
        start = 1'b0;
    endtask

    // Wait for DONE after the START just given, and gather the results
    task automatic wait_done(int first_samples, int first_pulses, int limit);
        done_at = -1.0;
        fork
            begin
                @(posedge done);
                done_at = $realtime;
            end
            #(limit * CLKC_PERIOD);
        join_any
        disable fork;
        #0.1;
        conversion_code = raw;
        conversion_error = error;
        conversion_samples = samples - first_samples;
        conversion_pulses = gate_pulses - first_pulses;
        sample_at = conversion_samples > 0 ? last_sample : -1.0;
    endtask

    // Convert once: START, then DONE
    task automatic convert(bit calibrate);
        int first_samples, first_pulses;
        first_samples = samples;
        first_pulses = gate_pulses;
        give_start(calibrate);
        wait_done(first_samples, first_pulses, WAIT_LIMIT);
    endtask

    // Check a conversion of a level against the bench's arithmetic
    // The level is taken at the bench's own CLKS fall that matches the sample.
    task automatic check_conversion(bit calibrate, bit check_rises);
        real fall, level, cycles;
        int rises;
        check(done_at > 0, "DONE did not rise");
        check(!conversion_error, "ERROR rose");
        check(conversion_samples == 1, $sformatf("%0d samples taken, expected 1", conversion_samples));
        check(conversion_pulses == 1, $sformatf("%0d strobe pulses passed, expected 1", conversion_pulses));
        if (done_at < 0 || conversion_samples < 1)
            return;
        fall = fall_at(sample_at);
        check(fall >= 0, $sformatf("sample at %0.4f ns is not on a falling CLKS edge", sample_at));
        if (fall < 0)
            return;
        check(fall > taken_at, $sformatf("sample at %0.4f ns before START was taken at %0.4f ns", fall, taken_at));
        if (check_rises) begin
            rises = rises_between(taken_at, fall);
            check(rises >= FEWEST_RISES && rises <= MOST_RISES,
                  $sformatf("sample after %0d rising CLKS edges, expected %0d to %0d", rises, FEWEST_RISES, MOST_RISES));
        end
        cycles = (done_at - fall) / CLKC_PERIOD;
        check(cycles >= FEWEST_CYCLES && cycles <= MOST_CYCLES,
              $sformatf("DONE %0.3f cycles after the sample, expected %0.0f to %0.0f", cycles, FEWEST_CYCLES, MOST_CYCLES));
        level = calibrate ? vcal : input_at(fall);
        check(code_matches(conversion_code, level),
              $sformatf("expected raw %0d, saw %0d", code_of(level), conversion_code));
        note($sformatf("expected raw %0d, saw %0d, sample %0.3f ns after START's edge, DONE %0.3f cycles after it",
                       code_of(level), conversion_code, fall - taken_at, cycles));
    endtask

    // Convert and check one case
    task automatic convert_case(string name, bit calibrate);
        begin_case(name);
        convert(calibrate);
        check_conversion(calibrate, 1'b1);
        end_case();
    endtask

    // Set the strobe and wait three periods of the old grid and of the new one
    task automatic set_strobe(real period, real high, real phase);
        real old_period;
        old_period = clks_period;
        clks_period = period;
        clks_high = high;
        clks_phase = phase;
        #(3 * old_period + 3 * period + 2 * CLKC_PERIOD);
    endtask

    // Give START with CLKS stopped and expect ERROR and DONE after the timeout
    task automatic check_timeout();
        int first_samples, first_pulses;
        first_samples = samples;
        first_pulses = gate_pulses;
        give_start(1'b0);
        wait_done(first_samples, first_pulses, WAIT_LIMIT);
        check(done_at > 0, "DONE did not rise");
        check(conversion_error, "ERROR did not rise with DONE");
        check(conversion_samples == 0, $sformatf("%0d samples taken without CLKS", conversion_samples));
        if (done_at > 0) begin
            check(done_at - taken_at > (TIMEOUT - 0.5) * CLKC_PERIOD && done_at - taken_at < (TIMEOUT + 1.5) * CLKC_PERIOD,
                  $sformatf("ERROR %0.1f cycles after START was taken, expected %0d", (done_at - taken_at) / CLKC_PERIOD, TIMEOUT));
            note($sformatf("expected ERROR and DONE %0d cycles after START, saw ERROR %b DONE after %0.1f cycles",
                           TIMEOUT, conversion_error, (done_at - taken_at) / CLKC_PERIOD));
        end
    endtask

    // Check that nothing happens while the channel is idle
    task automatic check_idle(string during, real span);
        int first_samples, first_done;
        first_samples = samples;
        first_done = done_rises;
        #(span);
        check(samples == first_samples, $sformatf("%0d samples taken %s", samples - first_samples, during));
        check(done_rises == first_done, $sformatf("DONE rose %0d times %s", done_rises - first_done, during));
    endtask

    // Check the reset values of the outputs
    task automatic check_reset_values();
        check(done === 1'b0 && error === 1'b0 && raw === 9'd0,
              $sformatf("outputs in reset: DONE %b ERROR %b RAW %0d, expected 0 0 0", done, error, raw));
    endtask

    // Reset with RST_N released at an offset from an edge of a clock
    task automatic release_near(string name, int which, real offset);
        begin_case(name);
        wait_host_slot();
        rst_n = 1'b0;
        #1.0;
        check_reset_values();
        #(3 * CLKC_PERIOD);
        case (which)
            0: @(posedge clks);
            1: @(negedge clks);
            default: @(posedge clkc);
        endcase
        // Release at the edge plus the offset, before the next edge for a negative one
        #(offset < 0 ? (which == 2 ? CLKC_PERIOD : clks_period) + offset : offset);
        rst_n = 1'b1;
        check_idle("after the release", 5 * CLKC_PERIOD);
        convert(1'b0);
        check_conversion(1'b0, 1'b1);
        end_case();
    endtask

    // Strobe phases of the sweep, in ns after a rising CLKC edge
    real phases [9] = '{0.0, 0.1, 2.5, 4.9, 5.0, 5.1, 7.0, 9.9, 9.95};

    initial begin
        real phase;
        int first_samples, first_pulses, first_done, lowest, highest;

        if (!$test$plusargs("gisamp_params"))
            $fatal(1, "sequencer_bench: no +gisamp_params=FILE");

        // Reset as the channel testbench does
        start = 1'b0;
        cal = 1'b0;
        rst_n = 1'bx;
        #0.5 rst_n = 1'b0;
        #19.9 rst_n = 1'b1;
        #60;

        // Sweep the strobe phase against CLKC on a sine not locked to CLKS
        // The phase is the delay of the sampling edge after a rising CLKC edge.
        vin_dc = 0.168;
        vin_amplitude = 0.12;
        vin_frequency = 13.7e6;
        vcal = 0.070;
        foreach (phases[i]) begin
            set_strobe(10.0, 5.0, phases[i]);
            convert_case($sformatf("strobe_phase_%0.2fns", phases[i]), 1'b0);
        end

        // Take the calibration path
        set_strobe(10.0, 5.0, 3.3);
        convert_case("calibration_low", 1'b1);
        vcal = 0.266;
        convert_case("calibration_high", 1'b1);

        // Run CLKS slower than CLKC
        set_strobe(37.0, 18.5, 3.3);
        convert_case("clks_37ns", 1'b0);
        set_strobe(230.0, 20.0, 7.7);
        convert_case("clks_230ns_20ns_high", 1'b0);
        set_strobe(1000.0, 500.0, 4.2);
        convert_case("clks_1us", 1'b0);

        // Give START right after DONE while the slow handshake still ends
        // The START is held and served once the capture flag has dropped.
        begin_case("start_right_after_done_clks_1us");
        first_samples = samples;
        first_pulses = gate_pulses;
        #(HOST_DELAY);
        give_start(1'b0);
        wait_done(first_samples, first_pulses, WAIT_LIMIT);
        check_conversion(1'b0, 1'b0);
        end_case();

        // Stop CLKS while the slow capture handshake still closes, then START
        // The capture flag drops two CLKS periods after the strobe, so the
        // START waits for CLKS and must still end in ERROR and DONE after the timeout.
        begin_case("clks_stopped_while_handshake_closes");
        clks_run = 1'b0;
        check($realtime - last_sample < 1.5 * clks_period, "the last sample is too old for an open handshake");
        check_timeout();
        clks_run = 1'b1;
        end_case();
        set_strobe(1000.0, 500.0, 4.2);
        convert_case("conversion_after_handshake_stop", 1'b0);

        // Stop CLKS low, then high: ERROR and DONE after 1024 cycles
        set_strobe(10.0, 5.0, 3.3);
        for (int level = 0; level < 2; level++) begin
            begin_case(level == 0 ? "clks_stopped_low" : "clks_stopped_high");
            clks_stop_high = level;
            clks_run = 1'b0;
            #(2 * CLKC_PERIOD);
            check(clks === level, "CLKS did not stop at its level");
            check_timeout();
            clks_run = 1'b1;
            clks_stop_high = 1'b0;
            check_idle("after CLKS restarted", 10 * CLKC_PERIOD);
            end_case();
            convert_case(level == 0 ? "conversion_after_stopped_low" : "conversion_after_stopped_high", 1'b0);
        end

        // Stop CLKS low while ARM stands, past the timeout
        begin_case("clks_stopped_while_armed");
        first_samples = samples;
        first_pulses = gate_pulses;
        give_start(1'b0);
        @(posedge channel.arm);
        @(negedge clks);
        clks_run = 1'b0;
        wait_done(first_samples, first_pulses, WAIT_LIMIT);
        check(done_at > 0 && conversion_error, "ERROR and DONE did not rise");
        check(conversion_samples == 0, $sformatf("%0d samples taken without CLKS", conversion_samples));
        note($sformatf("expected ERROR and DONE with no sample, saw DONE %b ERROR %b, %0d samples",
                       done_at > 0, conversion_error, conversion_samples));
        clks_run = 1'b1;
        #(10 * CLKC_PERIOD);
        end_case();
        convert_case("conversion_after_stopped_while_armed", 1'b0);

        // Toggle CAL while the strobe is armed, on both paths
        vin_frequency = 0.0;
        vin_amplitude = 0.0;
        vin_dc = 0.100;
        vcal = 0.250;
        for (int calibrate = 0; calibrate < 2; calibrate++) begin
            begin_case(calibrate ? "cal_toggled_while_armed_from_1" : "cal_toggled_while_armed_from_0");
            first_samples = samples;
            first_pulses = gate_pulses;
            give_start(calibrate);
            fork
                begin
                    forever #2.3 cal = !cal;
                end
                wait_done(first_samples, first_pulses, WAIT_LIMIT);
            join_any
            disable fork;
            check_conversion(calibrate, 1'b1);
            end_case();
        end
        cal = 1'b0;

        // Give START again while waiting for the strobe and while converting
        vin_dc = 0.168;
        vin_amplitude = 0.12;
        vin_frequency = 13.7e6;
        set_strobe(37.0, 18.5, 1.1);
        begin_case("start_while_busy");
        first_samples = samples;
        first_pulses = gate_pulses;
        first_done = done_rises;
        give_start(1'b0);
        fork
            begin
                // while waiting for the strobe
                #(2.5 * CLKC_PERIOD);
                cal = 1'b1;
                start = 1'b1;
                #(CLKC_PERIOD) start = 1'b0;
                cal = 1'b0;
                // while converting
                @(posedge channel.xfer);
                repeat (20) @(posedge clkc);
                #(HOST_DELAY) start = 1'b1;
                #(3 * CLKC_PERIOD) start = 1'b0;
            end
            wait_done(first_samples, first_pulses, WAIT_LIMIT);
        join
        check_conversion(1'b0, 1'b1);
        check_idle("after DONE", 200 * CLKC_PERIOD);
        check(done_rises - first_done == 1, $sformatf("DONE rose %0d times, expected 1", done_rises - first_done));
        end_case();

        // Reset while armed, in the strobe pulse and while converting
        set_strobe(10.0, 5.0, 3.3);
        for (int where = 0; where < 3; where++) begin
            begin_case(where == 0 ? "reset_while_armed" : (where == 1 ? "reset_in_strobe_pulse" : "reset_during_conversion"));
            first_done = done_rises;
            give_start(1'b0);
            case (where)
                0: begin
                    @(posedge channel.arm);
                    #1.3;
                end
                1: begin
                    @(posedge channel.arm);
                    @(posedge clks);
                    #2.1;
                end
                default: begin
                    @(posedge channel.xfer);
                    repeat (30) @(posedge clkc);
                    #3.7;
                end
            endcase
            rst_n = 1'b0;
            #0.1;
            check_reset_values();
            check(channel.arm === 1'b0, "ARM still high in reset");
            #(50.0 - 0.1);
            rst_n = 1'b1;
            check_idle("after the reset", 150 * CLKC_PERIOD);
            check(done_rises == first_done, "DONE rose for the reset conversion");
            note("outputs cleared at once and no DONE after the release");
            end_case();
            convert_case(where == 0 ? "conversion_after_reset_while_armed"
                         : (where == 1 ? "conversion_after_reset_in_pulse" : "conversion_after_reset_in_conversion"), 1'b0);
        end

        // Release reset close to each edge of CLKS and to a rising CLKC edge
        release_near("release_1ps_before_rising_clks", 0, -0.001);
        release_near("release_on_rising_clks", 0, 0.0);
        release_near("release_1ps_after_rising_clks", 0, 0.001);
        release_near("release_1ps_before_falling_clks", 1, -0.001);
        release_near("release_on_falling_clks", 1, 0.0);
        release_near("release_1ps_after_falling_clks", 1, 0.001);
        release_near("release_1ps_before_rising_clkc", 2, -0.001);
        release_near("release_on_rising_clkc", 2, 0.0);
        release_near("release_1ps_after_rising_clkc", 2, 0.001);

        // Step the strobe through a waveform locked to CLKS in equivalent time
        // VIN repeats with every CLKS period, so each code must be that of the
        // sine at its own strobe phase, whichever strobe pulse took it.
        vin_dc = 0.168;
        vin_amplitude = 0.12;
        vin_frequency = 100.0e6;
        lowest = 511;
        highest = 0;
        for (int point = 0; point < 32; point++) begin
            real level, expected_phase;
            phase = point * 10.0 / 32;
            set_strobe(10.0, 5.0, phase);
            begin_case($sformatf("locked_sine_strobe_at_%0.4fns", phase));
            convert(1'b0);
            level = vin_dc + vin_amplitude * $sin(2.0 * PI * phase / 10.0);
            lowest = code_of(level) < lowest ? code_of(level) : lowest;
            highest = code_of(level) > highest ? code_of(level) : highest;
            check(done_at > 0 && !conversion_error && conversion_samples == 1 && conversion_pulses == 1,
                  "no clean conversion with one strobe pulse");
            if (sample_at >= 0) begin
                check(rises_between(taken_at, sample_at) >= FEWEST_RISES && rises_between(taken_at, sample_at) <= MOST_RISES,
                      $sformatf("sample after %0d rising CLKS edges", rises_between(taken_at, sample_at)));
                expected_phase = sample_at - CLKC_PERIOD * $floor(sample_at / CLKC_PERIOD);
                check(expected_phase > phase - 1.0e-6 && expected_phase < phase + 1.0e-6
                      || phase == 0.0 && expected_phase > CLKC_PERIOD - 1.0e-6,
                      $sformatf("sampled at %0.4f ns into the period, strobe set at %0.4f ns", expected_phase, phase));
                check((done_at - sample_at) / CLKC_PERIOD >= FEWEST_CYCLES && (done_at - sample_at) / CLKC_PERIOD <= MOST_CYCLES,
                      "conversion time out of range");
            end
            check(code_matches(conversion_code, level), $sformatf("expected raw %0d, saw %0d", code_of(level), conversion_code));
            note($sformatf("expected raw %0d, saw %0d", code_of(level), conversion_code));
            end_case();
        end

        // Check that the locked sine spanned the range
        begin_case("locked_sine_span");
        check(highest - lowest > 300, $sformatf("the sine spanned raw %0d to %0d only", lowest, highest));
        note($sformatf("expected codes from %0d to %0d", lowest, highest));
        end_case();

        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #1.0e6;
        $fatal(1, "sequencer_bench: the bench did not finish");
    end

endmodule
