`timescale 1ns / 1ps
// Residual offset after trim on the column model, read in a row's order as the cal bench reads it.
module residual_record #(
    parameter real    STEP_MV         = 1.20,
    parameter real    HALF_MV         = 0.60,
    parameter real    CARRY_MV        = 0.0,
    parameter real    PED_R_MV        = 0.0,
    parameter real    PED_S_MV        = 0.0,
    parameter real    K_HOLD          = 0.0,
    parameter real    T_DEC_NS        = 5.0,
    parameter real    COLUMN_MEAN_MV  = 0.0,
    parameter real    COLUMN_SIGMA_MV = 1.5,
    parameter real    CMP_MEAN_MV     = 0.0,
    parameter real    CMP_SIGMA_MV    = 1.5,
    parameter integer COUNT           = 200,
    parameter integer SEED            = 1
);

    localparam real PERIOD_NS = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       shr = 1'b1;
    logic       shs = 1'b1;
    logic       dec;
    logic [5:0] trim;
    logic       cmp_clk, swap, cal_done;
    real        offset_mv = 0.0;
    real        cmp_offset_mv = 0.0;
    real        no_charge = 0.0;
    real        out_r, out_s;

    always #(PERIOD_NS / 2.0) clk = ~clk;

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
        .dec          (dec)
    );

    // ROW LINES
    // The cal bench's lines, counted from rst_n rising: the fine phase's sample from 2550 ns
    // (shs holds, shr 50 ns later, shs tracks 2620 to 3150 ns), then the residual's sample in a
    // row's order (shr tracks 4100 to 4350 ns, shs tracks 4370 to 4900 ns), read at 4950 ns.
    task automatic row_lines(input real start, output logic done_in_time, output real residual_mv);
        #(start + 2550.0 - $realtime) shs = 1'b0;
        #50.0  shr = 1'b0;
        #20.0  shs = 1'b1;
        #530.0 shs = 1'b0;
        #950.0 shr = 1'b1;
        #250.0 done_in_time = (cal_done === 1'b1);
        shr = 1'b0;
        #20.0  shs = 1'b1;
        #530.0 shs = 1'b0;
        #50.0  residual_mv = (out_r - out_s) * 1e3;
    endtask

    int seed = SEED;

    initial begin
        real  start, residual_mv;
        logic done_in_time;
        for (int n = 0; n < COUNT; n++) begin
            offset_mv = COLUMN_MEAN_MV + COLUMN_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
            cmp_offset_mv = CMP_MEAN_MV + CMP_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;

            @(negedge clk);
            rst_n = 1'b0;
            shr = 1'b1;
            shs = 1'b1;
            @(negedge clk);
            rst_n = 1'b1;
            start = $realtime;
            row_lines(start, done_in_time, residual_mv);

            if (done_in_time)
                $display("calibration %0d column %.5f comparator %.5f trim %0d c1 %0d residual %.5f",
                         n, offset_mv, cmp_offset_mv, trim, dut.c1, residual_mv);
            else
                $display("calibration %0d column %.5f comparator %.5f no cal_done", n, offset_mv,
                         cmp_offset_mv);
        end
        $display("finished residual_record");
        $finish;
    end

endmodule
