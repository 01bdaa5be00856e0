`timescale 1ns / 1ps
// Hand-worked answers for the logic bench's expected codes.
module logic_expect_tb;

    // Lane a has no carry. Lane b is the same DAC with 0.5 mV more fall from code 15 to 16.
    logic_lane #(.STEP_MV(1.2), .HALF_MV(0.6), .CARRY_MV(0.0), .RUN(1'b0)) lane_a ();
    logic_lane #(.STEP_MV(1.2), .HALF_MV(0.6), .CARRY_MV(0.5), .RUN(1'b0)) lane_b ();

    // CASES
    // A straight trial c is kept when column + comparator > 1.2 (c - 16) + 0.6, a swapped one
    // when column - comparator >= 1.2 (c - 16) + 0.6.
    localparam int N = 9;
    string name[N] = '{"no offset", "column 5", "column 5, comparator 2.1", "column 2.1, comparator 5",
                       "column -5", "above the range", "below the range", "run 1 saturated",
                       "column -1 with carry"};
    real column[N]     = '{0.0, 5.0, 5.0, 2.1, -5.0, 30.0, -30.0, 18.0, -1.0};
    real comparator[N] = '{0.0, 0.0, 2.1, 5.0, 0.0, 0.0, 0.0, 1.0, 0.0};
    int  with_carry[N] = '{0, 0, 0, 0, 0, 0, 0, 0, 1};
    int  c1[N]         = '{15, 19, 21, 21, 11, 31, 0, 31, 15};
    int  c2[N]         = '{15, 19, 17, 13, 11, 31, 0, 29, 15};
    int  trim[N]       = '{32, 40, 40, 36, 24, 63, 2, 62, 32};
    logic saturated[N] = '{0, 0, 0, 0, 0, 1, 1, 1, 0};

    initial begin
        int got_c1, got_c2, got_trim;
        logic got_saturated;
        #10;
        for (int i = 0; i < N; i++) begin
            if (with_carry[i]) begin
                lane_b.offset_mv = column[i];
                lane_b.cmp_offset_mv = comparator[i];
                lane_b.expectation();
                got_c1 = lane_b.expect_c1;
                got_c2 = lane_b.expect_c2;
                got_trim = lane_b.expect_trim;
                got_saturated = lane_b.saturated;
            end else begin
                lane_a.offset_mv = column[i];
                lane_a.cmp_offset_mv = comparator[i];
                lane_a.expectation();
                got_c1 = lane_a.expect_c1;
                got_c2 = lane_a.expect_c2;
                got_trim = lane_a.expect_trim;
                got_saturated = lane_a.saturated;
            end
            if (got_c1 == c1[i] && got_c2 == c2[i] && got_trim == trim[i] && got_saturated == saturated[i])
                $display("PASS expected code, %s: c1 %0d c2 %0d trim %0d", name[i], got_c1, got_c2, got_trim);
            else
                $display("FAIL expected code, %s: c1 %0d c2 %0d trim %0d saturated %b, worked c1 %0d c2 %0d trim %0d saturated %b",
                         name[i], got_c1, got_c2, got_trim, got_saturated, c1[i], c2[i], trim[i], saturated[i]);
        end
        $display("END logic_expect_tb");
        $finish;
    end

endmodule
