`timescale 1ns / 1ps
// One calibration on the column model, traced at every change of the logic's lines.
module sequence_record #(
    parameter real STEP_MV   = 1.20,
    parameter real HALF_MV   = 0.60,
    parameter real CARRY_MV  = 0.0,
    parameter real PED_R_MV  = 0.0,
    parameter real PED_S_MV  = 0.0,
    parameter real K_HOLD    = 0.0,
    parameter real T_DEC_NS  = 5.0,
    parameter real COLUMN_MV = 4.3,
    parameter real CMP_MV    = 1.5
);

    localparam real PERIOD_NS = 100.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       shr = 1'b1;
    logic       shs = 1'b1;
    logic       dec;
    logic [5:0] trim;
    logic       cmp_clk, swap, cal_done;
    real        offset_mv = COLUMN_MV;
    real        cmp_offset_mv = CMP_MV;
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

    // TRACE
    // One line a change, written 1 ps later, when the time step has settled.
    logic tracing = 1'b0;

    task automatic trace();
        $display("trace %.3f rst_n %b shr %b shs %b trim %0d swap %b cmp_clk %b dec %b cal_done %b diff %.5f",
                 $realtime, rst_n, shr, shs, trim, swap, cmp_clk, dec, cal_done, (out_r - out_s) * 1e3);
    endtask

    always @(rst_n or shr or shs or trim or swap or cmp_clk or dec or cal_done)
        if (tracing) #0.001 trace();

    // ROW LINES
    // As the cal bench drives them from rst_n rising at 300 ns: the fine phase's sample, then the
    // residual's sample in a row's order after cal_done.
    initial begin
        #(PERIOD_NS * 2);
        tracing = 1'b1;
        trace();
        #(PERIOD_NS);
        rst_n = 1'b1;
        #2550.0 shs = 1'b0;
        #50.0   shr = 1'b0;
        #20.0   shs = 1'b1;
        #530.0  shs = 1'b0;
        #950.0  shr = 1'b1;
        #250.0  shr = 1'b0;
        #20.0   shs = 1'b1;
        #530.0  shs = 1'b0;
        #50.0   trace();
        $display("finished sequence_record");
        $finish;
    end

endmodule
