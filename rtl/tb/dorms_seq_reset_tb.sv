// ==========================================================================
// dorms_seq_reset_tb.sv  unknown sequencer outputs after reset
// ==========================================================================
`timescale 1ns / 1ps

module dorms_seq_reset_tb;

    localparam real PERIOD_NS    = 100.0;
    localparam int  INSTANCES    = 6;
    localparam int  OUTPUTS      = 9;
    localparam int  RUN_CYCLES   = 8;
    localparam int  HOLD_CYCLES  = 4;
    localparam int  CHECK_CYCLES = 16;

    logic tclk = 1'b0;

    initial forever #(PERIOD_NS / 2) tclk = ~tclk;

    // ======================================================================
    // Instances and their inputs
    // ======================================================================
    // cmp_x to cmp_toggle hold TEST_EN low from power-up. run_first starts
    // with TEST_EN high and CMP unknown, so every register runs from an
    // unknown state before the reset. enable_x starts with TEST_EN unknown.

    logic [INSTANCES-1:0]         test_en;
    logic [INSTANCES-1:0]         cmp;
    wire  [INSTANCES*OUTPUTS-1:0] outputs;

    for (genvar index = 0; index < INSTANCES; index++) begin : instance_
        dorms_seq dut (
            .clk     (tclk),
            .test_en (test_en[index]),
            .cmp     (cmp[index]),
            .sel     (outputs[index*OUTPUTS+6 +: 3]),
            .chop    (outputs[index*OUTPUTS+5]),
            .ten     (outputs[index*OUTPUTS+4]),
            .pass    (outputs[index*OUTPUTS+1 +: 3]),
            .done    (outputs[index*OUTPUTS])
        );
    end

    function automatic string instance_name(input int index);
        case (index)
            0:       return "cmp_x";
            1:       return "cmp_low";
            2:       return "cmp_high";
            3:       return "cmp_toggle";
            4:       return "run_first";
            default: return "enable_x";
        endcase
    endfunction

    `include "dorms_seq_outputs.svh"

    initial begin
        test_en = {1'bx, 1'b1, 4'b0000};
        cmp     = {1'bx, 1'bx, 1'b0, 1'b1, 1'b0, 1'bx};
        repeat (RUN_CYCLES) @(negedge tclk);
        test_en = '0;
    end

    always @(posedge tclk) cmp[3] <= #2 ~cmp[3];

    // ======================================================================
    // Check
    // ======================================================================
    // Every output bit is checked at each cycle of the check window, and a bit
    // counts once if it is unknown at any of them.

    int                           unknown_outputs = 0;
    logic [INSTANCES*OUTPUTS-1:0] unknown = '0;

    initial begin
        repeat (RUN_CYCLES + HOLD_CYCLES) @(negedge tclk);
        repeat (CHECK_CYCLES) begin
            #(PERIOD_NS / 4);
            for (int index = 0; index < INSTANCES; index++)
                for (int position = 0; position < OUTPUTS; position++)
                    if (outputs[index*OUTPUTS+position] === 1'bx || outputs[index*OUTPUTS+position] === 1'bz)
                        unknown[index*OUTPUTS+position] = 1'b1;
            @(negedge tclk);
        end

        for (int index = 0; index < INSTANCES; index++)
            for (int position = OUTPUTS - 1; position >= 0; position--)
                if (unknown[index*OUTPUTS+position]) begin
                    unknown_outputs++;
                    $display("UNKNOWN %s: %s after reset", instance_name(index), bit_name(position));
                end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
