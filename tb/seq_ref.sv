// seq_ref: reference model of akela_seq's behaviour, written apart from the RTL (no synchroniser,
// no counter, no clock gate): count the bench clock's rising edges since pwr_on rose, and end the
// fast window at edge fast_cycles + 3 (two edges for en to pass the synchroniser, then
// fast_cycles + 1 more). Everything is forgotten while pwr_on is low.
`timescale 1ns/1ps
module seq_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] fast_cycles,
    output logic       pwr_on,
    output logic       fast,
    output logic       ready
);
    int edges;  // clock rising edges seen while pwr_on was high (saturates)

    assign pwr_on = en & rst_n;

    always @(posedge clk or negedge pwr_on)
        if (!pwr_on)          edges <= 0;
        else if (edges < 100) edges <= edges + 1;

    assign ready = pwr_on && (edges >= int'(fast_cycles) + 3);
    assign fast  = pwr_on && !ready;
endmodule
