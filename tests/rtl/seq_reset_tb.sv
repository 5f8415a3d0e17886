`timescale 1ns/1ps

module seq_reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic start, pol, zp, zn, done;
  logic [3:0] trim;
  logic phi1, phi2p, phi2n, arm, run, ro_en, polq, sense_p, sense_n;
  int unknown_outputs = 0;
  int high_outputs = 0;
  int checks = 0;

  sequencer dut (.*);

  always #5 clk = ~clk;

  task automatic check_low(input string phase);
    logic [8:0] outputs;
    outputs = {phi1, phi2p, phi2n, arm, run, ro_en, polq, sense_p, sense_n};
    checks++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %s at %0t: outputs %b", phase, $time, outputs);
    end else if (outputs != 9'b0) begin
      high_outputs++;
      $display("FAIL %s at %0t: outputs %b", phase, $time, outputs);
    end
  endtask

  task automatic randomize_inputs(input logic keep_start);
    if (!keep_start)
      start = $urandom % 2;
    pol = $urandom % 2;
    zp = $urandom % 2;
    zn = $urandom % 2;
    done = $urandom % 2;
  endtask

  initial begin
    // every input unknown
    rst_n = 1'b0;
    {start, pol, zp, zn, done, trim} = 'x;
    #2 check_low("reset, inputs unknown");
    repeat (5) @(negedge clk) check_low("reset, inputs unknown");

    rst_n = 1'b1;
    repeat (20) @(negedge clk) check_low("released, inputs unknown");

    // random inputs, start held at its value through reset and release,
    // one trim code a round
    for (int round = 0; round < 20; round++) begin
      trim = $urandom % 16;
      repeat (200 + $urandom % 400) begin
        @(negedge clk);
        randomize_inputs(1'b0);
      end
      #($urandom % 9 + 0.5) rst_n = 1'b0;
      #0.5 check_low("reset asserted between edges");
      repeat (3) begin
        @(negedge clk);
        randomize_inputs(1'b1);
        check_low("reset, inputs random");
      end
      rst_n = 1'b1;
      repeat (20) begin
        @(negedge clk);
        randomize_inputs(1'b1);
        check_low("released, start held");
      end
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", checks - unknown_outputs - high_outputs, unknown_outputs + high_outputs);
    if (unknown_outputs + high_outputs != 0)
      $fatal(1, "sequencer outputs not low after reset");
    $finish;
  end

endmodule
