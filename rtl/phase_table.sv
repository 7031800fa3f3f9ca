`timescale 1ps / 1ps

// Phase table of ramvsum: sixteen DAC word pairs, loaded over a 16-bit SPI port (mode 0, MSB first)
// and selected by the phase code. A frame carries read/write, a 4-bit address and the 10-bit entry
// {wi, wq}. A write commits on the 16th rising sclk edge, after which the bit counter holds until
// cs_n rises, and a read shifts the addressed entry out on miso during the last ten bits of the frame.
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

    localparam int FRAME_BITS = 16;
    localparam int FIRST_DATA_BIT = 6;

    logic [15:0][9:0] entries;
    logic [4:0]       count;
    logic [14:0]      shift;
    logic [9:0]       readout;
    logic             frame_rst_n;
    logic             commit;

    // Deasserting cs_n ends the frame, so a short frame never reaches its commit edge
    assign frame_rst_n = rst_n & ~cs_n;

    // Bit counter and shift register
    always_ff @(posedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            count <= '0;
            shift <= '0;
        end else if (count != FRAME_BITS) begin
            count <= count + 5'd1;
            shift <= {shift[13:0], mosi};
        end
    end

    // Table write on the last bit; bit 10 is ignored
    assign commit = (count == FRAME_BITS - 1) && !shift[14];

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            entries <= '0;
        end else if (commit) begin
            entries[shift[13:10]] <= {shift[8:0], mosi};
        end
    end

    // Read data, launched on falling edges
    // The address is complete after the 5th rising edge; the entry is loaded on the falling edge
    // after the 6th, ahead of the rising edge that samples frame bit 9, and zeros follow bit 0.
    always_ff @(negedge sclk or negedge frame_rst_n) begin
        if (!frame_rst_n) begin
            readout <= '0;
        end else if (count == FIRST_DATA_BIT && shift[5]) begin
            readout <= entries[shift[4:1]];
        end else begin
            readout <= {readout[8:0], 1'b0};
        end
    end

    assign miso = readout[9];

    // Selected entry
    assign {wi, wq} = entries[code];

endmodule
