`timescale 1ns / 1ps
// Start-up offset trim search, run twice with the comparator's inputs swapped.
module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] trim,
    output logic       cmp_clk,
    output logic       swap,
    output logic       cal_done
);

    // SEQUENCE
    localparam logic [4:0] STEP_RUN1 = 5'd4;   // first trial of run 1
    localparam logic [4:0] STEP_RUN2 = 5'd14;  // last decision of run 1, first trial of run 2
    localparam logic [4:0] STEP_LAST = 5'd24;  // last decision of run 2
    localparam logic [4:0] STEP_DONE = 5'd26;  // cal_done rises
    localparam logic [4:0] STEP_HOLD = 5'd27;  // calibrated, counter stopped

    logic [4:0] step;  // edges seen since reset release, stops at STEP_HOLD
    logic [4:0] sar;   // code under test: bits kept so far plus the trial bit
    logic [4:0] bitp;  // one-hot trial bit
    logic [4:0] c1;    // result of run 1

    // DECISION
    logic       keep;      // trial bit kept: dec, inverted while swapped
    logic [4:0] code_dec;  // code with the trial bit settled
    logic [6:0] sum;   // c1 + c2 + 2, up to 64

    assign keep     = swap ? ~dec : dec;
    assign code_dec = keep ? sar : (sar & ~bitp);
    assign sum      = {2'b00, c1} + {2'b00, code_dec} + 7'd2;

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= 5'd0;
            sar      <= 5'b10000;
            bitp     <= 5'b10000;
            c1       <= 5'd0;
            trim     <= 6'd32;
            cmp_clk  <= 1'b0;
            swap     <= 1'b0;
            cal_done <= 1'b0;
        end else if (step != STEP_HOLD) begin
            step <= step + 5'd1;
            if (step == STEP_RUN1) begin
                // first trial of run 1: code 16 with th on
                sar  <= 5'b10000;
                bitp <= 5'b10000;
                trim <= {5'b10000, 1'b1};
            end else if (step > STEP_RUN1 && step <= STEP_LAST) begin
                if (step[0]) begin
                    // odd step: the trial code has settled, compare
                    cmp_clk <= 1'b1;
                end else begin
                    // even step: cmp_clk falls, dec is read
                    cmp_clk <= 1'b0;
                    if (bitp != 5'b00001) begin
                        // next bit: keep or clear this one, try the next
                        sar  <= code_dec | (bitp >> 1);
                        bitp <= bitp >> 1;
                        trim <= {code_dec | (bitp >> 1), 1'b1};
                    end else if (step == STEP_RUN2) begin
                        // run 1 done: store it, run 2 from code 16, swapped
                        c1   <= code_dec;
                        sar  <= 5'b10000;
                        bitp <= 5'b10000;
                        trim <= {5'b10000, 1'b1};
                        swap <= 1'b1;
                    end else begin
                        // run 2 done: the mean in half units, limited to 63
                        trim <= (sum > 7'd63) ? 6'd63 : sum[5:0];
                        swap <= 1'b0;
                    end
                end
            end else if (step == STEP_DONE) begin
                cal_done <= 1'b1;
            end
        end
    end

endmodule
