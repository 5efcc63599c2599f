// Two-flop synchroniser with an asynchronous clear.

`timescale 1ns / 1ps

module spals_synchroniser (
    input  logic clock,
    input  logic clear_n,
    input  logic data,
    output logic synchronised
);

    logic first_stage;

    always_ff @(posedge clock or negedge clear_n) begin
        if (!clear_n) begin
            first_stage  <= 1'b0;
            synchronised <= 1'b0;
        end else begin
            first_stage  <= data;
            synchronised <= first_stage;
        end
    end

endmodule
