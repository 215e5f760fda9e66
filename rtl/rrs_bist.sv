// March C- self-test of rrs_macro through its test port (TCE, TWE, TA, TD, TMARGIN).
// It launches one operation at every falling edge of clk, so each launch meets the macro's flops
// half a cycle before and after their rising edge (design review R13). Q and RDY are sampled at
// the rising edge: a read captured at one rising edge is compared with Q as sampled at the next
// (one clock period later, the stated latency), and RDY must be high at every rising edge that
// takes an operation. The clock period must cover the macro's access and its return to RDY
// (15 ns: rw runs back to back at that cycle at every corner).
// `checker` is a keyword from IEEE 1800-2009 on; the port keeps its name under the 2005 keywords.
`begin_keywords "1800-2005"
module rrs_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        checker,
  input  logic        rdy,
  input  logic [15:0] q,
  output logic        tce, twe,
  output logic [3:0]  ta,
  output logic [1:0]  td,
  output logic        margin,
  output logic        done, pass, fail);

  // elements in order: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)
  localparam logic [2:0] E_W0 = 3'd0, E_R0W1 = 3'd1, E_R1W0 = 3'd2,
                         E_DR0W1 = 3'd3, E_DR1W0 = 3'd4, E_R0 = 3'd5;

  logic [1:0] arm;        // reset release, two stages
  logic       running;
  logic       bg;         // checker, held for the run
  logic [2:0] elem;
  logic [3:0] addr;
  logic       second;     // the element's write, after its read
  logic       last_sent;  // the final read is out; compare it, then done
  // two operations in flight: p1 launched at the last falling edge, p2 at the one before
  logic       p1_op, p1_rd, p1_val, p1_a0;
  logic       p2_rd, p2_val, p2_a0;
  // sampled at the rising edge: Q of the read captured one period earlier, and RDY, which is
  // high at that edge only if the macro took the operation offered there
  logic [15:0] q_s;
  logic        rdy_s;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q_s <= 16'd0;
      rdy_s <= 1'b0;
    end else begin
      q_s <= q;
      rdy_s <= rdy;
    end

  // rst_n clears every flop at once. While arm[1] is low every other flop holds its reset
  // value, so only arm[0] can see rst_n rise at an edge; arm[1] gives it a cycle to settle.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) arm <= 2'b00;
    else        arm <= {arm[0], 1'b1};

  // the operation at (elem, addr, second)
  logic is_read, value, down, last_op_of_word, word_end, final_op;
  assign is_read = (elem != E_W0) && !second;
  assign down = (elem == E_DR0W1) || (elem == E_DR1W0);
  assign value = is_read ? (elem == E_R1W0) || (elem == E_DR1W0)
                         : (elem == E_R0W1) || (elem == E_DR0W1);
  assign last_op_of_word = second || (elem == E_W0) || (elem == E_R0);
  assign word_end = down ? (addr == 4'd0) : (addr == 4'd15);
  assign final_op = (elem == E_R0) && (addr == 4'd15);

  // checkerboard: word a, column c holds value ^ ((a + c) mod 2); td = {odd columns, even}
  logic [1:0] word_bits, exp_bits;
  assign word_bits = {value ^ (bg & ~addr[0]), value ^ (bg & addr[0])};
  assign exp_bits = {p2_val ^ (bg & ~p2_a0), p2_val ^ (bg & p2_a0)};

  // the read launched two falling edges ago against Q as sampled since; the operation launched
  // at the last falling edge refused (RDY low at its capture edge)
  logic miscompare, refused, fail_next;
  assign miscompare = p2_rd && (q_s != {8{exp_bits}});
  assign refused = p1_op && !rdy_s;
  assign fail_next = fail | miscompare | refused;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      bg <= 1'b0;
      elem <= E_W0;
      addr <= 4'd0;
      second <= 1'b0;
      last_sent <= 1'b0;
      p1_op <= 1'b0;
      p1_rd <= 1'b0;
      p1_val <= 1'b0;
      p1_a0 <= 1'b0;
      p2_rd <= 1'b0;
      p2_val <= 1'b0;
      p2_a0 <= 1'b0;
      tce <= 1'b0;
      twe <= 1'b0;
      ta <= 4'd0;
      td <= 2'b00;
      margin <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
      fail <= 1'b0;
    end else if (!running) begin
      // MARGIN rises a cycle ahead of the first operation
      if (arm[1] && start && !done) begin
        running <= 1'b1;
        margin <= 1'b1;
        bg <= checker;
      end
    end else begin
      fail <= fail_next;
      p2_rd <= p1_rd;
      p2_val <= p1_val;
      p2_a0 <= p1_a0;
      if (!last_sent) begin
        tce <= 1'b1;
        twe <= !is_read;
        ta <= addr;
        td <= word_bits;
        p1_op <= 1'b1;
        p1_rd <= is_read;
        p1_val <= value;
        p1_a0 <= addr[0];
        last_sent <= final_op;
        if (!last_op_of_word) begin
          second <= 1'b1;
        end else begin
          second <= 1'b0;
          if (!word_end) begin
            addr <= down ? addr - 4'd1 : addr + 4'd1;
          end else if (!final_op) begin
            elem <= elem + 3'd1;
            // the next element runs down if it is the third or fourth
            addr <= (elem == E_R1W0 || elem == E_DR0W1) ? 4'd15 : 4'd0;
          end
        end
      end else begin
        // drain: the final read is compared at the second falling edge after its launch
        tce <= 1'b0;
        twe <= 1'b0;
        p1_op <= 1'b0;
        p1_rd <= 1'b0;
        if (!p1_op) begin
          running <= 1'b0;
          margin <= 1'b0;
          done <= 1'b1;
          pass <= !fail_next;
        end
      end
    end
  end

endmodule
`end_keywords
