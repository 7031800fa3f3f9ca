`timescale 1ps / 1ps

// Phase table of ramvsum4q: 64 entries of a sign bit and a DAC word for each of I and Q, loaded over a
// 24-bit SPI port (mode 0, MSB first) and selected by the 6-bit phase code. A frame carries read/write, a
// 6-bit address, five unused bits and the 12-bit entry {sign_i, wi, sign_q, wq}. A write commits on the
// 24th rising sclk edge, after which the bit counter holds until cs_n rises, and a read shifts the
// addressed entry out on miso during the last twelve bits of the frame.
//
// The sign bits are a combinational lookup of code like the words, so they can pulse the wrong way when the
// code steps between two entries of the same sign: the bits of a multi-bit step (31 to 32 flips six) arrive
// apart and the lookup passes through the entries in between. No gate structure removes such a pulse. It
// lasts at most the code skew at the pins plus 3.1 ns at ss_100C_1v60 (1.5 ns at tt_025C_1v80, 0.9 ns at
// ff_n40C_1v95, placed, wires estimated), and the sign-select must ride through it.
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

    localparam int FRAME_BITS = 24;
    localparam int FIRST_DATA_BIT = 12;

    logic [63:0][11:0] entries;
    logic [4:0]        count;
    logic [22:0]       shift;
    logic [11:0]       readout;
    logic              frame_rst_n;
    logic              commit;

    // Deasserting cs_n ends the frame, so a short frame never reaches its commit edge
    assign frame_rst_n = rst_n & ~cs_n;

    // Bit counter and shift register
    always_ff @(posedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            count <= '0;
            shift <= '0;
        end else if (count != FRAME_BITS) begin
            count <= count + 5'd1;
            shift <= {shift[21:0], mosi};
        end
    end

    // Table write on the last bit; frame bits 16 to 12 are ignored
    assign commit = (count == FRAME_BITS - 1) && !shift[22];

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            entries <= '0;
        end else if (commit) begin
            entries[shift[21:16]] <= {shift[10:0], mosi};
        end
    end

    // Read data, launched on falling edges
    // The address is complete after the 7th rising edge; the entry is loaded on the falling edge
    // after the 12th, ahead of the rising edge that samples frame bit 11, and zeros follow bit 0.
    always_ff @(negedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            readout <= '0;
        end else if (count == FIRST_DATA_BIT && shift[11]) begin
            readout <= entries[shift[10:5]];
        end else begin
            readout <= {readout[10:0], 1'b0};
        end
    end

    assign miso = readout[11];

    // Selected entry
    assign {sign_i, wi, sign_q, wq} = entries[code];

endmodule
