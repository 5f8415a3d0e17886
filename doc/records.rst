Records
=======

Simulation cost
---------------

The whole converter holds about 360 PSP instances (the blocks, four level
shifters and the kit standard cells around the sequencer). One Newton
iteration takes about 2.2 ms on this machine, so the cost of a run follows
its timepoints.

.. list-table::
   :header-rows: 1

   * - Phase of a cycle at 1.0 V EMF
     - Timepoints
     - Source
   * - on-time (4.2 us)
     - about 200 a microsecond, held by the 5 ns step limit
     - profile run at typical, trapezoidal, trtol 2, schematic
   * - discharge (about 2 us)
     - about 4,300 a microsecond, set by the ring oscillator's five stages
       and the clocked detector
     - same run

Measured cost in the CI run of ``signoff run signoff/lubeboost.toml`` on
commit 2dd640e (schematic, eight runs at a time on this 8-core machine). The
figure is ngspice's CPU time of the corner transient over the switching
cycles it holds (``cpu_s_per_cycle`` of the power and rin benches).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU seconds a switching cycle
   * - power, tt, +1.0 V / -1.0 V EMF
     - 119 / 122
   * - power, slow, +1.0 V / -1.0 V EMF
     - 141 / 85
   * - power, fast, +1.0 V / -1.0 V EMF
     - 85 / 119
   * - rin, tt, +0.2 V / -0.2 V EMF
     - 29 / 36

The budget of the plan is 15 CPU-seconds a switching cycle. It is missed by
about ten times. These attempts were made, each measured on the whole
converter at the typical corner (schematic):

#. The 100 MHz bench clock moved from an analog source and adc_bridge into
   the co-simulation wrapper. Before, each clock period cost four or more
   timepoints with nothing analog moving (profile: 4,237 timepoints and
   28.9 s for the first microsecond).
#. ngspice's truncation tolerance for XSPICE circuits raised from 1 to 7
   (``xtrtol``): about half the CPU time of gear at trtol 1, but a step could
   jump a detector clock edge and flip its latch, so rectifiers opened at 0.2
   to 0.8 A. Rejected. At trtol 1 the run stalls at M1's turn-off.
#. Trapezoidal instead of gear integration at trtol 2: about a third of the
   CPU time of gear at the same tolerance, with trips at -5 mA.
#. Each detector clocked only while its own rectifier may conduct (kit AND
   gates on the ring output), so the idle detector costs no timepoints.

Further cuts need fewer switching stages in a ring period (a three-stage
ring) or a shorter bench, and are not made yet.

Cost of the circuit with the counted window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Profile of the power bench's own deck at typical, +1.0 V EMF, from an
open-circuit Cin, run by hand to 12.2 us and to 5.0 us with ngspice's
``rusage all`` (schematic, commit after 1845bfc with the bridge wires).

.. list-table::
   :header-rows: 1

   * - Phase
     - Timepoints a microsecond
   * - charge (phi1 high, ring stopped)
     - 20
   * - discharge with the ring running
     - 2,000 to 2,200
   * - edges around M1's turn-off and restart
     - 430 to 680 in the half microsecond that holds them

To 5.0 us (charge and the first 0.65 us of discharge) the gear run took
22,714 transient iterations for 1,782 accepted and 1,179 rejected timepoints,
about 13 Newton iterations for each accepted one, at 2.2 ms an iteration.
The operating point took another 7,473 iterations (16 s) in each ngspice
process. These settings were tried on that deck:

.. list-table::
   :header-rows: 1

   * - Settings (all gear, reltol 1e-3, xtrtol 7, 50 ns step limit)
     - Transient iterations
     - Rejected timepoints
     - Transient CPU s
   * - as they were
     - 22,714
     - 1,179
     - 50.5
   * - itl4 = 30
     - 22,714
     - 1,179
     - 50.3
   * - trapezoidal instead of gear
     - 19,139
     - 1,128
     - 43.5
   * - abstol 1e-9, vntol 1e-4
     - 14,460
     - 776
     - 36.5
   * - maxord 1
     - ngspice aborted
     -
     -

