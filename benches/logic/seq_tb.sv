// Sequencer slot table bench
`timescale 1ns/1ps

module seq_tb;

    localparam real PERIOD = 8.74;
    localparam int SEED = 1;

    logic       mclk = 1'b0;
    logic       rstn = 1'b0;
    logic [1:0] duty = 2'd3;
    logic       hold_in = 1'b1;
    wire        p1_req, p2_req, sh_req, hold;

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

    // Reference model state
    int   slot = -1;
    bit   in_reset;
    logic expected_p1, expected_p2, expected_sh, expected_hold;
    int   checks = 0;
    int   failures = 0;
    int   seed = SEED;

    // Look up the requests of one slot
    task automatic lookup(input int at, input int width, input bit held, input bit parked);
        expected_p1 = 1'b0;
        expected_p2 = 1'b0;
        expected_sh = 1'b0;
        case (at)
            0, 1: expected_p1 = 1'b1;
            2, 3: expected_p2 = 1'b1;
            4, 5, 6, 7: expected_sh = 1'b1;
        endcase
        expected_hold = !parked && (held || (at >= 4 && at < 4 + width));
    endtask

    task automatic check(input string name, input logic got, input logic expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s at %0.2f ns: got %b, expected %b", name, $realtime, got, expected);
        end
    endtask

    task automatic check_slot();
        string where;
        where = $sformatf("in slot %0d, duty %0d, hold_in %0b%s", slot, duty, hold_in, in_reset ? ", reset" : "");
        lookup(slot, duty, hold_in, in_reset);
        check({"p1_req ", where}, p1_req, expected_p1);
        check({"p2_req ", where}, p2_req, expected_p2);
        check({"sh_req ", where}, sh_req, expected_sh);
        check({"hold ", where}, hold, expected_hold);
    endtask

    // Step the model on each edge and check 1 ns later
    task automatic run_edges(input int count);
        repeat (count) begin
            @(posedge mclk);
            in_reset = !rstn;
            slot = in_reset ? 7 : (slot + 1) % 8;
            #1 check_slot();
        end
    endtask

    // Change inputs at the falling edge, away from the sampling edge
    task automatic drive(input bit reset, input int new_duty, input bit new_hold);
        @(negedge mclk);
        rstn = !reset;
        duty = new_duty;
        hold_in = new_hold;
    endtask

    // Release reset and check the first edge after it
    task automatic release_reset(input string label);
        drive(1'b0, duty, hold_in);
        check({"sh_req high before release edge, ", label}, sh_req, 1'b1);
        check({"p1_req low before release edge, ", label}, p1_req, 1'b0);
        run_edges(1);
        check({"p1_req rises on first edge after release, ", label}, p1_req, 1'b1);
        check({"sh_req falls on first edge after release, ", label}, sh_req, 1'b0);
    endtask

    // Run the counter on until the last edge started the given slot
    task automatic run_to_slot(input int target);
        while (slot != target)
            run_edges(1);
    endtask

    initial begin
        // Reset from the unknown start state
        $display("reset from power-up");
        run_edges(3);
        release_reset("from power-up");

        // Sweep duty and HOLD_IN
        for (int setting = 0; setting < 8; setting++) begin
            $display("duty %0d, hold_in %0d", setting % 4, setting / 4);
            drive(1'b0, setting % 4, setting / 4);
            run_edges(16);
        end

        // Pulse reset from each slot, one and three edges long
        for (int length = 1; length <= 3; length += 2)
            for (int start = 0; start < 8; start++) begin
                $display("%0d-edge reset from slot %0d", length, start);
                run_to_slot(start);
                drive(1'b1, start % 4, start / 4 % 2);
                run_edges(length);
                release_reset($sformatf("%0d-edge reset from slot %0d", length, start));
                run_edges(8);
            end

        // Change duty and HOLD_IN at random edges, fixed seed
        $display("random duty and hold_in, seed %0d", SEED);
        repeat (200) begin
            drive(1'b0, $random(seed) & 3, ($random(seed) & 3) == 0);
            run_edges(1 + ($random(seed) & 3));
        end

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
