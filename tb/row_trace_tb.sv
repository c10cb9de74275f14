// Sequencer phases through the end of wake-up and two rows, for the datasheet's timing diagram
`timescale 1ns / 1ps

module row_trace_tb;

    logic clk = 1'b0;
    logic pd;
    logic dec = 1'b0;
    logic bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready;

    pophit_sequencer dut (.*);

    always #5 clk = ~clk;

    // PD's step from unknown to 1 at time zero is the edge that resets the flops.
    initial pd = 1'b1;

    // The first row decides 1 and the second 0.
    always @(posedge strobe) dec <= !dec;

    initial begin
        #22 pd = 1'b0;
        $display("time_ns clk pd bias_en pre restore hold clamp az thr strobe hit ready");
        forever begin
            #1;
            if ($time >= 3000 && $time <= 3250)
                $display("%0d %b %b %b %b %b %b %b %b %b %b %b %b", $time, clk, pd, bias_en, pre,
                         restore, hold, clamp, az, thr, strobe, hit, ready);
            if ($time > 3250) $finish;
        end
    end

endmodule