abstol 1e-9 and vntol 1e-4 were the bench's settings for a few runs. They
stopped the transient near switching edges (design notes, "A stalled
transient near a switching edge") and were taken out: the bench now runs
gear, reltol 1e-3 and a truncation tolerance of 7 with ngspice's default
abstol and vntol, plus a 1e12 ohm shunt on every node. None of these
settings has been held against ``make reference`` yet: that run has not
been made, and the row reference_run of signoff/pending says so.

rin at typical, +0.2 V EMF, on the abstol 1e-9 and vntol 1e-4 settings:
25 CPU-seconds a switching cycle (``cpu_s_per_cycle``, 150 CPU-s for the
whole run with its trim search; ``signoff sim signoff/lubeboost.toml rin
--corner tt --at emf=0.2``, schematic, before the latch capacitors).

Cost with latch capacitors and a 10 ns step limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/lubeboost.toml -j 6`` on a copy of commit
e08eb4a (schematic, six runs at a time on this machine's 8 cores), the runs
that ran through printed these CPU seconds a switching cycle
(``cpu_s_per_cycle``):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s a cycle
     - CPU s for the run
   * - power, tt, +1.0 V, mismatch seed 7 (5 cycles)
     - 135
     - 809
   * - rin, tt, +0.2 V (6 cycles)
     - 101
     - 705
   * - rin, tt, -0.2 V
     - 116
     - 809
   * - rin, tt, +0.5 V
     - 122
     - 852
   * - rin, slow, +0.5 V
     - 95.3
     - 667
   * - rin, fast, +0.2 V
     - 51.5
     - 361

The aim of 15 CPU-seconds a cycle is missed by a factor of 3.4 to 9. The
detector clock runs through the whole discharge until two trips in a row
have been counted, and rin's and a seed's runs are only five or six cycles
long, so most of their cycles pay for a clocked discharge; the 10 ns step
limit adds about 400 timepoints to each on-time.

Cost with the step pacer
~~~~~~~~~~~~~~~~~~~~~~~~

Profile of the power bench's slow +1.0 V deck (schematic, commit 4e9349a,
started from an open-circuit Cin), run by hand to 5.5 us with the kit's
models loaded through a wrapper outside the project that counted model
evaluations (design notes, "Stops in clocked discharges"). One Newton
iteration evaluates 452 PSP instances and takes about 3.4 ms here.

.. list-table::
   :header-rows: 1

   * - Settings, 4.45 to 5.5 us (ring running)
     - Attempted steps
     - Newton iterations
     - Failed steps (100 iterations each)
   * - bench (gear, reltol 1e-3, xtrtol 7, 10 ns limit)
     - 3,629
     - 30,247
     - 23
   * - bench, truncation tolerance 2
     - 7,897
     - 44,826
     - 5
   * - bench, truncation tolerance 1
     - 10,826
     - 54,123
     - 8
   * - bench with reltol 1e-4 (to 5.09 us only)
     - 16,874
     - 69,102
     - 1
   * - bench with the step pacer at 150 MHz
     - 4,249
     - 29,231
     - 5
   * - bench with the step pacer at 300 MHz
     - 5,441
     - 30,935
     - 4

The charge before it (0 to 4.45 us, ring stopped) took 736 steps and 3,030
iterations on the bench's settings. A microsecond with the ring running
costs about ten times a microsecond of charge, so the clocked discharges set
the cost of a run. From an open-circuit Cin the first discharges at 1.0 V
EMF last about 9 us (the peak current is about 2 A), and a typical power run
from there with the pacer had reached only 8.6 us after 10 minutes; every run now starts
with Cin at EMF/2.

Whole runs, ``signoff sim signoff/lubeboost.toml power --corner tt --at
emf=E --samples 0`` on the working tree after commit 4e9349a with the step
pacer and the start at EMF/2 (schematic, eight cycles, four or five runs at
a time on this machine's 8 cores):

.. list-table::
   :header-rows: 1

   * - Run
     - CPU s a cycle
     - CPU s for the run
   * - power, tt, +1.0 V, half window after one counted trip
     - 88.4
     - 796
   * - power, tt, -1.0 V, half window after one counted trip
     - 117
     - 1,057
   * - power, tt, -1.0 V, ring throughout until two counted trips
     - 130
     - 1,166

The aim of 15 CPU-seconds a cycle stays missed, by a factor of 6 to 8.
The half window (the sequencer's window opens at half the last discharge
less the margin once one trip is counted) took 10% off the -1.0 V run.
With the pacer the stops became rarer but did not end. Of the five power
runs made with it from EMF/2, two stopped: typical +1.0 V with the ring
throughout until two counted trips at 31.0 us, and slow +1.0 V with the
half window at 20.1 us; the other three ran through. Three runs from an
open-circuit Cin were stopped by hand after about 10 minutes; the slow one
had passed 7.157 us, where that deck stopped without the pacer.

Cost of each cycle
------------------

The power and rin benches now pause the corner transient every 0.25 us of
simulated time and print ngspice's CPU time since the last pause, and the
bench prints the CPU seconds of every switching cycle in its cycle lines.
A pause is part of the integration settings: ngspice resumes with a small step, as after a
breakpoint. In a 1 us run of the ring and zcd_p alone (typical, schematic,
by hand)
three pauses added 28 accepted timepoints and 457 Newton iterations to
2,102 and 20,795 (2%). Power at typical, +1.0 V EMF, with the
cosine step pacer and a window margin of 8 clocks
(``signoff sim signoff/lubeboost.toml power --corner tt --at emf=1.0
--samples 0 -j 1``, schematic, working tree after commit 07450cf, with one
or two other ngspice runs on the machine):

.. list-table::
   :header-rows: 1

   * - Cycle
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
   * - CPU seconds
     - 257
     - 143
     - 45
     - 50
     - 51
     - 48
     - 40
     - 38

The corner transient took 711 s in all. The first cycle clocks its whole
discharge (2.1 us) and the second about half of it, as the plan asks. A
steady cycle, split by the 0.25 us pauses of cycle 3: the on-time
(4.3 us, 10 ns steps) about 5 s; M1's turn-off, dead1 and the rectifier's
turn-on about 8 s; the discharge before the window about 2 s; the ring
window with the trip, the rectifier's turn-off, dead2 with both detectors
clocked and M1's turn-on about 30 s. One Newton iteration evaluates 452 PSP
instances and takes 3.7 to 4.3 ms; about three quarters of the time is in
the PSP model and the maths library behind it (``perf`` for 20 s on a
power deck run by hand at typical, in its first clocked discharge).

A microsecond with the ring running costs 22,000 to 24,000 Newton
iterations, and most of them are the detector's: the ring with zcd_p's
clock gated off took 8,550 iterations a microsecond, the ring with zcd_p
deciding every clock 20,795, and zcd_p cut down to its StrongARM core
(tail, pair, latch and precharge, without its input network, tail delay
and output logic) still 17,862 (a bench of those blocks alone, typical,
ideal 5 uA bias, schematic, by hand). Slower internal
edges (20 fF on six of zcd_p's logic nodes) raised the count to 23,736;
ngspice's iteration limit had no effect (no step failed to converge there,
every rejected step was a truncation-error rejection); the trapezoidal
rule gave 15,139, but it flipped a held latch in the first circuit (tool
notes).

So the aim of 15 CPU-seconds a cycle is missed by about three times in a
steady cycle, and the first two cycles cost 400 s in that run (465 to
667 s in the CI run of 6979f10). Cutting the window margin from 16 to 8
clocks took the steady ring window from 230 ns to 160 to 180 ns (two runs
of benches/converter.sp by hand to 32 us, typical, +1.0 V EMF, schematic,
both pacers, margin 16 and 8: 856 against about 690 accepted timepoints
in the window). Further cuts would have to
remove switching events from the ring window or make them cheaper for the
solver; the aim is recorded as missed.

Continuous integration
----------------------

The CI run of commit 2dd640e (.ci/run on a clean clone with an empty HOME)
took 2,575 s of wall time on this machine's 8 cores, against the aim of
30 minutes. Its ``signoff run`` ended in SIGNOFF FAIL, because a retried
run's message carried ngspice's error text (which voids a run), one zcdp
sample stalled, and the pending list did not yet name every missed row. Those
three are mended in the following commit, whose pending rows were written from
that run's printed figures. The earlier CI run of commit 8ce4e2e was stopped
after 20 minutes, when its typical runs were seen to stall with the 1 kohm
detector input resistors. A machine with 2 cores would need about four times
as long, beyond the 120-minute limit, so the cycle counts of the benches are
kept low (four cycles for power, three for rin, two for a mismatch seed).

The CI run of commit 3a47a83 (.ci/run on a clean clone with an empty HOME)
ended in SIGNOFF OPEN, with the planted fault caught and every failing item
on the pending list. It took 2,576 s of wall time. Its power, rin and zcdn
figures equal those of the run of 2dd640e digit for digit.

The CI run of commit 33e4085 (.ci/run on a clean clone with an empty HOME,
GNU time around it) took 79 minutes of wall time on this machine's 8 cores,
with a second CI run beside it for its last 12 minutes, and 560
CPU-minutes (33,413 s user, 165 s system), against the aims of 30 minutes and
200 CPU-minutes. A 2-core machine would need about 4.7 hours, so the project
cannot land on one. Its ``signoff run`` ended in SIGNOFF FAIL only because
four pending rows (turnoff, turnoff_mismatch, startup and rin) had nothing
failing under them; the pending list of the next commit was written from
that run's report. The share of each bench, from the ``command_cpu_s`` line
that every converter run prints (kernel CPU of the bench and its ngspice
processes):

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - CPU-s a run
   * - power, mismatch seeds (four cycles from EMF/2)
     - 20
     - 193
     - 468 to 1,062
   * - rin (five cycles from EMF/2)
     - 18
     - 173
     - 336 to 1,068
   * - power, corners (twelve cycles from an open-circuit Cin)
     - 6
     - 154
     - 1,219 to 2,327
   * - crossing, missed_trip, vddramp
     - 6
     - 21
     - 53 to 515
   * - zcdp, zcdn, ontime benches and the two faults
     - 
     - about 19
     - 

Eight of the 50 converter runs needed a further attempt and all of them
gave their figures. Of the fixed set of the six power corners and the 20
mismatch seeds at tt, three needed one: power at slow +1.0 V (the trim
search stopped at 4.4455 us on the bench's settings and on pacer_190 and
ran through on limit_8ns, and the corner transient stopped at 37.9255 and
7.2855 us and ran through on limit_8ns, 2,327 CPU-s in all), seed 10 at
-1.0 V (4.8255 and 12.7288 us, then limit_8ns) and seed 7 at +1.0 V
(6.46566 us, then pacer_190). The other five were rin at tt +0.5 V, slow
+0.5, -1.0 and +1.0 V, and fast -0.5 V. None of these sets has been compared
with the reference run yet (signoff/pending, reference_run).

The CI run of commit 6ee7ab3, whose circuits and benches equal those of
33e4085 and whose pending list was written from that run's report, ended in
SIGNOFF OPEN (.ci/run exit 0, clean clone, empty HOME). It took 75 minutes of
wall time on this machine's 8 cores and 530 CPU-minutes (31,664 s user,
153 s system, GNU time), and its converter figures equal those of the run of
33e4085 digit for digit.

The CI run of commit a82b035 (.ci/run on a clean clone with an empty HOME,
GNU time around it), the first with zcd_p's core on vpc and with offset_p
and offset_n at every corner, ended in SIGNOFF OPEN with both planted
faults caught. It took 60 minutes of wall time on this machine's 8 cores and
443 CPU-minutes (26,431 s user, 146 s system), against the aims of 30
minutes and 200 CPU-minutes. The share of each bench, from the
``command_cpu_s`` line of every converter run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - CPU-s a run
   * - power, mismatch seeds (four cycles from EMF/2)
     - 20
     - 153
     - 328 to 780
   * - power, corners (twelve cycles from an open-circuit Cin)
     - 6
     - 117
     - 825 to 2,257
   * - rin (five cycles from EMF/2)
     - 18
     - 114
     - 233 to 589
   * - crossing, missed_trip, vddramp
     - 6
     - 14
     - 33 to 306
   * - zcdp and zcdn (93 samples each), ontime benches, the two faults
       and the project's tests
     -
     - about 45
     -

Nine of the 50 converter runs needed a further attempt and all of them gave
their figures: power at slow +1.0 V (corner stopped at 5.2855 us on the
bench's settings) and slow -1.0 V (58.7112 us on the bench, 24.0155 us on
pacer_190, then the third set), seeds 1 and 2 at tt -1.0 V and seeds 4 and 6
at tt +1.0 V (12.0 to 12.9 us), and rin at slow -0.2 V, slow -0.5 V and tt
+1.0 V. Of the fixed set of the six power corners and the 20 mismatch seeds,
six needed one.

The CI run of commit 5e80e76 (.ci/run on a clean clone with an empty HOME,
GNU time around it), the first with the restart mend, rin at nine cycles,
power at sixteen and the step pacer through the dead times, ended in
SIGNOFF OPEN with both planted faults caught. It took 89 minutes of wall
time on this machine's 8 cores, beside the reference run of rin (records,
"Reference runs") for its first 25 minutes, and 606 CPU-minutes (36,155 s
user, 196 s system), 37% more than the run of a82b035. The longer runs
that the bench now makes (rin's nine cycles, power's sixteen) and the
pacer through the dead times cost the difference; the circuit change
clocks the detectors less. The share of each bench, from the
``command_cpu_s`` line of every converter run:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Largest CPU-s of a run
   * - power, mismatch seeds (four cycles from EMF/2)
     - 20
     - 163
     - 898
   * - power, corners (sixteen cycles from an open-circuit Cin)
     - 6
     - 157
     - 1,764
   * - rin (nine cycles from EMF/2)
     - 18
     - 211
     - 1,460
   * - crossing, missed_trip, vddramp
     - 6
     - 25
     - 430

Sixteen of the 50 converter runs needed a further attempt and all of them
gave their figures: power at fast +-1.0 V, slow +-1.0 V and tt +1.0 V,
seeds 2 and 5 at tt -1.0 V and seeds 3 and 4 at tt +1.0 V, and rin at
fast -1.0 V, fast +0.5 V, slow -0.2 V, slow +0.5 V, tt -1.0 V, tt +0.2 V
and tt +1.0 V.

