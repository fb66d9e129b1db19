// ngspice d_cosim wrapper for sar_trim: one input vector and one output vector, because
// vlnggen lists ports in Verilator's order. Bridge index 0 is the most significant bit.
module sar_trim_cosim (
    input  logic [9:0] d_in,   // clk reset trim_start pol votes[5:0]
    output logic [6:0] d_out   // done thalf code[4:0]
);

    sar_trim search (
        .clk        (d_in[9]),
        .reset      (d_in[8]),
        .trim_start (d_in[7]),
        .pol        (d_in[6]),
        .votes      (d_in[5:0]),
        .code       (d_out[4:0]),
        .thalf      (d_out[5]),
        .done       (d_out[6])
    );

endmodule
