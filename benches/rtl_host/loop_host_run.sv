`timescale 1ns/1ps

// Free-running clocks around the loop host, to read the band and trim it starts with.
module loop_host_run #(
    parameter int BAND = 16
);
    localparam real PERIOD_NS = 8.0;

    logic       ref_clk = 1'b0;
    logic       fb_clk  = 1'b0;
    logic       osc_en;
    logic [4:0] band;
    logic [3:0] trim;
    logic       preset;
    logic       clear_n;
    logic       restart_n;
    logic       arm;
    logic       lock;
    logic [6:0] dac;

    loop_host #(.BAND(BAND)) host (
        .ref_clk,
        .fb_clk,
        .late(1'b0),
        .win_low(1'b0),
        .win_high(1'b0),
        .osc_en,
        .band,
        .trim,
        .preset,
        .clear_n,
        .restart_n,
        .arm,
        .lock,
        .dac
    );

    // CLOCKS
    // First reference edge at 2 ns, as in the loop deck
    initial begin
        #2 ref_clk = 1'b1;
        forever #(PERIOD_NS / 2) ref_clk = ~ref_clk;
    end

    initial begin
        #2.5 fb_clk = 1'b1;
        forever #(PERIOD_NS / 2) fb_clk = ~fb_clk;
    end

    initial begin
        @(posedge osc_en);
        #1 $finish;
    end

    initial begin
        #(100 * PERIOD_NS);
        $display("error: loop_host_run: oscillator never enabled");
        $finish;
    end
endmodule
