// MINTRA test-mode sequencer

`timescale 1ns/1ps

module mintra_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST_EN,
    input  logic       START,
    input  logic       DISC,
    input  logic [3:0] INJ_CYCLES,
    input  logic [3:0] BURST,
    input  logic       LOWRANGE_IN,
    input  logic       SEL_IN,
    output logic       STEER,
    output logic       RET,
    output logic       SRST,
    output logic       LOWRANGE,
    output logic       SEL,
    output logic       BUSY,
    output logic [7:0] HITS,
    output logic [4:0] RET_UNITS
);

    localparam int RESET_CYCLES  = 10;
    localparam int SETTLE_CYCLES = 140;
    localparam int WINDOW_CYCLES = 80;
    localparam int RETURN_CYCLES = 230;
    localparam int GAP_CYCLES    = 150;

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        SETTLE,
        INJECT,
        WINDOW,
        RETURN,
        GAP
    } state_t;

    // Assert reset at once and release it on the clock
    logic [1:0] reset_sync;
    logic       core_reset_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign core_reset_n = reset_sync[1];

    // Synchronise the asynchronous inputs
    logic [1:0] test_en_sync;
    logic [2:0] start_sync;
    logic [2:0] disc_sync;
    logic       enabled;
    logic       start_rise;
    logic       disc_high;
    logic       disc_rise;

    always_ff @(posedge CLK or negedge core_reset_n)
        if (!core_reset_n) begin
            test_en_sync <= '0;
            start_sync   <= '0;
            disc_sync    <= '0;
        end else begin
            test_en_sync <= {test_en_sync[0], TEST_EN};
            start_sync   <= {start_sync[1:0], START};
            disc_sync    <= {disc_sync[1:0], DISC};
        end

    assign enabled    = test_en_sync[1];
    assign start_rise = start_sync[1] & ~start_sync[2];
    assign disc_high  = disc_sync[1];
    assign disc_rise  = disc_sync[1] & ~disc_sync[2];

    // Sequence state and burst settings
    state_t     state, state_next;
    logic [7:0] timer, timer_next;
    logic [4:0] remaining, remaining_next;
    logic [4:0] inject_length, inject_length_next;
    logic       lowrange_next, sel_next, srst_next;
    logic [7:0] hits_next;
    logic [4:0] inject_setting, burst_setting;

    // Decode the settings, where zero means 16
    assign inject_setting = (INJ_CYCLES == 4'd0) ? 5'd16 : {1'b0, INJ_CYCLES};
    assign burst_setting  = (BURST == 4'd0) ? 5'd16 : {1'b0, BURST};

    always_comb begin
        state_next         = state;
        timer_next         = timer;
        remaining_next     = remaining;
        inject_length_next = inject_length;
        lowrange_next      = LOWRANGE;
        sel_next           = SEL;
        srst_next          = 1'b0;
        hits_next          = HITS;

        case (state)
            // Pass the settings through one flop only, because they are static while idle
            IDLE: begin
                lowrange_next = LOWRANGE_IN;
                sel_next      = SEL_IN;
                if (start_rise) begin
                    inject_length_next = inject_setting;
                    remaining_next     = burst_setting;
                    hits_next          = '0;
                    state_next         = CLEAR;
                    timer_next         = 8'(RESET_CYCLES - 1);
                    srst_next          = 1'b1;
                end
            end

            // Clear the stretcher, whose state before a burst is unknown
            CLEAR: begin
                srst_next = 1'b1;
                if (timer == 0) begin
                    state_next = SETTLE;
                    timer_next = 8'(SETTLE_CYCLES - 1);
                    srst_next  = disc_high;
                end else
                    timer_next = timer - 8'd1;
            end

            // Hold SRST until DISC is low, then let the stretcher track and the input settle.
            // START is taken only in test mode, so the first injection comes at least 15 us
            // after TEST_EN. A pulse in this wait may have armed the stretcher, so it clears
            // it again.
            SETTLE: begin
                srst_next = SRST & disc_high;
                if (SRST)
                    timer_next = 8'(SETTLE_CYCLES - 1);
                else if (disc_high) begin
                    state_next = CLEAR;
                    timer_next = 8'(RESET_CYCLES - 1);
                    srst_next  = 1'b1;
                end else if (timer != 0)
                    timer_next = timer - 8'd1;
                else begin
                    state_next = INJECT;
                    timer_next = {3'b000, inject_length - 5'd1};
                end
            end

            INJECT: begin
                if (timer == 0) begin
                    state_next = WINDOW;
                    timer_next = 8'(WINDOW_CYCLES - 1);
                end else
                    timer_next = timer - 8'd1;
            end

            WINDOW: begin
                if (disc_rise && HITS != 8'hff)
                    hits_next = HITS + 8'd1;
                if (timer == 0) begin
                    state_next = RETURN;
                    timer_next = 8'(RETURN_CYCLES - 1);
                    srst_next  = 1'b1;
                end else
                    timer_next = timer - 8'd1;
            end

            RETURN: begin
                srst_next = 1'b1;
                if (timer == 0) begin
                    state_next     = GAP;
                    timer_next     = 8'(GAP_CYCLES - 1);
                    remaining_next = remaining - 5'd1;
                    srst_next      = disc_high;
                end else
                    timer_next = timer - 8'd1;
            end

            // Keep SRST until DISC is low, and inject again only after its release
            GAP: begin
                srst_next = SRST & disc_high;
                if (timer != 0)
                    timer_next = timer - 8'd1;
                else if (!SRST) begin
                    if (remaining == 0)
                        state_next = IDLE;
                    else begin
                        state_next = INJECT;
                        timer_next = {3'b000, inject_length - 5'd1};
                    end
                end
            end

            default: state_next = IDLE;
        endcase

        // Return to idle while test mode is off
        if (!enabled) begin
            state_next     = IDLE;
            timer_next     = '0;
            remaining_next = '0;
            lowrange_next  = 1'b0;
            sel_next       = 1'b0;
            srst_next      = 1'b0;
            hits_next      = '0;
        end
    end

    // Register the state and the other outputs
    always_ff @(posedge CLK or negedge core_reset_n)
        if (!core_reset_n) begin
            state         <= IDLE;
            timer         <= '0;
            remaining     <= '0;
            inject_length <= '0;
            STEER         <= 1'b0;
            RET           <= 1'b0;
            SRST          <= 1'b0;
            LOWRANGE      <= 1'b0;
            SEL           <= 1'b0;
            BUSY          <= 1'b0;
            HITS          <= '0;
        end else begin
            state         <= state_next;
            timer         <= timer_next;
            remaining     <= remaining_next;
            inject_length <= inject_length_next;
            STEER         <= (state_next == INJECT);
            RET           <= (state_next == RETURN);
            SRST          <= srst_next;
            LOWRANGE      <= lowrange_next;
            SEL           <= sel_next;
            BUSY          <= (state_next != IDLE);
            HITS          <= hits_next;
        end

    // Set one return unit for each cycle of the window during a burst, so that a full-scale
    // charge returns within RET at every window. The low range puts an eighth of the charge on
    // the ramp, and two units return it. Every input here is a register that holds through a
    // burst, so the units get no flops of their own: the flow's hold repair at the fast corner
    // is close to its buffer limit.
    assign RET_UNITS = BUSY ? (LOWRANGE ? 5'd2 : inject_length) : 5'd0;

endmodule
