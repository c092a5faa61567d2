// The control block starts and supervises the delay-locked loop from the 50 MHz system clock.
// It gates the clock, counts the prescaled input over 128 cycles to pick the band and the range
// code, holds VC at VDD until the high comparator reads it there, and opens the clock two cycles
// before it releases the dividers, so that the line is already running at the first counted edge.
// Lock follows 64 cycles of quiet window flags, and a held flag, slip, a harmonic sample that
// disagrees once the flags are quiet, a count outside the band or a lock timeout restarts it.
// After a harmonic disagreement, a timeout or a slip before lock the next start takes the other
// D reading (swap). After a timeout the VC comparators step the code once two readings agree, and
// in the T band a high harmonic sample reads as a line too slow for the code.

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
    input  logic        vc_high,
    input  logic        vc_low,

    output logic        clk_en,
    output logic        preset,
    output logic        run,
    output logic        band,
    output logic        freeze,
    output logic [2:0]  rng,
    output logic        vc_strobe,
    output logic        swap,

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
    // The line runs this long before run, at least 8 input cycles after clkin's retiming.
    localparam int FILL_CYCLES  = 2;
    // The harmonic sample reads low during a right 2T acquisition from below 1.25 T, while the
    // flags are still set, so the check waits for this many quiet cycles first.
    localparam int HARM_ARM     = 4;
    // Counts per window are 128 at 400 MHz, 179 at 560 MHz and 256 at 800 MHz. Each limit sits two
    // counts outside its band, so that a system clock 100 ppm off never fails a band edge.
    localparam int COUNT_MIN    = 126;
    localparam int COUNT_MAX    = 258;
    localparam int COUNT_2T     = 180;
    localparam int T_COUNT_MAX  = 185;
    localparam int T2_COUNT_MIN = 173;
    localparam int TIMER_BITS   = $clog2(LOCK_TIMEOUT + 1);

    // initial range code from the count, lower edge of each code's bin
    localparam int T_CODE1_MIN  = 148;
    localparam int T_CODE2_MIN  = 163;
    localparam int T_CODE3_MIN  = 186;
    localparam int T2_CODE1_MIN = 216;
    localparam int T2_CODE2_MIN = 259;
    localparam int T2_CODE3_MIN = 259;
    localparam logic [1:0] RESET_CODE = 2'd2;
    // strobe on the first two cycles, read on the fourth after the two-flop synchroniser
    localparam int SENSE_CYCLES = 4;

    typedef enum logic [3:0] {
        IDLE, STOP, MEASURE, HOLD, FILL, ACQUIRE, LOCKED, LOST, SENSE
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
    logic                  high_sync;
    logic                  low_sync;

    dll_sync #(.WIDTH(COUNT_BITS)) count_sync (
        .clk(clk), .rst_n(sys_rst_n), .d(presc_gray), .q(gray_sync)
    );
    dll_sync #(.WIDTH(4)) flag_sync (
        .clk(clk), .rst_n(sys_rst_n),
        .d({up_wide, dn_wide, slip, harm}),
        .q({up_sync, dn_sync, slip_sync, harm_sync})
    );
    dll_sync #(.WIDTH(2)) compare_sync (
        .clk(clk), .rst_n(sys_rst_n), .d({vc_high, vc_low}), .q({high_sync, low_sync})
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
    logic       range_override_en;
    logic [1:0] range_override_code;
    logic [7:0] hold_cycles;
    logic       restart_request;
    logic       ctrl_write;

    assign ctrl_write = psel && penable && pwrite && paddr[3:2] == 2'd0;

    always_ff @(posedge clk or negedge sys_rst_n) begin
        if (!sys_rst_n) begin
            enable          <= 1'b1;
            override_en     <= 1'b0;
            override_band   <= 1'b0;
            range_override_en   <= 1'b0;
            range_override_code <= '0;
            hold_cycles     <= 8'(PRESET_HOLD);
            restart_request <= 1'b0;
        end else begin
            restart_request <= ctrl_write && pwdata[3];
            if (ctrl_write) begin
                enable              <= pwdata[0];
                override_en         <= pwdata[1];
                override_band       <= pwdata[2];
                range_override_en   <= pwdata[4];
                range_override_code <= pwdata[6:5];
                hold_cycles         <= pwdata[15:8];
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
    logic home_band;

    assign count_in_range = measured >= COUNT_BITS'(COUNT_MIN) && measured <= COUNT_BITS'(COUNT_MAX);
    assign count_2t       = measured >= COUNT_BITS'(COUNT_2T);
    assign count_in_band  = home_band ? measured >= COUNT_BITS'(T2_COUNT_MIN) && measured <= COUNT_BITS'(COUNT_MAX)
                                 : measured >= COUNT_BITS'(COUNT_MIN) && measured <= COUNT_BITS'(T_COUNT_MAX);

    // range code table
    function automatic logic [1:0] table_code(input logic two_t, input logic [COUNT_BITS-1:0] count);
        if (two_t) begin
            if (count >= COUNT_BITS'(T2_CODE3_MIN)) return 2'd3;
            if (count >= COUNT_BITS'(T2_CODE2_MIN)) return 2'd2;
            if (count >= COUNT_BITS'(T2_CODE1_MIN)) return 2'd1;
            return 2'd0;
        end
        if (count >= COUNT_BITS'(T_CODE3_MIN)) return 2'd3;
        if (count >= COUNT_BITS'(T_CODE2_MIN)) return 2'd2;
        if (count >= COUNT_BITS'(T_CODE1_MIN)) return 2'd1;
        return 2'd0;
    endfunction

    // sequencer
    logic [7:0]            hold_count;
    logic [1:0]            probe_count;
    logic                  probe_done;
    logic                  hold_done;
    logic [1:0]            fill_count;
    logic [TIMER_BITS-1:0] lock_timer;
    logic [6:0]            clean_cycles;
    logic [2:0]            quiet_cycles;
    logic [1:0]            flag_cycles;
    logic [1:0]            harm_cycles;
    logic                  window_flag;
    logic                  harm_wrong;
    logic                  harm_fault;
    logic                  timed_out;
    logic                  loop_fault;
    logic                  other_reading;
    logic [1:0]            sense_count;
    logic                  sense_done;
    logic                  search_enabled;
    logic                  search_done;

    assign window_flag = up_sync || dn_sync;
    assign harm_wrong  = harm_sync != band;
    assign harm_fault  = harm_wrong && !window_flag && quiet_cycles == 3'(HARM_ARM) && harm_cycles == 2'(FLAG_CYCLES - 1);
    assign timed_out   = lock_timer == TIMER_BITS'(LOCK_TIMEOUT - 1);
    assign loop_fault  = slip_sync || (window_done && !override_en && !count_in_band);
    assign sense_done  = sense_count == 2'(SENSE_CYCLES - 1);
    assign search_enabled = !range_override_en && !search_done;

    // HOLD strobes the comparators every SENSE_CYCLES and ends on a reading of VC near VDD.
    assign probe_done  = state == HOLD && probe_count == 2'(SENSE_CYCLES - 1);
    assign hold_done   = probe_done && high_sync && !low_sync && hold_count >= hold_cycles;

    // IDLE waits for the count to move, so that the first window never starts while the prescaled
    // counter is still held in reset. After edges return from a loss, MEASURE runs its whole window
    // even if the count pauses, so a very slow input ends in band_fail instead of cycling through LOST.
    always_comb begin
        next_state    = state;
        other_reading = 1'b0;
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
                HOLD: if (hold_done) next_state = FILL;
                FILL: if (fill_count == 2'(FILL_CYCLES - 1)) next_state = ACQUIRE;
                ACQUIRE: begin
                    // A slip before lock means the line lost its edges, as a wrong reading with D
                    // above T leaves it, so it asks for the other reading like a timeout does.
                    if (loop_fault) begin
                        next_state    = STOP;
                        other_reading = slip_sync;
                    end else if (timed_out && search_enabled) begin
                        next_state    = SENSE;
                        other_reading = 1'b1;
                    end else if (timed_out || harm_fault) begin
                        next_state    = STOP;
                        other_reading = 1'b1;
                    end else if (!window_flag && clean_cycles == 7'(LOCK_CYCLES - 1)) begin
                        next_state = LOCKED;
                    end
                end
                SENSE: if (sense_done) next_state = STOP;
                LOCKED: begin
                    if (loop_fault) begin
                        next_state = STOP;
                    end else if (window_flag && flag_cycles == 2'(FLAG_CYCLES - 1)) begin
                        next_state = STOP;
                    end else if (harm_fault) begin
                        next_state    = STOP;
                        other_reading = 1'b1;
                    end
                end
                LOST: if (count_moved) next_state = MEASURE;
                default: next_state = STOP;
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
            probe_count   <= '0;
            fill_count    <= '0;
            lock_timer    <= '0;
            clean_cycles  <= '0;
            quiet_cycles  <= '0;
            flag_cycles   <= '0;
            harm_cycles   <= '0;
            sense_count   <= '0;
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

            if (state != HOLD) hold_count <= '0;
            else if (hold_count != 8'hFF) hold_count <= hold_count + 1'b1;
            probe_count <= state == HOLD ? probe_count + 1'b1 : '0;
            fill_count  <= state == FILL ? fill_count + 1'b1 : '0;
            sense_count <= state == SENSE ? sense_count + 1'b1 : '0;

            // The timer also runs in HOLD, where it only flags a comparator that never reads high.
            if ((state == HOLD && next_state == HOLD) || state == ACQUIRE) lock_timer <= lock_timer + 1'b1;
            else lock_timer <= '0;

            if (state == ACQUIRE && !window_flag) clean_cycles <= clean_cycles + 1'b1;
            else clean_cycles <= '0;

            if ((state == ACQUIRE || state == LOCKED) && !window_flag) begin
                if (quiet_cycles != 3'(HARM_ARM)) quiet_cycles <= quiet_cycles + 1'b1;
            end else begin
                quiet_cycles <= '0;
            end

            if (state == LOCKED && window_flag) flag_cycles <= flag_cycles + 1'b1;
            else flag_cycles <= '0;

            if (quiet_cycles == 3'(HARM_ARM) && harm_wrong && !window_flag) harm_cycles <= harm_cycles + 1'b1;
            else harm_cycles <= '0;
        end
    end

    // loop controls
    // run falls and preset rises only once clk_en has been low for a full cycle, so the line has
    // emptied when the dividers and the detector go into reset. preset falls as clk_en rises and
    // run follows FILL_CYCLES later with the line running. The band moves only at the end of MEASURE.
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
            FILL: begin
                want_clk_en = 1'b1;
                want_run    = 1'b0;
                want_preset = 1'b0;
            end
            ACQUIRE, SENSE, LOCKED: begin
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

    // range search
    // Positions run T0 to T3, then 2T0 to 2T3, in order of the frequency each one reaches. A step
    // rejects the position it leaves and may not enter a rejected one, so a search ends after at
    // most seven steps.
    logic [7:0] rejected;
    logic [1:0] pending;
    logic [1:0] pending_high;
    logic       entry_valid [2];
    logic [1:0] entry_bin [2];
    logic       entry_band [2];
    logic [1:0] entry_code [2];
    logic [1:0] range_code;
    logic       searching;

    logic       too_long;
    logic       harm_step;
    logic       reading_done;
    logic       reading_high;
    logic       reading_low;
    logic       confirmed;
    logic [2:0] position;
    logic [2:0] target;
    logic       target_blocked;

    logic       next_home;
    logic [1:0] next_bin;
    logic       reuse;

    // In the T band a start from VDD only reaches a line longer than 1.25 T, where harm reads
    // high, when the line at VDD is already longer than T. The feedback-side start then pairs one
    // period late and drives VC towards 0 V, so harm high means the code is too slow whatever the
    // comparators say. A harmonic restart there is taken as the same reading, because a line that
    // settles at 2T with quiet flags never reaches the timeout.
    assign too_long     = !band && harm_sync;
    assign harm_step    = state == ACQUIRE && harm_fault && too_long && search_enabled && !loop_fault && !timed_out;
    assign reading_done = (state == SENSE && sense_done) || harm_step;
    assign reading_high = too_long || (high_sync && !low_sync);
    assign reading_low  = !too_long && low_sync && !high_sync;
    assign confirmed    = pending[swap] && pending_high[swap] == reading_high;
    assign position     = {band, range_code};
    assign target       = reading_high ? position + 3'd1 : position - 3'd1;
    assign target_blocked = (reading_high && position == 3'd7) || (reading_low && position == 3'd0)
                         || (override_en && target[2] != band) || rejected[target];

    assign next_home = override_en ? override_band : count_2t;
    assign next_bin  = table_code(next_home, measured);
    assign reuse     = entry_valid[next_home] && (override_en || entry_bin[next_home] == next_bin);
    assign searching = !search_done && (state == SENSE || pending != '0 || rejected != '0);

    // A restart written by software clears the search in every state, so a retry after lock_fail
    // searches again. The start after a timeout takes the other D reading, so an unpaired reading
    // is kept for each D reading and is paired only with the next timeout on the same one. A
    // restart that asks for the other D reading keeps them, since a start that pairs wrongly says
    // nothing about the code.
    always_ff @(posedge clk or negedge sys_rst_n) begin
        if (!sys_rst_n) begin
            rejected     <= '0;
            pending      <= '0;
            pending_high <= '0;
            search_done  <= 1'b0;
            home_band    <= 1'b0;
            for (int i = 0; i < 2; i++) begin
                entry_valid[i] <= 1'b0;
                entry_bin[i]   <= '0;
                entry_band[i]  <= 1'(i);
                entry_code[i]  <= RESET_CODE;
            end
        end else if (restart_request) begin
            rejected    <= '0;
            pending     <= '0;
            search_done <= 1'b0;
        end else if (state == MEASURE && next_state == HOLD) begin
            home_band <= next_home;
            if (range_override_en || !reuse || next_home != home_band) begin
                rejected    <= '0;
                pending     <= '0;
                search_done <= 1'b0;
            end
            if (!range_override_en && !reuse) begin
                entry_valid[next_home] <= 1'b1;
                entry_bin[next_home]   <= next_bin;
                entry_band[next_home]  <= next_home;
                entry_code[next_home]  <= override_en ? RESET_CODE : next_bin;
            end
        end else if (reading_done) begin
            if (!reading_high && !reading_low) begin
                pending <= '0;
            end else if (!confirmed) begin
                pending[swap]      <= 1'b1;
                pending_high[swap] <= reading_high;
            end else if (target_blocked) begin
                pending     <= '0;
                search_done <= 1'b1;
            end else begin
                pending                <= '0;
                rejected[position]     <= 1'b1;
                entry_band[home_band]  <= target[2];
                entry_code[home_band]  <= target[1:0];
            end
        end else if (next_state == LOCKED || (state == ACQUIRE && next_state == STOP && !timed_out
                                              && !other_reading)) begin
            pending <= '0;
            if (next_state == LOCKED) rejected <= '0;
        end
    end

    // Band and code move together at the end of MEASURE, where clk_en has been low since STOP.
    logic       next_band;
    logic [1:0] next_code;

    always_comb begin
        next_band = next_home;
        next_code = next_bin;
        if (range_override_en) begin
            next_code = range_override_code;
        end else if (reuse) begin
            next_band = entry_band[next_home];
            next_code = entry_code[next_home];
        end else if (override_en) begin
            next_code = RESET_CODE;
        end
    end

    // The other D reading is asked for at the restart and takes effect where band and code are set,
    // with clk_en low, so swap never moves while the dividers run except when a lock clears it.
    logic retry_other;
    logic new_setting;

    assign new_setting = next_band != band || next_code != range_code;

    always_ff @(posedge clk or negedge sys_rst_n) begin
        if (!sys_rst_n) begin
            clk_en      <= 1'b0;
            run         <= 1'b0;
            preset      <= 1'b1;
            band        <= 1'b0;
            range_code  <= RESET_CODE;
            rng         <= {RESET_CODE == 2'd3, RESET_CODE >= 2'd2, RESET_CODE >= 2'd1};
            vc_strobe   <= 1'b0;
            swap        <= 1'b0;
            retry_other <= 1'b0;
            freeze      <= 1'b0;
            locked      <= 1'b0;
            band_fail   <= 1'b0;
            lock_fail   <= 1'b0;
            ref_lost    <= 1'b0;
        end else begin
            clk_en <= want_clk_en;
            if (!clk_en || want_run) run <= want_run;
            if (!clk_en || !want_preset) preset <= want_preset;
            freeze   <= next_state == LOST;
            ref_lost <= next_state == LOST;
            locked   <= next_state == LOCKED;

            if (state == MEASURE && next_state == HOLD) begin
                band       <= next_band;
                range_code <= next_code;
                rng        <= {next_code == 2'd3, next_code >= 2'd2, next_code >= 2'd1};
            end

            if (next_state == LOCKED) begin
                swap        <= 1'b0;
                retry_other <= 1'b0;
            end else if (state == MEASURE && next_state == HOLD) begin
                swap        <= !new_setting && (swap ^ retry_other);
                retry_other <= 1'b0;
            end else if (other_reading) begin
                retry_other <= 1'b1;
            end

            vc_strobe <= (next_state == SENSE && (state != SENSE || sense_count == '0))
                      || (next_state == HOLD && (state != HOLD || probe_count == 2'(SENSE_CYCLES - 1)
                                                 || probe_count == '0));

            if (window_done) band_fail <= measured != '0 && !count_in_range;

            // A timeout counts as a lock failure only when no search step can follow it. A HOLD
            // that outlasts the timeout without a high reading also raises it, and keeps waiting.
            if (state == HOLD && timed_out) lock_fail <= 1'b1;
            else if (state == ACQUIRE && timed_out && !search_enabled) lock_fail <= 1'b1;
            else if (reading_done && !reading_high && !reading_low) lock_fail <= 1'b1;
            else if (reading_done && confirmed && target_blocked) lock_fail <= 1'b1;
            else if (next_state == LOCKED) lock_fail <= 1'b0;
        end
    end

    // register read
    logic [1:0] read_index;

    assign read_index = paddr[3:2];

    always_comb begin
        case (read_index)
            2'd0: prdata = {16'd0, hold_cycles, 1'b0, range_override_code, range_override_en, 1'b0,
                            override_band, override_en, enable};
            2'd1: prdata = {19'd0, swap, state, range_code, searching, ref_lost, lock_fail, band_fail, band, locked};
            2'd2: prdata = {{(32 - COUNT_BITS){1'b0}}, last_count};
            default: prdata = {7'd0, search_done, rejected,
                               2'd0, entry_bin[1], entry_code[1], entry_band[1], entry_valid[1],
                               2'd0, entry_bin[0], entry_code[0], entry_band[0], entry_valid[0]};
        endcase
    end

    logic unused;
    assign unused = ^{paddr[1:0], pwdata[31:16], pwdata[7]};

endmodule
