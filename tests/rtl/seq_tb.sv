`timescale 1ns/1ps

module seq_tb;

  localparam int DEAD2 = 4;
  localparam int DEAD2_LIMIT = 100;
  localparam int START_CYCLES = 4;
  localparam int WINDOW_MARGIN = 8;
  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pol = 1'b1;
  logic zp = 1'b0;
  logic zn = 1'b0;
  logic done = 1'b0;
  logic phi1, phi2p, phi2n, arm, run, ro_en, polq, sense_p, sense_n;
  wire [8:0] outputs = {phi1, phi2p, phi2n, arm, run, ro_en, polq, sense_p, sense_n};

  int passed = 0;
  int failed = 0;
  int invariant_errors = 0;

  // plant: clocks from phi1 to done and from phi2 to the trip, negative means never
  int on_clocks = 40;
  int trip_clocks = 30;
  // a latch set through dead1 and cleared this long after phi2 rises
  realtime stale_ns = 0;

  realtime phi1_rise, phi1_fall, phi2_rise, phi2_fall, arm_rise, ro_en_rise;
  realtime all_off = 0;
  wire phi2 = phi2p || phi2n;

  sequencer #(.DEAD2(DEAD2), .DEAD2_LIMIT(DEAD2_LIMIT), .START_CYCLES(START_CYCLES), .WINDOW_MARGIN(WINDOW_MARGIN)) dut (.*);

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

  // zero-current detectors, each reading trip while the switch node sits
  // on its trip side of the rail and deciding only on ring clocks while
  // sensed; cleared while not sensed
  // The trip comes trip_clocks after phi2 rises, but not before the ring
  // runs. After the trip the switch node stays outside its rail for
  // outside_clocks, as after an early trip through a body diode.
  int outside_clocks = 0;
  int dead2_clocks;
  logic outside_p = 1'b0;
  logic outside_n = 1'b0;
  logic tripped = 1'b0;

  always @(posedge clk) begin
    #4;
    if (!sense_p) zp = 1'b0;
    else if (ro_en) zp = !outside_p && (phi2p ? tripped : 1'b1);
    if (!sense_n) zn = 1'b0;
    else if (ro_en) zn = !outside_n && (phi2n ? tripped : 1'b1);
  end

  always begin
    @(posedge phi2);
    tripped = 1'b0;
    if (trip_clocks >= 0) begin
      repeat (trip_clocks) @(posedge clk);
      while (!ro_en && phi2) @(posedge clk);
      #1 tripped = 1'b1;
    end
  end

  always @(negedge phi2) begin
    if (outside_clocks > 0) begin
      if (polq) outside_p = 1'b1;
      else outside_n = 1'b1;
      repeat (outside_clocks) @(posedge clk);
      #1 {outside_p, outside_n} = 2'b00;
    end
  end

  // a latch held set through dead1 and released stale_ns into the discharge
  always @(negedge phi1)
    if (stale_ns > 0) begin
      if (polq) force zp = 1'b1;
      else force zn = 1'b1;
      @(posedge phi2);
      #(stale_ns) begin
        release zp;
        release zn;
        zp = 1'b0;
        zn = 1'b0;
      end
    end

  // edge times
  always @(posedge phi1) phi1_rise = $realtime;
  always @(negedge phi1) phi1_fall = $realtime;
  always @(posedge phi2) phi2_rise = $realtime;
  always @(negedge phi2) phi2_fall = $realtime;
  always @(posedge ro_en) ro_en_rise = $realtime;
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

  // a window count, or 0 (the whole discharge) where the rule gives none
  function automatic int window_of(input int value);
    return value > 0 ? value : 0;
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
      if (ro_en && phi1)
        invariant_error("ring during charge");
      if ((sense_p || sense_n) && phi1)
        invariant_error("detector sensed during charge");
      if ((sense_p && phi2n) || (sense_n && phi2p))
        invariant_error("other rail's detector sensed in discharge");
      if (arm && !phi2)
        invariant_error("arm outside discharge");
      if (expect_phi1 && !phi1 && !(polq == 1'b0 && outputs == 9'b0))
        invariant_error("phi1 did not follow a polq change");
      expect_phi1 = 1'b0;
      if (polq != polq_last) begin
        if (phi1 || phi2p || phi2n)
          invariant_error("polq changed with a switch on");
        expect_phi1 = 1'b1;
      end
      phi1_width = phi1 ? phi1_width + 1 : 0;
      phi2_width = phi2 ? phi2_width + 1 : 0;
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
      if (outputs != 9'b0) quiet = 1'b0;
    end
    check(quiet, name);
  endtask

  // every switch off to phi1, skipped for the first cycle after start
  int restart_clocks = DEAD2 + 1;
  task automatic check_restart(input string name);
    if (all_off != 0)
      check(clocks(all_off, phi1_rise) == restart_clocks, {name, ": switches off to phi1"});
  endtask

  // one cycle from the next phi1 rise, checked against the plant's settings
  // window: clocks from phi2 to the ring's start, 0 for the whole discharge
  task automatic normal_cycle(input logic polarity, input string name, input int window = 0);
    @(posedge phi1) #1;
    check(polq == polarity, {name, ": polq at charge"});
    check_restart(name);
    @(negedge phi1) #1;
    check(in_range(clocks(phi1_rise, phi1_fall), on_clocks + 1, on_clocks + 3), {name, ": on-time"});
    @(posedge phi2) #1;
    check(clocks(phi1_fall, phi2_rise) == 2, {name, ": dead1"});
    check(phi2p == polarity && phi2n == !polarity, {name, ": rectifier side"});
    @(posedge arm) #1;
    check(clocks(phi2_rise, arm_rise) == 3, {name, ": blanking"});
    check(sense_p == polarity && sense_n == !polarity, {name, ": own detector sensed"});
    if (window == 0)
      check(ro_en && ro_en_rise == phi2_rise, {name, ": ring for the whole discharge"});
    @(negedge phi2) #1;
    if (window > 0)
      check(clocks(phi2_rise, ro_en_rise) == window, {name, ": ring window"});
    check(in_range(clocks(phi2_rise, phi2_fall), trip_clocks + 1, trip_clocks + 4), {name, ": discharge"});
    all_off = phi2_fall;
  endtask

  task automatic missed_trip(input int limit, input string name);
    int saved = trip_clocks;
    trip_clocks = -1;
    @(posedge phi2) #1;
    @(negedge phi2) #1;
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
    check(!phi2, {name, ": no discharge after on-time time-out"});
  endtask

  // a missing edge would otherwise hang the bench
  initial begin
    #400us;
    failed++;
    $display("FAIL bench stalled at %0t", $time);
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1, "sequencer bench stalled");
  end

  initial begin
    // reset and idle
    repeat (3) @(negedge clk);
    check(outputs == 9'b0, "outputs low in reset");
    rst_n = 1'b1;
    expect_quiet(50, "idle without start");

    // start, positive cycles
    start = 1'b1;
    normal_cycle(1'b1, "cycle 1 positive");

    // polarity change during charge and discharge takes effect a cycle later
    fork
      normal_cycle(1'b1, "cycle 2 positive", window_of(32 - (16 + WINDOW_MARGIN)));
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

    // the synchronised trip comes 32 clocks into a discharge; with one trip
    // counted the ring starts at half of it less the margin, with two at
    // the margin
    normal_cycle(1'b0, "cycle 8 negative, second trip in a row", window_of(32 - (16 + WINDOW_MARGIN)));
    normal_cycle(1'b0, "cycle 9 negative", 32 - WINDOW_MARGIN);
    normal_cycle(1'b0, "cycle 10 negative", 32 - WINDOW_MARGIN);

    // a trip earlier than the window comes when the ring starts
    trip_clocks = 10;
    @(posedge phi2) #1;
    @(negedge phi2) #1;
    check(clocks(phi2_rise, ro_en_rise) == 32 - WINDOW_MARGIN, "early trip: window from the last cycle");
    check(in_range(clocks(phi2_rise, phi2_fall), 32 - WINDOW_MARGIN + 3, 32 - WINDOW_MARGIN + 5), "early trip held to the window");
    all_off = phi2_fall;

    // the window then widens by twice the change: the early trip counted
    // 35 - WINDOW_MARGIN clocks against 32 before
    normal_cycle(1'b0, "after an early trip",
                 window_of((35 - WINDOW_MARGIN) - (2 * (WINDOW_MARGIN - 3) + WINDOW_MARGIN)));
    normal_cycle(1'b0, "shorter discharge, still changing");
    normal_cycle(1'b0, "shorter discharge, settled", window_of(12 - WINDOW_MARGIN));
    trip_clocks = 30;
    normal_cycle(1'b0, "longer discharge", window_of(12 - WINDOW_MARGIN));

    // a discharge that grows by 4 clocks a cycle keeps a window 8 clocks wider
    trip_clocks = 34;
    normal_cycle(1'b0, "growing discharge", 32 - 40 - WINDOW_MARGIN > 0 ? 1 : 0);
    trip_clocks = 38;
    normal_cycle(1'b0, "growing discharge windowed", 36 - 8 - WINDOW_MARGIN);
    trip_clocks = 30;
    normal_cycle(1'b0, "back to 30", 40 - 8 - WINDOW_MARGIN);
    normal_cycle(1'b0, "settled at 30", window_of(32 - (2 * 8 + WINDOW_MARGIN)));
    normal_cycle(1'b0, "cycle 13 negative", 32 - WINDOW_MARGIN);

    // both detectors are sensed in dead2
    fork
      normal_cycle(1'b0, "dead2 senses both", 32 - WINDOW_MARGIN);
      begin
        @(negedge phi2) #12;
        check(sense_p && sense_n && ro_en, "both detectors sensed in dead2");
      end
    join

    // after an early trip the switch node stays outside its rail for 20
    // clocks, and the next charge waits for it and the synchroniser
    outside_clocks = 20;
    normal_cycle(1'b0, "early trip, body diode", 32 - WINDOW_MARGIN);
    outside_clocks = 0;
    restart_clocks = 20 + 4;
    normal_cycle(1'b0, "charge after the body diode", 32 - WINDOW_MARGIN);
    restart_clocks = DEAD2 + 1;

    // a switch node that never returns holds dead2 to its limit
    outside_clocks = 120;
    normal_cycle(1'b0, "switch node kept outside", 32 - WINDOW_MARGIN);
    outside_clocks = 0;
    restart_clocks = DEAD2_LIMIT + 1;
    normal_cycle(1'b0, "charge after the dead2 limit", 32 - WINDOW_MARGIN);
    restart_clocks = DEAD2 + 1;

    // a latch set through dead1 and cleared 25 ns into the discharge does not end it
    stale_ns = 25;
    normal_cycle(1'b0, "stale trip at entry", 32 - WINDOW_MARGIN);
    stale_ns = 0;

    // a polarity change opens the ring for the whole discharge
    fork
      normal_cycle(1'b0, "cycle 15 negative", 32 - WINDOW_MARGIN);
      begin
        @(posedge phi1);
        repeat (5) @(posedge clk);
        pol = 1'b1;
      end
    join
    normal_cycle(1'b1, "cycle 16 positive after a change");
    normal_cycle(1'b1, "cycle 17 positive, second trip in a row", window_of(32 - (16 + WINDOW_MARGIN)));
    normal_cycle(1'b1, "cycle 17 positive windowed", 32 - WINDOW_MARGIN);

    // a time-out opens it too
    missed_trip(300, "cycle 18");
    normal_cycle(1'b1, "cycle 19 positive after a time-out");
    normal_cycle(1'b1, "cycle 20 positive, second trip in a row", window_of(32 - (16 + WINDOW_MARGIN)));
    normal_cycle(1'b1, "cycle 20 positive windowed", 32 - WINDOW_MARGIN);

    // a long discharge, 102 clocks to the synchronised trip: with one trip
    // counted the ring starts at half of it less the margin, with two at
    // the margin
    missed_trip(300, "cycle 20a");
    trip_clocks = 100;
    normal_cycle(1'b1, "long discharge after a time-out");
    normal_cycle(1'b1, "long discharge, one trip counted", 102 - (51 + WINDOW_MARGIN));
    normal_cycle(1'b1, "long discharge, two trips counted", 102 - WINDOW_MARGIN);
    // a discharge that falls back to 32 clocks at once trips when the ring starts
    trip_clocks = 30;
    @(posedge phi2) #1;
    @(negedge phi2) #1;
    check(clocks(phi2_rise, ro_en_rise) == 102 - WINDOW_MARGIN, "long then short: window from the last cycle");
    check(in_range(clocks(phi2_rise, phi2_fall), 102 - WINDOW_MARGIN + 3, 102 - WINDOW_MARGIN + 5),
          "long then short: trip held to the window");
    all_off = phi2_fall;

    // on-time time-out
    stuck_done("cycle 21");
    normal_cycle(1'b1, "cycle 22 positive");

    // two time-outs in a row stop the converter until start
    stuck_done("cycle 23");
    missed_trip(300, "cycle 24");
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
    @(posedge phi2);
    repeat (10) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check(outputs == 9'b0, "outputs low at once in reset");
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
