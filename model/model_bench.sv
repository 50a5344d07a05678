// Gisamp model testbench
`timescale 1ns / 1fs

module model_bench;

    localparam real PERIOD = 10.0;
    localparam real HOST_DELAY = 0.4;

    // Read a time in s, or a level in V, of the transistor channel run
    function automatic real channel_value(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_bench: no +%s from the transistor channel run", name);
        return value;
    endfunction

    // Edges and levels of the channel testbench, at their 50% points
    real clkc_rise = channel_value("clkc_rise_s") * 1.0e9;
    real clks_rise = channel_value("clks_rise_s") * 1.0e9;
    real reset_release = channel_value("reset_release_s") * 1.0e9;
    real start_first = channel_value("start_first_s") * 1.0e9;
    real start_second = channel_value("start_second_s") * 1.0e9;
    real start_third = channel_value("start_third_s") * 1.0e9;
    real cal_low = channel_value("vcal_low_v");
    real cal_high = channel_value("vcal_high_v");
    real vin_sampled = channel_value("vin_sampled_v");

    logic clkc = 1'b0, clks = 1'b0, rst_n = 1'b0, start = 1'b0, cal = 1'b0;
    real vin_dc = 0.0, vin_amplitude = 0.0, vin_frequency = 0.0, vcal = 0.0;
    real vrefh = 0.17, vrefl = 0.0;
    logic [8:0] raw;
    logic done, error;
    real sampled_at;
    real strobe_phase = 0.0;
    int out;

    gisamp_model channel (
        .clkc, .clks, .rst_n, .start, .cal,
        .vin_dc, .vin_amplitude, .vin_frequency, .vcal, .vrefh, .vrefl,
        .raw, .done, .error, .sampled_at
    );

    // Run CLKC at 100 MHz
    initial begin
        #(clkc_rise);
        forever begin
            clkc = 1'b1;
            #(PERIOD / 2) clkc = 1'b0;
            #(PERIOD / 2);
        end
    end

    // Run CLKS at 100 MHz, shifted by strobe_phase
    // A new phase stretches one low time, so it must change only between conversions.
    initial begin
        real next_rise, applied;
        next_rise = clks_rise;
        applied = 0.0;
        forever begin
            #(next_rise - $realtime) clks = 1'b1;
            #(PERIOD / 2) clks = 1'b0;
            next_rise = next_rise + PERIOD + strobe_phase - applied;
            applied = strobe_phase;
        end
    end

    // Release reset as the channel testbench does
    initial #(reset_release) rst_n = 1'b1;

    // Convert once, START given 0.4 ns after a rising CLKC edge
    task automatic convert(input bit calibrate, output int code);
        real begun;
        @(posedge clkc);
        #(HOST_DELAY);
        cal = calibrate;
        start = 1'b1;
        #(PERIOD) start = 1'b0;
        begun = $realtime;
        fork
            @(posedge done);
            #(2000 * PERIOD) $fatal(1, "model_bench: no DONE within 2000 cycles of START at %0.3f ns", begun);
        join_any
        disable fork;
        if (error)
            $fatal(1, "model_bench: ERROR after START at %0.3f ns", begun);
        code = raw;
    endtask

    // Convert both calibration levels at the first START time, a row each
    task automatic calibrate();
        int code;
        wait_until(start_first - PERIOD);
        vcal = cal_low;
        convert(1'b1, code);
        $fdisplay(out, "%.6f %0d", cal_low, code);
        vcal = cal_high;
        convert(1'b1, code);
        $fdisplay(out, "%.6f %0d", cal_high, code);
    endtask

    // Wait until one period before a START time, whose CLKC edge then starts the conversion
    task automatic wait_until(real time_ns);
        #(time_ns - $realtime);
    endtask

    initial begin
        string mode, path;
        int code, points, record_cycles;
        real first, last, step, dc, amplitude, frequency;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_bench: no +mode=channel|sweep|sine|track");
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_bench: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0)
            $fatal(1, "model_bench: cannot write %s", path);

        // Convert the channel testbench's three inputs at its START times
        if (mode == "channel") begin
            $fdisplay(out, "# conversion raw sampled_at_s");
            vin_dc = vin_sampled;
            vcal = cal_low;
            wait_until(start_first - PERIOD);
            convert(1'b1, code);
            $fdisplay(out, "cal_low %0d %.6e", code, sampled_at);
            vcal = cal_high;
            wait_until(start_second - PERIOD);
            convert(1'b1, code);
            $fdisplay(out, "cal_high %0d %.6e", code, sampled_at);
            wait_until(start_third - PERIOD);
            convert(1'b0, code);
            $fdisplay(out, "signal %0d %.6e", code, sampled_at);
        end

        // Calibrate, then convert DC levels from first to last
        else if (mode == "sweep") begin
            if (!$value$plusargs("first=%f", first) || !$value$plusargs("last=%f", last)
                    || !$value$plusargs("points=%d", points) || points < 2)
                $fatal(1, "model_bench: sweep needs +first=V +last=V +points=N");
            $fdisplay(out, "# level_v raw");
            calibrate();
            step = (last - first) / (points - 1);
            for (int i = 0; i < points; i++) begin
                vin_dc = first + i * step;
                convert(1'b0, code);
                $fdisplay(out, "%.6f %0d", vin_dc, code);
            end
        end

        // Calibrate, then take a coherent record of a sine
        // Conversion n strobes at n * cycles / points of the sine's period,
        // so the record holds exactly `cycles` periods.
        else if (mode == "sine") begin
            if (!$value$plusargs("dc=%f", dc) || !$value$plusargs("amplitude=%f", amplitude)
                    || !$value$plusargs("frequency=%f", frequency) || !$value$plusargs("points=%d", points)
                    || !$value$plusargs("cycles=%d", record_cycles) || points < 2 || frequency <= 0)
                $fatal(1, "model_bench: sine needs +dc=V +amplitude=V +frequency=HZ +points=N +cycles=M");
            $fdisplay(out, "# calibration and record: level_v or phase, raw");
            calibrate();
            vin_dc = dc;
            vin_amplitude = amplitude;
            vin_frequency = frequency;
            for (int n = 0; n < points; n++) begin
                strobe_phase = ((longint'(n) * record_cycles) % points) * 1.0e9 / (frequency * points);
                convert(1'b0, code);
                $fdisplay(out, "%.9f %0d", strobe_phase, code);
            end
        end

        // Give the input that the sampler tracks at each listed CLKS fall
        // The instants come in seconds, one a line, from a transistor run of the same sine.
        else if (mode == "track") begin
            int instants;
            real instant;
            if (!$value$plusargs("instants=%s", path) || !$value$plusargs("dc=%f", dc)
                    || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency))
                $fatal(1, "model_bench: track needs +instants=FILE +dc=V +amplitude=V +frequency=HZ");
            instants = $fopen(path, "r");
            if (instants == 0)
                $fatal(1, "model_bench: cannot read %s", path);
            vin_dc = dc;
            vin_amplitude = amplitude;
            vin_frequency = frequency;
            #1;
            $fdisplay(out, "# instant_s tracked_v");
            points = 0;
            while ($fscanf(instants, "%e", instant) == 1) begin
                $fdisplay(out, "%.6e %.9f", instant, channel.analog.tracked_input(instant * 1.0e9));
                points++;
            end
            if (!$feof(instants) || points == 0)
                $fatal(1, "model_bench: %s holds an unreadable line or no instants", path);
            $fclose(instants);
        end

        else
            $fatal(1, "model_bench: unknown mode %s", mode);

        $fclose(out);
        $finish;
    end

endmodule
