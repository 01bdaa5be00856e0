`timescale 1ns / 1ps
// Start-up offset trim: a coarse search on tracking holds, then a fine search on held samples.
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
    localparam logic [5:0] STEP_RUN1   = 6'd4;   // first trial of coarse run 1
    localparam logic [5:0] STEP_RUN2   = 6'd14;  // coarse run 1 decided, coarse run 2 starts
    localparam logic [5:0] STEP_COARSE = 6'd24;  // coarse run 2 decided, coarse mean applied
    localparam logic [5:0] STEP_FINE1  = 6'd32;  // first trial of fine run 1, on held samples
    localparam logic [5:0] STEP_FINE2  = 6'd36;  // fine run 1 decided, fine run 2 starts
    localparam logic [5:0] STEP_LAST   = 6'd40;  // fine run 2 decided, final mean applied
    localparam logic [5:0] STEP_DONE   = 6'd42;  // cal_done rises
    localparam logic [5:0] STEP_HOLD   = 6'd43;  // calibrated, counter stopped

    logic [5:0] step;  // edges seen since reset release, stops at STEP_HOLD
    logic [4:0] base;  // lowest code of the search window: 0 coarse, c - 2 fine
    logic [4:0] sar;   // code under test above base: bits kept so far plus the trial bit
    logic [4:0] bitp;  // one-hot trial bit
    logic [4:0] c1;    // coarse run 1
    logic [4:0] c2;    // coarse run 2
    logic [4:0] f1;    // fine run 1

    // DECISION
    logic       keep;      // trial bit kept: dec, inverted while swapped
    logic [4:0] rel_dec;   // sar with the trial bit settled
    logic [4:0] code_dec;  // the code that the run has found so far
    logic [4:0] next_sar;  // sar of the next trial
    logic [6:0] sum_coarse, sum_fine;  // two results + 2, in half units, up to 64

    assign keep       = swap ? ~dec : dec;
    assign rel_dec    = keep ? sar : (sar & ~bitp);
    assign code_dec   = base + rel_dec;
    assign next_sar   = rel_dec | (bitp >> 1);
    assign sum_coarse = {2'b00, c1} + {2'b00, code_dec} + 7'd2;
    assign sum_fine   = {2'b00, f1} + {2'b00, code_dec} + 7'd2;

    // FINE WINDOW
    // Four codes from c - 2 to c + 1, kept inside 0..31; its first trial tests c + 0.5.
    function automatic logic [4:0] window_base(input logic [4:0] c);
        if (c < 5'd2)
            return 5'd0;
        else if (c == 5'd31)
            return 5'd28;
        else
            return c - 5'd2;
    endfunction

    function automatic logic [5:0] half_units(input logic [6:0] sum);
        return (sum > 7'd63) ? 6'd63 : sum[5:0];
    endfunction

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step     <= 6'd0;
            base     <= 5'd0;
            sar      <= 5'b10000;
            bitp     <= 5'b10000;
            c1       <= 5'd0;
            c2       <= 5'd0;
            f1       <= 5'd0;
            trim     <= 6'd32;
            cmp_clk  <= 1'b0;
            swap     <= 1'b0;
            cal_done <= 1'b0;
        end else if (step != STEP_HOLD) begin
            step <= step + 6'd1;
            if (step == STEP_RUN1) begin
                // coarse run 1: code 16 with th on
                trim <= {5'b10000, 1'b1};
            end else if (step == STEP_FINE1) begin
                // fine run 1 about c1, straight
                base <= window_base(c1);
                sar  <= 5'b00010;
                bitp <= 5'b00010;
                trim <= {window_base(c1) + 5'b00010, 1'b1};
            end else if ((step > STEP_RUN1 && step <= STEP_COARSE) ||
                         (step > STEP_FINE1 && step <= STEP_LAST)) begin
                if (step[0]) begin
                    // odd step: the trial code has settled, compare
                    cmp_clk <= 1'b1;
                end else begin
                    // even step: cmp_clk falls, dec is read
                    cmp_clk <= 1'b0;
                    if (bitp != 5'b00001) begin
                        sar  <= next_sar;
                        bitp <= bitp >> 1;
                        trim <= {base + next_sar, 1'b1};
                    end else if (step == STEP_RUN2) begin
                        // coarse run 2 from code 16, swapped
                        c1   <= code_dec;
                        sar  <= 5'b10000;
                        bitp <= 5'b10000;
                        trim <= {5'b10000, 1'b1};
                        swap <= 1'b1;
                    end else if (step == STEP_COARSE) begin
                        // the coarse mean stands while the row driver samples
                        c2   <= code_dec;
                        trim <= half_units(sum_coarse);
                        swap <= 1'b0;
                    end else if (step == STEP_FINE2) begin
                        // fine run 2 about c2, swapped
                        f1   <= code_dec;
                        base <= window_base(c2);
                        sar  <= 5'b00010;
                        bitp <= 5'b00010;
                        trim <= {window_base(c2) + 5'b00010, 1'b1};
                        swap <= 1'b1;
                    end else begin
                        // the fine mean, final
                        trim <= half_units(sum_fine);
                        swap <= 1'b0;
                    end
                end
            end else if (step == STEP_DONE) begin
                cal_done <= 1'b1;
            end
        end
    end

endmodule
