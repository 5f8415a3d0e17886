`timescale 1ns/1ps

module seq_tb;

  localparam int DEAD2 = 3;
  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pol = 1'b1;
  logic zp = 1'b0;
  logic zn = 1'b0;
  logic done = 1'b0;
  logic phi1, phi2p, phi2n, arm, run, ro_en, polq;
  wire [6:0] outputs = {phi1, phi2p, phi2n, arm, run, ro_en, polq};

  int passed = 0;
  int failed = 0;
  int invariant_errors = 0;

  // plant: clocks from phi1 to done and from phi2 to the trip, negative means never
  int on_clocks = 40;
  int trip_clocks = 30;

  realtime phi1_rise, phi1_fall, phi2_rise, phi2_fall, arm_rise;
  realtime all_off = 0;

  sequencer #(.DEAD2(DEAD2)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // on-time block
  always begin
    @(posedge run);
    if (on_clocks >= 0) begin
      repeat (on_clocks) @(posedge clk);
      #3 if (run) done = 1'b1;
    end
  end

  always @(negedge run) #5 done = 1'b0;

  // zero-current detectors, latched until ro_en falls
  always begin
    @(posedge ro_en);
    if (trip_clocks >= 0) begin
      repeat (trip_clocks) @(posedge clk);
      #4 if (ro_en) begin
        if (phi2p) zp = 1'b1;
        else zn = 1'b1;
      end
    end
  end

  always @(negedge ro_en) #2 {zp, zn} = 2'b00;

  // edge times
  always @(posedge phi1) phi1_rise = $realtime;
  always @(negedge phi1) phi1_fall = $realtime;
  always @(posedge ro_en) phi2_rise = $realtime;
  always @(negedge ro_en) phi2_fall = $realtime;
  always @(posedge arm) arm_rise = $realtime;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  function automatic int clocks(input realtime from, input realtime to);
    return $rtoi((to - from) / PERIOD + 0.5);
  endfunction

  function automatic bit in_range(input int value, input int low, input int high);
    return value >= low && value <= high;
  endfunction

  // invariants, sampled away from the clock edge
  logic polq_last = 1'b0;
  logic expect_phi1 = 1'b0;
  int phi1_width = 0;
  int phi2_width = 0;

  always @(negedge clk) begin
    if (rst_n) begin
      if ($isunknown(outputs))
        invariant_error("output unknown");
      if (phi1 && (phi2p || phi2n))
        invariant_error("phi1 overlaps phi2");
      if (phi2p && phi2n)
        invariant_error("phi2p overlaps phi2n");
      if (run != phi1)
        invariant_error("run differs from phi1");
      if (ro_en != (phi2p || phi2n))
        invariant_error("ro_en differs from phi2");
      if (arm && !ro_en)
        invariant_error("arm outside discharge");
      if (expect_phi1 && !phi1 && !(polq == 1'b0 && outputs == 7'b0))
        invariant_error("phi1 did not follow a polq change");
      expect_phi1 = 1'b0;
      if (polq != polq_last) begin
        if (phi1 || phi2p || phi2n)
          invariant_error("polq changed with a switch on");
        expect_phi1 = 1'b1;
      end
      phi1_width = phi1 ? phi1_width + 1 : 0;
      phi2_width = ro_en ? phi2_width + 1 : 0;
      if (phi1_width > 600)
        invariant_error("phi1 longer than 600 clocks");
      if (phi2_width > 600)
        invariant_error("phi2 longer than 600 clocks");
    end
    polq_last = polq;
  end

  task automatic invariant_error(input string name);
    invariant_errors++;
    if (invariant_errors <= 20)
      $display("FAIL invariant: %s at %0t", name, $time);
  endtask

  task automatic pulse_start;
    all_off = 0;
    @(negedge clk) start = 1'b0;
    repeat (4) @(negedge clk);
    start = 1'b1;
  endtask

  task automatic expect_quiet(input int count, input string name);
    bit quiet = 1'b1;
    repeat (count) begin
      @(negedge clk);
      if (outputs != 7'b0) quiet = 1'b0;
    end
    check(quiet, name);
  endtask

  // every switch off to phi1, skipped for the first cycle after start
  task automatic check_restart(input string name);
    if (all_off != 0)
      check(clocks(all_off, phi1_rise) == DEAD2 + 1, {name, ": switches off to phi1"});
  endtask

  // one cycle from the next phi1 rise, checked against the plant's settings
  task automatic normal_cycle(input logic polarity, input string name);
    @(posedge phi1) #1;
    check(polq == polarity, {name, ": polq at charge"});
    check_restart(name);
    @(negedge phi1) #1;
    check(in_range(clocks(phi1_rise, phi1_fall), on_clocks + 1, on_clocks + 3), {name, ": on-time"});
    @(posedge ro_en) #1;
    check(clocks(phi1_fall, phi2_rise) == 2, {name, ": dead1"});
    check(phi2p == polarity && phi2n == !polarity, {name, ": rectifier side"});
    @(posedge arm) #1;
    check(clocks(phi2_rise, arm_rise) == 3, {name, ": blanking"});
    @(negedge ro_en) #1;
    check(in_range(clocks(phi2_rise, phi2_fall), trip_clocks + 1, trip_clocks + 4), {name, ": discharge"});
    all_off = phi2_fall;
  endtask

  task automatic missed_trip(input int limit, input string name);
    int saved = trip_clocks;
    trip_clocks = -1;
    @(posedge ro_en) #1;
    @(negedge ro_en) #1;
    check(clocks(phi2_rise, phi2_fall) == limit, {name, ": discharge time-out"});
    all_off = phi2_fall;
    trip_clocks = saved;
  endtask

  task automatic stuck_done(input string name);
    int saved = on_clocks;
    on_clocks = -1;
    @(posedge phi1) #1;
    check_restart(name);
    @(negedge phi1) #1;
    check(clocks(phi1_rise, phi1_fall) == 600, {name, ": on-time time-out"});
    all_off = phi1_fall;
    on_clocks = saved;
    @(posedge clk);
    check(!ro_en, {name, ": no discharge after on-time time-out"});
  endtask

  // a missing edge would otherwise hang the bench
  initial begin
    #200us;
    failed++;
    $display("FAIL bench stalled at %0t", $time);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "sequencer bench stalled");
  end

  initial begin
    // reset and idle
    repeat (3) @(negedge clk);
    check(outputs == 7'b0, "outputs low in reset");
    rst_n = 1'b1;
    expect_quiet(50, "idle without start");

    // start, positive cycles
    start = 1'b1;
    normal_cycle(1'b1, "cycle 1 positive");

    // polarity change during charge and discharge takes effect a cycle later
    fork
      normal_cycle(1'b1, "cycle 2 positive");
      begin
        @(posedge phi1);
        repeat (5) @(posedge clk);
        pol = 1'b0;
        check(polq == 1'b1, "polq held during charge");
      end
    join
    normal_cycle(1'b0, "cycle 3 negative");

    // discharge time-outs, 600 clocks in the first 4 cycles and 300 later
    missed_trip(600, "cycle 4");
    normal_cycle(1'b0, "cycle 5 negative");
    missed_trip(300, "cycle 6");
    normal_cycle(1'b0, "cycle 7 negative");

    // on-time time-out
    pol = 1'b1;
    stuck_done("cycle 8");
    normal_cycle(1'b1, "cycle 9 positive");

    // two time-outs in a row stop the converter until start
    stuck_done("cycle 10");
    missed_trip(300, "cycle 11");
    repeat (DEAD2 + 1) @(negedge clk);
    expect_quiet(2000, "hold after two time-outs");
    pulse_start;
    normal_cycle(1'b1, "restart cycle 1");
    missed_trip(600, "restart cycle 2");
    normal_cycle(1'b1, "restart cycle 3");
    stuck_done("restart cycle 4");
    stuck_done("restart cycle 5");
    repeat (DEAD2) @(negedge clk);
    expect_quiet(2000, "hold after two on-time time-outs");

    // reset between edges during discharge
    pulse_start;
    @(posedge ro_en);
    repeat (10) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check(outputs == 7'b0, "outputs low at once in reset");
    all_off = 0;
    repeat (5) @(negedge clk);
    rst_n = 1'b1;
    expect_quiet(100, "idle after reset with start held high");
    pulse_start;
    normal_cycle(1'b1, "after reset positive");

    check(invariant_errors == 0, "invariants");
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
