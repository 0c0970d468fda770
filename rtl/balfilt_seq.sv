// balfilt slot sequencer

module balfilt_seq (
    input  logic       mclk,
    input  logic       rstn,
    input  logic [1:0] duty,
    input  logic       hold_in,
    output logic       p1_req,
    output logic       p2_req,
    output logic       sh_req,
    output logic       hold
);

    logic [2:0] slot;
    logic [2:0] slot_next;
    logic       duty_hit;

    // Reset is synchronous: each MCLK edge with RSTN low parks the counter in
    // slot 7 (S/H tracking, op-amps off), and the first edge with RSTN high
    // starts slot 0.
    assign slot_next = rstn ? slot + 3'd1 : 3'd7;
    assign duty_hit  = slot_next[2] && (slot_next[1:0] < duty);

    // Register every output from the next slot
    always_ff @(posedge mclk) begin
        slot   <= slot_next;
        p1_req <= rstn && (slot_next[2:1] == 2'd0);
        p2_req <= rstn && (slot_next[2:1] == 2'd1);
        sh_req <= slot_next[2];
        hold   <= rstn && (duty_hit || hold_in);
    end

endmodule
