`timescale 1ns/1ps

module sequencer #(
  parameter int DEAD1 = 2,
  parameter int DEAD2 = 4,
  parameter int DEAD2_LIMIT = 100,
  parameter int BLANKING = 3,
  parameter int ON_TIMEOUT = 600,
  parameter int START_TIMEOUT = 600,
  parameter int DISCHARGE_TIMEOUT = 300,
  parameter int START_CYCLES = 4,
  // clocks of detector window before the expected trip: about four times
  // the count's cycle-to-cycle jitter in steady operation
  parameter int WINDOW_MARGIN = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic pol,
  input  logic zp,
  input  logic zn,
  input  logic done,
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
  localparam int COUNT_BITS = $clog2(LONGEST + 1);
  localparam int CYCLE_BITS = $clog2(START_CYCLES + 2);

  logic [1:0] start_sync, pol_sync, zp_sync, zn_sync, done_sync;
  logic start_last;
  logic [2:0] state, state_next;
  logic [COUNT_BITS-1:0] count, count_next;
  logic [CYCLE_BITS-1:0] cycles, cycles_next;
  logic timed_out, timed_out_next;
  logic stop, stop_next;
  logic polq_next, start_edge, trip, between, done_seen, pol_seen, timeout;
  logic [COUNT_BITS-1:0] discharge_limit;
  logic [COUNT_BITS-1:0] last_count, last_count_next, previous_count, previous_count_next;
  logic [COUNT_BITS-1:0] change, guard, guard_first, window_open;
  logic [1:0] counted, counted_next;
  logic fresh, fresh_next;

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
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
      pol_sync <= {pol_sync[0], pol};
      zp_sync <= {zp_sync[0], zp};
      zn_sync <= {zn_sync[0], zn};
      done_sync <= {done_sync[0], done};
    end
  end

  assign start_edge = start_sync[1] & ~start_last;
  assign trip = polq ? zp_sync[1] : zn_sync[1];
  // both detectors read their trip side while the switch node lies between the rails
  assign between = zp_sync[1] & zn_sync[1];
  assign done_seen = done_sync[1];
  assign pol_seen = pol_sync[1];
  assign discharge_limit = (cycles <= CYCLE_BITS'(START_CYCLES)) ? COUNT_BITS'(START_TIMEOUT) : COUNT_BITS'(DISCHARGE_TIMEOUT);

  // detector clock window
  // It opens before the last discharge's trip by the margin plus twice the
  // change between the last two discharges, so a discharge that shortens
  // from cycle to cycle (start-up, a slope of the EMF) still falls inside.
  // With one trip counted there is no change yet: the window then opens at
  // half the last discharge less the margin, so a discharge may shorten by
  // half before its trip falls outside. Until the first trip is counted
  // (at start, after a time-out or a polarity change) the ring runs
  // throughout. The half window saves about half a clocked discharge in
  // every run that starts at steady state, the costliest part of its
  // simulation (records, "Cost with the step pacer").
  assign change = last_count > previous_count ? last_count - previous_count : previous_count - last_count;
  assign guard = (change << 1) + COUNT_BITS'(WINDOW_MARGIN);
  assign guard_first = (last_count >> 1) + COUNT_BITS'(WINDOW_MARGIN);
  assign window_open = (counted == 2'd2 && last_count > guard) ? last_count - guard :
                       (counted == 2'd1 && last_count > guard_first) ? last_count - guard_first : '0;

  // next state
  always_comb begin
    state_next = state;
    count_next = count + 1'b1;
    cycles_next = cycles;
    timed_out_next = timed_out;
    stop_next = stop;
    last_count_next = last_count;
    previous_count_next = previous_count;
    counted_next = counted;
    fresh_next = fresh;
    timeout = 1'b0;

    case (state)
      IDLE, HOLD: begin
        count_next = '0;
        if (start_edge) begin
          state_next = SETUP;
          cycles_next = CYCLE_BITS'(1);
          timed_out_next = 1'b0;
          stop_next = 1'b0;
          counted_next = '0;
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
        if (!trip && count >= COUNT_BITS'(2))
          fresh_next = 1'b1;
        if (arm && fresh && trip) begin
          state_next = DEAD_TWO;
          count_next = '0;
          timed_out_next = 1'b0;
          previous_count_next = last_count;
          last_count_next = count;
          if (counted != 2'd2)
            counted_next = counted + 1'b1;
        end else if (count == discharge_limit - 1'b1) begin
          timeout = 1'b1;
        end
      end

      // The next charge waits until both detectors put the switch node
      // between the rails, so no on-time is spent with m1 held off by its
      // clamp after an early trip or a time-out. DEAD2 is long enough that
      // the samples come from decisions after the rectifier opened.
      DEAD_TWO: begin
        if ((count >= COUNT_BITS'(DEAD2 - 1) && between) || count == COUNT_BITS'(DEAD2_LIMIT - 1)) begin
          count_next = '0;
          if (stop) begin
            state_next = HOLD;
          end else begin
            state_next = SETUP;
            if (cycles <= CYCLE_BITS'(START_CYCLES))
              cycles_next = cycles + 1'b1;
          end
        end
      end

      default: begin
        state_next = IDLE;
        count_next = '0;
      end
    endcase

    // a second time-out in a row stops the converter after dead2
    if (timeout) begin
      state_next = DEAD_TWO;
      count_next = '0;
      timed_out_next = 1'b1;
      stop_next = timed_out;
      counted_next = '0;
    end

    // a polarity change, latched on entering setup, voids the window
    if (state_next == SETUP && pol_seen != polq)
      counted_next = '0;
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

  // state and registered outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      cycles <= '0;
      timed_out <= 1'b0;
      stop <= 1'b0;
      last_count <= '0;
      previous_count <= '0;
      counted <= '0;
      fresh <= 1'b0;
      polq <= 1'b0;
      phi1 <= 1'b0;
      run <= 1'b0;
      phi2p <= 1'b0;
      phi2n <= 1'b0;
      ro_en <= 1'b0;
      arm <= 1'b0;
      sense_p <= 1'b0;
      sense_n <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      cycles <= cycles_next;
      timed_out <= timed_out_next;
      stop <= stop_next;
      last_count <= last_count_next;
      previous_count <= previous_count_next;
      counted <= counted_next;
      fresh <= fresh_next;
      polq <= polq_next;
      phi1 <= state_next == CHARGE;
      run <= state_next == CHARGE;
      phi2p <= state_next == DISCHARGE && polq_next;
      phi2n <= state_next == DISCHARGE && !polq_next;
      ro_en <= (state_next == DISCHARGE && count_next >= window_open) || state_next == DEAD_TWO;
      arm <= state_next == DISCHARGE && count_next >= COUNT_BITS'(BLANKING);
      // detectors decide after blanking, the rectifier's own one in
      // discharge and both in dead2; otherwise they are held clear
      sense_p <= (state_next == DISCHARGE && polq_next && count_next >= COUNT_BITS'(BLANKING)) ||
                 state_next == DEAD_TWO;
      sense_n <= (state_next == DISCHARGE && !polq_next && count_next >= COUNT_BITS'(BLANKING)) ||
                 state_next == DEAD_TWO;
    end
  end

endmodule
