// Synchronous SAR sequencer for the merged-capacitor DAC, 13 clock cycles a conversion.
// A state counter steps 0 to 12 on the rising edge, and the falling edge registers each decision
// straight into the bottom-plate driver controls, so the array starts settling half a cycle after the
// comparator strobe. Release from reset starts state 12, and the first conversion after it is discarded.
`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic       track,
    output logic       cmp_clk,
    output logic [8:0] hi,
    output logic [8:0] lo,
    output logic [9:0] dout,
    output logic       dvalid
);

  localparam logic [3:0] LAST = 4'd12;

  // reset release
  logic reset_meta, reset_n;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // state counter
  logic [3:0] state;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) state <= LAST;
    else state <= (state == LAST) ? 4'd0 : state + 4'd1;

  // comparator clock, high phase of states 2 to 11
  logic strobe_enable;
  assign strobe_enable = (state >= 4'd1) && (state <= 4'd10);
  sg13g2_lgcp_1 strobe_gate (.GCLK(cmp_clk), .CLK(clk), .GATE(strobe_enable));

  // falling edge: track, decisions and driver controls
  logic decision_0;
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      track <= 1'b0;
      hi <= '0;
      lo <= '0;
      decision_0 <= 1'b0;
    end else begin
      case (state)
        LAST: begin
          track <= 1'b1;
          hi <= '0;
          lo <= '0;
        end
        4'd1: track <= 1'b0;
        4'd11: decision_0 <= dec;
        default:
          if (state >= 4'd2 && state <= 4'd10) begin
            // a decision of 1 takes the P plate to avss and the N plate to vrefp
            hi[4'd10 - state] <= ~dec;
            lo[4'd10 - state] <= dec;
          end
      endcase
    end

  // output register; the first conversion after reset may follow a drooped boost, so it is dropped
  logic first;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dout <= '0;
      dvalid <= 1'b0;
      first <= 1'b1;
    end else begin
      dvalid <= 1'b0;
      if (state == 4'd11) begin
        first <= 1'b0;
        if (!first) begin
          dout <= {lo, decision_0};
          dvalid <= 1'b1;
        end
      end
    end

endmodule
