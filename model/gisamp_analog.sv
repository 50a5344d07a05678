// Gisamp analog blocks, real-number model
`timescale 1ns / 1fs

module gisamp_analog (
    input  logic clkc,
    input  logic clks,
    input  logic arm,
    input  logic cals,
    input  logic srst,
    input  logic xfer,
    input  logic dbit,
    input  logic den,
    input  logic drst,
    input  logic latch,
    input  real  vin_dc,
    input  real  vin_amplitude,
    input  real  vin_frequency,
    input  real  vcal,
    input  real  vrefh,
    input  real  vrefl,
    output logic comp,
    output real  sampled_at
);

    localparam int MAX_POINTS = 32;
    localparam real PI = 3.14159265358979;

    // Parameters from the block runs
    int  head_points, delay_points;
    real head_level [MAX_POINTS];
    real head_signal [MAX_POINTS];
    real head_calibration [MAX_POINTS];
    real delay_level [MAX_POINTS];
    real delay [MAX_POINTS];
    real bandwidth [MAX_POINTS];
    real head_hold, head_read, droop_master, droop_slave;
    real dac_share, dac_high_offset, dac_low_offset, dac_reset_offset;
    real comparator_offset, comparator_noise, input_noise;
    int  seed;
    bit  noise_on;

    // State of the held nodes
    real master;            // input-referred level held on CM
    bit  master_calibration;
    real sample_time;       // ns
    real slave;             // CS after the last transfer, V
    real transfer_time;     // ns
    bit  slave_reset;
    real c1, c2;            // DAC capacitors, V
    bit  share_due;
    bit  pulse, pulse_calibration;

    // Read a name and check it
    function automatic void expect_name(int fd, string want);
        string name;
        if ($fscanf(fd, "%s", name) != 1 || name != want)
            $fatal(1, "gisamp_analog: expected %s in the parameter file, found '%s'", want, name);
    endfunction

    // Read one number of a named entry
    function automatic real read_number(int fd, string want);
        real value;
        if ($fscanf(fd, "%e", value) != 1)
            $fatal(1, "gisamp_analog: %s lacks a number", want);
        return value;
    endfunction

    // Read one named value
    function automatic real read_value(int fd, string want);
        expect_name(fd, want);
        return read_number(fd, want);
    endfunction

    // Read a table size
    function automatic int read_count(int fd, string want);
        real value;
        value = read_value(fd, want);
        if (value < 2 || value > MAX_POINTS || value != $floor(value))
            $fatal(1, "gisamp_analog: %s = %g is not a table size", want, value);
        return int'(value);
    endfunction

    // Load the parameter file
    initial begin
        string path, title;
        int fd, status;
        if (!$value$plusargs("gisamp_params=%s", path))
            $fatal(1, "gisamp_analog: no +gisamp_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "gisamp_analog: cannot open %s", path);
        status = $fgets(title, fd);
        if (status == 0 || title.substr(0, 0) != "#")
            $fatal(1, "gisamp_analog: %s does not begin with a title line", path);

        head_points = read_count(fd, "head_points");
        expect_name(fd, "head_level_v");
        for (int i = 0; i < head_points; i++)
            head_level[i] = read_number(fd, "head_level_v");
        expect_name(fd, "head_signal_v");
        for (int i = 0; i < head_points; i++)
            head_signal[i] = read_number(fd, "head_signal_v");
        expect_name(fd, "head_calibration_v");
        for (int i = 0; i < head_points; i++)
            head_calibration[i] = read_number(fd, "head_calibration_v");
        head_hold = read_value(fd, "head_hold_s") * 1e9;
        head_read = read_value(fd, "head_read_s") * 1e9;
        droop_master = read_value(fd, "droop_master_v_per_s") * 1e-9;
        droop_slave = read_value(fd, "droop_slave_v_per_s") * 1e-9;
        delay_points = read_count(fd, "delay_points");
        expect_name(fd, "delay_level_v");
        for (int i = 0; i < delay_points; i++)
            delay_level[i] = read_number(fd, "delay_level_v");
        expect_name(fd, "delay_s");
        for (int i = 0; i < delay_points; i++)
            delay[i] = read_number(fd, "delay_s");
        expect_name(fd, "bandwidth_hz");
        for (int i = 0; i < delay_points; i++)
            bandwidth[i] = read_number(fd, "bandwidth_hz");
        dac_share = read_value(fd, "dac_share");
        dac_high_offset = read_value(fd, "dac_high_offset_v");
        dac_low_offset = read_value(fd, "dac_low_offset_v");
        dac_reset_offset = read_value(fd, "dac_reset_offset_v");
        comparator_offset = read_value(fd, "comparator_offset_v");
        comparator_noise = read_value(fd, "comparator_noise_v");
        input_noise = read_value(fd, "input_noise_v");
        if ($fscanf(fd, "%s", title) == 1)
            $fatal(1, "gisamp_analog: %s has more after input_noise_v ('%s')", path, title);
        $fclose(fd);

        // Check the tables
        for (int i = 1; i < head_points; i++)
            if (head_level[i] <= head_level[i - 1])
                $fatal(1, "gisamp_analog: head_level_v does not ascend");
        for (int i = 1; i < delay_points; i++)
            if (delay_level[i] <= delay_level[i - 1])
                $fatal(1, "gisamp_analog: delay_level_v does not ascend");
        for (int i = 0; i < delay_points; i++)
            if (bandwidth[i] <= 0)
                $fatal(1, "gisamp_analog: bandwidth_hz must be positive");
        if (dac_share <= 0 || dac_share >= 1)
            $fatal(1, "gisamp_analog: dac_share = %g lies outside 0 .. 1", dac_share);
        if (comparator_noise < 0 || input_noise < 0)
            $fatal(1, "gisamp_analog: a noise is negative");

        // Seed the noise, or switch it off
        noise_on = !$test$plusargs("gisamp_quiet");
        if (!$value$plusargs("gisamp_seed=%d", seed))
            seed = 1;
    end

    // Interpolate a table, straight on past its ends
    typedef enum {SIGNAL, CALIBRATION, DELAY, BANDWIDTH} table_t;

    function automatic real table_x(table_t which, int i);
        return (which == SIGNAL || which == CALIBRATION) ? head_level[i] : delay_level[i];
    endfunction

    function automatic real table_y(table_t which, int i);
        case (which)
            SIGNAL:      return head_signal[i];
            CALIBRATION: return head_calibration[i];
            DELAY:       return delay[i];
            default:     return bandwidth[i];
        endcase
    endfunction

    function automatic real interpolate(table_t which, real x);
        int count, i;
        real x0, x1;
        count = (which == SIGNAL || which == CALIBRATION) ? head_points : delay_points;
        i = 0;
        while (i < count - 2 && x > table_x(which, i + 1))
            i++;
        x0 = table_x(which, i);
        x1 = table_x(which, i + 1);
        return table_y(which, i) + (table_y(which, i + 1) - table_y(which, i)) * (x - x0) / (x1 - x0);
    endfunction

    // Draw one normal deviate
    function automatic real normal(real sigma);
        int draw;
        if (!noise_on || sigma == 0)
            return 0.0;
        draw = $dist_normal(seed, 0, 1000000);
        return draw * 1.0e-6 * sigma;
    endfunction

    // Phase of VIN in cycles, less whole cycles
    function automatic real cycles(real seconds);
        real count;
        count = vin_frequency * seconds;
        return count - $floor(count);
    endfunction

    // Input that the sampler holds at time t (ns)
    // The switch tracks with a delay and a bandwidth that both depend on the
    // level it carries, so the level is found by iterating twice. The bandwidth
    // is a single pole with the sampling function's gain at the sine's frequency.
    function automatic real tracked_input(real t);
        real level, lag, gain;
        level = vin_dc + vin_amplitude * $sin(2.0 * PI * cycles(t * 1e-9));
        for (int pass = 0; pass < 2; pass++) begin
            lag = interpolate(DELAY, level);
            gain = 1.0 / $sqrt(1.0 + (vin_frequency / interpolate(BANDWIDTH, level)) ** 2);
            level = vin_dc + gain * vin_amplitude * $sin(2.0 * PI * cycles(t * 1e-9 - lag));
        end
        return level;
    endfunction

    // CS at time t (ns), drooping from its read in the head run
    function automatic real slave_at(real t);
        if (slave_reset)
            return 0.0;
        return slave + droop_slave * (t - transfer_time - head_read);
    endfunction

    // Open the clock gate for the next high phase of CLKS
    always @(posedge clks) begin
        pulse = arm;
        pulse_calibration = cals;
    end

    // Sample on the falling edge that ends the pulse
    always @(negedge clks)
        if (pulse) begin
            sample_time = $realtime;
            master_calibration = pulse_calibration;
            master = (pulse_calibration ? vcal : tracked_input(sample_time)) + normal(input_noise);
            sampled_at = sample_time * 1e-9;
            pulse = 1'b0;
        end

    // Reset CS, charge C1, reset C2 and latch the comparator in P1
    always @(posedge clkc) begin
        if (srst)
            slave_reset = 1'b1;
        if (drst)
            c2 = vrefl + dac_reset_offset;
        if (den) begin
            c1 = dbit ? vrefh + dac_high_offset : vrefl + dac_low_offset;
            share_due = 1'b1;
        end
        if (latch)
            comp <= #1 (slave_at($realtime) - c2 - comparator_offset + normal(comparator_noise) > 0.0);
    end

    // Transfer to CS and share C1 into C2 in P2
    // CM drifts between the sample and the transfer, and the head tables
    // already hold the drift of their own run's hold time.
    always @(negedge clkc) begin
        if (xfer) begin
            real level;
            if (!slave_reset)
                $warning("gisamp_analog: transfer at %t onto a CS that was not reset", $realtime);
            level = master + droop_master * ($realtime - sample_time - head_hold);
            slave = interpolate(master_calibration ? CALIBRATION : SIGNAL, level);
            transfer_time = $realtime;
            slave_reset = 1'b0;
        end
        if (share_due) begin
            c2 = (1.0 - dac_share) * c2 + dac_share * c1;
            share_due = 1'b0;
        end
    end

    initial begin
        comp = 1'b0;
        pulse = 1'b0;
        slave = 0.0;
        slave_reset = 1'b1;
        c1 = 0.0;
        c2 = 0.0;
        share_due = 1'b0;
        sampled_at = 0.0;
    end

endmodule
