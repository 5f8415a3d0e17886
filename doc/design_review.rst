Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and with cycle models, without
SPICE. Each fault below is kept with the fix that was built and the run that
covers it here. Rows R1 to R8 come from the first review of the plan, rows C1
and C2 from a second review of the plan and the specification, rows L1 to
L10 from the review of the first whole circuit, rows M1 to M8 and N1 to
N5 from the review of the corners landing, and rows P1, Q1 and Q2 from later
reports on the detector's offset and on the restart across corners and rails. A
run named "power" or "rin" is the whole converter on transistors
(schematic) through ``signoff sim signoff/lubeboost.toml BENCH``.

Figures at the typical corner
-----------------------------

From the CI run of commit e02b1e0 (.ci/run on a clean clone, ``signoff run
signoff/lubeboost.toml``, schematic). power starts with Cin at the
open-circuit EMF and holds sixteen cycles, rin starts at EMF/2 and holds
nine.

.. list-table::
   :header-rows: 1

   * - Figure
     - +EMF
     - -EMF
     - Run
   * - inductor current at each M1 turn-on, 0.2 V EMF (R1 target 5 mA)
     - -0.0, -2.9, 0.8, 0.7, -2.5, 0.1, -2.6, -0.4, -2.7 mA
     - -0.1, 2.0, 1.2, 3.4, 3.3, 4.9, 4.2, 3.7, 4.2 mA
     - rin, tt, +-0.2 V
   * - inductor current at each M1 turn-on, 1.0 V EMF
     - 0.1, 20.7, 23.7, 1.7, 1.4, 0.4, 4.5, 0.9, 3.9, 3.9, -1.5, 1.7,
       1.2, 2.2, 1.5, 2.6, 1.7 mA
     - -0.7, 1.7, -4.6, 5.0, 1.1, 3.3, 3.4, 1.8, 2.9, -0.4, 3.2, 2.5,
       3.8, 2.1, 2.6, 3.0, 2.2 mA
     - power, tt, +-1.0 V
   * - inductor current at each rectifier turn-off after the first cycle,
       1.0 V EMF
     - -21.0 to 2.3 mA
     - 5.3 to 21.8 mA
     - power, tt, +-1.0 V
   * - peak hv oxide voltage over every hv device
     - 2.99 V (power stage's xm4a)
     - 3.21 V (zcd_n's xe3n)
     - power, tt
   * - peak lv oxide voltage over every lv device
     - 1.481 V (zcd_p's xc1n)
     - 1.625 V (zcd_n's xl4p)
     - power, tt, +-1.0 V

At 0.2 V EMF the counted DEAD2 restarts M1 within 4.9 mA of zero. At
1.0 V EMF the restarts after the first two cycles (+20.7 and +23.7 mA),
whose trips no settled count predicts, miss R1's 5 mA target, and the
later ones lie within -1.5 to +5.0 mA (signoff/pending, restart_valley).

Review table
------------

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 30 25

   * - Row
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - A late trip (-3 mV) acting through a two-flop synchroniser opened the
       rectifier 60 to 90 ns after zero current. Charge restarted at -35 to
       -69 mA and Rin reached 1.68 ohm at 0.2 V EMF.
     - The armed trip opens the rectifier at once through kit gates
       (``en = phi2 and not (trip and arm)`` in ``lubeboost``). The threshold
       aims +1 mV early. DEAD2 plus the synchroniser places M1's turn-on near
       the valley of the switch-node ring.
     - rin at 3 corners and 6 EMFs, power at 3 corners. Both print
       ``restart_ma``, the inductor current at each M1 turn-on, and power
       prints ``turnoff_ma`` at each rectifier turn-off.
   * - R2
     - high
     - Body-diode excursions put 2 vrail + Vd (3.4 to 4.0 V) across the
       gate-drain oxide of M1, M4, M5 and the detector inputs.
     - M4 and M5 are switch plus cascode stacks with the cascode gate at GND.
       M1's gate is pulled to GND when off in positive half cycles and follows
       its switched bulk through a clamp in negative ones. M1's pull-up has a
       cascode of its own, and its pull-down sits in M1's isolated well. Both
       detector inputs pass an rppd and a clamp.
     - power prints the peak gate-source and gate-drain voltage of every hv
       device (``hv_oxide_v``, worst device named) at every corner. The row
       ``hv_oxide`` of the project's configuration holds it to 3.3 V.
       power_stage_oxide prints the same peaks for the power stage and its
       shifters by device group, with tight integration.
   * - R3
     - medium
     - In negative DEAD1 the switch node sits at VN - Vd while M1's gate is at
       VN, so M1 conducts 0.5 to 1 A from GND at the fast corner.
     - In a negative half cycle M1's gate is pulled to VN from turn-off on,
       and the clamp ties it to the bulk, which follows the switch node, once
       the node falls below VN.
     - power_stage_oxide prints ``m1_drive_v``, M1's gate drive while a
       rectifier is on, at every corner and both polarities. M1's drain
       current during DEAD1 is not printed on its own yet.
   * - R4
     - medium
     - A 0.5 ohm shunt source let VP rise 70 mV at full power, above the lv
       rating in the shifters, and the 1.3 V worst drive was never simulated.
     - The shunt source sits behind 10 mohm.
     - power prints ``vp_mean_v``, ``vp_peak_v``, ``vn_mean_v`` and
       ``vn_peak_v``.
   * - R5
     - medium
     - A stuck detector kept M4 on 7.4 to 7.9 us past zero current
       (-1.5 to -2.2 A, 4.1 V on M4). The 800-clock on-time time-out let the
       peak reach 2.6 A from an open-circuit Cin.
     - On-time time-out 600 clocks. Discharge time-out 600 clocks for the
       first 4 cycles, then 300. After a time-out every switch is off, and two
       in a row stop the converter until the next start edge.
     - The sequencer's Icarus testbench (``make rtl-test``) checks both
       time-outs, the two-in-a-row stop and the restart. The self-checking
       bench around the model and the transistor run with the detector clock
       stopped are not built yet (signoff/pending).
   * - R6
     - high for a 2-core CI, medium for the 30-minute aim
     - About 0.6 M timepoints and 250 PSP instances gave 5 to 10 CPU-minutes a
       run and up to 60 minutes of CI on 8 cores.
     - Every converter run starts with Cin at EMF/2. The 100 MHz clock runs
       inside the co-simulation wrapper, so its edges cost no analog
       timepoints. The detector clock runs in a counted window: from half
       the last discharge less a margin once one trip is counted, from the
       margin plus twice the change once two are; the margin is 8 clocks.
       The power and rin benches print the CPU seconds of every cycle. The
       measured cost, 47 to 70 CPU-seconds a later cycle and 465 to 667 s
       for the first two cycles of power at typical (CI run of 6979f10,
       eight runs at a time) against 15 a cycle, is recorded in the
       records; CI took 90 minutes and 681 CPU-minutes.
     - Records: CPU seconds of each switching cycle and CI wall time.
   * - R7
     - low
     - With the rated hv gate lengths M1 needs about 80 mm and 250 pF.
     - M1 is 100 mm. Budgets updated.
     - power efficiency at the slow corner.
   * - R8
     - low
     - A binary trim with a base of 26.7 units makes the first step 3.75%.
     - The trim sets current and capacitance together,
       Ton = k R C0 (1 - 0.0184 code) / (41 + code): range ratio 1.87, steps
       4.2 to 4.35%.
     - ontime_trim prints the code that each process corner lands on and the
       step sizes. power and rin print ``trim_code`` and ``trim_ton_us`` at
       each corner.
   * - C1
     - high
     - The sequencer had no polarity output, so M1's off level followed the
       live comparator. Through a zero crossing pol can flip during the on
       time, after which DISCHARGE raises phi2n while M1's gate is held at GND
       and M1 and M5 short GND to VN.
     - The sequencer latches pol into polq in a cycle's first clock, with
       every switch off, and polq reaches the power stage through its own
       level shifter.
     - crossing, a whole-converter run through a zero crossing in each
       direction, prints ``overlap_ns`` (time that M1 and a rectifier both
       have gate drive) and ``polarity_changes``.
   * - C2
     - high
     - With VDD absent and the rails charged, each cross-coupled shifter kept
       whatever state it took. M1 and M4a both on would short VP to GND.
     - Each shifter senses VDD from VP and holds its first stage, and so its
       output, at off while VDD is below about 0.6 V. The second stage is
       skewed toward off.
     - vddramp, a whole-converter run that ramps VDD from zero with the rails
       charged and reset held, at every corner, prints ``gate_drive_v`` and
       ``rail_droop_mv``.
   * - L1
     - high
     - The converter bench's integration (trap, reltol 1e-3, 5 ns) flipped
       zcd_n's held latch at slow -1.0 V, and M5 opened with -0.74 A.
     - Gear, reltol 1e-3, xtrtol 7 and a 10 ns step limit, with step pacers
       while the ring runs. Each set of settings a bench may use is compared
       with the reference (gear, reltol 1e-4, 0.5 ns) by ``make reference``.
     - ``make reference``, power at tt +1.0 V and slow -1.0 V, not yet run (signoff/pending, reference_run)
   * - L2
     - medium
     - By reading, an undecided StrongARM reads as a trip, and the
       asynchronous turn-off gate would act on it.
     - Each detector passes only a settled decision (its set gate needs
       one StrongARM side low and the other back high), and its latch clears
       while the sequencer does not sense that detector.
     - zcdp and zcdn print ``false_trips`` with the input held 3 mV on the
       no-trip side of the run's own trip point (two decisions after a
       0.8 V excursion with the clock stopped, three with it running); rows
       ``false_trips_p`` and ``false_trips_n`` at 0 at every corner. The
       review's 500-clock hold at 100 mV and 0.2 mV is not run.
   * - L3
     - high
     - The start-up row could not fail, because power started with Cin at
       EMF/2.
     - power starts at the start edge with Cin at the open-circuit EMF and
       runs at least 12 cycles, and a run with no steady tail prints a
       start-up figure above its cycle count.
     - power at every corner; measurement tests of ``startup_cycles`` with
       and without a steady tail (tests/measure_test.tcl)
   * - L4
     - medium
     - turnoff_ma was printed only for the steady tail, and a seed ran two
       cycles.
     - Every rectifier turn-off after the first cycle is printed, with the
       count of time-outs. A mismatch seed runs four cycles.
     - power and rin print ``turnoff_ma`` each cycle; a measurement test
       with an early trip in cycle 2 prints a figure beyond 150 mA
   * - L5
     - medium
     - A detector latch kept its last trip while its clock was stopped, with
       5.6 ns of margin against the synchronous trip at slow.
     - The latch clears while its rectifier's phi2 is low, and arm acts only
       from the second decision after the ring starts.
     - sequencer testbench (``make rtl-test``): a trip held at entry to the
       discharge does not end it
   * - L6
     - high
     - 119 to 141 CPU-seconds a switching cycle, and a CI run of 118 minutes.
     - See M2.
     - See M2.
   * - L7
     - medium
     - hv oxide 3.55 V at fast on inverters between VN and VP, and no check
       of lv devices.
     - Slower internal edges in the shifters and drivers; every lv device of
       the converter, kit cells included, is checked.
     - power prints ``hv_oxide_v`` and ``lv_oxide_v`` with the worst device;
       rows ``hv_oxide`` (3.3 V) and ``lv_oxide`` (1.65 V) at every corner
   * - L8
     - low
     - The trim range barely spanned the corners (codes 0 and 14).
     - Ton = k R C0 (1 - 0.0184 code) / (41 + code), steps 4.2 to 4.35%.
     - ontime_trim; power and rin print ``trim_code`` at every corner
   * - L9
     - medium
     - zcd_p's offset sigma was 2.61 mV at schematic against 3 mV that must
       hold extracted.
     - zcd_p's latch runs from vpc, so its pair stays saturated (row P1),
       and the pair's width ratio sets the trip point at +1 mV (row
       ``threshold_p``). offset_n misses its limit (signoff/pending).
     - zcdp and zcdn, 30 seeds each
   * - L10
     - high
     - rin read a figure pinned near 1 ohm by Cin's precharge, while the
       converter's own input resistance was 1.29 to 1.38 ohm at 0.2 V.
     - rin divides the mean terminal voltage by the inductor's mean current
       over the cycles over which Cin has settled, and M1 restarts at the
       valley (M5).
     - rin at every corner and EMF, with ``restart_ma`` each cycle;
       measurement test with a drifting Cin
   * - M1
     - high
     - About one converter run in three stopped with too small a step
       (11 of 44 in the CI run of 6979f10), and the rows of that corner or
       seed went with it. Eight of nine timed stops fell in the clocked first
       discharges.
     - The clocked time of the first cycles is cut (M2). A run that stops is
       attempted at most twice more, on the other sets of settings that
       ``make reference`` compares (pacer at 190 MHz, 8 ns step limit), never
       a looser one; every attempt is printed with its settings and its stop
       time, and a run whose attempts all stop gives no figure.
     - Stop count of the CI run in the records; measurement tests of the
       attempt logic on a recorded stop (tests/cases/stop_slow_rin.log) and a
       garbled log; ``make reference`` for each set
   * - M2
     - high
     - 414 to 537 CPU-s a power run at 1.0 V, 55 to 63% of it in the first two
       cycles' clocked discharges, and a CI run of 681 CPU-minutes that a
       2-core machine cannot land.
     - Outside the counted window the detectors are clocked in bursts of
       6 clocks every 20 (40 in the first discharge after a start edge); a
       quarter window with bursts is used until two counts agree within an
       eighth. rin holds nine cycles, crossing starts 16 us into its ramp,
       missed_trip ends after M1's next turn-on, and the detector benches
       find the trip point by bisection (8 and 21 CPU-s a sample). A
       three-stage ring cut little and moved M1's restart, so the ring keeps
       five stages. The 200 CPU-minute aim is still missed (records).
     - CPU seconds of every cycle printed by power and rin and recorded
       before and after; CI's summed CPU by GNU time in the records
   * - M3
     - high
     - lv devices at up to 1.90 V: zcd_n's latch between GND and VN, and
       zcd_p's tail as its pair's common source follows the switch node.
     - zcd_p's tail is held at vdd by a pmos while precharging (row
       ``tail_oxide_p``). zcd_n's core is still lv between GND and VN: an hv
       core left too little of 1.45 V for the latch to regenerate, and the
       local supply is not built, so the row stays open (signoff/pending).
     - power prints ``lv_oxide_v`` with the worst device; project row
       ``lv_oxide`` at 1.65 V at every corner
   * - M4
     - medium
     - hv oxide 3.52 V at fast in zcd_n's output shifter, which spanned VN to
       VDD with one device.
     - zcd_n's output shifter is a latch between VDD and GND flipped
       through hv cascodes, so no device spans VN to VDD. The enable shifter
       (xe3n) now peaks at 3.51 V at fast -1.0 V, so the row stays open
       (signoff/pending).
     - ``hv_oxide`` at fast
   * - M5
     - medium
     - M1 restarted 27 ns after the valley at +18 mA, because "between the
       rails" was the trigger and its synchroniser delayed it.
     - DEAD2 is counted in half clocks from the rectifier's turn-off to the
       valley, by half cycle, discharge count and trim code (row Q1); the
       own detector's "outside the rail" guards only against an early
       restart.
     - power and rin print ``restart_ma`` at every M1 turn-on; sequencer
       testbench cases for the count
   * - M6
     - medium
     - ``make reference`` had never been run.
     - It is run for every set of settings that the benches may use, at tt
       +1.0 V and slow -1.0 V, and recorded.
     - ``make reference``, not yet run (signoff/pending, reference_run)
   * - M7
     - low
     - Efficiency 86.3% at tt +1.0 V, nearly all of the loss in conduction.
     - Not acted on in this issue (wider switches and a shorter DEAD1 are
       later work).
     - none yet
   * - M8
     - high
     - Half of the specification is not built (drawn detector, model,
       sequencer bench, reset bench and flow, two faults, datasheet).
     - The converter's runs first, then the drawing, then the model, logic
       and datasheet.
     - signoff/pending
   * - N1
     - high
     - Fixed time-outs let a missed trip at 0.2 V EMF drive about -1.5 A
       before the 3 us discharge time-out.
     - Once a trip is counted, a discharge ends by twice the last count plus
       16 clocks; 600 clocks before the first count. After any time-out
       DEAD2 holds until the switch node is between the rails, at most
       300 clocks.
     - sequencer testbench (missed trip after a counted 30-clock discharge);
       missed_trip, tt +0.2 V with zcd_p's clock held off from the third
       cycle, rows ``missed_trip_timeout`` (+-500 mA) and
       ``missed_trip_restart`` (+-50 mA)
   * - N2
     - medium
     - The first decision after the detector's clock restarted tripped at
       +36 mA, 48 ns early, at tt +0.2 V.
     - arm acts only from the second decision after the ring starts. The detectors' rows ``false_trips_p`` and
       ``false_trips_n`` read the first two decisions after a 0.8 V
       excursion with the clock stopped.
     - rin prints ``turnoff_ma`` every cycle, row ``rin_turnoff`` at
       +-150 mA at +-0.2 V; zcdp and zcdn print ``false_trips``; sequencer testbench cases
       in which the first decisions after the ring starts read trip
   * - N3
     - medium
     - Body-diode conduction forward-biases parasitic bipolars that the
       kit's models leave out.
     - Not acted on in this issue; guard rings come with the drawn power
       stage.
     - none until a model of the bipolars exists
   * - N4
     - low
     - d_cosim's 10 ns delay put every sequencer edge a clock late.
     - The wrapper sends each output one clock ahead and d_cosim delays it
       10.5 ns, so an edge lands 0.5 ns after its clock edge, the output
       registers' own delay; the delay stays above the 10 ns step limit.
     - ``restart_ma`` at +-0.2 V in rin
   * - N5
     - low
     - The plan's first discharge from an open-circuit Cin was wrong.
     - The 600-clock start time-out covers the 4 to 5 us first discharge.
     - power from an open-circuit Cin at every corner prints ``timeouts``
   * - P1
     - high
     - zcd_p's offset sigma was 3.51 mV at fast: its pair's gates at VP sat
       above drains precharged to VDD.
     - Latch and precharge on vpc, joined to VP.
     - zcdp, 30 seeds at tt, slow and fast (offset_p)
   * - Q1
     - high
     - M1 restarted up to 23.7 mA before the valley at fast +0.2 V (CI
       run of a82b035): the count was set at typical.
     - Count per half cycle and trim code; kick-free own-detector guard.
     - rin, every corner and EMF, nine cycles
   * - Q2
     - high
     - M1 restarted up to 19.1 mA early at slow with 1.6 V rails (rin
       1.181 ohm): the count's offsets assumed each corner's own rails.
     - 9 mm pull-up cascode; offsets midway between rail extremes.
     - rin_rails_slow, rin_rails_fast
