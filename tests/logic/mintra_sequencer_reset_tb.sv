// Sequencer reset test for unknown outputs

`timescale 1ns/1ps

module mintra_sequencer_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_en = 1'bx;
    logic       start = 1'bx;
    logic       disc = 1'bx;
    logic [3:0] inj_cycles = 4'bx;
    logic [3:0] burst = 4'bx;
    logic       lowrange_in = 1'bx;
    logic       sel_in = 1'bx;

    logic       steer, ret, srst, lowrange, sel, busy;
    logic [7:0] hits;
    logic [4:0] ret_units;
    logic [18:0] outputs;
    logic [18:0] unknown = '0;
    bit          clock_running = 1'b0;

    assign outputs = {steer, ret, srst, lowrange, sel, busy, hits, ret_units};

    always #50 if (clock_running) clk = ~clk;

    mintra_sequencer dut (
        .CLK(clk), .RST_N(rst_n), .TEST_EN(test_en), .START(start), .DISC(disc),
        .INJ_CYCLES(inj_cycles), .BURST(burst),
        .LOWRANGE_IN(lowrange_in), .SEL_IN(sel_in),
        .STEER(steer), .RET(ret), .SRST(srst), .LOWRANGE(lowrange), .SEL(sel),
        .BUSY(busy), .HITS(hits), .RET_UNITS(ret_units)
    );

    // Mark every output bit that is x or z
    task automatic sample(input string phase);
        for (int bit_index = 0; bit_index < 19; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("unknown output bit %0d (%b) %s at %0.1f ns",
                             18 - bit_index, outputs[bit_index], phase, $realtime);
                unknown[bit_index] = 1'b1;
            end
    endtask

    initial begin
        $display("reset test: RST_N asserted with no clock");
        #7.3;
        rst_n = 1'b0;
        #1;
        sample("in reset before the first clock");

        $display("reset test: clock running in reset, inputs unknown");
        clock_running = 1'b1;
        repeat (6) begin
            @(posedge clk);
            #1;
            sample("in reset with the clock running");
        end

        $display("reset test: release with inputs at rest");
        test_en = 1'b1;
        start = 1'b0;
        disc = 1'b0;
        inj_cycles = 4'd2;
        burst = 4'd1;
        lowrange_in = 1'b0;
        sel_in = 1'b0;
        #23.1;
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk);
            #1;
            sample("after reset release");
            @(negedge clk);
            sample("after reset release");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
