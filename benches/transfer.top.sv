`timescale 1ns / 1ps
// The transfer curve read through the column model, 500 e- a row from dark to 30,000 e-.
module transfer_top #(
    parameter real C_FD_F        = 3.75e-15,
    parameter real ETA_TX        = 1.0,
    parameter real A_PIX         = 0.83,
    parameter real A_CORE        = 0.99,
    parameter real V_DARK_V      = 2.4,
    parameter real TAU_NS        = 50.0,
    parameter real SLEW_V_PER_US = 4.0,
    parameter real STEP_MV       = 1.15,
    parameter real HALF_MV       = 0.55,
    parameter real CARRY_MV      = 0.0,
    parameter real OFFSET_MV     = 0.0
);

    logic       rst_b, tx, shr, shs, cmp_clk, swap, dec;
    logic [5:0] trim;
    real        signal_e, offset_mv, cmp_offset_mv, out_r, out_s;

    column_model #(
        .C_FD_F(C_FD_F), .ETA_TX(ETA_TX), .A_PIX(A_PIX), .A_CORE(A_CORE), .V_DARK_V(V_DARK_V),
        .TAU_NS(TAU_NS), .SLEW_V_PER_US(SLEW_V_PER_US), .STEP_MV(STEP_MV), .HALF_MV(HALF_MV),
        .CARRY_MV(CARRY_MV)
    ) column (
        .rst_b(rst_b), .tx(tx), .shr(shr), .shs(shs), .trim(trim), .cmp_clk(cmp_clk),
        .swap(swap), .signal_e(signal_e), .offset_mv(offset_mv), .cmp_offset_mv(cmp_offset_mv),
        .out_r(out_r), .out_s(out_s), .dec(dec)
    );

    // ROW
    // The row driver's timing: reset, reset sample, transfer, signal sample 400 ns after tx
    // closes, then the CDS read.
    task automatic read_row(input real electrons, output real cds_v);
        rst_b = 1'b0;
        #100 rst_b = 1'b1;
        #50  shr = 1'b1;
        #350 shr = 1'b0;
        #20  signal_e = electrons;
             tx = 1'b1;
             shs = 1'b1;
        #130 tx = 1'b0;
        #400 shs = 1'b0;
        #100 cds_v = out_r - out_s;
        #50;
    endtask

    // ROWS
    real cds_v;
    integer electrons;

    initial begin
        rst_b         = 1'b0;
        tx            = 1'b0;
        shr           = 1'b0;
        shs           = 1'b0;
        trim          = 6'd32;
        cmp_clk       = 1'b0;
        swap          = 1'b0;
        signal_e      = 0.0;
        offset_mv     = OFFSET_MV;
        cmp_offset_mv = 0.0;
        #1000;

        for (electrons = 0; electrons <= 30000; electrons = electrons + 500) begin
            read_row(real'(electrons), cds_v);
            $display("row %0d %.6f", electrons, cds_v * 1e3);
        end
        $finish;
    end

endmodule
