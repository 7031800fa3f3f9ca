`timescale 1ps / 1ps

// A phase table whose entries are never reset (nor written), so wi and wq stay unknown
module phase_table (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       cs_n,
    input  logic       mosi,
    output logic       miso,
    input  logic [3:0] code,
    output logic [4:0] wi,
    output logic [4:0] wq
);
    logic [9:0] entries [16];

    assign miso = 1'b0;
    assign {wi, wq} = entries[code];
endmodule
