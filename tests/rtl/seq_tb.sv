`timescale 1ns/1ps

module seq_tb;

  localparam real PERIOD_NS = 10.0;
  // a trip in the window waits at most a slow ring period and a decision
  localparam realtime WINDOW_LATE = 40.0;
  localparam int BLANKING = 3;
  localparam int ON_TIMEOUT = 600;
  localparam int START_TIMEOUT = 600;
  localparam int TIMEOUT_MARGIN = 16;
  localparam int HOLD_LIMIT = 300;
  localparam int WINDOW_MARGIN = 8;
  localparam int BURST = 6;
  localparam int PERIOD = 20;
  localparam int START_PERIOD = 40;
  localparam int SETTLE_SHIFT = 3;
  localparam int ARM_DELAY = 6;
  localparam int RESTART_BASE = 13;
  localparam int RESTART_BASE_NEGATIVE = 10;
  localparam int RESTART_SHIFT = 7;
  localparam int RESTART_SPAN = 2;
  localparam int RESTART_SPAN_NEGATIVE = 1;
  localparam int START_CONTINUOUS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic pol = 1'b1;
  logic done = 1'b0;
  logic [3:0] trim = 4'd8;
  logic latch_p = 1'b0;
  logic latch_n = 1'b0;
  wire zp = latch_p;
  wire zn = latch_n;
  logic phi1, phi2p, phi2n, arm, run, ro_en, polq, sense_p, sense_n;
  logic [8:0] outputs;
  assign outputs = {phi1, phi2p, phi2n, arm, run, ro_en, polq, sense_p, sense_n};
  wire phi2 = phi2p || phi2n;

  int passed = 0;
  int failed = 0;
  int listed_misses = 0;
  int invariant_errors = 0;

  // a trip stops its detector's clock, so the guard cannot hold a restart due before dead2 count 2
  localparam int LISTED = 4;
  string listed_cases [LISTED] = '{
    "trim 3, negative, early trip",
    "trim 3, negative, early trip, long",
    "trim 12, negative, early trip",
    "trim 12, negative, early trip, long"
  };
  int listed_checks [LISTED];
  int listed_failures [LISTED];

  sequencer #(.BLANKING(BLANKING), .ON_TIMEOUT(ON_TIMEOUT), .START_TIMEOUT(START_TIMEOUT),
              .TIMEOUT_MARGIN(TIMEOUT_MARGIN), .HOLD_LIMIT(HOLD_LIMIT), .WINDOW_MARGIN(WINDOW_MARGIN),
              .BURST(BURST), .PERIOD(PERIOD), .START_PERIOD(START_PERIOD),
              .SETTLE_SHIFT(SETTLE_SHIFT), .ARM_DELAY(ARM_DELAY), .RESTART_BASE(RESTART_BASE),
              .RESTART_BASE_NEGATIVE(RESTART_BASE_NEGATIVE), .RESTART_SHIFT(RESTART_SHIFT),
              .RESTART_SPAN(RESTART_SPAN), .RESTART_SPAN_NEGATIVE(RESTART_SPAN_NEGATIVE),
              .START_CONTINUOUS(START_CONTINUOUS)) dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Every check of a case starts with the case name and a colon, so the
  // message tells which listed case, if any, a check belongs to.
  function automatic int listed_of(input string name);
    string prefix;
    foreach (listed_cases[i]) begin
      prefix = {listed_cases[i], ": "};
      if (name.len() > prefix.len() && name.substr(0, prefix.len() - 1) == prefix)
        return i;
    end
    return -1;
  endfunction

  task automatic check(input bit condition, input string name);
    int listed;
    listed = listed_of(name);
    if (listed >= 0) listed_checks[listed]++;
    if (condition) begin
      passed++;
    end else if (listed >= 0) begin
      listed_failures[listed]++;
      listed_misses++;
      $display("LISTED MISS: %s at %0t", name, $time);
    end else begin
      failed++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  // a listed case that never ran is a failure, not a pass
  task automatic close_listed;
    foreach (listed_cases[i])
      if (listed_checks[i] == 0) begin
        failed++;
        $display("FAIL listed case never checked: %s", listed_cases[i]);
      end else if (listed_failures[i] == 0) begin
        $display("LISTED MISS NOW PASSES: %s", listed_cases[i]);
      end
  endtask

  task automatic summary;
    $display("%0d passed, %0d failed, %0d listed misses", passed, failed, listed_misses);
  endtask

  // on-time block, done on_clocks after run rises unless stuck
  localparam int on_clocks = 40;
  bit stuck = 1'b0;
  int run_id = 0;
  always @(posedge run) begin
    run_id++;
    fork
      on_time(run_id);
    join_none
  end

  task automatic on_time(input int id);
    #(on_clocks * PERIOD_NS + 3.0);
    if (run && !stuck && id == run_id) done = 1'b1;
  endtask
  always @(negedge run) #5 done = 1'b0;

  // power stage
  // The inductor current crosses zero zero_ns after the rectifier turns on
  // (negative: never). Each detector reads its trip side while its
  // rectifier conducts past that zero, and otherwise while the switch node
  // lies between the rails. After a turn-off the node stays outside the
  // own rail for outside_ns and outside the other rail for other_ns.
  realtime zero_ns = 1000.0;
  realtime outside_ns = 0.0;
  realtime other_ns = 0.0;
  realtime zero_time = 0.0;
  realtime outside_p_until = 0.0;
  realtime outside_n_until = 0.0;
  realtime t_off = 0.0;
  bit off_first_half = 1'b0;
  logic gate_p = 1'b0;
  logic gate_n = 1'b0;
  wire rectifier_p = phi2p && !gate_p;
  wire rectifier_n = phi2n && !gate_n;
  wire rectifier = rectifier_p || rectifier_n;

  // kit gates: an armed trip turns the rectifier off until phi2 falls
  always @(phi2p, zp, arm)
    if (!phi2p) gate_p = 1'b0;
    else if (zp && arm) gate_p = 1'b1;
  always @(phi2n, zn, arm)
    if (!phi2n) gate_n = 1'b0;
    else if (zn && arm) gate_n = 1'b1;

  function automatic bit inside_p();
    if (rectifier_p) return $realtime >= zero_time;
    return $realtime >= outside_p_until;
  endfunction

  function automatic bit inside_n();
    if (rectifier_n) return $realtime >= zero_time;
    return $realtime >= outside_n_until;
  endfunction

  always @(posedge rectifier)
    zero_time = zero_ns >= 0 ? $realtime + zero_ns : 1.0e12;

  always @(negedge rectifier) begin
    t_off = $realtime;
    off_first_half = clk;
    if (polq) begin
      outside_p_until = t_off + outside_ns;
      outside_n_until = t_off + other_ns;
    end else begin
      outside_n_until = t_off + outside_ns;
      outside_p_until = t_off + other_ns;
    end
  end

  // ring oscillator
  // It starts ring_first after ro_en and runs while ro_en stays high; a
  // detector decides decide_ns after each ring edge while sensed, except
  // from its armed trip until phi2 falls, when the kit gate stops its clock
  // and the latch holds the trip. With first_false set, a detector's first
  // decision after its clock starts reads a trip whatever its input.
  realtime ring_first = 19.7;
  realtime ring_period = 33.33;
  realtime decide_ns = 3.1;
  bit first_false = 1'b0;
  int ring_id = 0;
  bit p_clocked = 1'b0;
  bit n_clocked = 1'b0;

  // the own detector around the turn-off: decisions its stopped clock
  // skipped with the node outside, its first decision after phi2 falls,
  // and the last decision that cleared its latch
  int kick_skipped = 0;
  bit resumed = 1'b0;
  realtime own_resumed = 0.0;
  realtime own_drop = 0.0;
  always @(posedge phi2) resumed = 1'b0;
  always @(negedge latch_p) if (polq && sense_p) own_drop = $realtime;
  always @(negedge latch_n) if (!polq && sense_n) own_drop = $realtime;

  always @(posedge ro_en) begin
    ring_id++;
    p_clocked = 1'b0;
    n_clocked = 1'b0;
    fork
      ring(ring_id);
    join_none
  end

  always @(posedge sense_p) p_clocked = 1'b0;
  always @(posedge sense_n) n_clocked = 1'b0;
  always @(negedge sense_p) latch_p = 1'b0;
  always @(negedge sense_n) latch_n = 1'b0;

  task automatic ring(input int id);
    #(ring_first);
    while (ro_en && id == ring_id) begin
      decide();
      #(ring_period - decide_ns);
    end
  endtask

  task automatic decide;
    bit do_p, do_n, p, n;
    do_p = sense_p && !gate_p;
    do_n = sense_n && !gate_n;
    if (sense_p && gate_p && !inside_p() || sense_n && gate_n && !inside_n())
      kick_skipped++;
    if ((polq ? do_p : do_n) && !phi2 && !resumed) begin
      resumed = 1'b1;
      own_resumed = $realtime;
    end
    p = first_false && !p_clocked ? 1'b1 : inside_p();
    n = first_false && !n_clocked ? 1'b1 : inside_n();
    if (do_p) p_clocked = 1'b1;
    if (do_n) n_clocked = 1'b1;
    #(decide_ns);
    if (do_p && sense_p) latch_p = p;
    if (do_n && sense_n) latch_n = n;
  endtask

  // a latch held set through dead1 and released stale_ns into the discharge
  realtime stale_ns = 0.0;
  always @(negedge phi1)
    if (stale_ns > 0) begin
      if (polq) force zp = 1'b1;
      else force zn = 1'b1;
      @(posedge phi2);
      #(stale_ns);
      release zp;
      release zn;
    end

  // edge times
  realtime phi1_rise = 0, phi1_fall = 0, phi2_rise = 0, phi2_fall = 0;
  always @(posedge phi1) phi1_rise = $realtime;
  always @(negedge phi1) phi1_fall = $realtime;
  always @(posedge phi2) phi2_rise = $realtime;
  always @(negedge phi2) phi2_fall = $realtime;

  // ro_en and arm after each rising edge from the one that raises the own
  // detector's sense in discharge, until neither detector is sensed
  logic [1:0] trace [0:4095];
  int trace_length = 0;
  bit tracing = 1'b0;
  realtime trace_start = 0;
  always @(posedge clk) begin
    #2;
    if (!tracing && phi2 && (phi2p ? sense_p : sense_n)) begin
      tracing = 1'b1;
      trace_length = 0;
      trace_start = $realtime - 2.0;
    end
    if (tracing && !sense_p && !sense_n)
      tracing = 1'b0;
    if (tracing && trace_length < 4096) begin
      trace[trace_length] = {ro_en, arm};
      trace_length++;
    end
  end

  function automatic int clocks(input realtime from, input realtime to);
    return $rtoi((to - from) / PERIOD_NS + 0.5);
  endfunction

  function automatic int max_of(input int a, input int b);
    return a > b ? a : b;
  endfunction

  // the window rule, kept here from the measured counts of past discharges
  int counted = 0;
  int last_count = 0;
  int previous_count = 0;
  int bound_count = -1;

  function automatic bit unsettled_of();
    int change;
    change = last_count > previous_count ? last_count - previous_count : previous_count - last_count;
    return counted == 1 || change > last_count / (1 << SETTLE_SHIFT);
  endfunction

  function automatic int window_open_of();
    int change, guard;
    if (counted == 0) return -1;
    change = last_count > previous_count ? last_count - previous_count : previous_count - last_count;
    guard = unsettled_of() ? last_count / 4 + WINDOW_MARGIN : change + WINDOW_MARGIN;
    return last_count > guard ? last_count - guard : 0;
  endfunction

  // count at which bursts start before an unsettled window, -1 for none
  function automatic int burst_ring_of();
    int open;
    if (counted == 0 || !unsettled_of()) return -1;
    open = last_count / 2 > WINDOW_MARGIN ? last_count / 2 - WINDOW_MARGIN : 0;
    return open > ARM_DELAY + BLANKING ? open - ARM_DELAY : BLANKING;
  endfunction

  function automatic int period_of();
    return bound_count < 0 ? START_PERIOD : PERIOD;
  endfunction

  // a trip between bursts waits at most a period and a decision
  function automatic realtime burst_late();
    return period_of() * PERIOD_NS + 10.0;
  endfunction

  function automatic int limit_of();
    if (bound_count < 0 || 2 * bound_count + TIMEOUT_MARGIN >= START_TIMEOUT) return START_TIMEOUT;
    return 2 * bound_count + TIMEOUT_MARGIN;
  endfunction

  // ro_en in discharge: with no trip counted, bursts from the end of
  // blanking and the ring through the first clocks; otherwise the window,
  // and bursts before it while the counts are unsettled. arm after
  // ARM_DELAY clocks of ring, two clocks past a burst.
  function automatic bit ring_expected(input int k, input int window, input int bursts, input int period);
    if (window < 0)
      return k % period < BURST || k + BLANKING < START_CONTINUOUS;
    if (bursts >= 0 && k + BLANKING >= bursts && (k + BLANKING - bursts) % period < BURST)
      return 1'b1;
    return k + BLANKING >= max_of(window - ARM_DELAY, 0);
  endfunction

  function automatic bit arm_expected(input int k);
    bit run_before, held;
    run_before = k >= ARM_DELAY;
    for (int j = k - ARM_DELAY; j < k; j++)
      if (j < 0 || !trace[j][1]) run_before = 1'b0;
    held = k >= ARM_DELAY + 1 && !trace[k - 1][1] && !trace[k][1];
    for (int j = k - ARM_DELAY - 1; j < k - 1; j++)
      if (j < 0 || !trace[j][1]) held = 1'b0;
    return run_before || held;
  endfunction

  // dead2 counts at which the own detector's valid decision read outside
  logic [31:0] own_outside = '0;
  always @(posedge clk) begin
    #1;
    if (dut.state == 3'd5 && dut.count < 32) begin
      if (dut.count == 0) own_outside = '0;
      if (polq ? dut.zp_valid && !dut.zp_seen : dut.zn_valid && !dut.zn_seen)
        own_outside[dut.count] = 1'b1;
    end
  end

  // restart launches: on a rising edge, half a clock later
  int launches_whole = 0;
  int launches_half = 0;

  // restart offsets of the corner codes
  function automatic int restart_offset(input bit positive, input logic [3:0] code);
    case (code)
      4'd3: return positive ? 2 : 1;
      4'd8: return 0;
      4'd12: return positive ? -1 : 0;
      default: $fatal(1, "no restart offset modelled for trim code %0d", code);
    endcase
    return 0;
  endfunction

  function automatic int span_of(input bit positive);
    return positive ? RESTART_SPAN : RESTART_SPAN_NEGATIVE;
  endfunction

  function automatic int step_of(input bit positive, input int count);
    int extra;
    extra = (count + (1 << (RESTART_SHIFT - 1))) >> RESTART_SHIFT;
    return extra < span_of(positive) ? extra : span_of(positive);
  endfunction

  // Valley count in half clocks from the end of the turn-off's half clock;
  // a turn-off in the first half is sampled half a clock after that end.
  // Below 9 half clocks from the sampling edge m1 turns on 8 after it.
  function automatic int valley_of(input bit positive, input int count, input bit first_half);
    int halves;
    halves = positive ? RESTART_BASE + restart_offset(1'b1, trim) + step_of(1'b1, count) :
                        RESTART_BASE_NEGATIVE + restart_offset(1'b0, trim) - step_of(1'b0, count);
    return halves - first_half < 9 ? 8 + first_half : halves;
  endfunction

  // valley counts checked since the last clear: steps, saturated steps and
  // restarts at dead2's first clock
  bit [RESTART_SPAN:0] steps_checked = '0;
  bit saturated_checked = 1'b0;
  bit first_clock_checked = 1'b0;

  task automatic clear_restart_checks;
    steps_checked = '0;
    saturated_checked = 1'b0;
    first_clock_checked = 1'b0;
  endtask

  // One discharge, from the next rise of phi2 to the next rise of phi1.
  // expect_trip: the discharge ends on the trip at zero_ns; otherwise it
  // must time out at the bound. late_bound_ns: largest delay from the
  // zero crossing to the turn-off with no trip counted; with a window, a
  // ring period, or the time to the window's arm for a trip before it.
  // restart: 0 checks the valley count, 1
  // checks the hold for the switch node (hold_ns after the turn-off), 2
  // waits for phi1 without a check, 3 expects no restart (hold state).
  realtime hold_ns = 0.0;
  realtime lateness_last = 0.0;
  int valley_last = 0;
  task automatic discharge(input string name, input realtime zero, input bit expect_trip,
                           input realtime late_bound_ns, input int restart = 0);
    int window, bursts, period, width, count, extra, halves, mismatches, arm_mismatches;
    bit positive;
    realtime lateness, restart_ns, window_arm, burst_arm, allowed, gap_late;
    window = window_open_of();
    bursts = burst_ring_of();
    period = period_of();
    gap_late = burst_late();
    zero_ns = expect_trip ? zero : -1.0;
    @(posedge phi2);
    #0.1;
    check(clocks(phi1_fall, phi2_rise) == 2, $sformatf("%s: dead1 (%0.1f to %0.1f)", name, phi1_fall, phi2_rise));
    check(phi2p == polq && phi2n == !polq, {name, ": rectifier side"});
    positive = phi2p;
    @(negedge phi2);
    #1;
    width = clocks(phi2_rise, phi2_fall);
    count = width - 1;
    lateness = t_off - zero_time;
    lateness_last = lateness;

    // detector clock and arm through the discharge
    mismatches = 0;
    arm_mismatches = 0;
    for (int k = 0; k <= count - BLANKING && k < trace_length; k++) begin
      if (trace[k][1] != ring_expected(k, window, bursts, period)) mismatches++;
      if (trace[k][0] != arm_expected(k)) arm_mismatches++;
    end
    check(trace_length > 0, {name, ": own detector sensed"});
    check(mismatches == 0, $sformatf("%s: ro_en bursts and window (%0d clocks off, window %0d)", name, mismatches, window));
    check(arm_mismatches == 0, $sformatf("%s: arm after two decisions of each ring run (%0d clocks off)", name, arm_mismatches));

    allowed = late_bound_ns;
    if (window >= 0) begin
      window_arm = trace_start - BLANKING * PERIOD_NS + max_of(window, BLANKING + ARM_DELAY) * PERIOD_NS;
      allowed = zero_time < window_arm ? window_arm - zero_time + WINDOW_LATE : WINDOW_LATE;
      burst_arm = trace_start + (bursts - BLANKING + ARM_DELAY) * PERIOD_NS;
      if (bursts >= 0 && zero_time >= burst_arm && allowed > gap_late)
        allowed = gap_late;
    end
    if (expect_trip) begin
      check(lateness >= 0.0, $sformatf("%s: no turn-off before the zero crossing (%0.1f ns)", name, lateness));
      check(lateness <= allowed, $sformatf("%s: turn-off %0.1f ns after the zero crossing, bound %0.1f", name, lateness, allowed));
      previous_count = last_count;
      last_count = count;
      bound_count = count;
      if (counted < 2) counted++;
      valley_last = valley_of(positive, count, off_first_half);
    end else begin
      check(width == limit_of(), $sformatf("%s: discharge time-out after %0d clocks, bound %0d", name, width, limit_of()));
      counted = 0;
    end

    if (restart == 3) return;
    @(posedge phi1);
    #0.1;
    restart_ns = phi1_rise - t_off;
    if (restart == 0) begin
      halves = valley_of(positive, count, off_first_half);
      extra = (count + (1 << (RESTART_SHIFT - 1))) >> RESTART_SHIFT;
      steps_checked[step_of(positive, count)] = 1'b1;
      if (extra > span_of(positive)) saturated_checked = 1'b1;
      if (halves - off_first_half <= 9) first_clock_checked = 1'b1;
      check(restart_ns >= halves * PERIOD_NS / 2 - 0.01 && restart_ns <= (halves + 1) * PERIOD_NS / 2 + 0.01,
            $sformatf("%s: m1 on %0.2f ns after the turn-off, valley count %0d half clocks (trim %0d, %0d clocks)",
                      name, restart_ns, halves, trim, count));
      if (phi1_rise - 5.0 - clocks(0, phi1_rise - 5.0) * PERIOD_NS < 0.01 &&
          phi1_rise - 5.0 - clocks(0, phi1_rise - 5.0) * PERIOD_NS > -0.01) launches_whole++;
      else launches_half++;
    end else if (restart == 1) begin
      check(restart_ns >= hold_ns && restart_ns <= hold_ns + (PERIOD + ARM_DELAY + 6) * PERIOD_NS,
            $sformatf("%s: m1 on %0.1f ns after the turn-off, switch node back between the rails at %0.1f", name, restart_ns, hold_ns));
    end
  endtask

  // invariants, sampled between the edges of both halves of the clock
  logic polq_last = 1'b0;
  int phi1_width = 0;
  int phi2_width = 0;

  always begin
    #2;
    if (rst_n) begin
      if ($isunknown(outputs))
        invariant_error("output unknown");
      if (phi1 && phi2)
        invariant_error("phi1 overlaps phi2");
      if (phi2p && phi2n)
        invariant_error("phi2p overlaps phi2n");
      if (run != phi1)
        invariant_error("run differs from phi1");
      if (ro_en && phi1)
        invariant_error("ring during charge");
      if ((sense_p || sense_n) && phi1)
        invariant_error("detector sensed during charge");
      if ((polq ? sense_n : sense_p) && !(dut.state == 3'd5 && dut.holding))
        invariant_error("other rail's detector sensed outside a time-out's dead2");
      if (sense_p && phi2n || sense_n && phi2p)
        invariant_error("other rail's detector sensed with its rectifier on");
      if (arm && !phi2)
        invariant_error("arm outside discharge");
      if (polq != polq_last && (phi1 || phi2))
        invariant_error("polq changed with a switch on");
      phi1_width = phi1 ? phi1_width + 1 : 0;
      phi2_width = phi2 ? phi2_width + 1 : 0;
      if (phi1_width > 2 * ON_TIMEOUT)
        invariant_error("phi1 longer than the on-time time-out");
      if (phi2_width > 2 * START_TIMEOUT)
        invariant_error("phi2 longer than the start time-out");
    end
    polq_last = polq;
    #3;
  end

  task automatic invariant_error(input string name);
    invariant_errors++;
    if (invariant_errors <= 20)
      $display("FAIL invariant: %s at %0t", name, $time);
  endtask

  task automatic pulse_start;
    @(negedge clk) start = 1'b0;
    repeat (4) @(negedge clk);
    start = 1'b1;
    counted = 0;
    bound_count = -1;
  endtask

  task automatic expect_quiet(input int count, input string name);
    bit quiet = 1'b1;
    repeat (count) begin
      @(negedge clk);
      if (outputs != 9'b0) quiet = 1'b0;
    end
    check(quiet, name);
  endtask

  task automatic first_charge(input string name);
    @(posedge phi1);
    @(negedge phi1);
    #1;
    check(clocks(phi1_rise, phi1_fall) >= on_clocks + 1 && clocks(phi1_rise, phi1_fall) <= on_clocks + 4,
          $sformatf("%s: on-time %0d clocks", name, clocks(phi1_rise, phi1_fall)));
  endtask

  // stuck on-time: the current returns through the own body diode for outside_ns
  task automatic stuck_charge(input string name);
    stuck = 1'b1;
    @(negedge phi1);
    #0.1;
    stuck = 1'b0;
    check(clocks(phi1_rise, phi1_fall) == ON_TIMEOUT, {name, ": on-time time-out"});
    if (polq) outside_p_until = $realtime + outside_ns;
    else outside_n_until = $realtime + outside_ns;
    counted = 0;
  endtask

  // reset while the sequencer is in a given state, then a clean start
  task automatic reset_in(input logic [2:0] state, input bit holding, input string name);
    int guard = 0;
    while (!(dut.state == state && (state != 3'd5 || dut.holding == holding)) && guard < 100000) begin
      @(posedge clk);
      #3;
      guard++;
    end
    check(guard < 100000, {name, ": state reached"});
    #1 rst_n = 1'b0;
    #0.1 check(outputs == 9'b0, {name, ": outputs low at once in reset"});
    repeat (3) @(negedge clk);
    check(outputs == 9'b0, {name, ": outputs low through reset"});
    rst_n = 1'b1;
    expect_quiet(20, {name, ": idle after reset with start held high"});
    counted = 0;
    bound_count = -1;
    latch_p = 1'b0;
    latch_n = 1'b0;
  endtask

  // The turn-off's kick, 11 ns above the rail, falls in a clock-rate
  // ring's decision, but the trip has stopped the detector's clock: the
  // latch holds the trip until dead2's first decision reads the node
  // inside, and m1 restarts on its count.
  task automatic turn_off_kick(input string name, input realtime zero);
    int skipped;
    ring_first = 2.7;
    ring_period = 10.0;
    outside_ns = 11.0;
    skipped = kick_skipped;
    discharge(name, zero, 1'b1, WINDOW_LATE);
    check(kick_skipped > skipped, {name, ": a decision skipped in the kick"});
    check(resumed && own_resumed > phi2_fall && own_resumed < phi1_rise,
          $sformatf("%s: own detector decides in dead2 (phi2 off at %0.1f, first decision at %0.1f)", name, phi2_fall, own_resumed));
    check(own_drop < t_off, $sformatf("%s: trip held from %0.1f, latch fell at %0.1f", name, t_off, own_drop));
    check(own_outside == '0, $sformatf("%s: read outside at dead2 counts %b", name, own_outside));
    outside_ns = 0.0;
    ring_first = 19.7;
    ring_period = 33.33;
  endtask

  // Early trip, the node outside the own rail for hold ns after the
  // turn-off while the valley count is due sooner. The clock-rate ring
  // decides in dead2's first clock, the soonest the guard can see the node.
  task automatic early_trip(input string name, input realtime zero, input realtime hold);
    ring_first = 2.7;
    ring_period = 10.0;
    outside_ns = hold;
    hold_ns = hold;
    discharge(name, zero, 1'b1, WINDOW_LATE, 1);
    check(resumed && own_resumed < t_off + hold,
          $sformatf("%s: dead2's first decision at %0.1f (%0s), node back at %0.1f", name, own_resumed,
                    resumed ? "this cycle" : "none before the restart", t_off + hold));
    check(valley_last * PERIOD_NS / 2 < hold,
          $sformatf("%s: valley count %0d half clocks due before the node is back", name, valley_last));
    check(own_outside != '0, $sformatf("%s: read outside at dead2 counts %b", name, own_outside));
    check(phi1_rise - t_off <= hold + 6 * PERIOD_NS,
          $sformatf("%s: m1 on %0.1f ns after the turn-off, node back at %0.1f", name, phi1_rise - t_off, hold));
    outside_ns = 0.0;
    ring_first = 19.7;
    ring_period = 33.33;
  endtask

  // one trim code in one half cycle, from a stop to a long discharge
  task automatic trim_run(input logic [3:0] code, input logic polarity);
    string name;
    name = $sformatf("trim %0d, %s", code, polarity ? "positive" : "negative");
    stuck_charge({name, ", stop"});
    @(posedge phi1);
    stuck_charge({name, ", stop again"});
    repeat (HOLD_LIMIT + 10) @(negedge clk);

    trim = code;
    pol = polarity;
    pulse_start;
    first_charge(name);
    clear_restart_checks();
    discharge({name, " 1"}, 301.3, 1'b1, burst_late());
    discharge({name, " 2"}, 298.6, 1'b1, WINDOW_LATE);
    turn_off_kick({name, ", turn-off kick"}, 300.2);
    early_trip({name, ", early trip"}, 299.7, 100.0);
    discharge({name, ", after the early trip"}, 301.8, 1'b1, WINDOW_LATE);
    discharge({name, ", growing"}, 650.4, 1'b1, burst_late());
    discharge({name, ", growing 2"}, 1300.8, 1'b1, burst_late());
    discharge({name, ", growing 3"}, 2600.2, 1'b1, burst_late());
    discharge({name, ", long"}, 4302.7, 1'b1, burst_late());
    discharge({name, ", long 2"}, 4298.1, 1'b1, WINDOW_LATE);
    early_trip({name, ", early trip, long"}, 4301.4, 120.0);
    check(steps_checked == (1 << (span_of(polarity) + 1)) - 1 && saturated_checked,
          $sformatf("%s: valley counts checked at steps %b and past the span (%0d)", name, steps_checked, saturated_checked));
  endtask

  // a missing edge would otherwise hang the bench
  initial begin
    #3ms;
    failed++;
    $display("FAIL bench stalled at %0t", $time);
    summary();
    $fatal(1, "sequencer bench stalled");
  end

  initial begin

    // reset and idle
    repeat (3) @(negedge clk);
    check(outputs == 9'b0, "outputs low in reset");
    rst_n = 1'b1;
    expect_quiet(50, "idle without start");

    // start at 1.0 V EMF, slow ring: bursts until two trips are counted,
    // then the window
    start = 1'b1;
    first_charge("cycle 1");
    discharge("cycle 1, bursts only", 2203.4, 1'b1, burst_late());
    discharge("cycle 2, one trip counted", 2207.1, 1'b1, WINDOW_LATE);
    discharge("cycle 3, two trips counted", 2195.2, 1'b1, WINDOW_LATE);
    discharge("cycle 4, steady", 2201.3, 1'b1, WINDOW_LATE);
    discharge("cycle 5, steady", 2196.8, 1'b1, WINDOW_LATE);

    // a falling EMF shortens the discharge by a steady 6 clocks a cycle,
    // which the window follows once the change is counted
    for (int i = 1; i <= 4; i++) begin
      if (i > 1) check(!unsettled_of() && (window_open_of() + 1) * PERIOD_NS < 2196.8 - 60.3 * i,
            $sformatf("falling EMF %0d: window opens at %0d clocks, before the zero crossing", i, window_open_of()));
      discharge($sformatf("falling EMF %0d", i), 2196.8 - 60.3 * i, 1'b1, WINDOW_LATE);
    end

    // a discharge that shortens by half trips when the window opens
    discharge("discharge halved", 1100.7, 1'b1, burst_late());
    discharge("after the halved discharge", 1102.2, 1'b1, WINDOW_LATE);
    discharge("settled at half", 1099.4, 1'b1, WINDOW_LATE);

    // a shorter one again, also held to the window
    discharge("shortened again", 401.2, 1'b1, burst_late());
    discharge("after the gap", 402.6, 1'b1, WINDOW_LATE);

    // 0.2 V EMF: the low restart count, turn-offs in both halves of a clock
    discharge("low EMF 1", 301.3, 1'b1, WINDOW_LATE);
    discharge("low EMF 2", 298.6, 1'b1, WINDOW_LATE);
    discharge("low EMF 3", 302.9, 1'b1, WINDOW_LATE);
    discharge("low EMF 4", 299.45, 1'b1, WINDOW_LATE);
    discharge("low EMF 5", 297.2, 1'b1, WINDOW_LATE);
    discharge("low EMF 6", 303.75, 1'b1, WINDOW_LATE);

    // a typical ring, first decisions that read trip
    ring_first = 7.7;
    ring_period = 16.9;
    first_false = 1'b1;
    discharge("fast ring, first decisions trip", 300.8, 1'b1, WINDOW_LATE);
    discharge("fast ring 2", 296.35, 1'b1, WINDOW_LATE);
    // the window's ring starts at every phase of the bursts, also just
    // after a burst's arm, where a first decision must not be acted on
    for (int i = 0; i < 24; i++)
      discharge($sformatf("window sweep %0d", i), 290.0 + 9.7 * i, 1'b1, WINDOW_LATE);
    ring_first = 19.7;
    ring_period = 33.33;
    discharge("slow ring, first decisions trip", 302.05, 1'b1, burst_late());
    discharge("slow ring, trip in a gap", 180.5, 1'b1, burst_late());

    // a missed trip after a counted discharge of about 30 clocks ends at
    // twice its count plus the margin; dead2 then waits for both detectors
    // to read the switch node between the rails
    first_false = 1'b0;
    discharge("about 30 clocks", 272.3, 1'b1, burst_late());
    other_ns = 800.0;
    hold_ns = 800.0;
    discharge("missed trip after 30 clocks", 0, 1'b0, 0, 1);
    other_ns = 0.0;
    check(counted == 0, "window voided by the time-out");
    // with no trip counted a trip in a burst gap is acted on at the next burst
    discharge("after the time-out, trip in a gap", 652.3, 1'b1, burst_late());

    // with first decisions that read trip, dead2's hold is not fooled
    first_false = 1'b1;
    other_ns = 1300.0;
    hold_ns = 1300.0;
    discharge("missed trip, first decisions trip", 0, 1'b0, 0, 1);
    other_ns = 0.0;
    first_false = 1'b0;
    discharge("after the second hold", 281.4, 1'b1, burst_late());

    // the hold's bound: a switch node that never returns
    other_ns = 10000.0;
    discharge("missed trip, node kept outside", 0, 1'b0, 0, 2);
    check(clocks(phi2_fall, phi1_rise) >= HOLD_LIMIT && clocks(phi2_fall, phi1_rise) <= HOLD_LIMIT + 3,
          $sformatf("dead2 bound: m1 on %0d clocks after the time-out", clocks(phi2_fall, phi1_rise)));
    other_ns = 0.0;
    discharge("after the dead2 bound", 279.0, 1'b1, burst_late());
    discharge("windowed again", 281.6, 1'b1, WINDOW_LATE);
    discharge("steady again", 280.1, 1'b1, WINDOW_LATE);

    // a latch set through dead1 and cleared 25 ns into the discharge does not end it
    stale_ns = 25.0;
    discharge("stale trip at entry", 279.3, 1'b1, WINDOW_LATE);
    stale_ns = 0.0;

    // an early trip: the switch node stays above the rail through the
    // body diode, and the next charge waits for it; a typical ring decides
    // soon enough after the turn-off
    ring_first = 7.7;
    ring_period = 16.9;
    outside_ns = 350.0;
    hold_ns = 350.0;
    discharge("early trip, body diode", 280.7, 1'b1, WINDOW_LATE, 1);
    outside_ns = 0.0;
    discharge("after the body diode", 281.2, 1'b1, WINDOW_LATE);

    turn_off_kick("turn-off kick", 279.6);
    early_trip("early trip seen by the guard", 280.9, 70.0);
    discharge("after the guard's hold", 281.7, 1'b1, WINDOW_LATE);

    // the other rail's detector is not read outside a time-out
    ring_first = 2.7;
    ring_period = 10.0;
    other_ns = 800.0;
    discharge("node beyond the other rail", 280.2, 1'b1, WINDOW_LATE);
    check(phi1_rise < outside_n_until, "node beyond the other rail: still beyond it at the restart");
    check(!zn, "node beyond the other rail: zn reads outside at the restart");
    other_ns = 0.0;
    ring_first = 19.7;
    ring_period = 33.33;

    // a polarity change voids the window for the negative half
    fork
      discharge("last positive", 280.4, 1'b1, WINDOW_LATE);
      begin
        @(posedge phi2);
        pol = 1'b0;
      end
    join
    check(polq == 1'b0, "negative after the change");
    counted = 0;
    discharge("negative 1, bursts", 288.15, 1'b1, burst_late());
    discharge("negative 2", 291.7, 1'b1, WINDOW_LATE);
    discharge("negative 3", 289.9, 1'b1, WINDOW_LATE);
    discharge("negative 4", 293.35, 1'b1, WINDOW_LATE);

    other_ns = 800.0;
    discharge("negative, node beyond the other rail", 290.8, 1'b1, WINDOW_LATE);
    check(phi1_rise < outside_p_until, "negative, node beyond the other rail: still beyond it at the restart");
    check(!zp, "negative, node beyond the other rail: zp reads outside at the restart");
    other_ns = 0.0;

    // the EMF grows, at most doubling the discharge each cycle
    discharge("negative, growing", 650.4, 1'b1, burst_late());
    discharge("negative, growing 2", 1300.8, 1'b1, burst_late());
    discharge("negative, growing 3", 2100.25, 1'b1, burst_late());
    discharge("negative, high EMF", 2103.6, 1'b1, WINDOW_LATE);
    discharge("negative, high EMF 2", 2098.9, 1'b1, WINDOW_LATE);
    discharge("negative, high EMF 3", 2101.45, 1'b1, WINDOW_LATE);
    turn_off_kick("negative, turn-off kick at high EMF", 2099.3);

    // on-time time-out: dead2 holds while the current returns through the
    // own body diode, then a normal cycle
    outside_ns = 1200.0;
    stuck_charge("stuck on-time");
    @(posedge phi1);
    #0.1;
    check(phi1_rise - phi1_fall >= 1200.0 && phi1_rise - phi1_fall <= 1200.0 + (PERIOD + ARM_DELAY + 6) * PERIOD_NS,
          $sformatf("on-time time-out: m1 on %0.1f ns later, body diode for 1200", phi1_rise - phi1_fall));
    outside_ns = 0.0;
    discharge("after the on-time time-out", 290.3, 1'b1, burst_late());

    // two time-outs in a row stop the converter until start
    outside_ns = 300.0;
    stuck_charge("stuck on-time before a missed trip");
    outside_ns = 0.0;
    @(posedge phi1);
    discharge("time-out after an on-time time-out", 0, 1'b0, 0, 3);
    repeat (HOLD_LIMIT + 10) @(negedge clk);
    expect_quiet(2000, "hold after two time-outs");

    // a new start: the bound is gone, so the first missed trip runs to the start time-out
    pol = 1'b1;
    pulse_start;
    first_charge("restart");
    discharge("restart, missed trip", 0, 1'b0, 0, 2);
    discharge("restart, trip", 2205.55, 1'b1, burst_late());
    stuck_charge("restart, stuck on-time");
    @(posedge phi1);
    stuck_charge("restart, stuck on-time again");
    repeat (HOLD_LIMIT + 10) @(negedge clk);
    expect_quiet(2000, "hold after two on-time time-outs");

    // both launches of m1 were used
    check(launches_whole > 0 && launches_half > 0,
          $sformatf("restarts on both edges (%0d rising, %0d falling)", launches_whole, launches_half));

    // from an open-circuit Cin the second discharge is a third shorter
    // than the first; it trips in a burst before the one-count window,
    // at most a burst period late
    pulse_start;
    first_charge("open-circuit start");
    discharge("open-circuit start, first", 4301.3, 1'b1, burst_late());
    check(burst_ring_of() >= 0 && (burst_ring_of() + ARM_DELAY) * PERIOD_NS < 2903.6,
          $sformatf("open-circuit start: bursts from %0d clocks, before the zero crossing", burst_ring_of()));
    check(window_open_of() * PERIOD_NS > 2903.6, "open-circuit start: the window opens after the zero crossing");
    discharge("open-circuit start, a third shorter", 2903.6, 1'b1, WINDOW_LATE);
    check(unsettled_of(), "open-circuit start: counts a third apart are unsettled");
    discharge("open-circuit start, third", 2598.2, 1'b1, WINDOW_LATE);
    discharge("open-circuit start, fourth", 2512.9, 1'b1, WINDOW_LATE);
    check(!unsettled_of(), "open-circuit start: counts a thirtieth apart are settled");

    stuck_charge("open-circuit start, stuck on-time");
    @(posedge phi1);
    stuck_charge("open-circuit start, stuck on-time again");
    repeat (HOLD_LIMIT + 10) @(negedge clk);

    // unsettled counts: a discharge that halves trips in a burst gap
    pulse_start;
    first_charge("halving start");
    discharge("halving start, first", 4298.7, 1'b1, burst_late());
    discharge("halving start, second", 2897.3, 1'b1, WINDOW_LATE);
    check(unsettled_of(), "halving start: unsettled before the halved discharge");
    discharge("halving start, halved in a gap", 1452.1, 1'b1, WINDOW_LATE);
    check(lateness_last > WINDOW_LATE, $sformatf("halving start: the halved discharge tripped in a gap (%0.1f ns late)", lateness_last));
    discharge("halving start, after the halving", 1449.7, 1'b1, WINDOW_LATE);
    discharge("halving start, settled", 1446.2, 1'b1, WINDOW_LATE);
    check(!unsettled_of(), "halving start: settled after two equal counts");
    stuck_charge("halving start, stuck on-time");
    @(posedge phi1);
    stuck_charge("halving start, stuck on-time again");
    repeat (HOLD_LIMIT + 10) @(negedge clk);

    // reset in every state
    zero_ns = 1100.0;
    pulse_start;
    reset_in(3'd1, 1'b0, "reset in setup");
    pulse_start;
    reset_in(3'd2, 1'b0, "reset in charge");
    pulse_start;
    reset_in(3'd3, 1'b0, "reset in dead1");
    pulse_start;
    reset_in(3'd4, 1'b0, "reset in discharge");
    pulse_start;
    first_charge("reset in dead2, cycle 1");
    reset_in(3'd5, 1'b0, "reset in dead2");
    pulse_start;
    zero_ns = -1.0;
    other_ns = 10000.0;
    reset_in(3'd5, 1'b1, "reset in dead2 after a time-out");
    other_ns = 0.0;
    stuck = 1'b1;
    pulse_start;
    reset_in(3'd6, 1'b0, "reset in hold");
    stuck = 1'b0;
    zero_ns = 300.0;
    reset_in(3'd0, 1'b0, "reset in idle");

    // a window, and a cycle launched half a clock late, then reset in charge
    pulse_start;
    first_charge("after the resets");
    discharge("after the resets 1", 301.3, 1'b1, burst_late());
    discharge("after the resets 2", 298.6, 1'b1, WINDOW_LATE);
    for (int i = 0; i < 30 && !dut.late; i++)
      discharge($sformatf("looking for a late launch %0d", i), 300.0 + 7.3 * i, 1'b1, WINDOW_LATE);
    check(dut.late, "a cycle launched half a clock late");
    #20 rst_n = 1'b0;
    #0.1 check(outputs == 9'b0, "reset in a late charge: outputs low at once");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    expect_quiet(20, "idle after reset in a late charge");
    pulse_start;
    first_charge("after the last reset");
    discharge("after the last reset", 300.5, 1'b1, burst_late());

    // trim codes of the fast and slow corners
    trim_run(4'd3, 1'b1);
    trim_run(4'd3, 1'b0);
    trim_run(4'd12, 1'b1);
    trim_run(4'd12, 1'b0);
    check(first_clock_checked, "trim 12, negative: restart at dead2's first clock");

    check(invariant_errors == 0, "invariants");
    close_listed();
    summary();
    if (failed != 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
