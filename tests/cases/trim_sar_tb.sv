`timescale 1ns / 1ps
// Self-checking testbench of rtl/trim_sar.sv with a behavioural column, comparator and row driver.
module trim_sar_tb;

    localparam real TCLK  = 100.0;  // 10 MHz
    localparam int  NRAND = 200;
    localparam int  NEDGE = 48;     // E0 to E47 followed in each calibration

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dec = 1'b0;
    wire  [5:0] trim;
    wire        cmp_clk, swap, cal_done;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .dec     (dec),
        .trim    (trim),
        .cmp_clk (cmp_clk),
        .swap    (swap),
        .cal_done(cal_done)
    );

    always #(TCLK / 2.0) clk = ~clk;

    // RANDOM NUMBERS
    // xorshift32 with a fixed start, so every run draws the same cases
    logic [31:0] rng = 32'h1F2E_3D4C;

    function automatic logic [31:0] rnd32();
        rng = rng ^ (rng << 13);
        rng = rng ^ (rng >> 17);
        rng = rng ^ (rng << 5);
        return rng;
    endfunction

    function automatic real rnd_real(input real lo, input real hi);
        return lo + (hi - lo) * ($itor(rnd32() >> 8) / 16777216.0);
    endfunction

    // COLUMN AND ROW DRIVER
    // Offsets are in trim steps. Tracking, out_r - out_s = col_off - (trim / 2 - 16). Once hr
    // holds it gains ped_r, and a code applied after that moves it by (1 + k_hold) steps. Once hs
    // holds out_s gains ped_s.
    real  col_off = 0.0;
    real  cmp_off = 0.0;
    real  ped_r = 0.0;
    real  ped_s = 0.0;
    real  k_hold = 0.0;
    logic hr_holds = 1'b0;
    logic hs_holds = 1'b0;
    real  code_at_hold = 16.0;  // trim / 2 when hr fell

    function automatic real column_mv_steps(input logic [5:0] t);
        real v;
        v = col_off - ($itor(t) / 2.0 - 16.0);
        if (hr_holds) v = v + ped_r - k_hold * ($itor(t) / 2.0 - code_at_hold);
        if (hs_holds) v = v - ped_s;
        return v;
    endfunction

    // The row's order, started at E25: shs holds, shr holds 50 ns later, shs tracks again after
    // 20 ns and holds 550 ns after shr.
    event sample_row, free_holds;

    always @(sample_row) begin : row_driver
        hs_holds = 1'b1;
        #50;
        hr_holds = 1'b1;
        code_at_hold = $itor(trim) / 2.0;
        #20;
        hs_holds = 1'b0;
        #530;
        hs_holds = 1'b1;
    end

    always @(free_holds) begin
        disable row_driver;
        hr_holds = 1'b0;
        hs_holds = 1'b0;
    end

    // COMPARATOR
    // Decides 5 ns after cmp_clk rises and holds dec like its latch. 10 ns after cmp_clk falls dec
    // takes a random bit, so a read at any other edge shows as a wrong code.
    function automatic logic decide(input logic [5:0] t, input logic swapped);
        real v;
        v = column_mv_steps(t);
        return swapped ? (-v + cmp_off > 0.0) : (v + cmp_off > 0.0);
    endfunction

    always @(posedge cmp_clk) begin
        #5 dec = decide(trim, swap);
    end

    always @(negedge cmp_clk) begin
        #10 dec = rnd32() >> 31;
    end

    always @(negedge clk) begin
        if (cal_done === 1'b1) dec = rnd32() >> 31;
    end

    // CHECKS
    localparam int K_RESET = 0, K_UNKNOWN = 1, K_DONE = 2, K_COARSE = 3, K_ROW = 4, K_FINE = 5,
                   K_REF = 6, K_RESID = 7, K_ZERO = 8, K_WINLO = 9, K_WINHI = 10, K_SATHI = 11,
                   K_SATLO = 12, K_ONESAT = 13, K_HALF = 14, K_HELD = 15, K_RSTC = 16,
                   K_RSTF = 17, K_HOLD = 18, NK = 19;
    string kname[NK];
    int    nrun[NK];
    int    nfail[NK];
    string first[NK];

    initial begin
        kname[K_RESET]  = "reset_state";
        kname[K_UNKNOWN] = "no_unknown_after_reset";
        kname[K_DONE]   = "cal_done_at_42_clocks";
        kname[K_COARSE] = "coarse_sequence";
        kname[K_ROW]    = "row_sample_slot";
        kname[K_FINE]   = "fine_sequence";
        kname[K_REF]    = "codes_match_reference";
        kname[K_RESID]  = "residual_within_bound";
        kname[K_ZERO]   = "edge_zero_offset";
        kname[K_WINLO]  = "fine_window_low_end";
        kname[K_WINHI]  = "fine_window_high_end";
        kname[K_SATHI]  = "edge_saturation_high";
        kname[K_SATLO]  = "edge_saturation_low";
        kname[K_ONESAT] = "edge_one_run_saturated";
        kname[K_HALF]   = "edge_half_steps";
        kname[K_HELD]   = "held_pedestal_and_step";
        kname[K_RSTC]   = "reset_mid_coarse_restarts";
        kname[K_RSTF]   = "reset_mid_fine_restarts";
        kname[K_HOLD]   = "code_holds_after_done";
        for (int k = 0; k < NK; k++) begin
            nrun[k] = 0;
            nfail[k] = 0;
            first[k] = "";
        end
    end

    function automatic void note(input int k, input logic ok, input string why);
        nrun[k]++;
        if (!ok) begin
            if (nfail[k] == 0) first[k] = why;
            nfail[k]++;
        end
    endfunction

    // UNKNOWN OUTPUTS
    // Every change and every clock edge after the first reset is looked at.
    logic armed = 1'b0;
    int   n_unknown_samples = 0;

    always @(trim or cmp_clk or swap or cal_done or posedge clk or negedge clk) begin
        if (armed) begin
            #0;
            n_unknown_samples++;
            if ((^{trim, cmp_clk, swap, cal_done}) === 1'bx)
                note(K_UNKNOWN, 1'b0, $sformatf("t=%0t ns trim=%b cmp_clk=%b swap=%b cal_done=%b",
                                                $time, trim, cmp_clk, swap, cal_done));
        end
    end

    // REFERENCE
    // Each run is judged from the ideal real code it sees, x, where its comparison changes sign.
    // A straight trial c + 0.5 is kept when c + 0.5 < x, a swapped one when c + 0.5 <= x (the
    // comparator says out_r is not above out_s). A run returns the highest code of its range whose
    // trial is kept, or the range's lowest code when none is. Its estimate is the middle of the
    // bracket that it found, c + 1, and a calibration applies the mean of its two runs' estimates,
    // limited to code 31.5 (trim 63). On held samples the comparison changes sign where
    // col + ped - (y - 16) - k (y - y_coarse) = -+cmp, so x = (16 + col + ped +- cmp + k y_coarse)
    // / (1 + k).
    int   ref_c1, ref_c2, ref_f1, ref_f2, ref_coarse, ref_final;
    int   ref_low1, ref_low2;
    logic ref_limited;  // a run's answer lies outside its range
    real  ref_row;      // the row's residual at the final code, steps
    real  ref_row_coarse;

    logic limited;

    function automatic int highest_kept(input real x, input int low, input int high,
                                        input logic straight);
        int c, unbounded;
        c = low;
        for (int t = low; t <= high; t++)
            if (straight ? ($itor(t) + 0.5 < x) : ($itor(t) + 0.5 <= x)) c = t;
        unbounded = straight ? $rtoi($ceil(x - 0.5)) - 1 : $rtoi($floor(x - 0.5));
        if (unbounded < low || unbounded > high) limited = 1'b1;
        return c;
    endfunction

    function automatic int mean_half_units(input int a, input int b);
        int sum;
        sum = (a + 1) + (b + 1);
        return (sum > 63) ? 63 : sum;
    endfunction

    function automatic int window_low(input int c);
        int low;
        low = c - 2;
        if (low < 0) low = 0;
        if (low > 28) low = 28;
        return low;
    endfunction

    task automatic reference();
        real x, ped, y_coarse, x1, x2;
        limited = 1'b0;
        ped = ped_r - ped_s;
        x = 16.0 + col_off;
        ref_c1 = highest_kept(x + cmp_off, 0, 31, 1'b1);
        ref_c2 = highest_kept(x - cmp_off, 0, 31, 1'b0);
        ref_coarse = mean_half_units(ref_c1, ref_c2);
        y_coarse = $itor(ref_coarse) / 2.0;
        x1 = (x + ped + cmp_off + k_hold * y_coarse) / (1.0 + k_hold);
        x2 = (x + ped - cmp_off + k_hold * y_coarse) / (1.0 + k_hold);
        ref_low1 = window_low(ref_c1);
        ref_low2 = window_low(ref_c2);
        ref_f1 = highest_kept(x1, ref_low1, ref_low1 + 3, 1'b1);
        ref_f2 = highest_kept(x2, ref_low2, ref_low2 + 3, 1'b0);
        ref_final = mean_half_units(ref_f1, ref_f2);
        if ((ref_c1 + 1) + (ref_c2 + 1) > 63 || (ref_f1 + 1) + (ref_f2 + 1) > 63) limited = 1'b1;
        ref_limited = limited;
        ref_row = x + ped - $itor(ref_final) / 2.0;
        ref_row_coarse = x + ped - y_coarse;
    endtask

    // FOLLOWING ONE CALIBRATION
    // rst_n rises at once or at the next falling edge, and the outputs are recorded 1 ns after
    // each edge, with dec as the logic sampled it. The row driver runs from E25 and frees the
    // holds at E40. With abort_at >= 0, rst_n falls abort_ns after that edge.
    logic [5:0] tr_trim[NEDGE];
    logic       tr_cmp[NEDGE], tr_swap[NEDGE], tr_done[NEDGE], tr_dec[NEDGE];
    logic       tr_hr[NEDGE], tr_hs[NEDGE];
    int         tr_last;
    int         hold_rise_code;  // trim when hr fell, in half units

    task automatic follow(input int abort_at, input real abort_ns, input logic release_now);
        hold_rise_code = -1;
        if (!release_now) @(negedge clk);
        rst_n = 1'b1;
        tr_last = (abort_at >= 0) ? abort_at : NEDGE - 1;
        for (int e = 0; e <= tr_last; e++) begin
            @(posedge clk);
            tr_dec[e] = dec;
            if (e == 25) -> sample_row;
            if (e == 40) -> free_holds;
            #1;
            tr_trim[e] = trim;
            tr_cmp[e]  = cmp_clk;
            tr_swap[e] = swap;
            tr_done[e] = cal_done;
            tr_hr[e]   = hr_holds;
            tr_hs[e]   = hs_holds;
            if (e == 26) hold_rise_code = $rtoi(code_at_hold * 2.0);
        end
        if (abort_at >= 0) begin
            #(abort_ns);
            rst_n = 1'b0;
            -> free_holds;
            #1;
        end
    endtask

    // SEQUENCE
    // The trials are rebuilt from the recorded decisions as a binary search: a trial of weight w
    // is kept or loses w, and the next trial adds w / 2.
    localparam int COARSE = 0, ROW = 1, FINE = 2;
    int    errors[3];
    string whys[3];
    int    err_hold, done_edge;
    int    obs_c1, obs_c2, obs_f1, obs_f2, obs_coarse, obs_final;

    function automatic void miss(input int phase, input string text);
        if (errors[phase] == 0) whys[phase] = text;
        errors[phase]++;
    endfunction

    function automatic logic kept_at(input int e, input logic swapped);
        return swapped ? !tr_dec[e] : tr_dec[e];
    endfunction

    // One run: trials from edge start, weights from w_first down to 1, codes above low.
    function automatic int run_trials(input int start, input int low, input int w_first,
                                      input logic swapped, input int phase);
        int code, w, e;
        code = low + w_first;
        w = w_first;
        e = start;
        while (1) begin
            if (e <= tr_last && tr_trim[e] !== 6'(2 * code + 1))
                miss(phase, $sformatf("E%0d trial trim %0d, expected %0d", e, tr_trim[e],
                                           2 * code + 1));
            e = e + 2;
            if (e > tr_last) return -1;
            if (!kept_at(e, swapped)) code = code - w;
            if (w == 1) return code;
            w = w / 2;
            code = code + w;
        end
    endfunction

    task automatic check_sequence();
        logic expect_cmp, expect_swap;
        for (int phase = 0; phase < 3; phase++) begin
            errors[phase] = 0;
            whys[phase] = "";
        end
        err_hold = 0;
        done_edge = -1;
        obs_c1 = -1; obs_c2 = -1; obs_f1 = -1; obs_f2 = -1; obs_coarse = -1; obs_final = -1;

        for (int e = 0; e <= tr_last; e++) begin
            expect_cmp  = (e % 2 == 1) && ((e >= 5 && e <= 23) || (e >= 33 && e <= 39));
            expect_swap = (e >= 14 && e <= 23) || (e >= 36 && e <= 39);
            if (tr_done[e] === 1'b1 && done_edge < 0) done_edge = e;
            if (tr_done[e] !== (e >= 42))
                miss(FINE, $sformatf("E%0d cal_done=%b", e, tr_done[e]));
            if (e <= 24) begin
                if (tr_cmp[e] !== expect_cmp)
                    miss(COARSE, $sformatf("E%0d cmp_clk=%b", e, tr_cmp[e]));
                if (tr_swap[e] !== expect_swap)
                    miss(COARSE, $sformatf("E%0d swap=%b", e, tr_swap[e]));
                if (e <= 3 && tr_trim[e] !== 6'd32)
                    miss(COARSE, $sformatf("E%0d trim %0d before the first trial", e, tr_trim[e]));
                if (expect_cmp && (tr_hr[e] !== 1'b0 || tr_hs[e] !== 1'b0))
                    miss(COARSE, $sformatf("E%0d compared on a held sample", e));
            end else if (e <= 31) begin
                if (tr_cmp[e] !== 1'b0 || tr_swap[e] !== 1'b0)
                    miss(ROW, $sformatf("E%0d cmp_clk=%b swap=%b while the row samples", e,
                                                     tr_cmp[e], tr_swap[e]));
                if (tr_trim[e] !== tr_trim[24])
                    miss(ROW, $sformatf("E%0d trim %0d moved from %0d while the row samples", e,
                                                     tr_trim[e], tr_trim[24]));
            end else begin
                if (tr_cmp[e] !== expect_cmp)
                    miss(FINE, $sformatf("E%0d cmp_clk=%b", e, tr_cmp[e]));
                if (tr_swap[e] !== expect_swap)
                    miss(FINE, $sformatf("E%0d swap=%b", e, tr_swap[e]));
                if (expect_cmp && (tr_hr[e] !== 1'b1 || tr_hs[e] !== 1'b1))
                    miss(FINE, $sformatf("E%0d compared on a tracking sample", e));
                if (e >= 41 && tr_trim[e] !== tr_trim[40]) begin
                    if (e >= 42) err_hold++;
                    else miss(FINE, $sformatf("E%0d trim moved after the final code", e));
                end
            end
            if (expect_cmp && tr_trim[e] !== tr_trim[e - 1]) begin
                if (e <= 24) miss(COARSE, $sformatf("E%0d trim moved as cmp_clk rose", e));
                else miss(FINE, $sformatf("E%0d trim moved as cmp_clk rose", e));
            end
        end

        // coarse runs, full range, then the fine runs about each
        obs_c1 = run_trials(4, 0, 16, 1'b0, COARSE);
        obs_c2 = run_trials(14, 0, 16, 1'b1, COARSE);
        if (tr_last >= 24) obs_coarse = tr_trim[24];
        if (obs_c1 >= 0 && obs_c2 >= 0 && tr_last >= 32) begin
            obs_f1 = run_trials(32, window_low(obs_c1), 2, 1'b0, FINE);
            obs_f2 = run_trials(36, window_low(obs_c2), 2, 1'b1, FINE);
        end
        if (tr_last >= 40) obs_final = tr_trim[40];
        if (tr_last >= 26 && hold_rise_code != obs_coarse)
            miss(ROW, $sformatf("hr held at trim %0d, coarse code %0d", hold_rise_code,
                                             obs_coarse));
    endtask

    // RESET
    task automatic apply_reset();
        @(negedge clk);
        rst_n = 1'b0;
        -> free_holds;
        #1;
        check_reset_state("asynchronously");
        repeat (2) begin
            @(posedge clk);
            #1;
            check_reset_state("with clk running");
        end
    endtask

    function automatic logic in_reset_state();
        return trim === 6'd32 && cmp_clk === 1'b0 && swap === 1'b0 && cal_done === 1'b0;
    endfunction

    function automatic void check_reset_state(input string when);
        note(K_RESET, in_reset_state(), $sformatf("%s: trim=%b cmp_clk=%b swap=%b cal_done=%b",
                                                  when, trim, cmp_clk, swap, cal_done));
    endfunction

    // ONE CALIBRATION
    int n_pairs, n_in_range, n_limited;

    task automatic set_case(input real col, input real cmp, input real pr, input real ps, input real k);
        col_off = col;
        cmp_off = cmp;
        ped_r = pr;
        ped_s = ps;
        k_hold = k;
        reference();
    endtask

    function automatic string describe();
        return $sformatf("col %.4f cmp %.4f ped %.3f/%.3f k %.3f: c %0d/%0d f %0d/%0d coarse %0d final %0d, reference c %0d/%0d f %0d/%0d coarse %0d final %0d",
                         col_off, cmp_off, ped_r, ped_s, k_hold, obs_c1, obs_c2, obs_f1, obs_f2,
                         obs_coarse, obs_final, ref_c1, ref_c2, ref_f1, ref_f2, ref_coarse, ref_final);
    endfunction

    function automatic logic codes_match();
        return obs_c1 == ref_c1 && obs_c2 == ref_c2 && obs_f1 == ref_f1 && obs_f2 == ref_f2 &&
               obs_coarse == ref_coarse && obs_final == ref_final;
    endfunction

    task automatic score(input string tag);
        real bound;
        check_sequence();
        n_pairs++;
        note(K_DONE, done_edge == 42, $sformatf("%s: cal_done first seen after E%0d", tag, done_edge));
        note(K_COARSE, errors[COARSE] == 0, $sformatf("%s: %s", tag, whys[COARSE]));
        note(K_ROW, errors[ROW] == 0, $sformatf("%s: %s", tag, whys[ROW]));
        note(K_FINE, errors[FINE] == 0, $sformatf("%s: %s", tag, whys[FINE]));
        note(K_HOLD, err_hold == 0, $sformatf("%s: trim moved after cal_done", tag));
        note(K_REF, codes_match() && dut.c1 === 5'(obs_c1) && dut.c2 === 5'(obs_c2) && dut.f1 === 5'(obs_f1),
             $sformatf("%s, %s, registers c1 %0d c2 %0d f1 %0d", tag, describe(), dut.c1, dut.c2, dut.f1));

        // The fine runs centre on y* = (y0 + k y_coarse) / (1 + k), y0 being the row's ideal
        // code, and the mean lands within half a step of y*. y* - y0 = k / (1 + k) (y_coarse - y0).
        if (ref_limited) begin
            n_limited++;
        end else begin
            n_in_range++;
            bound = 0.5 + k_hold / (1.0 + k_hold) * (ref_row_coarse < 0.0 ? -ref_row_coarse : ref_row_coarse);
            note(K_RESID, ref_row <= bound + 1e-9 && -ref_row <= bound + 1e-9,
                 $sformatf("%s, %s: row residual %.4f steps, bound %.4f", tag, describe(), ref_row, bound));
        end
    endtask

    task automatic calibrate(input real col, input real cmp, input real pr, input real ps,
                             input real k, input string tag);
        set_case(col, cmp, pr, ps, k);
        apply_reset();
        follow(-1, 0.0, 1'b0);
        score(tag);
    endtask

    // CASE LISTS
    real hi[4], lo[4], oc[4], om[4], hm[5];
    int  at[12];
    real ns[12], wid[12];
    real held_col[8], held_cmp[8], held_pr[8], held_ps[8], held_k[8];

    initial begin
        hi[0] = 16.0; hi[1] = 17.25; hi[2] = 25.0; hi[3] = 40.0;
        lo[0] = -15.5; lo[1] = -16.0; lo[2] = -20.0; lo[3] = -40.0;
        oc[0] = 14.0; oc[1] = -14.0; oc[2] = 12.0; oc[3] = -12.0;
        om[0] = 5.0; om[1] = 5.0; om[2] = -6.5; om[3] = 6.5;
        hm[0] = 0.0; hm[1] = 0.5; hm[2] = -0.5; hm[3] = 2.5; hm[4] = -3.25;

        // reset pulses: after edge at[i], ns[i] past it, wid[i] wide
        at[0] = 0;   ns[0] = 30.0;  wid[0] = 10.0;
        at[1] = 2;   ns[1] = 70.0;  wid[1] = 2.0;
        at[2] = 9;   ns[2] = 20.0;  wid[2] = 150.0;
        at[3] = 14;  ns[3] = 50.0;  wid[3] = 5.0;
        at[4] = 19;  ns[4] = 80.0;  wid[4] = 260.0;
        at[5] = 24;  ns[5] = 10.0;  wid[5] = 3.0;
        at[6] = 25;  ns[6] = 60.0;  wid[6] = 40.0;
        at[7] = 32;  ns[7] = 35.0;  wid[7] = 40.0;
        at[8] = 34;  ns[8] = 5.0;   wid[8] = 1000.0;
        at[9] = 36;  ns[9] = 90.0;  wid[9] = 7.0;
        at[10] = 39; ns[10] = 45.0; wid[10] = 120.0;
        at[11] = 41; ns[11] = 15.0; wid[11] = 33.0;

        // held samples that move the fine result off the coarse one, both ways, and pedestals
        // that push it to the window's ends; every trial 0.018 step or more from its threshold
        held_col[0] = 0.3;   held_cmp[0] = 0.0;   held_pr[0] = 0.6;   held_ps[0] = 0.0;  held_k[0] = 0.0;
        held_col[1] = 0.3;   held_cmp[1] = 0.0;   held_pr[1] = 0.0;   held_ps[1] = 0.9;  held_k[1] = 0.0;
        held_col[2] = -3.73; held_cmp[2] = 1.2;   held_pr[2] = -0.5;  held_ps[2] = 0.4;  held_k[2] = 0.1;
        held_col[3] = 5.45;  held_cmp[3] = -2.1;  held_pr[3] = 0.45;  held_ps[3] = -0.2; held_k[3] = 0.1;
        held_col[4] = 9.1;   held_cmp[4] = 0.7;   held_pr[4] = 0.0;   held_ps[4] = 0.0;  held_k[4] = 0.12;
        held_col[5] = -8.9;  held_cmp[5] = -0.9;  held_pr[5] = 0.2;   held_ps[5] = 0.2;  held_k[5] = 0.08;
        held_col[6] = 1.13;  held_cmp[6] = 0.4;   held_pr[6] = 3.0;   held_ps[6] = 0.0;  held_k[6] = 0.0;
        held_col[7] = 1.13;  held_cmp[7] = 0.4;   held_pr[7] = 0.0;   held_ps[7] = 3.0;  held_k[7] = 0.0;
    end

    // CASES
    initial begin
        real col, cmp;
        n_pairs = 0;
        n_in_range = 0;
        n_limited = 0;
        rst_n = 1'bx;
        #1 rst_n = 1'b0;  // power-on reset from the first instant
        #1 armed = 1'b1;
        #(3 * TCLK);

        // no offset: coarse trials 16.5 (cleared), 8.5, 12.5, 14.5, 15.5 (kept), fine 15.5, 16.5
        calibrate(0.0, 0.0, 0.0, 0.0, 0.0, "zero offset");
        note(K_ZERO, obs_c1 == 15 && obs_c2 == 15 && obs_coarse == 32 && obs_final == 32 &&
                     tr_trim[4] == 33 && tr_trim[6] == 17 && tr_trim[8] == 25 && tr_trim[10] == 29 &&
                     tr_trim[12] == 31 && tr_trim[32] == 31 && tr_trim[34] == 33 &&
                     tr_trim[36] == 31 && tr_trim[38] == 33,
             describe());

        // fine window at the low end: codes 0 to 3, first trial 2.5
        calibrate(-15.0, 0.0, 0.0, 0.0, 0.0, "window low, c = 0");
        note(K_WINLO, obs_c1 == 0 && tr_trim[32] == 5 && obs_f1 == 0 && obs_final == 2 && codes_match(), describe());
        calibrate(-14.0, 0.0, 0.0, 0.0, 0.0, "window low, c = 1");
        note(K_WINLO, obs_c1 == 1 && tr_trim[32] == 5 && tr_trim[34] == 3 && obs_final == 4 && codes_match(), describe());
        calibrate(-13.0, 0.0, 0.3, 0.0, 0.0, "window low, c = 2");
        note(K_WINLO, obs_c1 == 2 && tr_trim[32] == 5 && obs_f1 == 2 && codes_match(), describe());
        calibrate(-14.3, 0.0, -1.2, 0.0, 0.0, "window low, pedestal below the range");
        note(K_WINLO, obs_c1 == 1 && obs_f1 == 0 && obs_f2 == 0 && obs_final == 2 && codes_match(), describe());

        // fine window at the high end: codes 28 to 31, first trial 30.5
        calibrate(15.8, 0.0, 0.0, 0.0, 0.0, "window high, c = 31");
        note(K_WINHI, obs_c1 == 31 && tr_trim[32] == 61 && tr_trim[34] == 63 && obs_f1 == 31 &&
                      obs_final == 63 && codes_match(), describe());
        calibrate(15.0, 0.0, 0.0, 0.0, 0.0, "window high, c = 30");
        note(K_WINHI, obs_c1 == 30 && tr_trim[32] == 61 && obs_f1 == 30 && obs_final == 62 && codes_match(), describe());
        calibrate(14.0, 0.0, 0.0, 0.0, 0.0, "window high, c = 29");
        note(K_WINHI, obs_c1 == 29 && tr_trim[32] == 59 && obs_f1 == 29 && obs_final == 60 && codes_match(), describe());
        calibrate(14.9, 0.0, 1.4, 0.0, 0.0, "window high, pedestal above the range");
        note(K_WINHI, obs_c1 == 30 && obs_f1 == 31 && obs_f2 == 31 && obs_final == 63 && codes_match(), describe());

        // saturation at either end
        for (int i = 0; i < 4; i++) begin
            calibrate(hi[i], 0.0, 0.2, -0.1, 0.1, "saturation high");
            note(K_SATHI, obs_c1 == 31 && obs_c2 == 31 && obs_f1 == 31 && obs_f2 == 31 && obs_final == 63,
                 describe());
        end
        for (int i = 0; i < 4; i++) begin
            calibrate(lo[i], 0.0, -0.2, 0.1, 0.1, "saturation low");
            note(K_SATLO, obs_c1 == 0 && obs_c2 == 0 && obs_f1 == 0 && obs_f2 == 0 && obs_final == 2,
                 describe());
        end

        // one run pushed out of the range by the comparator's offset
        for (int i = 0; i < 4; i++) begin
            calibrate(oc[i], om[i], 0.0, 0.0, 0.0, "one run saturated");
            note(K_ONESAT, codes_match() && (ref_c1 == 0 || ref_c1 == 31 || ref_c2 == 0 || ref_c2 == 31),
                 describe());
        end

        // exact half steps over the range, comparator on half and quarter steps
        for (int j = -32; j <= 32; j++) begin
            col = 0.5 * j;
            cmp = hm[(j + 32) % 5];
            calibrate(col, cmp, 0.25 * ((j + 32) % 3 - 1), 0.0, 0.0, "half step");
            note(K_HALF, codes_match(), describe());
        end

        // pedestals and the held step
        for (int i = 0; i < 8; i++) begin
            calibrate(held_col[i], held_cmp[i], held_pr[i], held_ps[i], held_k[i], "held");
            note(K_HELD, codes_match(), describe());
        end

        // seeded random cases over the range and a little beyond it
        for (int n = 0; n < NRAND; n++) begin
            real pr, ps, k;
            col = rnd_real(-17.0, 17.0);
            cmp = rnd_real(-4.0, 4.0);
            pr = rnd_real(-0.6, 0.6);
            ps = rnd_real(-0.6, 0.6);
            k = (n % 4 == 0) ? 0.0 : rnd_real(0.05, 0.15);
            calibrate(col, cmp, pr, ps, k, $sformatf("random %0d", n));
        end

        // rst_n pulses in the coarse phase, the row's sample and the fine phase: the outputs return
        // to reset at once, and a whole calibration follows with cal_done at E42 of the new start
        for (int i = 0; i < 12; i++) begin
            int k;
            k = (at[i] < 25) ? K_RSTC : K_RSTF;
            set_case(3.31 - 1.13 * i, -1.77 + 0.53 * i, 0.35, -0.1 * (i % 3), 0.1 * (i % 2));
            apply_reset();
            follow(at[i], ns[i], 1'b0);
            note(k, in_reset_state() && !hr_holds && !hs_holds,
                 $sformatf("rst_n low after E%0d: trim=%0d cmp_clk=%b swap=%b cal_done=%b", at[i], trim,
                           cmp_clk, swap, cal_done));
            #(wid[i] - 1.0);
            follow(-1, 0.0, 1'b1);
            score($sformatf("restart %0d", i));
            note(k, done_edge == 42 && errors[COARSE] == 0 && errors[ROW] == 0 && errors[FINE] == 0 &&
                    codes_match(),
                 $sformatf("after a pulse at E%0d: cal_done after E%0d, sequence %s%s%s, %s", at[i], done_edge,
                           whys[COARSE], whys[ROW], whys[FINE], describe()));
        end

        // REPORT
        note(K_UNKNOWN, n_unknown_samples > 0, "no samples taken");
        for (int k = 0; k < NK; k++) begin
            string counts;
            counts = $sformatf("%0d of %0d checks passed", nrun[k] - nfail[k], nrun[k]);
            if (k == K_REF || k == K_RESID)
                counts = {counts, $sformatf(" (%0d calibrations: %0d in range, %0d with a run limited)",
                                            n_pairs, n_in_range, n_limited)};
            if (k == K_UNKNOWN)
                counts = $sformatf("%0d unknown of %0d samples", nfail[k], n_unknown_samples);
            if (nrun[k] == 0)
                $display("FAIL %s: no case ran", kname[k]);
            else if (nfail[k] == 0)
                $display("PASS %s: %s", kname[k], counts);
            else
                $display("FAIL %s: %s; first: %s", kname[k], counts, first[k]);
        end
        $display("END trim_sar_tb");
        $finish;
    end

endmodule
