// Unknown outputs of the SAR logic from the first clock edge in reset on
`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real PERIOD = 38.46;

  // The kit's clock-gate model holds cmp_clk unknown until its latch has seen a low clock,
  // so the clock starts low.
  logic clk = 1'b0;
  logic rst_n;
  logic dec = 1'b0;
  logic track, cmp_clk, dvalid;
  logic [8:0] hi, lo;
  logic [9:0] dout;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // random decisions
  int seed = 1729;
  always @(posedge cmp_clk) dec <= $urandom(seed) % 2;

  // Values are read 1 ps after each event, so that only settled values count.
  logic [30:0] outputs;
  logic [30:0] unknown = '0;
  real first_edge = -1.0;

  assign outputs = {track, cmp_clk, hi, lo, dout, dvalid};

  initial begin
    @(clk);
    first_edge = $realtime;
  end

  always @(clk or outputs or rst_n) begin
    #0.001;
    if (first_edge >= 0.0)
      for (int i = 0; i < 31; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  end

  function automatic string bit_name(int i);
    if (i == 30) return "track";
    if (i == 29) return "cmp_clk";
    if (i >= 20) return $sformatf("hi[%0d]", i - 20);
    if (i >= 11) return $sformatf("lo[%0d]", i - 11);
    if (i >= 1) return $sformatf("dout[%0d]", i - 1);
    return "dvalid";
  endfunction

  initial begin
    #1.0 rst_n = 1'b0;
    #(3 * PERIOD + 6.0) rst_n = 1'b1;

    // reset in mid-conversion while a strobe is high
    repeat (13 * 3 + 7) @(posedge clk);
    #5.0 rst_n = 1'b0;
    #(2.6 * PERIOD) rst_n = 1'b1;

    repeat (13 * 3) @(posedge clk);
    #1.0;
    for (int i = 30; i >= 0; i--)
      if (unknown[i]) $display("UNKNOWN %s", bit_name(i));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