The CI run of commit e02b1e0 (.ci/run on a clean clone with an empty HOME,
GNU time around it), the first with the rows rin_rails_slow and
rin_rails_fast and the restart counts set between the rails, ended in
SIGNOFF OPEN with both planted faults caught, exit 0. It took 55 minutes
of wall time on this machine's 8 cores, alone, and 418 CPU-minutes
(24,958 s user, 146 s system). The share of each bench:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes
     - Largest CPU-s of a run
   * - power, mismatch seeds (four cycles from EMF/2)
     - 20
     - 106
     - 644
   * - power, corners (sixteen cycles from an open-circuit Cin)
     - 6
     - 102
     - 1,763
   * - rin (nine cycles from EMF/2), each corner's own rails
     - 18
     - 134
     - 607
   * - rin_rails_slow and rin_rails_fast
     - 4
     - 23
     - 389
   * - crossing, missed_trip, vddramp
     - 6
     - 19
     - 292

Eight of the 54 converter runs needed a further attempt and all of them
gave their figures: power at fast -1.0 V and slow -1.0 V, seed 6 at tt
-1.0 V and seed 10 at tt +1.0 V, rin at slow +1.0 V, tt +0.2 V and tt
+0.5 V, and crossing at +0.1 V. The same benches took 606 CPU-minutes in
the run of 5e80e76, which shared the machine with a reference run for 25
minutes and needed 16 further attempts. Which of the two moved the cost
was not measured.

Attempts at missed limits
-------------------------

Each row below stands in signoff/pending. The rows of the whole converter
now have three recorded attempts each, but what keeps them open is the
stops of the transient, not a figure out of its limit: every figure that
came out is met, so none of them is proposed as out of reach.

.. list-table::
   :header-rows: 1

   * - Row
     - Attempt
     - Figure and run
   * - hv_oxide
     - 1: 16 fF on each node of zcd_n's clock shifter
     - 3.42 V to 3.31 V on that shifter (zcd_n block run, fast, schematic)
   * - hv_oxide
     - 2: zcd_n's clock shifter cascoded, with an lv latch between VN and GND
     - met at fast but stuck at slow, so not kept (zcd_n block runs,
       schematic)
   * - crossing_overlap
     - 1: M1's gate clamp from 2 mm to 6 mm
     - 3 ns to 2 ns (crossing, tt, 0.05 V ramp) and 0 and 1 ns (crossing, tt,
       +-0.1 V ramp, CI run of 2dd640e), schematic
   * - harvest, efficiency, turnoff, turnoff_mismatch
     - 1: zcd_p input resistors from 1 kohm back to 5 kohm, plain
       trapezoidal rule first and damped ones on a stall
     - typical met (83.7 and 81.2%), fast +1.0 V 65.7% and slow -1.0 V 66.9%
       with early trips (power, CI run of 2dd640e), schematic
   * - harvest, efficiency, turnoff, turnoff_mismatch, startup, rin
     - 2: the step pacer against Newton divergence in clocked discharges,
       every run from Cin at EMF/2, the half detector window
     - typical and fast met (harvest 85.3 to 86.2%, turn-offs -2.7 to
       +14.9 mA); both slow power runs stop (20.12 and 12.85 us), and 9 of 44
       converter runs stopped in all (CI run of 84d96a8), schematic
   * - harvest, efficiency, turnoff, turnoff_mismatch, startup, rin
     - 3: a second pacer driven by the cosine, the detector window's margin
       from 16 to 8 clocks, the first cycle never counted as settled
     - every figure that came out is met (harvest 85.8 to 86.8%, turn-offs
       -1.4 to +11.4 mA, mismatch seeds -31.0 to +45.6 mA, Rin 0.901 to
       1.065 ohm); 11 of 44 converter runs stopped, power at slow +1.0 V
       (12.185 us) and fast -1.0 V (11.225 us) among them (CI run of
       6979f10), schematic

The CI run of commit 1845bfc, from an earlier session, ended in SIGNOFF FAIL
after 2,305 s: the trim search of power at tt +1.0 V stopped at M1's
turn-off right after a co-simulator time reversal, and the planted fault
zcd_p_narrow_pair gave no value instead of a failing one.

