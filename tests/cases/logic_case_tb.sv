`timescale 1ns / 1ps
// Three cases of the logic bench on one lane: offsets inside the range, past its top, and a reset
// in the fine phase.
module logic_case_tb;

    logic_lane #(.STEP_MV(1.2), .HALF_MV(0.6), .CARRY_MV(0.2), .PED_R_MV(0.5), .PED_S_MV(-0.3),
                 .K_HOLD(0.1), .RUN(1'b0)) lane ();

    initial begin
        #300;
        lane.run_case("inside", 3.7, -1.3, lane.NONE, 0, 0.0, 0.0);
        lane.run_case("past the top", 40.0, 2.0, lane.NONE, 0, 0.0, 0.0);
        lane.run_case("reset in the fine phase", -2.2, 0.8, lane.RESET_MID, 35, 40.0, 150.0);
        $display("cases = %0d", lane.cases);
        $display("failures = %0d", lane.failures);
        $display("END logic_case_tb");
        $finish;
    end

endmodule
