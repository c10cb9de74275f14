// Hit counts of the real-number channel model over rows run as the sequencer runs them

`timescale 1ns / 1ps

module model_scurve_tb;

    localparam real CYCLE_NS = 10.0;
    localparam int ROW_CYCLES = 10;

    real charge_first_e;
    real charge_step_e;
    real vth_v;
    integer points;
    integer rows;

    real in_charge_e;
    real vth;
    logic bias_en, pre, restore, hold, clamp, az, thr, strobe;
    logic dec;

    pophit_channel dut (
        .in_charge_e(in_charge_e),
        .vth(vth),
        .bias_en(bias_en),
        .pre(pre),
        .restore(restore),
        .hold(hold),
        .clamp(clamp),
        .az(az),
        .thr(thr),
        .strobe(strobe),
        .dec(dec)
    );

    // One row, k = 0 to 9
    // The charge arrives in five 1 ns steps from 55 to 60 ns, as in the benches,
    // and DEC is read 5 ns after the strobe's rising edge.
    task automatic run_row(input real charge_e, output logic decision);
        for (int k = 0; k < ROW_CYCLES; k++) begin
            restore = (k == 0);
            hold    = (k >= 2);
            clamp   = (k < 2);
            az      = (k < 4);
            thr     = (k >= 5);
            strobe  = (k == ROW_CYCLES - 1);
            if (k == 5) begin
                #(CYCLE_NS / 2);
                repeat (5) begin
                    in_charge_e = in_charge_e + charge_e / 5.0;
                    #1.0;
                end
            end else if (k == ROW_CYCLES - 1) begin
                #(CYCLE_NS / 2);
                decision = dec;
                #(CYCLE_NS / 2);
            end else begin
                #(CYCLE_NS);
            end
        end
    endtask

    initial begin
        logic decision;
        real charge_e;
        integer hits;
        integer unknown;

        if (!$value$plusargs("charge_first_e=%f", charge_first_e))
            $fatal(1, "model_scurve_tb: +charge_first_e is not given");
        if (!$value$plusargs("charge_step_e=%f", charge_step_e))
            $fatal(1, "model_scurve_tb: +charge_step_e is not given");
        if (!$value$plusargs("points=%d", points))
            $fatal(1, "model_scurve_tb: +points is not given");
        if (!$value$plusargs("rows=%d", rows))
            $fatal(1, "model_scurve_tb: +rows is not given");
        if (!$value$plusargs("vth=%f", vth_v))
            $fatal(1, "model_scurve_tb: +vth is not given");

        // Channel awake, outside a row
        in_charge_e = 0.0;
        vth = vth_v;
        bias_en = 1'b1;
        pre = 1'b0;
        restore = 1'b0;
        hold = 1'b0;
        clamp = 1'b1;
        az = 1'b1;
        thr = 1'b0;
        strobe = 1'b0;
        #(CYCLE_NS);

        for (int point = 0; point < points; point++) begin
            charge_e = charge_first_e + point * charge_step_e;
            hits = 0;
            unknown = 0;
            for (int row = 0; row < rows; row++) begin
                run_row(charge_e, decision);
                if (decision === 1'b1)
                    hits++;
                else if (decision !== 1'b0)
                    unknown++;
            end
            $display("point charge_e=%.4f vth=%.6f rows=%0d hits=%0d unknown=%0d",
                     charge_e, vth_v, rows, hits, unknown);
        end
        $display("done points=%0d", points);
        $finish;
    end

endmodule
