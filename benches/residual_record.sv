`timescale 1ns / 1ps
// Residual offset after trim over Gaussian column and comparator offsets, on the column model.
module residual_record #(
    parameter real    STEP_MV         = 1.20,
    parameter real    HALF_MV         = 0.60,
    parameter real    CARRY_MV        = 0.0,
    parameter real    COLUMN_SIGMA_MV = 1.5,
    parameter real    CMP_SIGMA_MV    = 1.5,
    parameter integer COUNT           = 200,
    parameter integer SEED            = 1
);

    localparam real PERIOD_NS = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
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
        .CARRY_MV(CARRY_MV)
    ) column (
        .rst_b        (1'b0),
        .tx           (1'b0),
        .shr          (1'b1),
        .shs          (1'b1),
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

    int seed = SEED;

    initial begin
        int clocks;
        for (int n = 0; n < COUNT; n++) begin
            offset_mv = COLUMN_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;
            cmp_offset_mv = CMP_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1.0e6;

            @(negedge clk);
            rst_n = 1'b0;
            @(negedge clk);
            rst_n = 1'b1;

            clocks = 0;
            while (cal_done !== 1'b1 && clocks < 40) begin
                @(posedge clk);
                #1 clocks++;
            end

            if (cal_done === 1'b1)
                $display("calibration %0d column %.5f comparator %.5f trim %0d c1 %0d residual %.5f",
                         n, offset_mv, cmp_offset_mv, trim, dut.c1, (out_r - out_s) * 1e3);
            else
                $display("calibration %0d column %.5f comparator %.5f no cal_done", n, offset_mv,
                         cmp_offset_mv);
        end
        $display("finished residual_record");
        $finish;
    end

endmodule
