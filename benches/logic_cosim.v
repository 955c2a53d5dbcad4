// SAR logic as Icarus runs it inside ngspice. The bridge maps the first node of each SPICE vector to
// the vector's top bit, so the pins are packed in the order that the deck lists them.
`timescale 1ns / 1ps

module logic_cosim (
    input  wire [2:0]  pins_in,
    output wire [30:0] pins_out
);

  sar_logic core (
      .clk(pins_in[2]),
      .rst_n(pins_in[1]),
      .dec(pins_in[0]),
      .track(pins_out[30]),
      .cmp_clk(pins_out[29]),
      .hi(pins_out[28:20]),
      .lo(pins_out[19:11]),
      .dout(pins_out[10:1]),
      .dvalid(pins_out[0])
  );

endmodule
