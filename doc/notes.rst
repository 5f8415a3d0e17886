Design notes
============

Each note records a failure met while building the first whole converter,
with its cause and the fix. Block figures are from the schematic.

Power stage
-----------

M1's pull-down forward-biased its own drain
    In a negative half cycle the clamp drags M1's gate below GND with the
    switch node, but the gate pull-down (``xpd``) had its bulk at GND. Its
    drain junction then conducted 1.5 V forward, held the gate 0.3 V above the
    bulk and left M1 half on while the switch node sat at VN - Vd. The
    pull-down now sits in M1's isolated well with its bulk on ``m1b``.

M1 cannot be turned off by the clamp alone
    The clamp from gate to bulk conducts only once the bulk is below GND, and
    at the end of a negative on-time the switch node is still near GND. A
    first version pulled the gate to GND for about 9 ns after M1's input fell
    (an rppd and cap_cmim delay) and then let go. Its replacement is
    described under the zero-crossing overlap below.

M1 conducted at a zero crossing while M5 turned on
    After the 9 ns pulse M1's gate sat at GND, and M1 and the clamp share one
    threshold. At low current the switch node hung about a threshold below
    GND with M1 conducting as a diode, and the clamp had too little drive to
    take the gate down with it. When M5 turned on and pulled the node to VN,
    the gate lagged by 0.55 to 0.67 V for 0.7 to 4.2 ns (power_stage_oxide,
    tt, EMF -0.05 and -0.02 V). A pull-down to VN (``xpn``) now takes M1's
    gate to VN for about 40 ns after turn-off in negative half cycles, so M1
    is off before the node falls and the clamp only has the body-diode drop
    left to follow. Its gate swings VN..GND, which keeps it within 2.5 V when
    the clamp drags the gate below VN. The gate drive of M1 while a rectifier
    is on is now 0.15 V at most, and the overlap is 0 ns at every corner.

A gate held at VN drew 42 mA from VN
    The first pull-down to VN stayed on for the whole negative half cycle and
    while the converter waited for its start edge. Whenever the switch node
    sat above GND with the polarity negative (before the first cycle, and in
    the ring after a rectifier opens), the bulk switch M2 held the bulk at
    GND and the clamp, whose gate is GND, conducted from the bulk into a gate
    held below -Vth. That is a path from GND to VN through M2, the clamp and
    the pull-down: 42 mA at fast with the node at 0.8 V. Its gate also sat at
    -0.9 V when the first cycle began, which rang the switch node and made the
    trim search at fast +1.0 V read a 0.4 ns on-time. The pull-down now acts
    only for a window after turn-off (an rppd and cap_cmim delay, ``xdr``),
    and the idle current is 0.1 uA.

xpn lifted M1's bulk above the switch node
    Below VN the 1 mm pull-down and the clamp fight, and the clamp's current
    flows through the bulk switch M3 into the switch node. With M3 at 1 mm
    the bulk sat 0.3 V above the node and M1 saw 0.37 V of gate drive while
    the body diode conducted (fast). The pull-down is 0.6 mm and M3 2 mm,
    which leaves 0.13 V and 0.18 V.

Rectifier drivers saw 3.4 V when M1 turned off
    When M1 turns off in a positive half cycle, x4 jumps past VP plus a pmos
    threshold, M4a's channel forms under a gate held at VP and pulls the gate
    0.2 V above VP. The final inverter of the M4a driver then had its gate at VN and its
    drain at VP + 0.2 V (3.44 V at fast). Three times the holding pmos only
    brought it to 3.33 V, because the kick is set by the capacitive share of
    the gate. M4a's holding pmos is now driven down only to VN + Vth (the
    diode ``xf2d``) and the pull-down sits behind a cascode with its gate at
    GND, so neither sees the kick: 3.22 V. The mirror case pulls M5a's gate
    below VN in negative half cycles. There a 12 ohm rppd between the driver
    and the gate keeps the kick off the driver (3.23 V).

A diode-limited gate level floated to the rail
    The same limit made with a diode-connected pmos on M5a's holding nmos
    drifted to 6 mV below VP within 4 us, because the nmos pull-down's
    leakage matches the diode's subthreshold current near zero drop. On
    ``f2p`` the nmos diode holds VN + 0.27 V after 4 us at fast, because the
    off pmos leaks far less. M5's driver uses the gate resistor instead.

VN..VP inverters overshot by 60 mV
    A 0.3 ns input edge kicks an inverter's output past its rail through the
    gate-drain capacitance by about 5 ps times the input slope, whatever the
    size, and the next stage then holds its gate 3.26 to 3.28 V from its
    drain at fast. Cap_cmim edge caps on ``in1b``, ``a``, ``p1``, ``pde``,
    ``g1`` and ``xn`` bring the nodes to about 1 ns and the drivers to
    3.23 to 3.25 V.

A conducting switch adds I Ron to its gate-drain voltage
    M4a's drain sits I Ron above VP while its gate is at VN, and M5a's drain
    I Ron below VN. At 1.1 A this gave 3.26 and 3.27 V at fast. M4a is now
    130 mm and M5a 42 mm: 3.247 V at 1.09 A and 3.250 V at 0.98 A. The
    first cycle from an open-circuit Cin peaks near 1.8 A, which adds about
    35 mV.

Whole-converter bench
---------------------

Input capacitor started empty
    The first bench set an initial condition on the node between Cin and its
    ESR as well as on the terminal, so Cin began with no charge. Only the
    terminal carries the initial condition now.

ngspice never ran and the bench went on
    Tcl's ``exec`` refused the redirection order, and the bench only failed on
    a child's exit status. Any error from ``exec`` now fails the bench.

The co-simulated sequencer cannot be restarted
    After ``reset`` in one ngspice process Icarus keeps its own time, so a
    second transient sees a sequencer that waits for the analog time to catch
    up. The trim search therefore runs each code in its own ngspice process
    with the same netlist and seed. Two runs of a detector bench in separate
    processes gave equal mismatch figures, which shows that the draw repeats.

Clock edges cost analog timepoints
    A 100 MHz bench clock through an adc_bridge forced four or more analog
    timepoints a period even while nothing analog moved. The clock now runs
    inside the co-simulation wrapper.

