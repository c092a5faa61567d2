// The control block starts and supervises the delay-locked loop from the 50 MHz system clock.
// It counts the prescaled clock (fin/8) over 128 system cycles to pick the band, then gates the
// clock, presets VC, releases the detector, opens the gate and declares lock after 64 quiet cycles.
// After that it restarts from the gated state on a held window flag, slip, a wrong harmonic sample
// or a count outside the band, and it freezes the pump when the reference stops.

`timescale 1ns / 1ps

module dll_ctrl #(
    parameter int PRESET_HOLD  = 16,
    parameter int LOCK_TIMEOUT = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        presc_clk,

    input  logic        up_wide,
    input  logic        dn_wide,
    input  logic        slip,
    input  logic        harm,

    output logic        clk_en,
    output logic        preset,
    output logic        run,
    output logic        band,
    output logic        freeze,

    output logic        locked,
    output logic        band_fail,
    output logic        lock_fail,
    output logic        ref_lost,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata
);

    localparam int COUNT_BITS   = 10;
    localparam int WINDOW       = 128;
    localparam int LOCK_CYCLES  = 64;
    localparam int FLAG_CYCLES  = 2;
    localparam int LOST_CYCLES  = 8;
    // Counts per window are 128 at 400 MHz, 179 at 560 MHz and 256 at 800 MHz. Each limit sits two
    // counts outside its band, so that a system clock 100 ppm off never fails a band edge.
    localparam int COUNT_MIN    = 126;
    localparam int COUNT_MAX    = 258;
    localparam int COUNT_2T     = 180;
    localparam int T_COUNT_MAX  = 185;
    localparam int T2_COUNT_MIN = 173;
    localparam int TIMER_BITS   = $clog2(LOCK_TIMEOUT + 1);

    typedef enum logic [2:0] {
        IDLE, STOP, MEASURE, HOLD, ARM, ACQUIRE, LOCKED, LOST
    } state_t;

    state_t state;
    state_t next_state;

    // reset release in each domain
    logic sys_rst_n;
    logic presc_rst_n;

    dll_sync reset_sys (.clk(clk), .rst_n(rst_n), .d(1'b1), .q(sys_rst_n));
    dll_sync reset_presc (.clk(presc_clk), .rst_n(rst_n), .d(1'b1), .q(presc_rst_n));

    // prescaled clock count
    logic [COUNT_BITS-1:0] presc_bin;
    logic [COUNT_BITS-1:0] presc_gray;
    logic [COUNT_BITS-1:0] presc_next;

    assign presc_next = presc_bin + 1'b1;

    always_ff @(posedge presc_clk or negedge presc_rst_n) begin
        if (!presc_rst_n) begin
            presc_bin  <= '0;
            presc_gray <= '0;
        end else begin
            presc_bin  <= presc_next;
            presc_gray <= presc_next ^ (presc_next >> 1);
        end
    end

    // loop flags and count into the system domain
    logic [COUNT_BITS-1:0] gray_sync;
    logic                  up_sync;
    logic                  dn_sync;
    logic                  slip_sync;
    logic                  harm_sync;

    dll_sync #(.WIDTH(COUNT_BITS)) count_sync (
        .clk(clk), .rst_n(sys_rst_n), .d(presc_gray), .q(gray_sync)
    );
    dll_sync #(.WIDTH(4)) flag_sync (
        .clk(clk), .rst_n(sys_rst_n),
        .d({up_wide, dn_wide, slip, harm}),
        .q({up_sync, dn_sync, slip_sync, harm_sync})
    );

    function automatic logic [COUNT_BITS-1:0] gray_to_bin(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] bin;
        bin[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int i = COUNT_BITS - 2; i >= 0; i--) begin
            bin[i] = bin[i+1] ^ gray[i];
        end
        return bin;
    endfunction

    // register block
    logic       enable;
    logic       override_en;
    logic       override_band;
    logic [7:0] hold_cycles;
    logic       restart_request;
    logic       ctrl_write;

    assign ctrl_write = psel && penable && pwrite && paddr[3:2] == 2'd0;

    always_ff @(posedge clk or negedge sys_rst_n) begin
        if (!sys_rst_n) begin
            enable          <= 1'b1;
            override_en     <= 1'b0;
            override_band   <= 1'b0;
            hold_cycles     <= 8'(PRESET_HOLD);
            restart_request <= 1'b0;
        end else begin
            restart_request <= ctrl_write && pwdata[3];
            if (ctrl_write) begin
                enable        <= pwdata[0];
                override_en   <= pwdata[1];
                override_band <= pwdata[2];
                hold_cycles   <= pwdata[15:8];
            end
        end
    end

    // count over each window, and the time since it last moved
    logic [COUNT_BITS-1:0] count_now;
    logic [COUNT_BITS-1:0] count_prev;
    logic [COUNT_BITS-1:0] count_start;
    logic [COUNT_BITS-1:0] last_count;
    logic [COUNT_BITS-1:0] measured;
    logic [6:0]            window_cycles;
    logic [3:0]            still_cycles;
    logic                  window_done;
    logic                  window_restart;
    logic                  count_moved;
    logic                  ref_stopped;
    logic                  returned;

    assign measured       = count_now - count_start;
    assign window_restart = state == STOP || state == LOST;
    assign window_done    = window_cycles == 7'(WINDOW - 1) && !window_restart;
    assign count_moved    = count_now != count_prev;
    assign ref_stopped    = still_cycles == 4'(LOST_CYCLES);

    logic count_in_range;
    logic count_2t;
    logic count_in_band;

    assign count_in_range = measured >= COUNT_BITS'(COUNT_MIN) && measured <= COUNT_BITS'(COUNT_MAX);
    assign count_2t       = measured >= COUNT_BITS'(COUNT_2T);
    assign count_in_band  = band ? measured >= COUNT_BITS'(T2_COUNT_MIN) && measured <= COUNT_BITS'(COUNT_MAX)
                                 : measured >= COUNT_BITS'(COUNT_MIN) && measured <= COUNT_BITS'(T_COUNT_MAX);

    // sequencer
    logic [7:0]            hold_count;
    logic [TIMER_BITS-1:0] lock_timer;
    logic [6:0]            clean_cycles;
    logic [1:0]            flag_cycles;
    logic [1:0]            harm_cycles;
    logic                  window_flag;
    logic                  harm_wrong;
    logic                  timed_out;
    logic                  loop_fault;

    assign window_flag = up_sync || dn_sync;
    assign harm_wrong  = harm_sync != band;
    assign timed_out   = lock_timer == TIMER_BITS'(LOCK_TIMEOUT - 1);
    assign loop_fault  = slip_sync || (window_done && !override_en && !count_in_band);

    // IDLE waits for the count to move, so that the first window never starts while the prescaled
    // counter is still held in reset. After edges return from a loss, MEASURE runs its whole window
    // even if the count pauses, so a very slow input ends in band_fail instead of cycling through LOST.
    always_comb begin
        next_state = state;
        if (!enable) begin
            next_state = IDLE;
        end else if (ref_stopped && state != LOST && !(state == MEASURE && returned)) begin
            next_state = LOST;
        end else if (restart_request && state != LOST) begin
            next_state = STOP;
        end else begin
            case (state)
                IDLE: if (count_moved) next_state = STOP;
                STOP: next_state = MEASURE;
                MEASURE: begin
                    if (override_en) begin
                        next_state = HOLD;
                    end else if (window_done) begin
                        if (measured == '0) next_state = LOST;
                        else if (count_in_range) next_state = HOLD;
                    end
                end
                HOLD: if (hold_count >= hold_cycles) next_state = ARM;
                ARM: next_state = ACQUIRE;
                ACQUIRE: begin
                    if (loop_fault || timed_out) next_state = STOP;
                    else if (!window_flag && clean_cycles == 7'(LOCK_CYCLES - 1)) next_state = LOCKED;
                end
                LOCKED: begin
                    if (loop_fault) next_state = STOP;
                    else if (window_flag && flag_cycles == 2'(FLAG_CYCLES - 1)) next_state = STOP;
                    else if (harm_wrong && harm_cycles == 2'(FLAG_CYCLES - 1)) next_state = STOP;
                end
                LOST: if (count_moved) next_state = MEASURE;
            endcase
        end
    end

    always_ff @(posedge clk or negedge sys_rst_n) begin
        if (!sys_rst_n) begin
            state         <= IDLE;
            count_now     <= '0;
            count_prev    <= '0;
            count_start   <= '0;
            last_count    <= '0;
            window_cycles <= '0;
            still_cycles  <= '0;
            returned      <= 1'b0;
            hold_count    <= '0;
            lock_timer    <= '0;
            clean_cycles  <= '0;
            flag_cycles   <= '0;
            harm_cycles   <= '0;
        end else begin
            state      <= next_state;
            count_now  <= gray_to_bin(gray_sync);
            count_prev <= count_now;

            if (window_restart || window_done) begin
                window_cycles <= '0;
                count_start   <= count_now;
            end else begin
                window_cycles <= window_cycles + 1'b1;
            end
            if (window_done) last_count <= measured;

            if (count_moved) still_cycles <= '0;
            else if (!ref_stopped) still_cycles <= still_cycles + 1'b1;

            if (state == LOST && next_state == MEASURE) returned <= 1'b1;
            else if (next_state == STOP) returned <= 1'b0;

            hold_count <= state == HOLD ? hold_count + 1'b1 : '0;
            lock_timer <= state == ACQUIRE ? lock_timer + 1'b1 : '0;

            if (state == ACQUIRE && !window_flag) clean_cycles <= clean_cycles + 1'b1;
            else clean_cycles <= '0;

            if (state == LOCKED && window_flag) flag_cycles <= flag_cycles + 1'b1;
            else flag_cycles <= '0;

            if (state == LOCKED && harm_wrong) harm_cycles <= harm_cycles + 1'b1;
            else harm_cycles <= '0;
        end
    end

    // loop controls
    // run and preset move only while clk_en has been low for a full cycle, so the line is empty
    // when the dividers are reset or released. The band moves only in MEASURE, after STOP.
    logic want_clk_en;
    logic want_run;
    logic want_preset;

    always_comb begin
        want_clk_en = 1'b0;
        want_run    = run;
        want_preset = preset;
        case (next_state)
            IDLE, MEASURE, HOLD: begin
                want_run    = 1'b0;
                want_preset = 1'b1;
            end
            ARM: begin
                want_run    = 1'b1;
                want_preset = 1'b0;
            end
            ACQUIRE, LOCKED: begin
                want_clk_en = 1'b1;
                want_run    = 1'b1;
                want_preset = 1'b0;
            end
            LOST: begin
                want_run    = 1'b0;
                want_preset = 1'b0;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge sys_rst_n) begin
        if (!sys_rst_n) begin
            clk_en    <= 1'b0;
            run       <= 1'b0;
            preset    <= 1'b1;
            band      <= 1'b0;
            freeze    <= 1'b0;
            locked    <= 1'b0;
            band_fail <= 1'b0;
            lock_fail <= 1'b0;
            ref_lost  <= 1'b0;
        end else begin
            clk_en <= want_clk_en && run;
            if (!clk_en) begin
                run    <= want_run;
                preset <= want_preset;
            end
            freeze   <= next_state == LOST;
            ref_lost <= next_state == LOST;
            locked   <= next_state == LOCKED;

            if (state == MEASURE && next_state == HOLD) band <= override_en ? override_band : count_2t;

            if (window_done) band_fail <= measured != '0 && !count_in_range;

            if (state == ACQUIRE && timed_out) lock_fail <= 1'b1;
            else if (next_state == LOCKED) lock_fail <= 1'b0;
        end
    end

    // register read
    logic [1:0] read_index;

    assign read_index = paddr[3:2];

    always_comb begin
        case (read_index)
            2'd0: prdata = {16'd0, hold_cycles, 5'd0, override_band, override_en, enable};
            2'd1: prdata = {21'd0, state, 3'd0, ref_lost, lock_fail, band_fail, band, locked};
            2'd2: prdata = {{(32 - COUNT_BITS){1'b0}}, last_count};
            default: prdata = '0;
        endcase
    end

    logic unused;
    assign unused = ^{paddr[1:0], pwdata[31:16], pwdata[7:4]};

endmodule
