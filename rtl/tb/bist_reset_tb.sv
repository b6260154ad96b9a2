// bist_reset_tb: reset test of erdkeep_bist in Icarus. Counts the output bits that are x or z
// (bit by bit, $isunknown) at both clock edges, for 4 cycles in reset and 4 after it with start
// low, then 4 with start high (a run under way). q is driven 0. Prints reset_unknown = N.
// The counter is first tried on a vector left unassigned, which must count 31 unknown bits:
// if it does not, the test prints no figure and stops with an error.
`timescale 1ns/1ps
module bist_reset_tb;
  logic       clk = 1'b0, start = 1'b0;
  logic       rst_n;                       // x until the initial block pulls it low: a real fall
  logic [7:0] q = 8'h00;
  logic       ce, we, busy, done, fail;
  logic [4:0] a, fail_addr;
  logic [7:0] d, fail_bits;
  logic [30:0] never_set;                  // the counter's own check: every bit x

  erdkeep_bist dut (.clk, .rst_n, .start, .ce, .we, .a, .d, .q, .busy, .done, .fail,
                    .fail_addr, .fail_bits);

  always #10 clk = ~clk;                   // 20 ns clock

  function automatic int unknown_bits(input logic [30:0] v);
    int n = 0;
    for (int i = 0; i < 31; i++) if ($isunknown(v[i])) n++;
    return n;
  endfunction

  logic [30:0] outs;
  assign outs = {ce, we, a, d, busy, done, fail, fail_addr, fail_bits};

  int total = 0, samples = 0;
  task automatic sample_cycles(input int n);
    repeat (n) begin
      @(posedge clk); #1 total += unknown_bits(outs); samples++;
      @(negedge clk); #1 total += unknown_bits(outs); samples++;
    end
  endtask

  initial begin
    if (unknown_bits(never_set) != 31) begin
      $display("error: the unknown-bit counter read %0d of 31 on an unset vector",
               unknown_bits(never_set));
      $fatal(1);
    end
    rst_n = 1'b0;                          // asynchronous reset at time 0, before any clock edge
    #3;                                    // sample inside the reset
    sample_cycles(4);
    @(negedge clk) rst_n = 1'b1;
    sample_cycles(4);                      // start low
    @(negedge clk) start = 1'b1;
    sample_cycles(4);                      // start high
    if (!busy) begin
      $display("error: start high did not begin a run");
      $fatal(1);
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", total);
    $finish;
  end
endmodule
