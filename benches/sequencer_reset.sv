// Sequencer reset test
// Prints one line for each phase and then unknown_outputs, the number of
// output bits seen unknown (x or z) after reset was asserted, summed over the
// phases. Each output counts once per phase.
`timescale 1ns / 1ps

module sequencer_reset;

    localparam real PERIOD = 10.0;
    localparam int OUTPUTS = 19;

    logic clkc, clks, rst_n, start, cal, comp;
    logic arm, cals, srst, xfer, dbit, den, drst, latch, done, error;
    logic [8:0] raw;
    logic [OUTPUTS-1:0] outputs;

    sar_sequencer dut (
        .clkc, .clks, .rst_n, .start, .cal, .comp,
        .arm, .cals, .srst, .xfer, .dbit, .den, .drst, .latch,
        .raw, .done, .error
    );

    // Gather the outputs, first name at the top bit
    assign outputs = {arm, cals, srst, xfer, dbit, den, drst, latch, raw, done, error};
    string names [OUTPUTS] = '{"arm", "cals", "srst", "xfer", "dbit", "den", "drst", "latch",
                               "raw[8]", "raw[7]", "raw[6]", "raw[5]", "raw[4]", "raw[3]",
                               "raw[2]", "raw[1]", "raw[0]", "done", "error"};

    // Run the clocks when asked
    // CLKS rises 3.3 ns after CLKC, as in the channel testbench.
    bit run_clkc = 1'b0, run_clks = 1'b0;
    initial begin
        clkc = 1'b0;
        forever begin
            #(PERIOD / 2);
            clkc = run_clkc ? !clkc : 1'b0;
        end
    end
    initial begin
        clks = 1'b0;
        #3.3;
        forever begin
            clks = run_clks ? !clks : clks;
            #(PERIOD / 2);
        end
    end

    // Sample the outputs every 0.25 ns while a phase is checked
    // Each bit is copied and compared with 0 and 1, because Icarus 13 gives
    // $isunknown of a bit-select at a computed index as always true.
    bit checking = 1'b0;
    logic [OUTPUTS-1:0] seen_unknown = '0;
    int samples = 0;
    always #0.25
        if (checking) begin
            logic value;
            samples++;
            for (int i = 0; i < OUTPUTS; i++) begin
                value = outputs[i];
                if (value !== 1'b0 && value !== 1'b1)
                    seen_unknown[i] = 1'b1;
            end
        end

    // Close a phase and report it
    int unknown_outputs = 0;
    int phases = 0;
    task automatic close_phase(string phase);
        string list;
        int count;
        checking = 1'b0;
        count = $countones(seen_unknown);
        list = "";
        for (int i = OUTPUTS - 1; i >= 0; i--)
            if (seen_unknown[i])
                list = {list, " ", names[OUTPUTS - 1 - i]};
        if (samples == 0)
            $fatal(1, "sequencer_reset: phase %s took no samples", phase);
        if (count == 0)
            $display("%-34s pass  expected no unknown output, saw none in %0d samples", phase, samples);
        else
            $display("%-34s FAIL  expected no unknown output, saw %0d:%s", phase, count, list);
        unknown_outputs += count;
        phases++;
        seen_unknown = '0;
        samples = 0;
        checking = 1'b1;
    endtask

    // Drive COMP with a known pseudo-random decision after each CLKC edge
    bit drive_comp = 1'b0;
    int unsigned comp_state = 32'h1234_5678;
    always @(posedge clkc)
        if (drive_comp) begin
            comp_state = comp_state * 1664525 + 1013904223;
            comp <= #1 comp_state[31];
        end

    // Pulse START for one CLKC cycle
    task automatic pulse_start();
        @(negedge clkc);
        start = 1'b1;
        @(negedge clkc);
        start = 1'b0;
    endtask

    initial begin
        // Power up with unknown inputs
        // START is low, as the host holds it, while CAL and COMP may be anything.
        rst_n = 1'bx;
        start = 1'b0;
        cal = 1'bx;
        comp = 1'bx;

        // Assert reset with both clocks stopped
        #5 rst_n = 1'b0;
        #0.5 checking = 1'b1;
        #50 close_phase("reset_with_clocks_stopped");

        // Hold reset with both clocks running
        run_clkc = 1'b1;
        run_clks = 1'b1;
        #200 close_phase("reset_held_with_clocks_running");

        // Release reset between edges and stay idle
        #3.4 rst_n = 1'b1;
        #2000 close_phase("idle_after_release");

        // Release reset on a rising CLKS edge
        rst_n = 1'b0;
        @(posedge clks);
        rst_n = 1'b1;
        #500 close_phase("release_on_rising_clks");

        // Release reset on a falling CLKS edge
        rst_n = 1'b0;
        @(negedge clks);
        rst_n = 1'b1;
        #500 close_phase("release_on_falling_clks");

        // Release reset on a rising CLKC edge
        rst_n = 1'b0;
        @(posedge clkc);
        rst_n = 1'b1;
        #500 close_phase("release_on_rising_clkc");

        // Reset a conversion in its trials
        cal = 1'b0;
        drive_comp = 1'b1;
        pulse_start();
        repeat (40) @(posedge clkc);
        #2.7 rst_n = 1'b0;
        #100 close_phase("reset_during_conversion");

        // Release it with COMP and CAL unknown again
        drive_comp = 1'b0;
        #1.5 comp = 1'bx;
        cal = 1'bx;
        rst_n = 1'b1;
        #1000 close_phase("idle_after_conversion_reset");

        // Reset and release with CLKS stopped high
        @(posedge clks);
        run_clks = 1'b0;
        #20 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #500 close_phase("reset_with_clks_stopped_high");

        // Restart CLKS and stay idle
        run_clks = 1'b1;
        #500 close_phase("idle_after_clks_restart");
        checking = 1'b0;

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #20000;
        $fatal(1, "sequencer_reset: the test did not finish");
    end

endmodule
