// Sequencer wrapper for d_cosim
`timescale 1ns/1ps

// Split the duty bus, since d_cosim maps scalar ports in order
module balfilt_seq_cosim (
    input  mclk,
    input  rstn,
    input  duty0,
    input  duty1,
    input  hold_in,
    output p1_req,
    output p2_req,
    output sh_req,
    output hold
);

    balfilt_seq core (
        .mclk(mclk),
        .rstn(rstn),
        .duty({duty1, duty0}),
        .hold_in(hold_in),
        .p1_req(p1_req),
        .p2_req(p2_req),
        .sh_req(sh_req),
        .hold(hold)
    );

endmodule
