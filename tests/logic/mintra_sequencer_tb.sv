// Sequencer testbench with a channel stub

`timescale 1ns/1ps

module mintra_sequencer_tb;

    localparam real PERIOD = 100.0;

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

    int  failures = 0;
    int  held_releases = 0;
    real disc_fall_time = 0.0;
    real disc_rise_time = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    mintra_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en), .START(start), .DISC(disc),
        .INJ_CYCLES(inj_cycles), .BURST(burst),
        .LOWRANGE_IN(lowrange_in), .SEL_IN(sel_in),
        .STEER(steer), .RET(ret), .SRST(srst), .LOWRANGE(lowrange), .SEL(sel),
        .BUSY(busy), .HITS(hits)
    );

    channel_stub stub (.STEER(steer), .LOWRANGE(lowrange), .DISC(disc));

    always @(negedge disc) disc_fall_time = $realtime;
    always @(posedge disc) disc_rise_time = $realtime;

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

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && (^{steer, ret, srst, lowrange, sel, busy, hits}) === 1'bx)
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
            && lowrange === 1'b0 && sel === 1'b0 && hits === 8'd0;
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
                             input real charge_e, input int chatter, input int expected_hits);
        int injection_length, injections, cycles, gap, srst_release;
        real ret_fall_time, srst_fall_time;

        $display("burst %s: INJ_CYCLES %0d, BURST %0d, %0.0f e-, expect %0d hits",
                 name, injection_setting, burst_setting, charge_e, expected_hits);
        injection_length = (injection_setting == 0) ? 16 : injection_setting;
        injections = (burst_setting == 0) ? 16 : burst_setting;
        inj_cycles = injection_setting[3:0];
        burst = burst_setting[3:0];
        stub.charge_e = charge_e;
        stub.chatter = chatter;

        check(busy === 1'b0, {name, ": BUSY high before START"});
        pulse_start();
        wait_level(BUSY, 1'b1, 6, cycles);
        check(steer === 1'b1, {name, ": STEER does not start with BUSY"});
        check(hits === 8'd0, {name, ": HITS not cleared by START"});
        srst_release = 0;

        for (int index = 0; index < injections; index++) begin
            if (index > 0) begin
                wait_level(STEER, 1'b1, 600, gap);
                gap += srst_release;
                check(gap == ((srst_release + 1 > 150) ? srst_release + 1 : 150),
                      $sformatf("%s: injection %0d starts %0d cycles after RET, %0d after SRST",
                                name, index, gap, srst_release));
            end

            wait_level(STEER, 1'b0, 20, cycles);
            check(cycles == injection_length,
                  $sformatf("%s: STEER width %0d cycles, expected %0d", name, cycles, injection_length));

            wait_level(RET, 1'b1, 100, cycles);
            check(cycles == 80, $sformatf("%s: peak window %0d cycles, expected 80", name, cycles));
            check(srst === 1'b1, {name, ": SRST not asserted with RET"});

            wait_level(RET, 1'b0, 20, cycles);
            check(cycles == 10, $sformatf("%s: RET width %0d cycles, expected 10", name, cycles));
            ret_fall_time = $realtime - 1.0;

            // Check the SRST release against DISC
            srst_release = 0;
            if (srst === 1'b1) begin
                wait_level(SRST, 1'b0, 600, srst_release);
                held_releases++;
            end
            srst_fall_time = $realtime - 1.0;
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
        check(gap == ((srst_release + 1 > 150) ? srst_release + 1 : 150),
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
        #17.3;
        test_en = 1'b1;
        repeat (4) next_cycle();
        check(lowrange === 1'b1 && sel === 1'b1, "LOWRANGE or SEL does not follow its pin");
        lowrange_in = 1'b0;
        repeat (4) next_cycle();
        check(lowrange === 1'b0 && sel === 1'b1, "LOWRANGE does not follow its pin");
        sel_in = 1'b0;
        repeat (4) next_cycle();
        check(steer === 1'b0 && busy === 1'b0, "activity without START");

        // Run bursts through the stub
        run_burst("large", 2, 4, 27000.0, 0, 4);
        check(held_releases >= 4, "SRST was never held by a long DISC");
        run_burst("empty", 2, 3, 100.0, 0, 0);
        run_burst("medium", 5, 2, 6000.0, 0, 2);
        run_burst("double", 3, 2, 6000.0, 2, 4);

        $display("sequencer bench: LOWRANGE and SEL held through a burst");
        lowrange_in = 1'b1;
        sel_in = 1'b1;
        repeat (4) next_cycle();
        fork
            run_burst("lowrange quiet", 2, 2, 1200.0, 0, 0);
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
        run_burst("lowrange fires", 2, 2, 6000.0, 0, 2);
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

        $display("sequencer bench: RST_N during a burst");
        pulse_start();
        wait_level(RET, 1'b1, 200, cycles);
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
