Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it by hand and with cycle models, without
SPICE. Each fault below is kept with the fix that was built and the run that
covers it here. Rows R1 to R8 come from the first review of the plan, rows C1
and C2 from a second review of the plan and the specification. A run named
"power" or "rin" is the whole converter on transistors (schematic) through
``signoff sim signoff/lubeboost.toml BENCH``.

Figures at the typical corner
-----------------------------

From the CI run of commit 84d96a8 (.ci/run on a clean clone, ``signoff run
signoff/lubeboost.toml``, schematic). Every run starts with Cin at EMF/2;
power holds eight cycles and rin six.

.. list-table::
   :header-rows: 1

   * - Figure
     - +EMF
     - -EMF
     - Run
   * - inductor current at each M1 turn-on, 0.2 V EMF (R1 target 5 mA)
     - -0.0, 12.8, 6.2, 7.1, 6.7, 17.9 mA
     - -0.2, -17.1, -19.0, -23.4, -19.6, -23.3 mA
     - rin, tt, +-0.2 V
   * - inductor current at each M1 turn-on, 1.0 V EMF
     - 0.2, 2.8, 5.4, 4.6, 3.6, 14.4, 4.4, 6.0 mA
     - -0.6, -11.5, -17.3, -15.8, -14.8, -12.1, -13.6, -14.9 mA
     - power, tt, +-1.0 V
   * - inductor current at each rectifier turn-off, 1.0 V EMF
     - -0.4 to 5.1 mA
     - 5.3 to 12.1 mA
     - power, tt, +-1.0 V
   * - peak hv oxide voltage over every hv device
     - 3.25 V (zcd_n's xs1p)
     - 3.25 V (zcd_n's xs1p)
     - power and rin, tt
   * - peak lv oxide voltage over every lv device (no row yet)
     - 1.83 V
     - 1.68 V
     - power, tt, +-1.0 V
   * - VP mean and peak
     - 1.4515 V, 1.4571 V
     - 1.4500 V, 1.4505 V
     - power, tt, +-1.0 V
   * - VN mean and peak
     - -1.4500 V, -1.4505 V
     - -1.4515 V, -1.4571 V
     - power, tt, +-1.0 V

The first M1 turn-on of each run starts from rest; the later ones restart
6 to 23 mA past the valley at 0.2 V EMF, against R1's 5 mA target. The
fallback that is built (DEAD2 ends once both detectors put the switch node
between the rails) does not yet bring it within 5 mA. Rin at 0.2 V EMF is
1.001 and 0.927 ohm there (mean terminal voltage over the inductor's mean
current, over the steady cycles), inside its limit. lv devices see up to 1.83 V,
above their 1.65 V rating; the project row for it comes with the next issue.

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
