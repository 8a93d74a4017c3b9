`timescale 1ns/1ps

// Calibration, lock and register logic of the Laitra PLL.
module laitra_logic (
    input  logic       rst_n,
    input  logic       en,
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       late,
    input  logic       win_low,
    input  logic       win_high,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       osc_en,
    output logic [4:0] band,
    output logic [3:0] trim,
    output logic [6:0] dac,
    output logic       preset,
    output logic       clear,
    output logic       restart,
    output logic       arm,
    output logic       lock,
    output logic       cal_fail,
    output logic       ref_lost
);
    logic       ref_rst_n;
    logic       logic_clk;
    logic       logic_rst_n;
    logic       fb_rst_n;
    logic       en_now;
    logic       enable;
    logic       direct;
    logic       band_override;
    logic       clear_lost;
    logic [4:0] band_register;
    logic [6:0] dac_register;
    logic       low_now;
    logic       high_now;
    logic       track_run;
    logic       track_load;
    logic       track_end;
    logic       window;
    logic       done;
    logic       done_now;
    logic [9:0] count;
    logic       void_flag;
    logic [9:0] count_last;
    logic       void_last;
    logic       missing;
    logic       loss_event;
    logic       loss_now;
    logic       loss_seen;
    logic       lock_block;
    logic       lock_held;
    logic       lost_now;
    logic       lock_found;
    logic       lock_lost;
    logic       detect_run;
    logic [3:0] state;

    // LOGIC CLOCK
    // The logic clock rises on the first reference rising edge after the reference-domain reset
    // is released and on every second one after that, so both of its edges are reference rising
    // edges.
    reset_sync ref_reset (.clk(ref_clk), .rst_n, .rst_sync_n(ref_rst_n));

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n)
            logic_clk <= 1'b0;
        else
            logic_clk <= ~logic_clk;

    // RESETS
    reset_sync logic_reset (.clk(logic_clk), .rst_n, .rst_sync_n(logic_rst_n));
    reset_sync fb_reset    (.clk(fb_clk),    .rst_n, .rst_sync_n(fb_rst_n));

    // CROSSINGS INTO THE LOGIC CLOCK
    sync en_sync   (.clk(logic_clk), .rst_n(logic_rst_n), .d(en),         .q(en_now));
    sync done_sync (.clk(logic_clk), .rst_n(logic_rst_n), .d(done),       .q(done_now));
    sync loss_sync (.clk(logic_clk), .rst_n(logic_rst_n), .d(loss_event), .q(loss_now));
    sync lost_sync (.clk(logic_clk), .rst_n(logic_rst_n), .d(ref_lost),   .q(lost_now));
    sync low_sync  (.clk(logic_clk), .rst_n(logic_rst_n), .d(win_low),    .q(low_now));
    sync high_sync (.clk(logic_clk), .rst_n(logic_rst_n), .d(win_high),   .q(high_now));

    // FEEDBACK DOMAIN
    band_counter counter (
        .fb_clk,
        .rst_n(fb_rst_n),
        .window,
        .missing,
        .count,
        .void_flag,
        .done
    );

    watchdog reference_watchdog (
        .fb_clk,
        .rst_n(fb_rst_n),
        .ref_phase(logic_clk),
        .loss_seen,
        .clear_lost,
        .missing,
        .ref_lost,
        .loss_event,
        .lock_block
    );

    // LOGIC DOMAIN
    lock_detect detector (
        .clk(logic_clk),
        .rst_n(logic_rst_n),
        .late,
        .run(detect_run),
        .lock_found,
        .lock_lost
    );

    sequencer control (
        .clk(logic_clk),
        .rst_n(logic_rst_n),
        .enabled(en_now && enable),
        .direct,
        .band_override,
        .band_register,
        .done(done_now),
        .count,
        .void_flag,
        .window,
        .lock_found,
        .lock_lost,
        .detect_run,
        .track_run,
        .track_load,
        .loss_event(loss_now),
        .loss_seen,
        .state_code(state),
        .band,
        .osc_en,
        .preset,
        .clear,
        .restart,
        .arm,
        .lock(lock_held),
        .cal_fail,
        .count_last,
        .void_last
    );

    registers register_block (
        .clk(logic_clk),
        .rst_n(logic_rst_n),
        .addr(reg_addr),
        .wdata(reg_wdata),
        .we(reg_we),
        .rdata(reg_rdata),
        .state,
        .lock(lock_held),
        .cal_fail,
        .ref_lost(lost_now),
        .band_now(band),
        .count_last,
        .void_last,
        .dac_now(dac),
        .track_load,
        .track_end,
        .enable,
        .direct,
        .band_override,
        .clear_lost,
        .band(band_register),
        .dac_register,
        .trim
    );

    tracker dac_tracker (
        .clk(logic_clk),
        .rst_n(logic_rst_n),
        .low(low_now),
        .high(high_now),
        .run(track_run),
        .load(track_load),
        .dac_register,
        .dac,
        .track_end
    );

    // LOCK OUTPUT
    // Gated by a feedback-domain flop, because the logic clock stops with the reference.
    assign lock = lock_held && !lock_block;
endmodule
