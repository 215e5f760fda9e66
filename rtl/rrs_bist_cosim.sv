// rrs_bist for ngspice's d_cosim, which takes one input vector and one output vector
`timescale 1ps/1ps
module rrs_bist_cosim (
    // clk rst_n start checker rdy q[0..15]; the shim maps XSPICE index 0 to a vector's left
    // end, so both vectors run [0:N-1] and index k is bit k
    input  wire [0:20] i,
    // tce twe ta[0..3] td[0..1] margin done pass fail
    output wire [0:11] o
);
    wire [15:0] q;
    wire [3:0]  ta;
    wire [1:0]  td;
    genvar b;
    generate
        for (b = 0; b < 16; b++) begin : g_q
            assign q[b] = i[5 + b];
        end
        for (b = 0; b < 4; b++) begin : g_ta
            assign o[2 + b] = ta[b];
        end
    endgenerate
    assign o[6] = td[0];
    assign o[7] = td[1];

    // checker is a keyword from IEEE 1800-2009 on: named escaped
    rrs_bist u_bist (
        .clk(i[0]), .rst_n(i[1]), .start(i[2]), .\checker (i[3]), .rdy(i[4]), .q(q),
        .tce(o[0]), .twe(o[1]), .ta(ta), .td(td),
        .margin(o[8]), .done(o[9]), .pass(o[10]), .fail(o[11])
    );
endmodule
