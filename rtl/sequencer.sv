`timescale 1ns/1ps

// Start-up sequencer with the binary band search, lock and relock.
module sequencer (
    input  logic       clk,             // logic clock
    input  logic       rst_n,
    input  logic       enabled,         // en pin and CONTROL.enable
    input  logic       direct,          // CONTROL.direct
    input  logic       band_override,   // CONTROL.band_override
    input  logic [4:0] band_register,

    // band counter, read after its done toggle
    input  logic       done,
    input  logic [9:0] count,
    input  logic       void_flag,
    output logic       window,

    // lock detect
    input  logic       lock_found,
    input  logic       lock_lost,
    output logic       detect_run,

    // tracking
    output logic       track_run,
    output logic       track_load,

    // reference loss, toggle and acknowledge
    input  logic       loss_event,
    output logic       loss_seen,

    output logic [3:0] state_code,
    output logic [4:0] band,
    output logic       osc_en,
    output logic       preset,
    output logic       clear,
    output logic       restart,
    output logic       arm,
    output logic       lock,
    output logic       cal_fail,
    output logic [9:0] count_last,
    output logic       void_last
);
    localparam int WAIT_CYCLES    = 63;   // 1 us start-up and preset
    localparam int SKIP_CYCLES    = 4;    // 8 feedback cycles after a band change
    localparam int WINDOW_CYCLES  = 128;  // 256 reference cycles
    localparam int TIMEOUT_CYCLES = 187;  // 2.99 us from window start, inside 3 us
    localparam int RELOCK_CYCLES  = 313;  // 5 us
    localparam int DIRECT_CYCLES  = 8;    // oscillator start-up in register mode

    localparam logic [9:0] TARGET     = 10'd256;  // count at 4.0 GHz
    localparam logic [9:0] SLOW_LIMIT = 10'd255;  // code 0 below this fails
    localparam logic [9:0] FAST_LIMIT = 10'd257;  // code 31 above this fails

    typedef enum logic [3:0] {
        OFF     = 4'd0,
        WAIT    = 4'd1,
        SKIP    = 4'd2,
        COUNT   = 4'd3,
        DECIDE  = 4'd4,
        RELEASE = 4'd5,
        ACQUIRE = 4'd6,
        LOCKED  = 4'd7,
        DIRECT  = 4'd8,
        FAIL    = 4'd9
    } state_t;

    state_t     state;
    state_t     next_state;
    logic [8:0] timer;
    logic [4:0] trial;           // bit under test, one-hot
    logic       sixth;           // code 0 counted in a sixth window
    logic [9:0] count_c;         // count of c, the highest code still too fast
    logic [9:0] count_next;      // count of c + 1, the last trial cleared
    logic       direct_mode;
    logic       relock;
    logic       locked_since_search;
    logic       done_seen;
    logic       done_now;
    logic       loss_now;
    logic       result;
    logic       keep;
    logic       choose_c;
    logic       osc_en_next;
    logic       preset_next;
    logic       clear_next;
    logic       restart_next;
    logic       arm_next;

    function automatic logic [9:0] distance(input logic [9:0] value);
        distance = value > TARGET ? value - TARGET : TARGET - value;
    endfunction

    // EVENTS
    assign done_now = done != done_seen;
    assign loss_now = loss_event != loss_seen;
    assign result   = state == COUNT && done_now && timer >= 9'(WINDOW_CYCLES);

    // DECISIONS
    assign keep     = count > TARGET;  // oscillator still too fast
    assign choose_c = distance(count_c) < distance(count_next);

    assign state_code = state;
    assign detect_run = state == ACQUIRE || state == LOCKED;

    // The DAC code comes from the register on every start, a new search included, and is kept
    // over a relock.
    assign track_run  = state == LOCKED;
    assign track_load = state == OFF || state == WAIT || state == DIRECT;

    // NEXT STATE
    always_comb begin
        next_state = state;

        case (state)
            OFF:
                if (enabled && direct)
                    next_state = DIRECT;
                else if (enabled)
                    next_state = WAIT;

            WAIT:
                if (timer == 9'(WAIT_CYCLES - 1) && band_override)
                    next_state = RELEASE;
                else if (timer == 9'(WAIT_CYCLES - 1))
                    next_state = SKIP;

            SKIP:
                if (timer == 9'(SKIP_CYCLES - 1))
                    next_state = COUNT;

            COUNT:
                if (result && (void_flag || (!sixth && trial != 5'b00001)))
                    next_state = SKIP;
                else if (result)
                    next_state = DECIDE;
                else if (timer == 9'(TIMEOUT_CYCLES - 1))
                    next_state = FAIL;

            DECIDE:
                if (band == 5'd0 && !sixth)
                    next_state = SKIP;
                else
                    next_state = RELEASE;

            RELEASE:
                next_state = ACQUIRE;

            ACQUIRE:
                if (loss_now && (locked_since_search || direct_mode))
                    next_state = RELEASE;
                else if (loss_now)
                    next_state = WAIT;
                else if (lock_found)
                    next_state = LOCKED;
                else if (relock && timer == 9'(RELOCK_CYCLES - 1) && direct_mode)
                    next_state = DIRECT;
                else if (relock && timer == 9'(RELOCK_CYCLES - 1))
                    next_state = WAIT;

            LOCKED:
                if (loss_now || lock_lost)
                    next_state = RELEASE;

            DIRECT:
                if (timer == 9'(DIRECT_CYCLES - 1))
                    next_state = ACQUIRE;

            FAIL:
                next_state = FAIL;

            default:
                next_state = OFF;
        endcase

        if (!enabled)
            next_state = OFF;
    end

    // STATE AND TIMER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= OFF;
            timer     <= '0;
            done_seen <= 1'b0;
            loss_seen <= 1'b0;
        end else begin
            state     <= next_state;
            done_seen <= done;
            loss_seen <= loss_event;

            if (next_state != state)
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 9'd1;
        end

    // SEARCH AND CODE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band                <= '0;
            trial               <= '0;
            sixth               <= 1'b0;
            count_c             <= '0;
            count_next          <= '0;
            count_last          <= '0;
            void_last           <= 1'b0;
            cal_fail            <= 1'b0;
            direct_mode         <= 1'b0;
            relock              <= 1'b0;
            locked_since_search <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    band        <= band_register;
                    direct_mode <= direct;
                    if (enabled)
                        cal_fail <= 1'b0;
                end

                WAIT:
                    if (next_state == SKIP) begin
                        band                <= 5'b10000;
                        trial               <= 5'b10000;
                        sixth               <= 1'b0;
                        locked_since_search <= 1'b0;
                        cal_fail            <= 1'b0;
                    end else if (next_state == RELEASE) begin
                        band   <= band_register;
                        relock <= 1'b0;
                    end

                COUNT:
                    if (result) begin
                        count_last <= count;
                        void_last  <= void_flag;

                        // A window cut by a reference loss restarts the search from the MSB.
                        if (void_flag) begin
                            band  <= 5'b10000;
                            trial <= 5'b10000;
                            sixth <= 1'b0;
                        end else if (sixth) begin
                            count_c <= count;
                        end else begin
                            if (keep)
                                count_c <= count;
                            else
                                count_next <= count;
                            band  <= (keep ? band : band & ~trial) | (trial >> 1);
                            trial <= trial >> 1;
                        end
                    end else if (next_state == FAIL) begin
                        cal_fail <= 1'b1;
                    end

                // The nearer of c and c + 1 to the target is kept, c + 1 on a tie. Code 31 has
                // no c + 1 and code 0 has its own window first.
                DECIDE:
                    if (next_state == SKIP) begin
                        sixth <= 1'b1;
                    end else begin
                        relock <= 1'b0;
                        if (band == 5'd31)
                            cal_fail <= count_c > FAST_LIMIT;
                        else begin
                            if (sixth)
                                cal_fail <= count_c < SLOW_LIMIT;
                            if (!choose_c)
                                band <= band + 5'd1;
                        end
                    end

                ACQUIRE:
                    if (next_state == RELEASE)
                        relock <= 1'b1;
                    else if (next_state == LOCKED)
                        locked_since_search <= 1'b1;

                LOCKED:
                    if (next_state == RELEASE)
                        relock <= 1'b1;

                DIRECT:
                    relock <= 1'b0;

                default: ;
            endcase
        end

    // CONTROLS
    // Decoded from the next state and registered, so that every control changes cleanly on a
    // logic clock edge.
    always_comb begin
        {osc_en_next, preset_next, clear_next, restart_next, arm_next} = 5'b10100;

        case (next_state)
            OFF:                   {osc_en_next, clear_next, restart_next} = 3'b011;
            WAIT, SKIP, COUNT,
            DECIDE:                preset_next = 1'b1;
            RELEASE:               {restart_next, arm_next} = {1'b1, direct_mode};
            ACQUIRE:               {clear_next, arm_next} = {1'b0, direct_mode};
            LOCKED:                {clear_next, arm_next} = 2'b01;
            DIRECT:                {restart_next, arm_next} = 2'b11;
            FAIL:                  {preset_next, restart_next} = 2'b11;
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            osc_en  <= 1'b0;
            preset  <= 1'b0;
            clear   <= 1'b1;
            restart <= 1'b1;
            arm     <= 1'b0;
            lock    <= 1'b0;
            window  <= 1'b0;
        end else begin
            osc_en  <= osc_en_next;
            preset  <= preset_next;
            clear   <= clear_next;
            restart <= restart_next;
            arm     <= arm_next;
            lock    <= next_state == LOCKED;
            window  <= next_state == COUNT && (state != COUNT || timer < 9'(WINDOW_CYCLES - 1));
        end
endmodule
