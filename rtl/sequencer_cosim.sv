`timescale 1ns/1ps

// The bench clock runs here, on the digital side, because no analog block
// sees it and its edges would otherwise force analog timepoints.
module sequencer_cosim #(
  parameter real HALF_PERIOD = 5.0
) (
  input  [5:0] din,
  output [8:0] dout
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
    .phi1(dout[8]),
    .phi2p(dout[7]),
    .phi2n(dout[6]),
    .arm(dout[5]),
    .run(dout[4]),
    .ro_en(dout[3]),
    .polq(dout[2]),
    .sense_p(dout[1]),
    .sense_n(dout[0])
  );

endmodule