Detector latch flipped by coarse time steps
    With trapezoidal integration and a truncation tolerance of 3 or more, a
    step of about 1 ns jumped a detector clock edge and the solver settled
    the set-reset latch in its other state, so rectifiers opened at 0.2 to
    0.8 A. The first detectors also read an undecided StrongARM as a trip,
    because the latch's nor gates took both outputs falling together as a
    set. Each detector now passes only a settled decision: its set gate needs
    one StrongARM output low with the other back high, and the latch behind
    it is a static cmos latch that only a settled set, a settled reset or the
    clear can move. The latch clears while the sequencer does not sense that
    detector, so every discharge starts from no trip.

Detector trips early now and then
    In the first circuit a detector opened its rectifier at 0.4 to 0.9 A in
    some cycles at the slow and fast corners. The cycle was lost and the next
    one restarted off the valley. The settled-decision latch above is the
    fix in the circuit. Whether it removes every early trip is shown only by
    the whole-converter runs at every corner, which are listed as open in the
    pending list until they have been run on this circuit.

A held latch flipped in a quiet precharge
    With the settled-decision latch alone, the power bench at typical, +1.0 V
    (gear, reltol 1e-3, truncation tolerance 7) still opened M4 at 1.67 A,
    0.05 us into the first discharge: zcd_p's latch went from no trip to
    trip inside one 0.3 ns step while its clock was low and neither set nor
    reset moved. No circuit force moves a static latch there; the solver
    accepted a Newton solution on the latch's other side, because the
    charge that the flip moves on a node of a few femtofarads stays within
    a loose truncation tolerance. The same deck with a tolerance of 2 ran
    cleanly through the whole discharge, at 3.2 times the CPU time (721
    against 223 s to 8 us). The fix is in the circuit: 20 fF of cap_cmim on
    each node of zcd_p's and zcd_n's latches and of the two trip latches at
    the top level, so a flip costs enough charge to be rejected, and a
    coupled spike has margin too. With them the deck at tolerance 7 ran to
    12 us and zcd_p tripped at +8 mA (runs by hand of the power bench's
    corner deck, schematic).

