// PopHit sequencer. It wakes the channel after power-down and then runs the
// ten-cycle row of restore, clamp, auto-zero, threshold and strobe, registering
// the discriminator's decision as HIT and raising READY with the first one.
// Restore starts at the falling clock edge half a cycle before its row, so it
// lasts one and a half cycles; every other output changes on rising edges.
// PD resets every flop at once, and its release is synchronised by two flops,
// after which bias_en rises and the first row starts 300 cycles later, with
// pre held until then. PD must be high while the supplies rise.

`timescale 1ns / 1ps

module pophit_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic dec,
    output logic bias_en,
    output logic pre,
    output logic restore,
    output logic hold,
    output logic clamp,
    output logic az,
    output logic thr,
    output logic strobe,
    output logic hit,
    output logic ready
);

    localparam int WAKE_CYCLES = 300;
    localparam int ROW_CYCLES  = 10;

    // The clock is gated by a plain AND with PD low, so nothing toggles in
    // power-down. Every flop is held in reset by PD while the gate is closed,
    // and a rising edge at PD's fall only reaches flops whose D equals their
    // reset value, except sync_a, which is what the second stage is for.
    logic gated_clk;
    assign gated_clk = clk & ~pd;

    // PD release synchroniser
    logic sync_a, sync_b;

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            sync_a <= 1'b0;
            sync_b <= 1'b0;
        end else begin
            sync_a <= 1'b1;
            sync_b <= sync_a;
        end
    end

    assign bias_en = sync_b;

    // Wake-up and row counter
    // One counter serves both: 0..299 from bias_en to the first row, then k = 0..9.
    logic [8:0] count, count_next;
    logic       running, running_next;

    // A count past its end, which only a disturbed state can hold, wraps to
    // zero at the next edge, so the phases are right again within one row.
    always_comb begin
        running_next = running;
        count_next   = count;
        if (running) begin
            count_next = (count >= ROW_CYCLES - 1) ? '0 : count + 1'b1;
        end else if (sync_b) begin
            if (count >= WAKE_CYCLES - 1) begin
                running_next = 1'b1;
                count_next   = '0;
            end else begin
                count_next = count + 1'b1;
            end
        end
    end

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            running <= 1'b0;
            count   <= '0;
        end else begin
            running <= running_next;
            count   <= count_next;
        end
    end

    // Phases
    // Registered from the next state, so each phase changes on the clock edge
    // that starts its cycle and never glitches. The feedback gate is on VFB
    // while restore and hold are both low: in power-down, in wake-up and in
    // k = 1, where VFB charges the gate close to OUT before hold ties it there.
    logic restore_row, restore_early;

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            pre         <= 1'b1;
            restore_row <= 1'b0;
            hold        <= 1'b0;
            clamp       <= 1'b1;
            az          <= 1'b1;
            thr         <= 1'b0;
            strobe      <= 1'b0;
        end else begin
            pre         <= !running_next;
            restore_row <= running_next && count_next == 0;
            hold        <= running_next && count_next >= 2;
            clamp       <= !running_next || count_next < 2;
            az          <= !running_next || count_next < 4;
            thr         <= running_next && count_next >= 5;
            strobe      <= running_next && count_next == ROW_CYCLES - 1;
        end
    end

    // Early restore
    // A latch, open while the gated clock is low, passes the same next state
    // that the rising edge starting k = 0 will register, so restore rises at
    // the falling edge in k = 9 (or in the last wake-up cycle) and falls with
    // k = 1, after this latch has dropped at the falling edge in k = 0. Its
    // input only changes just after rising edges, while it is shut, and the
    // two overlap, so their OR has no glitch. In power-down the clock gate
    // holds the latch open on the reset state. The strobe's latch has decided
    // by then, and in that half cycle the clamp is still open, so a saturated
    // OUT falls back with NC floating before the clamp puts C_CL on it. A
    // falling-edge flop did the same but made synthesis invert the clock at
    // every other flop.
    always_latch begin
        if (!gated_clk)
            restore_early = running_next && count_next == 0;
    end

    assign restore = restore_row | restore_early;

    // Decision register
    // The strobe is high during k = 9 only, so its next edge is k = 0 of the
    // following row, where DEC is held by the latch through its precharge.
    // READY and HIT are also cleared whenever the row counter is not running.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            hit   <= 1'b0;
            ready <= 1'b0;
        end else if (!running) begin
            hit   <= 1'b0;
            ready <= 1'b0;
        end else if (strobe) begin
            hit   <= dec;
            ready <= 1'b1;
        end
    end

endmodule
