module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       phase_bad,
    input  logic       enable,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic [3:0] band,
    output logic [3:0] trim_n,
    output logic [3:0] trim_p,
    output logic [1:0] icp,
    output logic       en_bias,
    output logic       en_ldo,
    output logic       en_cp,
    output logic       preset,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail
);

    // step lengths in reference cycles
    localparam int START_CYCLES    = 96;
    localparam int TRIM_SETTLE     = 3;
    localparam int TRIM_CYCLES     = 10;
    localparam int TRIM_PERIOD     = TRIM_SETTLE + TRIM_CYCLES;
    localparam int BAND_SETTLE     = 2;
    localparam int BAND_CYCLES     = 32;
    localparam int BAND_TARGET     = 32;
    localparam int BAND_TOLERANCE  = 2;
    localparam int BAND_RESIDUAL   = 4;
    localparam int BAND_SPREAD     = 2;
    localparam int CLOSE_BLANK     = 16;
    localparam int WATCHDOG_CYCLES = 256;
    localparam logic [3:0] TRIM_BAND = 4'd8;

    // a count sampled on one edge is in count_now a cycle later and acted on at the edge after
    localparam int SEARCH_PERIOD = BAND_SETTLE + BAND_CYCLES + 2;

    typedef enum logic [3:0] {
        IDLE   = 4'd0,
        START  = 4'd1,
        TRIM   = 4'd2,
        WINDOW = 4'd4,
        SEARCH = 4'd5,
        CLOSE  = 4'd6,
        LOCK   = 4'd7,
        FAIL   = 4'd8
    } state_t;

    // register addresses
    localparam logic [3:0] A_CONTROL   = 4'h0;
    localparam logic [3:0] A_BAND      = 4'h1;
    localparam logic [3:0] A_TRIM      = 4'h2;
    localparam logic [3:0] A_PUMP      = 4'h3;
    localparam logic [3:0] A_LOCK      = 4'h4;
    localparam logic [3:0] A_LOSS      = 4'h5;
    localparam logic [3:0] A_LOW       = 4'h6;
    localparam logic [3:0] A_HIGH      = 4'h7;
    localparam logic [3:0] A_STATUS    = 4'h8;
    localparam logic [3:0] A_CODES     = 4'h9;
    localparam logic [3:0] A_TRIM_OUT  = 4'hA;
    localparam logic [3:0] A_COUNT     = 4'hB;
    localparam logic [3:0] A_WORKING   = 4'hC;
    localparam logic [3:0] A_MOST      = 4'hD;

    logic [2:0] reset_sync;
    logic       ref_rst_n;
    logic [1:0] enable_sync;
    logic [1:0] phase_sync;
    logic       running;
    logic       flagged;

    // reset: asserted at once, released on ref_clk
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[1:0], 1'b1};

    assign ref_rst_n = reset_sync[2];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            enable_sync <= '0;
            phase_sync  <= '0;
        end else begin
            enable_sync <= {enable_sync[0], enable};
            phase_sync  <= {phase_sync[0], phase_bad};
        end

    assign running = enable_sync[1];
    assign flagged = phase_sync[1];

    // registers
    logic [7:0] control;
    logic [3:0] band_reg;
    logic [3:0] trim_n_reg;
    logic [3:0] trim_p_reg;
    logic [1:0] icp_reg;
    logic [7:0] lock_cycles;
    logic [7:0] loss_cycles;
    logic [7:0] plausible_low;
    logic [7:0] plausible_high;

    wire bias_enable   = control[0];
    wire ldo_enable    = control[1];
    wire pump_enable   = control[2];
    wire band_override = control[4];
    wire trim_override = control[5];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            control        <= 8'h07;
            band_reg       <= 4'd8;
            trim_n_reg     <= 4'd8;
            trim_p_reg     <= 4'd8;
            icp_reg        <= 2'd1;
            lock_cycles    <= 8'd64;
            loss_cycles    <= 8'd4;
            plausible_low  <= 8'd4;
            plausible_high <= 8'd15;
        end else if (we) begin
            case (addr)
                A_CONTROL: control <= wdata & 8'h37;
                A_BAND:    band_reg <= wdata[3:0];
                A_TRIM:    {trim_p_reg, trim_n_reg} <= wdata;
                A_PUMP:    icp_reg <= wdata[1:0];
                A_LOCK:    lock_cycles <= wdata;
                A_LOSS:    loss_cycles <= wdata;
                A_LOW:     plausible_low <= wdata;
                A_HIGH:    plausible_high <= wdata;
                default: ;
            endcase
        end

    // divided clock count
    logic [7:0] count_now;

    div_count #(.WIDTH(8)) counter (
        .ref_clk  (ref_clk),
        .ref_rst_n(ref_rst_n),
        .rst_n    (rst_n),
        .div_clk  (div_clk),
        .count    (count_now)
    );

    function automatic logic [4:0] ones4(input logic [3:0] bits);
        return 5'(bits[0]) + 5'(bits[1]) + 5'(bits[2]) + 5'(bits[3]);
    endfunction

    // sequencer state
    state_t     state, state_next;
    logic [7:0] timer, timer_next;
    logic [4:0] scan, scan_next;
    logic [1:0] bit_index, bit_index_next;
    logic       final_count, final_count_next;
    logic [3:0] search_band, search_band_next;
    logic [7:0] snapshot, snapshot_next;
    logic [7:0] last_count, last_count_next;
    logic [7:0] most, most_next;
    logic [4:0] most_matches, most_matches_next;
    logic       run_open, run_open_next;
    logic [3:0] run_first, run_first_next;
    logic [4:0] best_length, best_length_next;
    logic [3:0] best_first, best_first_next;
    logic [3:0] best_last, best_last_next;
    logic [3:0] trim_choice, trim_choice_next;
    logic [7:0] clean_run, clean_run_next;
    logic [7:0] flagged_run, flagged_run_next;
    logic       watching, watching_next;
    logic       locked_next, lost_next, cal_fail_next;
    logic [7:0] counts [16];

    logic [7:0] window_count;
    logic       store_count;
    logic [3:0] trial_band;

    logic trim_store;
    logic trim_rank;
    logic search_done;

    logic [7:0] first_trial;
    logic [7:0] trial_spread;
    logic       band_flat;

    assign window_count = count_now - snapshot;
    assign trial_band   = search_band | (final_count ? 4'd0 : 4'd1 << bit_index);

    // The trim changes its code on the edge that samples the last count of the code before, so every window
    // has TRIM_SETTLE settled cycles. That count reaches window_count a cycle into the next code and is
    // stored, and the cycle after it is ranked from the register, which keeps the comparisons off the
    // counter's path. The last code's count is stored and ranked after the sweep.
    assign trim_store  = state == TRIM && timer == 8'd1 && scan != 5'd0;
    assign trim_rank   = state == TRIM && timer == 8'd2 && scan != 5'd0;
    assign search_done = state == SEARCH && timer == SEARCH_PERIOD - 1;

    // trim rule
    logic [14:0] matched;
    logic [4:0]  count_matches;
    logic        count_plausible;
    logic        count_mode;
    logic [7:0]  candidate;
    logic        candidate_plausible;
    logic        candidate_near;
    logic        scan_good;
    logic [4:0]  run_length;
    logic [3:0]  scan_code;
    logic [3:0]  next_code;

    // the most common plausible count, kept as the counts arrive: a count that reaches as many matches as the
    // most common so far takes its place if it is lower, so the lower count wins a tie. The new count sits
    // in last_count and counts[15], and the codes before it in counts[16 - scan] to counts[14].
    always_comb
        for (int j = 0; j < 15; j++)
            matched[j] = j >= 16 - scan && counts[j] == last_count;

    assign count_matches = 5'd1 + ones4(matched[3:0]) + ones4(matched[7:4]) + ones4(matched[11:8])
                                + ones4({1'b0, matched[14:12]});
    assign count_plausible = last_count >= plausible_low && last_count <= plausible_high;
    assign count_mode      = count_plausible && (count_matches > most_matches ||
                                                 (count_matches == most_matches && last_count < most));

    assign scan_code = scan[3:0];
    assign next_code = scan_next[3:0];
    assign candidate = counts[0];
    assign candidate_plausible = candidate >= plausible_low && candidate <= plausible_high;
    assign candidate_near = {1'b0, candidate} + 9'd1 >= {1'b0, most} && {1'b0, candidate} <= {1'b0, most} + 9'd1;
    assign scan_good      = !scan[4] && candidate_plausible && candidate_near;
    assign run_length     = scan - {1'b0, run_first};

    // final count limits: the end bands by the tolerance, every other band by a band step and a count of phase
    logic final_low, final_high;

    assign final_low  = search_band == 4'd15 ? window_count < BAND_TARGET - BAND_TOLERANCE
                                             : window_count < BAND_TARGET - BAND_RESIDUAL;
    assign final_high = window_count > BAND_TARGET + BAND_TOLERANCE;

    always_comb begin
        state_next        = state;
        timer_next        = timer + 8'd1;
        scan_next         = scan;
        bit_index_next    = bit_index;
        final_count_next  = final_count;
        search_band_next  = search_band;
        snapshot_next     = snapshot;
        last_count_next   = last_count;
        most_next         = most;
        most_matches_next = most_matches;
        run_open_next     = run_open;
        run_first_next    = run_first;
        best_length_next  = best_length;
        best_first_next   = best_first;
        best_last_next    = best_last;
        trim_choice_next  = trim_choice;
        clean_run_next    = clean_run;
        flagged_run_next  = flagged_run;
        watching_next     = watching;
        locked_next       = locked;
        lost_next         = lost;
        cal_fail_next     = cal_fail;
        store_count       = 1'b0;

        case (state)
            IDLE: begin
                timer_next = '0;
                if (running) begin
                    state_next       = START;
                    trim_choice_next = trim_p_reg;
                    search_band_next = band_reg;
                    locked_next      = 1'b0;
                    lost_next        = 1'b0;
                    cal_fail_next    = 1'b0;
                end
            end

            START:
                if (timer == START_CYCLES - 1) begin
                    timer_next = '0;
                    scan_next  = '0;
                    if (!trim_override) begin
                        state_next        = TRIM;
                        most_next         = '0;
                        most_matches_next = '0;
                    end else if (!band_override) begin
                        state_next       = SEARCH;
                        search_band_next = '0;
                        bit_index_next   = 2'd3;
                        final_count_next = 1'b0;
                    end else begin
                        state_next = CLOSE;
                    end
                end

            // one count of each trim_p code at band 8
            TRIM: begin
                if (timer == TRIM_SETTLE + 1)
                    snapshot_next = count_now;
                if (trim_store) begin
                    store_count     = 1'b1;
                    last_count_next = window_count;
                end
                if (trim_rank && count_mode) begin
                    most_next         = last_count;
                    most_matches_next = count_matches;
                end
                if (timer == TRIM_PERIOD - 1) begin
                    timer_next = '0;
                    scan_next  = scan + 5'd1;
                end
                if (trim_rank && scan[4]) begin
                    timer_next       = '0;
                    scan_next        = '0;
                    run_open_next    = 1'b0;
                    best_length_next = '0;
                    if (most_matches_next == '0)
                        state_next = FAIL;
                    else
                        state_next = WINDOW;
                end
            end

            // longest run of accepted codes, the lower on a tie
            WINDOW: begin
                scan_next = scan + 5'd1;
                if (scan_good && !run_open) begin
                    run_open_next  = 1'b1;
                    run_first_next = scan_code;
                end else if (!scan_good && run_open) begin
                    run_open_next = 1'b0;
                    if (run_length > best_length) begin
                        best_length_next = run_length;
                        best_first_next  = run_first;
                        best_last_next   = scan_code - 4'd1;
                    end
                end
                if (scan == 5'd16) begin
                    timer_next = '0;
                    if (best_length_next == '0) begin
                        state_next = FAIL;
                    end else begin
                        trim_choice_next = 4'((5'(best_first_next) + 5'(best_last_next) + 5'd1) >> 1);
                        if (band_override) begin
                            state_next = CLOSE;
                        end else begin
                            state_next       = SEARCH;
                            search_band_next = '0;
                            bit_index_next   = 2'd3;
                            final_count_next = 1'b0;
                        end
                    end
                end
            end

            // binary search on the band, then a count at the final code
            SEARCH: begin
                if (timer == BAND_SETTLE + 1)
                    snapshot_next = count_now;
                if (search_done) begin
                    last_count_next = window_count;
                    timer_next      = '0;
                    if (!final_count) begin
                        if (window_count <= BAND_TARGET)
                            search_band_next = trial_band;
                        if (bit_index == 2'd0)
                            final_count_next = 1'b1;
                        else
                            bit_index_next = bit_index - 2'd1;
                    end else if (final_low || final_high) begin
                        state_next = FAIL;
                    end else begin
                        state_next = CLOSE;
                    end
                end
            end

            // loop closed, phase flags ignored while the pump takes over from the preset
            CLOSE:
                if (timer == CLOSE_BLANK - 1) begin
                    state_next       = LOCK;
                    clean_run_next   = '0;
                    flagged_run_next = '0;
                end

            // lock on clean cycles, loss on a run of flagged ones, and a watchdog from close to the first lock
            LOCK: begin
                if (!watching)
                    timer_next = timer;
                if (flagged) begin
                    clean_run_next = '0;
                    if (flagged_run != 8'hff)
                        flagged_run_next = flagged_run + 8'd1;
                    if (locked && flagged_run_next >= loss_cycles) begin
                        locked_next = 1'b0;
                        lost_next   = 1'b1;
                    end
                end else begin
                    flagged_run_next = '0;
                    if (clean_run != 8'hff)
                        clean_run_next = clean_run + 8'd1;
                    if (clean_run_next >= lock_cycles)
                        locked_next = 1'b1;
                end
                if (locked_next)
                    watching_next = 1'b0;
                else if (watching && timer == WATCHDOG_CYCLES - 1)
                    state_next = FAIL;
            end

            FAIL:
                timer_next = timer;

            default:
                state_next = IDLE;
        endcase

        // a stopped ring leaves div_clk to the divider's own oscillation, whose count does not follow the band
        if (state == SEARCH && search_done && final_count && band_flat)
            state_next = FAIL;

        if (state_next == FAIL)
            cal_fail_next = 1'b1;

        // the watchdog starts as the loop closes
        if (state_next == CLOSE && state != CLOSE)
            watching_next = 1'b1;

        if (!running) begin
            state_next    = IDLE;
            timer_next    = '0;
            watching_next = 1'b0;
            locked_next   = 1'b0;
            lost_next     = 1'b0;
            cal_fail_next = 1'b0;
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state        <= IDLE;
            scan         <= '0;
            search_band  <= 4'd8;
            last_count   <= '0;
            most         <= '0;
            best_first   <= '0;
            best_last    <= '0;
            trim_choice  <= 4'd8;
            watching     <= 1'b0;
            locked       <= 1'b0;
            lost         <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            state        <= state_next;
            scan         <= scan_next;
            search_band  <= search_band_next;
            last_count   <= last_count_next;
            most         <= most_next;
            best_first   <= best_first_next;
            best_last    <= best_last_next;
            trim_choice  <= trim_choice_next;
            watching     <= watching_next;
            locked       <= locked_next;
            lost         <= lost_next;
            cal_fail     <= cal_fail_next;
        end

    // the first two trials of the band search lie four bands apart
    assign trial_spread = window_count > first_trial ? window_count - first_trial : first_trial - window_count;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            first_trial <= '0;
            band_flat   <= 1'b0;
        end else if (state == SEARCH && search_done && !final_count) begin
            if (bit_index == 2'd3)
                first_trial <= window_count;
            if (bit_index == 2'd2)
                band_flat <= trial_spread < BAND_SPREAD;
        end

    // working registers that every step sets before it reads them, so they need no reset
    always_ff @(posedge ref_clk) begin
        timer        <= timer_next;
        bit_index    <= bit_index_next;
        final_count  <= final_count_next;
        snapshot     <= snapshot_next;
        most_matches <= most_matches_next;
        run_open     <= run_open_next;
        run_first    <= run_first_next;
        best_length  <= best_length_next;
        clean_run    <= clean_run_next;
        flagged_run  <= flagged_run_next;
    end

    // trim counts, a ring with the scanned code at its head
    // TRIM shifts each count in at the tail and WINDOW turns the ring once, so counts[0] holds the code under
    // scan without a read mux. No reset, because the mode compares only counts already stored and TRIM fills
    // all sixteen before WINDOW reads any.
    logic counts_shift;

    assign counts_shift = store_count || (state == WINDOW && !scan[4]);

    always_ff @(posedge ref_clk)
        if (counts_shift) begin
            for (int j = 0; j < 15; j++)
                counts[j] <= counts[j + 1];
            counts[15] <= store_count ? window_count : counts[0];
        end

    // codes and enables, registered from the next state so they move with it
    logic [3:0] band_next, trim_p_next;
    logic       active_next, preset_next, pump_next;
    logic [3:0] trial_next;

    assign trial_next = search_band_next | (final_count_next ? 4'd0 : 4'd1 << bit_index_next);

    always_comb begin
        active_next = state_next != IDLE;
        preset_next = state_next != IDLE && state_next != CLOSE && state_next != LOCK;
        pump_next   = (state_next == CLOSE || state_next == LOCK) && pump_enable;

        // the override leaves the trim and its rule pass at band 8
        case (state_next)
            TRIM, WINDOW:      band_next = TRIM_BAND;
            SEARCH:            band_next = band_override ? band_reg : trial_next;
            CLOSE, LOCK, FAIL: band_next = band_override ? band_reg : search_band_next;
            default:           band_next = band_reg;
        endcase

        case (state_next)
            TRIM:    trim_p_next = scan_next[4] ? 4'd15 : next_code;
            IDLE:    trim_p_next = trim_p_reg;
            default: trim_p_next = trim_choice_next;
        endcase
        if (trim_override)
            trim_p_next = trim_p_reg;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            band    <= 4'd8;
            trim_n  <= 4'd8;
            trim_p  <= 4'd8;
            icp     <= 2'd1;
            en_bias <= 1'b0;
            en_ldo  <= 1'b0;
            en_cp   <= 1'b0;
            preset  <= 1'b0;
        end else begin
            band    <= band_next;
            trim_n  <= trim_n_reg;
            trim_p  <= trim_p_next;
            icp     <= icp_reg;
            en_bias <= active_next && bias_enable;
            en_ldo  <= active_next && ldo_enable;
            en_cp   <= pump_next;
            preset  <= preset_next;
        end

    // read back
    always_comb
        case (addr)
            A_CONTROL:  rdata = control;
            A_BAND:     rdata = {4'd0, band_reg};
            A_TRIM:     rdata = {trim_p_reg, trim_n_reg};
            A_PUMP:     rdata = {6'd0, icp_reg};
            A_LOCK:     rdata = lock_cycles;
            A_LOSS:     rdata = loss_cycles;
            A_LOW:      rdata = plausible_low;
            A_HIGH:     rdata = plausible_high;
            A_STATUS:   rdata = {1'b0, cal_fail, lost, locked, state};
            A_CODES:    rdata = {2'd0, icp, band};
            A_TRIM_OUT: rdata = {trim_p, trim_n};
            A_COUNT:    rdata = last_count;
            A_WORKING:  rdata = {best_last, best_first};
            A_MOST:     rdata = most;
            default:    rdata = '0;
        endcase

endmodule
