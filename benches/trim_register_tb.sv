// Self-checking testbenches of the trim register: frames against a reference model, and reset
`timescale 1ns/1ps

module trim_register_tb;

    localparam real HALF = 25.0;        // sclk at 20 MHz
    localparam real SDI_DELAY = 2.0;    // controller's clock-to-out after a falling edge
    localparam int RANDOM_FRAMES = 2000;
    localparam int PRINT_LIMIT = 20;

    logic sclk, sdi, csb, rst_n;
    wire sdo;
    wire [5:0] trim_ip, trim_in, trim_qp, trim_qn;

    trim_register dut (
        .sclk(sclk), .sdi(sdi), .csb(csb), .rst_n(rst_n), .sdo(sdo),
        .trim_ip(trim_ip), .trim_in(trim_in), .trim_qp(trim_qp), .trim_qn(trim_qn)
    );

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    int frames = 0;
    integer seed = 7;

    // Reference model. Each code is kept as a signed value and a flag for -0, which the
    // register stores but never drives.
    int model_value[2];
    bit model_negative_zero[2];

    function automatic logic [6:0] model_code(int path);
        int magnitude;
        magnitude = model_value[path] < 0 ? -model_value[path] : model_value[path];
        return {model_value[path] < 0 || model_negative_zero[path], 6'(magnitude)};
    endfunction

    function automatic void model_store(int path, logic [7:0] data);
        int magnitude;
        magnitude = data[5:0];
        model_value[path] = data[6] ? -magnitude : magnitude;
        model_negative_zero[path] = data[6] && magnitude == 0;
    endfunction

    function automatic int model_path(logic [6:0] address);
        if (address == 7'h00) return 0;
        if (address == 7'h01) return 1;
        return -1;
    endfunction

    function automatic logic [7:0] model_read(logic [6:0] address);
        int path;
        path = model_path(address);
        if (path < 0) return 8'h00;
        return {1'b0, model_code(path)};
    endfunction

    // sdo as the controller samples it on rising edge edge_number
    function automatic logic model_sdo(logic [15:0] word, int edge_number);
        logic [7:0] data;
        if (!word[15] || edge_number < 9 || edge_number > 16) return 1'b0;
        data = model_read(word[14:8]);
        return data[16 - edge_number];
    endfunction

    // checks
    task automatic check(input string what, input logic [31:0] actual, input logic [31:0] expected);
        checks++;
        if ($isunknown(actual)) unknowns++;
        if (actual !== expected) begin
            failures++;
            if (failures <= PRINT_LIMIT)
                $display("FAIL %0t ns frame %0d: %s is %h, expected %h", $realtime, frames, what, actual, expected);
        end
    endtask

    task automatic check_lines();
        int value;
        value = model_value[0];
        check("trim_ip", 32'(trim_ip), 32'(value > 0 ? value : 0));
        check("trim_in", 32'(trim_in), 32'(value < 0 ? -value : 0));
        value = model_value[1];
        check("trim_qp", 32'(trim_qp), 32'(value > 0 ? value : 0));
        check("trim_qn", 32'(trim_qn), 32'(value < 0 ? -value : 0));
    endtask

    // One frame: csb falls, then edges rising edges (16 for a whole frame), then csb rises and
    // stays high for gap ns. Bits after the 16th repeat a write of the inverted data to the
    // same address, which the register must ignore.
    task automatic frame(input logic [15:0] word, input int edges, input real gap);
        logic [15:0] tail;
        tail = {1'b0, word[14:8], ~word[7:0]};
        check("sdo before the frame", 32'(sdo), 32'd0);
        frames++;

        csb = 1'b0;
        sdi = word[15];
        for (int edge_number = 1; edge_number <= edges; edge_number++) begin
            #(HALF / 2);
            check("sdo in the low phase", 32'(sdo), 32'(model_sdo(word, edge_number)));
            check_lines();
            #(HALF / 2);

            sclk = 1'b1;
            if (edge_number == 16 && !word[15] && model_path(word[14:8]) >= 0)
                model_store(model_path(word[14:8]), word[7:0]);
            #(HALF / 2);
            check("sdo in the high phase", 32'(sdo), 32'(model_sdo(word, edge_number)));
            check_lines();
            #(HALF / 2);

            sclk = 1'b0;
            if (edge_number < 16) sdi <= #(SDI_DELAY) word[15 - edge_number];
            else sdi <= #(SDI_DELAY) tail[15 - (edge_number - 16) % 16];
        end

        // the last low phase, then csb rises with sclk low
        #(HALF / 2);
        check("sdo after the last edge", 32'(sdo), 32'(model_sdo(word, edges + 1)));
        #(HALF / 2);
        csb = 1'b1;
        sdi = 1'b0;
        #(gap);
        check("sdo with csb high", 32'(sdo), 32'd0);
        check_lines();
    endtask

    function automatic logic [15:0] write_word(logic [6:0] address, logic [7:0] data);
        return {1'b0, address, data};
    endfunction

    function automatic logic [15:0] read_word(logic [6:0] address);
        return {1'b1, address, 8'($random(seed))};
    endfunction

    task automatic write(input logic [6:0] address, input logic [7:0] data);
        frame(write_word(address, data), 16, HALF);
    endtask

    task automatic read(input logic [6:0] address);
        frame(read_word(address), 16, HALF);
    endtask

    // codes at both ends, and zero of either sign
    logic [7:0] end_codes[8] = '{8'h3f, 8'h7f, 8'h00, 8'h40, 8'h01, 8'h41, 8'h20, 8'h60};
    logic [6:0] unknown_addresses[6] = '{7'h02, 7'h03, 7'h10, 7'h40, 7'h7e, 7'h7f};
    int cut_lengths[9] = '{0, 1, 2, 7, 8, 9, 12, 14, 15};
    int long_lengths[6] = '{17, 20, 24, 33, 48, 64};

    initial begin
        int length;
        real gap;
        logic [6:0] address;
        logic [7:0] data;
        logic [15:0] word;

        sclk = 1'b0;
        sdi = 1'b0;
        csb = 1'b1;
        rst_n = 1'b0;
        model_store(0, 8'h00);
        model_store(1, 8'h00);
        #(HALF);
        rst_n = 1'b1;
        #(HALF);
        check("sdo after reset", 32'(sdo), 32'd0);
        check_lines();

        // end codes, each written and read back in both registers
        foreach (end_codes[code]) begin
            for (int path = 0; path < 2; path++) begin
                write(7'(path), end_codes[code]);
                read(7'(path));
                read(7'(1 - path));
            end
        end

        // data bit 7 is ignored
        write(7'h00, 8'hc5);
        write(7'h01, 8'hba);
        read(7'h00);
        read(7'h01);

        // unknown addresses write nothing and read 0
        write(7'h00, 8'h2a);
        write(7'h01, 8'h55);
        foreach (unknown_addresses[index]) begin
            write(unknown_addresses[index], 8'h7f);
            write(unknown_addresses[index], 8'h00);
            read(unknown_addresses[index]);
            read(7'h00);
            read(7'h01);
        end

        // frames cut short by csb change nothing
        foreach (cut_lengths[index]) begin
            frame(write_word(7'h00, 8'h13), cut_lengths[index], HALF);
            frame(write_word(7'h01, 8'h6c), cut_lengths[index], HALF);
            frame(read_word(7'h00), cut_lengths[index], HALF);
            frame(read_word(7'h01), cut_lengths[index], HALF);
            read(7'h00);
            read(7'h01);
        end

        // bits after the 16th are ignored
        foreach (long_lengths[index]) begin
            frame(write_word(7'h00, 8'(index * 9 + 3)), long_lengths[index], HALF);
            frame(write_word(7'h01, 8'(index * 17 + 64)), long_lengths[index], HALF);
            frame(read_word(7'h00), long_lengths[index], HALF);
            frame(read_word(7'h01), long_lengths[index], HALF);
        end

        // back to back, csb high for a few ns
        for (int index = 0; index < 16; index++) begin
            frame(write_word(7'(index % 2), 8'($random(seed))), 16, 3.0);
            frame(read_word(7'(index % 2)), 16, 3.0);
            frame(read_word(7'((index + 1) % 2)), 16, 3.0);
        end

        // random frames
        for (int index = 0; index < RANDOM_FRAMES; index++) begin
            case ($unsigned($random(seed)) % 8)
                0: address = 7'($random(seed));
                1, 2, 3: address = 7'h00;
                default: address = 7'h01;
            endcase
            data = 8'($random(seed));
            word = ($unsigned($random(seed)) % 2) ? {1'b1, address, data} : {1'b0, address, data};
            case ($unsigned($random(seed)) % 8)
                0: length = $unsigned($random(seed)) % 16;
                1: length = 17 + $unsigned($random(seed)) % 8;
                default: length = 16;
            endcase
            gap = 2.0 + ($unsigned($random(seed)) % 100);
            frame(word, length, gap);
        end

        $display("SUMMARY top=trim_register_tb frames=%0d checks=%0d failures=%0d unknown_outputs=%0d",
                 frames, checks, failures, unknowns);
        $finish;
    end

endmodule


// Reset: every input at a known level, rst_n asserted, then no output may be x or z.
module trim_register_reset_tb;

    localparam real HALF = 25.0;
    localparam int PRINT_LIMIT = 20;

    // An idle controller holds these levels from before time zero, so no input has an edge
    // at time zero for the register's clears to take as a reset.
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic csb = 1'b1;
    logic rst_n = 1'b1;
    wire sdo;
    wire [5:0] trim_ip, trim_in, trim_qp, trim_qn;

    trim_register dut (
        .sclk(sclk), .sdi(sdi), .csb(csb), .rst_n(rst_n), .sdo(sdo),
        .trim_ip(trim_ip), .trim_in(trim_in), .trim_qp(trim_qp), .trim_qn(trim_qn)
    );

    int checks = 0;
    int failures = 0;
    int unknowns = 0;

    task automatic check_outputs(input string when, input logic [6:0] code_i, input logic [6:0] code_q,
                                 input logic sdo_expected);
        logic [24:0] lines;
        logic [24:0] expected;
        lines = {sdo, trim_ip, trim_in, trim_qp, trim_qn};
        expected = {sdo_expected,
                    code_i[6] ? 6'd0 : code_i[5:0], code_i[6] ? code_i[5:0] : 6'd0,
                    code_q[6] ? 6'd0 : code_q[5:0], code_q[6] ? code_q[5:0] : 6'd0};
        for (int index = 0; index < 25; index++) begin
            checks++;
            if ($isunknown(lines[index])) unknowns++;
            if (lines[index] !== expected[index]) begin
                failures++;
                if (failures <= PRINT_LIMIT)
                    $display("FAIL %0t ns %s: output bit %0d is %b, expected %b",
                             $realtime, when, index, lines[index], expected[index]);
            end
        end
    endtask

    task automatic send(input logic [15:0] word, input int edges);
        csb = 1'b0;
        for (int index = 0; index < edges; index++) begin
            sdi = word[15 - index];
            #(HALF);
            sclk = 1'b1;
            #(HALF);
            sclk = 1'b0;
        end
        #(HALF / 2);
    endtask

    task automatic release_csb();
        csb = 1'b1;
        sdi = 1'b0;
        #(HALF);
    endtask

    initial begin
        // reset pulse with csb idling high, then the first frame must be written
        #(HALF);
        rst_n = 1'b0;
        #(HALF / 2);
        check_outputs("in a reset pulse, csb high", 7'd0, 7'd0, 1'b0);
        #(HALF / 2);
        rst_n = 1'b1;
        #(HALF);
        check_outputs("after a reset pulse, csb high", 7'd0, 7'd0, 1'b0);
        send({1'b0, 7'h00, 8'h47}, 16);
        check_outputs("first frame after the pulse", 7'h47, 7'd0, 1'b0);
        release_csb();
        check_outputs("first frame ended", 7'h47, 7'd0, 1'b0);

        // every input level under reset, with csb high and low
        rst_n = 1'b0;
        for (int levels = 0; levels < 8; levels++) begin
            #(HALF);
            {csb, sdi, sclk} = 3'(levels);
            #(HALF);
            check_outputs("in reset", 7'd0, 7'd0, 1'b0);
        end

        // sclk edges under reset change nothing
        csb = 1'b0;
        sdi = 1'b1;
        for (int index = 0; index < 20; index++) begin
            #(HALF) sclk = 1'b1;
            #(HALF) sclk = 1'b0;
        end
        check_outputs("after edges in reset", 7'd0, 7'd0, 1'b0);

        // released with csb low, then high
        rst_n = 1'b1;
        #(HALF);
        check_outputs("released, csb low", 7'd0, 7'd0, 1'b0);
        release_csb();
        check_outputs("released, csb high", 7'd0, 7'd0, 1'b0);

        // write both codes, then reset in the data phase of a read
        send({1'b0, 7'h00, 8'h3f}, 16);
        release_csb();
        send({1'b0, 7'h01, 8'h7f}, 16);
        release_csb();
        check_outputs("written", 7'h3f, 7'h7f, 1'b0);
        send({1'b1, 7'h00, 8'h00}, 10);
        check_outputs("in the data phase", 7'h3f, 7'h7f, 1'b1);
        rst_n = 1'b0;
        #(HALF);
        check_outputs("reset in the data phase", 7'd0, 7'd0, 1'b0);
        rst_n = 1'b1;
        #(HALF);
        check_outputs("released in the frame", 7'd0, 7'd0, 1'b0);
        release_csb();

        // a whole frame works after reset
        send({1'b0, 7'h01, 8'h45}, 16);
        release_csb();
        check_outputs("written after reset", 7'd0, 7'h45, 1'b0);
        for (int levels = 0; levels < 4; levels++) begin
            {sdi, sclk} = 2'(levels);
            #(HALF);
            check_outputs("csb high after reset", 7'd0, 7'h45, 1'b0);
        end

        $display("SUMMARY top=trim_register_reset_tb checks=%0d failures=%0d unknown_outputs=%0d",
                 checks, failures, unknowns);
        $finish;
    end

endmodule
