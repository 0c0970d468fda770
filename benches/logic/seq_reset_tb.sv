// Sequencer netlist reset test
`timescale 1ns/1ps

module seq_reset_tb;

    localparam real PERIOD = 8.74;
    localparam int RESET_EDGES = 4;
    localparam int AFTER_EDGES = 24;

    logic       mclk = 1'b0;
    logic       rstn = 1'b0;
    logic [1:0] duty = 2'd2;
    logic       hold_in = 1'b1;
    wire        p1_req, p2_req, sh_req, hold;
    int         unknown = 0;
    int         unknown_at_start;

    balfilt_seq dut (
        .mclk(mclk),
        .rstn(rstn),
        .duty(duty),
        .hold_in(hold_in),
        .p1_req(p1_req),
        .p2_req(p2_req),
        .sh_req(sh_req),
        .hold(hold)
    );

    always #(PERIOD / 2) mclk = ~mclk;

    // Count outputs that are X or Z
    function automatic int count_unknown();
        return $isunknown(p1_req) + $isunknown(p2_req) + $isunknown(sh_req) + $isunknown(hold);
    endfunction

    task automatic sample(input string label);
        int found;
        found = count_unknown();
        unknown += found;
        if (found > 0)
            $display("UNKNOWN %s at %0.2f ns: p1_req %b, p2_req %b, sh_req %b, hold %b",
                     label, $realtime, p1_req, p2_req, sh_req, hold);
    endtask

    initial begin
        // Confirm that the flops start unknown
        #1 unknown_at_start = count_unknown();
        $display("%0d of 4 outputs unknown before the first edge", unknown_at_start);
        if (unknown_at_start == 0)
            $fatal(1, "the netlist does not start unknown, so the test shows nothing");

        // Hold reset over a few edges
        repeat (RESET_EDGES) @(posedge mclk);
        #1 sample("at the end of reset");
        $display("after %0d reset edges: p1_req %b, p2_req %b, sh_req %b, hold %b",
                 RESET_EDGES, p1_req, p2_req, sh_req, hold);

        // Release at the falling edge and watch three sampling periods
        @(negedge mclk);
        rstn = 1'b1;
        hold_in = 1'b0;
        repeat (AFTER_EDGES) begin
            @(posedge mclk);
            #1 sample("after release");
        end
        $display("%0d edges checked after release", AFTER_EDGES);

        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
