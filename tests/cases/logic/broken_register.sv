// trim register with a syntax error, for the runner's compile check
module trim_register (
    input  logic sclk,
    output logic sdo
);
    always_ff @(posedge sclk)
        sdo <= ;
endmodule
