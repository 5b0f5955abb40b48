// Sequencer testbench with a channel stub

`timescale 1ns/1ps

module mintra_sequencer_tb;

    localparam real PERIOD        = 100.0;
    localparam int  RESET_CYCLES  = 10;
    localparam int  SETTLE_CYCLES = 140;
    localparam real ENTRY_NS      = 15000.0;
    localparam int  WINDOW_CYCLES = 80;
    localparam int  RETURN_CYCLES = 230;
    localparam int  GAP_CYCLES    = 150;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       start = 1'b0;
    logic [3:0] inj_cycles = 4'd2;
    logic [3:0] burst = 4'd1;
    logic       lowrange_in = 1'b0;
    logic       sel_in = 1'b0;

    logic       disc;
    logic       steer, ret, srst, lowrange, sel, busy;
    logic [7:0] hits;
    logic [4:0] ret_units;

    int  failures = 0;
    int  held_releases = 0;
    int  srst_rises = 0;
    real disc_fall_time = 0.0;
    real disc_rise_time = 0.0;
    real test_en_rise_time = 0.0;
    real busy_rise_time = 0.0;
    real srst_fall_time = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    mintra_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en), .START(start), .DISC(disc),
        .INJ_CYCLES(inj_cycles), .BURST(burst),
        .LOWRANGE_IN(lowrange_in), .SEL_IN(sel_in),
        .STEER(steer), .RET(ret), .SRST(srst), .LOWRANGE(lowrange), .SEL(sel),
        .BUSY(busy), .HITS(hits), .RET_UNITS(ret_units)
    );

    channel_stub stub (.STEER(steer), .LOWRANGE(lowrange), .DISC(disc));

    always @(negedge disc) disc_fall_time = $realtime;
    always @(posedge disc) disc_rise_time = $realtime;
    always @(posedge test_en) test_en_rise_time = $realtime;
    always @(posedge busy) busy_rise_time = $realtime;
    always @(negedge srst) srst_fall_time = $realtime;
    always @(posedge srst) srst_rises++;

    // Report a failed check
    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic check(input bit condition, input string message);
        if (!condition)
            fail(message);
    endtask

    // Check the output rules at every change
    always @(steer or ret or srst or busy) begin
        #0;
        if (steer === 1'b1 && (ret !== 1'b0 || srst !== 1'b0))
            fail("STEER overlaps RET or SRST");
        if (ret === 1'b1 && srst !== 1'b1)
            fail("RET high without SRST");
        if ((steer === 1'b1 || ret === 1'b1) && busy !== 1'b1)
            fail("STEER or RET high while BUSY is low");
    end

    always @(negedge srst)
        if (rst_n === 1'b1 && disc !== 1'b0)
            fail("SRST released while DISC is high");

    // Check that a burst begins with a stretcher reset alone
    always @(posedge busy) begin
        #0;
        if (srst !== 1'b1 || steer !== 1'b0 || ret !== 1'b0)
            fail("burst does not begin with SRST alone");
    end

    // Check that no injection starts while DISC is high or early after test-mode entry
    always @(posedge steer) begin
        if (disc !== 1'b0)
            fail("STEER rises while DISC is high");
        if ($realtime - test_en_rise_time < ENTRY_NS)
            fail($sformatf("STEER rises %0.1f ns after TEST_EN", $realtime - test_en_rise_time));
    end

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && (^{steer, ret, srst, lowrange, sel, busy, hits, ret_units}) === 1'bx)
            fail("unknown output");
    end

    // Step one clock and sample just after the edge
    task automatic next_cycle();
        @(posedge clk);
        #1;
    endtask

    typedef enum {STEER, RET, SRST, BUSY} output_t;

    function automatic logic output_level(input output_t name);
        case (name)
            STEER:   return steer;
            RET:     return ret;
            SRST:    return srst;
            BUSY:    return busy;
            default: return 1'bx;
        endcase
    endfunction

    // Count cycles until an output reaches a level, up to a limit
    task automatic wait_level(input output_t name, input logic level, input int limit, output int cycles);
        cycles = 0;
        while (output_level(name) !== level && cycles <= limit) begin
            next_cycle();
            cycles++;
        end
        if (output_level(name) !== level)
            fail($sformatf("%s did not go to %b within %0d cycles", name.name(), level, limit));
    endtask

    function automatic bit outputs_idle();
        return steer === 1'b0 && ret === 1'b0 && srst === 1'b0 && busy === 1'b0
            && lowrange === 1'b0 && sel === 1'b0 && hits === 8'd0 && ret_units === 5'd0;
    endfunction

    // Fail once if a sequence output moves within a number of cycles
    task automatic expect_quiet(input int cycles, input bit all_outputs, input string message);
        bit quiet = 1'b1;
        repeat (cycles) begin
            next_cycle();
            if (all_outputs)
                quiet &= outputs_idle();
            else
                quiet &= steer === 1'b0 && ret === 1'b0 && srst === 1'b0 && busy === 1'b0;
        end
        check(quiet, message);
    endtask

    typedef enum {SETTLED, ENTRY, DISC_AT_START, DISC_IN_SETTLE} start_t;

    // Enter test mode off the clock grid and raise START in the next cycle
    task automatic enter_and_start();
        test_en = 1'b0;
        repeat (20) next_cycle();
        @(negedge clk);
        #11.9;
        test_en = 1'b1;
        @(negedge clk);
        #7.1;
        start = 1'b1;
        repeat (3) @(posedge clk);
        #41.3;
        start = 1'b0;
    endtask

    // Pulse START off the clock grid
    task automatic pulse_start();
        @(negedge clk);
        #13.7;
        start = 1'b1;
        repeat (3) @(posedge clk);
        #41.3;
        start = 1'b0;
    endtask

    // Run one burst and check every edge of it
    task automatic run_burst(input string name, input int injection_setting, input int burst_setting,
                             input real charge_e, input int chatter, input int expected_hits,
                             input start_t start_mode = SETTLED);
        int injection_length, injections, cycles, gap, srst_release, clears_before, units;
        real ret_fall_time, first_steer_time;
        bit  entry_bound;

        $display("burst %s: INJ_CYCLES %0d, BURST %0d, %0.0f e-, expect %0d hits, start %s",
                 name, injection_setting, burst_setting, charge_e, expected_hits, start_mode.name());
        injection_length = (injection_setting == 0) ? 16 : injection_setting;
        injections = (burst_setting == 0) ? 16 : burst_setting;
        units = (lowrange_in === 1'b1) ? 2 : injection_length;
        inj_cycles = injection_setting[3:0];
        burst = burst_setting[3:0];
        stub.charge_e = charge_e;
        stub.chatter = chatter;

        check(busy === 1'b0, {name, ": BUSY high before START"});
        clears_before = srst_rises;
        case (start_mode)
            ENTRY: enter_and_start();
            DISC_AT_START:
                fork
                    stub.stray(1817.3);
                    begin
                        #203.9;
                        pulse_start();
                    end
                join_any
            DISC_IN_SETTLE:
                fork
                    begin
                        @(negedge srst);
                        #731.6;
                        stub.stray(1217.9);
                    end
                    pulse_start();
                join_any
            default: pulse_start();
        endcase
        wait_level(BUSY, 1'b1, 6, cycles);
        check(hits === 8'd0, {name, ": HITS not cleared by START"});

        // Check the burst start: reset, DISC low, settling, and the wait after entry
        wait_level(STEER, 1'b1, 400, cycles);
        first_steer_time = $realtime - 1.0;
        check(srst_rises - clears_before == ((start_mode == DISC_IN_SETTLE) ? 2 : 1),
              $sformatf("%s: %0d stretcher resets before the first injection", name, srst_rises - clears_before));
        entry_bound = first_steer_time - test_en_rise_time < ENTRY_NS + 6.0 * PERIOD;
        if (start_mode == ENTRY)
            check(entry_bound, $sformatf("%s: first injection %0.1f ns after TEST_EN", name,
                                         first_steer_time - test_en_rise_time));
        check(first_steer_time - srst_fall_time > SETTLE_CYCLES * PERIOD - 1.0
              && (entry_bound || first_steer_time - srst_fall_time < SETTLE_CYCLES * PERIOD + 1.0),
              $sformatf("%s: first injection %0.1f ns after SRST fell", name, first_steer_time - srst_fall_time));
        if (start_mode == SETTLED)
            check(srst_fall_time - busy_rise_time > RESET_CYCLES * PERIOD - 1.0
                  && srst_fall_time - busy_rise_time < RESET_CYCLES * PERIOD + 1.0,
                  $sformatf("%s: first SRST %0.1f ns wide", name, srst_fall_time - busy_rise_time));
        if (start_mode == DISC_AT_START)
            check(srst_fall_time - disc_fall_time > 2.0 * PERIOD - 1.0
                  && srst_fall_time - disc_fall_time <= 3.0 * PERIOD + 1.0,
                  $sformatf("%s: first SRST released %0.1f ns after DISC fell", name,
                            srst_fall_time - disc_fall_time));
        srst_release = 0;

        for (int index = 0; index < injections; index++) begin
            if (index > 0) begin
                wait_level(STEER, 1'b1, 600, gap);
                gap += srst_release;
                check(gap == ((srst_release + 1 > GAP_CYCLES) ? srst_release + 1 : GAP_CYCLES),
                      $sformatf("%s: injection %0d starts %0d cycles after RET, %0d after SRST",
                                name, index, gap, srst_release));
            end

            wait_level(STEER, 1'b0, 20, cycles);
            check(cycles == injection_length,
                  $sformatf("%s: STEER width %0d cycles, expected %0d", name, cycles, injection_length));

            wait_level(RET, 1'b1, WINDOW_CYCLES + 20, cycles);
            check(cycles == WINDOW_CYCLES, $sformatf("%s: peak window %0d cycles, expected %0d", name, cycles,
                                                     WINDOW_CYCLES));
            check(srst === 1'b1, {name, ": SRST not asserted with RET"});
            check(ret_units === units[4:0], $sformatf("%s: %0d return units, expected %0d", name, ret_units, units));

            wait_level(RET, 1'b0, RETURN_CYCLES + 20, cycles);
            check(cycles == RETURN_CYCLES, $sformatf("%s: RET width %0d cycles, expected %0d", name, cycles,
                                                     RETURN_CYCLES));
            ret_fall_time = $realtime - 1.0;

            // Check the SRST release against DISC
            srst_release = 0;
            if (srst === 1'b1) begin
                wait_level(SRST, 1'b0, 600, srst_release);
                held_releases++;
            end
            if (srst_release > 0)
                check(srst_fall_time - disc_fall_time > 2.0 * PERIOD - 1.0
                      && srst_fall_time - disc_fall_time <= 3.0 * PERIOD + 1.0,
                      $sformatf("%s: SRST released %0.1f ns after DISC fell", name,
                                srst_fall_time - disc_fall_time));
            else
                check(disc === 1'b0 && (disc_rise_time < disc_fall_time || disc_rise_time == 0.0),
                      {name, ": SRST released with RET while DISC is high"});
        end

        wait_level(BUSY, 1'b0, 600, gap);
        gap += srst_release;
        check(gap == ((srst_release + 1 > GAP_CYCLES) ? srst_release + 1 : GAP_CYCLES),
              $sformatf("%s: BUSY falls %0d cycles after the last RET", name, gap));
        check(hits === expected_hits[7:0],
              $sformatf("%s: HITS %0d, expected %0d", name, hits, expected_hits));

        // Check that nothing follows without START
        expect_quiet(300, 1'b0, {name, ": activity after the burst"});
        check(hits === expected_hits[7:0], {name, ": HITS not held after the burst"});
    endtask

    initial begin
        int cycles;
        bit settings_held;

        $display("sequencer bench: reset");
        repeat (3) @(posedge clk);
        #27.1;
        check(outputs_idle(), "outputs not idle in reset");
        rst_n = 1'b1;
        repeat (10) next_cycle();
        check(outputs_idle(), "outputs not idle after reset with TEST_EN low");

        $display("sequencer bench: TEST_EN low ignores START");
        lowrange_in = 1'b1;
        sel_in = 1'b1;
        pulse_start();
        expect_quiet(300, 1'b1, "activity with TEST_EN low");

        $display("sequencer bench: settings follow the pins when idle");
        inj_cycles = 4'd7;
        #17.3;
        test_en = 1'b1;
        repeat (4) next_cycle();
        check(lowrange === 1'b1 && sel === 1'b1, "LOWRANGE or SEL does not follow its pin");
        check(ret_units === 5'd0, "return units set while idle");
        lowrange_in = 1'b0;
        repeat (4) next_cycle();
        check(lowrange === 1'b0 && sel === 1'b1, "LOWRANGE does not follow its pin");
        inj_cycles = 4'd2;
        sel_in = 1'b0;
        repeat (4) next_cycle();
        check(steer === 1'b0 && busy === 1'b0, "activity without START");

        // Run bursts through the stub
        // Hold DISC past the end of the return, as a pile-up tail would
        stub.base_width_ns = 27000.0;
        run_burst("large", 2, 4, 27000.0, 0, 4);
        check(held_releases >= 4, "SRST was never held by a long DISC");
        stub.base_width_ns = 1500.0;
        run_burst("empty", 2, 3, 100.0, 0, 0);
        run_burst("medium", 5, 2, 6000.0, 0, 2);
        run_burst("double", 3, 2, 6000.0, 2, 4);

        $display("sequencer bench: LOWRANGE and SEL held through a burst");
        lowrange_in = 1'b1;
        sel_in = 1'b1;
        repeat (4) next_cycle();
        fork
            run_burst("lowrange quiet", 3, 2, 1200.0, 0, 0);
            begin
                repeat (20) next_cycle();
                settings_held = 1'b1;
                lowrange_in = 1'b0;
                sel_in = 1'b0;
                while (busy === 1'b1 && settings_held) begin
                    settings_held = lowrange === 1'b1 && sel === 1'b1;
                    next_cycle();
                end
                check(settings_held, "LOWRANGE or SEL changed during a burst");
            end
        join
        lowrange_in = 1'b1;
        sel_in = 1'b1;
        repeat (4) next_cycle();
        run_burst("lowrange fires", 6, 2, 6000.0, 0, 2);
        lowrange_in = 1'b0;
        sel_in = 1'b0;

        $display("sequencer bench: late DISC outside the window");
        stub.delay_ns = 8450.0;
        run_burst("late", 2, 2, 6000.0, 0, 0);
        stub.delay_ns = 2311.7;

        $display("sequencer bench: START while busy");
        fork
            run_burst("restart ignored", 2, 3, 27000.0, 0, 3);
            begin
                repeat (300) next_cycle();
                pulse_start();
                repeat (120) next_cycle();
                pulse_start();
            end
        join

        $display("sequencer bench: longest settings and saturation");
        run_burst("long steer", 0, 1, 27000.0, 0, 1);
        stub.delay_ns = 411.3;
        run_burst("saturate", 1, 0, 6000.0, 19, 255);
        stub.delay_ns = 2311.7;

        $display("sequencer bench: TEST_EN low during a burst");
        inj_cycles = 4'd2;
        burst = 4'd4;
        stub.charge_e = 27000.0;
        stub.chatter = 0;
        pulse_start();
        repeat (500) next_cycle();
        check(busy === 1'b1, "burst not running before TEST_EN falls");
        #23.9;
        test_en = 1'b0;
        wait_level(BUSY, 1'b0, 4, cycles);
        check(outputs_idle(), "outputs not idle three cycles after TEST_EN fell");
        expect_quiet(3000, 1'b1, "activity after TEST_EN fell");
        test_en = 1'b1;
        repeat (400) next_cycle();
        check(steer === 1'b0 && busy === 1'b0, "burst resumed without START");

        $display("sequencer bench: burst start after test-mode entry and with DISC high");
        run_burst("entry", 2, 2, 27000.0, 0, 2, ENTRY);
        run_burst("entry quiet", 2, 1, 100.0, 0, 0, ENTRY);
        run_burst("DISC at START", 2, 2, 6000.0, 0, 2, DISC_AT_START);
        run_burst("DISC in the settling wait", 2, 1, 6000.0, 0, 1, DISC_IN_SETTLE);

        $display("sequencer bench: RST_N during a burst");
        pulse_start();
        wait_level(RET, 1'b1, 400, cycles);
        check(cycles > WINDOW_CYCLES, "no RET in the first injection after START");
        #37.4;
        rst_n = 1'b0;
        #1;
        check(outputs_idle(), "outputs not idle 1 ns after RST_N fell");
        repeat (20) @(posedge clk);
        check(outputs_idle(), "outputs not idle while RST_N is low");
        #41.2;
        rst_n = 1'b1;
        expect_quiet(400, 1'b0, "activity after reset without START");
        run_burst("after reset", 2, 2, 27000.0, 0, 2);

        $display("failures = %0d", failures);
        $finish;
    end

    // Guard against a hang
    initial begin
        #20ms;
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
