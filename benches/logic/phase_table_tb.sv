`timescale 1ps / 1ps

// Self-checking bench of the phase table against a behavioural model of the frame format
module phase_table_tb;

    localparam longint HALF = 10_000;
    localparam longint QUARTER = HALF / 2;
    localparam longint SETTLE = 200;
    localparam int RANDOM_FRAMES = 2000;
    localparam int SHOWN = 20;

    // Inputs are driven from the first picosecond, not by initialisers: an initialiser makes no event,
    // and the frame reset (rst_n and not cs_n) is then low from the start without ever falling.
    logic       rst_n;
    logic       sclk;
    logic       cs_n;
    logic       mosi;
    logic [3:0] code;
    wire        miso;
    wire  [4:0] wi;
    wire  [4:0] wq;

    phase_table dut (
        .rst_n(rst_n), .sclk(sclk), .cs_n(cs_n), .mosi(mosi), .miso(miso),
        .code(code), .wi(wi), .wq(wq)
    );

    // Reference model
    // The model keeps the frame as a bit list indexed by frame bit and decides read, write and miso
    // from how many rising edges the frame has had.
    logic [9:0]  model_table [16];
    logic [15:0] model_bits;
    int          model_clocks;
    logic        model_miso;
    int          model_commits = 0;

    task automatic model_reset();
        for (int address = 0; address < 16; address++) model_table[address] = '0;
        model_bits = '0;
        model_clocks = 0;
        model_miso = 1'b0;
    endtask

    task automatic model_frame_start();
        model_bits = '0;
        model_clocks = 0;
        model_miso = 1'b0;
    endtask

    task automatic model_rise(input logic bit_in);
        if (rst_n && !cs_n && model_clocks < 16) begin
            model_bits[15 - model_clocks] = bit_in;
            model_clocks++;
            if (model_clocks == 16 && model_bits[15] == 1'b0) begin
                model_table[model_bits[14:11]] = model_bits[9:0];
                model_commits++;
            end
        end
    endtask

    // Mode 0: the master samples on rising edges, so each entry bit goes out on the falling edge before
    // its clock. Frame bit 9 is sampled on the 7th rising edge, bit 0 on the 16th.
    task automatic model_fall();
        if (rst_n && !cs_n && model_bits[15] && model_clocks >= 6 && model_clocks < 16)
            model_miso = model_table[model_bits[14:11]][15 - model_clocks];
        else
            model_miso = 1'b0;
    endtask

    // Comparison
    int failures = 0;
    int checks = 0;
    int miso_ones = 0;
    int word_changes = 0;
    bit checking = 1'b0;
    logic [9:0] last_entry = '0;

    task automatic mismatch(input string where, input string name, input logic [4:0] got, input logic [4:0] expected);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at %0t ps, %s: %s = %b, model %b (code %0d, frame clock %0d)",
                     $time, where, name, got, expected, code, model_clocks);
    endtask

    task automatic check(input string where);
        logic [9:0] entry;
        if (!checking) return;
        entry = model_table[code];
        checks++;
        if (model_miso === 1'b1) miso_ones++;
        if (entry !== last_entry) word_changes++;
        last_entry = entry;
        if (miso !== model_miso) mismatch(where, "miso", {4'b0, miso}, {4'b0, model_miso});
        if (wi !== entry[9:5]) mismatch(where, "wi", wi, entry[9:5]);
        if (wq !== entry[4:0]) mismatch(where, "wq", wq, entry[4:0]);
    endtask

    task automatic wait_until(input longint time_ps);
        if (time_ps > $time) #(time_ps - $time);
    endtask

    task automatic set_code(input logic [3:0] value, input string where);
        code = value;
        #SETTLE check(where);
    endtask

    task automatic sweep_codes();
        for (int value = 0; value < 16; value++) set_code(value[3:0], "code sweep");
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        model_reset();
        #SETTLE check("in reset");
        #SETTLE rst_n = 1'b1;
        #SETTLE check("after reset");
    endtask

    // Stimulus
    int seed = 20_260_417;
    int churn = 0;

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // One cs_n-low period of `clocks` sclk cycles: `word` MSB first, then `tail` MSB first.
    // cut_high raises cs_n while sclk is high in the last cycle. rst_n pulses low after rising edge
    // reset_after and stays low for reset_hold more cycles. code takes edge_code on rising edge code_edge.
    task automatic frame(
        input logic [15:0] word,
        input int clocks,
        input logic [31:0] tail,
        input bit cut_high,
        input int reset_after,
        input int reset_hold,
        input int code_edge,
        input logic [3:0] edge_code
    );
        longint start;
        longint low;
        longint high;
        logic [47:0] bits;

        bits = {word, tail};
        start = $time;
        cs_n = 1'b0;
        model_frame_start();
        mosi = bits[47];
        #SETTLE check("after cs_n falls");

        for (int index = 0; index < clocks; index++) begin
            low = start + 2 * HALF * index;
            high = low + HALF;

            wait_until(low + QUARTER);
            mosi = bits[47 - index];
            if (churn > 0 && pick(100) < churn) set_code(pick(16), "code change, sclk low");

            wait_until(high - SETTLE);
            check("before rising edge");
            wait_until(high);
            sclk = 1'b1;
            if (index + 1 == code_edge) code = edge_code;
            model_rise(mosi);
            #SETTLE check("after rising edge");

            if (index + 1 == reset_after) begin
                wait_until(high + QUARTER);
                rst_n = 1'b0;
                model_reset();
                #SETTLE check("rst_n asserted in frame");
            end
            if (reset_after > 0 && index + 1 == reset_after + reset_hold) begin
                wait_until(high + QUARTER + 2 * SETTLE);
                rst_n = 1'b1;
                #SETTLE check("rst_n released in frame");
            end
            if (cut_high && index + 1 == clocks) begin
                wait_until(high + QUARTER + 4 * SETTLE);
                cs_n = 1'b1;
                model_frame_start();
                #SETTLE check("cs_n raised, sclk high");
            end

            wait_until(high + HALF - SETTLE);
            check("before falling edge");
            wait_until(high + HALF);
            sclk = 1'b0;
            model_fall();
            #SETTLE check("after falling edge");
        end

        if (rst_n !== 1'b1) begin
            wait_until(start + 2 * HALF * clocks + QUARTER / 2);
            rst_n = 1'b1;
            #SETTLE check("rst_n released after the last clock");
        end
        if (!cut_high) begin
            wait_until(start + 2 * HALF * clocks + QUARTER);
            cs_n = 1'b1;
            model_frame_start();
            #SETTLE check("after cs_n rises");
        end
        mosi = 1'b0;
        wait_until($time + 2 * HALF);
    endtask

    function automatic logic [15:0] write_word(input int address, input int wi_word, input int wq_word);
        return {1'b0, address[3:0], 1'b0, wi_word[4:0], wq_word[4:0]};
    endfunction

    function automatic logic [15:0] read_word(input int address);
        return {1'b1, address[3:0], 11'b0};
    endfunction

    task automatic write(input int address, input int wi_word, input int wq_word, input int clocks);
        frame(write_word(address, wi_word, wq_word), clocks, 32'hffff_ffff, 1'b0, 0, 0, 0, 4'd0);
    endtask

    task automatic read(input int address, input int clocks);
        frame(read_word(address), clocks, 32'hffff_ffff, 1'b0, 0, 0, 0, 4'd0);
    endtask

    task automatic read_all();
        for (int address = 0; address < 16; address++) read(address, 16);
    endtask

    task automatic random_frame();
        logic [15:0] word;
        int clocks;
        int choice;
        int reset_after;
        int code_edge;

        word = pick(2) ? read_word(pick(16)) : write_word(pick(16), pick(32), pick(32));
        choice = pick(20);
        if (choice < 13) clocks = 16;
        else if (choice < 15) clocks = 15 + 2 * pick(2);
        else clocks = 1 + pick(48);
        reset_after = pick(100) < 2 ? 1 + pick(clocks) : 0;
        code_edge = pick(100) < 10 ? 16 : 1 + pick(clocks);
        frame(word, clocks, $random(seed), pick(100) < 5, reset_after, pick(3), code_edge,
              pick(2) ? word[14:11] : pick(16));
        wait_until($time + 2 * HALF * pick(3));
    endtask

    initial begin
        // reset from power-up, then every entry muted
        #1;
        {rst_n, sclk, cs_n, mosi, code} = {1'b1, 1'b0, 1'b1, 1'b0, 4'd0};
        #HALF;
        model_reset();
        checking = 1'b1;
        reset_pulse();
        sweep_codes();
        read_all();

        // one write per entry, each entry different, read back
        for (int address = 0; address < 16; address++) write(address, 2 * address + 1, 31 - address, 16);
        sweep_codes();
        read_all();
        write(4'b0001, 5'b10000, 5'b00001, 16);
        write(4'b1000, 5'b00001, 5'b10000, 16);
        write(4'b0110, 5'b11111, 5'b11111, 16);
        sweep_codes();
        read_all();

        // short and long frames: 15 clocks is dropped, extra clocks do nothing, even past a 5-bit count's wrap
        write(3, 5'b10101, 5'b01010, 15);
        write(4, 5'b11111, 5'b00000, 17);
        write(5, 5'b00000, 5'b11111, 32);
        frame(write_word(6, 9, 22), 32, {write_word(7, 31, 31), 16'h0}, 1'b0, 0, 0, 0, 4'd0);
        frame(write_word(7, 3, 5), 48, {read_word(7), write_word(8, 31, 31)}, 1'b0, 0, 0, 0, 4'd0);
        frame(read_word(7), 48, {read_word(7), read_word(7)}, 1'b0, 0, 0, 0, 4'd0);
        sweep_codes();
        for (int clocks = 15; clocks <= 17; clocks++) read(4, clocks);
        read(5, 32);
        read(6, 32);
        read(7, 15);

        // cs_n raised mid-frame, with sclk low and with sclk high
        for (int cut = 1; cut < 16; cut++) begin
            write(9, cut, 31 - cut, cut);
            frame(write_word(10, cut, cut), cut, 32'h0, 1'b1, 0, 0, 0, 4'd0);
            frame(write_word(11, cut, cut), 16, 32'h0, cut == 15, 0, 0, 0, 4'd0);
            read(cut, cut);
            frame(read_word(cut), cut, 32'h0, 1'b1, 0, 0, 0, 4'd0);
        end
        frame(write_word(12, 17, 3), 16, 32'h0, 1'b1, 0, 0, 0, 4'd0);
        sweep_codes();

        // the code changes on the commit edge, to and from the entry being written
        set_code(2, "directed code");
        frame(write_word(13, 21, 10), 16, 32'h0, 1'b0, 0, 0, 16, 4'd13);
        frame(write_word(13, 10, 21), 16, 32'h0, 1'b0, 0, 0, 16, 4'd2);
        frame(write_word(2, 6, 25), 16, 32'h0, 1'b0, 0, 0, 16, 4'd2);
        frame(write_word(14, 7, 24), 16, 32'h0, 1'b0, 0, 0, 15, 4'd14);
        frame(write_word(14, 8, 23), 16, 32'h0, 1'b0, 0, 0, 17, 4'd14);
        set_code(14, "directed code");
        frame(write_word(14, 30, 1), 17, 32'h0, 1'b0, 0, 0, 0, 4'd0);
        sweep_codes();
        read_all();

        // rst_n asserted mid-frame: in a write, in a read's data bits, held over clocks, and a frame
        // that carries on after the release with the counter cleared
        frame(write_word(1, 31, 31), 16, 32'h0, 1'b0, 8, 0, 0, 4'd0);
        sweep_codes();
        for (int address = 0; address < 16; address++) write(address, 31 - address, 2 * address, 16);
        frame(read_word(5), 16, 32'h0, 1'b0, 11, 2, 0, 4'd0);
        sweep_codes();
        for (int address = 0; address < 16; address++) write(address, address, address + 16, 16);
        frame(write_word(1, 1, 1), 16, 32'h0, 1'b0, 16, 0, 0, 4'd0);
        frame(write_word(2, 2, 2), 32, {write_word(8, 19, 12), 16'h0}, 1'b0, 16, 0, 0, 4'd0);
        sweep_codes();
        read_all();

        // random frames with the code moving, fixed seed
        churn = 10;
        for (int count = 0; count < RANDOM_FRAMES; count++) begin
            random_frame();
            if (count % 64 == 63) sweep_codes();
        end
        churn = 0;
        sweep_codes();
        read_all();

        $display("checks = %0d", checks);
        $display("miso_ones = %0d", miso_ones);
        $display("word_changes = %0d", word_changes);
        $display("commits = %0d", model_commits);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
