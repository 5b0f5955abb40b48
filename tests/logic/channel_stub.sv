// Behavioural channel stub for the sequencer benches

`timescale 1ns/1ps

module channel_stub (
    input  logic STEER,
    input  logic LOWRANGE,
    output logic DISC
);

    real charge_e       = 0.0;
    real threshold_e    = 300.0;
    real delay_ns       = 2311.7;
    real base_width_ns  = 1500.0;
    real width_ns_per_e = 0.3;
    int  chatter        = 0;

    initial DISC = 1'b0;

    // Fire once for each injection above threshold
    always @(posedge STEER) begin
        real effective_e;
        effective_e = LOWRANGE ? charge_e / 8.0 : charge_e;
        if (effective_e > threshold_e)
            fork
                fire(effective_e);
            join_none
    end

    // Drive a pulse that no injection caused, as a hit or a tail during test mode
    task automatic stray(input real width_ns);
        DISC = 1'b1;
        #(width_ns);
        DISC = 1'b0;
    endtask

    // Drive one pulse that widens with charge, or a run of short pulses
    task automatic fire(input real effective_e);
        #(delay_ns);
        if (chatter == 0) begin
            DISC = 1'b1;
            #(base_width_ns + width_ns_per_e * effective_e);
            DISC = 1'b0;
        end else
            repeat (chatter) begin
                DISC = 1'b1;
                #173.3;
                DISC = 1'b0;
                #231.9;
            end
    endtask

endmodule
