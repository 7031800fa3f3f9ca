`timescale 1ps / 1ps

// Unknown output bits of the four-quadrant phase table after reset, at power-up and in the middle of a read
module phase_table4q_reset_tb;

    localparam longint HALF = 10_000;
    localparam longint SETTLE = 200;

    logic       rst_n;
    logic       sclk;
    logic       cs_n;
    logic       mosi;
    logic [5:0] code;
    wire        miso;
    wire        sign_i;
    wire  [4:0] wi;
    wire        sign_q;
    wire  [4:0] wq;

    phase_table4q dut (
        .rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .mosi(mosi), .miso(miso), .code(code),
        .sign_i(sign_i), .wi(wi), .sign_q(sign_q), .wq(wq)
    );

    int unknown_bits = 0;
    int checked_bits = 0;

    // Bit by bit: Icarus's $isunknown on a concatenation reports known vectors as unknown
    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic count_miso(input string when);
        checked_bits++;
        if (unknown(miso)) begin
            unknown_bits++;
            $display("%s: miso = %b at %0t ps", when, miso, $time);
        end
    endtask

    // miso, then sign_i, wi, sign_q and wq for every code
    task automatic count_outputs(input string when);
        int found;
        found = 0;
        count_miso(when);
        for (int value = 0; value < 64; value++) begin
            code = value[5:0];
            #SETTLE;
            checked_bits += 2;
            if (unknown(sign_i)) found++;
            if (unknown(sign_q)) found++;
            for (int bit_index = 0; bit_index < 5; bit_index++) begin
                checked_bits += 2;
                if (unknown(wi[bit_index])) found++;
                if (unknown(wq[bit_index])) found++;
            end
        end
        if (found > 0) $display("%s: %0d unknown bits of sign_i, wi, sign_q and wq over the 64 codes", when, found);
        unknown_bits += found;
    endtask

    task automatic clock(input logic bit_in);
        mosi = bit_in;
        #HALF sclk = 1'b1;
        #HALF sclk = 1'b0;
    endtask

    task automatic send(input logic [23:0] word);
        cs_n = 1'b0;
        for (int index = 23; index >= 0; index--) clock(word[index]);
        #HALF cs_n = 1'b1;
        #HALF;
    endtask

    initial begin
        // power-up with the port idle
        #1;
        {sclk, cs_n, mosi, code} = {1'b0, 1'b1, 1'b0, 6'd0};
        rst_n = 1'b0;
        #HALF count_outputs("rst_n held low at power-up");
        rst_n = 1'b1;
        #HALF count_outputs("after the power-up reset");

        // every entry loaded with ones, then rst_n pulsed while a read of entry 1 drives miso high
        for (int address = 0; address < 64; address++) send({1'b0, address[5:0], 5'b0, 12'hfff});
        cs_n = 1'b0;
        for (int index = 23; index >= 6; index--) clock(index == 23 || index == 17);
        #(HALF / 2) rst_n = 1'b0;
        #SETTLE count_outputs("rst_n asserted in a read frame");
        rst_n = 1'b1;
        #SETTLE count_miso("rst_n released, cs_n low");
        for (int index = 0; index < 6; index++) begin
            clock(1'b1);
            #SETTLE count_miso("clocked on after the reset");
        end
        #HALF cs_n = 1'b1;
        #SETTLE count_outputs("after the read frame");

        $display("reset_checked_bits = %0d", checked_bits);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
