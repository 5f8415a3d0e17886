`timescale 1ns/1ps

// The bench clock runs here, on the digital side, because no analog block
// sees it and its edges would otherwise force analog timepoints.
module sequencer_cosim #(
  parameter real HALF_PERIOD = 5.0
) (
  input  [5:0] din,
  output [6:0] dout
);

  reg clk = 1'b0;

  always #(HALF_PERIOD) clk = ~clk;

  sequencer core (
    .clk(clk),
    .rst_n(din[5]),
    .start(din[4]),
    .pol(din[3]),
    .zp(din[2]),
    .zn(din[1]),
    .done(din[0]),
    .phi1(dout[6]),
    .phi2p(dout[5]),
    .phi2n(dout[4]),
    .arm(dout[3]),
    .run(dout[2]),
    .ro_en(dout[1]),
    .polq(dout[0])
  );

endmodule