A stalled transient near a switching edge
    Runs of the power bench stopped with "Timestep too small" (a step of
    6.25e-20 s, an eighth of ngspice's smallest step) near M1's turn-off or
    in the dead time before M5 turns on, with 1.7 A in the inductor. In the
    trim search at typical, +1.0 V, the stop came at 4.346 us, exactly the
    co-simulator's 1 ns output delay after an Icarus output at 4.345 us, and
    right after d_cosim's "time reversal" message. d_cosim runs Icarus to
    the end of each step that the analog solver has taken; when Icarus
    reports an output more than its output delay before that end, d_cosim
    cuts the step back to the output. The retried step was cut shorter
    still by the hard edge, Icarus stood ahead of it, and the late output
    left the solver with no step that converged. The fix is to make the
    cut-back impossible: the co-simulator's output delay is now 10 ns and
    the benches' step limit 10 ns, so every output falls within the delay
    of the end of its step and is delivered without cutting it. The 10 ns
    stands for one clock of output registers; the sequencer's dead times
    and on-time count in clocks from the same delayed outputs, so they do
    not move. The stopped search deck, run by hand, ran through with it
    (on-time 4.1665 us, schematic) and still stopped without it. Before that, two
    other trials did not remove the stops and were taken out: about 1 kohm
    of rppd between each bridge and its buffer, and abstol 1e-9 with vntol
    1e-4 (a run by hand at -1.0 V stopped with them at 4.379 us and ran
    through with ngspice's defaults, but the defaults alone stopped again
    later in the search at +1.0 V).

Stops in clocked discharges
    With the co-simulator's cut-backs gone, the whole-converter runs of
    commit e08eb4a still stopped with "Timestep too small" (a step of
    1.25e-20 s), now in the middle of discharges, while the ring oscillator
    clocks a detector and nothing in the power stage switches: 4 of 6
    power runs, 9 of 10 mismatch seeds at +1.0 V and 12 of the 17 rin runs
    that ended (signoff run on a copy of e08eb4a, schematic, stopped
    before its end to leave time for CI). A floating node in the ring
    enable latch's keeper was found and removed (commit 14bfc5e); the
    runs then went further but still stopped: slow +1.0 V at 7.157 us and
    typical +1.0 V at 20.78 us.

    Cause, found on the slow +1.0 V deck of the power bench (schematic,
    commit 4e9349a), which stops at 7.157 us every time: the deck was run
    by hand with the kit's compiled PSP and r3_cmc models loaded through a
    wrapper outside the project that logged each model evaluation (time,
    terminal voltages, residuals). After an accepted point at 7.1565 us the
    solver tried a 1.23 ns step while the ring, the clock gates and zcd_p
    switched. Newton's method wandered by volts in those blocks for 16
    iterations, then diverged (3 kV at iteration 17, 2e7 V at iteration
    21), and from iteration 22 the PSP model returned NaN. The solver cut
    the step twelve times down to 1e-19 s, but each retry starts from the
    last failed iterate, which held NaN, so every iteration of every retry
    was NaN and the run ended. ngspice names no node because NaN passes
    its node test. Counted on the same deck over 4.45 to 5.5 us (the first
    microsecond of a clocked discharge): 23 failed steps, most of them
    1.0 to 1.5 ns long; each failed step costs 100 iterations, and one in
    some hundreds diverges far enough to give NaN.

    Fix: a step pacer in the test circuit (numerics only, no part of the
    design), a 150 MHz sine on 1 pF switched by ro_en, which holds the
    truncation-error step near 0.5 ns while the ring runs. On the same
    deck and window it gave 5 failed steps instead of 23 and 29,231
    Newton iterations instead of 30,247; at 300 MHz, 4 and 30,935. Tighter
    settings cost more for less: a truncation tolerance of 2 gave 5 failed
    steps for 44,826 iterations, of 1 gave 8 for 54,123, and reltol 1e-4
    gave 1 failed step in the first 0.64 us for 69,102 iterations. The
    three failed steps logged in full at small steps (66 to 142 ps, one
    without the pacer and two with it) were of another kind: every node
    settled within 5 to 9 iterations, yet the step was not accepted within
    100 iterations, and none held NaN. What keeps such a step from being
    accepted is not found.

    With the pacer the slow +1.0 V run still stops, at 20.12 us (commit
    84d96a8, by hand and in CI). Logged the same way, with each model's
    Jacobian and right-hand side checked after it was loaded: the step
    before the stop converged in four iterations with every model output
    finite, and the first evaluation of the next step already saw NaN at
    every node. So the NaN came out of the last linear solve of an
    accepted step, or out of an element that was not checked (capacitors,
    the inductor, the sources, the pacer, the bridges), not out of a PSP or
    rppd model; ngspice accepted the step because its convergence test
    passes NaN. The same deck with the KLU solver in
    place of Sparse 1.3 went through 20.12 us and stopped at 33.38 us; that
    stop was not logged. The matrix at the bad solve has not been looked at.

    The slow -1.0 V stop at 12.85 us (CI run of 84d96a8, schematic, logged
    by hand on its deck) is of the first kind: with the ring running and the pacer
    fully on, the solver tried a 1.16 ns step, Newton's method wandered in
    zcd_n and its clock gate and diverged to kV from iteration 15, then
    NaN. A single sine lets such a step through: its third derivative,
    which the truncation-error estimate reads, passes through zero twice a
    period. Runs by hand on the CI decks of the runs that stopped
    (schematic): with a second 1 pF pacer driven by the
    cosine, both slow power decks ran to their end (58.6 us), and so did
    rin at fast -0.2 V and mismatch seeds 1 and 10 at +1.0 V; seeds 5 and 9
    at -1.0 V still stopped, at 24.90 and 11.67 us (before at 31.08 and
    6.04 us). With a single 300 MHz sine slow +1.0 V ran to its end and
    slow -1.0 V stopped at 33.63 us; with KLU slow -1.0 V stopped at
    12.39 us.

    Fix, second step: the cosine pacer is now in the test circuit
    beside the sine. abstol 1e-9 and vntol 1e-4 on top of it,
    tried on benches/converter.sp by hand at typical +1.0 V (schematic,
    working tree after commit 07450cf), stopped at
    12.40 us with too small a step, so they stay out. With both pacers,
    the 8-clock window margin and the cpu-mark pauses (``signoff sim``
    power at slow, schematic, working tree after commit 07450cf), slow
    -1.0 V ran to its end and slow +1.0 V stopped at 12.185 us, in the
    second cycle's clocked window, where that deck had run through by hand
    with the 16-clock margin and no pauses. The stops move with any change
    of the step sequence; their cause is not removed. Logged with the
    wrapper around the kit's models on that deck (by hand): the stop is of
    the second kind. The step ending at 12.185000 us, a multiple of the
    sequencer's 5 ns half clock and the time at which its output opens the
    detector window (the second cycle's discharge began at 11.126 us, the
    first lasted 2.265 us), converged in two iterations with every model
    input below 1.46 V; it was at least 2 ns long, as no evaluation fell
    between 12.183 us and it. The next step, 19.5 ps long, saw NaN at its
    first evaluation and in all of its twelve retries. So the NaN arises
    between an accepted step on a co-simulator output event and the next
    step: in the solution itself or in the event handling there, not in a
    model.

    The pauses of the cpu marks are a perturbation of the same kind. With
    them in every bench of the converter, vddramp at the fast corner
    (reset held, nothing switching) stopped at 3.580 us; without them it
    ran through as before (0.0006 V of gate drive; ``signoff sim`` of
    vddramp at fast, schematic, working tree before commit 6979f10). Only power and rin, which print each cycle's cost, now pause.

    In the CI run of commit 6979f10, with both pacers, the 8-clock margin
    and the pauses, 11 of the 44 converter runs stopped (9 in the run of
    84d96a8): power and rin at slow +1.0 V (12.185 us) and fast -1.0 V
    (11.225 us), rin at slow -0.5 V and typical -0.2 V, and five mismatch
    seeds. The cosine pacer did not make the stops rarer in CI; it stays
    in the bench, as by hand it took five of the seven decks that had
    stopped in the run of 84d96a8 through to their end.

A retried run was voided by its own message
    The bench printed ngspice's "timestep too small" text when it repeated a
    stalled run, and signoff voids any run whose output carries such text,
    so runs with good figures gave no value. The message is now in plain
    words and the stalled log is kept beside the run.

One zcdp seed stalled in the ring oscillator's enable latch
    Sample 17 stopped with too small a step at node ``xring.n0b``. A 1e12 ohm
    shunt on every node of that bench lets it through, and the 30-seed sigma
    is 2.61 mV. The enable latch's floating keeper node, found later in the
    whole converter (see "Stops in clocked discharges"), is now gone; the
    shunt stays in the bench, as no zcdp run without it has been made since.

A stop condition leaves two messages
    The search run stops when M1 first turns off, and ngspice then prints a
    non-convergence line and "simulation interrupted". The bench accepts those
    two lines only in a run whose log shows the stop condition met.

The start-up row could not fail
    power started with Cin at EMF/2 and held eight cycles, and a run with no
    steady tail reported nine, which meets the ten-cycle limit. power now
    starts at the start edge with Cin at the open-circuit EMF and holds
    twelve cycles, so a run with no steady tail reports thirteen. rin, the
    mismatch seeds (four cycles) and missed_trip still start at EMF/2. The
    stop time comes from an ideal cycle model of the generator, Cin, L and a
    held rail (``measure::cycle_model``). At typical, +1.0 V EMF, the model
    gives 9.6 us for the first cycle and the run took 8.57 us, with a 1.73 A
    peak and a first discharge of 4.3 us (power, the bench of commit
    0929f1c, schematic).

Cin's start-up charge was counted as harvest
    From the open-circuit start Cin gives up about 8 uJ while it droops to
    EMF/2 with a time constant of about 11 us, and the rails take part of
    it. The steady test (period within 5% of the late median, restart within
    50 mA) passed from cycle 4, and harvest averaged from there read 89.6%
    while the last four cycles harvested 85.6 to 86.6% each. power now
    averages only the steady tail over which Cin gives up or takes at most
    0.2% of the energy through the terminal (``measure::settled_from``):
    cycles 10 to 13 in that run, 86.09%. Efficiency and Rin are ratios at
    the terminal and moved by 0.04 points and 0.003 ohm. A run whose tail
    never settles prints no averaged figure. rin keeps every steady cycle, as
    its figure is the converter's own ratio of mean vi to mean inductor
    current.

Cin did not settle within twelve cycles
    With the sparse detector clocking (commit 33e4085), power at typical
    +1.0 V and at fast +-1.0 V printed no harvest, efficiency or control
    power, because no tail of the twelve cycles settled to 0.2% (CI run of
    33e4085, schematic). At typical +1.0 V M1 restarted at -6.3 to +8.1 mA
    over cycles 4 to 13, so the input resistance of single cycles spread
    from 1.063 to 1.088 ohm and vi moved by up to 1 mV a cycle around its
    settled 0.517 V. Cin's energy then changes by 0.4 to 0.7% of the energy
    through the terminal over any tail, which the test does not pass, while
    the last four cycles harvested 86.2 to 87.0% each.

    With the restart mend (commit 5e80e76) fast +1.0 V settled, but
    typical +1.0 V did not within twelve cycles (``signoff sim`` on the
    working tree, schematic): its last five cycles restarted at -4.6 to
    +2.5 mA, their input resistance moved from 1.085 to 1.073 ohm, vi fell
    from 0.5198 to 0.5166 V while each cycle harvested 86.3 to 86.5%, and
    even the last cycle alone changed Cin's energy by 0.5% of the
    terminal's. vi follows each cycle's input resistance within about two
    cycles, so a tail of a few cycles settles only by chance, while the
    bound on Cin's energy grows with the tail's length. power now holds
    sixteen cycles, so that a tail of eight or more steady cycles remains.

Steps grew in dead2 after the detector clock stopped
    The step pacer ran only while ro_en was high. ro_en falls eight clocks
    into dead2, and from there to M1's restart the solver's steps grew to
    several nanoseconds while the switch node rang, and the ring sets the
    restart current. The pacer now also runs while no switch is commanded
    on (dead1 and dead2), and rin runs nine cycles, so that its figure
    averages eight cycles after the first rather than four. On the design
    before the restart fix (the sequencer and top level of commit 2d758af)
    this bench reads rin at fast +0.2 V as 1.196 ohm, with restarts of
    -23.6 to +0.3 mA (``signoff sim`` on the working tree, schematic). The reference settings
    run a 300 MHz pacer through the whole off phase, from M1's turn-off to
    its next turn-on, with gear, reltol 1e-4 and a 0.5 ns step limit. On
    the mended design they read rin at fast +0.2 V as 1.0476 ohm and the
    bench 1.0403, with every restart within 3.9 mA of the reference's
    (records, "Reference runs", schematic).

A stopped run gave no figure
    A process that stops with too small a step is now run again on the next
    set of ``attempt_sets`` in converter.tcl, at most three attempts in all,
    and every attempt is printed with its settings and the time of its stop.
    The stop is read from ngspice's message, which goes to stderr and can
    land inside a line of other output (the recorded case in tests/cases has
    it inside a model warning). After the stop the pause loop runs on through
    its remaining marks with nothing to simulate and writes a truncated
    waveform, and ngspice exits with status 0, so neither the exit status
    nor the end of the run shows the stop. rin at slow -0.5 V, which stopped
    at 4.938 us in the CI run of 6979f10, stopped there again on the bench's
    settings and ran through on its second attempt (records, "Bench attempts
    and cost").

A time-out in a positive half cycle read as a trip
    The time-out test took any detector reading a trip at the rectifier's
    opening as a trip. zcd_n decides from dead2 on, which starts with the
    opening, and in missed_trip it read a trip within 10 ns of it, with the
    switch node at VN - 0.94 V, so the time-out was not found. Only the
    rectifier's own detector is read now.

M1's gate rose only after the diode current ended
    In missed_trip the sequencer raised phi1 1.0 us after the time-out, at
    -707 mA, but M1's clamp held its gate at the switch node (-2.2 V) while
    M5's body diode conducted, so the gate crossed VP/2 only 0.57 us later,
    at -1.4 mA. The on-time ramp ran from phi1, so that charge was short by
    0.57 us. The row takes the current at phi1's rise, where the sequencer
    decides to restart, and the bench prints the current at the gate too
    (missed_trip, typical, +0.2 V, schematic).

The polarity row counted the latch settling
    In crossing at -0.1 V the run starts with vi positive, and the
    polarity latch left its reset state for positive at 0.18 us, before
    M1's first turn-on at 0.196 us. The bench counted that edge, so
    polarity_changes read 2 and the row would have passed with no crossing
    at all. Only changes after the first turn-on count now, and the bench
    prints the others as ``polarity_settled`` (crossing, typical, -0.1 V,
    schematic, waveform of the run read again: 1 change and 1 settled).

ngspice's cputime is wall time
    ``rusage cputime`` prints "elapsed time since last call", and on this
    machine's ngspice that is wall time: two copies of one small deck pinned
    to a single core printed 24.4 and 24.7 s each, while GNU time counted
    10.6 and 10.7 s of user time. The converter benches' ``cpu_s`` and the
    cost of each cycle are therefore the wall time of the corner transient,
    which matches its CPU time only while the process has a core to itself
    (rin at typical +0.2 V, alone beside one other run: 392.6 s against 419
    s of user time for the whole command). Every converter run now also
    prints ``command_cpu_s``, its own and its ngspice processes' CPU time
    from the kernel's counts, and the cost records take that figure.

The command's CPU line was unreadable
    The first ``command_cpu_s`` joined the four tick counts of
    /proc/self/stat into one string to test them as an integer, and a
    missed_trip run with about 73,000 ticks of its children (730 s)
    overflowed the test and printed no figure. Each count is now tested on
    its own.

On-time generator
-----------------

Single-stage amplifier left the input pair starved
    The tail sat above the mirror gate, which left one input device with
    80 mV across it, a 12 to 46 mV offset and Ton errors of -3.7% at 1.32 V
    and -4.6% at 85 C. A second stage (``xm6`` into the diode ``xm7``) now sets
    the drive at matched current density, and the offset fell to 0.4 mV.

Start-up latched at high current
    The start-up circuit sensed the amplifier's own diode branch. When the
    sense node overshot, that branch turned off, the kick came back and the
    loop latched near 200 uA. It now senses a copy of the mirror gate, which
    rises with any current.

Phase margin 62 degrees at the fast corner
    The zero resistor was lengthened from about 7.7 kohm to 15 kohm, which
    moves the zero below the mirror-gate pole (75.9 degrees fast, 80.5
    typical, 82.8 slow, ontime_loop).

A current trim could not span the corners
    With I0 (29 + code)/37 the slow process needed code 14 and the fast one
    code 0. A binary current trim gives 1/(base + code), whose first step is
    largest, so at 4.5% a step it spans at most 1.45 over codes 2 to 13
    against the 1.50 that the kit's R C corners need. The code now also takes
    capacitor plates out, one per bit: Ton = k R C0 (1 - 0.0184 code) /
    (41 + code), whose steps stay between 4.2 and 4.35% (ontime_trim).

Reset slowed with the larger capacitor
    C0 grew from 42 to 66 pF, and the 4u reset switch took 58 ns to clear the
    ramp to 1 mV. It is 16u: 28 ns at the slow corner with code 0.

Detectors and ring oscillator
-----------------------------

zcd_p settled about 7 mV off, depending on its last decision
    A NAND set-reset latch sat on the StrongARM outputs, and its input
    capacitance followed the latch state. Equal inverters now buffer both
    outputs into a NOR latch.

zcd_p decided at random within 3 mV
    A strong tail (2u/0.13u) ran the hv pair at about 1 V of overdrive and
    emptied dp and dn in 0.4 ns, so the pair gave almost no gain before the
    latch. The tail is now 0.5u/0.5u.

Offset sigma stuck near 2.8 mV
    The precharge devices still conducted as the tail turned on, so their
    mismatch was written onto dp and dn. The tail clock is now delayed by two
    inverters. On the same seeds sigma fell from 2.77 to 1.25 mV in zcd_p and
    from 3.34 to 2.20 mV in zcd_n (five samples, zcdp and zcdn at typical).

zcd_n's clock shifter stuck at the slow corner
    The hv PMOS pull-up had 1.08 V of gate drive against a threshold near
    0.85 V and lost to a latch NMOS driven at 2.4 V. The pull-ups are now 16u
    and the latch NMOS sit in series with current limiters gated from GND.

Detector benches decided wrongly with 1 ns steps
    The block benches limit the step to 0.2 ns.

Decision time read -13 ns
    The measurement caught a decision from an earlier clock edge. The input
    now steps 3 ns after a known edge and the time runs from the last clock
    rise before the output moves.

zcd_p's tail device saw 1.68 V through the dead-time excursion
    With the clock stopped the common source of the input pair floated, and
    the 0.8 V step of the switch node above VP kicked it up through the
    pair's gate capacitance. The same charge made the first decision after
    a stop differ from the later ones. A pmos (``xmtp``) now holds the tail
    at VDD while precharging: 1.22 V at typical, 1.10 V at slow and 1.34 V
    at fast (zcdp, schematic). zcd_n's tail is held at vnc the same way.

zcd_n's output shifter spanned VN to VDD with one device
    Its pmos latch ran from vnc to VDD, 2.92 V static and 3.52 V at fast.
    A cmos latch between VDD and GND is now flipped through an hv nmos
    cascode gated at GND and an hv pmos cascode gated at vc, about half way
    to vnc. A pmos cascode gated at GND stopped its source at its own
    threshold above GND, above the latch's trip point, and the shifter never
    flipped.

zcdn's operating point failed on some mismatch samples
    With the cascode gate vc biased by two diodes 10 um long, 7 of 30
    samples had trials whose operating point no stepping method solved.
    Diodes 2 um long (2.4 uA from vnc at typical) cured the sample that was
    examined, but 6 of 30 still stalled, now at the bench's clock buffer.
    The bench now sets rshunt 1e12, as zcdp's ramp bench did, and all 30
    solve.

zcd_n on hv devices could not decide
    With the StrongARM and its logic on hv devices between GND and vnc, the
    tail, the pair and the latch's hv thresholds left too little of 1.45 V:
    dp reached only -0.44 V by the end of the evaluation phase and the latch
    never regenerated. The core stays on lv devices, and row M3 of the
    review stays open for zcd_n (a local supply is the other way the plan
    allows).

zcd_p's offset grew with VP
    With dp, dn, op and on precharged to VDD, the input pair's gates at VP
    sat 0.15 to 0.5 V above its drains. As the stack discharged the pair
    fell into triode, dp and dn collapsed onto the common source, and the
    difference built early in the evaluation was gone before the latch
    engaged. The latch's own mismatch then reached the input with a gain
    near one, and above one at VDD 1.08 V with VP 1.6 V. Sigma was 2.75 mV
    at tt, 3.51 mV at fast and 6.1 mV at VDD 1.08 V with VP 1.6 V (zcdp,
    30 seeds, schematic, signoff sim on the tree before the change). Larger latch devices, dp and dn alone precharged to VP and a
    stronger tail did not reach 3 mV at that last condition (records,
    "Offset of zcd_p at every corner"). The latch, its precharge switches
    and the first output inverters now run from vpc, a supply pin joined to
    VP, so the pair stays saturated until the latch engages. Sigma is 1.86,
    1.62 and 2.18 mV at tt, slow and fast (CI run of a82b035, schematic),
    and 1.83 mV at VDD 1.08 V with VP 1.6 V (the records' run, schematic).

op and on overshot vpc
    Each precharge lifts the whole stack, and the side of the latch that
    rises couples through the latch's gate capacitance into the side
    already at vpc: 1.78 V at fast (a scratch copy of the zcdp deck,
    schematic), past the lv rating of the inverters that read op and on
    (1.63 V in power at tt +1.0 V on a working tree with those inverters
    still lv, schematic). Wider and narrower
    precharge switches, an equaliser, dummy switches and a weaker or absent
    tail hold all left 1.74 to 1.82 V. The inverters that read op and on
    are now hv on vpc, and lv inverters bring the decision to VDD. zcd_p's
    worst lv device then sees 1.61 V at fast (zcdp deck with the dead-time
    excursion, scratch copy).

zcd_p's dp pumped above vpc
    The dead2 guard also clocks zcd_p in negative half cycles. With the
    switch node below GND its input pair is off, dp floats from its
    precharge at vpc, and the switch node's rise couples into it through
    the pair's gate-drain capacitance. In power at tt -1.0 V dp reached
    1.745 V (vpc 1.45 V) while on sat at 0.07 V, 1.686 V across the lv
    latch nmos xm3; 1.610 V at slow -1.0 V (CI run of a82b035, schematic;
    the node voltages from a rerun of the same tt -1.0 V deck). MIM
    capacitors of 45 and 96 fF on dp and dn cut the rise by about 0.13 V
    (a scratch copy of the zcdp deck at fast) but left no decision within
    4.9 ns at slow, a pair of half the width and twice the length did the
    same, and hv latch nmos decided at no corner. Precharging dp and dn to
    VDD again gave 3.09 mV of offset at fast (zcdp, 30 seeds, schematic).
    It stays open under lv_oxide
    (signoff/pending).

A three-stage ring moved M1's restart off the valley
    To cut the solver's work in clocked time, the ring was built with
    three stages at about 1.2 uA (52 MHz at typical, 116 MHz at slow and
    36 MHz at fast with an ideal 5 uA bias, first edge 11 ns after en, no
    runt at a stop or on a 3 ns enable pulse). In a bench of the ring and
    zcd_p deciding every clock, by hand at typical with a 0.5 ns step
    limit, 1 us of clock took 21,356 Newton iterations at 57 MHz and
    20,856 at 49 MHz against 22,932 with five stages. rin at typical,
    +0.2 V EMF cost 41 CPU-s a cycle against 52, but M1 restarted at -8.0
    to -20.1 mA and Rin rose to 1.199 ohm, against -0.2 to +1.6 mA and
    1.079 ohm with five stages and the same sequencer (records, "Detector
    clocking"). In the failing cycles phi1 rose 43 to 47 ns after the
    rectifier's gate crossing, against 56 to 60 ns with five stages, and
    64 ns in the one cycle with three stages that restarted at +1.7 mA,
    where the dead2 guard held the restart until both detectors read the
    switch node between the rails. Which of the ring's first edge, period
    or guard decisions moved the restart is not found, so the ring is back
    at five stages. A slower ring needs the restart timing checked at
    +-0.2 V at every corner first.

Level shifter and sequencer
---------------------------

Shifter kept its state with VDD absent
    With both inputs low a latch forced on stayed on at VDD = 0 (out at
    +1.45 V, typical). An inverter on VP whose input is VDD now holds the first
    stage off until VDD passes about 0.6 V (0.4 V while its nmos was lv).

lv devices of the first stage sat across VP
    The first stage's lv latch and pull-downs saw VP, 1.6 V at fast, plus
    ripple and edge kicks, and reached 1.71 V against the 1.65 V rating.
    Every device between GND and VP is now hv. Only the input inverter on
    VDD stays lv (1.33 V at fast).

The second stage kicked swing 0.35 V past VN
    The lv pull-down took ``up_b`` down in 50 ps, and the gate-drain
    capacitance of ``xmp2a`` kicked ``swing`` below VN while ``swing_b`` sat
    at VP, 3.54 V across the weak nmos latch at fast. The hv pull-downs and
    20 fF on ``up``, ``up_b``, 10 fF on ``swing``, ``swing_b`` and 50 fF on
    ``out`` slow every edge to about 0.5 ns: 3.23 V. The delay is 4.4 ns
    rising and 2.3 ns falling at typical, 6.5 and 4.1 ns at slow.

Hold state left the latched polarity high
    Clearing polq at the time-out edge would move M1's off level as a switch
    turns off, so the sequencer passes DEAD2 first and clears polq on entering
    HOLD.

The bench voided its own runs at the cpu-mark pauses
    The first power run with the pauses ran to its end and was then voided
    by the bench's log check, which took every "simulation interrupted"
    line for a failure. A pause prints that line, and at some pauses
    ngspice prints "condition met: stop" after it rather than before. Fix:
    the log check (measure::log_reversals, with tests) lets the pause lines
    pass only as often as stop conditions were met, and, in a run with cpu
    marks, only when every mark met its stop; a failure line such as "too
    small a step" is reported first.

Icarus limits
    ``$isunknown`` on a concatenation reported unknown with every bit known,
    and ``inside`` is not supported. The testbenches apply ``$isunknown`` to a
    named vector and use a range function.

Whole clocked discharges set the cost of a run
    Until two trips in a row were counted the ring ran through the whole
    discharge, so every run paid for two clocked discharges before its
    window opened, and a microsecond with the ring running costs about ten
    times a microsecond without it (records, "Cost with the step pacer").
    A half window after one counted trip took 10% off a run. While no trip
    is counted the detectors are now clocked in bursts, and until two
    counts agree within an eighth bursts also run before the window
    (below).

    The margin is 8 clocks (80 ns). In steady operation the count moves by
    a clock or two from cycle to cycle, so 8 clocks hold four times the
    count's own jitter.

Detector bursts
    While no trip is counted (the first discharge, and the first after a
    time-out or a polarity change) the ring runs through the first 40
    clocks of the discharge and then in bursts of 6 clocks every 20, or
    every 40 in the first discharge after a start edge. A burst holds two
    decisions at the slow corner (first edge within 20 ns of ro_en, then
    at least 30 MHz). arm rises with the sixth clock of each ring run and
    stays two clocks past the end of a burst, so the first decision after
    the ring starts is never acted on, and a trip between bursts is acted
    on at most a period late: 90 mA at 1.0 V EMF and 142 mA at 0.2 V,
    fast, for 20 clocks, and up to 180 mA at 1.0 V for the 40 clocks of the
    first discharge, whose turn-off no limit holds. A trip in the window
    waits at most a ring period. The synchronised trip counts only samples
    taken while arm was high, and the restart count and the dead2 guard
    use the same rule.

    Bursts of 6 clocks every 10 did not make the first cycle cheap: it
    cost as much as a discharge clocked throughout, 258 CPU-s against 42 to
    73 for the later ones at typical, +1.0 V, and from an open-circuit Cin
    413 to 604 CPU-s (records, "Detector clocking"). A longer period
    brings fewer ring starts, and each start is dear. With 40 clocks the
    first cycle took 222 CPU-s, against 604 on the same machine before.

    The plan also clocked the bursts before the window of every counted
    discharge. Built that way (commit 62b40ff), a steady 1.0 V discharge
    of about 220 clocks ran 21 bursts before its window, 1.26 us of ring,
    and power at typical, +1.0 V took 173 to 195 CPU-s a cycle against 42
    to 73 with the window alone (records, "Sequencer attempts",
    schematic). Every run at +-1.0 V with those bursts stopped with too
    small a step, each at the start of a burst ("Stops at the start of a
    burst" below). Once two counts agree the ring now runs only in the
    window, and bursts before it run only while the counts are unsettled.

    The 40 continuous clocks hold a whole 0.2 V discharge (about 30
    clocks). A trip caught late by a burst misplaces the next restart: in
    rin at typical, -0.2 V EMF, the first discharge (all bursts) turned off
    at +71 mA, the switch node went to VP + 0.45 V through M5's body diode,
    and M1 restarted at +27 mA, which gave that cycle 1.416 ohm and the run
    1.134 ohm. With the continuous start the same run restarted within
    3.1 mA (1.090 ohm). At 1.0 V EMF the first trip is still caught by a
    burst, and the restart after it misses the 5 mA aim (+27.4 mA with a
    10-clock period, +28.5 mA with 40 clocks after a turn-off at -69 mA).

The window after one counted trip
    From an open-circuit Cin the second discharge is a third shorter than
    the first (430 against 290 clocks at typical, +1.0 V EMF). A window
    opened an eighth of the count early let it trip 67 clocks late at
    -301 mA, and one opened at half the count clocked about 80 clocks of
    it. Twice the change between the last two counts, the guard of the
    window with two counts, then clocked the whole third discharge (390
    CPU-s against about 50 for a steady cycle).

    Until two counts agree within an eighth (one count, or a larger
    change) the window now opens a quarter of the count plus the margin
    before the last count, and bursts run from half the count less the
    margin, so a discharge that shortens by more trips at most a burst
    period late. Once they agree it opens the change plus the margin
    early. Under a 700 Hz EMF the change moves by well under a clock a
    cycle, so the margin covers it (sequencer testbench, a discharge
    shortening by 6 clocks a cycle). In power at typical, +1.0 V the
    second discharge tripped in a burst at -16.4 mA, and M1 restarted
    after it at +21.1 mA.

    With the quarter window for every unsettled count, the third and
    fourth cycle still cost 141 and 131 CPU-s, because the second count,
    caught by a burst, sits up to a period late and keeps the change above
    an eighth (records, "Detector clocking"). A quarter guard used only
    above a quarter's change, with bursts from twice the guard, was tried
    and taken out: power at typical, +1.0 V stopped with too small a step
    on all three attempts (15.3966, 16.0366 and 23.008 us), in the second
    to fourth cycles.

Restart at the valley
    M1 restarted after the valley of the switch node's ring: the restart
    waited for both detectors to read the node between the rails, then for
    the synchroniser and a clock of co-simulator delay. rin at typical,
    +0.2 V EMF restarted at +8.8 to +18.4 mA. The restart is now counted:
    M1 turns on a number of half clocks after the end of the half clock in
    which the trip was sampled. The sequencer samples its detector on both
    clock edges, and a restart whose count is odd launches phi1, run and
    the rectifier enables on the falling edge for that cycle. The own
    detector only guards the count: the next charge waits while it reads
    the node outside its rail. The other detector is neither clocked nor
    read in dead2 outside a time-out, because at low EMF the valley lies
    just beyond the other rail and that is where M1 is due. The count
    depends on the half cycle, the discharge just ended and the trim code
    (below, "M1 restarted before the valley at the fast corner").

    An early turn-off leaves the current in the rectifier's body diode for
    about a nanosecond a milliampere and moves the valley later, so the
    restart current follows the turn-off current with the opposite sign:
    at typical, +1.0 V EMF, turn-offs at +0.3 to +7.2 mA restarted at +0.5
    to -6.4 mA (records, "Sequencer attempts", schematic). The turn-off current scatters by about a ring period times
    the slope, which the sequencer cannot see.

    The guard holds a restart only on a decision taken in dead2, which
    reaches the sequencer two clocks after phi2 falls at the earliest. A
    restart due in dead2's first two clocks (every negative half cycle)
    therefore turns M1 on even if an early
    trip left the body diode conducting. At 0.2 V EMF the diode current
    falls at about 0.8 mA/ns, so a trip X mA early keeps the diode on for
    about X / 0.8 ns, and this needs a trip about 35 mA early or more (an
    estimate from that slope, not a run). The sequencer testbench keeps its early-trip cases
    with such counts as listed misses (signoff/pending, restart_guard).

M1 restarted before the valley at the fast corner
    rin at fast +0.2 V read 1.234 ohm, with M1 restarting at -23.7 to 0 mA
    (CI run of a82b035, schematic). The count of 9 half clocks plus one
    for every 32 clocks of discharge was set at typical. Waveforms read
    cycle by cycle (rin at each corner and at +-0.2, +-0.5 and +-1.0 V from
    the CI run of a82b035, and the same decks run again with the
    sequencer's state printed from a copy of the co-simulated RTL,
    schematic) showed three causes.

    - In positive half cycles phi1 had to rise 62 ns after the
      rectifier's gate crossing at slow, 76 ns at typical and 83 ns at
      fast (+0.2 V EMF) for m1 to conduct at the valley, and in negative
      ones about 40, 48 and 55 ns. The discharge count, which grows with
      the EMF, shrinks with the rails, so its term moved the count the
      wrong way between corners. The next note shows that the valley
      itself hardly moves between corners. What moved was m1's turn-on
      delay and the trip's lead on the current zero, both set by the
      rails.
    - After a normal turn-off the node stays above VP for about 11 ns (the
      turn-off's kick). A detector decision in that time read the node
      outside its rail, and the guard then held the restart until a later
      decision came through the synchroniser, 10 to 20 ns late. Whether a
      decision fell in the kick depended on the ring's phase, so at fast
      +0.2 V phi1 rose either 44 to 47 or 67 to 68 ns after the
      rectifier's gate crossing, and at typical every cycle was held to
      56 to 60 ns, which was the valley there. This is also why the
      three-stage ring moved the restart (above, "A three-stage ring moved
      M1's restart off the valley").
    - The other detector read the node beyond its rail at the valley at
      +0.2 V and could hold a restart that was due.

    Fix: a trip stops its own detector's clock (an and3 with the trip
    latch's keep node) until phi2 falls, so no decision samples the kick.
    The other detector is no longer read or clocked in dead2 outside a
    time-out. The count is set per half cycle, grows (positive) or shrinks
    (negative) with the discharge just ended, and takes a process offset
    from the trim code, chosen at 27 C and 1.2 V for each process corner
    and frozen. Its present values are in the next note.

    With the fix rin reads 1.039 to 1.093 ohm at the 18 corners and EMFs,
    and the restarts from the third cycle on lie within -5.9 to +13.3 mA,
    12 of 135 beyond 5 mA (records, "Restart at each corner", schematic). The restart after the first
    discharge, whose trip no count predicts, still misses at +-0.5 and
    +-1.0 V (up to +140 mA at fast -1.0 V).

    Seen and not traced: at fast +0.2 V the node now swings to -1.9 V at
    the valley, 0.3 V beyond VN, and zcd_p, clocked in dead2, reads it as
    above VP from about 62 ns after the rectifier opens (zp falls while
    the node is at -1.79 V; CI run of 5e80e76, rin at fast +0.2 V, sixth
    cycle, schematic). The reading reaches the guard only after that
    cycle's restart, but a count that ended later would be held by it.

M1 restarted early on slow silicon with 1.6 V rails
    The node's shunt load sets the rails anywhere from 1.3 to 1.6 V at
    every corner, but the count's process offsets had been set at each
    corner's own rails. rin at slow +0.2 V with 1.6 V rails read 1.181 ohm,
    with M1 restarting at -19.1 to -8.0 mA (schematic, commit eb52e1b).
    Waveforms of rin at slow and fast with 1.3 and 1.6 V rails (+0.2 V
    EMF, same commit) were read cycle by cycle. Where M1 restarted after
    the valley (slow with 1.3 V rails, fast with both), it came 80 to
    86 ns after the rectifier's current zero. The rails moved two delays
    that the count spans.

    - M1 conducts only once its pull-up has lifted the gate, which the
      clamp holds to the node below gnd in positive half cycles. The
      pull-up's cascode (xpuc) has only the rail as its drive, so at slow
      M1 reached half the rail 28 to 33 ns after phi1 with 1.3 V rails
      and 12 to 21 ns with 1.6 V. At fast the delays were 21 and 18 ns.
    - With 1.6 V rails the rectifier's resistance is lower, so zcd_p's
      threshold stands for a larger current and the trip came about 8 ns
      earlier against the current zero at slow.

    Fix: xpuc is 9 mm instead of 3 mm. M1 then reaches half the rail
    19 to 22 ns after phi1 at slow with 1.3 V rails, 15 to 17 ns with
    1.6 V, 15 to 16 ns at typical and 13 to 17 ns at fast (rin at +0.2 V,
    the runs of attempts 3 to 5 in the records, schematic). The positive
    count is 13 half clocks, and the trim code's offsets are +2, 0 and -1
    in positive half cycles and +1, 0 and 0 in negative ones (codes 3, 8
    and 12), set between the restarts with 1.3 and 1.6 V rails. At fast
    the positive count is a half clock longer than before, because with
    +1 half clock M1 restarted up to 10.0 mA early at +1.0 V EMF in
    power (attempt 4, schematic). An odd count launches the cycle half a clock late, and the
    rectifier enable then fell half a clock into dead2, so the own
    detector's clock and the guard's first decision came half a clock
    late as well. The enables now fall on the rising edge in every cycle.

    The count still does not see the rails. At one corner the two delays
    above still differ by about 5 and 8 ns between 1.3 and 1.6 V rails
    (rin at slow +0.2 V, schematic), and the offsets only split that
    difference (records, "Rails against the process corners").

Co-simulator delay of a whole clock
    d_cosim's 10 ns output delay stood for the sequencer's output
    registers, which the RTL already has, so every output reached the
    analog side a clock late. It could not simply be cut: below the
    benches' 10 ns step limit d_cosim cuts back steps that the solver has
    taken (above, "A stalled transient near a switching edge"). The wrapper
    now sends each output one clock ahead, the value that its register
    takes at the next edge, and d_cosim's delay is 10.5 ns, so every edge
    reaches the analog side 0.5 ns after its clock edge. This needs every
    output registered and every input through a flop before the next-state
    logic, which the sequencer keeps: its falling-edge samples are retimed
    to the rising edge before any logic reads them. A check by hand with
    random inputs (200,000 samples over 100 us, 21 cycles launched on the
    falling edge) found the wrapper's output 10 ns ahead of the core's
    at every sample. Reset reaches the analog side 10.5 ns after rst_n
    falls, not at once. No run since has printed a co-simulator time
    reversal.

Sensing overlapped a switch launched half a clock late
    On a time-out in a cycle launched on the falling edge, dead2 raised
    both detectors' sense on the rising edge while phi1 or the rectifier
    enable still stood high for half a clock (sequencer testbench). After a
    time-out, sensing and the ring now start a clock into dead2.

Discharge and dead2 time-outs
    A missed trip at 0.2 V EMF ran to the fixed 300-clock time-out, and
    from the start to 600 clocks. Until a trip is counted the limit stays
    600 clocks (the first discharge from an open-circuit Cin lasts 4 to
    5 us); after that it is twice the last counted discharge plus 16
    clocks, kept through time-outs and polarity changes and cleared only by
    a start edge. Near a zero crossing of a 700 Hz EMF the discharge grows
    by about 3 clocks a cycle, well inside the margin. After any time-out
    dead2 holds until both detectors, each after two decisions, read the
    switch node between the rails, bounded at 300 clocks (3 us). A missed
    trip after a 30-clock discharge now ends at 76 clocks (testbench).

Stops at the start of a burst
    Nine converter runs of this work stopped with "Timestep too small",
    two of them on the same deck, and every one stopped within a
    nanosecond after a clock edge at which the sequencer started the ring,
    at a burst's start or at the end of blanking (records, "Sequencer
    attempts"). The stop of the earlier
    sequencer at 12.185 us also came where ro_en rose, at the window's
    opening. So these stops come with the ring's start rather than with
    clocked time, and their number follows the number of starts, about 22
    a 1.0 V discharge clocked in bursts against one for a window.

    A stop repeats exactly when its deck is run again. The stop of power
    at typical, +1.0 V at 4.9955 us went away when the deck saved 8
    vectors instead of the bench's list, so it depends on more than the
    circuit's equations. Memcheck over the same deck to 4.5 us, past the
    first start of the ring at 4.40 us, reported two uses of uninitialised
    values in XSPICE's digital code models at the start of the run and
    none later. Three stopped decks ran past their stop with the bridges'
    edges at 1 ns and also without the step pacers, but a whole power run
    at +1.0 V with 1 ns edges and bursts before the window stopped at the
    start of another burst (11.7459 us). What in the start makes the
    solver fail is not found.
