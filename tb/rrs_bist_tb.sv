// Self-checking bench of rrs_bist around a behavioural model of the macro's test port.
// The model captures TCE, TWE, TA, TD at a rising CLK edge while RDY is high, drops RDY for the
// access (a set of busy times, some past the next falling edge, and in one mode longer than the
// period, so that an edge finds RDY low and refuses the operation), drives Q unknown during a
// read until its access time, and asserts setup and hold of the port around its capture edge
// (design review R13). Faults are planted in the model, never in the
// design. The bench prints `failures = N`, the number of failed checks.
`timescale 1ns/1ps

module rrs_bist_tb;

  localparam real T_HALF = 7.5;   // 15 ns cycle, as in benches/rw.sp
  localparam real T_SU = 1.5;     // port setup asserted before the capture edge (flow/rrs_bist.sdc)
  localparam real T_H = 1.0;      // port hold asserted after it
  localparam int  MAX_CYCLES = 4000;  // a run that has not ended by then has hung

  // fault kinds of the model
  localparam int F_NONE = 0, F_STUCK = 1, F_TRANS = 2, F_CFID = 3, F_ADDR = 4, F_FLIP = 5;
  // busy modes of the model
  localparam int B_NOMINAL = 0, B_MIXED = 1, B_LONG = 2;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, bg_in = 1'b0, rdy = 1'b1;
  logic [15:0] q = 16'h0000;
  logic tce, twe, margin, done, pass, fail;
  logic [3:0] ta;
  logic [1:0] td;

  rrs_bist dut (.clk(clk), .rst_n(rst_n), .start(start), .\checker (bg_in), .rdy(rdy), .q(q),
                .tce(tce), .twe(twe), .ta(ta), .td(td), .margin(margin),
                .done(done), .pass(pass), .fail(fail));

  always #(T_HALF) clk = ~clk;

  int failures = 0;
  int case_failures;
  string case_name;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      if (case_failures <= 5) $display("FAIL %s: %s at %0.1f ns", case_name, what, $realtime);
    end
  endtask

  // the March C- sequence that the bench expects, built here from the algorithm's text
  bit          exp_we[160];
  logic [3:0]  exp_a[160];
  logic [15:0] exp_d[160];
  int          n_exp;

  function automatic logic [15:0] pattern(input bit v, input int a, input bit cb);
    logic [15:0] w;
    for (int c = 0; c < 16; c++) w[c] = v ^ (cb & ((a + c) % 2 == 1));
    return w;
  endfunction

  task automatic push(input bit we, input int a, input bit v, input bit cb);
    exp_we[n_exp] = we;
    exp_a[n_exp] = a[3:0];
    exp_d[n_exp] = pattern(v, a, cb);
    n_exp++;
  endtask

  task automatic build_expected(input bit cb);
    n_exp = 0;
    for (int a = 0; a < 16; a++) push(1, a, 0, cb);
    for (int a = 0; a < 16; a++) begin push(0, a, 0, cb); push(1, a, 1, cb); end
    for (int a = 0; a < 16; a++) begin push(0, a, 1, cb); push(1, a, 0, cb); end
    for (int a = 15; a >= 0; a--) begin push(0, a, 0, cb); push(1, a, 1, cb); end
    for (int a = 15; a >= 0; a--) begin push(0, a, 1, cb); push(1, a, 0, cb); end
    for (int a = 0; a < 16; a++) push(0, a, 0, cb);
  endtask

  // memory model: mem holds what the (possibly faulty) array holds, gold what it should
  logic [15:0] mem[16];
  logic [15:0] gold[16];
  int fault_kind, busy_mode, seed;
  int f_word, f_bit, f_val;        // stuck or transition cell; stuck value
  int f_agg_word, f_agg_rise;      // coupling: aggressor word (same bit as f_bit) and its edge
  int f_alias;                     // address fault: f_word is also written at f_alias
  int f_read_n;                    // read flip: the read (1..80) whose bit f_bit flips

  function automatic logic [15:0] apply_stuck(input logic [15:0] w, input int a);
    if (fault_kind == F_STUCK && a == f_word) w[f_bit] = f_val[0];
    return w;
  endfunction

  task automatic store(input int a, input logic [15:0] w);
    logic [15:0] old;
    old = mem[a];
    if (fault_kind == F_TRANS && a == f_word && old[f_bit] == 1'b0) w[f_bit] = 1'b0;
    mem[a] = apply_stuck(w, a);
    if (fault_kind == F_CFID && a == f_agg_word && old[f_bit] != w[f_bit] &&
        w[f_bit] == f_agg_rise[0])
      mem[f_word][f_bit] = f_val[0];
  endtask

  int n_ops, n_reads;
  bit in_hold;
  realtime t_port;                 // last change of the port
  // the stated latency, counted in falling edges: a read captured at a rising edge is compared
  // at the second falling edge after it (Q sampled one period after the capture); an operation
  // refused at a rising edge (RDY low) is flagged at the next falling edge
  int nneg;                        // falling edges since reset was released
  int fail_at;                     // the falling edge at which fail must first be high
  int done_at;                     // the falling edge at which done must rise
  bit fail_due, done_due;
  int dropped;                     // operations offered while the macro was busy

  always @(tce or twe or ta or td) begin
    t_port = $realtime;
    if (in_hold) check(0, "port changed within its hold time after the capture edge");
  end

  task automatic start_hold();
    in_hold = 1;
    #(T_H) in_hold = 0;
  endtask

  realtime busy, t_acc;
  logic [15:0] word, rd;

  always @(posedge clk) if (rst_n) begin
    if (!rdy && tce === 1'b1) begin
      dropped++;
      if (nneg + 1 < fail_at) fail_at = nneg + 1;
    end
    if (rdy) begin
      check($realtime - t_port >= T_SU || $realtime < T_SU, "port changed within its setup time");
      fork start_hold(); join_none
      check(tce !== 1'bx && tce !== 1'bz, "TCE unknown at a capture edge");
    end
    if (tce === 1'b1) begin
      // every operation offered, taken or refused, is the March's next
      check(margin === 1'b1, "MARGIN low at an operation");
      word = {td[1], td[0], td[1], td[0], td[1], td[0], td[1], td[0],
              td[1], td[0], td[1], td[0], td[1], td[0], td[1], td[0]};
      if (n_ops < n_exp) begin
        check(twe === exp_we[n_ops] && ta === exp_a[n_ops] &&
              (twe === 1'b0 || word === exp_d[n_ops]),
              $sformatf("operation %0d is %s of word %0d data %h, the March expects %s of word %0d data %h",
                        n_ops, twe ? "write" : "read", ta, word,
                        exp_we[n_ops] ? "write" : "read", exp_a[n_ops], exp_d[n_ops]));
      end else begin
        check(0, "more operations than the March holds");
      end
      n_ops++;
      if (n_ops == n_exp) done_at = nneg + 2;
    end
    if (rdy && tce === 1'b1) begin
      case (busy_mode)
        B_NOMINAL: busy = 6.3;
        B_MIXED: case ($urandom(seed) % 4)
                   0: busy = 4.8;
                   1: busy = 6.3;
                   2: busy = 9.7;
                   default: busy = 13.0;
                 endcase
        default: busy = 6.3 + 15.0 * (1 + $urandom(seed) % 4);
      endcase
      seed = seed + 1;
      t_acc = busy > 7.0 ? 5.6 : busy - 2.0;
      rdy <= #0.3 1'b0;
      rdy <= #(busy) 1'b1;
      if (twe) begin
        gold[ta] = word;
        store(ta, word);
        if (fault_kind == F_ADDR && ta == f_word) store(f_alias, word);
      end else begin
        n_reads++;
        rd = mem[ta];
        if (fault_kind == F_FLIP && n_reads == f_read_n) rd[f_bit] = ~rd[f_bit];
        if (rd !== gold[ta] && nneg + 2 < fail_at) fail_at = nneg + 2;
        q <= #0.5 16'hxxxx;
        q <= #(t_acc) rd;
      end
    end
  end

  always @(negedge clk) if (rst_n) begin
    nneg++;
    if (nneg >= fail_at) fail_due = 1;
    if (nneg >= done_at) done_due = 1;
    #0.1;
    check(fail === fail_due, fail_due ? "fail not raised at the compare edge of a wrong word"
                                      : "fail raised with every word read right");
    check(done === done_due, done_due ? "done not raised at the final compare edge"
                                      : "done raised before the final compare");
    check(pass === (done & ~fail), "pass is not done and not fail");
    check(margin === (dut.running), "MARGIN differs from the run");
  end

  task automatic run_case(input string name, input bit cb, input int fk, input int bm,
                          input bit expect_pass);
    case_name = name;
    case_failures = 0;
    fault_kind = fk;
    busy_mode = bm;
    build_expected(cb);
    @(posedge clk);
    #3.1 rst_n = 0;
    start = 0;
    bg_in = cb;
    rdy = 1;
    n_ops = 0;
    n_reads = 0;
    dropped = 0;
    nneg = 0;
    fail_at = 1 << 30;
    done_at = 1 << 30;
    fail_due = 0;
    done_due = 0;
    for (int a = 0; a < 16; a++) begin
      mem[a] = apply_stuck(16'($urandom(seed)), a);  // power-up contents
      gold[a] = mem[a];
      seed = seed + 1;
    end
    repeat (3) @(posedge clk);
    #3.1 rst_n = 1;
    // start held low: no operation
    repeat (10) @(posedge clk);
    check(n_ops == 0 && !margin && !done, "the self-test moved with start low");
    #2.0 start = 1;
    // the background is held for the run: the input may move after the start
    repeat (3) @(posedge clk);
    #2.0 bg_in = ~cb;
    fork : wait_done
      begin wait (done === 1'b1); disable wait_done; end
      begin repeat (MAX_CYCLES) @(posedge clk); disable wait_done; end
    join
    // the model's scheduled RDY and Q changes (up to 66.3 ns) end before the next case
    repeat (8) @(posedge clk);
    check(done === 1'b1, "no done");
    check(n_ops == 160, $sformatf("%0d operations, the March holds 160", n_ops));
    if (bm == B_LONG)
      check(dropped > 0, "the long busy times refused no operation");
    else
      check(dropped == 0, $sformatf("%0d operations offered while the macro was busy", dropped));
    check(pass === expect_pass && fail === !expect_pass,
          $sformatf("pass=%b fail=%b, expected pass=%b", pass, fail, expect_pass));
    check(tce === 1'b0 && margin === 1'b0, "port not idle after done");
    if (fk == F_NONE && bm != B_LONG)  // refused writes leave words unwritten
      for (int a = 0; a < 16; a++)
        check(mem[a] === pattern(0, a, cb), $sformatf("word %0d not at the background", a));
    $display("case %s: %s, %0d operations, pass %b fail %b, %0d failed checks", name,
             case_failures == 0 ? "ok" : "FAILED", n_ops, pass, fail, case_failures);
  endtask

  initial begin
    seed = 1;
    t_port = 0;
    in_hold = 0;

    run_case("solid_clean", 0, F_NONE, B_NOMINAL, 1);
    run_case("checker_clean", 1, F_NONE, B_NOMINAL, 1);
    run_case("solid_clean_mixed_busy", 0, F_NONE, B_MIXED, 1);
    // RDY still low at a capture edge: the macro refused an operation, which the self-test flags
    run_case("checker_long_busy_refused", 1, F_NONE, B_LONG, 0);

    // stuck cells: seen at the first read (r0 of word 0), in r1 of the third element, in the
    // checkerboard's odd column
    f_word = 0; f_bit = 0; f_val = 1;
    run_case("stuck1_w0_b0_first_read", 0, F_STUCK, B_NOMINAL, 0);
    f_word = 15; f_bit = 15; f_val = 0;
    run_case("stuck0_w15_b15", 0, F_STUCK, B_MIXED, 0);
    f_word = 9; f_bit = 13; f_val = 0;
    run_case("stuck0_w9_b13_checker", 1, F_STUCK, B_MIXED, 0);

    // transition fault: the cell never rises
    f_word = 8; f_bit = 0;
    run_case("no_rise_w8_b0", 0, F_TRANS, B_NOMINAL, 0);

    // idempotent coupling: a rising aggressor below the victim (seen in up(r0,w1)), a falling
    // aggressor above it (seen only in down(r1,w0))
    f_agg_word = 3; f_agg_rise = 1; f_word = 12; f_bit = 4; f_val = 1;
    run_case("coupling_up_w3_w12", 0, F_CFID, B_NOMINAL, 0);
    f_agg_word = 10; f_agg_rise = 0; f_word = 2; f_bit = 7; f_val = 0;
    run_case("coupling_down_w10_w2", 1, F_CFID, B_MIXED, 0);

    // address fault: writes to word 6 land on word 7 too
    f_word = 6; f_alias = 7;
    run_case("address_w6_w7", 0, F_ADDR, B_NOMINAL, 0);

    // one wrong bit on a single read: the first, the middle and the final read
    f_bit = 2; f_read_n = 1;
    run_case("flip_read_1", 1, F_FLIP, B_NOMINAL, 0);
    f_bit = 11; f_read_n = 40;
    run_case("flip_read_40", 0, F_FLIP, B_MIXED, 0);
    f_bit = 15; f_read_n = 80;
    run_case("flip_read_80_last", 1, F_FLIP, B_MIXED, 0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
