`timescale 1ns/1ps

// The bench clock runs here, on the digital side, because no analog block
// sees it and its edges would otherwise force analog timepoints.
//
// The outputs are sent one clock ahead: dout carries the value that the
// sequencer's outputs take one clock later, computed from its registers,
// and d_cosim's delay is one clock plus the real clock-to-output delay. The
// analog side then sees every edge at its real time, while d_cosim's delay
// stays at least the benches' step limit and it never has to cut back a
// step that the analog solver has already taken. This holds because every
// output is registered and no input reaches the next state without a flop.
module sequencer_cosim #(
  parameter real HALF_PERIOD = 5.0
) (
  input  [9:0] din,
  output [8:0] dout
);

  reg clk = 1'b0;
  wire phi1, phi2p, phi2n, arm, run, ro_en, polq, sense_p, sense_n;

  always #(HALF_PERIOD) clk = ~clk;

  sequencer core (
    .clk(clk),
    .rst_n(din[9]),
    .start(din[8]),
    .pol(din[7]),
    .zp(din[6]),
    .zn(din[5]),
    .done(din[4]),
    .trim(din[3:0]),
    .phi1(phi1),
    .phi2p(phi2p),
    .phi2n(phi2n),
    .arm(arm),
    .run(run),
    .ro_en(ro_en),
    .polq(polq),
    .sense_p(sense_p),
    .sense_n(sense_n)
  );

  // a switch launched half a clock late follows its rising-edge register
  // by half a clock, so one clock ahead it is the register itself while
  // the clock is high; the rectifier enables still fall with the register
  wire [3:0] half_ahead = clk ? core.switches : core.switches_next;
  wire [3:0] late_ahead = {half_ahead[3:2], half_ahead[1:0] & core.switches_next[1:0]};
  wire [3:0] switches_ahead = core.late_next ? late_ahead : core.switches_next;
  wire [4:0] controls_ahead = core.controls_next;
  wire [8:0] ahead = {switches_ahead[3], switches_ahead[1], switches_ahead[0], controls_ahead[4],
                      switches_ahead[2], controls_ahead[3:0]};

  assign dout = din[9] ? ahead : 9'b0;

endmodule
