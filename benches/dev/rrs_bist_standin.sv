// Stand-in for rrs_bist (same ports, launching at the falling edge): the co-simulation's cost
// of an access, measured before the March C- logic was in
`timescale 1ps/1ps
module rrs_bist (
    input  logic        clk, rst_n, start, \checker , rdy,
    input  logic [15:0] q,
    output logic        tce, twe,
    output logic [3:0]  ta,
    output logic [1:0]  td,
    output logic        margin, done, pass, fail
);
    // op table {write, address, data}: four writes, four reads, a write and its read
    localparam int N = 10;
    logic [5:0] ops [N];
    initial begin
        ops[0] = {1'b1, 4'd0,  1'b0};
        ops[1] = {1'b1, 4'd1,  1'b1};
        ops[2] = {1'b1, 4'd15, 1'b0};
        ops[3] = {1'b1, 4'd14, 1'b1};
        ops[4] = {1'b0, 4'd0,  1'b0};
        ops[5] = {1'b0, 4'd1,  1'b1};
        ops[6] = {1'b0, 4'd15, 1'b0};
        ops[7] = {1'b0, 4'd14, 1'b1};
        ops[8] = {1'b1, 4'd0,  1'b1};
        ops[9] = {1'b0, 4'd0,  1'b1};
    end

    logic       run, chk;   // running; a read awaits its compare
    logic       expd;       // expected bit of the pending read
    logic [4:0] k;          // next operation

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= 0; chk <= 0; expd <= 0; k <= 0;
            tce <= 0; twe <= 0; ta <= 0; td <= 0;
            margin <= 0; done <= 0; pass <= 0; fail <= 0;
        end else if (!run && !done) begin
            if (start) begin
                run <= 1; margin <= 1;
            end
        end else if (run && rdy) begin
            if (chk && q != {16{expd}})
                fail <= 1;
            chk <= 0;
            if (k == N) begin
                run <= 0; done <= 1; tce <= 0; twe <= 0;
                pass <= !(fail || (chk && q != {16{expd}}));
            end else begin
                tce <= 1;
                twe <= ops[k][5];
                ta <= ops[k][4:1];
                td <= {2{ops[k][0]}};
                chk <= !ops[k][5];
                expd <= ops[k][0];
                k <= k + 1;
            end
        end else if (run) begin
            tce <= 0;
        end
    end
endmodule
