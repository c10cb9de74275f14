// Sequencer around the real-number channel, checked against a reference of the row and wake-up timing
`timescale 1ns / 1ps

module logic_tb;

    localparam int    WAKE_CYCLES = 300;
    localparam int    ROW_CYCLES = 10;
    localparam real   VTH = 0.17;
    localparam real   CLEAR_SIGMAS = 6.0;
    localparam int    SHOWN_FAILURES = 10;

    // Scenario, with fixed seeds
    localparam int    SCENARIO_SEED = 11;
    localparam int    CHARGE_SEED = 23;
    localparam int    FIRST_ROWS = 200;
    localparam int    ROUNDS = 10;
    localparam int    MIN_ROWS_BETWEEN = 30;
    localparam int    MAX_ROWS_BETWEEN = 90;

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
        .in_charge_e(in_charge_e), .vth(VTH),
        .bias_en(bias_en), .pre(pre), .restore(restore), .hold(hold), .clamp(clamp),
        .az(az), .thr(thr), .strobe(strobe), .dec(dec)
    );

    // Clock
    // Every edge falls on the 5 ns grid, also after a stop, so the stimulus
    // can keep PD's edges clear of the clock's.
    bit clock_on = 1'b1;

    always #5 if (clock_on) clk = ~clk;

    // PD is high from time zero, as it must be while the supplies rise.
    initial pd = 1'b1;

    // Model parameters, read from the same plusargs as the model
    real gain_uv_per_e, threshold_mv_per_v, offset_mv, noise_mv;
    real threshold_e, sigma_e;

    initial begin
        if (!$value$plusargs("gain_uv_per_e=%f", gain_uv_per_e)
            || !$value$plusargs("threshold_mv_per_v=%f", threshold_mv_per_v)
            || !$value$plusargs("offset_mv=%f", offset_mv)
            || !$value$plusargs("noise_mv=%f", noise_mv))
            $fatal(1, "logic_tb: the model's plusargs are not all given");
        threshold_e = (threshold_mv_per_v * VTH - offset_mv) / (gain_uv_per_e * 1.0e-3);
        sigma_e = noise_mv / (gain_uv_per_e * 1.0e-3);
    end

    function automatic real noiseless_margin_mv(input real charge_e);
        return gain_uv_per_e * 1.0e-3 * charge_e - threshold_mv_per_v * VTH + offset_mv;
    endfunction

    // Random numbers
    integer scenario_state = SCENARIO_SEED;
    integer charge_state = CHARGE_SEED;

    function real scenario_uniform(input real low, input real high);
        integer draw;
        draw = $random(scenario_state);
        return low + (high - low) * ((draw + 2147483648.0) / 4294967296.0);
    endfunction

    function int scenario_pick(input int low, input int high);
        int value;
        value = low + $rtoi(scenario_uniform(0.0, 1.0) * (high - low + 1));
        return (value > high) ? high : value;
    endfunction

    function real charge_uniform(input real low, input real high);
        integer draw;
        draw = $random(charge_state);
        return low + (high - low) * ((draw + 2147483648.0) / 4294967296.0);
    endfunction

    function int charge_pick(input int low, input int high);
        int value;
        value = low + $rtoi(charge_uniform(0.0, 1.0) * (high - low + 1));
        return (value > high) ? high : value;
    endfunction

    // Reference
    // Counts clock edges from PD's release: bias_en on the second, the first
    // row 300 edges after bias_en, READY and HIT with the first registered
    // decision. A release while CLK is high meets the clock gate's own edge,
    // which the synchroniser may count, so bias_en may then come one edge early.
    typedef enum int {POWERED_DOWN, SYNCHRONISING, WAKING, RUNNING} state_t;

    state_t ref_state = POWERED_DOWN;
    int     sync_edges;
    bit     release_clock_high;
    bit     early_bias_allowed;
    int     bias_edges;
    int     ref_k;
    int     ref_row;
    logic   expected_hit;
    bit     expected_hit_known;
    logic   expected_ready;
    logic   row_decision;
    bit     row_decision_known;
    real    row_live_charge;
    real    planned_charge [0:9];
    real    planned_offset [0:9];

    int     cycles = 0;
    int     rows = 0;
    int     decisions_unclear = 0;
    int     hits_expected = 0;
    int     misses_expected = 0;
    int     stray_charges = 0;
    int     failures = 0;
    int     power_downs = 0;
    int     short_pulses = 0;
    int     clock_stops = 0;
    int     releases_clock_high = 0;

    event   reference_stepped;

    // restore, hold, clamp, az, thr, strobe in each cycle of a row
    function automatic logic [5:0] row_phases(input int k);
        case (k)
            0:       return 6'b101100;
            1:       return 6'b001100;
            2, 3:    return 6'b010100;
            4:       return 6'b010000;
            9:       return 6'b010011;
            default: return 6'b010010;
        endcase
    endfunction

    // bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready
    localparam logic [9:0] POWER_DOWN_OUTPUTS = 10'b01_0011_0000;
    localparam logic [9:0] WAKE_OUTPUTS       = 10'b11_0011_0000;

    // Restore also rises at the falling edge half a cycle before each row,
    // in k = 9 or in the last wake-up cycle.
    localparam logic [9:0] RESTORE_OUTPUT = 10'b00_1000_0000;

    logic low_half = 1'b0;

    function automatic logic [9:0] expected_outputs();
        logic [9:0] want;
        case (ref_state)
            POWERED_DOWN, SYNCHRONISING: want = POWER_DOWN_OUTPUTS;
            WAKING:                      want = WAKE_OUTPUTS;
            default: want = {2'b10, row_phases(ref_k), expected_hit, expected_ready};
        endcase
        if (low_half && ((ref_state == RUNNING && ref_k == ROW_CYCLES - 1)
                         || (ref_state == WAKING && bias_edges == WAKE_CYCLES - 1)))
            want = want | RESTORE_OUTPUT;
        return want;
    endfunction

    // Charges of one row
    // A third of the rows hold charge well below the threshold, a third well
    // above it and a third anywhere across it. The live charge is spread over
    // k = 4 to 8. Half of the rows also get a stray charge outside that window,
    // large enough to turn any row into a hit if it were counted.
    task automatic plan_row();
        real total, share;
        int  parts, cycle;
        real low_limit, high_limit;

        for (int i = 0; i < ROW_CYCLES; i++) begin
            planned_charge[i] = 0.0;
            planned_offset[i] = charge_uniform(1.0, 9.0);
        end

        low_limit = threshold_e - 8.0 * sigma_e;
        high_limit = threshold_e + 8.0 * sigma_e;
        case (charge_pick(0, 2))
            0:       total = (low_limit > 0.0) ? charge_uniform(0.0, low_limit) : 0.0;
            1:       total = charge_uniform(high_limit, 4.0 * high_limit);
            default: total = charge_uniform(0.0, 2.0 * threshold_e);
        endcase
        if (total < 0.0) total = 0.0;

        parts = charge_pick(1, 3);
        for (int part = 0; part < parts; part++) begin
            cycle = charge_pick(4, 8);
            share = (part == parts - 1) ? total : total * charge_uniform(0.0, 1.0);
            planned_charge[cycle] += share;
            total -= share;
        end

        if (charge_pick(0, 1) == 1) begin
            case (charge_pick(0, 4))
                0, 1, 2, 3: cycle = charge_pick(0, 3);
                default:    cycle = 9;
            endcase
            planned_charge[cycle] += 2.0 * high_limit;
            stray_charges++;
        end

        row_live_charge = 0.0;
        for (int i = 4; i <= 8; i++) row_live_charge += planned_charge[i];
    endtask

    // Charge injection, a whole part at once at its offset into the cycle
    real  inject_amount;
    real  inject_delay;
    event inject_now;

    always @(inject_now) begin
        #(inject_delay) in_charge_e = in_charge_e + inject_amount;
    end

    always @(posedge pd) begin
        ref_state = POWERED_DOWN;
        expected_hit = 1'b0;
        expected_hit_known = 1'b1;
        expected_ready = 1'b0;
    end

    always @(negedge pd) begin
        ref_state = SYNCHRONISING;
        sync_edges = 0;
        early_bias_allowed = 1'b0;
        release_clock_high = clk;
        if (clk) releases_clock_high++;
    end

    task automatic start_rows();
        ref_state = RUNNING;
        ref_row = 0;
        expected_hit = 1'b0;
        expected_hit_known = 1'b1;
        expected_ready = 1'b0;
    endtask

    always @(posedge clk) begin
        cycles++;
        if (pd === 1'b0) begin
            case (ref_state)
                SYNCHRONISING: begin
                    sync_edges++;
                    if (sync_edges == 2) begin
                        ref_state = WAKING;
                        bias_edges = 0;
                    end else if (release_clock_high) begin
                        early_bias_allowed = 1'b1;
                    end
                end
                WAKING, RUNNING: begin
                    bias_edges++;
                    if (bias_edges >= WAKE_CYCLES) begin
                        if (ref_state == WAKING) start_rows();
                        ref_k = (bias_edges - WAKE_CYCLES) % ROW_CYCLES;
                        ref_row = (bias_edges - WAKE_CYCLES) / ROW_CYCLES;
                        if (ref_k == 0) begin
                            if (ref_row > 0) register_decision();
                            rows++;
                            plan_row();
                        end
                        if (ref_k == ROW_CYCLES - 1) decide_row();
                        if (planned_charge[ref_k] != 0.0) begin
                            inject_amount = planned_charge[ref_k];
                            inject_delay = planned_offset[ref_k];
                            -> inject_now;
                        end
                    end
                end
                default: ;
            endcase
        end
        -> reference_stepped;
    end

    // A decision within six sigma of the model's noise may go either way, so
    // its HIT is only checked for a known level.
    task automatic decide_row();
        real margin;
        margin = noiseless_margin_mv(row_live_charge);
        row_decision = margin > 0.0;
        row_decision_known = margin > CLEAR_SIGMAS * noise_mv || margin < -CLEAR_SIGMAS * noise_mv;
    endtask

    task automatic register_decision();
        expected_hit = row_decision;
        expected_hit_known = row_decision_known;
        expected_ready = 1'b1;
        if (!row_decision_known) decisions_unclear++;
        else if (row_decision) hits_expected++;
        else misses_expected++;
    endtask

    // Checks
    task automatic report_failure(input string what);
        failures++;
        if (failures <= SHOWN_FAILURES)
            $display("failure at %0.3f ns, cycle %0d (%s): %s", $realtime, cycles, where_text(), what);
    endtask

    function automatic string where_text();
        case (ref_state)
            POWERED_DOWN:  return "power-down";
            SYNCHRONISING: return $sformatf("release, edge %0d", sync_edges);
            WAKING:        return $sformatf("wake-up, cycle %0d", bias_edges);
            default:       return $sformatf("row %0d, k %0d", ref_row, ref_k);
        endcase
    endfunction

    function automatic logic [9:0] actual_outputs();
        return {bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready};
    endfunction

    task automatic compare(input string when);
        logic [9:0] want, mask, seen;
        string      note;
        want = expected_outputs();
        mask = 10'h3ff;
        note = "";
        if (ref_state == RUNNING && !expected_hit_known) begin
            mask[1] = 1'b0;
            note = " (hit either)";
        end
        seen = actual_outputs();
        if ((^seen) === 1'bx)
            report_failure($sformatf("%s: unknown output, bias_en pre restore hold clamp az thr strobe hit ready = %b",
                                     when, seen));
        else if ((seen & mask) !== (want & mask))
            report_failure($sformatf("%s: bias_en pre restore hold clamp az thr strobe hit ready = %b, expected %b%s",
                                     when, seen, want, note));
    endtask

    // Every output, 2 ns after each edge of CLK
    always @(posedge clk) low_half = 1'b0;
    always @(negedge clk) low_half = 1'b1;

    always @(negedge clk) begin
        #2;
        compare("cycle, second half");
    end

    always @(posedge clk) begin
        #2;
        if (early_bias_allowed && ref_state == SYNCHRONISING && bias_en === 1'b1) begin
            ref_state = WAKING;
            bias_edges = 0;
            early_bias_allowed = 1'b0;
        end
        compare("cycle");
    end

    // PD's rise clears everything at once, the model's DEC included
    always @(posedge pd) begin
        #0.001;
        compare("at PD rise");
        if (dec !== 1'b0) report_failure($sformatf("DEC %b at PD rise", dec));
    end

    // An output may change only on a rising edge of CLK or of PD, except
    // restore, which may also rise on a falling edge of CLK
    realtime    last_clock_edge = -1.0;
    realtime    last_clock_fall = -1.0;
    realtime    last_pd_rise = 0.0;
    logic [10:0] last_seen = 'x;

    always @(posedge clk) last_clock_edge = $realtime;
    always @(negedge clk) last_clock_fall = $realtime;
    always @(posedge pd) last_pd_rise = $realtime;

    // The check waits for the rest of the time step, so that the edge's own
    // time is recorded before an output that follows it in the same step.
    always @(bias_en, pre, restore, hold, clamp, az, thr, strobe, hit, ready, dec) begin
        #0;
        if ($realtime > 0.0 && $realtime != last_clock_edge && $realtime != last_pd_rise
            && !($realtime == last_clock_fall && restore === 1'b1
                 && ({actual_outputs(), dec} ^ last_seen) === {RESTORE_OUTPUT, 1'b0}))
            report_failure($sformatf("output changed between edges, bias_en pre restore hold clamp az thr strobe hit ready dec = %b",
                                     {actual_outputs(), dec}));
        last_seen = {actual_outputs(), dec};
    end

    // Stimulus
    task automatic wait_rows(input int count);
        int target;
        target = rows + count;
        while (rows < target) @(reference_stepped);
    endtask

    // A cycle of -1 waits for nothing, so PD's next edge lands among the
    // synchroniser's edges.
    task automatic wait_wake_cycle(input int cycle);
        if (cycle < 0) return;
        do @(reference_stepped);
        while (!((ref_state == WAKING && bias_edges == cycle)
                 || (ref_state == RUNNING && bias_edges >= cycle)));
    endtask

    task automatic wait_row_cycle(input int k);
        do @(reference_stepped);
        while (!(ref_state == RUNNING && ref_k == k));
    endtask

    // A delay to a time at least 0.3 ns from any clock edge, so that no edge
    // of PD and CLK coincide.
    function automatic real clear_delay(input real delay);
        real target, into_half;
        target = $realtime + delay;
        into_half = target - 5.0 * $floor(target / 5.0);
        if (into_half < 0.3) target = target + 0.3;
        else if (into_half > 4.7) target = target + 0.6;
        return target - $realtime;
    endfunction

    task automatic release_after(input real delay);
        #(clear_delay(delay));
        pd = 1'b0;
    endtask

    task automatic power_down_for(input real after, input real length);
        #(clear_delay(after));
        pd = 1'b1;
        power_downs++;
        release_after(length);
    endtask

    task automatic short_pulse(input real after);
        #(clear_delay(after));
        pd = 1'b1;
        #(clear_delay(scenario_uniform(0.1, 9.4)));
        pd = 1'b0;
        short_pulses++;
    endtask

    task automatic stop_clock(input real after);
        int steps;
        #(clear_delay(after));
        clock_on = 1'b0;
        steps = scenario_pick(4, 600);
        for (int step = 0; step < steps; step++) begin
            #5;
            compare("clock stopped");
        end
        clock_on = 1'b1;
        clock_stops++;
    endtask

    task automatic between_events();
        wait_rows(scenario_pick(MIN_ROWS_BETWEEN, MAX_ROWS_BETWEEN));
    endtask

    initial begin
        // Power-up with PD high, the clock running
        #1000;
        release_after(scenario_uniform(0.0, 10.0));
        wait_rows(FIRST_ROWS);

        for (int round = 0; round < ROUNDS; round++) begin
            // Power-down somewhere in a row
            between_events();
            wait_row_cycle(scenario_pick(0, ROW_CYCLES - 1));
            power_down_for(scenario_uniform(0.0, 10.0), scenario_uniform(50.0, 1000.0));

            // Short PD pulse in a row
            between_events();
            wait_row_cycle(scenario_pick(0, ROW_CYCLES - 1));
            short_pulse(scenario_uniform(0.0, 10.0));

            // Short PD pulse in the wake-up or the first row
            between_events();
            power_down_for(scenario_uniform(0.0, 100.0), scenario_uniform(20.0, 100.0));
            wait_wake_cycle(scenario_pick(-1, WAKE_CYCLES + ROW_CYCLES));
            short_pulse(scenario_uniform(0.0, 10.0));

            // Clock stop in a row
            between_events();
            wait_row_cycle(scenario_pick(0, ROW_CYCLES - 1));
            stop_clock(scenario_uniform(0.0, 10.0));

            // Clock stop in the wake-up
            between_events();
            power_down_for(scenario_uniform(0.0, 100.0), scenario_uniform(20.0, 100.0));
            wait_wake_cycle(scenario_pick(0, WAKE_CYCLES - 1));
            stop_clock(scenario_uniform(0.0, 10.0));
        end
        between_events();
        #3;

        $display("rows = %0d", rows);
        $display("cycles = %0d", cycles);
        $display("decisions_checked = %0d", hits_expected + misses_expected);
        $display("hits_expected = %0d", hits_expected);
        $display("misses_expected = %0d", misses_expected);
        $display("decisions_unclear = %0d", decisions_unclear);
        $display("stray_charges = %0d", stray_charges);
        $display("power_downs = %0d", power_downs);
        $display("short_pulses = %0d", short_pulses);
        $display("clock_stops = %0d", clock_stops);
        $display("releases_clock_high = %0d", releases_clock_high);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
