// Reset test: count and done known after reset, clocks stopped and running.

`timescale 1ns / 1ps

module spals_testctl_reset_tb;

    localparam real RefPeriod = 100.0;
    localparam int  Outputs   = 11;

    // STOPPED CLOCKS
    logic       stopped_rst_n;
    logic       stopped_test_en;
    logic [9:0] stopped_count;
    logic       stopped_done;

    spals_testctl stopped (
        .ref_clk (1'b0),
        .rst_n   (stopped_rst_n),
        .test_en (stopped_test_en),
        .loop_clk(1'b0),
        .count   (stopped_count),
        .done    (stopped_done)
    );

    // RUNNING CLOCKS, CLEARED BY RST_N
    logic       ref_clk = 1'b0;
    logic       ring    = 1'b0;
    logic       running_rst_n;
    logic       running_test_en;
    logic [9:0] running_count;
    logic       running_done;

    spals_testctl running (
        .ref_clk (ref_clk),
        .rst_n   (running_rst_n),
        .test_en (running_test_en),
        .loop_clk(ring & running_test_en),
        .count   (running_count),
        .done    (running_done)
    );

    // RUNNING CLOCKS, CLEARED BY TEST_EN
    logic       enabled_rst_n;
    logic       enabled_test_en;
    logic [9:0] enabled_count;
    logic       enabled_done;

    spals_testctl enabled (
        .ref_clk (ref_clk),
        .rst_n   (enabled_rst_n),
        .test_en (enabled_test_en),
        .loop_clk(ring & enabled_test_en),
        .count   (enabled_count),
        .done    (enabled_done)
    );

    always #(RefPeriod / 2) ref_clk = ~ref_clk;
    always #1.3 ring = ~ring;

    // one flag per output and instance, raised by any unknown after reset
    logic [Outputs-1:0] stopped_unknown = '0;
    logic [Outputs-1:0] running_unknown = '0;
    logic [Outputs-1:0] enabled_unknown = '0;
    logic               watching = 1'b0;

    function automatic logic [Outputs-1:0] unknown_bits(input logic [Outputs-1:0] outputs);
        for (int bit_index = 0; bit_index < Outputs; bit_index++)
            unknown_bits[bit_index] = outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1;
    endfunction

    task automatic watch(input string name);
        logic [Outputs-1:0] stopped_now;
        logic [Outputs-1:0] running_now;
        logic [Outputs-1:0] enabled_now;
        stopped_now = unknown_bits({stopped_count, stopped_done});
        running_now = unknown_bits({running_count, running_done});
        enabled_now = unknown_bits({enabled_count, enabled_done});
        if (stopped_now != 0)
            $display("FAIL clocks stopped, %s at %0t: count %b done %b", name, $time, stopped_count, stopped_done);
        if (running_now != 0)
            $display("FAIL clocks running, %s at %0t: count %b done %b", name, $time, running_count, running_done);
        if (enabled_now != 0)
            $display("FAIL cleared by test_en, %s at %0t: count %b done %b", name, $time, enabled_count, enabled_done);
        stopped_unknown |= stopped_now;
        running_unknown |= running_now;
        enabled_unknown |= enabled_now;
    endtask

    always #0.5 if (watching) watch("after reset");

    initial begin
        // drive the inputs from unknown, as at power-on, so the clear has
        // an edge that the flops see
        #1;
        stopped_rst_n   = 1'b0;
        stopped_test_en = 1'b0;
        running_rst_n   = 1'b0;
        running_test_en = 1'b1;
        enabled_rst_n   = 1'b1;
        enabled_test_en = 1'b0;
        #1;
        watch("in reset");
        watching = 1'b1;

        // stopped: each clear alone, then none
        #20 stopped_test_en = 1'b1;
        #20 stopped_rst_n   = 1'b1;
        stopped_test_en = 1'b0;
        #20 stopped_test_en = 1'b1;

        // running: release after two REF_CLK cycles and count through DONE
        #(2 * RefPeriod) running_rst_n = 1'b1;
        enabled_test_en = 1'b1;
        #(15 * RefPeriod);
        watching = 1'b0;

        $display("stopped: count %0d done %b", stopped_count, stopped_done);
        $display("running: count %0d done %b", running_count, running_done);
        $display("cleared by test_en: count %0d done %b", enabled_count, enabled_done);
        $display("unknown_outputs = %0d",
                 $countones(stopped_unknown) + $countones(running_unknown) + $countones(enabled_unknown));
        $finish;
    end

endmodule
