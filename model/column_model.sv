`timescale 1ns / 1ps
// Real-number model of one column, from the photogate's charge to the comparator's decision.
module column_model #(
    // CORNER FIGURES
    parameter real    C_FD_F        = 4.9e-15,  // fd, all that the transferred charge sees
    parameter real    ETA_TX        = 1.0,      // share of pg's charge that reaches fd in one transfer
    parameter real    TX_DARK_MV    = 0.0,      // fd's fall in a transfer of no charge, tx's own injection
    parameter real    A_PIX         = 0.83,     // col over fd
    parameter real    A_CORE        = 0.99,     // out over col, through a hold and its follower
    parameter real    V_DARK_V      = 1.60,     // out_r and out_s on a reset level at code 16
    parameter real    TAU_NS        = 40.0,     // col's settling pole after tx closes
    parameter real    SLEW_V_PER_US = 10.0,     // col's fastest fall
    parameter real    STEP_MV       = 1.20,     // out_r - out_s falls this much per code
    parameter real    HALF_MV       = 0.60,     // th's share
    parameter real    CARRY_MV      = 0.0,      // extra fall from code 15 to 16
    parameter real    PED_R_MV      = 0.0,      // out_r's shift once hr holds, in a row's order
    parameter real    PED_S_MV      = 0.0,      // out_s's shift once hs holds, in a row's order
    parameter real    K_HOLD        = 0.0,      // extra share of a step when the code moves after hr holds
    parameter real    T_DEC_NS      = 5.0,      // cmp_clk rising to dec
    parameter real    NOISE_E       = 0.0,      // estimate, rms electrons on fd; 0 leaves it out
    parameter integer SEED          = 1
) (
    input  logic       rst_b,          // low holds fd at its reset level
    input  logic       tx,
    input  logic       shr,
    input  logic       shs,
    input  logic [5:0] trim,           // th = trim[0], t0..t4 = trim[5:1]
    input  logic       cmp_clk,
    input  logic       swap,
    input  real        signal_e,       // photogate electrons, moved to fd while tx is high
    input  real        offset_mv,      // out_r - out_s at code 16 with th off, both holds tracking
    input  real        cmp_offset_mv,  // comparator offset, seen as out_r - out_s when straight
    output real        out_r,
    output real        out_s,
    output logic       dec
);

    localparam real Q_E = 1.602176634e-19;

    // CONVERSION GAIN
    // Volts at the column output per electron on fd. A transfer brings ETA_TX of pg's charge.
    function automatic real gain_v_per_e();
        return Q_E / C_FD_F * A_PIX * A_CORE;
    endfunction

    // TRIM CORRECTION
    // The fall of out_r - out_s from code 16 with th off, in mV.
    function automatic real correction_mv(input logic [5:0] code_half);
        real code;
        code = real'(code_half[5:1]);
        return STEP_MV * (code - 16.0) + HALF_MV * real'(code_half[0])
             + CARRY_MV * ((code >= 16.0) ? 0.0 : -1.0);
    endfunction

    // COLUMN SETTLING
    // col (as seen at the output, relative to the dark level) heads for its target along a
    // slew-limited ramp, then a single pole. Each change of target restarts from col's value then.
    real col_start, col_target, t_start;

    function automatic real col_at(input real t);
        real step, dt, ramp_end;
        step = col_target - col_start;
        dt   = t - t_start;
        ramp_end = ((step < 0.0 ? -step : step) - SLEW_V_PER_US * 1e-3 * TAU_NS)
                 / (SLEW_V_PER_US * 1e-3);
        if (ramp_end > 0.0) begin
            if (dt < ramp_end)
                return col_start + (step < 0.0 ? -1.0 : 1.0) * SLEW_V_PER_US * 1e-3 * dt;
            dt   = dt - ramp_end;
            step = (step < 0.0 ? -1.0 : 1.0) * SLEW_V_PER_US * 1e-3 * TAU_NS;
        end
        return col_target - step * $exp(-dt / TAU_NS);
    endfunction

    // A change of target also sets how long the outputs must be refreshed: the ramp at the slew
    // rate, then 20 poles.
    real  settle_until = 0.0;
    event retargeted;

    task automatic retarget(input real target);
        real distance;
        col_start    = col_at($realtime);
        t_start      = $realtime;
        col_target   = target;
        distance     = (target > col_start) ? target - col_start : col_start - target;
        settle_until = $realtime + distance / (SLEW_V_PER_US * 1e-3) + 20.0 * TAU_NS;
        -> retargeted;
    endtask

    // PIXEL
    // Reset releases fd at its reset level. The charge reaches fd while tx is high and col starts
    // to follow when tx closes, which is where the settling time counts from. tx's own injection
    // lowers fd in every transfer, lit or dark.
    real fd_v;

    initial begin
        fd_v       = 0.0;
        col_start  = 0.0;
        col_target = 0.0;
        t_start    = 0.0;
    end

    always @(negedge rst_b) begin
        fd_v = 0.0;
        retarget(0.0);
    end

    always @(negedge tx) begin
        if (rst_b) begin
            fd_v = fd_v - ETA_TX * signal_e * Q_E / C_FD_F - TX_DARK_MV * 1e-3;
            retarget(fd_v * A_PIX * A_CORE);
        end
    end

    // NOISE
    // One draw at each hold's sampling instant, so the CDS difference carries NOISE_E rms.
    integer seed = SEED;

    function automatic real sample_noise_v();
        if (NOISE_E == 0.0) return 0.0;
        return NOISE_E * gain_v_per_e() / $sqrt(2.0) * real'($dist_normal(seed, 0, 1000000)) / 1e6;
    endfunction

    // HOLDS
    // A hold keeps its pedestal while it holds. The follower's gate charge comes off hr when out_r
    // moves, so a code applied after hr holds moves out_r - out_s by (1 + K_HOLD) steps.
    real        held_r, held_s;
    logic [5:0] trim_at_hold_r;

    initial begin
        held_r = 0.0;
        held_s = 0.0;
        trim_at_hold_r = 6'd32;
    end

    always @(negedge shr) begin
        held_r = col_at($realtime) + sample_noise_v();
        trim_at_hold_r = trim;
    end
    always @(negedge shs) held_s = col_at($realtime) + sample_noise_v();

    // OUTPUTS
    // A tracking hold follows col. Between the lines' own events the outputs are refreshed every
    // nanosecond, and only while col still moves toward its target.
    real diff_v;

    always @* begin
        diff_v = offset_mv - correction_mv(trim);
        if (!shr) diff_v = diff_v - K_HOLD * (correction_mv(trim) - correction_mv(trim_at_hold_r));
        diff_v = diff_v * 1e-3;
    end

    task automatic refresh();
        out_r = V_DARK_V + (shr ? col_at($realtime) : held_r + PED_R_MV * 1e-3) + diff_v / 2.0;
        out_s = V_DARK_V + (shs ? col_at($realtime) : held_s + PED_S_MV * 1e-3) - diff_v / 2.0;
    endtask

    initial #0 refresh();
    always @(shr or shs or held_r or held_s or diff_v) refresh();

    always begin
        @(retargeted);
        while ($realtime < settle_until) begin
            #1 refresh();
        end
        refresh();
    end

    // COMPARATOR
    // The swap turns the inputs round, so the straight and swapped runs see the offset with
    // opposite signs. The SR latch after the StrongARM holds dec until the next decision.
    initial dec = 1'b0;

    always @(posedge cmp_clk) begin
        real seen_mv;
        seen_mv = (swap ? -1.0 : 1.0) * (out_r - out_s) * 1e3 + cmp_offset_mv;
        #(T_DEC_NS) dec = (seen_mv > 0.0);
    end

endmodule
