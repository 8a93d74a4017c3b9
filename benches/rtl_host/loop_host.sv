`timescale 1ns/1ps

// Bench host that resets the logic and starts it in register mode on one band.
module loop_host #(
    parameter int  BAND     = 16,
    parameter real RESET_NS = 1.0   // before the first reference edge
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       late,
    input  logic       win_low,
    input  logic       win_high,
    output logic       osc_en,
    output logic [4:0] band,
    output logic [3:0] trim,
    output logic       preset,
    output logic       clear_n,
    output logic       restart_n,
    output logic       arm,
    output logic       lock,
    output logic [6:0] dac
);
    localparam logic [3:0] CONTROL_ADDR   = 4'h0;
    localparam logic [3:0] BAND_ADDR      = 4'h1;
    localparam logic [7:0] CONTROL_DIRECT = 8'h03;  // enable and register mode
    localparam int         WRITE_TRIES    = 16;     // reference cycles

    logic       rst_n;
    logic       en;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic       clear;
    logic       restart;
    logic       cal_fail;
    logic       ref_lost;
    logic [6:0] dac_code;

    laitra_logic logic_core (
        .rst_n,
        .en,
        .ref_clk,
        .fb_clk,
        .late,
        .win_low,
        .win_high,
        .reg_addr,
        .reg_wdata,
        .reg_we,
        .reg_rdata,
        .osc_en,
        .band,
        .trim,
        .dac(dac_code),
        .preset,
        .clear,
        .restart,
        .arm,
        .lock,
        .cal_fail,
        .ref_lost
    );

    // OUTPUTS
    // d_cosim holds every output low through the operating point, so clear and restart leave as
    // their complements and the deck's bridge inverts them. The PFD and the divider then start in
    // reset, as the logic's own reset leaves them. The tracking DAC's top bit leaves the same way,
    // so that the operating point finds the DAC at its reset code (1000000), not at code 0.
    assign clear_n   = ~clear;
    assign restart_n = ~restart;
    assign dac       = {~dac_code[6], dac_code[5:0]};

    // REGISTER WRITES
    // A write is held over reference falling edges until it reads back, so it waits out the
    // reset synchronisers and is sampled by exactly one logic clock edge.
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        for (int tries = 0; tries < WRITE_TRIES && reg_rdata !== data; tries++)
            @(negedge ref_clk);
        if (reg_rdata !== data)
            $display("error: loop_host: register %0h reads %h after writing %h", address, reg_rdata, data);
        reg_we = 1'b0;
    endtask

    // SEQUENCE
    // en is high from reset, so the logic leaves OFF on the first logic clock edge that its reset and en
    // synchronisers allow (reference edge 10). The BAND and CONTROL writes land on the two logic clock
    // edges before it. The reset is assigned at time 0, not declared with its value, so that the
    // flip-flops see its edge.
    initial begin
        {rst_n, reg_we, reg_addr, reg_wdata} = '0;
        en = 1'b1;
        #(RESET_NS) rst_n = 1'b1;
        write(BAND_ADDR, 8'(BAND));
        write(CONTROL_ADDR, CONTROL_DIRECT);
        @(posedge osc_en);
        #0.1;
        if (band !== 5'(BAND))
            $display("error: loop_host: band %0d in use, not %0d", band, BAND);
        if (preset || !arm)
            $display("error: loop_host: the logic started a band search, not register mode");
        $display("loop_host: register mode at %0.3f ns, band %0d, trim %0d", $realtime, band, trim);
    end

    always @(posedge lock)
        $display("loop_host: lock at %0.3f ns", $realtime);

    always @(negedge lock)
        if (osc_en)
            $display("loop_host: lock lost at %0.3f ns", $realtime);
endmodule
