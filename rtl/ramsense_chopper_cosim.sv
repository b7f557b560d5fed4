// ---------------------------------------------------------------------------
// ramsense_chopper_cosim.sv    Vector ports of the logic for d_cosim
// ---------------------------------------------------------------------------

`timescale 1ns / 10ps

// d_cosim takes one input and one output vector, listed from the highest bit
module ramsense_chopper_cosim (
    input  [4:0] in,
    output [5:0] out
);

    ramsense_chopper core (
        .CLK   (in[4]),
        .RST_N (in[3]),
        .CHOP  (in[2]),
        .DIV   (in[1:0]),
        .PHA   (out[5]),
        .PHB   (out[4]),
        .DMA   (out[3]),
        .DMB   (out[2]),
        .SMP   (out[1]),
        .EN    (out[0])
    );

endmodule
