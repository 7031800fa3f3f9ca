`timescale 1ps / 1ps

// A four-quadrant phase table whose entries are never reset (nor written), so its outputs stay unknown
module phase_table4q (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       mosi,
    output logic       miso,
    input  logic [5:0] code,
    output logic       sign_i,
    output logic [4:0] wi,
    output logic       sign_q,
    output logic [4:0] wq
);
    logic [11:0] entries [64];

    assign miso = 1'b0;
    assign {sign_i, wi, sign_q, wq} = entries[code];
endmodule
