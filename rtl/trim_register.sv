// Serial trim register of the LO leakage DACs. It holds one sign-and-magnitude code for the
// I mixer (TRIM_I, address 0x00) and one for Q (TRIM_Q, 0x01), written and read by 16-bit
// SPI mode 0 frames, and decodes each code into the p and n switch lines of its DAC. csb high
// ends a frame, and rst_n low clears both codes and the frame, both asynchronously.

`timescale 1ns/1ps

module trim_register (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       csb,
    input  logic       rst_n,
    output logic       sdo,
    output logic [5:0] trim_ip,
    output logic [5:0] trim_in,
    output logic [5:0] trim_qp,
    output logic [5:0] trim_qn
);

    localparam logic [6:0] ADDRESS_I = 7'h00;
    localparam logic [6:0] ADDRESS_Q = 7'h01;

    logic [6:0]  trim_i;
    logic [6:0]  trim_q;
    logic [4:0]  count;
    logic [14:0] shift;
    logic        read_frame;
    logic [7:0]  read_word;

    // the header is whole on the 8th rising edge, the frame on the 16th
    logic [7:0]  header;
    logic [15:0] frame;
    assign header = {shift[6:0], sdi};
    assign frame  = {shift, sdi};

    function automatic logic [6:0] lookup(input logic [6:0] address);
        case (address)
            ADDRESS_I: lookup = trim_i;
            ADDRESS_Q: lookup = trim_q;
            default:   lookup = 7'd0;
        endcase
    endfunction

    // The frame state and sdo are cleared by rst_n low or csb high. Each has its own event and
    // branch, so a reset pulse clears them while csb idles high, and synthesis still gives one
    // level clear (rst_n & ~csb) on each flop.

    // shift in and count rising edges
    always_ff @(posedge sclk or negedge rst_n or posedge csb) begin
        if (!rst_n) begin
            count      <= 5'd0;
            shift      <= 15'd0;
            read_frame <= 1'b0;
            read_word  <= 8'd0;
        end else if (csb) begin
            count      <= 5'd0;
            shift      <= 15'd0;
            read_frame <= 1'b0;
            read_word  <= 8'd0;
        end else if (count != 5'd16) begin
            count <= count + 5'd1;
            shift <= {shift[13:0], sdi};
            if (count == 5'd7) begin
                read_frame <= header[7];
                read_word  <= {1'b0, lookup(header[6:0])};
            end
        end
    end

    // write on the 16th rising edge
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            trim_i <= 7'd0;
            trim_q <= 7'd0;
        end else if (count == 5'd15 && !frame[15]) begin
            case (frame[14:8])
                ADDRESS_I: trim_i <= frame[6:0];
                ADDRESS_Q: trim_q <= frame[6:0];
                default:   ;
            endcase
        end
    end

    // read data out on falling edges 8 to 15
    always_ff @(negedge sclk or negedge rst_n or posedge csb) begin
        if (!rst_n)
            sdo <= 1'b0;
        else if (csb)
            sdo <= 1'b0;
        else if (read_frame && count >= 5'd8 && count <= 5'd15)
            sdo <= read_word[3'd7 - count[2:0]];
        else
            sdo <= 1'b0;
    end

    // sign and magnitude to switch lines
    assign trim_ip = trim_i[6] ? 6'd0 : trim_i[5:0];
    assign trim_in = trim_i[6] ? trim_i[5:0] : 6'd0;
    assign trim_qp = trim_q[6] ? 6'd0 : trim_q[5:0];
    assign trim_qn = trim_q[6] ? trim_q[5:0] : 6'd0;

endmodule
