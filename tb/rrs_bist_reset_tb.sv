// Reset test of rrs_bist: with rst_n low, first every input unknown (clock included), then
// every input random with the clock running, each output bit must be known and 0. Prints
// `unknown_outputs = N`, the output bits that were ever X or Z after reset.
`timescale 1ns/1ps

module rrs_bist_reset_tb;

  logic clk, rst_n, start, bg_in, rdy;
  logic [15:0] q;
  wire tce, twe, margin, done, pass, fail;
  wire [3:0] ta;
  wire [1:0] td;

  rrs_bist dut (.clk(clk), .rst_n(rst_n), .start(start), .\checker (bg_in), .rdy(rdy), .q(q),
                .tce(tce), .twe(twe), .ta(ta), .td(td), .margin(margin),
                .done(done), .pass(pass), .fail(fail));

  wire [11:0] outs = {tce, twe, ta, td, margin, done, pass, fail};
  logic [11:0] ever_unknown = '0, ever_one = '0;
  int seed = 7;

  task automatic sample();
    for (int i = 0; i < 12; i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) ever_unknown[i] = 1'b1;
      if (outs[i] === 1'b1) ever_one[i] = 1'b1;
    end
  endtask

  initial begin
    clk = 1'bx; start = 1'bx; bg_in = 1'bx; rdy = 1'bx; q = 'x;
    rst_n = 1'b0;
    #1 sample();
    // a clock edge out of X, inputs still unknown
    #4 clk = 1'b0;
    #1 sample();
    #4 clk = 1'b1;
    #1 sample();
    #4 clk = 1'bx;
    #1 sample();
    // random inputs and clock for 400 steps
    repeat (400) begin
      #1.3;
      clk = $random(seed);
      start = $random(seed);
      bg_in = $random(seed);
      rdy = $random(seed);
      q = $random(seed);
      #0.1 sample();
      #1.1;
      clk = 1'bx;
      start = 1'bx;
      rdy = 1'bx;
      q = 'x;
      #0.1 sample();
    end
    $display("reset outputs: tce twe ta[3:0] td[1:0] margin done pass fail unknown %b, seen 1 %b",
             ever_unknown, ever_one);
    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $display("output bits seen at 1 in reset: %0d", $countones(ever_one));
    $finish;
  end

endmodule
