`timescale 1ns/1ps

// Feedback-clock watchdog that flags a missing reference without the logic clock.
module watchdog (
    input  logic fb_clk,
    input  logic rst_n,       // feedback-domain reset, released on fb_clk
    input  logic ref_phase,   // logic clock, changes on every reference edge
    input  logic loss_seen,   // toggle, follows loss_event once the logic has acted
    input  logic clear_lost,  // toggle, one change a CONTROL[7] write
    output logic missing,
    output logic ref_lost,
    output logic loss_event,  // toggle, one change a detected loss
    output logic lock_block
);
    localparam int QUIET_EDGES = 8;  // feedback edges with no reference edge

    logic       phase;
    logic       phase_last;
    logic       seen;
    logic       clear_now;
    logic       clear_last;
    logic [3:0] quiet;
    logic       ref_edge;
    logic       fire;

    // CROSSINGS
    sync phase_sync (.clk(fb_clk), .rst_n, .d(ref_phase),  .q(phase));
    sync seen_sync  (.clk(fb_clk), .rst_n, .d(loss_seen),  .q(seen));
    sync clear_sync (.clk(fb_clk), .rst_n, .d(clear_lost), .q(clear_now));

    // REFERENCE EDGES
    // The logic clock changes every 8 ns and is sampled here every 6.8 to 9.2 ns (feedback at
    // 109 to 147 MHz). At most two samples fit in one 8 ns level, and a sample that jumps a whole
    // level needs a step above 8 ns, after which the next step lands on the other level. Equal
    // samples therefore come in runs of two (three with a metastable sample), never eight.
    assign ref_edge = phase != phase_last;
    assign fire     = !ref_edge && quiet == 4'(QUIET_EDGES - 1);
    assign missing  = quiet == 4'(QUIET_EDGES);

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            phase_last <= 1'b0;
            clear_last <= 1'b0;
            quiet      <= '0;
            ref_lost   <= 1'b0;
            loss_event <= 1'b0;
            lock_block <= 1'b0;
        end else begin
            phase_last <= phase;
            clear_last <= clear_now;

            if (ref_edge)
                quiet <= '0;
            else if (!missing)
                quiet <= quiet + 4'd1;

            // STICKY FLAG
            if (fire)
                ref_lost <= 1'b1;
            else if (clear_now != clear_last)
                ref_lost <= 1'b0;

            // LOCK GATE
            // Held until the logic has acknowledged the loss, so that lock cannot return for
            // the few cycles between the reference coming back and the sequencer clearing it.
            if (fire) begin
                loss_event <= ~loss_event;
                lock_block <= 1'b1;
            end else if (seen == loss_event) begin
                lock_block <= 1'b0;
            end
        end
endmodule
