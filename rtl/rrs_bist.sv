// March C- self-test of rrs_macro through its test port (TCE, TWE, TA, TD).
// Every flop is clocked on the falling edge of clk; the macro captures on the rising edge, so
// each launch meets the macro's flops half a cycle before and after their edge (design review
// R13). A read's Q is compared at the first falling edge after its capture at which rdy is high.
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
  logic       rd_pend;    // a read is out and not yet compared
  logic       rd_val;     // its solid value
  logic       rd_a0;      // its address parity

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
  assign exp_bits = {rd_val ^ (bg & ~rd_a0), rd_val ^ (bg & rd_a0)};

  // the word that the pending read must return
  logic miscompare, fail_next;
  assign miscompare = rd_pend && (q != {8{exp_bits}});
  assign fail_next = fail | miscompare;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      bg <= 1'b0;
      elem <= E_W0;
      addr <= 4'd0;
      second <= 1'b0;
      last_sent <= 1'b0;
      rd_pend <= 1'b0;
      rd_val <= 1'b0;
      rd_a0 <= 1'b0;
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
    end else if (!rdy) begin
      tce <= 1'b0;  // macro busy: no-op, wait
    end else begin
      fail <= fail_next;
      if (!last_sent) begin
        tce <= 1'b1;
        twe <= !is_read;
        ta <= addr;
        td <= word_bits;
        rd_pend <= is_read;
        rd_val <= value;
        rd_a0 <= addr[0];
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
        tce <= 1'b0;
        twe <= 1'b0;
        rd_pend <= 1'b0;
        running <= 1'b0;
        margin <= 1'b0;
        done <= 1'b1;
        pass <= !fail_next;
      end
    end
  end

endmodule
`end_keywords
