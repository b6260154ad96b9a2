// erdkeep_bist: March C- built-in self-test for the erdkeep macro (32 words x 8 bits).
//
// March C- {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)}, run twice:
// background 0 is solid (0x00 everywhere), background 1 the physical checkerboard. "0" of an
// element is the background word, "1" its inverse. 2 x (32 + 4 x 64 + 32) = 640 accesses.
//
// Address map (cells/erdkeep.spice, DR-9): bit b of word w = 2r + a0 sits in row r = a[4:1],
// column 2b + a0. The physical checkerboard cell(r,c) = (r + c) mod 2 is the word 0xFF where
// r + a0 is odd, 0x00 where it is even. The march steps a0 as the slow address bit
// (a = {cnt[3:0], cnt[4]}): up runs rows 0..15 in column 0, then rows 0..15 in column 1.
//
// Timing (DR-13): the macro samples ce, we, a and d at the rising clock edge and gives q at most
// tacc after the rising edge of a read, holding it until the next read. The sequencer steps on
// the rising edge; its access is launched by the output stage on the falling edge, half a cycle
// before the macro samples it. The access the macro samples at edge k+1 is copied into the
// compare stage at that same edge; q is compared at edge k+2, a full cycle after the read's edge.
//
// rst_n is asynchronous and active low: every output is 0 after it. A run starts on start
// while idle (a pulse, or a level: one run per rise, start must fall before the next run).
// fail, fail_addr and fail_bits hold the first mismatch (fail_bits = q xor expected); the run
// goes on to its end, and done rises 3 cycles after the last access was launched.
module erdkeep_bist (
  input  logic       clk, rst_n,     // rst_n: asynchronous active-low reset
  input  logic       start,          // pulse or level: starts a run when idle
  output logic       ce, we,         // to the macro (we 1 = write)
  output logic [4:0] a,
  output logic [7:0] d,
  input  logic [7:0] q,              // from the macro
  output logic       busy, done, fail,
  output logic [4:0] fail_addr,      // first failing address
  output logic [7:0] fail_bits);     // its failing bits (q xor expected)

  // ---- sequencer (rising edge): background, element, address counter, op within the element
  logic       run;                   // an access is being issued this cycle
  logic       armed;                 // start was low since the last run began
  logic       bg;                    // 0 solid, 1 physical checkerboard
  logic [2:0] elem;                  // March element 0..5
  logic [4:0] cnt;                   // address counter; a = {cnt[3:0], cnt[4]}
  logic       ph;                    // 0 first op of the element at this address, 1 second

  logic       two_op, down, last_op, last_addr, seq_we, seq_val;
  logic [4:0] seq_a;
  logic [7:0] seq_d;
  logic       start_run;

  assign two_op    = (elem != 3'd0) && (elem != 3'd5);      // elements 1..4: read then write
  assign down      = (elem == 3'd3) || (elem == 3'd4);
  assign last_op   = !two_op || ph;
  assign last_addr = down ? (cnt == 5'd0) : (cnt == 5'd31);
  // element 0 writes "0"; elements 1..4 read "~elem[0]" then write its inverse; element 5 reads "0"
  assign seq_we    = (elem == 3'd0) || ph;
  assign seq_val   = ph ? elem[0] : ((elem != 3'd0) && !elem[0]);
  assign seq_a     = {cnt[3:0], cnt[4]};
  // background word: all ones where checkerboard and r + a0 odd (r odd <=> a[1])
  assign seq_d     = {8{seq_val ^ (bg & (seq_a[1] ^ seq_a[0]))}};
  assign start_run = start && armed && !busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run <= 1'b0; armed <= 1'b1; bg <= 1'b0; elem <= 3'd0; cnt <= 5'd0; ph <= 1'b0;
    end else begin
      if (!start) armed <= 1'b1;
      if (start_run) begin
        run <= 1'b1; armed <= 1'b0; bg <= 1'b0; elem <= 3'd0; cnt <= 5'd0; ph <= 1'b0;
      end else if (run) begin
        if (!last_op) ph <= 1'b1;
        else begin
          ph <= 1'b0;
          if (!last_addr) cnt <= down ? cnt - 5'd1 : cnt + 5'd1;
          else if (elem != 3'd5) begin
            elem <= elem + 3'd1;
            cnt  <= (elem == 3'd2 || elem == 3'd3) ? 5'd31 : 5'd0;   // elements 3 and 4 go down
          end else if (!bg) begin
            bg <= 1'b1; elem <= 3'd0; cnt <= 5'd0;
          end else
            run <= 1'b0;                                              // last access issued
        end
      end
    end

  // ---- output stage (falling edge, DR-13): the macro samples these at the next rising edge.
  // On a read d carries the expected word (the macro ignores d then), for the compare stage.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      ce <= 1'b0; we <= 1'b0; a <= 5'd0; d <= 8'd0;
    end else begin
      ce <= run;
      we <= run && seq_we;
      if (run) begin
        a <= seq_a;
        d <= seq_d;
      end
    end

  // ---- compare stage (rising edge): the access the macro sampled at this edge, and q of the
  // read sampled at the edge before (q is valid tacc after that edge)
  logic       cmp_valid;
  logic [4:0] cmp_a;
  logic [7:0] cmp_exp;
  logic [7:0] miss;
  assign miss = q ^ cmp_exp;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cmp_valid <= 1'b0; cmp_a <= 5'd0; cmp_exp <= 8'd0;
      busy <= 1'b0; done <= 1'b0; fail <= 1'b0; fail_addr <= 5'd0; fail_bits <= 8'd0;
    end else begin
      cmp_valid <= ce && !we;
      cmp_a     <= a;
      cmp_exp   <= d;
      if (start_run) begin
        busy <= 1'b1; done <= 1'b0; fail <= 1'b0; fail_addr <= 5'd0; fail_bits <= 8'd0;
      end else begin
        if (busy && !run && !ce && !cmp_valid) begin                 // the last compare is made
          busy <= 1'b0; done <= 1'b1;
        end
        if (cmp_valid && (miss != 8'd0) && !fail) begin             // the first mismatch is kept
          fail <= 1'b1; fail_addr <= cmp_a; fail_bits <= miss;
        end
      end
    end

endmodule
