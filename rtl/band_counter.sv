`timescale 1ns/1ps

// Feedback edge counter for the band search windows.
module band_counter (
    input  logic       fb_clk,
    input  logic       rst_n,      // feedback-domain reset, released on fb_clk
    input  logic       window,     // logic domain level, high for one window
    input  logic       missing,    // reference gone, from the watchdog
    output logic [9:0] count,
    output logic       void_flag,
    output logic       done        // toggle, one change a finished window
);
    logic       counting;
    logic       counting_last;
    logic [9:0] edges;
    logic       cut;

    // Start and stop both pass through this one synchroniser, so they see the same latency
    // and the count is good to one edge.
    sync window_sync (.clk(fb_clk), .rst_n, .d(window), .q(counting));

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            counting_last <= 1'b0;
            edges         <= '0;
            cut           <= 1'b0;
            count         <= '0;
            void_flag     <= 1'b0;
            done          <= 1'b0;
        end else begin
            counting_last <= counting;

            if (counting) begin
                if (edges != '1)
                    edges <= edges + 10'd1;
                if (missing)
                    cut <= 1'b1;
            end else if (counting_last) begin
                count     <= edges;
                void_flag <= cut;
                done      <= ~done;
                edges     <= '0;
                cut       <= 1'b0;
            end
        end
endmodule
