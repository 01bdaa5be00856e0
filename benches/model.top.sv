`timescale 1ns / 1ps
// The linearity bench's rows read through the column model, with the parameters of one corner.
module model_top #(
    parameter real C_FD_F        = 3.75e-15,
    parameter real ETA_TX        = 1.0,
    parameter real TX_DARK_MV    = 0.0,
    parameter real A_PIX         = 0.83,
    parameter real A_CORE        = 0.99,
    parameter real V_DARK_V      = 2.4,
    parameter real TAU_NS        = 50.0,
    parameter real SLEW_V_PER_US = 4.0,
    parameter real STEP_MV       = 1.15,
    parameter real HALF_MV       = 0.55,
    parameter real CARRY_MV      = 0.0,
    parameter real PED_R_MV      = 0.0,
    parameter real PED_S_MV      = 0.0,
    parameter real K_HOLD        = 0.0,
    parameter real T_DEC_NS      = 5.0,
    parameter real OFFSET_MV     = 0.0,
    parameter real    RANGE_STEP_E = 2860.0, // the linearity bench's step for this pixel
    parameter integer SWEEP_TO_E = 0        // rows of 500 e- steps after the cg rows, for the transfer curve
);

    logic       rst_b, tx, shr, shs, cmp_clk, swap, dec;
    logic [5:0] trim;
    real        signal_e, offset_mv, cmp_offset_mv, out_r, out_s;

    column_model #(
        .C_FD_F(C_FD_F), .ETA_TX(ETA_TX), .TX_DARK_MV(TX_DARK_MV), .A_PIX(A_PIX), .A_CORE(A_CORE), .V_DARK_V(V_DARK_V),
        .TAU_NS(TAU_NS), .SLEW_V_PER_US(SLEW_V_PER_US), .STEP_MV(STEP_MV), .HALF_MV(HALF_MV),
        .CARRY_MV(CARRY_MV), .PED_R_MV(PED_R_MV), .PED_S_MV(PED_S_MV), .K_HOLD(K_HOLD),
        .T_DEC_NS(T_DEC_NS)
    ) column (
        .rst_b(rst_b), .tx(tx), .shr(shr), .shs(shs), .trim(trim), .cmp_clk(cmp_clk),
        .swap(swap), .signal_e(signal_e), .offset_mv(offset_mv), .cmp_offset_mv(cmp_offset_mv),
        .out_r(out_r), .out_s(out_s), .dec(dec)
    );

    // ROW TIMING
    // Waits until a time counted from the start of the run, in ns.
    task automatic wait_until(input real t);
        #(t - $realtime);
    endtask

    // One row from its start: reset, reset sample, transfer, signal sample, then the CDS read.
    task automatic read_row(input real start, input real electrons, output real cds_v);
        wait_until(start);
        rst_b = 1'b0;
        wait_until(start + 100.0);
        rst_b = 1'b1;
        wait_until(start + 150.0);
        shr = 1'b1;
        wait_until(start + 500.0);
        shr = 1'b0;
        wait_until(start + 520.0);
        signal_e = electrons;
        tx = 1'b1;
        shs = 1'b1;
        wait_until(start + 650.0);
        tx = 1'b0;
        wait_until(start + 1050.0);
        shs = 1'b0;
        wait_until(start + 1150.0);
        cds_v = out_r - out_s;
    endtask

    // ROWS
    // Two calibration slots hold the pixel in reset with both holds tracking, then a dark row is
    // discarded, and the linearity bench's rows are read as that bench reads them.
    real range_e[6] = '{0.0, RANGE_STEP_E, 2.0 * RANGE_STEP_E, 3.0 * RANGE_STEP_E, 4.0 * RANGE_STEP_E,
                        5.0 * RANGE_STEP_E};
    real cds_discarded, cds;

    initial begin
        rst_b         = 1'b0;
        tx            = 1'b1;
        shr           = 1'b1;
        shs           = 1'b1;
        trim          = 6'd32;
        cmp_clk       = 1'b0;
        swap          = 1'b0;
        signal_e      = 0.0;
        offset_mv     = OFFSET_MV;
        cmp_offset_mv = 0.0;

        wait_until(650.0);
        tx = 1'b0;
        wait_until(1720.0);
        tx = 1'b1;
        wait_until(1850.0);
        tx = 1'b0;
        wait_until(2400.0);
        shs = 1'b0;

        read_row(2400.0, 0.0, cds_discarded);
        foreach (range_e[row]) begin
            read_row(3600.0 + 1200.0 * row, range_e[row], cds);
            $display("range %0d %.9g", $rtoi(range_e[row]), cds * 1e3);
        end

        // TRANSFER CURVE
        for (int electrons = 0; electrons <= SWEEP_TO_E && SWEEP_TO_E > 0; electrons += 500) begin
            read_row(10800.0 + 1200.0 * (electrons / 500), real'(electrons), cds);
            $display("row %0d %.6f", electrons, cds * 1e3);
        end
        $finish;
    end

endmodule