The CI run of commit 14bfc5e (.ci/run on a clean clone with an empty HOME,
bash's ``time`` around it) ended in SIGNOFF OPEN with exit 0: every failing
item is on the pending list and the planted fault zcd_p_short_latch is
caught. It took 97 minutes of wall time on this machine's 8 cores and 710
CPU-minutes (706.7 user, 3.2 system), against the aims of 30 minutes and
200 CPU-minutes, both missed. A 2-core machine would need about 6 hours.
The cost is in the whole-converter runs: 49 runs of up to 30 minutes each,
which the stops in clocked discharges cut short in about half the cases.

The CI run of commit 84d96a8 (.ci/run on a clean clone with an empty HOME
and CI=true, GNU ``time`` around it) ended in SIGNOFF
OPEN with exit 0: spec 9 of 26 items passed, with harvest_typical and
control_power met for the first time, and the planted fault
zcd_p_short_latch caught. It took 89.8 minutes of wall time on this
machine's 8 cores and 682 CPU-minutes (40,765 s user, 185 s system), against
the aims of 30 minutes and 200 CPU-minutes, both still missed; a 2-core
machine would need about 5.7 hours. Of its 44 whole-converter runs, 9
stopped with too small a step (slow power and rin at +-1.0 V, which run the
same deck up to their stop, rin at fast -0.2 V and four mismatch seeds);
none timed out. Its power runs printed 81.5 to 152 CPU-seconds a switching
cycle (``cpu_s_per_cycle``, eight runs at a time), rin 51.8 to 136.

The averages of that run include the first cycle after the start at EMF/2,
which is not settled: from the CI run's own waveforms of power at tt
(schematic, energy into the rails over each cycle, read after the run), the
first cycle harvested 81.7% at +1.0 V and 82.3% at -1.0 V, the later ones
84.9 to 87.7%. Averaged from the second cycle on, harvest is 85.8% and
86.7% instead of the printed 85.3% and 86.2%. The bench's steady test
(period within 5%, restart within 50 mA) passes that first cycle, and the
bench prints efficiency, Rin and vi for every cycle but not harvest. Both
were open after that CI run. Both are mended since: the first cycle never
counts as settled, and every cycle line prints its harvest (CI run of
6979f10, schematic: power at typical +1.0 V harvested 81.7% in its first
cycle and 85.8% averaged from the second).

The CI run of commit 6979f10 (.ci/run on a clean clone with an empty HOME
and CI=true, GNU ``time`` around it) ended in SIGNOFF OPEN with exit 0:
spec 9 of 26 items passed, the same nine as before, and the planted fault
zcd_p_short_latch caught. It took 89.9 minutes of wall time on this
machine's 8 cores and 681 CPU-minutes (40,633 s user, 199 s system),
against the aims of 30 minutes and 200 CPU-minutes, both still missed; a
2-core machine would need about 5.7 hours. Of its 44 whole-converter runs,
11 stopped with too small a step: power and rin at slow +1.0 V (12.185 us)
and at fast -1.0 V (11.225 us), rin at slow -0.5 V (4.938 us) and typical
-0.2 V (13.775 us), and mismatch seeds 9 and 10 at +1.0 V and 2, 8 and 10
at -1.0 V. None timed out. Its power and rin runs printed 44 to 174
CPU-seconds a switching cycle on average over a run (``cpu_s_per_cycle``,
eight runs at a time), and every cycle's own figure: power at typical
+1.0 V took 285, 180, 56, 63, 58, 55, 50 and 47 s, at -1.0 V 416, 251,
63, 70, 52, 53, 56 and 64 s.

Bench attempts and cost
-----------------------

The converter benches take their integration settings from one table in
benches/converter.tcl. A process that stops with too small a step is run
again on the next set, at most three attempts in all, and the bench prints
each attempt with its settings and the time at which it stopped.

.. list-table::
   :header-rows: 1

   * - Set
     - Options
     - Step limit
     - Pacer
     - Pauses
     - Use
   * - bench
     - gear, reltol 1e-3, xtrtol 7, rshunt 1e12
     - 10 ns
     - 150 MHz while ro_en is high or no switch is on
     - 0.25 us
     - first attempt
   * - pacer_190
     - as bench
     - 10 ns
     - 190 MHz, as bench
     - 0.25 us
     - second attempt
   * - limit_8ns
     - as bench
     - 8 ns
     - 150 MHz, as bench
     - 0.25 us
     - third attempt
   * - reference
     - gear, reltol 1e-4, rshunt 1e12
     - 0.5 ns
     - 300 MHz through the whole off phase
     - 0.25 us
     - ``make reference`` only

``make reference`` runs power at typical +1.0 V and slow -1.0 V and rin
at fast +0.2 V on the reference set and on each set of the attempts, and
compares each with the reference: for power, harvest within 0.5 points and
every turn-off within 10 mA; for rin, rin within 0.02 ohm, every restart
after the first cycle within 5 mA and every turn-off within 10 mA. Each
point and set is a make target of its own with its own run folder
(build/reference/BENCH_CORNER_EMF.SET), so ``make -j12 reference`` runs
all twelve at once, and ``make -j4 reference-rin`` runs the rin point
alone. A run that fails leaves an empty output, which the comparison
reports as not reproduced. The power points have not been run: a reference
power run costs hours of CPU at twelve cycles (records, "Reference runs").

Runs made with the bench of this section, each ``signoff sim
signoff/lubeboost.toml BENCH`` alone or beside one other run, schematic. CPU
is GNU time around the whole command (trim search, every attempt and the
measurement).

.. list-table::
   :header-rows: 1

   * - Run
     - Bench of commit
     - CPU s
     - Attempts and figures
   * - rin, tt, +0.2 V
     - 0929f1c
     - 325
     - one search process (code 8, 4.167 us), bench ran through; Rin
       0.9495 ohm, turn-offs -5.9 to +30.8 mA (the +30.8 mA in cycle 5,
       the first decision of a window)
   * - rin, slow, -0.5 V
     - 0929f1c
     - 532
     - two search processes (codes 8 and 12); bench stopped at 4.93837 us,
       as in the CI run of 6979f10; pacer_190 ran through: Rin 1.0169 ohm,
       turn-offs +7.2 to +10.6 mA
   * - missed_trip, tt, +0.2 V
     - 877d61a
     - 656
     - bench ran through; time-out at -2,070 mA, phi1 rose at -707 mA
       (both rows missed with the fixed time-outs), M1's gate at -1.4 mA
   * - power, tt, +1.0 V, from an open-circuit Cin
     - 0929f1c
     - 1,478
     - bench ran through; start-up 4 cycles, harvest 86.09% and efficiency
       86.29% over cycles 10 to 13, turn-offs -0.6 to +14.3 mA, hv oxide
       3.253 V, lv oxide 1.794 V (xzn.xm3); cycle CPU 481, 114, 250, 135,
       then 40 to 79 s

The averages of the power run were taken from its waveform with the
settled window of commit 877d61a; the bench of the run itself averaged from
cycle 4 and printed 89.63% (design notes, "Cin's start-up charge was
counted as harvest").

Cost of the bench's own processes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each trim-search code runs in an ngspice process of its own: load, operating
point and one on-time to M1's first turn-off. Measured on the search deck of
rin at slow -0.5 V, code 8 (5.04 us on-time, 27 C), by hand, schematic:

.. list-table::
   :header-rows: 1

   * - Part
     - CPU s
   * - whole process, as the bench ran it
     - 17.0
   * - load and parse
     - 1.3
   * - alterparam and reset, a second parse
     - 1.05
   * - operating point and the first 50 ns
     - 2.25
   * - start edge, M1's turn-on and the on-time's start (50 to 350 ns)
     - 3.2
   * - on-time, each microsecond
     - 1.0

The operating point alone takes 425 Newton iterations (1.3 to 1.6 s): its
direct Newton fails and gmin stepping finds it. With ngspice's ``noopiter``
it took 441, so it is left as it is. These were cut:

#. The parameters of each process are written into its deck, after the
   plain deck's own, instead of ``alterparam`` and ``reset``, which parsed
   the circuit twice: 1.05 s a process. The on-times did not move (5.0436
   and 4.2737 us at codes 8 and 12, slow, before and after).
#. The trim search ends on the first code whose on-time lies within half of
   the smallest trim step (4.0%) of the target, as no neighbour can then be
   nearer. A test sweeps the trim law over the whole range and finds the
   nearest code every time in at most four processes. At typical the first
   code is kept (one process instead of two or three), at slow -0.5 V the
   second (two instead of three).

Together about 20 CPU-s a run, some 15 CPU-minutes over a CI run. The stop
of the search already comes at M1's turn-off, and the corner run's own
operating point is about 2 s, so neither leaves more to cut.

Expected CPU of a CI run
~~~~~~~~~~~~~~~~~~~~~~~~

Runs times CPU-s a run, with today's sequencer (detectors clocked through
the whole first discharge). The figures are this section's runs where one
was made, and otherwise the records named.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU s a run
     - CPU min
     - Source
   * - power, open-circuit start, 12 cycles
     - 6
     - 1,480
     - 148
     - power, tt, +1.0 V above
   * - power, mismatch seeds, 4 cycles from EMF/2
     - 20
     - 510
     - 170
     - cycles 1 to 4 of power at tt +1.0 V, 495 s ("Cost of each cycle"),
       and one search process
   * - rin, 6 cycles from EMF/2
     - 18
     - 480
     - 144
     - 325 at 0.2 V and 532 at 0.5 V above; 610 at 1.0 V from the first
       six cycles in "Cost of each cycle"
   * - missed_trip
     - 1
     - 656
     - 11
     - above
   * - zcdp: offset_p and its two faults
     - 90 samples
     - 40
     - 60
     - ``signoff sim`` zcdp, 2 samples, 79 CPU-s
   * - zcdn: offset_n
     - 30 samples
     - 96
     - 48
     - ``signoff sim`` zcdn, 2 samples, 193 CPU-s
   * - crossing
     - 2
     - 367
     - 12
     - ``signoff sim`` crossing, tt, +0.1 V
   * - vddramp
     - 3
     - 54
     - 3
     - ``signoff sim`` vddramp, tt
   * - ontime_loop and ontime_startup
     - 3 each
     - 2 and 10
     - 1
     - ``signoff sim``, tt
   * - total
     -
     -
     - about 600
     -

The aim is 200 CPU-minutes. What stands between:

- The clocked first discharges, which are the sequencer's part. In the power
  run above cycle 1 took 481 s of 1,459 (its 4.3 us discharge clocked
  throughout), cycles 2 and 3 another 364 s, and every mismatch seed and rin
  run pays for two such cycles. Sparse sampling of the detectors outside the
  window would take most of it.
- The steady ring window, 30 to 40 s of a steady cycle at 1.0 V EMF.
- The detector benches: 108 CPU-minutes for 120 samples, 40 of them for
  the 60 samples of the two faults of offset_p. A fault aimed at a short
  row would cost a fraction.
- Attempts: a run that stops pays again for its time up to the stop, at
  most twice. With 11 of 44 converter runs stopping (CI run of 6979f10),
  that adds about an eighth to the converter runs.

A CI run of this bench on a clean clone has not been made, so the total is
an estimate from the runs above and no summed figure by GNU time exists for
it yet.

Cost of the benches besides power's cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs on the working tree of branch bench2 (sequencer of commit 920dba3),
each ``signoff sim signoff/lubeboost.toml BENCH --corner tt --at emf=E
--samples 0`` unless named otherwise, schematic, with one other run of this
work and up to two of other work on the machine. CPU is GNU time's user and
system time around the whole command, or the bench's ``command_cpu_s``
where named, which agree within 3 s (rin at +0.2 V, five cycles: 322.1
against 319.8). The per-cycle figures are ngspice's, which are wall time
(design notes, "ngspice's cputime is wall time").

.. list-table::
   :header-rows: 1

   * - Bench and change
     - Before
     - After
     - Figures of the run after
   * - crossing, +0.1 V: starts 16 us into the ramp, with vi at its tracking
       value (-33.3 mV), stops at the same point of the ramp
     - 367 CPU-s (40 us, records above)
     - 224.8 s of ngspice time on its second attempt, 24 us; 375 CPU-s in
       all, because the first attempt stopped at 13.1376 us. Run again
       with the polarity count of commit db397d9: the same stop, the same
       figures, 349.6 CPU-s (``command_cpu_s``)
     - overlap_ns 0.000, polarity_changes 1 (polarity latched at 17.46 us,
       vi 14.8 mV), six M1 turn-ons, four before the change and two after;
       vi crossed zero at about 10.4 us, 16 us earlier than in the full
       ramp, as the lag of 11 us predicts
   * - crossing, -0.1 V: the same change
     - 320.7 CPU-s (40 us, bench of commit 920dba3 in a worktree of that
       commit, run beside the one after)
     - 207.3 CPU-s (``command_cpu_s``), 24 us, no stop
     - overlap_ns 1.000 in both, each 0.13 us before the polarity fell and
       0.19 us before the turn-on that follows (13.013 us, 30.403 us in the
       full ramp), with M1's drive at 0.56 and 0.61 V against M4's 0.70 V;
       polarity_changes 2 in both, one of them the latch settling from
       reset at 0.18 us (design notes, "The polarity row counted the
       latch settling")
   * - missed_trip, +0.2 V: the run ends at the first pause after M1's
       turn-on that follows the held on-time
     - 656 CPU-s (commit 877d61a, fixed time-outs)
     - 734 CPU-s; the run ended at 17.25 us of a 23.66 us transient, about
       80 CPU-s of steady cycles left out
     - timeout_ma -295.94, timeout_restart_ma 2.06, M1's gate at -0.45 mA;
       cycle 3 (the held one) lasted 7.92 us against 4.52 us and took
       599 s of ngspice time, while for some minutes up to eleven ngspice
       processes shared the machine
   * - rin, +0.2 V: five cycles instead of six
     - 421.8 CPU-s, Rin 1.0793 ohm
     - 322.1 CPU-s, Rin 1.0777 ohm
     - turn-offs -3.17 to -5.65 mA as before, no stop
   * - rin, +1.0 V: five cycles instead of seven (the old stop time held
       seven)
     - 1,029 CPU-s, Rin 1.0710 ohm, first attempt stopped at 4.9955 us
     - 757.3 CPU-s (``command_cpu_s``), Rin 1.0657 ohm, first attempt
       stopped at 4.9955 us again
     - turn-offs +2.2, -0.9, +4.0 and +5.6 mA, as in the same cycles
       before

So the shorter start takes about 35% off a crossing run that goes
through on its first attempt, and little off the +0.1 V deck while that
deck stops on the bench's settings. The held cycle of missed_trip is now
what the run pays for: the sequencer's
bounded time-out and the dead2 held until the switch node is between the
rails keep the ring running for about 3.4 us. Its cost is the sequencer's
and the detectors', not the bench's. vddramp (54 CPU-s, three runs) holds
nothing to cut: its 9 us are the 5 us ramp of the row with 1 us before it
and 3 us after, with reset held and nothing switching. The trim search
(about 17 CPU-s a process) was left as it is: its on-time runs at the
10 ns step limit that the co-simulator's delay sets, and its start-up and
operating point were measured before ("Cost of the bench's own
processes").

rin's figure over fewer cycles. rin averages the converter's own ratio
of mean vi to mean inductor current over the settled cycles (from the
second). From the waveforms of the six-cycle runs of rin at typical, the
figure over cycles 2 to N:

.. list-table::
   :header-rows: 1

   * - Last cycle
     - +0.2 V (ohm)
     - +1.0 V (ohm)
   * - 3
     - 1.0760
     - 1.0546
   * - 4
     - 1.0797
     - 1.0592
   * - 5
     - 1.0777
     - 1.0657
   * - 6
     - 1.0793
     - 1.0689
   * - 7
     -
     - 1.0710

The stop time of the bench's cycle model gives six cycles at +0.2 V and
seven at +1.0 V for six switching cycles, five at both for five, and four
at both for four. With four the +1.0 V figure would be 1.0592 against
1.0710, 0.012 ohm off. rin now holds five switching cycles, which keeps
both within 0.01 ohm: 1.0777 against 1.0793 and 1.0657 against 1.0710. The
five-cycle runs made after the change printed exactly these figures, 1.0777
and 1.0657 ohm, with the same turn-offs in the cycles they share. At +1.0 V
the second cycle restarts at +27 mA and reads 1.030 ohm, so the figure still
drifts upward by about 0.002 ohm a cycle.

Cost of a sign-off run. ``tclsh benches/cost.tcl [DIR]`` reads the run
folders of a finished ``signoff run`` (build/signoff/lubeboost by default)
and prints each bench's runs, seconds and share, dearest first, and the
sum. A converter run counts its ``command_cpu_s``; a deck bench counts the
lines of ngspice's ``rusage cputime``, which are wall time and are marked
so. It fails on a run folder with no log, a converter log without its CPU
line and a deck log that prints no time. The deck benches (zcdp, zcdn,
ontime_loop, ontime_startup, ontime_trim, power_stage_oxide) print none
yet, so each needs ``rusage cputime`` as the last line of its control
section before the script can cost a whole run.

Mismatch seeds. A seed runs four cycles from EMF/2, and its turn-offs are
those of cycles 2 to 4. Seed 10002 at typical +1.0 V (the bench run by hand
on the header that ``signoff sim ... --seed 1`` wrote for its second
sample, 588 CPU-s, no stop) turned off at +14.68, +14.15 and +20.28 mA. The
largest came in the fourth cycle, 5.6 mA beyond the other two, so the
seeds keep their four cycles. Its first two cycles took 232 and 164 s of
its 567 s of ngspice time.

Sequencer attempts
~~~~~~~~~~~~~~~~~~

Every run below is ``signoff sim signoff/lubeboost.toml BENCH --corner C
--at emf=E --samples 0`` on a copy of the working tree at the commit named,
schematic, with one other converter run of this work and one to three runs
of other work on the machine. Restart currents are the bench's
``restart_ma``; for a run that stopped they were read from its waveforms at
the same point (M1's gate through half the rail). "After cycle 1" is the
restart that follows the first discharge, which no count predicts.
"Bursts everywhere" is the plan's sparse sampling, bursts outside the
window in every discharge; "first bursts" is the committed rule, bursts
only while no trip is counted.

.. list-table:: Restart current
   :header-rows: 1

   * - Sequencer
     - Run
     - After cycle 1 (mA)
     - Later restarts (mA)
     - rin_ohm
   * - commit a8980db: dead2 until both detectors read the switch node
       between the rails, 10 ns co-simulator delay
     - rin, tt, +0.2 V
     - +17.5
     - +8.8 to +18.4
     - 0.950
   * - commit 24a381f: counted restart, 9 half clocks after a long
       discharge and 13 after a short one, outputs a clock ahead, bursts
       everywhere
     - rin, tt, +0.2 V (stopped at 27.1355 us)
     - +12.1
     - -0.6 to +6.6
     - none
   * -
     - power, tt, +1.0 V (stopped at 41.5255 us)
     - +8.3
     - -16.4 to +3.9
     - none
   * - 24a381f with 10 half clocks after a short discharge
     - rin, tt, +0.2 V
     - +0.7
     - -2.5 to +3.4
     - 1.079
   * -
     - rin, tt, -0.2 V
     - +27.2
     - +0.1 to +2.6
     - 1.134
   * - 9 half clocks plus one for every 32 clocks of discharge, at most 8
     - power, tt, +1.0 V (stopped at 49.2955 us)
     - +27.4
     - -6.4 to +3.9
     - none
   * - commit 62a7476: the same, and the ring continuous through the first
       40 clocks of a discharge that no count predicts
     - rin, tt, -0.2 V
     - +3.1
     - +0.6 to +2.3
     - 1.090
   * -
     - rin, slow, +0.2 V
     - +1.1
     - +0.2 to +5.2
     - 1.044
   * -
     - rin, slow, -0.2 V
     - -1.8
     - -4.8 to -1.0
     - 1.011
   * -
     - rin, fast, +0.2 V
     - -8.1
     - -10.0 to -0.5
     - 1.141
   * -
     - rin, fast, -0.2 V
     - +3.5
     - +4.8 to +8.2
     - 1.137
   * -
     - power, tt, -1.0 V (stopped at 35.6655 us)
     - -25.6
     - -17.8 to -16.2
     - none
   * - commit 62b40ff: at most one more half clock in negative half cycles
     - rin, tt, -1.0 V (stopped at 11.7155 us)
     - -8.0
     - none
     - none
   * -
     - rin, slow, +1.0 V (stopped at 37.6055 us)
     - +13.7
     - +0.2 to +6.1
     - none
   * - 62b40ff with first bursts (the committed rule)
     - power, tt, -1.0 V
     - -8.0
     - -5.2 to -1.0
     - 1.067
   * -
     - power, tt, +1.0 V (stopped at 4.9955 us)
     - none
     - none
     - none
   * - 62b40ff with first bursts and the bridges' edges at 1 ns
     - power, tt, +1.0 V
     - +27.4
     - -2.7 to +5.2
     - 1.068

Power at typical, -1.0 V with first bursts harvested 86.50% at 87.00%
efficiency, and at +1.0 V with 1 ns bridge edges 85.71% at 86.24%, both
with every later turn-off within -1.2 to +11.9 mA and no time-out.

The restart limit of 5 mA is met at typical at +-0.2 V, missed by a
fraction of a milliampere in one later cycle each at typical, +-1.0 V
(+5.2 and -5.2 mA) and at slow, +0.2 V (+5.2 mA), by one cycle at slow,
+1.0 V (+6.1 mA), and at the fast corner at +-0.2 V, where M1 restarts
before the current has returned (down to -10.0 mA at +0.2 V, up to +8.2 mA
at -0.2 V). The restart follows the turn-off current with the opposite
sign (design notes, "Restart at the valley"), and the fast corner's M1
turn-on path is quicker than the count, which is the same at every
corner. Moving the count by a half clock moves every corner by about
3.5 mA, so it cannot bring fast and slow within 5 mA together. The fast
corner at +-1.0 V and the slow corner at -1.0 V were not run. The restart
after the first cycle misses at +-1.0 V (+27.4, +13.7 and -8.0 mA)
because the first trip there is caught late by a burst.

.. list-table:: CPU seconds of each cycle, power at typical
   :header-rows: 1

   * - Sequencer and run
     - Cycles 1 to 8
   * - a8980db, +1.0 V, CI run of 6979f10 (eight runs at a time)
     - 285, 180, 56, 63, 58, 55, 50, 47
   * - a8980db, +1.0 V, alone (review of the corners landing)
     - 131, 85, then 27 to 33
   * - bursts everywhere (62a7476 without the continuous start), +1.0 V,
       stopped in cycle 8
     - 177, 191, 178, 181, 173, 190, 195
   * - bursts everywhere (62a7476), -1.0 V, stopped in cycle 6
     - 294, 299, 283, 275, 297
   * - first bursts, 1 ns bridge edges, +1.0 V
     - 258, 73, 55, 70, 49, 42, 47, 51
   * - first bursts, -1.0 V
     - 260, 75, 66, 57, 71, 65, 58, 67
   * - a8980db, -1.0 V, CI run of 6979f10
     - 416, 251, 63, 70, 52, 53, 56, 64

With bursts everywhere the first cycle was no dearer than the later ones,
but only because every cycle cost what the first did. A steady 1.0 V
discharge lasts about 220 clocks; its window runs the ring from about 16
clocks before the trip, and before that 21 bursts of 6 clocks run it for
1.26 us, about 116 CPU-s at 92 CPU-s a clocked microsecond, against about
0.2 us for the window and dead2. With first bursts the later cycles cost
what they did before, the second cycle about 70 CPU-s against 180 to 251
in the CI run (the window after one counted trip opens an eighth of the
count early instead of half), and the first cycle 258 to 260 CPU-s, more
than three steady cycles: the aim of a first cycle no dearer than two
steady ones is missed. rin at typical, +-0.2 V, where the discharge is
about 30 clocks, went from 34.5 CPU-s a cycle (a8980db) to 42 to 63.

Stops. Of the eighteen converter runs of this work, nine stopped with
"Timestep too small", two of them on the same deck: every run at +-1.0 V
with bursts everywhere (six, one of them with 1 ns bridge edges), power
at +1.0 V with first bursts and a trial on a modified copy with bursts only over the
last quarter of the count before the window (the same deck through its
first cycle, both at 4.9955 us), and one of eight rin runs at +-0.2 V.
Each stopped within a nanosecond after a clock edge at which the
sequencer started the ring: at a burst's start (counts 13, 13, 63, 113,
113 and 153 of the discharge) or at the end of blanking (count 3, twice;
design notes, "Stops at the start of a burst"). The power run at +1.0 V
with first bursts stops at 4.9955 us, in the first cycle, on every repeat
of its deck, so the committed sequencer gives no power figure at typical,
+1.0 V until the bench retries on other settings.

Detector benches and attempts
-----------------------------

zcdp and zcdn find the trip point by bisection inside one ngspice process.
Each trial holds the switch node at a fixed difference from the rail,
solves the operating point with the clock low (the StrongARM precharged
and the latch cleared) and reads the first decision at 100 MHz. Ten
trials over +-16 mV resolve the trip point to 0.031 mV, and a trip point
outside that span voids the run. A run then reads the decision time 5 mV
past the trip point and counts false trips (table below). The previous
benches ramped the input by 40 mV (zcdp) and 16 mV (zcdn) over 1 us under
the ring oscillator's clock, which quantised the trip point to about
0.6 mV and 0.26 mV.

With the zcd_p sizing of that time, the trip point from the first
decision was 3.23 mV and from the fourth decision 3.17 mV (tt,
schematic, working tree of branch det), two resolution steps apart.

Every figure below comes from ``signoff sim signoff/lubeboost.toml BENCH
--corner C --samples N`` on the working tree of branch det, schematic.

.. list-table:: Detector figures
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - zcd_p trip point (mV)
     - +1.05
     - -4.36
     - +1.14
   * - zcd_p decision at 5 mV (ns)
     - 4.33
     - 4.80
     - 4.24
   * - zcd_p tail peak through the excursion (V)
     - 1.22
     - 1.10
     - 1.34
   * - zcd_p false trips
     - 0
     - 0
     - 0
   * - zcd_n trip point (mV)
     - +0.08
     - +0.73
     - +0.27
   * - zcd_n decision at 5 mV (ns)
     - 6.48
     - 7.58
     - 6.20
   * - zcd_n false trips
     - 0
     - 0
     - 0

The decision times miss the plan's 3 ns at 5 mV at every corner, with the
bench's 100 MHz clock; they were 4.0 ns for zcd_p before this work (tt,
fourth decision). zcd_p's trip point at slow is 4.4 mV late.

The false-trip count was also taken on zcd_p as it stood before the tail
was held (tt): no false trip, with the tail at 1.29 V through the
excursion, against 1.68 V seen in the converter. The bench's excursion
(0.8 V, 1 ns and 5 ns edges tried) does not reproduce that kick, so this
row is not shown to catch the early first decision of review row N2. On
zcd_n the same runs did find it: with the tail left floating while
precharging, 2 of the 5 decisions tripped 3 mV on the no-trip side (tt),
and none with the tail held at vnc.

.. list-table:: Cost of a detector sample
   :header-rows: 1

   * - Bench
     - Ramp bench (CPU-s)
     - Bisection bench (CPU-s)
     - Run
   * - zcdp
     - 28 to 40
     - 8.1
     - 30 samples, 243 CPU-s
   * - zcdn
     - 96
     - 21
     - 30 samples, 628 CPU-s

offset_p is 2.75 mV sigma over 30 samples at typical (zcdp, 30 samples,
working tree of branch det, schematic), within its 3 mV but above the
2.4 mV that the plan keeps for layout.

A trial costs about 0.5 CPU-s (210 timepoints at 0.67 ms of model
evaluation each for zcd_p), so the aim of 5 CPU-s a sample is missed by
the false-trip runs, which take about half of each sample.

.. list-table:: Attempts at offset_n
   :header-rows: 1

   * - Attempt
     - Figure and run
   * - 1: zcd_n's tail held at vnc while precharging, cascoded output
       shifter, latch pairs 3u/1u
     - 4.54 mV sigma over the 26 of 30 samples that gave a trip point
       (zcdn, tt, 30 samples; the others stalled at an operating point)
   * - 2: as 1, latch pairs 6u/1u
     - 4.02 mV sigma over 27 of 30 (zcdn, tt, 30 samples)
   * - 3: as 2, tail left floating while precharging, rshunt 1e12 in the
       bench
     - 3.73 mV sigma over 30 (zcdn, tt, 30 samples), with 2 false trips
       at tt, so not kept
   * - 4: as 2, rshunt 1e12 in the bench (the committed state)
     - 4.39 mV sigma over 30 (zcdn, tt, 30 samples, 628 CPU-s)

The ramp bench gave 3.16 mV on the design before this work (CI run of
6979f10). That design was not measured on the bisection bench, so how
much of the rise comes from the measurement and how much from the changes
is not known.

The oxide of the converter with these detectors was read from
``signoff sim signoff/lubeboost.toml power --corner fast --at emf=-1.0
--samples 0`` (working tree of branch det, schematic, 1,776 CPU-s): the
highest hv device is now zcd_n's enable shifter (xzn.xe3n, 3.51 V), no
longer its output shifter, and the highest lv device is zcd_n's latch
(xzn.xl4p, 1.78 V), since its core is still lv between GND and VN. The
same run met harvest (86.4%), efficiency (86.5%), turnoff (5.7 to
11.6 mA) and control power (0.072 mW).

Detector clocking
~~~~~~~~~~~~~~~~~

Every run below is ``signoff sim signoff/lubeboost.toml BENCH --corner tt
--at emf=E --samples 0 --out DIR`` on the working tree of branch clk at
the commit named, schematic. Up to ten ngspice runs of other work shared
this machine's 8 cores, so each CPU figure is higher than the same run
alone: the run before the changes took 2,051 CPU-s, and the same deck's
parent took 1,256 CPU-s with less beside it. Compare the runs with each
other, not with earlier sections. Power starts from an open-circuit Cin.

.. list-table:: Power at typical, +1.0 V, CPU seconds of each cycle
   :header-rows: 1

   * - Sequencer and ring
     - Cycles 1 to 13
     - Attempts
   * - 920dba3: half window after one trip, twice the change after two,
       bursts of 6 clocks every 10, five-stage ring
     - 604, 169, 390, 170, 132, 103, 91, 75, 80, 69, 45, 44, 54
     - ran through
   * - 43bc040: bursts every 20 clocks (40 in the first discharge), a
       quarter window with bursts from half the count until two counts
       agree within an eighth, three-stage ring
     - 158, 71, 96, 123, 86, 71, 65, 57, 60, 60, 47, 53, 51
     - stopped at 29.2115 us, pacer_190 ran through
   * - 906e38e: the settled window opens the change plus the margin early,
       three-stage ring
     - 171, 84, 122, 136, 69, 61, 60, 58, 60, 60, 52, 57, 56
     - stopped at 29.2115 us, pacer_190 ran through
   * - 956b986: as 906e38e, five-stage ring
     - 222, 103, 141, 131, 77, 64, 60, 59, 57, 58, 45, 42, 51
     - ran through
   * - a1e382c (reverted): a quarter guard only above a quarter's
       change, bursts from twice the guard, five-stage ring
     - none
     - stopped at 15.3966 us, pacer_190 at 16.0366 us, limit_8ns at
       23.008 us, so no figure

.. list-table:: Power at typical, +1.0 V, other figures
   :header-rows: 1

   * - Commit
     - Turn-offs after cycle 1 (mA)
     - Restarts (mA)
     - Harvest
   * - 920dba3
     - -0.2 to +5.2
     - -5.0 to +9.0 (+9.0 after cycle 1)
     - 86.16%, efficiency 86.35%, Rin 1.078 ohm
   * - 43bc040
     - -16.4 to +7.2 (-16.4 in cycle 2, caught by a burst; cycle 1 -69.4)
     - -3.8 to +28.5 (+28.5 after cycle 1, +21.1 after cycle 2)
     - none: Cin had not settled by the end of the run
   * - 906e38e
     - -16.4 to +5.5 (cycle 1 -69.4)
     - -3.2 to +28.5 (+28.5 after cycle 1, +21.1 after cycle 2)
     - none: Cin had not settled by the end of the run
   * - 956b986
     - -16.4 to +6.5 (cycle 1 -69.4)
     - -7.4 to +28.5 (+28.5 after cycle 1, +21.1 after cycle 2)
     - 86.13%, efficiency 86.34%, Rin 1.078 ohm

With the five-stage ring kept, the run took 1,132 CPU-s against 2,051
before (956b986 against 920dba3), and the first cycle 222 CPU-s against
604. Its discharge is clocked in bursts every 400 ns after the first 40
clocks: about 80 CPU-s for M1's turn-off and those 40 clocks, about 30
CPU-s a microsecond of bursts, and about 50 CPU-s for the trip and dead2.
That is still about four steady cycles, so the aim of two is missed. A
steady cycle costs 42 to 64 CPU-s here, about 12 of them at M1's turn-off
and dead1 and 30 to 45 in the window, the trip and dead2, against the aim
of 15 to 20. The cycles after the first stay dear while the counts
settle: the third and fourth cost 141 and 131 CPU-s, because the second
count, caught by a burst, sits up to a period late and keeps the change
above an eighth.

The sequencer and cells of 956b986 are those of the branch's last commit.
Stops: 920dba3 and 956b986 ran through on the bench's settings; 43bc040
and 906e38e, with the three-stage ring, stopped at 29.2115 us, about
0.1 us before the fourth cycle's restart, and ran through on pacer_190;
a1e382c stopped on every attempt. Where the stops fell against the ring's
starts was not read from the waveforms.

.. list-table:: rin at typical, +0.2 V, same sequencer (906e38e)
   :header-rows: 1

   * - Ring
     - Restarts (mA)
     - Turn-offs (mA)
     - Rin (ohm)
     - CPU s a cycle
   * - three stages
     - -20.1 to +1.7
     - -5.3 to +3.4
     - 1.199
     - 41.1
   * - five stages (working tree at 906e38e with the ring of 920dba3)
     - -0.2 to +1.6
     - -5.7 to -3.2
     - 1.079
     - 52.3

The three-stage ring is not kept (design notes, "A three-stage ring moved
M1's restart off the valley").

Offset of zcd_p at every corner
-------------------------------

offset_p is now held at tt, slow and fast, 30 seeds each. Every figure
below is a sigma over 30 seeds from ``signoff sim signoff/lubeboost.toml
zcdp`` on the working tree of the change that moved zcd_p's core to vpc,
schematic, 100 MHz bench clock unless a 50 MHz clock is named. The
condition "VDD 1.08 V, VP 1.6 V" is tt at 27 C with ``--at vdd=1.08 --at
vrail=1.6``. On the design before the change the 100 MHz bench gave no trip
point there (no decision within the clock's 4.9 ns high phase), so that
condition was also read with the bench's clock slowed to 50 MHz, a copy of
the deck used only for these records.

.. list-table:: Attempts at offset_p
   :header-rows: 1

   * - Design
     - tt
     - fast
     - VDD 1.08 V, VP 1.6 V
   * - before (latch and precharge on VDD, rppd 0.5u/9u)
     - 2.75
     - 3.51
     - 6.12 (50 MHz)
   * - 1: input resistors 2u/36u
     -
     - 3.32
     -
   * - 2: as 1, latch nmos 6u/1u
     - 2.13
     - 2.64
     - 4.56 (50 MHz)
   * - 3: as 1, latch nmos 12u/1u
     -
     - 2.35, trip point -0.80 mV
     - 3.44 (50 MHz)
   * - 4: as 1, latch nmos 6u/2u
     -
     - no decision in 4.9 ns
     -
   * - 5: as 1, latch, precharge and first inverters on vpc (kept)
     - 1.86
     - 2.18
     - 1.83, and 1.84 (50 MHz)

The CI run of a82b035 gave the kept design's tt, slow and fast figures
again, digit for digit. With the kept design fast at 1.2 V and 27 C reads
2.01 mV, and tt with VP at 1.6 V 1.90 mV. The trip point (no mismatch) is +1.17 mV
at tt, +0.23 mV at slow and +1.20 mV at fast, and the decision 5 mV past
it takes 4.21, 5.37 and 3.88 ns.

The contributors were found by moving one device's gate by 10 mV and
reading the shift of the trip point (bisection on the first decision, no
mismatch). Referred to the input, the latch nmos pair xm3/xm4 had a gain
of 0.59 at tt, 0.37 at slow, 0.78 at fast and 1.58 at VDD 1.08 V with VP
1.6 V (50 MHz) before the change, against 1.0 for the input pair; with
dp and dn precharged to VP alone it was 0.52, 0.68 and 1.62 at tt, fast
and VDD 1.08 V; with a four times stronger tail 0.82, 1.02 and 1.49. With
the core on vpc it is 0.34, 0.26, 0.40 and 0.32. Widening xr1 and xr2 by
1% moved the trip point by 0.8 mV at fast, so their width spread at
0.5 um was a contributor of about 1 mV. Every other device moved the
trip point by less than 0.05 mV per 10 mV.

Both planted faults were applied to the kept design: the pair a tenth as
wide moves the trip point to -2.9 mV at tt, and the latch nmos pair at
minimum length leaves the trip point at +1.45 mV but raises sigma to
2.91, 2.46 and 3.37 mV at tt, slow and fast, so that fault now fails
offset_p.

offset_n over the same corners, on the unchanged zcd_n: 4.39 mV at tt,
2.13 mV at slow, and at fast 3 of 30 seeds found no trip point within
16 mV of VN, with 6.95 mV sigma over the other 27 (zcdn, 30 seeds each).

Restart at each corner
~~~~~~~~~~~~~~~~~~~~~~

Every run below is ``signoff sim signoff/lubeboost.toml rin --corner C
--at emf=E --samples 0`` on a copy of the working tree, schematic, nine
cycles with the step pacer through ro_en and the dead times, six to ten
runs at a time. "Cycle 2" is the restart after the first discharge, whose
trip no count predicts. The rin figure averages cycles 2 to 9.

.. list-table:: Attempts at the restart
   :header-rows: 1

   * - Sequencer and top level
     - rin_ohm at the 12 or 18 points
     - Restarts from cycle 3 on
     - Result
   * - commit 2d758af (count set at typical), fast +0.2 V only
     - 1.196
     - -23.6 to +0.3 mA
     - fails rin
   * - count 12 / 10 half clocks, trim offsets +2, 0, -4 (positive) and
       +1, 0, -2 (negative), the own detector's decisions read only from
       dead2's third clock, other detector not read
     - 1.046 to 1.138 (+-0.2, +-1.0 V)
     - slow +0.2 V -14.6 to -0.7, slow +1.0 V -11.5 to -5.4, others -5.2
       to +7.7 mA
     - slow too early: the offset at code 12 was too large; guard blind
       before dead2's third clock
   * - the committed mend (commit 5e80e76): offsets +2, 0, -2 and +1, 0,
       -1, the trip stops its own detector's clock until phi2 falls, every
       decision in dead2 read
     - 1.039 to 1.093 (all 18)
     - -5.9 to +13.3 mA, 12 of 135 beyond 5 mA
     - rin met at every point

.. list-table:: The committed mend, each point
   :header-rows: 1

   * - Point
     - rin_ohm
     - Cycle 2 (mA)
     - Cycles 3 to 9 (mA)
   * - fast +0.2 / -0.2 V
     - 1.0403 / 1.0859
     - +8.0 / -0.2
     - +0.6 to +8.0 / +0.3 to +2.8
   * - fast +0.5 / -0.5 V
     - 1.0790 / 1.0833
     - -18.4 / +62.8
     - -3.1 to +9.1 / +2.2 to +5.6
   * - fast +1.0 / -1.0 V
     - 1.0699 / 1.0687
     - +7.5 / +140.5
     - -5.4 to +6.2 / -1.3 to +2.2
   * - tt +0.2 / -0.2 V
     - 1.0933 / 1.0922
     - -4.0 / +3.1
     - -2.7 to +0.6 / +0.9 to +2.2
   * - tt +0.5 / -0.5 V
     - 1.0730 / 1.0916
     - +6.1 / +15.1
     - -4.1 to +6.2 / +3.1 to +4.4
   * - tt +1.0 / -1.0 V
     - 1.0770 / 1.0771
     - +9.4 / +18.1
     - -5.9 to +3.8 / -1.5 to +1.6
   * - slow +0.2 / -0.2 V
     - 1.0441 / 1.0386
     - +1.0 / -0.8
     - -2.6 to +6.1 / -1.3 to +2.4
   * - slow +0.5 / -0.5 V
     - 1.0480 / 1.0509
     - +9.7 / +124.7
     - -0.9 to +4.4 / -3.5 to +13.3
   * - slow +1.0 / -1.0 V
     - 1.0522 / 1.0460
     - +12.4 / +12.2
     - -4.6 to +1.9 / -2.9 to +3.3

In a negative half cycle the restart current is positive when M1 turns on
early. Seven of the 18 runs stopped once with too small a step and gave
their figures on pacer_190. The 18 runs took 15,400 CPU-s in all, 390 to
1,780 each, against 230 to 590 at five cycles.

The targets came from the runs of the design before, read cycle by cycle
with the sequencer's trip and dead2 states printed from a copy of the RTL
with display statements: the time from the rectifier's gate crossing to
phi1 that restarts M1 at zero current is about 70, 58 and 37 ns in
positive half cycles at fast, typical and slow (+0.2 and +0.5 V) and 70,
70 and 50 ns at +1.0 V, and about 55, 48 and 40 ns in negative ones.

Reference runs
~~~~~~~~~~~~~~

``make -j4 reference-rin`` ran rin at fast +0.2 V on the committed mend
(commit 5e80e76's circuits and benches, schematic) on each set. The
reference run reached 41.25 us of its 45.1 us when ``signoff sim`` ended
it at the rin bench's 60-minute limit, so it was run again by hand: the
bench's own command (``tclsh benches/converter.tcl rin``) with
LUBEBOOST_NUMERICS=reference and the environment, header and netlist that
``signoff sim`` had given it, alone, in 3,261 CPU-s. benches/reference.tcl
then compared each set with it.

.. list-table::
   :header-rows: 1

   * - Settings
     - rin_ohm
     - Restarts, cycles 2 to 9 (mA)
     - Worst restart and turn-off difference
     - CPU-s
     - Result
   * - reference (300 MHz pacer through the whole off phase, gear,
       reltol 1e-4, 0.5 ns)
     - 1.0476
     - 4.2, 2.5, 0.9, 2.4, 8.3, 4.6, 0.9, 3.8
     -
     - 3,261
     -
   * - bench
     - 1.0403
     - 8.0, 3.8, 0.8, 3.2, 8.0, 5.3, 0.6, 4.3
     - 3.83 mA, -2.65 mA
     - 553
     - reproduced
   * - limit_8ns
     - 1.0405
     - 7.7, 4.2, 0.4, 3.1, 8.2, 5.0, 0.9, 4.0
     - 3.52 mA, -2.93 mA
     - 569
     - reproduced
   * - pacer_190
     - none
     -
     -
     - 491
     - not reproduced: it stopped with too small a step at 36.39 us, and
       a run on one set has no further attempt

So the bench's rin at fast +0.2 V is held to within 0.008 ohm and each
restart to within 3.9 mA by the tighter reference. The power points of
``make reference`` were not run: at sixteen cycles and a 0.5 ns step
limit a reference power run would take several CPU-hours and would also
pass the power bench's 90-minute limit.

``make -j4 reference-rin`` was run again on commit 281404f (the circuit
of the CI run of e02b1e0, schematic). signoff sim now runs every rin row
at the fast corner and +0.2 V, so each set ran three points: fast's own
1.6 V rails (twice, once for rin_rails_slow's rail voltage) and 1.3 V.
The reference set finished within the bench's 60-minute limit (2,166
CPU-s a point).

.. list-table:: rin at fast +0.2 V against the reference, commit 281404f
   :header-rows: 1

   * - Set
     - 1.6 V rails: rin_ohm, restarts cycles 2 to 9 (mA)
     - 1.3 V rails: rin_ohm
     - Result
   * - reference
     - 1.0185; 6.0, 7.2, 10.6, 9.6, 4.4, 8.9, -3.2, 6.6
     - 1.0149
     -
   * - bench
     - 1.0501; 9.7, 0.1, 1.5, -0.5, 8.3, 1.7, 0.2, 0.9
     - 1.0078
     - not reproduced: rin 0.0316 ohm off, a restart 10.02 mA off
   * - pacer_190
     - 1.0500
     - 1.0063
     - not reproduced: rin 0.0315 ohm off, a restart 10.30 mA off
   * - limit_8ns
     - stopped at 13.49 us
     -
     - no figure

With 1.6 V rails five of the bench's eight turn-offs after the first
cycle lay within 1.2 mA of zero (-7.3 to +0.7 mA), against one of the
reference's (-9.0 to +1.6 mA), and the restarts followed the turn-offs. The rin figures of both settings meet the limit, but on
the present circuit they are not shown to be reproduced at this point.

At the point of the rail fault, rin at slow +0.2 V with 1.6 V rails, the
reference settings were run alone by hand (``LUBEBOOST_NUMERICS=reference
signoff sim signoff/lubeboost.toml rin --corner slow --at vrail=1.6 --at
emf=0.2 --samples 0``, commit 281404f, 2,128 CPU-s). It read 1.0632 ohm
against the CI run's 1.0486, with restarts in cycles 2 to 9 of -7.3,
-3.1, -3.4, 0.6, -2.2, 0.8, -1.3 and 0.9 mA against -3.1, 1.5, -2.1, 1.1,
-1.2, 0.9, -0.7 and 0.8 mA: rin within 0.0146 ohm and each restart within
4.6 mA, so the bench settings reproduce it within the comparison's bounds.
The other sets were not run at that point.

Rails against the process corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run below is ``signoff sim signoff/lubeboost.toml rin --corner C
--at vrail=V --at emf=E --samples 0`` (or ``power --corner C --at
emf=E``) on a copy of the working tree, schematic, rin at nine cycles and
power at sixteen, eight to fourteen runs at a time. Restart figures are
the inductor current at each M1 turn-on from the third cycle on.

.. list-table:: rin at +0.2 V EMF, positive half cycles
   :header-rows: 1

   * - Design
     - slow 1.6 V
     - slow 1.3 V
     - tt 1.45 V
     - fast 1.3 V
     - fast 1.6 V
     - Result
   * - commit eb52e1b (xpuc 3 mm, counts 10, 12 and 14 half clocks at
       slow, typical and fast)
     - 1.1814, -19.1 to -8.0 mA
     - 1.0441
     - 1.0933 (CI run of 5e80e76)
     - 1.0242
     - 1.0403
     - fails at slow 1.6 V
   * - 1: xpuc 9 mm, counts as before
     - 1.1832
     - 1.1144
     - 1.1177
     - 1.0415
     - 1.0581
     - every restart earlier; at slow the turn-on delay between the rails
       fell from 14 to 7 ns
   * - 2: xpuc 9 mm, counts 13, 13 and 12
     - 1.0375
     - 0.9927
     - 1.0945
     - 1.0989
     - 1.1842
     - fast 1.6 V fails: fast 10 ns too early
   * - 3: xpuc 9 mm, counts 12, 13 and 13
     - 1.0486, -2.1 to +1.5 mA
     - 1.0250, -0.2 to +6.8 mA
     - 1.0945
     - 1.0588
     - 1.1199
     - fast 1.6 V still 4 mA early on average
   * - 4: xpuc 9 mm, counts 11, 13 and 14, rectifier enables on the
       rising edge
     - 1.1092
     - 1.0910
     - 1.0941
     - 1.0415
     - 1.0581
     - slow 3.5 mA earlier than attempt 3 predicted
   * - 5, committed: counts 12, 13 and 15, negative offsets +1, 0 and 0
     - 1.0486 (attempt 3's run)
     - 1.0250 (attempt 3's run)
     - 1.0941 (attempt 4's run)
     - 1.0078, +3.4 to +12.1 mA
     - 1.0501, -0.5 to +8.3 mA
     - met at every point run

Attempt 3 and the committed design share slow's even count of 12, for
which the rectifier enables fall on the same edge in both, so the slow
runs of attempt 3 stand for the committed design at +0.2 and +1.0 V, and
attempt 4 shares typical's count of 13. Power at fast +1.0 V restarted
M1 at -10.0 to +6.0 mA from the fourth cycle on with fast's count of 14
(attempt 4) and at -3.7 to +5.5 mA with 15 (committed), against -7.3 to
+6.2 mA over every power run of the CI run of 5e80e76. Power at slow
+1.0 V with the count of 12 (attempt 3) restarted at -2.2 to +7.6 mA,
and at typical +1.0 V with 13 at -1.5 to +4.5 mA. In
negative half cycles at slow (-0.2 V), an offset of -1 gave 1.1117 ohm
with 1.6 V rails (restarts +6.7 to +8.7 mA, M1 early) and 1.0545 with
1.3 V, and an offset of 0 gave 1.0638 and 1.0242. At typical +0.2 V the
committed counts give 1.0768 ohm with 1.3 V rails (restarts +0.8 to +2.2
mA) and 1.1010 with 1.6 V (-4.9 to +2.9 mA), in runs by hand only. The CI
run of e02b1e0 gave the rin figures of these runs at every point that both
ran, except slow +0.2 V with 1.3 V rails (1.0251 against attempt 3's
1.0250).

A loop that would have moved the count a half clock a cycle towards the
node's valley, as read by a slope detector sampled when phi1 rises, was
drafted (RTL, testbench and a first cut of the detector) and dropped
before any converter run. The waveforms above show m1 conducting 13 to
31 ns after phi1, so phi1 must rise well before the valley that the loop
would have found, by a delay that the rails move.
