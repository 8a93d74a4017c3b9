`timescale 1ns/1ps

// Background tracking of the DAC code from the vctrl window comparators.
module tracker #(
    parameter logic [6:0] RESET_CODE = 7'd64  // DAC_RESET of the registers
) (
    input  logic       clk,            // logic clock
    input  logic       rst_n,
    input  logic       low,            // vctrl below the window, synchronised
    input  logic       high,           // vctrl above the window, synchronised
    input  logic       run,            // locked
    input  logic       load,           // take the code from the register
    input  logic [6:0] dac_register,
    output logic [6:0] dac,
    output logic       track_end
);
    localparam int HOLD_CYCLES = 125;  // 2 us

    logic [6:0] held;       // cycles in a row with one flag, up to the last
    logic       held_high;  // which flag
    logic       flag;
    logic       at_bottom;
    logic       at_top;

    // FLAGS
    // A sample with both comparators set gives no direction and ends the run.
    assign flag      = low != high;
    assign at_bottom = dac == 7'd0;
    assign at_top    = dac == 7'd127;

    // Reported only while locked, because vctrl leaves the window in every acquisition.
    assign track_end = run && ((low && at_bottom) || (high && at_top));

    // CODE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dac       <= RESET_CODE;
            held      <= '0;
            held_high <= 1'b0;
        end else if (load) begin
            dac  <= dac_register;
            held <= '0;
        end else if (!run || !flag) begin
            held <= '0;
        end else begin
            held_high <= high;

            if (held != '0 && held_high != high)
                held <= 7'd1;
            else if (held == 7'(HOLD_CYCLES - 1)) begin
                held <= '0;
                if (high && !at_top)
                    dac <= dac + 7'd1;
                else if (low && !at_bottom)
                    dac <= dac - 7'd1;
            end else
                held <= held + 7'd1;
        end
endmodule
