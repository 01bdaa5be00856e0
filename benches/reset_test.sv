`timescale 1ns / 1ps
// Reset test of the trim search: no unknown output, and a clean restart from the fine phase.
module reset_start #(
    parameter integer START    = 0,     // 0: clock x until reset, 1: clock running, rst_n x
    parameter real    COLUMN_MV = 2.3,
    parameter real    CMP_MV    = -0.8
) ();

    localparam real PERIOD_NS = 100.0;

    // Every input starts unknown and every register of the logic starts as x.
    logic       clk   = 1'bx;
    logic       rst_n = 1'bx;
    logic       dec_known = 1'b0;
    logic       column_dec;
    wire        dec = dec_known ? column_dec : 1'bx;
    wire  [5:0] trim;
    wire        cmp_clk, swap, cal_done;
    real        offset_mv = COLUMN_MV;
    real        cmp_offset_mv = CMP_MV;
    real        no_charge = 0.0;
    real        out_r, out_s;

    trim_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .dec     (dec),
        .trim    (trim),
        .cmp_clk (cmp_clk),
        .swap    (swap),
        .cal_done(cal_done)
    );

    column_model column (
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
        .dec          (column_dec)
    );

    // SAMPLING
    logic  sampling = 1'b0;
    string phase = "before reset";
    int    samples = 0;
    int    unknown = 0;
    logic  finished = 1'b0;

    task automatic sample();
        logic [8:0] bits;
        int         count;
        bits = {trim, cmp_clk, swap, cal_done};
        count = 0;
        for (int i = 0; i < 9; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        samples++;
        unknown += count;
        if (count > 0)
            $display("unknown start %0d at %0t ns (%s): trim %b cmp_clk %b swap %b cal_done %b",
                     START, $time, phase, trim, cmp_clk, swap, cal_done);
    endtask

    always @(trim or cmp_clk or swap or cal_done) if (sampling) #0 sample();
    always @(posedge clk or negedge clk) if (sampling) #1 sample();

    // RESTART
    // A calibration after a reset in the fine phase must end at E42 with the trim of the first,
    // uninterrupted calibration. Each miss is printed and counted.
    int         restart_misses = 0;
    logic [5:0] first_trim = 6'd0;

    task automatic restart_miss(input string text);
        restart_misses++;
        $display("restart miss start %0d at %0t ns: %s", START, $time, text);
    endtask

    function automatic logic reset_state();
        return trim === 6'd32 && cmp_clk === 1'b0 && swap === 1'b0 && cal_done === 1'b0;
    endfunction

    // Released at a falling edge, E0 is the next rising edge. Returns with E42 just past.
    task automatic calibrate(output logic [5:0] code);
        repeat (42) @(posedge clk);
        #1;
        if (cal_done !== 1'b0) restart_miss("cal_done high before E42");
        @(posedge clk);
        #1;
        if (cal_done !== 1'b1) restart_miss("cal_done low after E42");
        code = trim;
    endtask

    // SEQUENCE
    initial begin
        if (START == 1) begin
            #20 clk = 1'b0;
            forever #(PERIOD_NS / 2.0) clk = ~clk;
        end
    end

    initial begin
        logic [5:0] code;
        #130;
        rst_n = 1'b0;
        phase = "during reset";
        #0.001 sampling = 1'b1;
        sample();

        if (START == 0) begin
            #200 clk = 1'b0;
            fork
                forever #(PERIOD_NS / 2.0) clk = ~clk;
            join_none
        end
        #500;

        // release at a falling edge with dec known from then on
        @(negedge clk);
        rst_n = 1'b1;
        dec_known = 1'b1;
        phase = "after release";
        calibrate(first_trim);
        repeat (3) @(posedge clk);

        // a second pulse after cal_done, with dec unknown while it lasts
        @(negedge clk);
        rst_n = 1'b0;
        dec_known = 1'b0;
        phase = "during a second reset";
        repeat (3) @(posedge clk);
        @(negedge clk);
        repeat (7) @(posedge clk);
        #37;
        rst_n = 1'b1;
        dec_known = 1'b1;
        phase = "after the second release";

        // a third pulse in fine run 2, 37 ns after E37 raises cmp_clk with swap high
        @(negedge clk);
        repeat (38) @(posedge clk);
        #37;
        if (cmp_clk !== 1'b1 || swap !== 1'b1) restart_miss("not in fine run 2 at E37");
        rst_n = 1'b0;
        dec_known = 1'b0;
        phase = "during a reset in the fine phase";
        #0.5;
        if (!reset_state()) restart_miss("outputs not at their reset levels 0.5 ns after rst_n fell");
        repeat (3) begin
            @(posedge clk);
            #1;
            if (!reset_state()) restart_miss("reset state lost with the clock running");
        end

        // the calibration after it
        @(negedge clk);
        rst_n = 1'b1;
        dec_known = 1'b1;
        phase = "after the reset in the fine phase";
        calibrate(code);
        if (code !== first_trim)
            restart_miss($sformatf("trim %0d after the restart, %0d before", code, first_trim));
        repeat (3) @(posedge clk);
        #10;
        sample();
        sampling = 1'b0;
        finished = 1'b1;
    end

endmodule

module reset_test;

    reset_start #(.START(0), .COLUMN_MV( 2.3), .CMP_MV(-0.8)) clock_unknown ();
    reset_start #(.START(1), .COLUMN_MV(-7.4), .CMP_MV( 1.9)) clock_running ();

    initial begin
        wait (clock_unknown.finished && clock_running.finished);
        $display("reset samples %0d", clock_unknown.samples + clock_running.samples);
        $display("unknown = %0d", clock_unknown.unknown + clock_running.unknown);
        $display("restart_misses = %0d", clock_unknown.restart_misses + clock_running.restart_misses);

        // A restart that went wrong stops the run, so the row's command fails with it.
        if (clock_unknown.restart_misses + clock_running.restart_misses > 0)
            $fatal(1, "reset_test: a calibration after a reset in the fine phase went wrong");
        $display("finished reset_test");
        $finish;
    end

endmodule
