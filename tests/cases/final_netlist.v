module spals_testctl (done, loop_clk, ref_clk, rst_n, test_en, count);
 output done;
 input loop_clk;
 input ref_clk;
 input rst_n;
 input test_en;
 output [9:0] count;

 wire clear_n;
 wire \phase[1] ;

 // clear
 sg13g2_and2_1 _36_ (.A(rst_n),
    .B(test_en),
    .X(clear_n));
 sg13g2_dfrbpq_1 \phase[1]$_DFFE_PN0P_  (.RESET_B(clear_n),
    .D(ref_clk),
    .Q(\phase[1] ),
    .CLK(loop_clk));
 sg13g2_dfrbpq_1 \done$_DFFE_PN0P_  (.RESET_B(clear_n),
    .D(\phase[1] ),
    .Q(done),
    .CLK(ref_clk));
 sg13g2_inv_1 clkload0 (.A(loop_clk),
    .Y());
 sg13g2_buf_1 output5 (.A(\phase[1] ),
    .X(count[3]));
endmodule
