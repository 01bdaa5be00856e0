`timescale 1ns / 1ps
// The trim search as ngspice's d_cosim sees it, one input vector and one output vector.
module trim_sar_cosim (
    input  wire [2:0]  din,   // {dec, rst_n, clk}
    output wire [23:0] dout   // {f1, c2, c1, cal_done, swap, cmp_clk, trim}
);

    // KNOWN ONES
    // Icarus takes both 0 -> x and x -> 1 as a rising edge, and an adc_bridge passes x while its
    // input crosses the band; each input counts as 1 only when it is a known 1.
    wire clk_k   = (din[0] === 1'b1);
    wire rst_n_k = (din[1] === 1'b1);
    wire dec_k   = (din[2] === 1'b1);

    trim_sar u_trim_sar (
        .clk     (clk_k),
        .rst_n   (rst_n_k),
        .dec     (dec_k),
        .trim    (dout[5:0]),
        .cmp_clk (dout[6]),
        .swap    (dout[7]),
        .cal_done(dout[8])
    );

    // the runs' results, for the benches only
    assign dout[13:9]  = u_trim_sar.c1;
    assign dout[18:14] = u_trim_sar.c2;
    assign dout[23:19] = u_trim_sar.f1;

endmodule
