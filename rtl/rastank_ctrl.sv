// Rastank control logic: start-up, band search, swing calibration, handoff, lock watch and gain trim.

`timescale 1ns / 1ps

module rastank_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic       fired,
    input  logic       slip,
    input  logic       amp_hi,
    output logic       en,
    output logic [2:0] band,
    output logic [2:0] tail,
    output logic       preset,
    output logic       help_en,
    output logic       ss_en,
    output logic [3:0] trim,
    output logic [3:0] amp_sel,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       locked,
    output logic       cal_fail
);

    // TIMING, IN LOGIC CYCLES
    localparam int EN_LOW_CYCLES  = 4;
    localparam int PRESET_CYCLES  = 32;
    localparam int BAND_SETTLE    = 8;
    localparam int HELP_TIMEOUT   = 250;   // 4 us
    localparam int QUIET_CYCLES   = 96;
    localparam int HANDOFF_CYCLES = 8;
    localparam int WATCH_CYCLES   = 1024;
    localparam int AMP_STEP       = 5;

    // REGISTER ADDRESSES
    localparam logic [3:0] A_CTRL       = 4'h0;
    localparam logic [3:0] A_FORCE      = 4'h1;
    localparam logic [3:0] A_FORCE_SW   = 4'h2;
    localparam logic [3:0] A_FORCE_CODE = 4'h3;
    localparam logic [3:0] A_FORCE_AMP  = 4'h4;
    localparam logic [3:0] A_STATUS     = 4'h5;
    localparam logic [3:0] A_COUNT      = 4'h6;
    localparam logic [3:0] A_CAL        = 4'h7;
    localparam logic [3:0] A_TARGET     = 4'h8;
    localparam logic [3:0] A_UNION_LOW  = 4'h9;
    localparam logic [3:0] A_UNION_HIGH = 4'hA;
    localparam logic [3:0] A_LOCK_TOL   = 4'hB;
    localparam logic [3:0] A_TERM_ADDR  = 4'hC;
    localparam logic [3:0] A_TERM_DATA  = 4'hD;
    localparam logic [3:0] A_POSITION   = 4'hE;
    localparam logic [3:0] A_SEQUENCE   = 4'hF;

    typedef enum logic [3:0] {
        S_EN_LOW  = 4'd0,
        S_PRESET  = 4'd1,
        S_BAND    = 4'd2,
        S_COUNT   = 4'd3,
        S_DECIDE  = 4'd4,
        S_TAIL    = 4'd5,
        S_SWING   = 4'd6,
        S_HELP    = 4'd7,
        S_HANDOFF = 4'd8,
        S_LOCK    = 4'd9,
        S_FAIL    = 4'd10
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // FLAGS AND SWING COMPARATOR
    logic fired_seen, slip_seen, amp_high;
    logic [1:0] amp_pipe;

    rastank_flag fired_flag (.clk(clk), .reset_n(reset_n), .pulse(fired), .seen(fired_seen));
    rastank_flag slip_flag  (.clk(clk), .reset_n(reset_n), .pulse(slip),  .seen(slip_seen));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) amp_pipe <= 2'b00;
        else          amp_pipe <= {amp_pipe[0], amp_hi};

    assign amp_high = amp_pipe[1];

    // FREQUENCY COUNTER
    logic       count_start, count_done;
    logic [7:0] count_value;

    rastank_counter counter (
        .clk(clk), .reset_n(reset_n), .fdiv(fdiv),
        .start(count_start), .done(count_done), .count(count_value)
    );

    // REGISTER BLOCK
    logic       restart_request, relock_request;
    logic [7:0] force_mask;
    logic [3:0] force_switch;
    logic [2:0] force_band, force_tail;
    logic [3:0] force_trim, force_amp;
    logic [3:0] tail_threshold;
    logic [7:0] target, union_low, union_high, lock_tol;
    logic [4:0] term_addr;
    logic [3:0] terms [0:31];               // 0-15 swing, 16-23 band, 24-30 position -3..+3

    // trim terms at reset, signed; position terms stay 0 so the count's window phase cannot move the trim
    function automatic logic [3:0] term_reset(input int index);
        case (index)
            0, 1:               term_reset = 4'd3;
            2, 3:               term_reset = 4'd2;
            4, 5:               term_reset = 4'd1;
            9, 10:              term_reset = 4'hF;
            11, 12:             term_reset = 4'hE;
            13, 14, 15:         term_reset = 4'hD;
            default:            term_reset = 4'd0;
        endcase
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            restart_request <= 1'b0;
            relock_request  <= 1'b0;
            force_mask      <= 8'h00;
            force_switch    <= 4'h0;
            force_band      <= 3'd0;
            force_tail      <= 3'd0;
            force_trim      <= 4'd8;
            force_amp       <= 4'd0;
            tail_threshold  <= 4'd8;
            target          <= 8'd128;
            union_low       <= 8'd104;
            union_high      <= 8'd152;
            lock_tol        <= 8'd2;
            term_addr       <= 5'd0;
            for (int i = 0; i < 32; i++) terms[i] <= term_reset(i);
        end else begin
            restart_request <= reg_we && reg_addr == A_CTRL && reg_wdata[0];
            relock_request  <= reg_we && reg_addr == A_CTRL && reg_wdata[1];
            if (reg_we) begin
                case (reg_addr)
                    A_FORCE:      force_mask <= reg_wdata;
                    A_FORCE_SW:   {force_band, force_switch} <= reg_wdata[6:0];
                    A_FORCE_CODE: {force_trim, force_tail} <= {reg_wdata[7:4], reg_wdata[2:0]};
                    A_FORCE_AMP:  {tail_threshold, force_amp} <= reg_wdata;
                    A_TARGET:     target <= reg_wdata;
                    A_UNION_LOW:  union_low <= reg_wdata;
                    A_UNION_HIGH: union_high <= reg_wdata;
                    A_LOCK_TOL:   lock_tol <= reg_wdata;
                    A_TERM_ADDR:  term_addr <= reg_wdata[4:0];
                    A_TERM_DATA:  if (term_addr != 5'd31) terms[term_addr] <= reg_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // SEQUENCER STATE
    state_t      state;
    logic [10:0] timer;
    logic [6:0]  quiet;
    logic [1:0]  band_bit;
    logic [2:0]  band_code;
    logic        found, probe_zero;
    logic [7:0]  count_above, count_below, count_kept;
    logic        en_q, preset_q, help_q, ss_q, locked_q, fail_q;
    logic [3:0]  trim_q;
    logic        trim_pending;

    // SWING SEARCH STATE
    logic        amp_start, amp_tail_mode, amp_busy, amp_done;
    logic [1:0]  amp_bit;
    logic [2:0]  amp_timer;
    logic [2:0]  tail_code;
    logic [3:0]  amp_code, swing_code;

    // TRIM TARGET
    logic signed [8:0] position;
    logic [2:0]        position_index;
    logic signed [6:0] trim_sum;
    logic [3:0]        trim_target;

    assign position = $signed({1'b0, count_kept}) - $signed({1'b0, target});

    always_comb begin
        if (position < -9'sd3)     position_index = 3'd0;
        else if (position > 9'sd3) position_index = 3'd6;
        else                       position_index = 3'(position + 9'sd3);
        trim_sum = 7'sd8
                 + 7'($signed(terms[{1'b0, swing_code}]))
                 + 7'($signed(terms[{2'b10, band_code}]))
                 + 7'($signed(terms[{2'b11, position_index}]));
        if (trim_sum < 7'sd0)       trim_target = 4'd0;
        else if (trim_sum > 7'sd15) trim_target = 4'd15;
        else                        trim_target = 4'(trim_sum);
    end

    // COUNT CHECKS
    logic outside_union, count_at_target, lock_count_bad;
    logic [7:0] above_error, below_error, lock_error;

    assign outside_union   = count_value < union_low || count_value > union_high;
    assign count_at_target = count_value >= target;
    assign above_error     = count_above - target;
    assign below_error     = target - count_below;
    assign lock_error      = count_at_target ? count_value - target : target - count_value;
    assign lock_count_bad  = lock_error > lock_tol;

    // SEQUENCER
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= S_EN_LOW;
            timer        <= '0;
            quiet        <= '0;
            band_bit     <= 2'd2;
            band_code    <= 3'd4;
            found        <= 1'b0;
            probe_zero   <= 1'b0;
            count_above  <= 8'd0;
            count_below  <= 8'd0;
            count_kept   <= 8'd128;
            en_q         <= 1'b0;
            preset_q     <= 1'b0;
            help_q       <= 1'b0;
            ss_q         <= 1'b0;
            locked_q     <= 1'b0;
            fail_q       <= 1'b0;
            trim_q       <= 4'd8;
            trim_pending <= 1'b0;
            count_start  <= 1'b0;
            amp_start    <= 1'b0;
            amp_tail_mode <= 1'b0;
        end else begin
            count_start <= 1'b0;
            amp_start   <= 1'b0;
            timer       <= timer + 1'b1;

            if (restart_request) begin
                state <= S_EN_LOW;
                timer <= '0;
            end else begin
                case (state)
                    // step 1: en pulsed low, then en and preset for the start-up wait
                    S_EN_LOW: begin
                        en_q     <= 1'b0;
                        preset_q <= 1'b0;
                        help_q   <= 1'b0;
                        ss_q     <= 1'b0;
                        locked_q <= 1'b0;
                        fail_q   <= 1'b0;
                        if (timer == EN_LOW_CYCLES - 1) begin
                            state    <= S_PRESET;
                            timer    <= '0;
                            en_q     <= 1'b1;
                            preset_q <= 1'b1;
                        end
                    end

                    S_PRESET:
                        if (timer == PRESET_CYCLES - 1) begin
                            state      <= S_BAND;
                            timer      <= '0;
                            band_code  <= 3'd4;
                            band_bit   <= 2'd2;
                            found      <= 1'b0;
                            probe_zero <= 1'b0;
                        end

                    // step 2: bisection, frequency falls as the band code rises
                    S_BAND:
                        if (timer == BAND_SETTLE - 1) begin
                            state       <= S_COUNT;
                            count_start <= 1'b1;
                        end

                    S_COUNT:
                        if (count_done) begin
                            timer <= '0;
                            if (outside_union) begin
                                state <= S_EN_LOW;
                            end else if (probe_zero) begin
                                state <= S_DECIDE;
                                if (count_at_target) begin
                                    found       <= 1'b1;
                                    count_above <= count_value;
                                end
                            end else begin
                                if (count_at_target) begin
                                    found       <= 1'b1;
                                    count_above <= count_value;
                                end else begin
                                    count_below          <= count_value;
                                    band_code[band_bit]  <= 1'b0;
                                end
                                if (band_bit == 2'd0) begin
                                    state <= S_DECIDE;
                                end else begin
                                    state                    <= S_BAND;
                                    band_bit                 <= band_bit - 1'b1;
                                    band_code[band_bit - 1'b1] <= 1'b1;
                                end
                            end
                        end

                    // closer of the two bracketing bands, or the nearest extreme
                    S_DECIDE: begin
                        timer <= '0;
                        if (!found && !probe_zero) begin
                            state      <= S_BAND;
                            probe_zero <= 1'b1;
                            band_code  <= 3'd0;
                        end else if (!found) begin
                            fail_q     <= 1'b1;
                            count_kept <= count_value;
                            state      <= S_TAIL;
                            amp_start  <= 1'b1;
                            amp_tail_mode <= 1'b1;
                        end else begin
                            state         <= S_TAIL;
                            amp_start     <= 1'b1;
                            amp_tail_mode <= 1'b1;
                            if (band_code == 3'd7 && count_above != target) begin
                                fail_q     <= 1'b1;
                                count_kept <= count_above;
                            end else if (band_code == 3'd7 || above_error <= below_error) begin
                                count_kept <= count_above;
                            end else begin
                                band_code  <= band_code + 1'b1;
                                count_kept <= count_below;
                            end
                        end
                    end

                    // step 3: tail code, then the swing reading, both in the final band
                    S_TAIL:
                        if (amp_done) begin
                            state         <= S_SWING;
                            amp_start     <= 1'b1;
                            amp_tail_mode <= 1'b0;
                        end

                    S_SWING:
                        if (amp_done) begin
                            timer    <= '0;
                            quiet    <= '0;
                            preset_q <= 1'b0;
                            help_q   <= 1'b1;
                            if (fail_q) state <= S_FAIL;
                            else        state <= S_HELP;
                        end

                    // step 4: helper acquisition, also the relock path
                    S_HELP: begin
                        preset_q <= 1'b0;
                        help_q   <= 1'b1;
                        ss_q     <= 1'b0;
                        locked_q <= 1'b0;
                        quiet    <= fired_seen ? 7'd0 : quiet + 1'b1;
                        if (!fired_seen && quiet == QUIET_CYCLES - 1) begin
                            state  <= S_HANDOFF;
                            timer  <= '0;
                            trim_q <= trim_target;
                            ss_q   <= 1'b1;
                        end else if (timer == HELP_TIMEOUT - 1) begin
                            state <= S_EN_LOW;
                            timer <= '0;
                        end
                    end

                    // step 5: sub-sampling loop on, helper off a little later
                    S_HANDOFF:
                        if (timer == HANDOFF_CYCLES - 1) begin
                            state        <= S_LOCK;
                            timer        <= '0;
                            help_q       <= 1'b0;
                            locked_q     <= 1'b1;
                            trim_pending <= 1'b0;
                        end

                    // step 6: slip and a periodic count watch lock, the swing is reread
                    S_LOCK: begin
                        if (timer == WATCH_CYCLES - 1) begin
                            timer         <= '0;
                            count_start   <= 1'b1;
                            amp_start     <= 1'b1;
                            amp_tail_mode <= 1'b0;
                        end
                        if (amp_done) trim_pending <= 1'b1;
                        if (trim_pending) begin
                            trim_pending <= 1'b0;
                            if (trim_q < trim_target)      trim_q <= trim_q + 1'b1;
                            else if (trim_q > trim_target) trim_q <= trim_q - 1'b1;
                        end
                        if (slip_seen || relock_request || (count_done && lock_count_bad)) begin
                            state    <= S_HELP;
                            timer    <= '0;
                            quiet    <= '0;
                            help_q   <= 1'b1;
                            ss_q     <= 1'b0;
                            locked_q <= 1'b0;
                        end
                    end

                    // band search out of codes: helper left running until a restart
                    S_FAIL: begin
                        preset_q <= 1'b0;
                        help_q   <= 1'b1;
                        ss_q     <= 1'b0;
                        locked_q <= 1'b0;
                        timer    <= '0;
                    end

                    default: state <= S_EN_LOW;
                endcase
            end
        end
    end

    // SWING SEARCH
    // One successive approximation serves both the tail code (against tail_threshold) and the
    // 4-bit swing reading. A step waits AMP_STEP cycles, which covers the comparator's
    // two-flop synchroniser.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            amp_busy   <= 1'b0;
            amp_done   <= 1'b0;
            amp_bit    <= 2'd0;
            amp_timer  <= 3'd0;
            amp_code   <= 4'd0;
            tail_code  <= 3'd4;
            swing_code <= 4'd8;
        end else begin
            amp_done <= 1'b0;
            if (restart_request) begin
                amp_busy <= 1'b0;
            end else if (amp_start) begin
                amp_busy  <= 1'b1;
                amp_timer <= 3'd0;
                if (amp_tail_mode) begin
                    amp_bit   <= 2'd2;
                    tail_code <= 3'b100;
                    amp_code  <= tail_threshold;
                end else begin
                    amp_bit  <= 2'd3;
                    amp_code <= 4'b1000;
                end
            end else if (amp_busy) begin
                amp_timer <= amp_timer + 1'b1;
                if (amp_timer == AMP_STEP - 1) begin
                    amp_timer <= 3'd0;
                    if (amp_tail_mode) begin
                        if (amp_high) tail_code[amp_bit] <= 1'b0;
                        if (amp_bit != 2'd0) tail_code[amp_bit - 1'b1] <= 1'b1;
                    end else begin
                        if (!amp_high) amp_code[amp_bit] <= 1'b0;
                        if (amp_bit != 2'd0) amp_code[amp_bit - 1'b1] <= 1'b1;
                    end
                    if (amp_bit == 2'd0) begin
                        amp_busy <= 1'b0;
                        amp_done <= 1'b1;
                        if (!amp_tail_mode) swing_code <= amp_high ? amp_code : {amp_code[3:1], 1'b0};
                    end else begin
                        amp_bit <= amp_bit - 1'b1;
                    end
                end
            end
        end
    end

    // OUTPUTS, EACH ONE FORCEABLE
    assign en      = force_mask[0] ? force_switch[0] : en_q;
    assign preset  = force_mask[1] ? force_switch[1] : preset_q;
    assign help_en = force_mask[2] ? force_switch[2] : help_q;
    assign ss_en   = force_mask[3] ? force_switch[3] : ss_q;
    assign band    = force_mask[4] ? force_band      : band_code;
    assign tail    = force_mask[5] ? force_tail      : tail_code;
    assign trim    = force_mask[6] ? force_trim      : trim_q;
    assign amp_sel = force_mask[7] ? force_amp       : amp_code;

    assign locked   = locked_q;
    assign cal_fail = fail_q;

    // REGISTER READ
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reg_rdata <= 8'h00;
        end else begin
            case (reg_addr)
                A_FORCE:      reg_rdata <= force_mask;
                A_FORCE_SW:   reg_rdata <= {1'b0, force_band, force_switch};
                A_FORCE_CODE: reg_rdata <= {force_trim, 1'b0, force_tail};
                A_FORCE_AMP:  reg_rdata <= {tail_threshold, force_amp};
                A_STATUS:     reg_rdata <= {slip_seen, fired_seen, fail_q, locked_q, state};
                A_COUNT:      reg_rdata <= count_value;
                A_CAL:        reg_rdata <= {1'b0, tail_code, swing_code};
                A_TARGET:     reg_rdata <= target;
                A_UNION_LOW:  reg_rdata <= union_low;
                A_UNION_HIGH: reg_rdata <= union_high;
                A_LOCK_TOL:   reg_rdata <= lock_tol;
                A_TERM_ADDR:  reg_rdata <= {3'b000, term_addr};
                A_TERM_DATA:  reg_rdata <= {4'h0, terms[term_addr]};
                A_POSITION:   reg_rdata <= position[7:0];
                A_SEQUENCE:   reg_rdata <= {trim_q, 1'b0, band_code};
                default:      reg_rdata <= 8'h00;
            endcase
        end
    end

endmodule


// Sticky flag for an asynchronous pulse, read through two flops and cleared once seen.
module rastank_flag (
    input  logic clk,
    input  logic reset_n,
    input  logic pulse,
    output logic seen
);

    logic       sticky, clear;
    logic [2:0] pipe;

    always_ff @(posedge pulse or posedge clear)
        if (clear) sticky <= 1'b0;
        else       sticky <= 1'b1;

    // Clear once, as the flag reaches the second flop. The flag is blind while clear is high,
    // so seen spans two samples to read pulses on every reference cycle as a steady level.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pipe  <= 3'b000;
            clear <= 1'b1;
        end else begin
            pipe  <= {pipe[1:0], sticky};
            clear <= pipe[1] & ~pipe[2];
        end

    assign seen = pipe[1] | pipe[2];

endmodule


// Counter of both fdiv edges over a 64-cycle window, read as Gray code once the window has closed.
module rastank_counter (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       fdiv,
    input  logic       start,
    output logic       done,
    output logic [7:0] count
);

    localparam int ARM_CYCLES    = 2;
    localparam int WINDOW_CYCLES = 64;
    localparam int DRAIN_CYCLES  = 8;

    typedef enum logic [1:0] {C_IDLE, C_ARM, C_OPEN, C_DRAIN} phase_t;

    phase_t     phase;
    logic [6:0] timer;
    logic       window, clear;
    logic [7:0] rise_gray, fall_gray;
    logic [7:0] rise_pipe [0:1];
    logic [7:0] fall_pipe [0:1];

    function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
        for (int i = 7; i >= 0; i--)
            gray_to_binary[i] = (i == 7) ? gray[7] : gray_to_binary[i + 1] ^ gray[i];
    endfunction

    // WINDOW, LOGIC CLOCK
    // The fdiv-side counters are held cleared outside a measurement, so a dead oscillator reads
    // zero and never a stale count. Clear is released only while the window is shut. A start
    // during a measurement clears the counters and begins again.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase  <= C_IDLE;
            timer  <= '0;
            window <= 1'b0;
            clear  <= 1'b1;
            done   <= 1'b0;
            count  <= 8'd0;
        end else begin
            done  <= 1'b0;
            timer <= timer + 1'b1;
            if (start) begin
                phase  <= C_ARM;
                timer  <= '0;
                window <= 1'b0;
                clear  <= 1'b1;
            end else case (phase)
                C_IDLE: ;
                C_ARM: begin
                    clear <= 1'b0;
                    if (timer == ARM_CYCLES) begin
                        phase  <= C_OPEN;
                        timer  <= '0;
                        window <= 1'b1;
                    end
                end
                C_OPEN:
                    if (timer == WINDOW_CYCLES - 1) begin
                        phase  <= C_DRAIN;
                        timer  <= '0;
                        window <= 1'b0;
                    end
                C_DRAIN:
                    if (timer == DRAIN_CYCLES - 1) begin
                        phase <= C_IDLE;
                        clear <= 1'b1;
                        done  <= 1'b1;
                        count <= sum_saturated(gray_to_binary(rise_pipe[1]), gray_to_binary(fall_pipe[1]));
                    end
                default: phase <= C_IDLE;
            endcase
        end

    function automatic logic [7:0] sum_saturated(input logic [7:0] a, input logic [7:0] b);
        logic [8:0] total;
        total = {1'b0, a} + {1'b0, b};
        sum_saturated = total[8] ? 8'hFF : total[7:0];
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            rise_pipe[0] <= 8'd0;
            rise_pipe[1] <= 8'd0;
            fall_pipe[0] <= 8'd0;
            fall_pipe[1] <= 8'd0;
        end else begin
            rise_pipe[0] <= rise_gray;
            rise_pipe[1] <= rise_pipe[0];
            fall_pipe[0] <= fall_gray;
            fall_pipe[1] <= fall_pipe[0];
        end

    // EDGE COUNTERS, FDIV
    rastank_edge_count #(.FALLING(0)) rise_count (.fdiv(fdiv), .clear(clear), .window(window), .gray(rise_gray));
    rastank_edge_count #(.FALLING(1)) fall_count (.fdiv(fdiv), .clear(clear), .window(window), .gray(fall_gray));

endmodule


// Saturating count of one fdiv edge while the synchronised window is open, held in Gray code.
module rastank_edge_count #(
    parameter bit FALLING = 0
) (
    input  logic       fdiv,
    input  logic       clear,
    input  logic       window,
    output logic [7:0] gray
);

    logic       edge_clock;
    logic [1:0] gate;
    logic [7:0] binary, binary_next;

    // Falling edges use the inverted clock, which synthesis maps to a negative-edge flop.
    assign edge_clock  = FALLING ? ~fdiv : fdiv;
    assign binary_next = (gate[1] && binary != 8'hFF) ? binary + 1'b1 : binary;

    always_ff @(posedge edge_clock or posedge clear)
        if (clear) begin
            gate   <= 2'b00;
            binary <= 8'd0;
            gray   <= 8'd0;
        end else begin
            gate   <= {gate[0], window};
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

endmodule
