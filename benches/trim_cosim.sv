// Trim register for d_cosim: one input and one output vector, bits named in order
`timescale 1ns/1ps

module trim_cosim (
    input  logic [3:0]  pins,
    output logic [24:0] lines
);

    // An XSPICE vector's first node is bit 3 here (rst_n).
    trim_register register (
        .rst_n   (pins[3]),
        .csb     (pins[2]),
        .sdi     (pins[1]),
        .sclk    (pins[0]),
        .sdo     (lines[24]),
        .trim_ip (lines[23:18]),
        .trim_in (lines[17:12]),
        .trim_qp (lines[11:6]),
        .trim_qn (lines[5:0])
    );

endmodule
