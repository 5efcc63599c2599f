// Self-checking bench of the test counter around a behavioural ring.

`timescale 1ns / 1ps

module spals_testctl_tb;

    localparam real RefPeriod = 100.0;
    localparam real Window    = 8 * RefPeriod;

    logic       ref_clk = 1'b0;
    logic       rst_n;                // unknown until the bench drives it
    logic       test_en;
    logic       ring    = 1'b0;
    logic       ring_running = 1'b0;
    real        ring_half = 1.3;
    logic [9:0] count;
    logic       done;
    int         failures = 0;
    int         unknown_outputs = 0;

    // loop_clk is gated by test_en, as in the transistor clock gate
    wire loop_clk = ring & test_en;

    spals_testctl dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .loop_clk(loop_clk),
        .count   (count),
        .done    (done)
    );

    always #(RefPeriod / 2) ref_clk = ~ref_clk;

    always begin
        wait (ring_running);
        #(ring_half) ring = ~ring;
        if (!ring_running) ring = 1'b0;
    end

    task automatic check(input string name, input logic condition);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t ns: count %0d done %b", name, $time, count, done);
        end
    endtask

    // reduction XOR in place of $isunknown, which Icarus 13 gets wrong on a
    // concatenation
    task automatic check_known(input string name);
        if ((^{count, done}) === 1'bx) begin
            unknown_outputs++;
            $display("FAIL unknown outputs %s at %0t: count %b done %b", name, $time, count, done);
        end
    endtask

    task automatic expect_count(input string name, input real half_period);
        real expected;
        expected = Window / (2.0 * half_period);
        wait (done === 1'b1);
        #1;
        check(name, $itor(count) >= expected - 1.0 && $itor(count) <= expected + 1.0);
        $display("%s: count %0d, expected %.2f", name, count, expected);
    endtask

    task automatic lower_enable(input string name);
        test_en = 1'b0;
        #1;
        check({name, " clears count"}, count === 10'd0);
        check({name, " clears done"}, done === 1'b0);
        #(3 * RefPeriod);
    endtask

    initial begin
        // RESET
        // drive the inputs from unknown, as at power-on, so the clear
        // has an edge that the flops see
        #1;
        rst_n = 1'b0;
        test_en = 1'b0;
        #1;
        check_known("in reset");
        #(2 * RefPeriod + 17);
        rst_n = 1'b1;
        #(RefPeriod);
        check_known("after reset");

        // FIRST COUNT
        ring_half = 1.3;
        ring_running = 1'b1;
        test_en = 1'b1;
        expect_count("first count", ring_half);
        lower_enable("first count");

        // REPEATED COUNT WITHOUT RST_N, FASTER RING
        ring_half = 0.8;
        test_en = 1'b1;
        expect_count("repeated count", ring_half);
        lower_enable("repeated count");

        // ABORTED COUNT INSIDE THE WINDOW
        ring_half = 1.0;
        test_en = 1'b1;
        #(5 * RefPeriod + 33);
        check("no done inside the window", done === 1'b0);
        lower_enable("aborted count");
        test_en = 1'b1;
        expect_count("count after abort", ring_half);
        lower_enable("count after abort");

        // DEAD LOOP
        ring_running = 1'b0;
        #(10);
        test_en = 1'b1;
        wait (done === 1'b1);
        #1;
        check("dead loop reads zero", count === 10'd0);
        $display("dead loop: count %0d", count);
        lower_enable("dead loop");

        // RESET DURING A COUNT
        ring_running = 1'b1;
        ring_half = 1.3;
        test_en = 1'b1;
        #(4 * RefPeriod);
        rst_n = 1'b0;
        #1;
        check("reset clears count", count === 10'd0 && done === 1'b0);
        rst_n = 1'b1;
        expect_count("count after reset", ring_half);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // a stuck bench must not pass
    initial begin
        #100000;
        $display("FAIL time-out");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
