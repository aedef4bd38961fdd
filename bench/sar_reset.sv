`timescale 1ns/1ps
// =============================================================================
// sar_reset.sv  Reset test of the calibration controller
// =============================================================================
// Counts output bits that are x or z at each check, from power-up with en
// unknown, through reset, a run and en dropped during calibration.

module sar_reset;

    localparam real PERIOD_NS = 500.0;

    logic       clk_ref = 1'b0;
    logic       en      = 1'bx;
    logic       cmp     = 1'b0;
    logic [5:0] code;
    logic       cal;
    logic       done;

    int unknown  = 0;
    int wrong    = 0;
    int checks   = 0;

    biquad_sar dut (
        .clk_ref (clk_ref),
        .en      (en),
        .cmp     (cmp),
        .code    (code),
        .cal     (cal),
        .done    (done)
    );

    always #(PERIOD_NS / 2.0) clk_ref = ~clk_ref;

    // Comparator stand-in, changes just after each rising edge
    int seed = 7;
    always @(posedge clk_ref) #10 cmp <= $random(seed);

    task automatic check(input logic in_reset);
        logic [7:0] outputs;
        outputs = {code, cal, done};
        checks++;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown++;
        end
        if (in_reset && (cal !== 1'b0 || done !== 1'b0))
            wrong++;
    endtask

    initial begin
        // en unknown at power-up, then low: reset at once, before any edge
        #10 en = 1'b0;
        #1 check(1'b1);
        repeat (4) @(negedge clk_ref) check(1'b1);

        // Released: every cycle of a whole calibration and beyond
        en = 1'b1;
        repeat (70) @(negedge clk_ref) check(1'b0);
        if (done !== 1'b1)
            wrong++;

        // en dropped in the middle of a second calibration
        en = 1'b0;
        #1 check(1'b1);
        @(negedge clk_ref) en = 1'b1;
        repeat (20) @(negedge clk_ref) check(1'b0);
        #3 en = 1'b0;
        #1 check(1'b1);
        repeat (3) @(negedge clk_ref) check(1'b1);

        $display("checks = %0d", checks);
        $display("reset_errors = %0d", wrong);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
