// Reset test: PD high from time zero, then a wake-up and rows, with every output known throughout
`timescale 1ns / 1ps

module reset_tb;

    localparam int  ROWS = 12;
    localparam int  WAKE_EDGES = 2 + 300;
    localparam real RELEASE_AT = 1000.3;
    localparam real HIT_CHARGE_E = 1640.0;
    localparam int  SHOWN_UNKNOWNS = 10;

    logic clk = 1'b0;
    logic pd;
    real  in_charge_e = 0.0;
    logic bias_en, pre, restore, hold, clamp, az, thr, strobe, dec, hit, ready;

    pophit_sequencer dut (
        .clk(clk), .pd(pd), .dec(dec),
        .bias_en(bias_en), .pre(pre), .restore(restore), .hold(hold), .clamp(clamp),
        .az(az), .thr(thr), .strobe(strobe), .hit(hit), .ready(ready)
    );

    pophit_channel channel (
        .in_charge_e(in_charge_e), .vth(0.17),
        .bias_en(bias_en), .pre(pre), .restore(restore), .hold(hold), .clamp(clamp),
        .az(az), .thr(thr), .strobe(strobe), .dec(dec)
    );

    // PD is 1 at time zero, never unknown, and the clock runs from the start.
    initial pd = 1'b1;

    always #5 clk = ~clk;

    int unknown_outputs = 0;
    int samples = 0;
    int reset_cycles = 0;
    int strobes = 0;

    function automatic int unknown_count(input logic [10:0] outputs);
        int count = 0;
        for (int i = 0; i < 11; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(input string when);
        logic [10:0] outputs;
        int          count;
        outputs = {bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready, dec};
        count = unknown_count(outputs);
        samples++;
        if (count > 0) begin
            if (unknown_outputs < SHOWN_UNKNOWNS)
                $display("unknown at %0.3f ns (%s): bias_en pre restore hold clamp az thr strobe hit ready dec = %b",
                         $realtime, when, outputs);
            unknown_outputs += count;
        end
    endtask

    // At every change, and 1 ps after every clock edge. The order in which
    // time zero settles is the simulator's choice, so that instant is read 1 ps
    // later.
    always @(bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready, dec)
        if ($realtime > 0.0) check("change");

    always @(clk) begin
        #0.001;
        check(clk ? "rising edge" : "falling edge");
        if (clk && pd === 1'b0) reset_cycles++;
    end

    // Charge in every other row, 15 ns after the az release
    always @(negedge az) begin
        #15;
        if (strobes % 2 == 1) in_charge_e = in_charge_e + HIT_CHARGE_E;
    end

    always @(posedge strobe) strobes++;

    initial begin
        #0.001;
        check("time zero");
        #(RELEASE_AT - 0.001);
        pd = 1'b0;
        repeat (WAKE_EDGES + 10 * ROWS) @(posedge clk);
        #7;

        $display("reset_cycles = %0d", reset_cycles);
        $display("reset_samples = %0d", samples);
        $display("reset_strobes = %0d", strobes);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
