// Loop-back test counter: loop_clk cycles over eight ref_clk cycles.

`timescale 1ns / 1ps

module spals_testctl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       loop_clk,
    output logic [9:0] count,
    output logic       done
);

    localparam logic [3:0] WindowOpen  = 4'd1;
    localparam logic [3:0] WindowClose = 4'd9;
    localparam logic [3:0] Finish      = 4'd10;

    // loop_clk stops while test_en is low, so every flop is cleared
    // asynchronously by test_en as well as by rst_n
    logic clear_n;
    assign clear_n = rst_n & test_en;

    // ENABLE SYNCHRONISER
    logic enable;

    spals_synchroniser enable_synchroniser (
        .clock       (ref_clk),
        .clear_n     (clear_n),
        .data        (1'b1),
        .synchronised(enable)
    );

    // SEQUENCER
    // phase 0 lets the ring settle, 1 to 8 hold the window open,
    // 9 waits one cycle and 10 raises done
    logic [3:0] phase;
    logic       window;

    always_ff @(posedge ref_clk or negedge clear_n) begin
        if (!clear_n) begin
            phase  <= 4'd0;
            window <= 1'b0;
            done   <= 1'b0;
        end else if (enable) begin
            if (phase != Finish)
                phase <= phase + 4'd1;
            window <= phase >= WindowOpen && phase < WindowClose;
            done   <= phase == Finish;
        end
    end

    // WINDOW SYNCHRONISER
    logic counting;

    spals_synchroniser window_synchroniser (
        .clock       (loop_clk),
        .clear_n     (clear_n),
        .data        (window),
        .synchronised(counting)
    );

    // LOOP COUNTER
    // The high section takes a registered carry, so it lags the low
    // section by one loop_clk cycle. It settles on the first loop_clk
    // edge after counting falls, long before done rises.
    logic [3:0] count_low;
    logic [5:0] count_high;
    logic       carry;

    always_ff @(posedge loop_clk or negedge clear_n) begin
        if (!clear_n) begin
            count_low  <= 4'd0;
            count_high <= 6'd0;
            carry      <= 1'b0;
        end else begin
            if (counting)
                count_low <= count_low + 4'd1;
            carry <= counting && count_low == 4'hf;
            if (carry)
                count_high <= count_high + 6'd1;
        end
    end

    assign count = {count_high, count_low};

endmodule
