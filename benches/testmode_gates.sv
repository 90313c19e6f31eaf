// -----------------------------------------------------------------------------
// testmode_gates.sv  sequencer gates behind one d_cosim port pair
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

// d_cosim binds the first node of its list to the top bit of a vector, so the
// deck lists clk first and load_on first.
module testmode_gates (
    input  wire [5:0] in,
    output wire [2:0] out
);

    guestrail_seq gates (
        .clk     (in[5]),
        .rst_n   (in[4]),
        .test    (in[3]),
        .pg      (in[2]),
        .uv      (in[1]),
        .ov      (in[0]),
        .load_on (out[2]),
        .so      (out[1]),
        .busy    (out[0])
    );

endmodule
