// SAR sequencer
`timescale 1ns / 1ps

module sar_sequencer #(
    parameter int unsigned BITS = 9,
    parameter int unsigned TIMEOUT = 1024
) (
    input  logic            clkc,
    input  logic            clks,
    input  logic            rst_n,
    input  logic            start,
    input  logic            cal,
    input  logic            comp,
    output logic            arm,
    output logic            cals,
    output logic            srst,
    output logic            xfer,
    output logic            dbit,
    output logic            den,
    output logic            drst,
    output logic            latch,
    output logic [BITS-1:0] raw,
    output logic            done,
    output logic            error
);

    // Reset synchronisers
    // RST_N clears every flop at once. Each domain leaves reset at the second
    // of its own rising edges after RST_N rises, so the release meets the
    // flops' recovery and removal times wherever RST_N rises.
    logic clkc_reset_meta, clkc_reset_n;
    logic clks_reset_meta, clks_reset_n;

    // Release reset into CLKC
    always_ff @(posedge clkc or negedge rst_n)
        if (!rst_n) begin
            clkc_reset_meta <= 1'b0;
            clkc_reset_n    <= 1'b0;
        end else begin
            clkc_reset_meta <= 1'b1;
            clkc_reset_n    <= clkc_reset_meta;
        end

    // Release reset into CLKS
    // The falling-edge capture flop shares this release, which comes just
    // after a rising CLKS edge and so half a period ahead of its clock.
    always_ff @(posedge clks or negedge rst_n)
        if (!rst_n) begin
            clks_reset_meta <= 1'b0;
            clks_reset_n    <= 1'b0;
        end else begin
            clks_reset_meta <= 1'b1;
            clks_reset_n    <= clks_reset_meta;
        end

    // Request and capture handshake
    // req is a CLKC-domain level. The CLKS side arms once per request and
    // answers with captured; req drops when captured arrives, and captured
    // drops when the CLKS side sees req low, so every level crosses once.
    logic req, cal_req;
    logic req_meta, req_sync;
    logic taken, captured;
    logic cap_meta, cap_sync;

    // Synchronise request into CLKS
    always_ff @(posedge clks or negedge clks_reset_n)
        if (!clks_reset_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
        end else begin
            req_meta <= req;
            req_sync <= req_meta;
        end

    // Arm one strobe pulse
    // ARM rises after a rising CLKS edge, the clock gate opens in the low
    // phase, and the next high phase reaches MS or MC. The rising edge that
    // starts that pulse clears ARM, so exactly one pulse passes.
    always_ff @(posedge clks or negedge clks_reset_n)
        if (!clks_reset_n) begin
            arm   <= 1'b0;
            cals  <= 1'b0;
            taken <= 1'b0;
        end else if (!req_sync) begin
            arm   <= 1'b0;
            taken <= 1'b0;
        end else if (arm) begin
            arm   <= 1'b0;
            taken <= 1'b1;
        end else if (!taken) begin
            arm  <= 1'b1;
            cals <= cal_req;
        end

    // Flag the capture at the sampling edge
    // Set on the falling edge that ends the pulse, so a slow CLKS can't let
    // the transfer start before the sample is taken.
    always_ff @(negedge clks or negedge clks_reset_n)
        if (!clks_reset_n)
            captured <= 1'b0;
        else
            captured <= taken & req_sync;

    // Synchronise capture into CLKC
    always_ff @(posedge clkc or negedge clkc_reset_n)
        if (!clkc_reset_n) begin
            cap_meta <= 1'b0;
            cap_sync <= 1'b0;
        end else begin
            cap_meta <= captured;
            cap_sync <= cap_meta;
        end

    // Conversion state
    typedef enum logic [1:0] {IDLE, WAIT, CONVERT} state_t;
    localparam int unsigned WAIT_WIDTH = $clog2(TIMEOUT + 1);
    localparam int unsigned TRIAL_WIDTH = $clog2(BITS + 2);
    localparam logic [WAIT_WIDTH-1:0] LAST_WAIT = WAIT_WIDTH'(TIMEOUT - 1);
    localparam logic [TRIAL_WIDTH-1:0] LAST_TRIAL = TRIAL_WIDTH'(BITS);
    state_t state;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [TRIAL_WIDTH-1:0] trial;     // 1 .. BITS, BITS+1 while the last decision is due
    logic [TRIAL_WIDTH-1:0] share;     // share cycles done in this trial
    logic [TRIAL_WIDTH-1:0] position;  // trial bit, BITS - trial
    logic [TRIAL_WIDTH-1:0] previous;  // bit of the previous trial, BITS - trial + 1
    logic settled;          // the idle cycle after the last share is done
    logic [BITS-1:0] code;  // decided bits, MSB first
    logic latched;          // a compare was latched at the previous edge
    logic decide;           // COMP of the previous trial is valid at this edge
    logic [BITS-1:0] word;  // trial word, trial bit included

    // Index the trial bits
    assign position = LAST_TRIAL - trial;
    assign previous = LAST_TRIAL + 1'b1 - trial;

    // Trial word of the current trial
    // Bits above the trial bit are decided, the trial bit is one and the
    // rest is zero. The bit decided last comes straight from COMP, because
    // the second share of a trial falls on the edge where COMP is sampled.
    always_comb begin
        word = '0;
        if (trial >= 1 && trial <= LAST_TRIAL) begin
            for (int i = 0; i < BITS; i++)
                if (i > int'(position)) word[i] = code[i];
            word[position] = 1'b1;
            if (decide && trial >= 2) word[previous] = comp;
        end
    end

    // Sequence a request
    always_ff @(posedge clkc or negedge clkc_reset_n)
        if (!clkc_reset_n) begin
            state      <= IDLE;
            req        <= 1'b0;
            cal_req    <= 1'b0;
            wait_count <= '0;
            trial      <= '0;
            share      <= '0;
            settled    <= 1'b0;
            code       <= '0;
            latched    <= 1'b0;
            decide     <= 1'b0;
            srst       <= 1'b1;
            xfer       <= 1'b0;
            dbit       <= 1'b0;
            den        <= 1'b0;
            drst       <= 1'b0;
            latch      <= 1'b0;
            raw        <= '0;
            done       <= 1'b0;
            error      <= 1'b0;
        end else begin
            xfer    <= 1'b0;
            den     <= 1'b0;
            drst    <= 1'b0;
            dbit    <= 1'b0;
            latch   <= 1'b0;
            latched <= 1'b0;

            // Take the decision latched two edges ago
            // The comparator latches in the P1 after LATCH and holds COMP,
            // so it is sampled one whole cycle later.
            decide <= latched;
            if (decide) code[previous] <= comp;

            case (state)
                // Request at once unless the last handshake is still ending
                IDLE: begin
                    srst <= 1'b1;
                    if (start) begin
                        req        <= !cap_sync;
                        cal_req    <= cal;
                        wait_count <= '0;
                        done       <= 1'b0;
                        error      <= 1'b0;
                        state      <= WAIT;
                    end
                end

                // Request once the last handshake has ended
                // The timeout counts from START, so a CLKS that stops while the
                // last capture flag is still up ends in ERROR too.
                WAIT: begin
                    wait_count <= wait_count + 1'b1;
                    if (!req && !cap_sync)
                        req <= 1'b1;
                    if (req && cap_sync) begin
                        // Transfer in this cycle's P2; CS was reset in its P1
                        req   <= 1'b0;
                        srst  <= 1'b0;
                        xfer  <= 1'b1;
                        trial <= 4'd1;
                        share <= '0;
                        code  <= '0;
                        state <= CONVERT;
                    end else if (wait_count == LAST_WAIT) begin
                        req   <= 1'b0;
                        error <= 1'b1;
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                CONVERT: begin
                    if (trial > LAST_TRIAL) begin
                        if (decide) begin
                            raw   <= {code[BITS-1:1], comp};
                            done  <= 1'b1;
                            srst  <= 1'b1;
                            trial <= '0;
                            state <= IDLE;
                        end
                    end else if (share < trial) begin
                        // One share of the trial word, trial bit first
                        den   <= 1'b1;
                        drst  <= (share == 0);
                        dbit  <= word[position + share];
                        share <= share + 1'b1;
                    end else if (!settled) begin
                        // Let the DAC follower settle for a whole cycle
                        // The last share ends only half a cycle before the
                        // next P1, too soon for 0.1 mV after a large step.
                        settled <= 1'b1;
                    end else begin
                        // Compare in the next P1
                        latch   <= 1'b1;
                        latched <= 1'b1;
                        share   <= '0;
                        settled <= 1'b0;
                        trial   <= trial + 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
