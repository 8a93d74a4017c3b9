`timescale 1ns/1ps

// Lock and loss-of-lock counters on the PFD late flag.
module lock_detect (
    input  logic clk,         // logic clock
    input  logic rst_n,
    input  logic late,
    input  logic run,         // counting while acquiring or locked
    output logic lock_found,
    output logic lock_lost
);
    localparam int LOCK_CYCLES = 64;  // clean reference cycles in a row
    localparam int LOSS_CYCLES = 16;  // late reference cycles in a row

    logic       late_rise;
    logic       late_fall;
    logic [6:0] clean_run;
    logic [4:0] late_run;

    // LATE SAMPLES
    // Both logic clock edges are reference rising edges, so late is taken once a reference
    // cycle. Each sample then settles for a full reference period before the counters read it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            late_rise <= 1'b1;
        else
            late_rise <= late;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            late_fall <= 1'b1;
        else
            late_fall <= late;

    // RUN LENGTHS
    // late_rise is the older sample and late_fall the newer one.
    assign lock_found = clean_run >= 7'(LOCK_CYCLES);
    assign lock_lost  = late_run >= 5'(LOSS_CYCLES);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clean_run <= '0;
            late_run  <= '0;
        end else if (!run) begin
            clean_run <= '0;
            late_run  <= '0;
        end else begin
            if (late_fall)
                clean_run <= '0;
            else if (late_rise)
                clean_run <= 7'd1;
            else if (!lock_found)
                clean_run <= clean_run + 7'd2;

            if (!late_fall)
                late_run <= '0;
            else if (!late_rise)
                late_run <= 5'd1;
            else if (!lock_lost)
                late_run <= late_run + 5'd2;
        end
endmodule
