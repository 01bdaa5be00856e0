`timescale 1ns / 1ps
// Hand-worked answers for the logic bench's transfer, expected codes and residual bounds.
module logic_expect_tb;

    // Lane a has pedestals of 0.5 mV on out_r and 0.2 mV on out_s and a held step 10 % larger.
    // Lane b has none, and 0.5 mV more fall from code 15 to 16.
    logic_lane #(.STEP_MV(1.2), .HALF_MV(0.6), .CARRY_MV(0.0), .PED_R_MV(0.5), .PED_S_MV(0.2),
                 .K_HOLD(0.1), .RUN(1'b0)) lane_a ();
    logic_lane #(.STEP_MV(1.2), .HALF_MV(0.6), .CARRY_MV(0.5), .RUN(1'b0)) lane_b ();

    // A row reads column + 0.3 - 1.2 (c - 16) - 0.6 th on lane a. Tracking, a straight trial c
    // is kept when column + comparator > 1.2 (c - 16) + 0.6, a swapped one when column -
    // comparator >= 1.2 (c - 16) + 0.6. Held at the coarse mean m, a trial sees the row's value
    // less 0.1 of its correction's move from m.
    function automatic logic near(input real value, input real worked);
        return (value - worked < 1e-4) && (worked - value < 1e-4);
    endfunction

    task automatic report(input string name, input logic ok, input string got);
        if (ok) $display("PASS logic_bench_expectation, %s: %s", name, got);
        else $display("FAIL logic_bench_expectation, %s: %s", name, got);
    endtask

    initial begin
        string got;
        #10;

        // column 5 mV: code 20 with th leaves 5.3 - 5.4
        lane_a.offset_mv = 5.0;
        lane_a.cmp_offset_mv = 0.0;
        lane_a.expectation();
        got = $sformatf("row %.4f %.4f %.4f %.4f mV at trims 0 32 41 63, best %0d, c1 %0d c2 %0d",
                        lane_a.row_mv[0], lane_a.row_mv[32], lane_a.row_mv[41], lane_a.row_mv[63],
                        lane_a.best_trim, lane_a.expect_c1, lane_a.expect_c2);
        report("column 5 mV with pedestals", near(lane_a.row_mv[0], 24.5) && near(lane_a.row_mv[32], 5.3)
               && near(lane_a.row_mv[41], -0.1) && near(lane_a.row_mv[63], -13.3)
               && lane_a.best_trim == 41 && lane_a.expect_c1 == 19 && lane_a.expect_c2 == 19, got);

        // comparator 2.1 mV splits the coarse runs, the fine windows are 19 to 22 and 15 to 18
        lane_a.cmp_offset_mv = 2.1;
        lane_a.expectation();
        lane_a.fine_expectation(6'd40);
        got = $sformatf("c1 %0d c2 %0d f1 %0d f2 %0d best %0d", lane_a.expect_c1, lane_a.expect_c2,
                        lane_a.expect_f1, lane_a.expect_f2, lane_a.best_trim);
        report("column 5 mV, comparator 2.1 mV", lane_a.expect_c1 == 21 && lane_a.expect_c2 == 17
               && lane_a.expect_f1 == 21 && lane_a.expect_f2 == 18 && lane_a.best_trim == 41, got);

        // the same two values the other way round
        lane_a.offset_mv = 2.1;
        lane_a.cmp_offset_mv = 5.0;
        lane_a.expectation();
        lane_a.fine_expectation(6'd36);
        got = $sformatf("c1 %0d c2 %0d f1 %0d f2 %0d best %0d", lane_a.expect_c1, lane_a.expect_c2,
                        lane_a.expect_f1, lane_a.expect_f2, lane_a.best_trim);
        report("column 2.1 mV, comparator 5 mV", lane_a.expect_c1 == 21 && lane_a.expect_c2 == 13
               && lane_a.expect_f1 == 21 && lane_a.expect_f2 == 13 && lane_a.best_trim == 36, got);
        lane_a.offset_mv = 5.0;

        // fine windows from c - 2, kept inside 0 to 31
        got = $sformatf("lowest codes %0d %0d %0d %0d %0d %0d for coarse codes 0 1 2 21 30 31",
                        lane_a.window_low(0), lane_a.window_low(1), lane_a.window_low(2),
                        lane_a.window_low(21), lane_a.window_low(30), lane_a.window_low(31));
        report("fine windows", lane_a.window_low(0) == 0 && lane_a.window_low(1) == 0
               && lane_a.window_low(2) == 0 && lane_a.window_low(21) == 19
               && lane_a.window_low(30) == 28 && lane_a.window_low(31) == 28, got);

        // held at code 16, trial 20.5 sees 5.3 - 5.4 - 0.54 + 0.3 and is dropped
        lane_a.cmp_offset_mv = 0.3;
        lane_a.expectation();
        lane_a.fine_expectation(6'd32);
        got = $sformatf("c1 %0d c2 %0d f1 %0d f2 %0d, bound %.6f mV", lane_a.expect_c1,
                        lane_a.expect_c2, lane_a.expect_f1, lane_a.expect_f2, lane_a.allowed_mv(32, -1));
        report("held step 1.1 steps", lane_a.expect_c1 == 19 && lane_a.expect_c2 == 19
               && lane_a.expect_f1 == 19 && lane_a.expect_f2 == 19
               && near(lane_a.allowed_mv(32, -1), 1.082818), got);

        // past the top: only the straight run sees beyond trim 63, 0.9 + 4.6 mV
        lane_a.offset_mv = 19.2;
        lane_a.cmp_offset_mv = 4.6;
        lane_a.expectation();
        got = $sformatf("row %.4f mV at 63, c1 %0d c2 %0d best %0d, allowed %.6f mV",
                        lane_a.row_mv[63], lane_a.expect_c1, lane_a.expect_c2, lane_a.best_trim,
                        lane_a.allowed_mv(60, 63));
        report("above the range", near(lane_a.row_mv[63], 0.9) && lane_a.expect_c1 == 31
               && lane_a.expect_c2 == 27 && lane_a.best_trim == 63
               && near(lane_a.allowed_mv(60, 63), 3.596455), got);

        // past the bottom: both runs see 11.7 mV beyond trim 2
        lane_a.offset_mv = -30.0;
        lane_a.cmp_offset_mv = 0.0;
        lane_a.expectation();
        got = $sformatf("row %.4f mV at 2, c1 %0d c2 %0d best %0d, allowed %.6f mV",
                        lane_a.row_mv[2], lane_a.expect_c1, lane_a.expect_c2, lane_a.best_trim,
                        lane_a.allowed_mv(2, 2));
        report("below the range", near(lane_a.row_mv[2], -11.7) && lane_a.expect_c1 == 0
               && lane_a.expect_c2 == 0 && lane_a.best_trim == 0
               && near(lane_a.allowed_mv(2, 2), 13.364636), got);

        // carry: code 15 falls 1.7 mV below code 16
        lane_b.offset_mv = -1.0;
        lane_b.cmp_offset_mv = 0.0;
        lane_b.expectation();
        got = $sformatf("row %.4f %.4f %.4f mV at trims 30 31 32, best %0d, c1 %0d c2 %0d, bound %.6f mV",
                        lane_b.row_mv[30], lane_b.row_mv[31], lane_b.row_mv[32], lane_b.best_trim,
                        lane_b.expect_c1, lane_b.expect_c2, lane_b.allowed_mv(32, -1));
        report("column -1 mV with carry", near(lane_b.row_mv[30], 0.7) && near(lane_b.row_mv[31], 0.1)
               && near(lane_b.row_mv[32], -1.0) && lane_b.best_trim == 31 && lane_b.expect_c1 == 15
               && lane_b.expect_c2 == 15 && near(lane_b.allowed_mv(32, -1), 1.101), got);

        $display("END logic_expect_tb");
        $finish;
    end

endmodule
