`timescale 1ps / 1ps

// A phase table that does nothing: every output held low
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
    assign miso = 1'b0;
    assign wi = '0;
    assign wq = '0;
endmodule
