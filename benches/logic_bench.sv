`timescale 1ns / 1ps
// Trim search against the column model sampled in a row's order, judged on what a row reads.
module logic_lane #(
    parameter integer LANE     = 0,
    parameter real    STEP_MV  = 1.20,
    parameter real    HALF_MV  = 0.60,
    parameter real    CARRY_MV = 0.0,
    parameter real    PED_R_MV = 0.0,
    parameter real    PED_S_MV = 0.0,
    parameter real    K_HOLD   = 0.0,
    parameter real    T_DEC_NS = 5.0,
    parameter integer SEED     = 1,
    parameter bit     RUN      = 1'b1  // 0 leaves the lane idle for tests of its expectation
) ();

    localparam real PERIOD_NS  = 100.0;  // 10 MHz bench clock
    localparam int  DONE_EDGE  = 43;     // E42, counted from the first edge after release
    localparam int  HOLD_EDGES = 8;      // clocks watched after cal_done, the residual read among them
    localparam int  LAST_EDGE  = 60;

    // ROW ORDER
    localparam real SHR_AFTER_NS   = 50.0;   // shs holds, then shr as at 500 ns of a row
    localparam real SHS_TRACK_NS   = 20.0;   // shs tracks again after shr holds
    localparam real SHS_OPEN_NS    = 550.0;  // shs holds again, counted from shr
    localparam real TRACK_AFTER_NS = 50.0;   // shr tracks again after E40
    localparam real READ_AFTER_NS  = 100.0;  // shr holds for the residual read after E42

    // The lowest and highest thresholds a trial tests are codes 1.5 and 31.5, so a search that
    // finds its offset past either one ends at trim 2 or 63.
    localparam int LOW_END  = 2;
    localparam int HIGH_END = 63;

    // EVENTS
    localparam int NONE       = 0;
    localparam int RESET_MID  = 1;  // rst_n low event_ns after edge k, for hold_ns
    localparam int STOP_HIGH  = 2;  // clock held high after edge k, for hold_ns
    localparam int STOP_LOW   = 3;  // clock held low after edge k, for hold_ns
    localparam int NEAR_EDGE  = 4;  // rst_n released event_ns from a rising edge

    // CLOCK
    logic clk     = 1'b0;
    logic clk_run = 1'b1;

    always #(PERIOD_NS / 2.0) if (clk_run) clk = ~clk;

    // DUT AND ITS COLUMN
    logic       rst_n = 1'b0;
    logic       dec, column_dec;
    logic [5:0] trim;
    logic       cmp_clk, swap, cal_done;
    logic       shr = 1'b1;
    logic       shs = 1'b1;
    real        offset_mv = 0.0;
    real        cmp_offset_mv = 0.0;
    real        no_charge = 0.0;
    real        out_r, out_s;

    // After cal_done the comparator is idle, so dec is left to wander to show that the code holds.
    logic wander = 1'b0;
    logic wander_bit = 1'b0;
    int   wander_seed = SEED + 7;

    always @(negedge clk) wander_bit = $urandom(wander_seed) % 2;

    assign dec = wander ? wander_bit : column_dec;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .dec     (dec),
        .trim    (trim),
        .cmp_clk (cmp_clk),
        .swap    (swap),
        .cal_done(cal_done)
    );

    column_model #(
        .STEP_MV (STEP_MV),
        .HALF_MV (HALF_MV),
        .CARRY_MV(CARRY_MV),
        .PED_R_MV(PED_R_MV),
        .PED_S_MV(PED_S_MV),
        .K_HOLD  (K_HOLD),
        .T_DEC_NS(T_DEC_NS)
    ) column (
        .rst_b        (1'b0),
        .tx           (1'b0),
        .shr          (shr),
        .shs          (shs),
        .trim         (trim),
        .cmp_clk      (cmp_clk),
        .swap         (swap),
        .signal_e     (no_charge),
        .offset_mv    (offset_mv),
        .cmp_offset_mv(cmp_offset_mv),
        .out_r        (out_r),
        .out_s        (out_s),
        .dec          (column_dec)
    );

    // ROW DRIVER
    // Both holds track until the coarse mean stands. At E25 the driver samples once in a row's
    // order and both hold through the fine phase, and after cal_done it reads the residual in the
    // same order. The driver counts with the logic's own step counter, so that a release near an
    // edge cannot put the two a clock apart.
    event       fine_sample, track_again, read_residual;
    logic [5:0] coarse_trim = 6'd32;  // trim while the fine phase's sample is taken
    logic       coarse_seen = 1'b0;
    logic       residual_valid = 1'b0;
    real        residual_mv = 0.0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            if (dut.step == 6'd25) begin
                coarse_trim = trim;
                coarse_seen = 1'b1;
                -> fine_sample;
            end
            if (dut.step == 6'd40) -> track_again;
            if (dut.step == 6'd42) -> read_residual;
        end
    end

    always @(fine_sample) begin : fine_sample_lines
        shs = 1'b0;
        #(SHR_AFTER_NS) shr = 1'b0;
        #(SHS_TRACK_NS) shs = 1'b1;
        #(SHS_OPEN_NS - SHS_TRACK_NS) shs = 1'b0;
    end

    always @(track_again) begin : track_lines
        #(TRACK_AFTER_NS) shr = 1'b1;
    end

    always @(read_residual) begin : residual_lines
        #(READ_AFTER_NS) shr = 1'b0;
        #(SHS_TRACK_NS) shs = 1'b1;
        #(SHS_OPEN_NS - SHS_TRACK_NS) shs = 1'b0;
        #1;
        residual_mv = (out_r - out_s) * 1e3;
        residual_valid = 1'b1;
    end

    always @(negedge rst_n) begin
        disable fine_sample_lines;
        disable track_lines;
        disable residual_lines;
        shr = 1'b1;
        shs = 1'b1;
        residual_valid = 1'b0;
        coarse_seen = 1'b0;
    end

    // ORACLE
    // A second column with the same offsets answers for any trial code the bench asks about, on
    // tracking holds or on holds sampled in a row's order.
    logic [5:0] trial_trim = 6'd32;
    logic       trial_clk  = 1'b0;
    logic       trial_swap = 1'b0;
    logic       trial_shr  = 1'b1;
    logic       trial_shs  = 1'b1;
    logic       trial_dec;
    real        trial_r, trial_s;

    column_model #(
        .STEP_MV (STEP_MV),
        .HALF_MV (HALF_MV),
        .CARRY_MV(CARRY_MV),
        .PED_R_MV(PED_R_MV),
        .PED_S_MV(PED_S_MV),
        .K_HOLD  (K_HOLD),
        .T_DEC_NS(T_DEC_NS)
    ) oracle (
        .rst_b        (1'b0),
        .tx           (1'b0),
        .shr          (trial_shr),
        .shs          (trial_shs),
        .trim         (trial_trim),
        .cmp_clk      (trial_clk),
        .swap         (trial_swap),
        .signal_e     (no_charge),
        .offset_mv    (offset_mv),
        .cmp_offset_mv(cmp_offset_mv),
        .out_r        (trial_r),
        .out_s        (trial_s),
        .dec          (trial_dec)
    );

    // Straight, a kept trial is one the comparator finds out_r still above out_s. Swapped, it
    // sees the inputs the other way round, so a kept trial reads low.
    function automatic logic kept(input logic decision, input logic swapped);
        return swapped ? (decision === 1'b0) : (decision === 1'b1);
    endfunction

    task automatic ask(input int code, input logic swapped, output logic keep);
        trial_trim = {code[4:0], 1'b1};
        trial_swap = swapped;
        #1 trial_clk = 1'b1;
        #(T_DEC_NS + 1.0);
        keep = kept(trial_dec, swapped);
        trial_clk = 1'b0;
        #1;
    endtask

    task automatic oracle_track();
        trial_shr = 1'b1;
        trial_shs = 1'b1;
        #1;
    endtask

    task automatic oracle_row_sample();
        trial_shs = 1'b0;
        #(SHR_AFTER_NS) trial_shr = 1'b0;
        #(SHS_TRACK_NS) trial_shs = 1'b1;
        #(SHS_OPEN_NS - SHS_TRACK_NS) trial_shs = 1'b0;
        #1;
    endtask

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // EXPECTATION
    // What a row reads at each of the 64 trims, with the code applied before the row samples, and
    // the code of each coarse run from the oracle's tracking decisions: the highest code whose
    // trial is kept, 0 when none is. The expected trim is the one a row reads least at.
    real row_mv[64];
    int  expect_c1, expect_c2, best_trim;

    task automatic expectation();
        logic keep;
        for (int t = 0; t < 64; t++) begin
            oracle_track();
            trial_trim = t[5:0];
            #1;
            oracle_row_sample();
            row_mv[t] = (trial_r - trial_s) * 1e3;
        end
        oracle_track();

        best_trim = 0;
        for (int t = 1; t < 64; t++)
            if (magnitude(row_mv[t]) < magnitude(row_mv[best_trim])) best_trim = t;

        expect_c1 = 0;
        expect_c2 = 0;
        for (int code = 1; code <= 31; code++) begin
            ask(code, 1'b0, keep);
            if (keep) expect_c1 = code;
            ask(code, 1'b1, keep);
            if (keep) expect_c2 = code;
        end
    endtask

    // FINE RUNS
    // Four codes from c - 2 to c + 1 about each coarse code, kept inside 0 to 31, tried on levels
    // that the oracle holds in a row's order with the coarse mean applied.
    int expect_f1, expect_f2;

    function automatic int window_low(input int c);
        if (c < 2) return 0;
        if (c > 29) return 28;
        return c - 2;
    endfunction

    task automatic fine_expectation(input logic [5:0] coarse);
        logic keep;
        oracle_track();
        trial_trim = coarse;
        #1;
        oracle_row_sample();
        expect_f1 = window_low(expect_c1);
        for (int code = window_low(expect_c1) + 1; code <= window_low(expect_c1) + 3; code++) begin
            ask(code, 1'b0, keep);
            if (keep) expect_f1 = code;
        end
        expect_f2 = window_low(expect_c2);
        for (int code = window_low(expect_c2) + 1; code <= window_low(expect_c2) + 3; code++) begin
            ask(code, 1'b1, keep);
            if (keep) expect_f2 = code;
        end
        oracle_track();
    endtask

    // BOUND
    // Two runs of whole codes leave at most half a step between them, widened by the carry and by
    // the half cell's error where th is off. A held trial moves out_r - out_s by (1 + K) steps, so
    // the fine runs also leave K / (1 + K) of what a row reads at the coarse mean.
    function automatic real bound_mv(input real coarse_mv);
        return STEP_MV / 2.0 + magnitude(CARRY_MV) + magnitude(HALF_MV - STEP_MV / 2.0)
             + K_HOLD / (1.0 + K_HOLD) * magnitude(coarse_mv) + 0.001;
    endfunction

    // RANGE END
    // A run at either end of its codes is left there. Its comparison still sees what the range
    // end leaves, plus or minus the comparator offset, and the mean of two runs carries half of it.
    function automatic logic at_end(input int code);
        return code == 0 || code == 31;
    endfunction

    function automatic real past_end_mv(input real seen_mv, input int end_trim);
        if (end_trim == HIGH_END) return (seen_mv > 0.0) ? seen_mv : 0.0;
        return (seen_mv < 0.0) ? -seen_mv : 0.0;
    endfunction

    // The residual allowed with the coarse mean at coarse, and end_trim the end that a run
    // reached, or -1 when none did.
    function automatic real allowed_mv(input int coarse, input int end_trim);
        real allowed;
        allowed = bound_mv(row_mv[coarse]);
        if (end_trim >= 0)
            allowed = allowed + (past_end_mv(row_mv[end_trim] + cmp_offset_mv, end_trim)
                               + past_end_mv(row_mv[end_trim] - cmp_offset_mv, end_trim)) / 2.0;
        return allowed;
    endfunction

    // EDGE COUNT
    // Edges are counted from the release instant. The bench sets the release time before rst_n
    // rises, so an edge at that very instant is seen as a tie and never counted, whichever of the
    // two runs first. The DUT may take a tie edge as its E0.
    logic counting = 1'b0;
    realtime release_time = 0.0;
    int   edges_after = 0;
    logic tie = 1'b0;

    always @(posedge clk) begin
        if (counting) begin
            if ($realtime > release_time) edges_after++;
            else if ($realtime == release_time) tie = 1'b1;
        end
    end

    task automatic release_after(input real wait_ns);
        release_time = $realtime + wait_ns;
        edges_after  = 0;
        tie          = 1'b0;
        counting     = 1'b1;
        #(wait_ns) rst_n = 1'b1;
    endtask

    // BOOKKEEPING
    int    cases = 0;
    int    failures = 0;
    logic  finished = 1'b0;
    string problems;

    function automatic void problem(input string text);
        if (problems.len() < 400) problems = {problems, (problems.len() > 0) ? "; " : "", text};
    endfunction

    function automatic logic known(input logic [8:0] bits);
        return ^bits !== 1'bx;
    endfunction

    function automatic logic reset_state();
        return trim === 6'd32 && cmp_clk === 1'b0 && swap === 1'b0 && cal_done === 1'b0;
    endfunction

    // ONE CASE
    task automatic run_case(input string kind, input real column_mv, input real comparator_mv,
                            input int event_kind, input int event_edge, input real event_ns,
                            input real hold_ns);
        int   k, done_k, cmp_high, swap_high, final_trim, end_trim;
        logic event_done;
        real  limit;

        cases++;
        problems = "";
        offset_mv = column_mv;
        cmp_offset_mv = comparator_mv;
        expectation();

        // reset
        @(negedge clk);
        wander = 1'b0;
        counting = 1'b0;
        rst_n = 1'b0;
        #1;
        if (!reset_state()) problem($sformatf("reset state %b %b %b %b", trim, cmp_clk, swap, cal_done));
        repeat (2) begin
            @(posedge clk);
            #1;
            if (!reset_state()) problem("reset state lost with the clock running");
        end

        // release
        if (event_kind == NEAR_EDGE) begin
            @(posedge clk);
            release_after(PERIOD_NS + event_ns);
        end else begin
            @(negedge clk);
            release_after(0.0);
        end

        // follow the search
        done_k = -1;
        cmp_high = 0;
        swap_high = 0;
        final_trim = -1;
        event_done = (event_kind == NONE || event_kind == NEAR_EDGE);
        k = 0;
        while (k < LAST_EDGE && (done_k < 0 || k < done_k + HOLD_EDGES)) begin
            if (!event_done && k == event_edge) begin
                event_done = 1'b1;
                case (event_kind)
                    RESET_MID: begin
                        #(event_ns - 1.0);
                        rst_n = 1'b0;
                        wander = 1'b0;
                        #0.5;
                        if (!reset_state())
                            problem($sformatf("outputs %b %b %b %b 0.5 ns after rst_n fell at edge %0d",
                                              trim, cmp_clk, swap, cal_done, k));
                        if (shr !== 1'b1 || shs !== 1'b1)
                            problem("holds not tracking after rst_n fell");
                        counting = 1'b0;
                        #(hold_ns - 0.5);
                        if (!reset_state()) problem("reset state lost during the pulse");
                        release_after(0.0);
                        k = 0;
                        done_k = -1;
                        cmp_high = 0;
                        swap_high = 0;
                    end
                    STOP_HIGH: begin
                        clk_run = 1'b0;
                        #(hold_ns);
                        clk_run = 1'b1;
                    end
                    STOP_LOW: begin
                        @(negedge clk);
                        clk_run = 1'b0;
                        #(hold_ns);
                        clk_run = 1'b1;
                    end
                    default: ;
                endcase
            end

            @(posedge clk);
            #1;
            k = edges_after;
            if (!known({trim, cmp_clk, swap, cal_done}))
                problem($sformatf("unknown output after edge %0d", k));
            if (cmp_clk === 1'b1) cmp_high++;
            if (swap === 1'b1) swap_high++;

            if (done_k < 0 && cal_done === 1'b1) begin
                done_k = k;
                final_trim = trim;
                wander = 1'b1;
            end else if (done_k >= 0) begin
                if (trim !== final_trim[5:0]) problem($sformatf("trim moved to %0d after cal_done", trim));
                if (cmp_clk !== 1'b0 || swap !== 1'b0) problem("cmp_clk or swap high after cal_done");
                if (cal_done !== 1'b1) problem("cal_done fell");
            end
        end
        wander = 1'b0;

        // sequence
        if (!event_done)
            problem("the event never came");
        if (done_k < 0)
            problem("no cal_done");
        else if (!(done_k == DONE_EDGE || (tie && done_k == DONE_EDGE - 1)))
            problem($sformatf("cal_done at edge %0d after release, tie %b", done_k, tie));
        if (cmp_high != 14 || swap_high != 14)
            problem($sformatf("cmp_clk high at %0d edges, swap at %0d", cmp_high, swap_high));
        if (!coarse_seen)
            problem("no sample for the fine phase");
        if (!residual_valid)
            problem("no residual read after cal_done");

        // codes
        fine_expectation(coarse_trim);
        if (dut.c1 !== expect_c1[4:0])
            problem($sformatf("coarse run 1 gave %0d, expected %0d", dut.c1, expect_c1));
        if (dut.c2 !== expect_c2[4:0])
            problem($sformatf("coarse run 2 gave %0d, expected %0d", dut.c2, expect_c2));
        if (dut.f1 !== expect_f1[4:0])
            problem($sformatf("fine run 1 gave %0d, expected %0d", dut.f1, expect_f1));

        // residual
        if (expect_c1 == 31 || expect_c2 == 31 || expect_f1 == 31 || expect_f2 == 31)
            end_trim = HIGH_END;
        else if (at_end(expect_c1) || at_end(expect_c2) || at_end(expect_f1) || at_end(expect_f2))
            end_trim = LOW_END;
        else
            end_trim = -1;
        limit = allowed_mv(coarse_trim, end_trim);
        if (final_trim >= 0 && residual_valid) begin
            if (magnitude(residual_mv - row_mv[final_trim]) > 0.001)
                problem($sformatf("row read %.4f mV, transfer %.4f mV at trim %0d", residual_mv,
                                  row_mv[final_trim], final_trim));
            if (magnitude(residual_mv) > limit)
                problem($sformatf("residual %.3f mV over %.3f mV, range end %0d", residual_mv, limit,
                                  end_trim));
        end

        if (problems.len() > 0) begin
            failures++;
            $display("miss lane %0d case %0d (%s) column %.4f mV comparator %.4f mV c1 %0d c2 %0d f1 %0d f2 %0d best trim %0d trim %0d: %s",
                     LANE, cases, kind, column_mv, comparator_mv, expect_c1, expect_c2, expect_f1,
                     expect_f2, best_trim, final_trim, problems);
        end
    endtask

    // CASES
    real comparator_list[9] = '{0.0, 0.9, -0.9, 2.3, -2.3, 4.6, -4.6, 1.54, -3.1};
    real pair_list[12] = '{3.1, -1.7, 0.8, 2.9, -5.2, 1.1, 12.4, -4.0, -14.9, 2.2, 17.0, 5.0};
    int  threshold_codes[6] = '{1, 8, 15, 16, 23, 31};
    int  reset_edges[19] = '{0, 1, 3, 4, 7, 10, 14, 15, 20, 24, 25, 26, 27, 30, 33, 35, 37, 40, 45};
    real reset_ns[19] = '{30.0, 70.0, 20.0, 99.0, 50.0, 5.0, 80.0, 10.0, 35.0, 60.0, 45.0, 2.0,
                          51.0, 90.0, 37.0, 64.0, 12.0, 58.0, 25.0};
    real reset_hold[19] = '{10.0, 2.0, 150.0, 5.0, 260.0, 3.0, 40.0, 1000.0, 75.0, 333.0, 12.0,
                            500.0, 48.0, 48.0, 120.0, 7.0, 650.0, 30.0, 210.0};
    int  stop_edges[13] = '{2, 5, 6, 13, 14, 21, 24, 25, 27, 31, 34, 38, 42};
    real stop_hold[13] = '{300.0, 1500.0, 5000.0, 20000.0, 777.0, 2500.0, 10000.0, 430.0, 3000.0,
                           900.0, 12000.0, 640.0, 4400.0};
    real near_ns[9] = '{-2.0, -0.5, -0.01, -0.001, 0.0, 0.001, 0.01, 0.5, 2.0};
    int  gauss_seed = SEED;

    initial begin
        real column_mv, comparator_mv, threshold_mv;
        if (RUN) begin
            #(PERIOD_NS * 3);

            // column offsets across the trim range and past both ends
            for (int i = 0; i <= 130; i++)
                run_case("sweep", -26.0 + 0.4 * i, comparator_list[i % 9], NONE, 0, 0.0, 0.0);
            run_case("far", 40.0, 3.0, NONE, 0, 0.0, 0.0);
            run_case("far", 40.0, -3.0, NONE, 0, 0.0, 0.0);
            run_case("far", -40.0, 3.0, NONE, 0, 0.0, 0.0);
            run_case("far", -40.0, -3.0, NONE, 0, 0.0, 0.0);

            // unequal values in both orders
            for (int i = 0; i < 12; i += 2) begin
                run_case("order", pair_list[i], pair_list[i + 1], NONE, 0, 0.0, 0.0);
                run_case("order", pair_list[i + 1], pair_list[i], NONE, 0, 0.0, 0.0);
            end

            // a coarse trial just either side of its threshold, both comparator signs
            for (int i = 0; i < 6; i++) begin
                for (int sign = -1; sign <= 1; sign += 2) begin
                    comparator_mv = 1.0 * sign;
                    threshold_mv = STEP_MV * (threshold_codes[i] - 16) + HALF_MV
                                 - ((threshold_codes[i] < 16) ? CARRY_MV : 0.0) - comparator_mv;
                    run_case("threshold", threshold_mv + 0.002, comparator_mv, NONE, 0, 0.0, 0.0);
                    run_case("threshold", threshold_mv - 0.002, comparator_mv, NONE, 0, 0.0, 0.0);
                end
            end

            // Gaussian offsets wider than the mismatch, so that both ends are reached
            for (int i = 0; i < 50; i++) begin
                column_mv = 6.0 * $dist_normal(gauss_seed, 0, 1000) / 1000.0;
                comparator_mv = 2.0 * $dist_normal(gauss_seed, 0, 1000) / 1000.0;
                run_case("gauss", column_mv, comparator_mv, NONE, 0, 0.0, 0.0);
            end

            // rst_n pulses at any point of the search, the fine phase and after it
            for (int i = 0; i < 19; i++)
                run_case("reset mid-run", 4.7 - 0.61 * i, comparator_list[(i + 3) % 9], RESET_MID,
                         reset_edges[i], reset_ns[i], reset_hold[i]);

            // stopped clock, held high and low in turn
            for (int i = 0; i < 13; i++)
                run_case((i % 2 == 0) ? "clock stopped high" : "clock stopped low", -6.1 + 1.03 * i,
                         comparator_list[(i + 5) % 9], (i % 2 == 0) ? STOP_HIGH : STOP_LOW,
                         stop_edges[i], 0.0, stop_hold[i]);

            // rst_n released near a rising edge
            for (int i = 0; i < 9; i++)
                run_case("release near an edge", 2.9 - 0.71 * i, comparator_list[(i + 1) % 9], NEAR_EDGE,
                         0, near_ns[i], 0.0);

            finished = 1'b1;
        end
    end

endmodule

module logic_bench;

    // LANES
    // Steps and carries span what the trim DAC gives on transistors, lanes 6 and 7 with the carry
    // at 3 sigma of its unit mismatch. The half cell is off its nominal half step in both
    // directions. Lane 4 decides late, 40 ns after cmp_clk. The pedestal difference in a row's
    // order runs from -1.33 to +0.54 steps, inside what the fine window reaches with the held
    // step's share of a 4.6 mV comparator offset, and K_HOLD from 0.08 to 0.12.
    logic_lane #(.LANE(0), .STEP_MV(1.20), .HALF_MV(0.60), .CARRY_MV( 0.00), .PED_R_MV( 0.00), .PED_S_MV( 0.00), .K_HOLD(0.00), .T_DEC_NS( 5.0), .SEED(11)) lane0 ();
    logic_lane #(.LANE(1), .STEP_MV(1.08), .HALF_MV(0.54), .CARRY_MV( 0.22), .PED_R_MV( 0.55), .PED_S_MV( 0.10), .K_HOLD(0.09), .T_DEC_NS( 5.0), .SEED(12)) lane1 ();
    logic_lane #(.LANE(2), .STEP_MV(1.35), .HALF_MV(0.68), .CARRY_MV(-0.25), .PED_R_MV(-0.30), .PED_S_MV( 0.85), .K_HOLD(0.11), .T_DEC_NS( 5.0), .SEED(13)) lane2 ();
    logic_lane #(.LANE(3), .STEP_MV(1.16), .HALF_MV(0.52), .CARRY_MV(-0.12), .PED_R_MV( 0.20), .PED_S_MV(-0.35), .K_HOLD(0.10), .T_DEC_NS(20.0), .SEED(14)) lane3 ();
    logic_lane #(.LANE(4), .STEP_MV(1.30), .HALF_MV(0.71), .CARRY_MV( 0.15), .PED_R_MV(-0.80), .PED_S_MV( 0.40), .K_HOLD(0.12), .T_DEC_NS(40.0), .SEED(15)) lane4 ();
    logic_lane #(.LANE(5), .STEP_MV(1.12), .HALF_MV(0.60), .CARRY_MV( 0.30), .PED_R_MV( 0.60), .PED_S_MV( 0.00), .K_HOLD(0.08), .T_DEC_NS( 5.0), .SEED(16)) lane5 ();
    logic_lane #(.LANE(6), .STEP_MV(1.20), .HALF_MV(0.60), .CARRY_MV( 0.66), .PED_R_MV( 0.30), .PED_S_MV( 0.30), .K_HOLD(0.10), .T_DEC_NS( 5.0), .SEED(17)) lane6 ();
    logic_lane #(.LANE(7), .STEP_MV(1.20), .HALF_MV(0.60), .CARRY_MV(-0.66), .PED_R_MV(-1.60), .PED_S_MV( 0.00), .K_HOLD(0.10), .T_DEC_NS( 5.0), .SEED(18)) lane7 ();

    // REPORT
    initial begin
        wait (lane0.finished && lane1.finished && lane2.finished && lane3.finished && lane4.finished
              && lane5.finished && lane6.finished && lane7.finished);
        $display("cases = %0d", lane0.cases + lane1.cases + lane2.cases + lane3.cases
                 + lane4.cases + lane5.cases + lane6.cases + lane7.cases);
        $display("failures = %0d", lane0.failures + lane1.failures + lane2.failures
                 + lane3.failures + lane4.failures + lane5.failures + lane6.failures + lane7.failures);
        $display("finished logic_bench");
        $finish;
    end

endmodule
