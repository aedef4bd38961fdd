`timescale 1ns/1ps
// =============================================================================
// biquad_sar.sv  Successive-approximation f0 calibration controller
// =============================================================================

module biquad_sar (
    input  logic       clk_ref,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cal,
    output logic       done
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] WAIT = 2'd1;
    localparam logic [1:0] TEST = 2'd2;
    localparam logic [1:0] HOLD = 2'd3;

    // cal, which lets nodes a and b go, rises at the fifth edge after the
    // reset is released, 3.49 us after en, once the start-up transient of
    // the bias and vag has passed (start-up row, at most 3 us at the five
    // corners); a filter let go during that transient takes its kick.
    // Three edges then pass before bit 5, so that done still comes at the
    // 58th edge after en.
    localparam logic [2:0] IDLE_LAST = 3'd4;
    localparam logic [2:0] WAIT_LAST = 3'd2;
    localparam logic [5:0] MID_CODE  = 6'b100000;

    logic       sync_first;
    logic       run_n;
    // Left as plain bits, so that Yosys writes no escaped state names.
    (* fsm_encoding = "none" *)
    logic [1:0] state;
    logic [2:0] count;
    logic [5:0] trial;
    logic [1:0] history;
    logic       cmp_low;
    logic       clear_bit;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    always_ff @(posedge clk_ref or negedge en) begin
        if (!en) begin
            sync_first <= 1'b0;
            run_n      <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            run_n      <= sync_first;
        end
    end

    // -------------------------------------------------------------------------
    // Comparator capture
    // -------------------------------------------------------------------------
    // The latch decides at each rising edge and holds cmp until the next one,
    // so cmp is taken on the falling edge, 250 ns clear of both transitions.
    // At rising edge k of a bit period cmp_low therefore holds the decision
    // made at rising edge k-1, which is the sample of cycle k.
    always_ff @(negedge clk_ref or negedge run_n) begin
        if (!run_n)
            cmp_low <= 1'b0;
        else
            cmp_low <= cmp;
    end

    // Majority of cycles 6, 7 and 8. cmp = 1 means f0 above the clock, so the
    // trial bit is cleared.
    assign clear_bit = (history[1] & history[0]) | (history[1] & cmp_low)
                     | (history[0] & cmp_low);

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    // Bit period edges are counted from the edge that sets the trial bit
    // (count 0 after it). Edges 6 and 7 store the samples of cycles 6 and 7,
    // and edge 8 decides with the sample of cycle 8 still in cmp_low.
    always_ff @(posedge clk_ref or negedge run_n) begin
        if (!run_n) begin
            state   <= IDLE;
            count   <= 3'd0;
            trial   <= MID_CODE;
            code    <= MID_CODE;
            history <= 2'b00;
            cal     <= 1'b0;
            done    <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (count == IDLE_LAST) begin
                        state <= WAIT;
                        cal   <= 1'b1;
                        count <= 3'd0;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                WAIT: begin
                    if (count == WAIT_LAST) begin
                        state <= TEST;
                        count <= 3'd0;
                    end else begin
                        count <= count + 3'd1;
                    end
                end

                TEST: begin
                    count <= count + 3'd1;
                    if (count == 3'd5 || count == 3'd6)
                        history <= {history[0], cmp_low};
                    if (count == 3'd7) begin
                        if (trial[0]) begin
                            code  <= clear_bit ? (code & ~trial) : code;
                            state <= HOLD;
                            cal   <= 1'b0;
                            done  <= 1'b1;
                        end else begin
                            code  <= (clear_bit ? (code & ~trial) : code) | (trial >> 1);
                            trial <= trial >> 1;
                        end
                    end
                end

                default: begin
                    state <= HOLD;
                end
            endcase
        end
    end

endmodule
