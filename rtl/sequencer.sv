`timescale 1ns/1ps

module sequencer #(
  parameter int DEAD1 = 2,
  parameter int BLANKING = 3,
  parameter int ON_TIMEOUT = 600,
  // discharge time-out until a trip is counted: the first discharge from an
  // open-circuit Cin lasts 4 to 5 us
  parameter int START_TIMEOUT = 600,
  // later discharges end by twice the last counted one plus this margin,
  // which covers the growth of a short discharge near a zero crossing of
  // the EMF; a missed trip at 0.2 V EMF then overruns by about 0.5 us, not 3
  parameter int TIMEOUT_MARGIN = 16,
  // bound of dead2 while the switch node is outside the rails: 3 us, at
  // least the 2.5 us that the current of an on-time time-out needs to return
  parameter int HOLD_LIMIT = 300,
  // clocks of continuous detector window before the expected trip: about
  // four times the count's cycle-to-cycle jitter in steady operation
  parameter int WINDOW_MARGIN = 8,
  // counts that differ by more than last_count >> SETTLE_SHIFT, or a single
  // count, are not yet trusted: the window then opens a quarter of the
  // count early and bursts run from half the count up to it
  parameter int SETTLE_SHIFT = 3,
  // ring clocks of a burst: two decisions at the slow corner (first edge
  // within 20 ns of ro_en, then 30 MHz, so the second by 53 ns)
  parameter int BURST = 6,
  // burst period, 200 ns: a trip in a gap is acted on at most a period
  // late, 90 mA at 1.0 V EMF (0.45 mA/ns) and 142 mA at 0.2 V, fast
  // (0.71 mA/ns), inside the +-150 mA turn-off limit
  parameter int PERIOD = 20,
  // burst period of the first discharge after a start edge, 400 ns: up to
  // 180 mA late at 1.0 V EMF. No turn-off limit applies to that discharge,
  // and it lasts 4 to 5 us from an open-circuit Cin, which a 200 ns period
  // would clock for twice as long.
  parameter int START_PERIOD = 40,
  // arm follows the ring's start by the same two slow decisions, so the
  // first decision after the clock starts is never acted on
  parameter int ARM_DELAY = 6,
  // arm outlasts a burst by two clocks, for a decision on the stopping ring
  parameter int ARM_HOLD = 2,
  // half clocks from the end of the half clock in which the turn-off was
  // sampled to phi1, so that m1 conducts at the switch node's valley. At
  // +0.2 V EMF the valley came 80 to 86 ns after the rectifier's current
  // zero wherever m1 restarted after it (slow with 1.3 V rails, fast with
  // 1.3 and 1.6 V). In positive half cycles m1's gate follows the node
  // below gnd through its clamp, so m1 conducts only 13 to 22 ns after
  // phi1; in negative ones about 10 ns after. The count
  // is RESTART_BASE in positive and RESTART_BASE_NEGATIVE in negative half
  // cycles, plus the trim code's process offset (restart_trim), plus
  // (positive) or less (negative) a half clock for every 2^RESTART_SHIFT
  // clocks of the discharge just ended, at most RESTART_SPAN or
  // RESTART_SPAN_NEGATIVE (design notes, "M1 restarted early on slow
  // silicon with 1.6 V rails").
  parameter int RESTART_BASE = 13,
  parameter int RESTART_BASE_NEGATIVE = 10,
  parameter int RESTART_SHIFT = 7,
  parameter int RESTART_SPAN = 2,
  parameter int RESTART_SPAN_NEGATIVE = 1,
  // dead2 runs the ring continuously for this long after a trip, the
  // longest restart count plus a guard decision
  parameter int DEAD2_CONTINUOUS = 8,
  // With no count to predict the trip, the ring runs continuously through
  // the first 40 clocks of a discharge, which hold the whole discharge at
  // 0.2 V EMF (about 30 clocks). A trip caught late by a burst there turns
  // off at up to +71 mA, and the node's ring after it puts the next
  // restart off the valley (+27 mA at tt, -0.2 V EMF).
  parameter int START_CONTINUOUS = 40
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic pol,
  input  logic zp,
  input  logic zn,
  input  logic done,
  input  logic [3:0] trim,
  output logic phi1,
  output logic phi2p,
  output logic phi2n,
  output logic arm,
  output logic run,
  output logic ro_en,
  output logic polq,
  output logic sense_p,
  output logic sense_n
);

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] SETUP = 3'd1;
  localparam logic [2:0] CHARGE = 3'd2;
  localparam logic [2:0] DEAD_ONE = 3'd3;
  localparam logic [2:0] DISCHARGE = 3'd4;
  localparam logic [2:0] DEAD_TWO = 3'd5;
  localparam logic [2:0] HOLD = 3'd6;

  localparam int LONGEST = ON_TIMEOUT > START_TIMEOUT ? ON_TIMEOUT : START_TIMEOUT;
  localparam int COUNT_BITS = $clog2((LONGEST > HOLD_LIMIT ? LONGEST : HOLD_LIMIT) + 1);
  localparam int AGE_BITS = $clog2(ARM_DELAY + 1);
  localparam int PHASE_BITS = $clog2((PERIOD > START_PERIOD ? PERIOD : START_PERIOD) + 1);

  logic [1:0] start_sync, pol_sync, zp_sync, zn_sync, done_sync;
  logic [1:0] zp_half, zn_half, zp_qualified, zn_qualified;
  logic zp_fall, zn_fall;
  logic start_last;

  logic [2:0] state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [COUNT_BITS-1:0] last_count, last_count_next, previous_count, previous_count_next;
  logic [COUNT_BITS-1:0] bound_count, bound_count_next;
  logic [COUNT_BITS-1:0] restart_count, restart_count_next;
  logic [1:0] counted, counted_next;
  logic bounded, bounded_next;
  logic fresh, fresh_next;
  logic timed_out, timed_out_next;
  logic holding, holding_next;
  logic stop, stop_next;
  logic restart_late, restart_late_next;
  logic p_inside, p_inside_next, n_inside, n_inside_next;
  logic [PHASE_BITS-1:0] phase, phase_next;
  logic [AGE_BITS-1:0] age, age_next, pair_age, pair_age_next;
  logic [1:0] tail, tail_next, pair_tail, pair_tail_next;
  logic settled, settled_next, pair_settled, pair_settled_next;
  logic late, late_next;
  logic polq_next;

  logic zp_seen, zn_seen, zp_valid, zn_valid, restart_odd;
  logic start_edge, done_seen, pol_seen, timeout, trip, trip_early, ring_next, burst_next;
  logic p_qualify, n_qualify;
  logic [COUNT_BITS:0] discharge_limit, doubled;
  logic [COUNT_BITS-1:0] change, guard, window_open, window_ring, burst_open, burst_ring;
  logic unsettled;
  logic [PHASE_BITS-1:0] period_end;
  logic [COUNT_BITS+1:0] restart_halves, restart_extra, restart_span, restart_step;
  logic [COUNT_BITS+2:0] restart_sum;
  logic own_inside, other_inside;

  // registered outputs: the switches, which a restart may launch half a
  // clock late, and the controls
  logic [3:0] switches, switches_next, switches_half;
  logic [4:0] controls, controls_next;

  // input synchronisers
  // start resets high, so a start held high through reset does not count as an edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_sync <= 2'b11;
      start_last <= 1'b1;
      pol_sync <= 2'b00;
      zp_sync <= 2'b00;
      zn_sync <= 2'b00;
      done_sync <= 2'b00;
      zp_half <= 2'b00;
      zn_half <= 2'b00;
      zp_qualified <= 2'b00;
      zn_qualified <= 2'b00;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
      pol_sync <= {pol_sync[0], pol};
      zp_sync <= {zp_sync[0], zp};
      zn_sync <= {zn_sync[0], zn};
      done_sync <= {done_sync[0], done};
      zp_half <= {zp_half[0], zp_fall};
      zn_half <= {zn_half[0], zn_fall};
      zp_qualified <= {zp_qualified[0], p_qualify};
      zn_qualified <= {zn_qualified[0], n_qualify};
    end
  end

  // The falling-edge samples place a trip in the first or second half of
  // its clock, so m1's turn-on can follow it in half clocks. They are
  // retimed to the rising edge before any logic reads them.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zp_fall <= 1'b0;
      zn_fall <= 1'b0;
    end else begin
      zp_fall <= zp;
      zn_fall <= zn;
    end
  end

  // A detector sample counts only if a decision that follows another was
  // held while it was taken: the falling-edge sample before a rising edge
  // and the rising-edge sample share the qualifier of that clock.
  assign p_qualify = sense_p && (state == DEAD_TWO && (holding || !polq) ? pair_settled : settled);
  assign n_qualify = sense_n && (state == DEAD_TWO && (holding || polq) ? pair_settled : settled);

  assign zp_seen = zp_sync[1];
  assign zn_seen = zn_sync[1];
  assign zp_valid = zp_qualified[1];
  assign zn_valid = zn_qualified[1];
  assign start_edge = start_sync[1] & ~start_last;
  assign done_seen = done_sync[1];
  assign pol_seen = pol_sync[1];
  assign trip = polq ? zp_seen && zp_valid : zn_seen && zn_valid;
  assign trip_early = polq ? zp_half[1] : zn_half[1];

  // discharge time-out
  assign doubled = {bound_count, 1'b0} + (COUNT_BITS+1)'(TIMEOUT_MARGIN);
  assign discharge_limit = bounded && doubled < (COUNT_BITS+1)'(START_TIMEOUT) ? doubled : (COUNT_BITS+1)'(START_TIMEOUT);

  // detector window
  // Once two counts agree within an eighth, arm is to act from the last
  // discharge's trip less the change between the last two discharges and
  // the margin. Under a 700 Hz EMF the change itself moves by well under a
  // clock a cycle, so the margin covers it; twice the change kept the ring
  // on for about 60 clocks of the fourth cycle from an open-circuit Cin.
  // Until the counts agree the window opens a quarter of the count early,
  // and bursts from half the count catch a discharge that shortens by
  // more: from an open-circuit Cin the second discharge is a third shorter
  // than the first (430 against 290 clocks at tt, 1.0 V EMF), and a window
  // kept open from half the count clocked about 80 clocks of it.
  // The ring starts ARM_DELAY clocks ahead of either. Until a trip is
  // counted (at start, after a time-out or a polarity change) there is no
  // window.
  assign change = last_count > previous_count ? last_count - previous_count : previous_count - last_count;
  assign unsettled = counted == 2'd1 || change > (last_count >> SETTLE_SHIFT);
  assign guard = unsettled ? (last_count >> 2) + COUNT_BITS'(WINDOW_MARGIN) :
                             change + COUNT_BITS'(WINDOW_MARGIN);
  assign window_open = last_count > guard ? last_count - guard : '0;
  assign window_ring = window_open > COUNT_BITS'(ARM_DELAY) ? window_open - COUNT_BITS'(ARM_DELAY) : '0;
  assign burst_open = (last_count >> 1) > COUNT_BITS'(WINDOW_MARGIN) ? (last_count >> 1) - COUNT_BITS'(WINDOW_MARGIN) : '0;
  assign burst_ring = burst_open > COUNT_BITS'(ARM_DELAY + BLANKING) ? burst_open - COUNT_BITS'(ARM_DELAY) : COUNT_BITS'(BLANKING);
  assign period_end = bounded ? PHASE_BITS'(PERIOD - 1) : PHASE_BITS'(START_PERIOD - 1);

  // restart after a trip
  // The trim code, chosen at 27 C and 1.2 V for each process corner and then
  // frozen, is 3 at fast, 8 at typical and 12 at slow. The offsets below are
  // +2, 0 and -1 half clocks in positive half cycles and +1, 0 and 0 in
  // negative ones at those codes, set between the restarts with 1.3 and
  // 1.6 V rails, linear between the codes and beyond, rounded.
  function automatic logic signed [4:0] restart_trim(input logic positive, input logic [3:0] code);
    logic signed [4:0] p, n;
    case (code)
      4'd0: begin p = 3; n = 2; end
      4'd1: begin p = 3; n = 1; end
      4'd2: begin p = 2; n = 1; end
      4'd3: begin p = 2; n = 1; end
      4'd4: begin p = 2; n = 1; end
      4'd5: begin p = 1; n = 1; end
      4'd6: begin p = 1; n = 0; end
      4'd7: begin p = 0; n = 0; end
      4'd8: begin p = 0; n = 0; end
      4'd9: begin p = 0; n = 0; end
      4'd10: begin p = 0; n = 0; end
      4'd11: begin p = -1; n = 0; end
      4'd12: begin p = -1; n = 0; end
      4'd13: begin p = -1; n = 0; end
      4'd14: begin p = -1; n = 0; end
      default: begin p = -2; n = 0; end
    endcase
    return positive ? p : n;
  endfunction

  // m1 turns on restart_halves half clocks after the rising edge that
  // first sampled the trip: the rising edge after dead2's count, half a
  // clock later when the count is odd
  assign restart_extra = ((COUNT_BITS+2)'(count) + (COUNT_BITS+2)'(1 << (RESTART_SHIFT - 1))) >> RESTART_SHIFT;
  assign restart_span = polq ? (COUNT_BITS+2)'(RESTART_SPAN) : (COUNT_BITS+2)'(RESTART_SPAN_NEGATIVE);
  assign restart_step = restart_extra > restart_span ? restart_span : restart_extra;
  assign restart_sum = (polq ? (COUNT_BITS+3)'(RESTART_BASE) + (COUNT_BITS+3)'(restart_step) :
                               (COUNT_BITS+3)'(RESTART_BASE_NEGATIVE) - (COUNT_BITS+3)'(restart_step)) +
                       (COUNT_BITS+3)'(restart_trim(polq, trim)) - (COUNT_BITS+3)'(trip_early);
  assign restart_halves = restart_sum[COUNT_BITS+2] ? '0 : restart_sum[COUNT_BITS+1:0];
  assign restart_odd = restart_halves[0];

  // the detectors' readings in dead2, the latest valid decision that the
  // guard reads or the one held before it
  assign own_inside = polq ? (zp_valid ? zp_seen : p_inside) : (zn_valid ? zn_seen : n_inside);
  assign other_inside = polq ? (zn_valid ? zn_seen : n_inside) : (zp_valid ? zp_seen : p_inside);

  // next state
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    last_count_next = last_count;
    previous_count_next = previous_count;
    bound_count_next = bound_count;
    restart_count_next = restart_count;
    restart_late_next = restart_late;
    counted_next = counted;
    bounded_next = bounded;
    fresh_next = fresh;
    timed_out_next = timed_out;
    holding_next = holding;
    stop_next = stop;
    late_next = late;
    p_inside_next = p_inside;
    n_inside_next = n_inside;
    timeout = 1'b0;

    case (state)
      IDLE, HOLD: begin
        count_next = '0;
        if (start_edge) begin
          state_next = SETUP;
          timed_out_next = 1'b0;
          stop_next = 1'b0;
          counted_next = '0;
          bounded_next = 1'b0;
          late_next = 1'b0;
        end
      end

      // first clock of charge: polq settles while every switch is still off
      SETUP: begin
        state_next = CHARGE;
        count_next = '0;
      end

      CHARGE: begin
        if (done_seen) begin
          state_next = DEAD_ONE;
          count_next = '0;
        end else if (count == COUNT_BITS'(ON_TIMEOUT - 1)) begin
          timeout = 1'b1;
        end
      end

      DEAD_ONE: begin
        if (count == COUNT_BITS'(DEAD1 - 1)) begin
          state_next = DISCHARGE;
          count_next = '0;
          fresh_next = 1'b0;
        end
      end

      // a trip counts only once the synchroniser has shown no trip sampled
      // inside this discharge, so a stale latch from before cannot end it
      DISCHARGE: begin
        if (!(polq ? zp_seen : zn_seen) && count >= COUNT_BITS'(2))
          fresh_next = 1'b1;
        if (fresh && trip) begin
          state_next = DEAD_TWO;
          count_next = '0;
          timed_out_next = 1'b0;
          holding_next = 1'b0;
          previous_count_next = last_count;
          last_count_next = count;
          bound_count_next = count;
          bounded_next = 1'b1;
          if (counted != 2'd2)
            counted_next = counted + 1'b1;
          restart_count_next = restart_halves < 9 ? '0 : COUNT_BITS'((restart_halves >> 1) - 4);
          restart_late_next = restart_halves >= 9 && restart_odd;
          // the own detector has just read the trip; the other one is
          // trusted only once it has decided twice
          p_inside_next = 1'b1;
          n_inside_next = 1'b1;
        end else if (count == COUNT_BITS'(discharge_limit - 1'b1)) begin
          timeout = 1'b1;
        end
      end

      // The restart count is the trigger and the own detector only a guard:
      // the next charge waits while it reads the switch node outside its
      // rail, as after an early trip. Its clock stops at the trip until
      // dead2 (lubeboost.sp), so no decision samples the turn-off's kick
      // above the rail. The other detector is not read: the valley lies
      // just beyond its rail at low EMF, and beyond it is where m1 is due.
      // After a time-out dead2 waits for both to read the node between the
      // rails.
      DEAD_TWO: begin
        if (zp_valid)
          p_inside_next = zp_seen;
        if (zn_valid)
          n_inside_next = zn_seen;
        if ((holding ? own_inside && other_inside : count >= restart_count && own_inside) ||
            count == COUNT_BITS'(HOLD_LIMIT - 1)) begin
          count_next = '0;
          if (stop) begin
            state_next = HOLD;
          end else begin
            state_next = SETUP;
            late_next = !holding && count == restart_count && restart_late;
          end
        end
      end

      default: begin
        state_next = IDLE;
        count_next = '0;
      end
    endcase

    // every switch off; a second time-out in a row stops the converter after dead2
    if (timeout) begin
      state_next = DEAD_TWO;
      count_next = '0;
      timed_out_next = 1'b1;
      holding_next = 1'b1;
      stop_next = timed_out;
      counted_next = '0;
      p_inside_next = 1'b0;
      n_inside_next = 1'b0;
    end

    // a polarity change, latched on entering setup, voids the window
    if (state_next == SETUP && pol_seen != polq)
      counted_next = '0;

    if (state_next != SETUP && state_next != CHARGE && state_next != DEAD_ONE &&
        state_next != DISCHARGE && state_next != DEAD_TWO)
      late_next = 1'b0;
  end

  // polq clears in hold only after dead2, so it never moves while a switch turns off
  always_comb begin
    if (state_next == SETUP)
      polq_next = pol_seen;
    else if (state_next == HOLD)
      polq_next = 1'b0;
    else
      polq_next = polq;
  end

  // detector clock
  // Bursts of BURST clocks every PERIOD clocks (START_PERIOD before the
  // first counted trip after a start edge) from the end of blanking while
  // no trip is counted, from half the count while the counts are unsettled,
  // and in dead2 after a time-out or after its continuous part; the window,
  // the start of dead2 after a trip and the bursts make ro_en. Once the
  // counts agree the ring runs only in the window: every start of the ring
  // is a risk of a stopped transient, and bursts before the window of a
  // steady 1.0 V discharge took 21 starts and about 1.3 us of ring a cycle
  // (design notes, "Detector bursts").
  always_comb begin
    burst_next = 1'b0;
    ring_next = 1'b0;
    phase_next = phase >= period_end ? '0 : phase + 1'b1;
    if (state_next == DISCHARGE) begin
      if (counted_next == 2'd0 ? count_next == COUNT_BITS'(BLANKING) : count_next == burst_ring)
        phase_next = '0;
      burst_next = phase_next < PHASE_BITS'(BURST) &&
                   (counted_next == 2'd0 ? count_next >= COUNT_BITS'(BLANKING) : unsettled && count_next >= burst_ring);
      ring_next = count_next >= COUNT_BITS'(BLANKING) &&
                  (counted_next != 2'd0 ? count_next >= window_ring : count_next < COUNT_BITS'(START_CONTINUOUS));
    end else if (state_next == DEAD_TWO) begin
      if (count_next == (holding_next ? COUNT_BITS'(1) : COUNT_BITS'(DEAD2_CONTINUOUS)))
        phase_next = '0;
      burst_next = phase_next < PHASE_BITS'(BURST) && !(holding_next && count_next == '0);
      ring_next = !holding_next && count_next < COUNT_BITS'(DEAD2_CONTINUOUS);
    end
  end

  // Age counts the clocks of ro_en since the ring started. A burst's
  // decisions settle after ARM_DELAY clocks and stay settled ARM_HOLD clocks
  // past its end, unless the ring starts again. The pair's age runs only
  // while both detectors are sensed in dead2.
  always_comb begin
    age_next = !(ring_next || burst_next) ? '0 : age == AGE_BITS'(ARM_DELAY) ? age : age + 1'b1;
    settled_next = age == AGE_BITS'(ARM_DELAY) || tail != 2'd0 && !(ring_next || burst_next);
    tail_next = age == AGE_BITS'(ARM_DELAY) ? 2'(ARM_HOLD - 1) : tail != 2'd0 ? tail - 1'b1 : 2'd0;
    if (ring_next || burst_next)
      tail_next = '0;
    if (state_next == DEAD_TWO && state == DEAD_TWO) begin
      pair_age_next = !(ring_next || burst_next) ? '0 : pair_age == AGE_BITS'(ARM_DELAY) ? pair_age : pair_age + 1'b1;
      pair_settled_next = pair_age == AGE_BITS'(ARM_DELAY) || pair_tail != 2'd0 && !(ring_next || burst_next);
      pair_tail_next = pair_age == AGE_BITS'(ARM_DELAY) ? 2'(ARM_HOLD - 1) : pair_tail != 2'd0 ? pair_tail - 1'b1 : 2'd0;
      if (ring_next || burst_next)
        pair_tail_next = '0;
    end else begin
      pair_age_next = state_next == DEAD_TWO && (ring_next || burst_next) ? AGE_BITS'(1) : '0;
      pair_settled_next = 1'b0;
      pair_tail_next = '0;
    end
  end

  // outputs after the next edge
  // detectors decide after blanking, the rectifier's own one in
  // discharge and in dead2, and both in dead2 after a time-out; otherwise
  // they are held clear. After a time-out a switch launched half a clock
  // late is still on at dead2's first edge, so sensing starts a clock later.
  always_comb begin
    switches_next[3] = state_next == CHARGE;
    switches_next[2] = state_next == CHARGE;
    switches_next[1] = state_next == DISCHARGE && polq_next;
    switches_next[0] = state_next == DISCHARGE && !polq_next;
    controls_next[4] = settled_next && state_next == DISCHARGE;
    controls_next[3] = ring_next || burst_next;
    controls_next[2] = polq_next;
    controls_next[1] = state_next == DISCHARGE && polq_next && count_next >= COUNT_BITS'(BLANKING) ||
                       state_next == DEAD_TWO && (holding_next ? count_next != '0 : polq_next);
    controls_next[0] = state_next == DISCHARGE && !polq_next && count_next >= COUNT_BITS'(BLANKING) ||
                       state_next == DEAD_TWO && (holding_next ? count_next != '0 : !polq_next);
  end

  // state and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      last_count <= '0;
      previous_count <= '0;
      bound_count <= '0;
      restart_count <= '0;
      restart_late <= 1'b0;
      counted <= '0;
      bounded <= 1'b0;
      fresh <= 1'b0;
      timed_out <= 1'b0;
      holding <= 1'b0;
      stop <= 1'b0;
      late <= 1'b0;
      p_inside <= 1'b0;
      n_inside <= 1'b0;
      phase <= '0;
      age <= '0;
      pair_age <= '0;
      tail <= '0;
      pair_tail <= '0;
      settled <= 1'b0;
      pair_settled <= 1'b0;
      switches <= '0;
      controls <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
      last_count <= last_count_next;
      previous_count <= previous_count_next;
      bound_count <= bound_count_next;
      restart_count <= restart_count_next;
      restart_late <= restart_late_next;
      counted <= counted_next;
      bounded <= bounded_next;
      fresh <= fresh_next;
      timed_out <= timed_out_next;
      holding <= holding_next;
      stop <= stop_next;
      late <= late_next;
      p_inside <= p_inside_next;
      n_inside <= n_inside_next;
      phase <= phase_next;
      age <= age_next;
      pair_age <= pair_age_next;
      tail <= tail_next;
      pair_tail <= pair_tail_next;
      settled <= settled_next;
      pair_settled <= pair_settled_next;
      switches <= switches_next;
      controls <= controls_next;
    end
  end

  // The switches' falling-edge copies. late only changes on entering setup,
  // when every switch is off in both copies, so the selection never glitches.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      switches_half <= '0;
    else
      switches_half <= switches;
  end

  // In a cycle launched half a clock late the rectifier enables still fall
  // on the rising edge, so the own detector's clock restarts on time and
  // the guard's first decision in dead2 comes as in any other cycle.
  assign {phi1, run} = late ? switches_half[3:2] : switches[3:2];
  assign {phi2p, phi2n} = late ? switches_half[1:0] & switches[1:0] : switches[1:0];
  assign {arm, ro_en, polq, sense_p, sense_n} = controls;

endmodule
