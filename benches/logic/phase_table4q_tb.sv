`timescale 1ps / 1ps

// Self-checking bench of the four-quadrant phase table against a behavioural model of the frame format
module phase_table4q_tb;

    localparam longint HALF = 10_000;
    localparam longint QUARTER = HALF / 2;
    localparam longint SETTLE = 200;
    localparam int FRAME = 24;
    localparam int LONGEST = 72;
    localparam int RANDOM_FRAMES = 2000;
    localparam int SHOWN = 20;

    // Inputs are driven from the first picosecond, not by initialisers: an initialiser makes no event,
    // and the frame reset (rst_n and not cs_n) is then low from the start without ever falling.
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

    // Reference model
    // The model keeps the frame as a bit list indexed by frame bit and decides read, write and miso
    // from how many rising edges the frame has had.
    logic [11:0] model_table [64];
    logic [23:0] model_bits;
    int          model_clocks;
    logic        model_miso;
    int          model_commits = 0;

    task automatic model_reset();
        for (int address = 0; address < 64; address++) model_table[address] = '0;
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
        if (rst_n && !cs_n && model_clocks < FRAME) begin
            model_bits[FRAME - 1 - model_clocks] = bit_in;
            model_clocks++;
            if (model_clocks == FRAME && model_bits[23] == 1'b0) begin
                model_table[model_bits[22:17]] = model_bits[11:0];
                model_commits++;
            end
        end
    endtask

    // Mode 0: the master samples on rising edges, so each entry bit goes out on the falling edge before
    // its clock. Frame bit 11 is sampled on the 13th rising edge, bit 0 on the 24th.
    task automatic model_fall();
        if (rst_n && !cs_n && model_bits[23] && model_clocks >= 12 && model_clocks < FRAME)
            model_miso = model_table[model_bits[22:17]][FRAME - 1 - model_clocks];
        else
            model_miso = 1'b0;
    endtask

    // Comparison
    int failures = 0;
    int checks = 0;
    int miso_ones = 0;
    int word_changes = 0;
    int sign_changes = 0;
    bit checking = 1'b0;
    logic [11:0] last_entry = '0;

    task automatic mismatch(input string where, input string name, input logic [4:0] got, input logic [4:0] expected);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at %0t ps, %s: %s = %b, model %b (code %0d, frame clock %0d)",
                     $time, where, name, got, expected, code, model_clocks);
    endtask

    task automatic check(input string where);
        logic [11:0] entry;
        if (!checking) return;
        entry = model_table[code];
        checks++;
        if (model_miso === 1'b1) miso_ones++;
        if (entry !== last_entry) word_changes++;
        if ({entry[11], entry[5]} !== {last_entry[11], last_entry[5]}) sign_changes++;
        last_entry = entry;
        if (miso !== model_miso) mismatch(where, "miso", {4'b0, miso}, {4'b0, model_miso});
        if (sign_i !== entry[11]) mismatch(where, "sign_i", {4'b0, sign_i}, {4'b0, entry[11]});
        if (wi !== entry[10:6]) mismatch(where, "wi", wi, entry[10:6]);
        if (sign_q !== entry[5]) mismatch(where, "sign_q", {4'b0, sign_q}, {4'b0, entry[5]});
        if (wq !== entry[4:0]) mismatch(where, "wq", wq, entry[4:0]);
    endtask

    task automatic wait_until(input longint time_ps);
        if (time_ps > $time) #(time_ps - $time);
    endtask

    task automatic set_code(input logic [5:0] value, input string where);
        code = value;
        #SETTLE check(where);
    endtask

    task automatic sweep_codes();
        for (int value = 0; value < 64; value++) set_code(value[5:0], "code sweep");
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        model_reset();
        #SETTLE check("in reset");
        #SETTLE rst_n = 1'b1;
        #SETTLE check("after reset");
    endtask

    // Stimulus
    int seed = 20_261_223;
    int churn = 0;

    function automatic int pick(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // One cs_n-low period of `clocks` sclk cycles: `word` MSB first, then `tail` MSB first.
    // cut_high raises cs_n while sclk is high in the last cycle. rst_n pulses low after rising edge
    // reset_after and stays low for reset_hold more cycles. code takes edge_code on rising edge code_edge.
    task automatic frame(
        input logic [23:0] word,
        input int clocks,
        input logic [47:0] tail,
        input bit cut_high,
        input int reset_after,
        input int reset_hold,
        input int code_edge,
        input logic [5:0] edge_code
    );
        longint start;
        longint low;
        longint high;
        logic [LONGEST-1:0] bits;

        bits = {word, tail};
        start = $time;
        cs_n = 1'b0;
        model_frame_start();
        mosi = bits[LONGEST-1];
        #SETTLE check("after cs_n falls");

        for (int index = 0; index < clocks; index++) begin
            low = start + 2 * HALF * index;
            high = low + HALF;

            wait_until(low + QUARTER);
            mosi = bits[LONGEST - 1 - index];
            if (churn > 0 && pick(100) < churn) set_code(pick(64), "code change, sclk low");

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

    function automatic logic [11:0] entry_of(input int sign_i_bit, input int wi_word, input int sign_q_bit,
                                             input int wq_word);
        return {sign_i_bit[0], wi_word[4:0], sign_q_bit[0], wq_word[4:0]};
    endfunction

    // Bits 16 to 12 are unused; `spare` fills them to show they are ignored
    function automatic logic [23:0] write_word(input int address, input logic [11:0] entry,
                                               input logic [4:0] spare = 5'b0);
        return {1'b0, address[5:0], spare, entry};
    endfunction

    function automatic logic [23:0] read_word(input int address, input logic [16:0] spare = 17'b0);
        return {1'b1, address[5:0], spare};
    endfunction

    task automatic write(input int address, input logic [11:0] entry, input int clocks);
        frame(write_word(address, entry), clocks, 48'hffff_ffff_ffff, 1'b0, 0, 0, 0, 6'd0);
    endtask

    task automatic read(input int address, input int clocks);
        frame(read_word(address), clocks, 48'hffff_ffff_ffff, 1'b0, 0, 0, 0, 6'd0);
    endtask

    task automatic read_all();
        for (int address = 0; address < 64; address++) read(address, FRAME);
    endtask

    // A table as the search would load it: state k at 6k degrees, I reversed in the second and third
    // quadrants, Q in the third and fourth, and codes 60 to 63 left muted
    task automatic write_quadrants();
        for (int state = 0; state < 60; state++)
            write(state, entry_of(state > 15 && state < 45, 31 - (state % 15) * 2, state > 30,
                                  (state % 15) * 2 + 1), FRAME);
        for (int state = 60; state < 64; state++) write(state, 12'h000, FRAME);
    endtask

    // Steps across the quadrant edges and the steps that flip many code bits
    task automatic step_codes();
        int steps [14] = '{14, 15, 16, 29, 30, 31, 32, 31, 0, 59, 44, 45, 15, 47};
        for (int step = 0; step < 14; step++) set_code(steps[step], "code step");
    endtask

    task automatic random_frame();
        logic [23:0] word;
        int clocks;
        int choice;
        int reset_after;
        int code_edge;

        word = pick(2) ? read_word(pick(64), pick(2) ? 17'b0 : $random(seed))
                       : write_word(pick(64), $random(seed), pick(2) ? 5'b0 : $random(seed));
        choice = pick(20);
        if (choice < 13) clocks = FRAME;
        else if (choice < 15) clocks = FRAME - 1 + 2 * pick(2);
        else clocks = 1 + pick(LONGEST);
        reset_after = pick(100) < 2 ? 1 + pick(clocks) : 0;
        code_edge = pick(100) < 10 ? FRAME : 1 + pick(clocks);
        frame(word, clocks, {$random(seed), $random(seed)}, pick(100) < 5, reset_after, pick(3), code_edge,
              pick(2) ? word[22:17] : pick(64));
        wait_until($time + 2 * HALF * pick(3));
    endtask

    initial begin
        // reset from power-up, then every entry muted
        #1;
        {rst_n, sclk, cs_n, mosi, code} = {1'b1, 1'b0, 1'b1, 1'b0, 6'd0};
        #HALF;
        model_reset();
        checking = 1'b1;
        reset_pulse();
        sweep_codes();
        read_all();

        // one write per entry, each entry different, read back; then a single bit set in each field
        for (int address = 0; address < 64; address++) write(address, {address[5:0], ~address[5:0]}, FRAME);
        sweep_codes();
        read_all();
        for (int bit_index = 0; bit_index < 12; bit_index++) write(40 + bit_index, 12'h001 << bit_index, FRAME);
        write(63, 12'hfff, FRAME);
        write(0, 12'h820, FRAME);
        sweep_codes();
        read_all();

        // a quadrant table, stepped across the quadrant edges
        write_quadrants();
        sweep_codes();
        step_codes();
        read_all();

        // unused bits set in writes and reads
        write(17, 12'h000, FRAME);
        frame(write_word(17, 12'h5a5, 5'b11111), FRAME, 48'h0, 1'b0, 0, 0, 0, 6'd0);
        frame(write_word(18, 12'ha5a, 5'b10101), FRAME, 48'h0, 1'b0, 0, 0, 0, 6'd0);
        frame(read_word(17, 17'h1ffff), FRAME, 48'h0, 1'b0, 0, 0, 0, 6'd0);
        frame(read_word(18, 17'h0f0f0), FRAME, 48'h0, 1'b0, 0, 0, 0, 6'd0);

        // short and long frames: 23 clocks is dropped, extra clocks do nothing, even past a 5-bit count's wrap
        write(3, 12'hd5a, 23);
        write(4, 12'hfc0, 25);
        write(5, 12'h03f, 32);
        frame(write_word(6, 12'h9b6), 48, {write_word(7, 12'hfff), 24'h0}, 1'b0, 0, 0, 0, 6'd0);
        frame(write_word(7, 12'h3c5), 72, {read_word(7), write_word(8, 12'hfff)}, 1'b0, 0, 0, 0, 6'd0);
        frame(read_word(7), 72, {read_word(7), read_word(7)}, 1'b0, 0, 0, 0, 6'd0);
        sweep_codes();
        for (int clocks = FRAME - 1; clocks <= FRAME + 1; clocks++) read(4, clocks);
        read(5, 32);
        read(6, 48);
        read(7, 23);

        // cs_n raised after every edge of a frame, with sclk low and with sclk high
        for (int cut = 1; cut < FRAME; cut++) begin
            write(9, entry_of(cut, cut, cut + 1, 31 - cut), cut);
            frame(write_word(10, entry_of(1, cut, 1, cut)), cut, 48'h0, 1'b1, 0, 0, 0, 6'd0);
            read(cut, cut);
            frame(read_word(cut + 32), cut, 48'h0, 1'b1, 0, 0, 0, 6'd0);
        end
        frame(write_word(11, 12'hb6d), FRAME, 48'h0, 1'b1, 0, 0, 0, 6'd0);
        frame(read_word(11), FRAME, 48'h0, 1'b1, 0, 0, 0, 6'd0);
        sweep_codes();

        // the code changes on the commit edge, to and from the entry being written
        set_code(2, "directed code");
        frame(write_word(13, 12'hd4a), FRAME, 48'h0, 1'b0, 0, 0, FRAME, 6'd13);
        frame(write_word(13, 12'h2b5), FRAME, 48'h0, 1'b0, 0, 0, FRAME, 6'd2);
        frame(write_word(2, 12'h679), FRAME, 48'h0, 1'b0, 0, 0, FRAME, 6'd2);
        frame(write_word(34, 12'h7d8), FRAME, 48'h0, 1'b0, 0, 0, FRAME - 1, 6'd34);
        frame(write_word(34, 12'h827), FRAME, 48'h0, 1'b0, 0, 0, FRAME + 1, 6'd34);
        set_code(34, "directed code");
        frame(write_word(34, 12'hf81), FRAME + 1, 48'h0, 1'b0, 0, 0, 0, 6'd0);
        frame(write_word(61, 12'h861), FRAME, 48'h0, 1'b0, 0, 0, FRAME, 6'd61);
        sweep_codes();
        read_all();

        // rst_n asserted mid-frame: in a write, in a read's data bits, held over clocks, and a frame
        // that carries on after the release with the counter cleared
        frame(write_word(1, 12'hfff), FRAME, 48'h0, 1'b0, 12, 0, 0, 6'd0);
        sweep_codes();
        write_quadrants();
        frame(read_word(5), FRAME, 48'h0, 1'b0, 17, 2, 0, 6'd0);
        sweep_codes();
        write_quadrants();
        frame(read_word(37), FRAME, 48'h0, 1'b0, 5, 0, 0, 6'd0);
        sweep_codes();
        for (int address = 0; address < 64; address++) write(address, {~address[5:0], address[5:0]}, FRAME);
        frame(write_word(1, 12'h041), FRAME, 48'h0, 1'b0, FRAME, 0, 0, 6'd0);
        frame(write_word(2, 12'h082), 48, {write_word(8, 12'h9ac), 24'h0}, 1'b0, FRAME, 0, 0, 6'd0);
        sweep_codes();
        read_all();

        // random frames with the code moving, fixed seed
        write_quadrants();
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
        $display("sign_changes = %0d", sign_changes);
        $display("commits = %0d", model_commits);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
