// Self-check of the sequencer's wake-up, row timing and power-up
`timescale 1ns / 1ps

module sequencer_tb;

    logic clk = 1'b0;
    logic pd;
    logic dec = 1'b0;
    logic bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready;
    int   errors = 0;

    pophit_sequencer dut (.*);

    always #5 clk = ~clk;

    // PD is high from time zero, as it must be while the supplies rise.
    // Its step from unknown to 1 at time zero is the edge that the flops see.
    initial pd = 1'b1;

    task automatic expect_phases(input string where, input logic [7:0] want);
        if ({bias_en, pre, restore, hold, clamp, az, thr, strobe} !== want) begin
            $display("FAIL %s at %0t: bias_en pre restore hold clamp az thr strobe = %b, want %b",
                     where, $time, {bias_en, pre, restore, hold, clamp, az, thr, strobe}, want);
            errors++;
        end
    endtask

    task automatic expect_outputs(input string where, input logic want_hit, input logic want_ready);
        if (hit !== want_hit || ready !== want_ready) begin
            $display("FAIL %s at %0t: hit %b ready %b, want %b %b",
                     where, $time, hit, ready, want_hit, want_ready);
            errors++;
        end
    endtask

    function automatic logic [7:0] row_phases(input int k);
        return {1'b1, 1'b0, k == 0, k >= 2, k < 2, k < 4, k >= 5, k == 9};
    endfunction

    // After the falling edge, restore is also high in k = 9, ahead of the next row
    function automatic logic [7:0] second_half_phases(input int k);
        return row_phases(k) | {2'b00, k == 9, 5'b00000};
    endfunction

    // One row of phases from whatever k the counter holds now
    task automatic expect_row_from_count(input string where);
        int k;
        k = dut.count;
        for (int cycle = 0; cycle < 10; cycle++) begin
            expect_phases($sformatf("%s, k %0d", where, k), row_phases(k));
            k = (k + 1) % 10;
            @(negedge clk);
        end
    endtask

    // Every output known and READY low in every cycle until the first row ends
    task automatic check_known_until_ready(input time limit);
        while ($time < limit && ready !== 1'b1) begin
            if ((^{bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready}) === 1'bx) begin
                $display("FAIL unknown output at %0t: %b", $time, {bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready});
                errors++;
            end
            @(negedge clk);
        end
    endtask

    // Wake-up from a release and check each row cycle
    task automatic wake_and_check(input logic first_dec, input int rows);
        time release_time, bias_time;
        int  k;

        @(negedge clk);
        #2 pd = 1'b0;
        release_time = $time;
        expect_phases("released", 8'b01001100);

        @(posedge bias_en);
        bias_time = $time;
        if (bias_time - release_time > 25) begin
            $display("FAIL bias_en %0t ns after release", bias_time - release_time);
            errors++;
        end
        expect_phases("bias on", 8'b11001100);

        // pre holds the preamplifier until the first row, 300 cycles after bias_en
        #(bias_time + 2990 + 1 - $time);
        expect_phases("end of wake-up", 8'b11001100);
        expect_outputs("end of wake-up", 1'b0, 1'b0);
        #5;
        expect_phases("end of wake-up, second half", 8'b11101100);
        #5;
        for (int row = 0; row < rows; row++) begin
            dec = (row == 0) ? first_dec : row[0];
            for (k = 0; k < 10; k++) begin
                expect_phases($sformatf("row %0d k %0d", row, k), row_phases(k));
                if (row == 0)
                    expect_outputs("first row", 1'b0, 1'b0);
                else if (k > 0)
                    expect_outputs("row", (row == 1) ? first_dec : !row[0], 1'b1);
                #5;
                expect_phases($sformatf("row %0d k %0d, second half", row, k), second_half_phases(k));
                #5;
            end
        end

        $display("wake-up to ready checked, %0d rows", rows);
    endtask

    initial begin
        // power-up with PD high: outputs known, READY low through a whole wake-up
        #0.5;
        expect_phases("power-up", 8'b01001100);
        expect_outputs("power-up", 1'b0, 1'b0);
        check_known_until_ready(100);
        expect_outputs("power-up hold", 1'b0, 1'b0);
        fork
            wake_and_check(1'b1, 4);
            check_known_until_ready(4000);
        join

        // Power-down in the middle of a row clears everything at once
        #33 pd = 1'b1;
        #0.1;
        expect_phases("power-down again", 8'b01001100);
        expect_outputs("power-down again", 1'b0, 1'b0);
        #500;

        wake_and_check(1'b0, 3);

        // A count past the row's end is back to correct phases within one row
        @(negedge clk);
        force dut.count = 9'd13;
        @(posedge clk);
        #1 release dut.count;
        @(negedge clk);
        repeat (10) @(negedge clk);
        expect_row_from_count("after forced count");

        // The same for a wake-up count past its end
        #33 pd = 1'b1;
        #20 pd = 1'b0;
        @(posedge bias_en);
        @(negedge clk);
        force dut.count = 9'd400;
        @(posedge clk);
        #1 release dut.count;
        repeat (11) @(negedge clk);
        if (!dut.running) begin
            $display("FAIL wake-up count past its end did not start the rows");
            errors++;
        end else begin
            expect_row_from_count("after forced wake-up count");
        end

        if (errors == 0)
            $display("PASS");
        else
            $display("FAILED %0d checks", errors);
        $finish;
    end

endmodule
