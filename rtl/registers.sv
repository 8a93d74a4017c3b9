`timescale 1ns/1ps

// Register block with the pump trim table.
module registers (
    input  logic       clk,              // logic clock
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    // status
    input  logic [3:0] state,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic [4:0] band_now,
    input  logic [9:0] count_last,
    input  logic       void_last,
    input  logic [6:0] dac_now,
    input  logic       track_load,       // the tracker takes DAC
    input  logic       track_end,

    // controls
    output logic       enable,
    output logic       direct,
    output logic       band_override,
    output logic       clear_lost,       // toggle
    output logic [4:0] band,
    output logic [6:0] dac_register,
    output logic [3:0] trim
);
    // RESET VALUES
    localparam logic [2:0]  CONTROL_RESET = 3'b001;        // enabled, search mode
    localparam logic [4:0]  BAND_RESET    = 5'd16;
    localparam logic [6:0]  DAC_RESET     = 7'd64;
    localparam logic [31:0] TRIM_RESET    = 32'hFFFF_F932; // group 7 in the top nibble, set from the corners' crossover
    localparam logic [2:0]  FOLLOW_RESET  = 3'b110;        // on, 4 codes a trim step

    logic [31:0] trim_table;  // byte k holds groups 2k and 2k + 1
    logic [7:0]  trim_byte;
    logic [7:0]  count_low;
    logic [1:0]  count_high;
    logic        follow_on;
    logic [1:0]  follow_scale;  // 2^scale DAC codes a trim step
    logic        follow_now;
    logic [1:0]  scale_now;
    logic [6:0]  dac_start;     // code the tracker last took from DAC
    logic [3:0]  table_trim;
    logic        above;
    logic [6:0]  distance;
    logic [6:0]  steps;
    logic [7:0]  raised;
    logic [3:0]  trim_next;

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {band_override, direct, enable} <= CONTROL_RESET;
            clear_lost   <= 1'b0;
            band         <= BAND_RESET;
            dac_register <= DAC_RESET;
            trim_table   <= TRIM_RESET;
            {follow_on, follow_scale} <= FOLLOW_RESET;
        end else if (we) begin
            case (addr)
                4'h0: begin
                    {band_override, direct, enable} <= wdata[2:0];
                    if (wdata[7])
                        clear_lost <= ~clear_lost;
                end
                4'h1: band         <= wdata[4:0];
                4'h2: dac_register <= wdata[6:0];
                4'h3: {follow_on, follow_scale} <= wdata[2:0];
                4'h4, 4'h5, 4'h6, 4'h7:
                    trim_table[{addr[1:0], 3'b000} +: 8] <= wdata;
                default: ;
            endcase
        end

    // TRIM BY BAND GROUP
    assign table_trim = trim_table[{band_now[4:2], 2'b00} +: 4];

    // TRIM FOLLOWING THE DAC
    // The pump gains current as the die heats and the tracked code falls, so the trim drops one step every
    // 2^scale codes below the code last loaded and rises likewise above it, rounded towards the table's entry.
    // FOLLOW is taken with the code, because a write in lock would move the trim by several steps at once.
    // The trim is registered, one logic cycle behind the band, to keep the sums off the path to the pump.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dac_start               <= DAC_RESET;
            {follow_now, scale_now} <= FOLLOW_RESET;
        end else if (track_load) begin
            dac_start               <= dac_register;
            {follow_now, scale_now} <= {follow_on, follow_scale};
        end

    assign above    = dac_now > dac_start;
    assign distance = above ? dac_now - dac_start : dac_start - dac_now;
    assign steps    = follow_now ? distance >> scale_now : 7'd0;
    assign raised   = {4'b0, table_trim} + {1'b0, steps};

    assign trim_next = above                       ? (raised > 8'd15 ? 4'd15 : raised[3:0])
                     : steps >= {3'b0, table_trim} ? 4'd0
                     :                               table_trim - steps[3:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim <= TRIM_RESET[3:0];
        else
            trim <= trim_next;

    // READS
    assign {count_high, count_low} = count_last;
    assign trim_byte = trim_table[{addr[1:0], 3'b000} +: 8];

    always_comb
        case (addr)
            4'h0:    rdata = {5'b0, band_override, direct, enable};
            4'h1:    rdata = {3'b0, band};
            4'h2:    rdata = {1'b0, dac_register};
            4'h3:    rdata = {5'b0, follow_on, follow_scale};
            4'h4, 4'h5, 4'h6, 4'h7:
                     rdata = trim_byte;
            4'h8:    rdata = {track_end, ref_lost, cal_fail, lock, state};
            4'h9:    rdata = {3'b0, band_now};
            4'hA:    rdata = {4'b0, trim};
            4'hB:    rdata = {1'b0, dac_now};
            4'hC:    rdata = count_low;
            4'hD:    rdata = {void_last, 5'b0, count_high};
            default: rdata = 8'h00;
        endcase
endmodule
